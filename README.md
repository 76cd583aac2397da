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

Figures come from `.ci/run` on a clean clone of f5b8034 ("Add the datasheet curves script and bring
the pending list to the model, the routed logic and the power row"), which ran `signoff run` on
`signoff/int1.toml` and `signoff/tailorsigma.toml`. int1 is simulated from its extracted layout
(capacitance only) in every deck that uses it, and the other blocks from their schematics. The
sndr, dynamic_range and harmonic rows come from the real-number model with parameters from block
simulations at the same corner, with a noise estimate from .noise.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dc_tracking_tt / dc_tracking, error in % of full scale, worst of -0.5, 0, 0.3, 0.5 | at most 0.5 | 0.098 | 0.098 | 0.293 (0.5: no figure, time-out) |
| loop_b1, fitted b1 error at 0.3 (%) | at most 3 | 0.25 | 0.21 | 0.25 |
| loop_c, fitted c error at 0.3 (%) | at most 3 | 0.16 | 1.99 | 0.15 |
| loop_feedforward, a2/a1 error at 0.3 (%) | at most 5 | 0.03 | 0.07 | 0.07 |
| loop_decisions at 0.3 | at most 4 | 0 | 0 | 0 |
| dwa_rotation, unit-count spread over 256 cycles | at most 1 | 1 | 1 | 1 (0.5: no figure) |
| dwa_selection, cycles with a wrong unit count | 0 | 0 | 0 | 0 (0.5: no figure) |
| sndr, model, -3 dBFS (dB) | at least 78 | 80.5 | 81.1 | 78.7 |
| dynamic_range, model (dB) | at least 82 | 83.1 | 84.3 | 80.7 |
| harmonic_dwa, model, 20 draws at tt (dBc) | at most -88 | -89.2, worst of the 15 draws with a figure |  |  |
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
| quantizer_trips, no mismatch (mV, y units) | at most 37.5 | 2.25 | 28.25 | 5.25 |
| quantizer_trips_mismatch, 20 seeds (mV) | at most 37.5 | 35.25 (worst of 20) |  |  |
| quantizer_common_mode (mV) | 330 to 420 | 374 | 374 | 374 |
| dac_unit_spread, 20 cap_cmim draws (%) | at most 0.25 | 0.196 (worst of 20) |  |  |
| dac_unit_layout, no mismatch (%) | at most 0.1 | 0.018 | 0.024 | 0.030 |
| dac_unit_differential, 20 draws (%) | at most 0.18 | 0.114 (worst of 20) |  |  |

It ended SIGNOFF FAIL. Not met or without a figure there:
- dynamic_range at ff_hot (80.7 dB, OTA1 flicker noise), listed in `signoff/pending`.
- harmonic_dwa: five of its twenty draws stop in the model's noise deck, listed in `signoff/pending`.
- dc_tracking, dwa_rotation and dwa_selection at ff_hot and 0.5: the run reached its 45-minute
  time-out, because the decks carried the start-up deck's extra breakpoints. The next commit removes
  them from those decks. It was not run whole again.
- model_agreement: modulator_dc does not run the model yet, listed in `signoff/pending`.
- The stretch rows, printed only: 78.7 dB SNDR and 80.7 dB DR at the worst corner.

Planted faults: `ota1_mirror_half` (int1_settling), `dac_reference_on_p2` and
`dac_p2_phases_swapped` (dac_gain), `dwa_pointer_stuck` (dwa_bench) and `int1_layout_swap` (LVS, in
`int1.toml`) are caught. The circuit fault that must move a model figure is not chosen yet.

Ideal-loop figures (model level, `python3 -m sigma.coefficients`): 94.5 dB SNDR at -3 dBFS, stable to
0.985 of full scale. The crossing runs are in `doc/crossings.md`. Every open item and its reason is
in `signoff/pending`.

    make test

The DWA logic is placed and routed on sg13g2_stdcell by the stock OpenROAD flow (about two minutes on
one core, outputs under `build/dwa_flow`), which `make build` also runs:

    make dwa_flow

CI runs `.ci/run`, which installs the Python packages, builds the d_cosim library from source, runs
`make test` and then `signoff run` on each configuration in `signoff/`. Whatever is not met yet is
listed in `signoff/pending`, which CI prints.

## Run time

The recorded run is `.ci/run` on a clean clone of f5b8034 with an empty HOME, on 8 cores, started
at 18:08. Its faults check was still running at 20:12, so its end and `ci_wall_s` were not read
into this file; by then it had run for 124 minutes, over the 120 that CI is given. `signoff run
signoff/int1.toml` took about 4 minutes and the spec rows of `signoff/tailorsigma.toml`
6911 s. Both aims, 20 CPU minutes a whole-modulator run and 75 minutes of CI, are missed.

CPU time by bench, corner and sample (`cpu_s` as each run printed it, eight runs at a time):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| modulator_dc, -0.5 / 0 / 0.3 / 0.5 | 2315 / 2421 / 2277 / 2394 s | 2313 / 2266 / 2211 / 2251 s | 2532 / 2551 / 2582 s / time-out at 45 min |
| model (block simulations and model) | 518 s, samples 498 to 547 s | 507 s | 509 s |
| startup | 507 s | 490 s | 560 s |
| power | 277 s | | |

The whole-modulator runs took about 30% more CPU time than in the clean-clone run of 73b8cc5
(1670 to 1780 s). The cause is in `benches/modulator.py`: the breakpoints 2 to 6 ns after each pl
edge, meant for the start-up deck, are added to every deck with a supply ramp, so `modulator_dc`
and `power` carried them too in this run. The commit after it adds them to the start-up deck alone (`doc/notes/startup_ramp_latch.md`). The model bench runs first and fills
the eight slots for about 30 minutes, so the whole-modulator waves start later. Before that change a run had
about 290 time points a cycle, nearly all of them just after the 26 breakpoints of a cycle (clock edges and the pl
breakpoints). Looser tolerances and a longer largest step did not cut the points, because the step
after a breakpoint is set by the breakpoint spacing
(`doc/notes/modulator_timestep_too_small.md`).
