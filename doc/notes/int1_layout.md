# int1 layout

`make layout` runs `scripts/layout_int1.py` with `$PYTHON_EXE` and writes build/gds/int1.gds (not
committed); `make build` includes it, so CI builds it before `signoff run signoff/int1.toml`. The
kind analog has no key that runs a build command for the checked layout; only a [[fault]] has
`build` (the layout fault uses `build = "make layout"`). `make layout_png` writes
doc/img/int1_layout.png from the same script through pya.LayoutView.

## How it is drawn
- The script reads every `.subckt` in circuits/*.sp and flattens int1 through whatever subcircuits
  it names (ota1, dac, dac_unit today; an int1_network split works the same way). Sizes, finger
  counts and nets come from there; cparasitic lines are skipped.
- Transistors sit in rows by the subcircuit that holds them and their name in it (tables ORDER):
  the DAC units four to a row at the bottom, then the switches and the SC CMFB, then the OTA. A
  device in no table is drawn at the end of the switch rows. OTA1's input pair is split into
  halves in an A B B A row (common centroid; LVS merges the parallel halves).
- Each source and drain strip, each gate bar's contact and each row's tap rises on its own Metal2
  stub to the channel above its row, where each net has one Metal3 track. Nets met in more than
  one channel, and every port (labelled there), have a Metal4 trunk in the zone at the left.
- The 16 DAC units and the 32 Cf1 units form one 8 x 6 common-centroid array (pairs of positions
  mirrored through the centre, dealt in proportion to each group), inside a ring of 36 dummies.
  Each capacitor row has a channel below it: Metal3 tracks for bottom plates (Metal4 tabs) and,
  below those, Metal5 tracks for top plates (TopMetal1 tabs and TopVia1). Cl, Cs, Cc and Cr are
  one more row. The dummies have both plates on vss, so LVS drops them as shorted devices: the
  schematic needs no dummy.
- Differential halves are kept apart: tracks are ordered p halves, other nets, vss, n halves in
  mirror order, and a trunk never lies beside an opposite half over the same heights.

## Results (this commit)
- DRC: zero errors (signoff's KLayout deck; 11 s alone). Size 249 x 565 um.
- LVS: matches, but only where circuits/int1.sp, ota1.sp and dac.sp have no cparasitic lines:
  signoff refuses a schematic with ideal elements ("the schematic holds ideal elements, which
  can't be drawn"). Checked in a copy of the project with the lines deleted
  (`sed -i '/ cparasitic /d' circuits/int1.sp circuits/ota1.sp circuits/dac.sp`), where
  `signoff run signoff/int1.toml` passed lock, drc, lvs, pex and faults.
- Extraction ("c") and int1_settling on it: 0.048% at tt, 0.125% at ss_cold, 0.039% at ff_hot
  (schematic: 0.037 / 0.080 / 0.029). ss_cold misses 0.1%: slewing takes 91 ns of the 140 ns
  (85 ns on the schematic) and tau is 9.5 ns (8.6 ns). Drawn wiring: vgp 216 fF, vgn 233 fF,
  topp 147 fF, x1p 286 fF, x1n 322 fF, against 30 to 55 fF estimated in the schematic.
  A first cut with tight pitches gave 0.495% at ss_cold; wider pitches 0.153%; p/n ordering
  0.124%.
- The planted fault tests/faults/int1_layout_swap.patch (DAC unit xu0's p-side top plate on the
  topn track) fails LVS, in the copy above.
