# uvtrackshrink

A standard-cell library generator for SkyWater SKY130, in Python on klayout.db. Each cell is a
hand-written SPICE schematic plus placement intent; the layout is generated from the project's own
PCells, rule tables and grid router, and signed off with Magic, the kit's KLayout deck and netgen.
Two libraries: uvt272 on 2.72 um rows that abut sky130_fd_sc_hd, and uvt238 on 2.38 um dense
rows (7 met1 tracks, its own SITE) with the cells every dense row needs.

## Set-up on a fresh machine (two commands)

With the tools below on PATH and the kit installed:

    make library      # build and verify both libraries: one progress line per cell, a summary table
    make test         # the landing gate (what .ci/run calls): the test suite, then its summary

`make test` runs `python3 -m uvt.gate`: the whole test suite in parallel (pytest-xdist, one worker
per core), then a table of cell x check (pass/fail and test seconds: DRC+LVS, site grid, LEF pins,
kit XOR, simulation + Liberty per corner, robustness per corner), every damaged copy with the check
that caught it, the library-wide checks, the unmet figures (below), and `N passed, M failed` as
its last line; it exits non-zero when anything failed. A skip counts as a failure. No pass/fail
depends on seconds: tool timeouts only guard against a hung tool and sit above CI's 120 minutes.
Tests name their cell, check and damage class through pytest markers (`check`, `damage`) recorded
as junit properties (`tests/conftest.py`); a new cell in a library file joins every per-cell check.

`make library` first rebuilds the retargeted cells (below), then writes each library in the kit's
libs.ref layout under `build/uvt272/` and `build/uvt238/` (`gds/`, `spice/` schematics, `verilog/`
models, `lef/`, `lib/` one Liberty per corner), work folders under `build/verify/<library>/<cell>/`,
and regenerates `reports/cells.md` (width, area, DRC, LVS, model check; tie levels, decap
capacitance), `reports/comparison.md` (delay and energy against the kit's Liberty) and
`reports/retarget.md`. `--cells a,b` builds some cells only (short names match in both libraries,
`uvt238__inv_1` one). The small LEF, Liberty and retargeter outputs are written to
`library/<library>/` and committed; the tests check that they equal what the sources regenerate.

## Tools

The commands take their tools from PATH: magic 8.3 (DRC, extraction), netgen (LVS), the klayout
binary (the kit's DRC deck, run with `thr=1`; the routed block passes its thread count), ngspice 45
(run with `-n`), OpenSTA `sta` (run with `-no_init`), `openroad` (the routed block) and `stdbuf`
from coreutils (keeps ngspice's output line-buffered). `-n` and `-no_init` keep a user's
`~/.spiceinit` or `~/.sta` from changing results; `.ci/run` names a tool missing from PATH.
python3 runs everything; the Python packages are pinned in
`requirements.txt` (klayout, the Python module that provides klayout.db; PyYAML, pytest,
pytest-xdist, matplotlib, numpy) and installed with pip by `make deps`, which the build and test
targets run first. Two environment variables place the rest:

- `PDK_ROOT` (default `/opt/pdk`) holds the kit, and `PDK` names it (default `sky130A`): the
  kit is `$PDK_ROOT/$PDK`. The library is drawn for sky130A only; another kit name or a missing
  kit stops the run with a message naming the setting. Read from the kit: sky130_fd_sc_hd (GDS,
  SPICE, LEF, Liberty), the Magic rc file, the KLayout deck `sky130A_mr.drc`, the netgen setup
  and the combined device models.
- `FLOW_HOME` is the `flow/` folder of OpenROAD-flow-scripts: the routed block (`make block` and
  its test) reads the sky130hd platform files from `$FLOW_HOME/platforms/sky130hd` and fails with
  an error saying so when `FLOW_HOME` is unset or has no such folder.

## Other targets

    make block        # a routed block of every cell, OpenROAD, both DRC decks, LVS: reports/block.md
    make robust       # domino robustness sweeps at tt/ss/ffhot: reports/robust.md, reports/robust/
    make all          # library and robust: everything the reports come from
    make unmet        # reports/unmet.md from uvt/unmet.yaml
    make release      # tag a release (VERSION=x.y); refuses while reports/unmet.md lists a row
    make clean        # remove build/

`JOBS=N` sets the number of parallel jobs (default: the number of cores).

Every figure not yet met is one row of `reports/unmet.md` (from `uvt/unmet.yaml`); the gate
prints it with a count `unmet: N`; `make release` refuses to tag while it has a row.

## Layout of the code

- `uvt/tech/` rule tables as data: `sky130_rules.yaml` (each value named by its SKY130 rule),
  `layers.yaml`, `template_272.yaml` (the 2.72 um row that abuts sky130_fd_sc_hd: site unithd
  0.46 um, met1 rails 0.48 um), `template_238.yaml` (the 2.38 um dense row, site uvt238site,
  the arithmetic of each edge written out), `corners.yaml`, `process.yaml`. Bad tables raise
  `TechError`.
- `uvt/pcells/` the project's own PCells: MOS rows and stand-alone transistors (nfet_01v8,
  pfet_01v8, pfet_01v8_hvt), licon/mcon contacts, gate contacts through npc, taps.
- `uvt/cells/` `spice/<cell>.spice` (hand-written, never extracted), `library.yaml` (pin order,
  gate slots = placement intent, function, kit equivalent), `domino.py` (domino sizes); `library_238.yaml`
  and `spice/uvt238/` the dense library (its template and schematic folder named in the file).
- `uvt/layout/` column planning (`plan.py`), folding (`fold.py`), the li1/met1 grid router
  (`router.py`; met2 for cells that ask), negotiated congestion (`negotiate.py`), `generator.py`.
- `uvt/verify/` Magic, the kit KLayout deck, netgen, the tap row and abutment array builders,
  `signoff.py` (called by the main job and the tests).
- `uvt/characterize/` ngspice benches on Magic-extracted netlists: model check, NLDM, domino
  benches, row cells (`rowcells.py`: leakage, tie levels, decap capacitance), re-simulation
  check, comparison with the kit, robustness sweeps.
- `uvt/views/` library folders, Verilog models, LEF read from the GDS, Liberty writer and reader.
- `uvt/retarget/` Milestone 2's retargeter: `recognize.py` (transistors from the GDS, KLayout
  LayoutToNetlist; kit models from `uvt/tech/devices.yaml`), `devmap.py` (schematic names,
  KLayout NetlistComparer), `intent.py` (slots, breaks, taps, mirrors), `reader.py`,
  `rebuild.py` (dense schematic, finger placement), `library.py` (the list), `report.py`.
- `uvt/block/` the routed block; `uvt/flow.py` the main job; `uvt/gate.py` the gate;
  `uvt/robust.py` the sweeps.
- `tests/` the test suite; `tests/cases/` malformed inputs written by the project.

## What the sign-off checks

For every cell: Magic `drc(full)` and `sky130A_mr.drc` (feol, beol, offgrid) report 0 on (a) the
cell between two `sky130_fd_sc_hd__tapvpwrvgnd_1`, and (b) a two-row abutment array (second row
flipped to share VPWR; the cell beside itself, its mirror and `sky130_fd_sc_hd__inv_1`, kit taps at
the ends). Magic DRC counts a flattened copy and refuses a run whose check box is empty; a KLayout
run passes only when klayout exits 0 and its report lists every rule the deck outputs for feol,
beol and offgrid (the list is read from the deck) with none fired. LVS compares the cell as a
netlist uses it: the schematic instantiated by position in the cell's pin order (`pins` in
`library.yaml`, the Verilog model's port order), the layout by pin name; netgen's final result
must be "Circuits match uniquely." with no pin, property or net mismatch anywhere in its report,
so two pins swapped in the schematic's `.subckt` line, or a device's W or L more than netgen's
1 % off, fail. Kit cells are placed as instances read from the kit GDS in the build folder only.

Every tool run is judged on its exit status and its report: a missing, truncated or unreadable
report (Magic's count line, the lyrdb, netgen's final result, every value a SPICE bench echoes,
every wrdata column, OpenSTA's paths, the OpenROAD markers, a Liberty or LEF that does not parse)
fails with the tool and file named; nothing missing is read as 0, "censored" or "n/a".

A dense cell is checked among its own only (kit cells cannot abut a 2.38 um row): between two of
our taps, and in a 3-row array (alternate rows flipped) beside itself, its mirror and every other
dense cell, taps at most 64 sites (29.44 um) apart, the interval that keeps every diffusion within
Magic's LU.2/LU.3 15 um ([docs/dense.md](docs/dense.md)).

Damaged copies of AOI21_1 must be caught: li1 spacing below li.3 (both DRC decks), A1's only
contact removed, A1 and B1 swapped in the layout or the `.subckt` line, a W or L at 1.011x or
0.989x (1.009x passes), the pull-up node cut (all LVS), the cell alone without taps (Magic). Each
tool's report removed, cut or garbled must fail; the gate lists every case and what caught it.

## Retargeting a cell onto the 2.38 um template

    make retarget     # rebuild library_238.yaml's retarget list, sign it off: reports/retarget.md
    python3 -m uvt.retarget cell CELL.gds SCHEMATIC.spice --name NEW --function "Y = !A" \
        --kit sky130_fd_sc_hd__inv_1 [--cell NAME] [-o DIR]      # a cell of your own
    python3 -m uvt.retarget read CELL.gds SCHEMATIC.spice [--cell NAME] [-o intent.yaml]

It reads a 2.72 um cell, ours or drawn by hand, from its GDS and schematic (`read` writes that
placement intent alone) and rebuilds it with the shared generator: the dense schematic is written
from the source one (L kept, a device too wide as fingers totalling its W within the grid rounding,
nfet fingers never below 0.36 um), the fingers placed, the cell routed. Rebuilt cells go to
`library/uvt238/retarget/` and join every per-cell check; one that does not fit is listed there
with the reason and the others complete ([docs/retarget.md](docs/retarget.md)).

## Simulation and views

- Magic extraction with coupling capacitance and resistance; ngspice 45, one thread per job;
  corners tt (25 C, 1.80 V) and ss (100 C, 1.60 V).
- Model check: every input vector on the extracted netlist, a 1 >= 0.9 VDD and a 0 <= 0.1 VDD
  (domino cells: clocked transients with a 20 ns hold).
- Liberty: 5 x 5 NLDM tables per corner, compared with a fresh characterization (relative 1e-3);
  one arc per cell and corner re-simulated within 10 % of the table. The LEF must be equal byte
  for byte.
- OpenSTA reads each Liberty without warnings and times a chain of every cell; a KLayout XOR
  finds no kit cell equal to ours.

Details: [docs/characterization.md](docs/characterization.md).

## Cells

Widths in 0.46 um sites (`reports/cells.md`); kit = the sky130_fd_sc_hd cells each is compared with.

| cell | sites | function | kit |
|---|---|---|---|
| inv_1 | 3 | Y = !A | inv_1 |
| aoi21_1, aoi21_2 | 5, 9 | Y = !((A1 & A2) \| B1) | a21oi_1, a21oi_2 |
| oai21_1, oai21_2 | 5, 8 | Y = !((A1 \| A2) & B1) | o21ai_1, o21ai_2 |
| ha_1 | 12 | COUT = A & B; SUM = A ^ B | ha_1 |
| dom_or8, dom_or16 | 15, 23 | footless domino OR8, OR16 | 2 nor4_1 + nand2_1; 4 nor4_1 + nand4_1 |
| dfd_or8, dfd_or16 | 37, 48 | diode-footed domino OR8, OR16 (own tap column) | as above |
| ckd_or8 | 24 | conditional-keeper domino OR8 | 2 nor4_1 + nand2_1 |
| ones8 | 30 | domino AND8 | 2 nand4_1 + nor2_1 |
| mcc4 | 59 | 4-bit Manchester carry chain (own tap column) | 4 a21o_1 |
| penc8 | 80 | 8-input priority encoder (two tap columns) | 12 static cells |

uvt238, on 2.38 um rows (devices wider than the template's largest are folded, docs/dense.md;
figures from reports/cells.md and reports/comparison.md, which name their run):

| cell | sites | what | kit |
|---|---|---|---|
| tap | 1 | well and substrate taps to VPWR / VGND | tapvpwrvgnd_1 |
| tiehi, tielo | 5, 3 | HI / LO through a driven device, within 50 mV at 10 uA (tt, ss) | conb_1 |
| fill_1, fill_2, fill_4 | 1, 2, 4 | rails, wells, implants | fill_1, fill_2, fill_4 |
| decap_3, decap_4 | 3, 4 | long nfet between the rails: 3.16, 3.84 fF/um at tt | decap_3, decap_4 |
| inv_1 | 3 | Y = !A, retargeted from uvt272 inv_1 (pfet in two fingers) | inv_1 |
| inv_2, inv_4 | 4, 7 | Y = !A at the kit cell's drive (folded, strapped) | inv_2, inv_4 |
| buf_2, buf_4 | 7, 11 | X = A at the kit cell's drive (folded, strapped) | buf_2, buf_4 |
| aoi21_1, oai21_1, hand_aoi21_1 | 8 | retargeted from uvt272 and tests/cases (reports/retarget.md) | a21oi_1, o21ai_1 |

## Measured

On this machine (8 vCPUs, shared with other work; timings vary up to 5x with the host's load).
`make test` from a clean clone with an empty HOME, commit 0798179, 2 cores (`taskset -c 2,3 bash
.ci/run`, nothing else running): 629 passed, unmet: 106, 2842 s wall. `make library` (30 cells,
`taskset -c 2-7 make library JOBS=6`, commit dc0fb50): 807 s wall after the retargeting, which
rebuilt 4 of 7 cells (reports/retarget.md). `make block` (14 cells): 465 s (commit b09c4dc).

## Design notes

[docs/characterization.md](docs/characterization.md) (extraction, model check, Liberty, re-simulation,
OpenSTA, kit XOR, comparison), [docs/domino.md](docs/domino.md) (wide ORs, DFD sizing, tap column),
[docs/datapath.md](docs/datapath.md) (MCC4, ONES8, PENC8), [docs/robustness.md](docs/robustness.md)
(`make robust`), [docs/dense.md](docs/dense.md) (the 2.38 um template and row cells),
[docs/retarget.md](docs/retarget.md) (reading a cell back, rebuilding it), [docs/block.md](docs/block.md)
(the routed block and why detailed routing converges slowly).
