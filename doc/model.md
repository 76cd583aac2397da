# Real-number model

The model (`model/tailorsigma.sv`) steps the loop equations of the modulator once a sample, in real numbers, around the DWA logic of `rtl/dwa.sv`, which it instantiates and clocks with one p1 pulse a sample. Its parameters describe the blocks as measured at one corner, so the same file serves the ideal loop and a corner's transistors. `sigma/model.py` builds it with Verilator, writes its parameter file, runs it and reads the SNDR figures from its codes with `sigma/spectrum.py`.

In sample n the model computes

    u[n]    = input[n] + noise_rms_v g[n]
    y[n]    = a0 u[n] + a1 x1[n] + a2 x2[n]
    d_j     = y[n] > trip_j,  j = 1..8
    v[n]    = (vref / 4) sum_j w_j (sel_j - 1/2),  w_j = (unit_p_j + unit_n_j) / 2
    x1[n+1] = G1(x1[n] + b1 (wbar u[n] - v[n])) + step_error_k[n] + E(input[n])
    x2[n+1] = G2(x2[n] + c x1[n])

where g[n] is a unit Gaussian sample, k[n] and sel are the DWA's code and unit selection for the comparator word d, wbar is the mean of the w_j (the input is sampled on the same eight units as the DAC), and G(z) = g0 + g1 z + g2 z^2 + g3 z^3 is an integrator's output against its ideal output over the swing. Unit j of the parameters is bit sel[j - 1] of the logic. E is int1's input error: input_error_k at an input on the DAC level of code k, vref (k/4 - 1) for k = 1..7, straight between those levels and held at the end values beyond them. It is taken at the noiseless input, since the noise sample stands for the circuit's own noise.

## Parameters

The parameter file holds one `name = value` line for every key below. Blank lines and lines starting with `#` are skipped. A missing, unknown or repeated key, a value that is not a finite decimal number and any other line stop the model with a non-zero exit, and nothing has a default.

| key | meaning | ideal |
|---|---|---|
| vref | full scale, differential (V) | 0.6 |
| b1, c | int1 and int2 coefficients | 0.5, 1 |
| a0, a1, a2 | summer weights of u, x1 and x2 | 1, 4, 2 |
| int1_g0 .. int1_g3 | G1 coefficients (g0 in V) | 0, 1, 0, 0 |
| int2_g0 .. int2_g3 | G2 coefficients | 0, 1, 0, 0 |
| step_error_0 .. step_error_8 | error added to x1 after a step with code k, charge injection included (V) | 0 |
| input_error_1 .. input_error_7 | error added to x1 at an input on the DAC level of code k, zero at u = 0 and with no line in it (V) | 0 |
| trip_1 .. trip_8 | comparator trip points in y units (V) | vref (2j - 9) / 8 |
| unit_p_1 .. unit_p_8, unit_n_1 .. unit_n_8 | relative weights of the DAC units on each side | 1 |
| noise_rms_v | rms of the white input-referred noise sample added each cycle (V) | 0 |

The noise sample is white up to fs/2, so only 1/64 of its power falls in the band. An in-band noise estimate N (V², from .noise) is therefore entered as noise_rms_v = sqrt(64 N). The samples come from an xorshift64 generator and Box-Muller in the file itself, so Verilator and Icarus draw the same sequence from a seed.

## Run settings

Every setting is a plusarg and must be given.

| plusarg | meaning |
|---|---|
| +params | parameter file |
| +out | record file, one line per recorded sample: n, code, x1[n], x2[n], u[n] |
| +input | sine or dc |
| +level_dbfs, +tone_bin | sine amplitude against vref and its bin in a record of +samples points |
| +dc_fs | DC input as a fraction of vref |
| +samples, +settle | recorded samples and the settling samples before them |
| +seed | noise seed |
| +dwa_en | 1 rotates the units, 0 holds the pointer at 0 |
| +x1_v, +x2_v | integrator states at the first settling sample (V) |

The model prints `samples`, `mean_code`, `x1_rms_mv` (the standard deviation of x1 over the record), `code_changes`, and the end states `x1_end_v` and `x2_end_v`.

## Figures

`sigma/model.py` runs a 2^16-point record at 3046.875 Hz (bin 65 at 3.072 MHz) after 1024 settling samples and takes the SNDR of the codes with the mean removed and a Hann window. dr_db is the AES17 figure, the SNR of a -60 dBFS tone plus 60 dB. worst_harmonic_dbc is read at -3 dBFS. The DC run starts from given x1 and x2 with no settling and returns the mean code of 256 cycles, as modulator_dc does on the transistors.

    python3 -m sigma.model --params FILE [--dwa-off] [--seed N] [--sweep]
    python3 -m sigma.model --params FILE --dc-fs 0.3 --x1-v X1 --x2-v X2

`--ideal` takes the ideal parameters instead of a file. A run that fails, writes no record or records fewer samples than asked stops the command with a non-zero exit.

With the ideal parameters the model gives exactly the codes of `sigma.loop.simulate` for the same input. The figures below are from the model with the ideal parameters (`python3 -m sigma.model --ideal --sweep` and `--ideal --dc-fs 0.3`), so no circuit is simulated.

| figure | ideal model |
|---|---|
| sndr_db at -3 dBFS | 93.37 dB |
| dr_db | 91.91 dB |
| worst_harmonic_dbc | -108.9 dBc |
| mean code at 0.3 of full scale, 256 cycles from x1 = x2 = 0 | 5.1992 |
| x1_rms_mv, code_changes of that run | 29.94 mV, 204 |
| run time of the binary, 2^16 + 1024 samples | 0.22 s |

From its first sample the same sine gives 94.53 dB, the figure of `sigma.coefficients`. The noiseless loop repeats short code patterns, so the SNDR moves by about a dB with the record's start, and at low levels these idle tones lift the noise: the -60 dBFS tone reads 31.9 dB, about 5 dB below a level-independent noise floor.

With the ideal parameters and noise_rms_v = 1.482e-4 V, which is the in-band thermal budget of int1 at ff_hot (3.43e-10 V²), the model gives 83.95 dB SNDR and 86.61 dB DR with seed 1 (86.55 and 86.73 dB with seeds 2 and 3). The budget's sum of thermal and quantization noise, 3.77e-10 V², predicts 86.8 dB DR.

The ideal loop is also checked against the delta-sigma toolbox (PyPI pydsm, simulateDSM with the NTF (1 - z^-1)^2 and 9 levels) in `tests/test_pydsm.py`. Both give 94.53 dB at -3 dBFS, with equal codes in every sample.
