# DAC unit weights on the extracted int1

The weights now come from int1 as drawn. `benches/dac_weights.sp` instantiates int1 with the int2 and
summer load of the dac_gain deck and runs ten cycles at the modulator's timing. The input is held at
u = -0.45 V, the DAC level of code 1, and one unit is selected in each cycle, so each side's input
charge cancels that of the selected unit and x1 moves by about 0.1 mV a cycle. Each side's charge is
Cf1 times the step of (x1 - vg) from the end of one p1 to the end of the next, plus Cs (vg - vcmi)
for the top plates, which leave p2 at vg rather than at the vcmi they sampled.
`benches/dac_weights.py` turns the readings into each unit's weight against its side's mean, in % of
one unit (Vref Cu / Cf1 a side).

## Problems met

- **The operating point dropped every .ic.** With rshunt at 1e12 the operating point failed and
  ngspice fell back to a transient one, which ignored the .ic lines, so x1 started near 0.2 V
  instead of vcm. The common mode then took more than 15 cycles to settle. rshunt is 1e10 in this
  deck, where the operating point converges and the .ic values hold. The dac_gain and
  int1_settling decks still use 1e12 and start the same way.
- **A bottom-plate coupling read as a weight.** A first version read the charge in p2 alone. On
  the extracted netlist unit 3 then read -1.8% on the n side, with no mismatch. Unit 3's p-side
  bottom plate couples 8.3 fF to vgn, and its 0.525 V swing in p2 was counted as n-side charge.
  p1 takes that charge back, so at the end of p1, where int2 and the summer sample x1, it is gone.
  The bench now reads from the end of one p1 to the end of the next.
- **The common mode still moved.** With two warm-up cycles the x1 and vg common modes still moved
  by 10 to 40 mV over the eight measured cycles. Each side's single-ended charge picked up part of
  that motion through the OTA's input charge and the vg parasitics, and read 0.1 to 0.35% on the
  first units, with opposite signs on the two sides. A least-squares fit of each side's charges to
  the common-mode steps removed it, but it also removed part of the true weights, and with them
  two sevenths of the variance of random weights, so the mismatch figures read low. The bench now
  runs ten warm-up cycles, each with one unit selected, and takes the weights as read. On the
  schematic at tt, where every unit is equal, the largest weight is then 0.0115% and the largest
  differential weight (wp + wn) / 2 0.0031% (`signoff sim signoff/tailorsigma.toml dac_weights
  --corner tt --samples 0 --schematic`). That is the error of the method.

## Results

All figures are from the extracted int1 (parasitics "c"), built by `make layout`, without mismatch,
with `signoff sim signoff/tailorsigma.toml dac_weights --corner CORNER --samples 0 -j 1`.

| corner | run | unit_spread_pct | largest unit | differential_spread_pct |
|---|---|---|---|---|
| tt | /work/runs/weights_tt | 0.0193 | w3p +0.019, w3n -0.019 | 0.0020 |
| ss_cold | /work/runs/weights_v4_ss_cold | 0.0201 | w3p +0.020, w3n -0.019 | 0.0026 |
| ff_hot | /work/runs/weights_ff_hot | 0.0339 | w3p +0.034, w3n -0.029 | 0.0025 |

The same pattern appears at every corner: unit 3 reads about +0.02 to +0.03% on the p side and as much
below on the n side, and unit 2 about 0.015% the other way. Both come from the drawn array. Their
differential part stays under 0.003%, so the modulator sees almost none of it.

The limit of dac_unit_layout is 0.1%. The random mismatch of one 250 um2 unit is 0.063% (sigma),
and the layout's own error should stay well below it, so that the 20-seed row measures the kit's
mismatch. The drawn array reads 0.034% at worst.

With mismatch, `signoff sim signoff/tailorsigma.toml dac_weights --corner tt --samples 20 -j 2`
(/work/runs/weights_samples, extracted) gives:

| figure | 20 seeds at tt |
|---|---|
| unit_spread_pct | 0.073 to 0.158 (seed 11), against the row's 0.25 |
| sigma of one unit's weight, pooled over the 16 | 0.049 |
| differential_spread_pct | 0.032 to 0.108 |
| x1_step_max_mv | 0.07 to 1.03 |

The kit gives 0.063% for one unit. Taking each side's mean away leaves sqrt(7/8) of that and the fit
sqrt(5/7) of the rest, 0.050% together, which matches the 0.049% measured.

## Resolution and cost

At tt the same deck was run once outside signoff at reltol 1e-4 and at 1e-5 (the run.sp of
/work/runs/weights_tt, ngspice 45, one thread). The 16 weights agree within 0.0053%, and
unit_spread_pct reads 0.0193 and 0.0182%. One run costs 96 CPU s at 1e-4, the 12 s of the kit's
.lib included, and 166 s at 1e-5.
