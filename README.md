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

Figures come from `.ci/run` on a clean clone of 0927afa ("Take the quantizer and DAC rows from the
model bench's runs, measure the unit weights in the integrator run, and give the noise deck starts
that converge for every draw"), which ran `signoff run` on `signoff/int1.toml` and
`signoff/tailorsigma.toml` and exited with status 0. int1 is simulated from its extracted layout
(capacitance only) in every deck that uses it, and the other blocks from their schematics. The
sndr, dynamic_range and harmonic rows come from the real-number model with parameters from block
simulations at the same corner, with a noise estimate from .noise. The quantizer and DAC rows take
their figures from the same model bench runs (the trip points by bisection to 1 mV, the unit
weights from the integrator run), so each seed's draw serves the rows and the model alike.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dc_tracking_tt / dc_tracking, error in % of full scale, worst of -0.5, 0, 0.3, 0.5 | at most 0.5 | 0.098 | 0.098 | 0.293 |
| loop_b1, fitted b1 error at 0.3 (%) | at most 3 | 0.25 | 0.21 | 0.25 |
| loop_c, fitted c error at 0.3 (%) | at most 3 | 0.16 | 2.12 | 0.17 |
| loop_feedforward, a2/a1 error at 0.3 (%) | at most 5 | 0.002 | 0.007 | 0.08 |
| loop_decisions at 0.3 | at most 4 | 0 | 0 | 0 |
| dwa_rotation, unit-count spread over 256 cycles | at most 1 | 1 | 1 | 1 |
| dwa_selection, cycles with a wrong unit count | 0 | 0 | 0 | 0 |
| sndr, model, -3 dBFS (dB) | at least 78 | 80.3 | 81.3 | 78.5 |
| dynamic_range, model (dB) | at least 82 | 83.1 | 84.5 | 80.6 |
| harmonic_dwa, model, 20 draws at tt (dBc) | at most -88 | -89.6 (worst of 20) |  |  |
| int1_settling, extracted (%) | at most 0.1 | 0.042 | 0.072 | 0.034 |
| ota1_offset, sigma of 40 seeds (mV) | at most 1.5 | 1.27 |  |  |
| int1_phase_margin (deg) | at least 60 | 74.5 | 82.5 | 67.4 |
| int1_cm_phase_margin (deg) | at least 45 | 88.9 | 89.2 | 89.1 |
| int2_phase_margin (deg) | at least 60 | 67.9 | 80.0 | 61.2 |
| int2_cm_phase_margin (deg) | at least 45 | 110.7 | 111.7 | 110.8 |
| bias_startup (uA) | at least 1 | 4.93 | 3.03 | 7.50 |
| cm_startup (mV) | at most 50 | 28.0 | 22.9 | 34.4 |
| power, analog plus routed logic (uW) | at most 550 | 429.3 |  |  |
| dwa_bench / dwa_reset | 0 / 0 | 0 / 0 |  |  |
| dwa_setup_slack (ns) | at least 0 | 12.01 |  |  |
| dwa_hold_slack (ns) | at least 0 | 0.235 |  |  |
| dwa_route | 0 | 0 |  |  |
| dac_gain, extracted (%) | at most 0.1 | 0.085 | 0.088 | 0.095 |
| int2_gain (%) | at most 1 | 0.87 | 0.98 | 0.86 |
| quantizer_trips, no mismatch (mV, y units, model bench) | at most 37.5 | 3 | 29 | 5 |
| quantizer_trips_mismatch, 20 seeds (mV, model bench) | at most 37.5 | 35 (worst of 20) |  |  |
| quantizer_common_mode (mV, model bench) | 330 to 420 | 374 | 374 | 374 |
| dac_unit_spread, 20 cap_cmim draws (%, model bench) | at most 0.25 | 0.194 (worst of 20) |  |  |
| dac_unit_layout, no mismatch (%, model bench) | at most 0.1 | 0.020 | 0.018 | 0.025 |
| dac_unit_differential, 20 draws (%, model bench) | at most 0.18 | 0.116 (worst of 20) |  |  |

It ended SIGNOFF OPEN. Not met or without a figure there, each listed in `signoff/pending`:
- dynamic_range at ff_hot (80.6 dB, OTA1 flicker noise; three attempts in `doc/notes/dynamic_range_ff_hot.md`).
- model_agreement: modulator_dc does not run the model yet.
- The stretch rows, printed only: 78.5 dB SNDR and 80.6 dB DR at the worst corner.

Planted faults, all caught: `ota1_mirror_half` (int1_settling, 22.8% at ss_cold),
`dac_reference_on_p2` (dac_gain, 0.110% at ff_hot), `dac_p2_phases_swapped` (dac_gain, 0.98% at
ff_hot), `dwa_pointer_stuck` (dwa_bench), `ota1_mirror_half_sndr` (the same OTA1 slip seen by the
model: sndr 70.3 dB at ff_hot, through the noise and step errors of the rebuilt, extracted int1) and
`int1_layout_swap` (LVS, in `int1.toml`).

## Requirements and use

Required tools: ngspice 45 with the kit's OSDI models, Verilator, Icarus Verilog, Yosys, OpenROAD
with OpenSTA and OpenROAD-flow-scripts ($FLOW_HOME), KLayout with its Python module ($PYTHON_EXE),
Magic and Netgen, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off
command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that all that failed is listed in `signoff/pending`.

    make build        # d_cosim library, int1 layout and extraction, the routed DWA logic
    make test         # the project's own tests
    make modulator VIN_FS=0.3

`make modulator` runs one whole-modulator DC conversion at tt (about 35 CPU minutes) and prints its
figures, then ends with make's "Error 1": `signoff sim` exits non-zero because the model_agreement
row of that bench has no figure until `modulator_dc` runs the model (`signoff/pending`).

Ideal-loop figures (model level, `python3 -m sigma.coefficients`): 94.5 dB SNDR at -3 dBFS, stable to
0.985 of full scale. The crossing runs are in `doc/crossings.md`. Every open item and its reason is
in `signoff/pending`.

The DWA logic is placed and routed on sg13g2_stdcell by the stock OpenROAD flow (about two minutes on
one core, outputs under `build/dwa_flow`), which `make build` also runs:

    make dwa_flow

CI runs `.ci/run`, which installs the Python packages, builds the d_cosim library from source, runs
`make test` and then `signoff run` on each configuration in `signoff/`. Whatever is not met yet is
listed in `signoff/pending`, which CI prints.

## Run time

The recorded run is `.ci/run` on a clean clone of 0927afa with an empty HOME, on 8 cores. It took
6610 s (`ci_wall_s`, 110 minutes) of the 120 that CI is given: `signoff run signoff/int1.toml`
about 4 minutes, the spec rows of `signoff/tailorsigma.toml` 5373 s and its faults 989 s. Both aims
of the design review, 20 CPU minutes a whole-modulator run and 75 minutes of CI, are missed, and the
margin to CI's limit is 10 minutes (`doc/notes/ci_run_time.md`).

CPU time by bench, corner and sample (`cpu_s` as each run printed it, up to eight runs at a time):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| modulator_dc, -0.5 / 0 / 0.3 / 0.5 | 2050 / 2081 / 2075 / 2035 s | 2044 / 2033 / 2002 / 2072 s | 2117 / 2132 / 2122 / 2156 s |
| model (block simulations) | 378 s; samples 348 to 418 s, and 652 s for sample 7, whose first noise start failed | 386 s | 382 s |
| startup | 434 s | 412 s | 446 s |
| power | 215 s | | |

`signoff run` starts the runs in the order of the rows, the specification's first. The 23 model
bench runs (three corners, and the 20 draws of harmonic_dwa, which the quantizer and DAC rows
share) ran first, for about 17 minutes. The twelve whole-modulator runs then took two waves of
about 34 minutes each on the eight workers. A run has about 290 time points a cycle, nearly all of
them just after the 22 breakpoints of a cycle (clock edges and the pl breakpoints); looser
tolerances and a longer largest step did not cut the points, because the step after a breakpoint is
set by the breakpoint spacing (`doc/notes/modulator_timestep_too_small.md`).
