# Extracted int1 in the whole-modulator runs

Magic lists every finger of a drawn multi-finger MOS as a device of its own, so the extracted int1
held 426 MOS against 253 in its schematic, and the whole modulator 552 against 379. ngspice spends
almost all of a whole-modulator run evaluating PSP devices, so the cost grows with that count. A
modulator_dc run at tt on that netlist had used more than 2350 CPU s, against 1488 s for the
schematic run alone, when we stopped it.

`make extracted` now writes Magic's extraction through `signoff extract` and merges the fingers of
each device back into one multi-finger device (`scripts/merge_fingers.py`): the same model, gate,
bulk, length and finger width between the same two nets give one device with ng fingers, the summed
width and the summed drain and source areas and perimeters on each net. The wiring capacitances
stay as extracted. The merged int1 holds 253 MOS, as the schematic does, and signoff/int1.toml
checks it against the schematic and Magic's capacitance (its pex item) before its settling row runs
on it.

On the OTA1 of that time, int1_settling at tt read 0.0435% on the finger-by-finger netlist (145 CPU
s) and 0.0428% on the merged one (105 CPU s), `signoff sim signoff/tailorsigma.toml int1_settling
--corner tt`.

The wrapper passes given junction areas through unchanged and uses ng only for the finger count, so
the merged device keeps the drawn areas. It also keeps the extraction's pre_layout=0, the kit
model's setting for an extracted device, which shortens its modelled gate overlap.
