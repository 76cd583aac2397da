# Loop coefficients

The loop is a second-order CIFF modulator with two delaying integrators, I(z) = z^-1 / (1 - z^-1), and a delay-free 9-level quantizer. The input reaches the quantizer directly (a0 = 1), so

    y = u + H (u - v),   H = a1 b1 I + a2 b1 c I^2,   v = y + e

which gives STF = 1 and NTF = 1 / (1 + H). The NTF numerator is (1 - z^-1)^2 for any gains, and its denominator is

    1 + (a1 b1 - 2) z^-1 + (1 - a1 b1 + a2 b1 c) z^-2

For the FIR NTF (1 - z^-1)^2 this must equal 1, so a1 b1 = 2 and a2 b1 c = 1. Only these two products are fixed. We take b1 = 0.5 (Cs = 3 pF sampling onto Cf1 = 6 pF) and c = 1 (Cs2 = Cf2), and the script solves the denominator for the rest.

| coefficient | value | set by |
|---|---|---|
| b1 | 0.5 | Cs / Cf1 |
| c | 1 | Cs2 / Cf2 |
| a1 | 4 | a1 b1 = 2 |
| a2 | 2 | a2 b1 c = 1 |
| a0 | 1 | STF = 1 |

The solution is checked by stepping the loop equations with the quantizer replaced by v = y + e. The impulse response from e must be 1, -2, 1, 0, ... and the one from u must be a single 1. The tests show that a swapped sign or a factor of 2 (or 1/2) in any coefficient moves these responses by more than 0.1.

## Swing and stable range

With STF = 1 the integrators carry only the shaped quantization error, x1 = -b1 z^-1 (1 - z^-1) e and x2 = -b1 c z^-2 e. While |e| stays within half a step (75 mV, the step being 0.15 V differential) this bounds |x1| to 75 mV and |x2| to 37.5 mV.

The figures below come from the ideal model-level loop, run with `python3 -m sigma.coefficients` at its defaults: 2^16 samples, a -3 dBFS sine (0.4248 V peak) at 3046.875 Hz (bin 65), b1 = 0.5 and c = 1. No circuit is simulated.

| figure | result | bound |
|---|---|---|
| peak \|x1\| | 74.8 mV | 75 mV |
| peak \|x2\| | 37.5 mV | 37.5 mV |
| peak \|y\| | 643 mV | 675 mV (no quantizer overload) |
| SNDR, 20 Hz to 24 kHz | 94.5 dB | |
| largest amplitude without quantizer overload | 0.760 of full scale (-2.38 dBFS) | |
| largest stable amplitude | 0.985 of full scale (-0.13 dBFS) | |

Both state bounds hold at -3 dBFS, with x2 reaching its bound exactly. Above 0.76 of full scale y leaves the range of the quantizer, the error grows past half a step and the two bounds no longer hold. The loop counts as unstable when |x1| or |x2| exceeds ten times its bound within the record. The sweep (0.05 steps from 0.5 of full scale, then 0.005 steps) finds it stable up to 0.985 of full scale and unstable at 0.99. SNDR uses the mean-removed, Hann-windowed spectrum with bins 64 to 66 taken as the tone.

![x1 at -3 dBFS](img/histogram_x1.png)
![x2 at -3 dBFS](img/histogram_x2.png)
![y at -3 dBFS](img/histogram_y.png)

The dashed lines mark 75 mV for x1, 37.5 mV for x2 and the 675 mV overload edge for y.

## kT/C sizing of Cs

The in-band thermal noise of int1, differential, is 12 kT / (OSR Cs). The factor 12 holds the two sides, the two phases and an OTA excess of 3. The worst case is ff_hot, where the bcs capacitors give Cs = 2.7 pF at 85 C. The same run prints the budget below, and every term is an estimate from this formula or a budget figure, not a noise simulation.

| term | in-band power | source |
|---|---|---|
| int1 thermal, Cs = 2.7 pF, 85 C, OSR 64 | 3.43e-10 V^2 | formula |
| quantization, ideal loop at -3 dBFS | 3.18e-11 V^2 | model-level run |
| int2 | 1.5e-11 V^2 | budget |
| OTA1 flicker | 3.0e-10 V^2 | budget (cap on the .noise estimate) |
| total | 6.90e-10 V^2 | |

Against the full-scale sine (0.18 V^2) the thermal term alone allows 87.2 dB. With all four terms the dynamic range is about 84.2 dB, above the specification's 82 dB, and SNDR at -3 dBFS is about 81.2 dB before distortion, above 78 dB. OTA1 flicker must therefore stay within 3e-10 V^2 in band once its .noise estimate exists.
