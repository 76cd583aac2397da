DWA pointer logic through d_cosim
.param vdd=1.2
.include $ROOT/circuits/dwa_logic.sp
.include $ROOT/circuits/dwa_model.sp

* SUPPLY
vsupply vdd 0 {vdd}

* CONTROL
* DWA is disabled for the p1 falls of cycles 7 and 8, and rst_n is pulsed again early in cycle 10.
vrst rst_n 0 pwl(0 0 50n 0 51n {vdd} 3275.20n {vdd} 3276.20n 0 3285.20n 0 3286.20n {vdd})
ven dwa_en 0 pwl(0 {vdd} 2298.64n {vdd} 2299.64n 0 2949.68n 0 2950.68n {vdd})

* CLOCK
vp1 p1 0 pulse(0 {vdd} 0 1n 1n 148.5n 325.52n)

* COMPARATOR WORDS
* Codes 3 5 8 7 0 6 4 2 5 3 1, one word per period after the strobe instant at 130 ns. The
* bits move one at a time, d1 first and each 200 ps after the one before, as the latches
* resolve in the modulator. The code-5 word of cycle 1 carries bubbles (d1 d3 d4 d6 d8).
vd1 d1 0 pwl(0 0 130.00n 0 130.20n {vdd} 1432.08n {vdd} 1432.28n 0 1757.60n 0 1757.80n {vdd})
vd2 d2 0 pwl(0 0 130.20n 0 130.40n {vdd} 455.72n {vdd} 455.92n 0 781.24n 0 781.44n {vdd}
+ 1432.28n {vdd} 1432.48n 0 1757.80n 0 1758.00n {vdd} 3385.40n {vdd} 3385.60n 0)
vd3 d3 0 pwl(0 0 130.40n 0 130.60n {vdd} 1432.48n {vdd} 1432.68n 0 1758.00n 0 1758.20n {vdd}
+ 2409.04n {vdd} 2409.24n 0 2734.56n 0 2734.76n {vdd} 3385.60n {vdd} 3385.80n 0)
vd4 d4 0 pwl(0 0 456.12n 0 456.32n {vdd} 1432.68n {vdd} 1432.88n 0 1758.20n 0 1758.40n {vdd}
+ 2409.24n {vdd} 2409.44n 0 2734.76n 0 2734.96n {vdd} 3060.28n {vdd} 3060.48n 0)
vd5 d5 0 pwl(0 0 781.84n 0 782.04n {vdd} 1432.88n {vdd} 1433.08n 0 1758.40n 0 1758.60n {vdd}
+ 2083.92n {vdd} 2084.12n 0 2734.96n 0 2735.16n {vdd} 3060.48n {vdd} 3060.68n 0)
vd6 d6 0 pwl(0 0 456.52n 0 456.72n {vdd} 1433.08n {vdd} 1433.28n 0 1758.60n 0 1758.80n {vdd}
+ 2084.12n {vdd} 2084.32n 0)
vd7 d7 0 pwl(0 0 782.24n 0 782.44n {vdd} 1433.28n {vdd} 1433.48n 0)
vd8 d8 0 pwl(0 0 456.92n 0 457.12n {vdd} 1107.96n {vdd} 1108.16n 0)

* LOGIC
xdwa d1 d2 d3 d4 d5 d6 d7 d8 p1 rst_n dwa_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 vdd 0 dwa_logic

* LOAD
c0 sel0 0 20f
c1 sel1 0 20f
c2 sel2 0 20f
c3 sel3 0 20f
c4 sel4 0 20f
c5 sel5 0 20f
c6 sel6 0 20f
c7 sel7 0 20f

* SAMPLES
* Every output is read at 140 ns, with the new word settled and p1 still high, then at
* 160 ns before p2 rises, at 300 ns inside p2 and at 317 ns after p2d has fallen.
.control
tran 1n 3600n
foreach offset 140e-9 160e-9 300e-9 317e-9
  let n = 0
  while n < 11
    let tsample = n * 325.52e-9 + $offset
    meas tran s0 find v(sel0) at=$&tsample
    meas tran s1 find v(sel1) at=$&tsample
    meas tran s2 find v(sel2) at=$&tsample
    meas tran s3 find v(sel3) at=$&tsample
    meas tran s4 find v(sel4) at=$&tsample
    meas tran s5 find v(sel5) at=$&tsample
    meas tran s6 find v(sel6) at=$&tsample
    meas tran s7 find v(sel7) at=$&tsample
    meas tran k0 find v(code0) at=$&tsample
    meas tran k1 find v(code1) at=$&tsample
    meas tran k2 find v(code2) at=$&tsample
    meas tran k3 find v(code3) at=$&tsample
    echo cycle $&n sel $&s7 $&s6 $&s5 $&s4 $&s3 $&s2 $&s1 $&s0 code $&k3 $&k2 $&k1 $&k0 at $offset
    let n = n + 1
  end
end
.endc
.end
