# Characterization: extraction, model check, Liberty, views

Code in `uvt/characterize/` (ngspice benches on Magic-extracted netlists) and `uvt/views/`.
Corners as data in `uvt/tech/corners.yaml`: tt (25 C, 1.80 V) and ss (100 C, 1.60 V), models
from `libs.tech/combined/sky130.lib.spice`.

- Extraction for simulation: Magic with coupling capacitance (`cthresh 0`) and resistance through
  `extresist` (tolerance 10); ngspice 45 with `.option scale=1.0u`, one thread per job, run with
  `-n` so that a user's `~/.spiceinit` does not change results.
- Model check (`logic.py`): all 2^n input vectors in one transient per cell and corner, each held
  2 ns, outputs loaded with 5 fF and sampled at 90 % of the vector period; a 1 must be >= 0.9 VDD
  and a 0 <= 0.1 VDD.
- Liberty (`arcs.py` takes the timing arcs from the cell function; `nldm.py`, one ngspice session
  per cell and corner): 5 x 5 NLDM tables, input slew 0.01 .. 1.5 ns (20-80 %), load 0.5 fF ..
  0.1 pF times the drive; delay 50 %-50 %; internal energy = supply energy minus C_load VDD^2 on
  a rising output; input capacitance from the input source's charge; leakage per input vector.
  Non-unate arcs (half-adder SUM) take, point by point, the worse of both sensitizations
  (`tests/test_views.py::test_non_unate_table_is_the_worse_of_both_sensitizations`, unequal
  values in both orders). The committed Liberty is
  compared with a fresh characterization with a relative tolerance of 1e-3 (plus 1e-6 absolute):
  ngspice is deterministic on one machine, the margin covers floating-point differences between
  hosts. The committed LEF must be equal byte for byte.
- Re-simulation (`check.py`): one arc per cell and corner is re-simulated from scratch at slew
  0.1 ns and a load between the second and third index and must be within 10 % of the table's
  bilinear interpolation.
- OpenSTA (`sta -no_init`, so a user's `~/.sta` does not change results) reads each Liberty
  without warnings and times a chain of every cell.
- A KLayout XOR of diffusion, poly, li1 and met1 against every kit cell of the same width finds
  no equal cell (the test also shows it finds a kit cell compared with itself).
- Comparison with the kit (`compare.py`, `reports/comparison.md`): delay and energy against the
  kit's Liberty; domino cells against their kit static chain, e.g. two nor4_1 and a nand2_1 for
  OR8; the dense logic cells against the kit cell of the same drive and our uvt272 cell of the
  same name, each figure held to its library's `aim_vs_kit` (tests/test_gate.py requires an
  unmet row for each figure past it, quoting it, and none for a figure met).

Domino cells have their own model check and Liberty: [domino.md](domino.md),
[datapath.md](datapath.md).
