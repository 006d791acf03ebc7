# The retargeter (uvt/retarget): reading a cell back and rebuilding it on 2.38 um

The retargeter rebuilds a 2.72 um cell on the 2.38 um template from its layout, so it must read
a cell drawn by anyone, not only our generator's description. `python3 -m uvt.retarget read
CELL.gds SCHEMATIC.spice [--cell NAME] [-o intent.yaml]` does the reading half.

## What it reads

- Transistors (`recognize.py`): KLayout LayoutToNetlist on the kit layers of
  `uvt/tech/layers.yaml` (diff, tap, poly, nsdm, psdm, nwell, hvtp, areaid.standardc, licon,
  li1, mcon, met1, via, met2, label and pin texts). The substrate is the cell outside nwell;
  n+ taps join the well, p+ taps the substrate, so a tapped cell's bodies are its rails. The
  kit model comes from `uvt/tech/devices.yaml`, which follows Magic's sky130A.tech: under
  areaid.standardc a device narrower than 0.42 um is special_nfet_01v8 (special_pfet_01v8_hvt).
- Names (`devmap.py`): KLayout's NetlistComparer matches the layout with the schematic on
  topology, each schematic port tied to the layout net of its label. Model, W and L are checked
  afterwards (half a database unit), so a wrong size is named as that. Devices the comparer
  cannot tell apart (same nets) take the schematic's order left to right, each name going to a
  device of its own size first.
- Intent (`intent.py`), in `library.yaml`'s form: `slots` left to right (nmos and pmos on one
  poly shape share a slot), `break` where no diffusion crosses between two slots (one per
  generator break width, so mcc4's double break reads back), `tap` per tap column, `matched` for
  a current mirror (a diode-connected device and the devices on its gate and source nets) drawn
  with equal L and finger width, the same gate orientation, in consecutive slots; a mirror drawn
  otherwise is listed under `unmatched` with the reason. Per device: model, W, L, gate position
  and the side of its source.
- A folded layout (a dense drive cell: more devices than its schematic, as many as the
  schematic folded for the template, `uvt/layout/fold.py`) is matched finger by finger against
  the folded schematic; its slots read back as the schematic's (each run of finger slots is one
  slot again), and a folded device reads as its fingers' total W with `fingers` and `finger_w`.
- The intent must pass the library's own checks (`check_slots`, the generator's `make_plan`)
  before it is written; the file is written only when everything succeeded.

Refused with the file and the device or net named, nothing written: a GDS without the cell, a
schematic device the layout lacks (and the reverse), an unlabelled pin, a gate under no implant,
a wrong model, a size off by more than half a database unit, a horizontal gate.

## What the tests prove (tests/test_retarget.py, tests/test_hand_drawn.py)

- Every cell of both libraries reads back to its `library.yaml` entry, and every device's W, L
  and model equal Magic's extraction (`reader.cross_check_magic`).
- `tests/cases/aoi21_hand.py` is an AOI21 drawn as a list of rectangles (4 sites, gates B1 A1
  A2, gate contacts beside the gates, li1 only): clean in both DRC decks in the kit tap row and
  the abutment array, unique LVS match, and it reads back in its own order.
- Damaged copies: a cell generated in another order reads back as drawn; a mirror split by a
  break or with one finger longer is not matched; a Magic netlist one grid step off fails the
  cross-check; an intent with a device twice or in the wrong row is refused.

Not read: horizontal gates, and kit-style cells whose taps run along the rails.

## Rebuilding a cell on 2.38 um (`rebuild.py`, `library.py`, `make retarget`)

`make retarget` (and `make library` before it builds) rebuilds every cell of library_238.yaml's
`retarget` list; `python3 -m uvt.retarget cell ...` does the same for one cell of your own.

1. The source is read as above (its slots in the order they are drawn). The planner of the
   source template is not asked: a hand-drawn cell may hold devices our generator would not draw.
2. The dense schematic is written from the source schematic, never from a layout
   (`rebuild.schematic_text`): every device keeps its L; one wider than the template's largest
   nfet (0.65 um) or pfet (0.665 um) becomes n fingers (`fold.fold`, n the least count that
   fits, W / n on the 0.005 um grid, names `XMP_f0`, `XMP_f1`, ...), so the total is the source W
   within n x 0.0025 um; an nfet whose fingers would be below 0.36 um gets fingers of 0.36 um
   (the model Magic extracts at that width, special_nfet_01v8 below 0.42 um). Each folded device
   is listed with its change (`retarget.changes` in the entry, reports/retarget.md). An nfet
   narrower than 0.36 um does not fit: the error names the device and the limit.
3. The fingers are placed (`rebuild.arrangements`), tried in turn until one plans and routes:
   the source order with each device's fingers side by side (strapped by poly under one gate
   contact); every slot's first fingers in source order and the second ones back in reverse
   ("fingers mirrored"); then up to six diffusion walks of the row with more fingers (any order
   in which each finger starts on the net the one before ends on), best first by signal contacts
   between strapped fingers, gate contacts, devices out of source order and gate-net spread.
   The unfolded devices of the other row sit under a finger of their own slot; their diffusion
   runs on under the columns between them (`=` in the slots).
4. For each placement the router options of `rebuild.ROUTES` are tried: gate contacts on their
   gates; gate contacts moved along the gate row, within their own poly, off the columns where a
   pfet contact of a signal must come down (`generator.gate_pads`, never beside another gate:
   poly.2); straps at the gate contacts' pitch instead of the contacted pitch (`straps: padded`),
   so every diffusion contact has a wide li1 cover and row 1.66 stays free under the rails'.
5. The entry (pins, function, kit, slots, route, what was done) and the schematic are written to
   `library/uvt238/retarget/` (committed; a test regenerates them and compares), which
   `load_library` reads: the rebuilt cells go through every per-cell check of the dense library.
   A cell for which no placement routes is recorded under `failed` with what the router ran into,
   and the unmet list names it.

The dense template has one licon row for a 0.5 um pfet finger (at 2.00 um) and three met1 rows
clear of the rails, so a signal contact between two strapped fingers can leave only sideways:
the cells whose pull-up node or output must cross the whole cell (aoi21_2, oai21_2, ha_1) have
not routed in any placement (reports/retarget.md, the unmet list).

Proved by tests/test_retarget_cells.py: the committed outputs equal a fresh run; each device's L
and total W read by the reader from the source GDS and the dense GDS against the source
schematic; an nfet of 0.68 um becomes two fingers of 0.36 um (listed) and matches in LVS; an nfet
of 0.355 um is refused with the device and 0.36 um named, 0.36 um fits, and a run with such a cell
still completes the others; one pfet finger of the retargeted aoi21_1 changed by 0.015 um (1.5 %
of the device's 1.0 um) fails LVS with property errors on either side, 0.005 um passes; the
command writes a cell of one's own, and nothing for a schematic the layout does not match.
