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

All figures come from the schematic (estimated wire loads, no layout), from `.ci/run` on a clean clone of the commit that cut int1's p1 top-plate switches to 2 um, which ran `signoff run signoff/tailorsigma.toml`. Nothing here comes from the model or an extracted layout, which do not exist yet.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| dc_tracking_tt, error in % of full scale, worst of -0.5, 0, 0.3, 0.5 | at most 0.5 | 0.29 | | | met |
| dc_tracking, same, every corner | at most 0.5 | 0.29 | 0.098 | no figure | pending: ff_hot runs stop on 'timestep too small' |
| int1_settling, % of the full-scale DAC step at 140 ns | at most 0.1 | 0.037 | 0.080 | 0.029 | met |
| ota1_offset, sigma of 40 seeds at tt | at most 1.5 mV | 1.35 mV | | | met |
| int1_phase_margin / int1_cm_phase_margin | 60 / 45 deg | 74.2 / 86.5 | 83.6 / 88.0 | 68.8 / 87.9 | met |
| int2_phase_margin / int2_cm_phase_margin | 60 / 45 deg | 75.3 / 112.5 | 81.6 / 112.3 | 69.3 / 113.9 | met |
| bias_startup, 15 us after a 5 us ramp | at least 1 uA | 4.93 | 3.03 | no figure | pending: ff_hot run stops on 'timestep too small' |
| cm_startup | at most 50 mV | 8.1 | 21.9 | no figure | pending, as above |
| power, analog part | at most 550 uW | 375 uW | | | pending: routed logic's power report not built |
| dwa_bench / dwa_reset | 0 / 0 | 0 / 0 | | | met |
| loop_b1 / loop_c, fitted gain error at 0.3 | at most 3% | 0.22 / 0.45 | 0.21 / 0.58 | no figure | pending at ff_hot |
| loop_feedforward, x2 weight over x1 weight at 0.3 | at most 5% | 0.015 | 0.43 | no figure | pending at ff_hot |
| dwa_rotation, unit-count spread over 256 cycles | at most 1 | 1 | 1 | no figure | pending at ff_hot |
| dac_gain | at most 0.1% | 0.048 | 0.039 | 0.176 | pending: missed at ff_hot |
| int2_gain | at most 1% | 0.87 | 0.97 | 0.86 | met |
| quantizer_trips, worst trip error in y units | at most 37.5 mV | 3.0 | 21.0 | 27.0 | met |
| sndr, dynamic_range, harmonic_dwa, model_agreement | 78 dB, 82 dB, -88 dBc, 0.3% | | | | pending: the model is not built |
| dwa_setup_slack, dwa_hold_slack, dwa_route | | | | | pending: the logic is not placed and routed |

Ideal-loop figures (model level, `python3 -m sigma.coefficients`): 94.5 dB SNDR at -3 dBFS, stable to
0.985 of full scale. Every open item and its reason is in `signoff/pending`.

## Blocks

| cell | file | contents |
|---|---|---|
| bias | `circuits/bias.sp` | constant-gm reference (5 uA at tt) with start-up, three block current outputs, VCMI divider from vcm |
| clkbuf | `circuits/clkbuf.sp` | inverter chain giving each phase and its complement |
| ota1, dac, int1_network, int1 | `circuits/ota1.sp`, `dac.sp`, `int1_network.sp`, `int1.sp` | current-mirror OTA; 8 units of 375 fF a side with gated reference switches; the switched-capacitor network with the DAC, Cf1, top-plate switches and SC CMFB; int1 joins the network and the OTA |
| int1 layout | `scripts/layout_int1.py` | int1 drawn from the kit's PCells with one common-centroid capacitor array (`make layout`, checked by `signoff/int1.toml`, picture `doc/img/int1_layout.png`) |
| ota2, int2_network, int2 | `circuits/ota2.sp`, `int2_network.sp`, `int2.sp` | two-stage Miller OTA with rppd nulling resistor; the network with Cs2 = Cf2 = 200 fF and SC CMFB |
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

The command prints the figures of the run, among them `mean_code` (about 5.2 at 0.3) and
`cpu_s`, and then ends with make's "Error 1". This is expected while the real-number model is not
built: `signoff sim` exits non-zero because model_agreement, which reads the same bench, has no
`agreement_pct` yet. The figures above that line are complete.

The tests (the DWA logic's benches build first):

    make test

CI runs `.ci/run`, which installs the Python packages, builds the d_cosim library from source, runs
`make test` and then `signoff run` on each configuration in `signoff/`. Whatever is not met yet is
listed in `signoff/pending`, which CI prints.

## Run time

Each whole-modulator run of 289 cycles took 1640 to 1720 s of CPU time at tt and ss_cold (`cpu_s` of
`modulator_dc` in the same run), against a budget of 20 CPU minutes (1200 s), so the budget is
missed by about 40%. The circuit has about 700 MOS devices and costs about 19 ms a time point at
roughly 360 points a cycle. `signoff run` simulates the twelve corner and input points eight at a
time on this 8-core machine, and the ff_hot runs stop early on 'timestep too small'
(`doc/notes/modulator_timestep_too_small.md`). The recorded `.ci/run` reran each failed ff_hot deck once with a 4 ns step, which also stopped, and took 80 minutes of wall time,
of which `signoff run` spent 4132 s on its rows and 50 s on the planted faults. The bench now runs each deck once,
which should save the second ff_hot attempts (up to 30 minutes), against an aim of 30 minutes for the whole of CI.
