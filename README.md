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

Figures come from `.ci/run` on a clean clone of commit bf9424b ("Update the DAC gain and DAC fault
rows of the pending list"), which ran `signoff run` on `signoff/tailorsigma.toml` and
`signoff/int1.toml`. In `tailorsigma.toml` every block is simulated from its schematic. int1 has
no wire-load estimates there, because it is drawn. Its extracted layout is simulated only in
`int1.toml`. Nothing here comes from the model, which does not exist yet.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| dc_tracking_tt / dc_tracking, error in % of full scale, worst of -0.5, 0, 0.3, 0.5 | at most 0.5 | 0.27 | 0.20 | 0.18 | met |
| int1_settling, % of the full-scale DAC step at 140 ns, schematic | at most 0.1 | 0.032 | 0.054 | 0.027 | met |
| int1_settling, extracted int1 (`int1.toml`) | at most 0.1 | 0.037 | 0.070 | 0.044 | met |
| int1 DRC errors / LVS (`int1.toml`) | 0 / match | 0 / match | | | met |
| ota1_offset, sigma of 40 seeds at tt | at most 1.5 mV | 1.27 mV | | | met |
| int1_phase_margin / int1_cm_phase_margin | 60 / 45 deg | 70.7 / 88.2 | 82.3 / 88.4 | 63.7 / 88.9 | met |
| int2_phase_margin / int2_cm_phase_margin | 60 / 45 deg | 74.8 / 113.1 | 83.6 / 113.4 | 67.9 / 113.2 | met |
| bias_startup, 15 us after a 5 us ramp | at least 1 uA | 4.93 | 3.03 | 7.50 | met |
| cm_startup | at most 50 mV | 8.2 | 21.9 | 7.8 | met |
| power, analog part | at most 550 uW | 410 uW | | | pending: the routed logic's power report is not built |
| dwa_bench / dwa_reset | 0 / 0 | 0 / 0 | | | met |
| loop_b1 / loop_c, fitted gain error at 0.3 (%) | at most 3 | 0.21 / 0.33 | 0.21 / 0.66 | 0.25 / 0.50 | met |
| dwa_rotation, unit-count spread over 256 cycles | at most 1 | 1 | 1 | 1 | met |
| dac_gain (%) | at most 0.1 | 0.065 | 0.060 | 0.149 | pending: missed at ff_hot |
| int2_gain (%) | at most 1 | 0.87 | 0.97 | 0.86 | met |
| quantizer_trips, worst trip error in y units, no mismatch | at most 37.5 mV | 2.75 | 20.25 | 24.75 | met |
| quantizer_trips_mismatch, 20 seeds at tt | at most 37.5 mV | 12 of 20 over, worst 73.75 | | | pending |
| dac_unit_spread, 20 cap_cmim draws at tt | at most 0.25% | 0.153% worst | | | met |
| sndr, dynamic_range, harmonic_dwa, model_agreement | 78 dB, 82 dB, -88 dBc, 0.3% | | | | pending: the model is not built |
| dwa_setup_slack, dwa_hold_slack, dwa_route | | | | | pending: the logic is not placed and routed |

Planted faults: `ota1_mirror_half` (int1_settling), `dwa_pointer_stuck` (dwa_bench) and
`int1_layout_swap` (LVS) are caught. `dac_reference_on_p2` is not: moving the DAC reference
switches from p2d to p2 leaves dac_gain within its limit at tt and ss_cold, because their drivers
still open them after the top-plate switches. It is listed in `signoff/pending`.

Ideal-loop figures (model level, `python3 -m sigma.coefficients`): 94.5 dB SNDR at -3 dBFS, stable to
0.985 of full scale. The crossing runs are in `doc/crossings.md`. Every open item and its reason is
in `signoff/pending`.

## Blocks

| cell | file | contents |
|---|---|---|
| bias | `circuits/bias.sp` | constant-gm reference (5 uA at tt) with start-up, three block current outputs, VCMI divider from vcm |
| clkbuf | `circuits/clkbuf.sp` | inverter chain giving each phase and its complement |
| ota1, dac, int1_network, int1 | `circuits/ota1.sp`, `dac.sp`, `int1_network.sp`, `int1.sp` | current-mirror OTA; 8 units of 375 fF a side with gated reference switches; the switched-capacitor network with the DAC, Cf1, top-plate switches and SC CMFB; int1 joins the network and the OTA |
| int1 layout | `scripts/layout_int1.py`, `scripts/merge_fingers.py` | int1 drawn from the kit's PCells with one common-centroid capacitor array (`make layout`, checked by `signoff/int1.toml`, picture `doc/img/int1_layout.png`); `make extracted` writes its extraction with the fingers of each device merged, which every deck that uses int1 simulates |
| ota2, int2_network, int2 | `circuits/ota2.sp`, `int2_network.sp`, `int2.sp` | two-stage Miller OTA with rppd nulling resistor; the network with Cs2 = Cf2 = 200 fF and SC CMFB |
| summer | `circuits/summer.sp` | passive charge-sharing summer, 400/1600/800 fF for u, x1 and x2 |
| comparator, quantizer | `circuits/comparator.sp`, `quantizer.sp` | PMOS differential-difference preamp with rppd loads, regenerative latch, SR hold; rppd ladder that also gives VCMQ |
| dwa | `rtl/dwa.sv`, `circuits/dwa_logic.sp` | pointer, rotation and code count, registered on the p1 fall |
| tailorsigma | `circuits/tailorsigma.sp` | the top level |
| model | `model/tailorsigma.sv` | real-number model of the loop around `rtl/dwa.sv`, with gain polynomials, step errors, trip points, unit weights and input noise from a parameter file (`doc/model.md`) |
| model runner | `sigma/model.py` | builds the model with Verilator under `build/model`, runs it and gives sndr_db, dr_db, worst_harmonic_dbc, the SNDR sweep and the DC run (`python3 -m sigma.model --params FILE`) |
| model parameters | `benches/model_blocks.py`, `benches/model.py` | short block simulations at the run's corner and seed (int1 transfer and step errors, int2, summer weights, trip points, unit weights, .noise estimate) that write the model's parameter file; the model bench then runs the model on it (`doc/notes/model_block_parameters.md`) |
| routed DWA logic | `flow/dwa/`, `benches/dwa_flow.py`, `benches/dwa_power.py` | OpenROAD flow configuration and constraints, the timing bench and the logic power from OpenSTA (`doc/dwa.md`) |
| datasheet curves | `scripts/plot_datasheet.py` | the model spectrum, SNDR against level and mean code against DC input from a sign-off run's folder |

## Running it

The EDA tools come with the machine image (ngspice 45, Verilator, Icarus Verilog, the IHP kit under
`$PDK_ROOT`). `signoff` is a required tool: it is the project's sign-off, and only a run whose last
line is `SIGNOFF PASS` is signed off. The Python packages are in `requirements.txt`.

The whole modulator on transistors, at the typical corner, on a DC input of 0.3 of full scale
(about half an hour of CPU time; it prints the mean code among its figures):

    make modulator VIN_FS=0.3

The command prints the figures of the run, among them `mean_code` (about 5.2 at 0.3) and
`cpu_s`, and then ends with make's "Error 1". This is expected while modulator_dc does not run the
model: `signoff sim` exits non-zero because model_agreement, which reads the same bench, has no
`agreement_pct` yet. The figures above that line are complete.

The real-number model with its parameters from block simulations at one corner (about nine CPU
minutes; it prints every parameter, sndr_db, dr_db, worst_harmonic_dbc and the SNDR sweep):

    signoff sim signoff/tailorsigma.toml model --corner tt

The tests (the DWA logic's benches build first):

    make test

The DWA logic is placed and routed on sg13g2_stdcell by the stock OpenROAD flow (about two minutes on
one core, outputs under `build/dwa_flow`), which `make build` also runs:

    make dwa_flow

CI runs `.ci/run`, which installs the Python packages, builds the d_cosim library from source, runs
`make test` and then `signoff run` on each configuration in `signoff/`. Whatever is not met yet is
listed in `signoff/pending`, which CI prints.

## Run time

The recorded run is `.ci/run` on a clean clone of bf9424b with an empty HOME, on 8 cores. It took
about 69 minutes of wall time (04:04 to 05:13), of which `signoff run signoff/int1.toml` took
about 4 minutes and the spec rows of `signoff/tailorsigma.toml` 3600 s. It ended SIGNOFF FAIL on
one item only: the OTA1 mirror fault's patch had lost its deliberate-test-bug lines, which the
faults check requires before it runs a fault. The next commit restores them. The whole `.ci/run`
was not run again after that commit. The restored fault was run through `signoff run` on a
configuration in a scratch copy that held only the int1_settling bench, its row at the three
corners and that fault, where the faults check passed (the fault is caught at ss_cold).

CPU time of the whole-modulator runs (`cpu_s` of `modulator_dc`, 289 cycles, eight runs at a time
in the first wave and four in the second):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| modulator_dc, -0.5 / 0 / 0.3 / 0.5 | 1897 / 1854 / 1879 / 1892 s | 1906 / 1903 / 1885 / 1904 s | 1694 / 1679 / 1664 / 1683 s |
| startup | 367 s | 388 s | 397 s |
| power | 207 s | | |
| quantizer, each of 20 samples and each corner | about 190 s alone | | |

The aim of 20 CPU minutes (1200 s) a run is missed by about 55%. Run alone, the same deck took
1488 s at tt (0.3) and 1568 s at ff_hot, so about a fifth of the figures above is the eight-way
contention of the first wave. A run has about 290 time points a cycle, nearly all of them just
after the 26 breakpoints of a cycle (clock edges and the pl breakpoints), and costs about 17 ms a
point. Looser tolerances and a longer largest step did not cut the points, because the step after a
breakpoint is set by the breakpoint spacing. At reltol=1e-4 the same tt run took 3046 s, with the
mean code one count of 256 apart and the same end-corrected error
(`doc/notes/modulator_timestep_too_small.md`).
