# uvtrackshrink

A standard-cell library generator for SkyWater SKY130, in Python on klayout.db. Each cell is a
hand-written SPICE schematic plus placement intent; the layout is generated from the project's own
PCells, rule tables and grid router, and signed off with Magic, the kit's KLayout deck and netgen.

## Set-up on a fresh machine (two commands)

The EDA tools (magic 8.3, netgen, klayout, ngspice) come from PATH and the kit from `$PDK_ROOT`
(default `/opt/pdk`); Python packages are pinned in `requirements.txt` and installed by both commands.

    make library      # build and verify the whole library: one progress line per cell, a summary table
    make test         # the test suite (what .ci/run calls)

`make library` writes the library in the kit's libs.ref layout under `build/uvt272/`
(`gds/<cell>.gds`, `spice/` hand-written schematics, `verilog/` behavioural models, `lef/` and
`lib/` to be filled by the views issue), the sign-off work folders under `build/verify/<cell>/`,
and regenerates `reports/cells.md` (width, area and sign-off status against the kit's cells).
Nothing generated is committed.

Measured on this machine (8 cores, shared): `make library` 15.6 s wall for 6 cells (about 14 s of
tool time per cell: 2 Magic DRC runs, 2 KLayout deck runs, extraction and LVS);
`make test` about 30 s wall with 8 workers.

## Layout of the code

- `uvt/tech/` rule tables as data: `sky130_rules.yaml` (each value named by its SKY130 rule),
  `layers.yaml` (kit layer names), `template_272.yaml` (the 2.72 um row that abuts sky130_fd_sc_hd:
  site unithd 0.46 um, met1 rails 0.48 um, wells and implant bands). Bad tables raise `TechError`
  naming the file and field.
- `uvt/pcells/` the project's own PCells: MOS rows and stand-alone transistors (nfet_01v8,
  pfet_01v8, pfet_01v8_hvt with W, L, fingers), licon/mcon contacts, gate contacts through npc, taps.
- `uvt/cells/` cell descriptions: `spice/<cell>.spice` (hand-written, never extracted) and
  `library.yaml` (gate slots = placement intent, function, kit equivalent).
- `uvt/layout/` column planning (`plan.py`), the li1/met1 grid router (`router.py`) and the
  generator (`generator.py`).
- `uvt/verify/` Magic DRC/extraction, the kit KLayout deck, netgen LVS, the tap row and abutment
  array builders, and `signoff.py` which the main job and the tests both call.
- `uvt/flow.py` the main job; `uvt/views.py` library folders and Verilog.
- `tests/` the test suite; `tests/cases/` malformed inputs written by the project.

## What the sign-off checks

For every cell: Magic `drc(full)` and `sky130A_mr.drc` (feol, beol, offgrid) report 0 on (a) the
cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1`, and (b) a two-row abutment array (second row
flipped to share VPWR; the cell beside itself, its mirror and `sky130_fd_sc_hd__inv_1`, kit taps at
the ends). Magic DRC counts a flattened copy and refuses a run whose check box is empty; a KLayout
run with no rule executed is a failure. netgen LVS must say "Circuits match uniquely." with no
pin, property or net mismatch. Kit cells are placed as instances read from the kit GDS in the
build folder only.

The tests also damage copies of AOI21_1 and require each to be caught: an li1 spacing cut below
li.3 (both DRC decks), the only contact of input A1 removed (LVS), A1 and B1 swapped (LVS), the
internal node between the pull-up stacks cut (LVS); and the cell alone without taps (Magic).
