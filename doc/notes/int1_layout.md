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

## Results
Every figure below is from `signoff run signoff/int1.toml -j 2 --out /work/runs/ota_int1` on the
extracted layout ("c"), with the OTA1 currents of int1_settling_extracted.md, unless a line says
otherwise.

- DRC: zero errors. Size 249 x 565 um.
- LVS: matches. The schematics hold no cparasitic lines now, so signoff takes them as they are.
- The planted fault tests/faults/int1_layout_swap.patch (DAC unit xu0's p-side top plate on the
  topn track) fails LVS, as it must.
- int1_settling on the extracted netlist:

| corner | error_pct | slew_ns | tau_ns |
|---|---|---|---|
| tt | 0.046 | 38.6 | 5.9 |
| ss_cold | 0.080 | 78.7 | 8.8 |
| ff_hot | 0.039 | 24.7 | 3.9 |

- Drawn wiring, every extracted capacitance on the net summed (to ground and coupling): vgp 211 fF,
  vgn 240 fF, topp 147 fF, topn 154 fF, x1p 285 fF, x1n 328 fF, against the 30 to 55 fF that the
  schematic had estimated. About a third of each virtual ground's total goes to vss, a fifth to its
  own top plate (shorted in p2 by the top-plate switch) and the rest to x1 and the other half.
- The earlier layout cuts, all at ss_cold with the first OTA1 currents: tight pitches 0.495%, wider
  pitches 0.153%, the p and n ordering of the tracks 0.124%.

## After the OTA1 pair was doubled
With the 80/0.5 um input pair (doc/notes/ota1_offset_draw.md) and the 7/6 OTA1 current, the rebuilt
layout passes DRC, LVS and the layout fault, and int1_settling on the extracted int1 reads 0.037% at
tt, 0.070% at ss_cold and 0.044% at ff_hot (`signoff run signoff/int1.toml`, SIGNOFF PASS).
