# Comparator mismatch

With the sizing of `comparator_offset.md` the quantizer met its trip row without mismatch, but 12 of
20 seeds at tt put a trip point more than 37.5 mV from its threshold (worst 73.75 mV, seed 6). The
trip sigma was 22.9 mV in y units, 2.4 mV at the comparator with g = 0.105. Every one of the 160
comparators in the 20 seeds lands inside 37.5 mV only if the sigma is about 9 mV in y units, which is
about 1 mV at the comparator. That was the first attempt.

## Where the offset came from

We split the offset of one comparator by group with a single-comparator deck outside the project
benches (ideal inputs at 0.375 V, no reference difference, bisection to 5 uV, the kit's
mos_tt_mismatch models with mm_ok = 0 on every group but one, seeds 1 to 16, schematic).

| group | sigma at the comparator |
|---|---|
| input and reference pairs, 7/1 | 1.63 mV |
| NMOS diode and cross-coupled loads | 1.57 mV |
| StrongARM latch, divided by the preamp gain | 1.18 mV |
| all together | 2.03 mV |

The loads are as large a term as the input pair, because the diode and cross-coupled devices have
gm/Id near 10 against about 20 for the input devices. Input area alone cannot close the gap. The
gates of the eight input devices on each summing node are part of the charge sharing, so g falls as
the area grows, and with the summer unchanged the best area (about 25 um2) still leaves 13 mV in y
units from the input pairs alone.

## Attempt 2: more area everywhere

Input and reference devices went to 14/1 and the loads to 2.1/8.5 and 1.4/8.5 (twice the area at
the same W/L), with the summer doubled to hold g. The same single-comparator deck gave 1.49 mV
(input 1.15, loads 0.94, latch 1.04). With g held near 0.105 that is about 14 mV in y units, so
about one comparator in 150 would still miss. We did not take this sizing to the quantizer bench.

## Attempt 3: resistor loads, a larger reference pair and a larger latch

- The NMOS loads are replaced by rppd resistors (0.5 by 257 um, about 130 kohm). Their mismatch is
  a few tenths of a percent, which refers to well under 0.2 mV at the input.
- The summer capacitors are doubled (400, 1600 and 800 fF), and the input devices are 10/1.
- Each reference device is four copies of the input device, two in series and two in parallel, so
  it has four times the area off the summing nodes and the same W/L and threshold. A single 28/2
  device was tried first. Its gm was 3% below the input pair's at tt, and with the ladder set at tt
  the ss_cold and ff_hot trip points were 43.25 and 60.25 mV out.
- The latch inputs are 16/0.5 and its cross-coupled pairs 4/0.26 (PMOS) and 2/0.5 (NMOS).
- The ladder unit is 2 by 3.15 um, set from the trip points measured with the comparators attached.
- The preamp tails are 8/4 um (32 um2) and the bias diode 16/4 um, see below.

The resistor loads were first 170 kohm. At ff_hot the higher tail current then raised the preamp
outputs so far that the input devices had little source-drain voltage left, and the outer trip
points were compressed (73.75 mV worst with the stacked reference). At 130 kohm the same corner is
linear again.

The larger input devices load the summing node more at tt and ff_hot than at ss_cold, where the
lower tail current leaves them in weaker inversion, so g moves more with the corner than before
(0.121 at ss_cold, 0.116 at tt, 0.111 at ff_hot). With 14/1 input devices g reached 0.1159 at
ss_cold against 0.1078 at tt, and a ladder centred on tt would have left ss_cold near 47 mV. At 10/1
the spread is 4 to 5%, and the ladder unit sits about 1% above the tt value so that ss_cold stays
inside its row.

## Tail mismatch at the outer comparators

The first 5 of 20 seeds with 2/1 um tails (`--corner tt --samples 20 -j 2`, stopped after five)
gave 38.75, 16.75, 18.25, 23.75 and 42.25 mV, a sigma of 14.4 mV in y units over their 40 trip
points, 1.68 mV at the comparator. The single-comparator deck had predicted about 1.1 mV because it
held the reference difference at zero. At the outer thresholds both pairs are steered by up to
55 mV, and a trip point then sits where I_a tanh(y / 2nUt) equals I_b tanh(ref / 2nUt), so a tail
mismatch moves it by about 80 mV times dI/I. The 2/1 tails mismatch by about 2%, which is 1.8 mV at
the comparator, and the largest errors of those seeds were indeed on comparators 1, 7 and 8. Tails
of 8/4 um keep the same W/L with 16 times the area, which brings the tail mismatch to about 0.5%.

## Results

All figures below are from the schematic, `signoff sim signoff/tailorsigma.toml quantizer --corner
CORNER --samples 0 -j 1` for one corner and `--corner tt --samples 20 -j 2` for the seeds.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst trip error, no mismatch (mV, y units) | 2.25 | 28.25 | 5.25 |
| g | 0.1164 | 0.1211 | 0.1110 |
| preamp common mode in p1 (mV) | 374.2 | 374.3 | 373.8 |
| decision after the pl edge, clock buffer included (ns) | 2.10 | 3.16 | 1.96 |
| quantizer power (uW) | 68.0 | 36.5 | 114.3 |

With mismatch, all 20 seeds at tt meet the 37.5 mV row. The worst trip errors lie between 13.75
and 35.25 mV (seed 17), with 33.25 mV at seed 1 and 30.25 mV at seed 5. Over the 160 trip points
the scatter about the trip points without mismatch is 12.0 mV rms in y units, 1.40 mV at the
comparator. That is about half the sigma of the first attempt, but the margin is thin: the largest
error of 160 draws at this sigma is about 3 sigma, so a new set of seeds could miss by a few mV. The
sigma is 11.9 mV on the six inner comparators and 12.3 mV on the two outer ones, so after the tail
change no single term dominates. The 20 runs took 3742 CPU s, about 178 s a run.

The next step, if the margin has to grow, is more latch area or a higher preamp gain, because the
latch was still 0.48 mV of about 1.1 mV when the single-comparator deck split the first sizing of
this attempt (14/1 inputs, 170 kohm loads). More input area pays little, since it lowers g and
widens the corner spread of g.

The decision at ss_cold comes well inside the 5 ns that the DWA timing allows the latch. The
quantizer power was 64.8 uW at tt before these changes. The tail and ladder currents are unchanged,
so the extra 3.2 uW comes from switching the larger latch.

The doubled summer loads x1 and x2 twice as much in p1. int1_stability, int2_stability, dac_gain,
int1_settling and the whole-modulator benches have not been rerun with it.
