# Dynamic range at ff_hot

## Failure
dynamic_range (at least 82 dB, model) reads 80.6 dB at ff_hot in the clean-clone CI run of 0927afa,
against 83.1 dB at tt and 84.5 dB at ss_cold. The in-band noise estimate from .noise at ff_hot is
9.4e-10 V², of which OTA1's flicker is 6.6e-10 V² against the 3e-10 V² of the noise budget
(`model_block_parameters.md`). This is attempt 1, the design as committed.

## Where the flicker comes from
The p2 (holding) .noise run of that CI run's model bench at ff_hot, each device's flicker
generator integrated from 20 Hz to 24 kHz at the output (extracted int1, so the devices carry the
extraction's names):

| devices (ota1.sp) | share of OTA1 flicker |
|---|---|
| input pair xm1, xm2 (80 um / 0.5 um, PMOS) | 55% |
| NMOS mirrors xm3 to xm6 (12 and 24 um / 1.5 um) | 26% |
| PMOS loads xm9, xm10 (56 um / 1 um) | 18% |
| the rest | 1% |

## Attempts 2 and 3
Both were simulated on a scratch copy of the project with int1 redrawn and extracted from the
changed `circuits/ota1.sp` (`make extracted`), each block bench on its own at the corners named. They
are not in the committed design: neither meets the row, and neither has been through a whole CI run.

| attempt | change | dr_db at ff_hot | in-band noise / OTA1 flicker (V²) | side effects |
|---|---|---|---|---|
| 2 | input pair twice as wide, 160 um / 0.5 um, ng = 32 | 81.3 dB | 7.0e-10 / 4.2e-10 | sndr 79.5 dB at ff_hot; int1_settling 0.067% at ss_cold (met); int1 phase margin 63.2 deg at ff_hot (from 67.4); dac_gain 0.099% at ff_hot, just under its 0.1% |
| 3 | attempt 2 and NMOS mirrors twice as wide (24 and 48 um / 1.5 um) | 81.8 dB | 6.9e-10 / 3.8e-10 | sndr 79.5 dB; int1 phase margin 56.8 deg at ff_hot, which misses its 60 deg: the larger mirror gates lower the mirror pole |

Runs: `signoff sim signoff/tailorsigma.toml model --corner ff_hot`, and `int1_settling`,
`int1_stability` and `dac_gain` at tt, ss_cold and ff_hot, on that copy.

## Analysis
Halving the pair's flicker bought 0.6 dB, and halving the mirrors' as well 0.5 dB more: what is
left at ff_hot is thermal noise (2.2e-10 V²), kT/C (5.6e-11 V²), the loads' flicker and the
quantization noise of the loop, so 82 dB at ff_hot needs the flicker of every OTA1 device cut by
about two and no loss of phase margin, that is larger devices with a lower bandwidth cost: a longer
and wider pair with a chopped or correlated-double-sampled first stage, or a larger Cs and Cf1
with the OTA1 current scaled up, which also lowers kT/C and the thermal term. Each is a redesign of
OTA1 and int1 with its layout, beyond the margin of this cut; the row stays in `signoff/pending`
with the committed design's figure, 80.6 dB, and the best simulated figure, 81.8 dB (attempt 3,
which fails int1's phase margin).

## Met since the bench fits int1's input error
The cause above was wrong. The model bench fitted int1 on two input levels, so at ff_hot it put
int1's bend in the input level (`int1_input_level_error.md`) into the step errors per code, which
then bent from code to code: -26, 0, +109 and +69 uV at codes 3 to 6 (the bench of 4d824f5 run on
its own circuits at ff_hot, 80.64 dB). With the input held on seven levels and a step error per
code fitted beside an input error per level, the same circuits give step errors that rise almost
linearly with the code (-45, 0, +55 and +84 uV at codes 3 to 6), which acts as a DAC gain error,
and a dynamic range of 82.50 dB. The noise estimate is the same in both runs (9.4e-10 V², 245 uV
rms a sample). Model runs on the old parameters give 82.40 dB with the new step errors in their
place and 82.55 dB with none, so the 80.6 dB came from the step errors and not from the noise.
The row is met at ff_hot with about 0.5 dB of margin; OTA1's flicker is still twice its budget
there. Runs: `signoff sim signoff/tailorsigma.toml model --corner ff_hot --samples 0 -j 1` on
4d824f5 and on the bench of this change, and the real-number model alone on their parameter files.
