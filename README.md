# tailorsigma

Tailorsigma is a second-order, 9-level, feed-forward switched-capacitor delta-sigma modulator for the
audio channel of a MEMS-microphone sensor chip on IHP SG13G2. It samples at 3.072 MHz with an
oversampling ratio of 64 over a 24 kHz band. Data-weighted averaging (DWA) rotates the eight unit
capacitors of the feedback DAC, so their mismatch is first-order shaped out of the band. The analog
blocks are hand-written ngspice subcircuits on the kit's sg13_lv MOS, cap_cmim and rppd devices, and
the DWA pointer is synthesisable SystemVerilog that runs inside the whole-circuit transient through
ngspice's d_cosim and Verilator.

```
 u ──┬────────────────────────────────────────────────┐ a0 = 1
     │                                                ▼
     └─(+)─► int1  b1 = 0.5 ─x1─┬─► int2  c = 1 ─x2─► summer ─y─► 8 comparators ─► DWA ─┐
        ▲-                      └───── a1 = 4 ──────► a2 = 2                            │
        └──────────── 8-unit DAC (shares the int1 sampling capacitors) ◄───────────────┘
```

The loop has delaying integrators and a delay-free quantizer, so NTF = (1 - z^-1)^2 and STF = 1.
The derivation, the swing histograms and the kT/C sizing are in `doc/coefficients.md`, and the
review of the plan is in `doc/design_review.rst`.

## Results

RESULTS_TABLE

## Blocks

| cell | file | contents |
|---|---|---|
| bias | `circuits/bias.sp` | constant-gm reference (5 uA at tt) with start-up, three block current outputs, VCMI divider from vcm |
| clkbuf | `circuits/clkbuf.sp` | inverter chain giving each phase and its complement |
| ota1, dac, int1 | `circuits/ota1.sp`, `dac.sp`, `int1.sp` | current-mirror OTA with SC CMFB, 8 units of 375 fF a side with gated reference switches, Cf1 and top-plate switches |
| ota2, int2 | `circuits/ota2.sp`, `int2.sp` | two-stage Miller OTA with rppd nulling resistor and SC CMFB, Cs2 = Cf2 = 200 fF |
| summer | `circuits/summer.sp` | passive charge-sharing summer, 200/800/400 fF for u, x1 and x2 |
| comparator, quantizer | `circuits/comparator.sp`, `quantizer.sp` | PMOS differential-difference preamp, regenerative latch, SR hold; rppd ladder that also gives VCMQ |
| dwa | `rtl/dwa.sv`, `circuits/dwa_logic.sp` | pointer, rotation and code count, registered on the p1 fall |
| tailorsigma | `circuits/tailorsigma.sp` | the top level |

## Running it

The EDA tools come with the machine image (ngspice 45, Verilator, Icarus Verilog, the IHP kit under
`$PDK_ROOT`). `signoff` is a required tool: it is the project's sign-off, and only a run whose last
line is `SIGNOFF PASS` is signed off. The Python packages are in `requirements.txt`.

The whole modulator on transistors, at the typical corner, on a DC input of 0.3 of full scale
(about half an hour of CPU time; it prints the mean code among its figures):

    make modulator VIN_FS=0.3

The tests (the DWA logic's benches build first):

    make test

CI runs `.ci/run`, which installs the Python packages, builds the d_cosim library from source, runs
`make test` and then `signoff run` on each configuration in `signoff/`. Whatever is not met yet is
listed in `signoff/pending`, which CI prints.

CPU_TABLE
