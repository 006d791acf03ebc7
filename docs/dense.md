# The 2.38 um dense rows (uvt238): template, row cells, sign-off

## Template

`uvt/tech/template_238.yaml` is the second row template read by the same generator as
`template_272.yaml`: 2.38 um = 7 met1 tracks of 0.34 um, its own SITE `uvt238site` (0.46 x 2.38,
SYMMETRY Y: rows are flipped alternately to share rails), met1 rails 0.48 um as the kit's. The
file writes out the arithmetic of every edge (diffusion anchors from poly.2 and poly.8, the gate
contact row from licon.14 and licon.9 + nsd.5a, nwell from difftap.8, implant bands and the tap
windows from nsd.1/psd.1). The largest devices without folding are an nfet of 0.65 um (the kit's
and uvt272's) and a pfet of 0.665 um; the generator folds a wider device (below), and an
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
| inv_1 | 3 | retargeted from uvt272 inv_1: nfet 0.65 um, pfet 1.0 um as two strapped fingers of 0.5 um |
| inv_2 | 4 | nfet 1.3 um in 2 fingers of 0.65, pfet 2.0 um in 3 fingers of 0.665 (kit inv_2's drive) |
| inv_4 | 7 | nfet 2.6 um in 4 fingers of 0.65, pfet 4.0 um in 6 fingers of 0.665 (kit inv_4's drive) |
| buf_2 | 7 | input 0.42 / 0.64 um, break, output as inv_2 (kit buf_2's drive) |
| buf_4 | 11 | input 0.65 / 1.0 um (2 pfet fingers of 0.5), break, output as inv_4 (kit buf_4's drive) |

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

## Folding

`uvt/layout/fold.py`: a schematic device wider than the template's largest nfet or pfet becomes n
fingers of W / n rounded to the 0.005 um grid (ties up), n the least count whose finger fits; the
fingers' total is within n x 0.0025 um of W. An nfet finger is never below the template's
narrowest nfet (0.36 um): an nfet of 0.655 .. 0.71 um cannot be folded and is refused; a finger
below 0.42 um is `special_nfet_01v8`, and if that is not the schematic's model the generator
refuses and asks for the fingers in the schematic. The placement intent repeats a folded slot
once per finger ([XMN, XMP] of inv_4 becomes 6 columns, the nfet in the first 4): the fingers sit
in adjacent gate columns and share one diffusion island. Their gates are joined by a poly strap
along the gate contact row (as tall as a gate contact's pad) with one gate contact, on the first
finger, so the fingers stand at the contacted pitch, 0.43 um (licon.11 on both sides of each
gate), not at the 0.5 um of a gate pad beside each gate (li.3 between pads); a rail's diffusion
contacts between them are covered by li1 above and below the licon so that a signal's cover
beside them keeps li.3. Cells with no folded device keep the 0.5 um pitch. The hand-written schematics keep each
device whole (inv_4: one pfet of 4.0 um); LVS compares the folded layout with them because netgen
adds parallel devices' W (the kit setup's `parallel {w add}`), and fold's rounding, at most
0.0025 / 0.36 = 0.7 % of a finger, stays inside netgen's 1 %. The uvt272 library folds nothing
(every device fits its template). `tests/test_fold.py`: widths at, one grid step under and over
each fold boundary of both kinds; every width on the grid up to 6 um; one pfet finger of inv_4
widened or narrowed in the GDS by one grid step past netgen's W tolerance (of the 4.0 um total)
fails LVS with a property error, one grid step inside passes; a strap has one gate contact and
its gates stand 0.43 um apart. The reader (`uvt/retarget`) reads a folded cell back to its
library entry (docs/retarget.md).

Drive cells are sized as the kit's (stated in each schematic) and held to `aim_vs_kit` in
`library_238.yaml`: area at most 0.875x the kit cell's (the row height ratio), delay at most
1.1x, energy at most 1x, at the comparison point (reports/comparison.md, dense table). Equal
drive with 0.665 um pfets takes 1.5x the kit's pfet fingers, so every drive cell is wider than
the kit's even at the contacted pitch; the misses are rows of reports/unmet.md.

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
