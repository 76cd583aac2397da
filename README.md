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

int1 is simulated from its extracted layout (capacitance only) in every deck that uses it, and
the other blocks from their schematics. The sndr, dynamic_range and harmonic rows come from the
real-number model with parameters from block simulations at the same corner, with a noise estimate
from .noise. The figures below come from the clean-clone `.ci/run` of c6f0ce0 (empty HOME, 8
cores), which ended after 80 minutes; the runs of 5fe9429 and a1631e2 gave the same figures. Every
specification row is met but model_agreement, which is pending; the faults check fails on two
faults that are listed in `signoff/pending` (below).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sndr, model, -3 dBFS (dB) | at least 78 | 80.2 | 81.5 | 79.3 |
| dynamic_range, model (dB) | at least 82 | 83.9 | 85.2 | 82.6 |
| harmonic_dwa, model, nominal (dBc) | at most -88 each draw | -90.0 | -90.0 | -90.5 |
| harmonic_dwa, worst of 20 draws (dBc) | at most -88 | -88.3 | -88.4 | -88.3 |
| int1_settling, extracted (%) | at most 0.1 | 0.042 | 0.071 | 0.034 |
| ota1_offset, sigma of 40 seeds (mV) | at most 1.5 | 1.27 | | |
| int1_phase_margin (deg) | at least 60 | 74.4 | 82.5 | 67.4 |
| int1_cm_phase_margin (deg) | at least 45 | 88.9 | 89.2 | 89.1 |
| int2_phase_margin (deg) | at least 60 | 67.9 | 80.0 | 61.2 |
| int2_cm_phase_margin (deg) | at least 45 | 110.7 | 111.7 | 110.8 |
| dc_tracking at -0.5 / 0 / 0.3 / 0.5 (% of full scale) | at most 0.5 | 0.195 / 0 / 0.078 / 0 | 0.195 / 0 / 0.117 / 0.098 | 0.098 / 0.098 / 0.078 / 0.098 |
| loop_b1 / loop_c at 0.3 (%) | at most 3 / 3 | 0.23 / 0.47 | 0.21 / 0.98 | 0.25 / 0.43 |
| loop_feedforward at 0.3 (%) | at most 5 | 0.044 | 0.006 | 0.003 |
| loop_decisions, dwa_rotation, dwa_selection | 4, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 |
| dac_gain, extracted (%) | at most 0.1 | 0.076 | 0.080 | 0.085 |
| int2_gain (%) | at most 1 | 0.87 | 0.98 | 0.86 |
| bias_startup (uA) | at least 1 | 4.93 | 3.03 | 7.50 |
| cm_startup (mV) | at most 50 | 27.6 | 23.2 | 33.6 |
| power, typical (uW) | at most 550 | 430.4 | | |
| quantizer_trips, no mismatch (mV) | at most 37.5 | 2.4 | 28.1 | 5.0 |
| quantizer_trips_mismatch, 20 seeds (mV) | at most 37.5 | 35.3 (worst of 20) | | |
| quantizer_common_mode (mV) | 330 to 420 | 374.2 | 374.3 | 373.8 |
| dac_unit_spread, 20 cap_cmim draws (%) | at most 0.25 | 0.183 (worst of 20) | | |
| dac_unit_layout, no mismatch (%) | at most 0.1 | 0.021 | 0.020 | 0.024 |
| dac_unit_differential, 20 draws (%) | at most 0.18 | 0.144 (worst of 20) | | |
| dwa_setup_slack / dwa_hold_slack (ns), dwa_route | at least 0 / 0, 0 | 12.0 / 0.235, 0 | | |
| dwa_bench / dwa_reset | 0 / 0 | 0 / 0 | | |

Faults of the same run: int1_settling catches OTA1's halved mirrors (22.3% at ss_cold), dac_gain
catches the swapped p2 phases of the DAC (0.85 to 0.91%), and dwa_bench the stuck DWA pointer
(13203 failed checks). What is not met, or has no figure, is listed in `signoff/pending`:
- dac_reference_on_p2: since the input reservoir, dac_gain reads 0.099% with this slip at ff_hot,
  under the 0.1% limit, so the fault is no longer caught.
- ota1_mirror_half_sndr: with OTA1's mirrors halved the model reads 78.51 dB SNDR at ff_hot, over
  the 78 dB limit, so the sndr row no longer catches the slip; the dynamic range falls to 81.60 dB
  there, and int1_settling catches it.
- model_agreement, model_dynamics and the crossing runs.

## Requirements and use

Required tools: ngspice 45 with the kit's OSDI models, Verilator, Icarus Verilog, Yosys, OpenROAD
with OpenSTA and OpenROAD-flow-scripts ($FLOW_HOME), KLayout with its Python module ($PYTHON_EXE),
Magic and Netgen, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off
command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that all that failed is listed in `signoff/pending`.

    make build        # d_cosim library, int1 layout and extraction, the routed DWA logic
    make test         # the project's own tests
    make modulator VIN_FS=0.3

`make modulator` runs one whole-modulator DC conversion at tt (about 20 CPU minutes) and prints its
figures, then ends with make's "Error 1": `signoff sim` exits non-zero because the model_agreement
row of that bench has no figure until `modulator_dc` runs the model (`signoff/pending`).

Ideal-loop figures (model level, `python3 -m sigma.coefficients`): 94.5 dB SNDR at -3 dBFS, stable to
0.985 of full scale. The crossing runs are in `doc/crossings.md`. Every open item and its reason is
in `signoff/pending`.

The DWA logic is placed and routed on sg13g2_stdcell by the stock OpenROAD flow (about two minutes on
one core, outputs under `build/dwa_flow`), which `make build` also runs:

    make dwa_flow

CI runs `.ci/run`, which installs the packages it needs, builds everything with `make -j 4 build`,
runs `make test` and then `signoff run` on each configuration in `signoff/`, side by side, with at
least twelve workers each. Whatever is not met yet is listed in `signoff/pending`, which CI prints
with the run's wall time (`ci_wall_s`) and CPU sum (`cpu_sum_s`).

## Run time

The clean-clone `.ci/run` of c6f0ce0 (empty HOME, 8 cores), started at 19:12:12, built and tested
in about 2.5 minutes, and `signoff/int1.toml` ran beside the modulator's configuration for 7.5
minutes. Each configuration runs with twelve workers on the eight cores. The 63 model bench runs
(the harmonic row's 20 draws at each of tt, ss_cold and ff_hot, and the three corners) ended within
42 minutes, 18,043 CPU s in all; each runs its four block simulations side by side. The twelve
whole-modulator runs then ran all at once, each for 27 to 30 minutes, and the faults took 229 s.
The run ended with status 0 (SIGNOFF OPEN) after 4783 s, 80 minutes (`ci_wall_s`), with a CPU sum
of 35,268 s (`cpu_sum_s`), against the 12,600 s that would let two cores finish; that figure is
not met. The clean-clone run of a2bf526, which differs in tests, docs and pending reasons, started
at 20:38:51 and gave the same figures after 5429 s, 90 minutes, with a CPU sum of 41,117 s: the
same decks took more CPU time that hour, model runs 341 CPU s on average and whole-modulator runs
1259 to 1330 CPU s. The runs of 5fe9429 (85 minutes, 31,988 CPU s) and a1631e2 (106 minutes,
39,226 CPU s), with eight workers and the bench's simulations one after another, gave the same
figures in the table above.

CPU time by bench, corner and sample in the run of c6f0ce0 (`cpu_s` as each run printed it):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| model (block simulations) | 252 s; samples 256 to 308 s | 277 s; samples 240 to 302 s | 280 s; samples 281 to 326 s |
| modulator_dc, -0.5 / 0 / 0.3 / 0.5 | 1084 / 1114 / 1112 / 1116 s | 1079 / 1100 / 1118 / 1109 s | 1127 / 1079 / 1096 / 1105 s |
| startup | 248 s | 233 s | 244 s |
| power | 129 s | | |

The slowest modulator_dc run took 1127 CPU s in that run and 1330 s in the run of a2bf526.
`signoff run` starts the runs in the order of the rows, the specification's first, so the model
runs come before the whole-modulator runs. The margin to 120 minutes was 40 and 30 minutes in the
two runs; an earlier clean-clone run of the
same circuits and benches on the same kind of machine took about twice the CPU time a run, and at
that speed CI would not finish within 120 minutes (`doc/notes/ci_run_time.md`). The
whole-modulator decks run damped trapezoidal steps, about half the iterations of the gear deck
(`doc/notes/modulator_cpu_time.md`).
