# Quantizer trip points in fewer cycles

c9e3673, named below, is the revision of an earlier clean-clone CI run; it did not land and is
not in the history.

## Design
The model bench finds the eight trip points on the circuit of `benches/quantizer.sp` (summer,
quantizer with its ladder, bias and clock buffers, all from the schematic), with that bench's
clocks, input sources and latch breakpoints. Each pass is one transient, and each of its cycles
tests one comparator at one input level. Besides the decisions, the search reads two voltages:
- the preamp output pa - na of every comparator 128 ns into p1, which crosses zero at the
  comparator's preamp zero
- the latch readout o1 - o2 of the tested comparator in the first nanoseconds of regeneration,
  which is proportional to the input's distance from that comparator's trip point

The first pass tests the eight ideal thresholds in cycles 0 to 7, as the first pass of the
bisection did, and g and the preamp common mode are read from it. The second pass tests each
comparator 3 mV beyond its preamp zero, on the far side from its first test. A comparator is done
once a test decided below its trip point and one decided above lie at most 8 mV apart, and the
trip point is interpolated between their latch readouts. Every other comparator gets a next test
1.5 mV beyond the trip point that its readouts interpolate or extrapolate. From the third pass on,
a pass holds only the comparators that still need a test, each behind one cycle of the comparator
below it, and it ends 20 ns after its last pl rise. A trip point beyond 64 mV from its threshold,
two decisions that contradict each other over more than 1.5 mV or a comparator not done after
eight passes voids the run. Two tests that contradict each other over less than that put the trip
point between them, because the cycle before moves a trip point by a few tenths of a mV. Every
test is listed in `quantizer_search.txt` in the run's blocks folder.

The stand-alone bench (`benches/quantizer.sp`, nine passes of bisection from 128 mV) is unchanged.

## Cost of the bisection
One pass of the six-pass bisection at tt took 39.5 CPU s for 2627 time points and 10987 Newton
iterations, of which the operating point took 0.9 s. The points gather at the clock edges: about
67 a cycle at the pl rise, 87 at the p2 and pl falls, 50 at the p1 fall and 55 at the p1 and p2
rises, against about 55 in the rest of the cycle. A cycle therefore costs about 4.5 CPU s whatever
it tests, and the saving has to come from fewer tested cycles, not from a shorter transient.

## The latch readout
We tested one comparator eight times in one pass, at -32 to +32 mV from its bisection trip point,
on the quantizer decks of the c9e3673 run (schematic): comparators 4 and 8 of tt draw 1 and
comparator 1 at ss_cold and ff_hot. At tt, 1.6 ns after the pl
source rise, o1 - o2 changed by 3.3 mV per mV of input for comparator 4 and by 1.9 mV for
comparator 8, and it stayed linear within 3% over the whole range. Read earlier it also holds a
part that does not follow the input, which moves its zero by up to 2 mV at 1.4 ns. Read later, it
compresses above a few hundred mV. The search therefore reads a pair of tests at the latest
instant at which both readouts are still below 0.2 V. At ss_cold the same readings come about
0.5 ns later, and at ff_hot about 0.2 ns earlier.

The preamp zero alone does not give the trip point. On tt draws 1 to 3 the bisection's trip points
lie up to 14 mV from the preamp zeros, which is the latch offset referred to the input. At ff_hot
the trip points of the outer comparators lie up to 32 mV closer to the ideal thresholds than their
preamp zeros (comparator 1: preamp zero -558 mV, trip point -526 mV). The likely cause is the
kickback of the seven comparators that decide early in the same cycle, which we did not trace
further. The preamp zero therefore only places the second test.

## History of a test
A trip point depends on the decisions of the cycle before by a few tenths of a mV, and on nothing
earlier. Comparator 8 of tt draw 2, tested behind one cycle of comparator 7 at its trip point,
interpolated to 539.004 mV, against 539.003 mV in its own place in a full pass. Behind comparator 7
in the first cycle of a pass, which then decided the other way, it read 539.207 mV. Tested in the
first cycles of a pass without its neighbour, comparators 8 and 4 of that draw moved by 0.3 to
0.7 mV. This is why every tested comparator follows a cycle of the comparator below it.

## Results
The runs are `signoff sim signoff/tailorsigma.toml model --corner tt --samples 3 -j 2` and
`--corner ss_cold,ff_hot --samples 0 -j 2` on this bench, on the schematic of the quantizer and
summer. The bisection's figures are those of the clean-clone run of c9e3673, with eight runs at a
time, and the bench runs had two runs at a time beside other simulations.

| run | CPU s, bisection | CPU s, search | passes | cycles | largest trip change (mV) | trip_error_max_mv | g | preamp_cm_p1_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 214.3 | 96.3 | 2 | 16 | 1.00 | 3 / 2.36 | 0.116356 / 0.116348 | 374.185 / 374.179 |
| ss_cold | 210.9 | 118.4 | 3 | 23 | 0.92 | 29 / 28.08 | 0.121078 / 0.121274 | 374.343 / 374.342 |
| ff_hot | 215.8 | 118.2 | 3 | 22 | 0.66 | 5 / 5.02 | 0.111002 / 0.111002 | 373.818 / 373.813 |
| tt draw 1 | 205.1 | 147.2 | 4 | 26 | 0.94 | 33 / 33.09 | 0.115831 / 0.115809 | 374.353 / 374.347 |
| tt draw 2 | 216.5 | 180.4 | 4 | 28 | 1.21 | 13 / 14.21 | 0.116003 / 0.115979 | 374.332 / 374.326 |
| tt draw 3 | 207.1 | 141.9 | 3 | 23 | 1.28 | 17 / 16.38 | 0.116866 / 0.116850 | 374.425 / 374.418 |

The figure pairs give the bisection first. Cycles count every cycle of every pass, with those that
only precede a tested comparator, against 48 in the bisection.

The two columns of CPU time come from different loads. Run on the decks of the c9e3673 run, two at
a time on the same machine, the bisection took 231.3 CPU s at tt and 228.5 s on tt draw 2, and the
search 71.6 s and 150.7 s, with the same trip points as in the table. The bisection reproduced its
figures of the clean-clone run exactly.

Each figure of the bisection is the middle of a 2 mV bracket, so it lies up to 1 mV from the trip
point it stands for. The interpolated trip points differ from it by at most 1.28 mV, and each lies
inside the bisection's bracket or within 0.3 mV of it, about as far as a different decision in
the cycle before moves a trip point. The summer gain g agrees within 0.03%, except 0.16% at
ss_cold, where the first pass reads it between the ideal thresholds and the bisection between trip
points 28 mV closer in. The preamp common mode agrees within 0.01 mV. With the parameter file of
the tt run, the bisection's trip points in place of the new ones move the model's SNDR at -3 dBFS
from 80.36 to 80.31 dB and its worst harmonic from -89.97 to -89.74 dBc, and leave the dynamic
range at 83.61 dB.

## What did not pay
- Brackets of up to 12 mV with a 4 mV first step finished tt draw 2 in three passes instead of
  four, but the far test of a wide bracket forces an early reading. Comparator 8 of that draw came
  out 0.4 mV outside the bisection's bracket.
- Brackets of up to 6 mV took five passes on tt draw 2 and agreed only slightly better (largest
  difference to the bisection 1.08 mV against 1.21 mV). The readout zero of some latches
  (comparator 4 of that draw) still moves by more than 1 mV between 1.7 and 2.0 ns.
- Reading each test at the instant its own readout reaches 0.1 V, scaled by the regeneration time
  constant, agreed no better than the common instant.
- A single test at the preamp zero cannot place the next one within a few mV, because the latch
  offset is unknown until a second test of the same comparator.

## Open
The tt run without mismatch needs two passes. The draws and the other corners need three or four,
so a draw costs about two thirds of the bisection's CPU time, not the 80 s of the nominal run.
