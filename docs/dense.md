# The 2.38 um dense rows (uvt238): template, row cells, sign-off

## Template

`uvt/tech/template_238.yaml` is the second row template read by the same generator as
`template_272.yaml`: 2.38 um = 7 met1 tracks of 0.34 um, its own SITE `uvt238site` (0.46 x 2.38,
SYMMETRY Y: rows are flipped alternately to share rails), met1 rails 0.48 um as the kit's. The
file writes out the arithmetic of every edge (diffusion anchors from poly.2 and poly.8, the gate
contact row from licon.14 and licon.9 + nsd.5a, nwell from difftap.8, implant bands and the tap
windows from nsd.1/psd.1). The largest devices without folding are an nfet of 0.65 um (the kit's
and uvt272's) and a pfet of 0.665 um; the generator refuses a wider device and names it, and an
nfet below 0.42 um must be `sky130_fd_pr__special_nfet_01v8` (down to 0.36 um), the name Magic
extracts. Five li1 rows fit inside a cell (six on 2.72 um). `uvt/tech/edges.py` recomputes
each edge from the rule table (both templates pass; `tests/test_tech.py` moves each tight edge of
template_238.yaml one grid step past its rule and requires the check to name it).

A cell of the dense library (`uvt/cells/library_238.yaml`, schematics in `uvt/cells/spice/uvt238/`)
names its template and schematic folder in the library file; `role` says what a cell is for
(`logic`, or `tap`, `tie`, `fill`, `decap`), `sites` fixes the width of fill and decap cells.

## Row cells

| cell | sites | what |
|---|---|---|
| tap | 1 | n+ tap to VPWR, p+ tap to VGND, one licon each; pins VGND and VPWR only |
| tiehi | 5 | HI from three 0.665 um pfet fingers, gate held low by a diode-connected nfet |
| tielo | 3 | LO from a 0.65 um nfet, gate held high by a diode-connected pfet |
| fill_1, fill_2, fill_4 | 1, 2, 4 | rails, wells and implant bands, no devices |
| decap_3, decap_4 | 3, 4 | one nfet, gate on VPWR over VGND, L 0.58 / 1.04 um filling the width |
| inv_1 | 3 | nfet 0.65 / pfet 0.665 um, the proof that the template carries logic |

- Tap interval: at most 64 sites (29.44 um) of cells between two taps of a row. The point farthest
  from both taps' diffusion is then 14.855 um from it, inside Magic's LU.2/LU.3 15 um; an inv_1 in
  the middle of 64 sites is clean and of 65 sites fires LU.2 and LU.3 (`tests/test_dense.py`).
- Tie test: each output within 50 mV of its rail while sourcing (HI) or sinking (LO) 10 uA, at tt
  and ss, on the extracted netlist (`uvt/characterize/rowcells.py`; levels in reports/cells.md).
  One or two pfet fingers leave HI 102 / 51 mV below VPWR at ss, hence three (runs of the bench
  for commit ef7b365, not recorded).
- Decap: capacitance between the rails by an AC analysis at 1 MHz around VPWR = VDD, checked
  against the charge drawn by a 10 mV step within 10 %. An nfet and a pfet side by side would each
  need their own gate contact column, leaving L 0.15 um each and less capacitance than one long nfet.
- Leakage of tap and fill is 0 (no devices); of tie and decap cells below the bench's resolution
  (VDD x 1 pA; reports/cells.md): no channel joins the rails and the models have no gate leakage.

## Sign-off on dense rows

Kit cells cannot abut a 2.38 um row, so dense cells are checked only among our own: our tap | cell |
our tap, and a 3-row array (rows 2 flipped, rails shared) in which the cell stands beside itself,
its mirror and every other dense cell, with a tap wherever the next cell would pass the tap
interval. Magic drc(full) on a flattened copy and the kit KLayout deck both report 0; LVS is netgen
against the hand-written schematic. A cell with no devices (tap, fill) passes LVS only when the
layout has no device either and every pin has its own match (netgen reports such a cell "Not
checked"; a pin shorted to another shows as "(no matching pin)").

Damaged copies caught: a cell moved one grid step (0.005 um) either way in the array (both decks),
the tap's only ntap or ptap licon removed (Magic nwell.4, LU.2), a tie output shorted straight to
its rail (LVS), taps one site further apart than the interval (LU.2/LU.3).
