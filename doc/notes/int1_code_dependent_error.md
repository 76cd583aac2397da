# Mean code off at 0.5 of full scale

At tt the whole modulator read a mean code of 6.027 at vin_fs = 0.5, an error of 0.68% of full
scale against the 0.5% of the dc_tracking rows (`modulator_dc`, schematic, 289 cycles). The other
three points were within one count of 256 (0.098% or less).

A fit of x1[n+1] - x1[n] = b1 (u - v[n]) + e0 over the record gave b1 = 0.499 and e0 = 2.1 mV, so
int1 gains 2.1 mV of x1 in every cycle at codes near 6, and the loop cancels it with an
input-referred error of 4.1 mV. At ss_cold and vin_fs = 0.3 the same fit gave e0 = 0.15 mV.

A reduced deck (int1, bias and clock buffers, all eight units held at code 6 with u on the level 6
input) shows the same drift of about 0.6 mV a cycle, no drift at code 4, and the mirror drift at
code 2. With the bench's 500 ohm input sources cut to 1 ohm the drift falls by a factor of 30,
while stiffer references change nothing, so the error depends on the source impedance. In that
deck VCMI had not settled yet: it moved by tens of mV within each p1, because the top plates bring
the virtual-ground voltage of p2 back to the VCMI divider, and the 3 pF of sampling capacitance then
drew about 1 uA through each 500 ohm source until the end of p1. That current is common mode, and
the deck runs only 20 cycles from its operating point, so it does not yet show how a differential
error of this size arises in the settled loop.

The currents of the two 500 ohm sources during one settled cycle of the reduced deck gave 42 fC on
the p side and 103 fC on the n side, almost all of it at the p1 fall, while the top-plate switches
to VCMI turn off. Part of their channel charge leaves the floating top plate through Cs, the input
switches and the source, whose resistance differs between the two sides at a given input, so the
split of that charge is differential and follows the code.

The drift scaled with the width of those switches: 1.5 mV a cycle with 10 um, 0.6 mV with 4 um and
0.3 mV with 2 um at tt (reduced deck, cycles 15 to 20). We cut them to 2 um, which still settles
the top plates to VCMI in a few ns at every corner, because the plates start close to it. The same
deck then drifted 0.01 mV a cycle at ss_cold and less than 0.2 mV a cycle, without a trend, at
ff_hot. The whole-modulator figures after the change are those of the sign-off run in the README.
