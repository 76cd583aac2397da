# DAC unit weights on the extracted int1

The weights now come from int1 as drawn. `benches/dac_weights.sp` instantiates int1 with the int2 and
summer load of the dac_gain deck and runs ten cycles at the modulator's timing. The input is held at
u = -0.45 V, the DAC level of code 1, and one unit is selected in each cycle, so each side's input
charge cancels that of the selected unit and x1 moves by about 0.1 mV a cycle. Each side's charge is
Cf1 times the step of (x1 - vg) from the end of one p1 to the end of the next, plus Cs (vg - vcmi)
for the top plates, which leave p2 at vg rather than at the vcmi they sampled.
`benches/dac_weights.py` turns the readings into each unit's weight against its side's mean, in % of
one unit (Vref Cu / Cf1 a side).

## Problems met

- **The operating point dropped every .ic.** With rshunt at 1e12 the operating point failed and
  ngspice fell back to a transient one, which ignored the .ic lines, so x1 started near 0.2 V
  instead of vcm. The common mode then took more than 15 cycles to settle. rshunt is 1e10 in this
  deck, where the operating point converges and the .ic values hold. The dac_gain and
  int1_settling decks still use 1e12 and start the same way.
- **A bottom-plate coupling read as a weight.** A first version read the charge in p2 alone. On
  the extracted netlist unit 3 then read -1.8% on the n side, with no mismatch. Unit 3's p-side
  bottom plate couples 8.3 fF to vgn, and its 0.525 V swing in p2 was counted as n-side charge.
  p1 takes that charge back, so at the end of p1, where int2 and the summer sample x1, it is gone.
  The bench now reads from the end of one p1 to the end of the next.
- **The common mode still moved.** With two warm-up cycles the x1 and vg common modes still moved
  by 10 to 40 mV over the eight measured cycles. Each side's single-ended charge picked up part of
  that motion through the OTA's input charge and the vg parasitics, and read 0.1 to 0.35% on the
  first units, with opposite signs on the two sides. A least-squares fit of each side's charges to
  the common-mode steps removed it, but it also removed part of the true weights, and with them
  two sevenths of the variance of random weights, so the mismatch figures read low. The bench now
  runs ten warm-up cycles, each with one unit selected, and takes the weights as read. On the
  schematic at tt, where every unit is equal, the largest weight is then 0.0115% and the largest
  differential weight (wp + wn) / 2 0.0031% (`signoff sim signoff/tailorsigma.toml dac_weights
  --corner tt --samples 0 --schematic`). That is the error of the method.

## Results

All figures are from the extracted int1 (parasitics "c", fingers merged, `make extracted`), with
`signoff sim signoff/tailorsigma.toml dac_weights --corner CORNER`, ten warm-up cycles.

| corner | unit_spread_pct | differential_spread_pct |
|---|---|---|
| tt | 0.0207 | 0.0032 |
| ss_cold | 0.0208 | 0.0023 |
| ff_hot | 0.0295 | 0.0027 |
| tt, schematic | 0.0115 | 0.0031 |

At every corner unit 3 reads about +0.02% on the p side and as much below on the n side, and unit 2
about 0.015% the other way, from the drawn array. Their differential part stays under 0.003%, so
the modulator sees almost none of it.

The limit of dac_unit_layout is 0.1%. The random mismatch of one 250 um2 unit is 0.063% (sigma),
and the layout's own error should stay well below it, so that the 20-seed rows measure the kit's
mismatch.

With mismatch, 20 seeds at tt (`--corner tt`, the rows with samples), unit_spread_pct reads 0.100
to 0.194% (seed 3) against the row's 0.25%, and differential_spread_pct 0.036 to 0.117% (seed 9)
against 0.18%.

## Resolution and cost

The tolerance was checked on the first version of the deck, with two warm-up cycles: its tt deck,
as `signoff sim` writes it, was run in ngspice with one thread at reltol 1e-4 and at 1e-5. The 16
weights agreed within 0.0053%, and unit_spread_pct read 0.0193 and 0.0182%. That run cost 96 CPU s
at 1e-4, the 12 s of the kit's .lib included, and 166 s at 1e-5. The present deck runs 18 cycles
instead of 10 at 1e-4, which takes about 1.7 times as long.
