# Reading a cell back from its layout (uvt/retarget)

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
