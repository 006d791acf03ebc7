# uvtrackshrink

A standard-cell library generator for SkyWater SKY130, in Python on klayout.db. Each cell is a
hand-written SPICE schematic plus placement intent; the layout is generated from the project's own
PCells, rule tables and grid router, and signed off with Magic, the kit's KLayout deck and netgen.

## Set-up on a fresh machine (two commands)

The EDA tools (magic 8.3, netgen, klayout, ngspice) come from PATH and the kit from `$PDK_ROOT`
(default `/opt/pdk`); Python packages are pinned in `requirements.txt` and installed by both commands.

    make library      # build and verify the whole library: one progress line per cell, a summary table
    make test         # the landing gate (what .ci/run calls): the test suite, then its summary

`make test` runs `python3 -m uvt.gate`: the whole test suite in parallel (pytest-xdist, one worker
per core), then a table of cell x check (pass/fail and test seconds: DRC+LVS, site grid, LEF pins,
kit XOR, simulation + Liberty per corner, robustness per corner), every damaged copy with the check
that caught it, the library-wide checks, and `N passed, M failed` as its last line; it exits
non-zero when anything failed. Tests name their cell, check and damage class through pytest
markers (`check`, `damage`) recorded as junit properties (`tests/conftest.py`). A new cell in
`library.yaml` joins every per-cell check by itself. `make all` also runs the robustness sweeps.

`make library` writes the library in the kit's libs.ref layout under `build/uvt272/`
(`gds/<cell>.gds`, `spice/` hand-written schematics, `verilog/` behavioural models, `lef/`,
`lib/` one Liberty per corner), the sign-off and simulation work folders under
`build/verify/<cell>/`, and regenerates `reports/cells.md` (width, area, DRC, LVS, model check
against the kit's cells) and `reports/comparison.md` (delay and energy against the kit's
Liberty; domino cells against their kit static chain, e.g. two nor4_1 and a nand2_1 for OR8). The small LEF and Liberty files are also written to `library/uvt272/` and committed;
the tests check that they equal what the sources regenerate. Nothing else generated is committed.

Measured on this machine (8 vCPUs, shared with other work; timings vary up to 5x with the host's load):
`make library` for 14 cells 645 s wall with 6 jobs (sign-off 9 to 100 s per cell, PENC8 the
longest; characterization 8 to 383 s per cell and corner, PENC8 and MCC4 the longest), 2235 s
for 13 cells when ngspice got a quarter of a CPU. `make test` (147 tests), each from a clean
clone of main with an empty HOME (2026-12-16, 23:34; the two runs shared the host, each pinned
to its own cores):
- 2 cores: `taskset -c 0,1 make test JOBS=2` 1761 s wall (29 min; 3511 s of test time),
  147 passed, 0 failed.
- 6 cores: `taskset -c 2-7 make test JOBS=6` 993 s wall (4070 s of test time), 147 passed.
- The longest tests: PENC8 model check, Liberty and re-simulation 590 s (tt) and 402 s (ss),
  the routed block 391 s (6-core run).
- An earlier CI run (8 workers on a heavily contended host): 2658 s wall, 19456 s of test
  time, and 5 robustness tests failed the per-bisection budget because ngspice's own "analysis
  time" is wall clock (7.8 s against 1.2 s quiet); the budget now counts CPU time (below).

## Layout of the code

- `uvt/tech/` rule tables as data: `sky130_rules.yaml` (each value named by its SKY130 rule),
  `layers.yaml` (kit layer names), `template_272.yaml` (the 2.72 um row that abuts sky130_fd_sc_hd:
  site unithd 0.46 um, met1 rails 0.48 um, wells and implant bands). Bad tables raise `TechError`
  naming the file and field.
- `uvt/pcells/` the project's own PCells: MOS rows and stand-alone transistors (nfet_01v8,
  pfet_01v8, pfet_01v8_hvt with W, L, fingers), licon/mcon contacts, gate contacts through npc, taps.
- `uvt/cells/` cell descriptions: `spice/<cell>.spice` (hand-written, never extracted) and
  `library.yaml` (gate slots = placement intent, function, kit equivalent).
- `uvt/layout/` column planning (`plan.py`), the li1/met1 grid router (`router.py`; met2 for
  cells that ask for it), negotiated-congestion routing for dense cells (`negotiate.py`) and
  the generator (`generator.py`).
- `uvt/verify/` Magic DRC/extraction, the kit KLayout deck, netgen LVS, the tap row and abutment
  array builders, and `signoff.py` which the main job and the tests both call.
- `uvt/characterize/` ngspice benches on Magic-extracted netlists: the exhaustive model check
  (`logic.py`), timing arcs from the cell function (`arcs.py`), the NLDM characterizer
  (`nldm.py`, one ngspice session per cell and corner), the off-grid re-simulation check
  (`check.py`) and the comparison with the kit (`compare.py`).
- `uvt/tech/corners.yaml` the corners as data: tt (25 C, 1.80 V) and ss (100 C, 1.60 V), models
  from `libs.tech/combined/sky130.lib.spice`.
- `uvt/views/` library folders, Verilog models, LEF read from the GDS, Liberty writer and reader.
- `uvt/flow.py` the main job.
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

## Simulation and views

- Extraction for simulation: Magic with coupling capacitance (`cthresh 0`) and resistance through
  `extresist` (tolerance 10); ngspice 45 with `.option scale=1.0u`, one thread per job.
- Model check: all 2^n input vectors in one transient per cell and corner, each held 2 ns, outputs
  loaded with 5 fF and sampled at 90 % of the vector period; a 1 must be >= 0.9 VDD and a 0 <= 0.1
  VDD.
- Liberty: 5 x 5 NLDM tables, input slew 0.01 .. 1.5 ns (20-80 %), load 0.5 fF .. 0.1 pF times
  the drive; delay 50 %-50 %; internal energy = supply energy minus C_load VDD^2 on a rising
  output; input capacitance from the input source's charge; leakage per input vector. Non-unate
  arcs (half-adder SUM) take the worse of both sensitizations. The committed Liberty is compared
  with a fresh characterization with a relative tolerance of 1e-3 (plus 1e-6 absolute): ngspice is
  deterministic on one machine, the margin covers floating-point differences between hosts. The
  committed LEF must be equal byte for byte.
- One arc per cell and corner is re-simulated from scratch at slew 0.1 ns and a load between the
  second and third index and must be within 10 % of the table's bilinear interpolation.
- OpenSTA reads each Liberty without warnings and times a chain of every cell.
- A KLayout XOR of diffusion, poly, li1 and met1 against every kit cell of the same width finds no
  equal cell (the test also shows it finds a kit cell compared with itself).

## Domino cells

`dom_or8`, `dom_or16` (footless), `dfd_or8`, `dfd_or16` (diode-footed) and `ckd_or8` (conditional keeper),
family `domino` in `uvt/cells/library.yaml`: pins CLK, IN0..IN(N-1), OUT and the kit's power
pins; pfet_01v8_hvt precharge and keepers. `uvt/cells/domino.py` sizes the hand-written
schematics from the DFD paper's ratios: keeper ratio K = (mu_p Wk/Lk)/(mu_n We/Le) with
mu_n/mu_p = 3.57 measured here (`uvt/tech/process.yaml`), mirror ratio M = (W/L)mirror/(W/L)diode
set by finger counts of the matched diode footer and mirror (marked `matched`). Nominal: DOM K 0.25,
CKD K1 0.1 and K2 0.4, DFD K 0.03 (at K 0.1 the keeper holds the dynamic node against the
diode-footed evaluation at 1.8 V) at the minimum-delay point of the mirror sweep: M 1.0 with 5
(OR8) or 6 (OR16) diode fingers, M4 at minimum L in its own column and three output pfet fingers
(see Robustness below for why). A keeper ratio above what one finger at minimum L gives (0.43 at
W 1.0) takes more keeper fingers (`XMPkeepa`, `XMPkeepb` ...).

DFD_OR8 (37 sites) and DFD_OR16 (48 sites) are wider than half the kit's tap interval, so they carry their own tap
column (slot `tap`, after M4, which also keeps a self-abutted or mirrored pair
within LU.2/LU.3). A tapped cell ties its wells to its rails, so, like the kit's
`tapvpwrvgnd_1`, it has only the VGND and VPWR pins: its schematic's bodies are the rails, its LEF,
Liberty and Verilog list only those pins, and the library refuses a tapped cell whose schematic
has VNB/VPB (or an untapped one without them). Tap contacts keep licon.7 (0.12 um) to the tap
ends.

Their model check (`uvt/characterize/domino_check.py`) runs one clocked transient per corner:
each input alone, all low, all high, with 4 ns precharge and 4 ns evaluation (DFD_OR8 evaluates in
about 2.3 ns at ss), inputs low during precharge; OUT is checked at the end of every phase and
every nanosecond of a 20 ns evaluation with all inputs low (the dynamic node holds OUT below
0.1 VDD for 20 ns).

Their Liberty (`uvt/characterize/domino_nldm.py`, one ngspice session per cell and corner): CLK is
`clock : true`; OUT has a `rising_edge` arc from CLK (evaluate, IN0 rising with CLK), a
`falling_edge` arc (precharge) and a positive-unate rise arc from every input (CLK high); every
input has a `setup_rising` fall constraint (an input that was high must fall that long before CLK
rises for the node to precharge). Tables: CLK or input slew 0.01 .. 1.5 ns by load 0.5 fF ..
0.05 pF (domino outputs drive a few gates; DFD_OR8 does not finish its rise into 0.1 pF), 8 ns
phases (DFD_OR8 at ss with 1.5 ns slews takes up to 7 ns). All inputs share IN0's tables.
OpenSTA times a chain of the four domino cells launched by the clock arcs.

Wide cells may take a `tap` slot (well and substrate taps inside the cell, implant windows from the
template); every test row keeps kit taps between copies of the cell so that each diffusion stays
within Magic's 15 um latch-up distance.

## Robustness of the domino cells (`make robust`)

`python3 -m uvt.robust` (sweep table `uvt/characterize/robust.yaml`, benches
`uvt/characterize/robust.py`, report `uvt/characterize/robust_report.py`) generates every sweep
point as a layout variant of the library cell (keeper L and fingers, or diode/mirror finger
counts, from `uvt/cells/domino.py`; the placement intent gains the extra finger slots), signs it
off (both DRC decks, LVS), extracts it with parasitics and measures it at tt, ss and ffhot
(ff, 110 C, 1.95 V: the worst-leakage corner, only for these sweeps), one ngspice session per
point and corner, one process per session:

- delay IN0 -> OUT (50 %-50 %), IN0 slew 0.1 ns, other inputs low, load 4 x INV_1 (extracted)
  plus 2 fF;
- unity noise gain by bisection inside the session (12 halvings of [0, VDD], bracket < 0.5 mV)
  for a pulse one FO4 delay wide (measured per corner: 113 / 167 / 96 ps) and a quasi-DC 2 ns
  pulse; censored when a VDD pulse does not bring OUT to 0.99 VDD;
- energy per cycle with IN0 switching each evaluation, leakage with the node held, and a 20 ns
  hold check.

Outputs: `reports/robust/<corner>.csv`, `reports/robust/ung_delay_or{8,16}_<corner>.png` and
`reports/robust.md` (tables, the iso-delay comparison at the DFD minimum-delay point against the
paper's Table 1, DFD from OR8 to OR16, and the measured reason DFD is slow here). The test command
re-measures the library point of each style at each corner (delay and both bisections in one
session) and compares with the committed CSV: delay within 2 %, each UNG within 10 mV, censored
against censored; one bisection must take under 5 s of ngspice CPU time. That time is the
ngspice process's user + system seconds, read from /proc each time the session prints a
`rusage time` line (`uvt/characterize/spice.py`): ngspice's own "Total analysis time" is wall
clock, and on a contended CI host it measured the host (7.8 s against 1.2 s quiet for the same
bisection; 0.84 s of CPU either way when a busy process shares its core).

## Datapath domino cells (issue 6)

Family `domino` as above, hand-written schematics in `uvt/cells/spice/`, sizes from
`uvt/cells/domino.py` (its docstring says why each structure was chosen). Pins on li1,
pfet_01v8_hvt precharge and keepers, keepers gated by the buffered outputs.

- `ones8` (30 sites, 13.8 um): OUT = IN0 & ... & IN7 while CLK is high, 0 in precharge. Two
  footed 4-input stacks on their own dynamic nodes and a static NOR2 of the two nodes (five
  devices in series instead of nine; the footer precharges the inner nodes whenever the inputs
  above it are high; each node has a small feedback inverter for its keeper, since the NOR output
  rises only when both nodes fell). Keeper ratio 0.05 (0.25 against the stack). All inputs are
  late: they may rise during evaluation, and may be high during precharge (footed).
- `mcc4` (59 sites, 27.1 um, own tap column, VGND/VPWR pins only): 4-bit Manchester carry chain,
  CO[i] = G[i] | P[i] & C[i] with C[0] = CIN. Carry nodes c1..c4 (active low) are precharged by
  CLK and each has a keeper; bit i > 0 passes c(i) to c(i+1) through P[i] in series with
  gb[i] = !G[i] (local inverter), which blocks the sneak path P = G = 1 would open from c(i) into
  G[i]'s pull-down, so the cell is right for all 512 input vectors, not only for exclusive P and G.
  Footers: one below CIN, one above each G (the clocked device on top lets G share diffusion with
  its inverter). P0..P3 and G0..G3 must be stable before CLK rises (and held while CLK is high);
  CIN may rise during evaluation. The Verilog model and the Liberty cell say so in a comment.
  Layout: one block per carry node (footer and precharge, break, keeper and buffer, break, pass
  pair), found by trying block orders and breaks; it routes with `route: {gate_row_met1_cost: 3}`
  (library.yaml), which makes the router avoid met1 along the gate-pad row so that CLK's long
  strap no longer covers the only via landing of a pad between two contact columns (the default
  1 keeps every other cell's routing unchanged).
- `penc8` (80 sites, 36.8 um, two tap columns, VGND/VPWR pins only): 8-input leading-one
  priority encoder, Y2..Y0 the index of the highest input that is 1 and V any input, all low
  in precharge; every input stable before CLK rises (the network uses static complements of
  IN6, IN5, IN4, IN2). Hand-written schematic (63 devices, `uvt/cells/domino.py` docstring):
  four dynamic nodes h2, h1, h0, l2, Y0's network the nested leading-one chain
  IN7 | n6 (IN5 | n4 (IN3 | n2 IN1)), V = NAND2(h2, l2), l2's keeper gated by V, a CLK footer
  under every input device. Layout: one gate row with li1 and met1 cannot carry it (measured:
  negotiated-congestion routing, which converges on ONES8 and HA_1, leaves 150 to 260
  contested nodes), so it routes on met2 too: every pin's landing is kept first and the met2
  of a block router's via stack at the end of its met1 escape (M1M2_PR and M2M3_PR) stays
  clear of the cell's met2; negotiated congestion (`uvt/layout/negotiate.py`) converges in
  about 20 passes (110 s). Its LEF pins carry the met2 of their nets (the rest of its via and
  met2 is OBS), and the pin check (`uvt/block/pin_check.py`) also checks the via stack on a
  pin's met1 and met2 against the cell's other met2. Its `priority` vectors (all low, each
  one-hot, each pair, each fill, all high) change some output for every exchange of two inputs
  (tested, with a can-fail copy), and IN5 and IN6 swapped in its extracted netlist fail the
  model check (simulation).

Model check (`domino_check.py`): `stable` inputs (library.yaml) take their value in the middle of
the precharge and hold it through evaluation; late inputs rise 0.2 ns after CLK and fall with it;
outputs of a chain are evaluated in order (CO1 uses CO0). Vector sets (`vectors`): `mcc4` all
512 vectors of CIN, P0..P3, G0..G3 (one transient per corner, internal step at most 20 ps, about
220 s per corner; Gear integration, a 1 Tohm shunt per node and 1 mOhm in series with each rail
source, because ngspice otherwise stopped on "timestep too small" at clock edges of this 4 us run); `ones8` all low, all high, each input low alone, each input high alone (all
high needs every stack device; each single low catches a shorted device or an inner node tied
low; a swap of two inputs is invisible to any vector of a symmetric function and is left to LVS);
`priority` (one-hot, pairs, fills) for PENC8. Each ends with the 20 ns hold cycle.

Liberty (`domino_nldm.py`): every output has a `rising_edge` and a `falling_edge` arc from CLK,
measured with a sensitization found from the function (the late input that raises the output
with the fewest other inputs high: MCC4's CIN rising with P0..P3 high raises CO0..CO3 along the
chain in one transient; the event's energy is shared by the outputs that rise); late inputs have
positive-unate arcs and the fall setup constraint as before; stable inputs have `setup_rising`
rise and fall constraints, measured as the delay from the input's edge to an output it raises with
CLK high (an upper bound on the time the edge needs to pass the local inverters and the
evaluation network before CLK rises; a falling edge that raises no output takes the rising edge's
number) and no arc to an output. The transients' largest internal step is 5 ps (`MAX_STEP_NS`): it used
to follow the input ramp down to 0.8 ps, which made MCC4's 25 points take 3x as long (measured on
one point: 105 s against 34 s; the regenerated Liberty tables moved by 0.01 % median, 1.3 % at
most). Phases of 4 ns (ONES8) and 6 ns (MCC4, whose CO3 evaluates
through the whole chain) instead of 8 (`params.phase_ns`). The OR cells'
decks are unchanged line for line, and so is their Liberty.

`reports/comparison.md` has a width and area table of these cells against their static kit
equivalents (`mcc4`: four a21o_1; `ones8`: two nand4_1 and a nor2_1, also timed as a chain) and
their CLK -> output delays.

## Routed block (issue 8)

`make block` (`python3 -m uvt.block`, every parameter in `uvt/block/block.yaml`) writes a structural
block that instantiates every cell of `library.yaml` (domino cells on one clock `clk`, taking their
inputs round-robin from 32 input flops, `input_flops`; static cells in a chain; kit `dfxtp_1`
flops at the boundary) and runs a direct OpenROAD Tcl flow on unithd
rows: floorplan, kit taps every 14 um, met1 followpins and met4 stripes, placement, fillers,
global route, TritonRoute, OpenSTA with our Liberty; then merges the DEF with our cell GDS and the
kit GDS in klayout.db (kit cells stay instances), signs it off with Magic drc(full), the kit
KLayout deck and netgen LVS against the netlist written from the Verilog (our hand-written
schematics, the kit's SPICE), pictures it in build/block/ and writes reports/block.md: with all
14 cells 458 instances, TritonRoute 0 violations, both DRC decks 0, LVS unique match, a domino
CLK->OUT arc on the reported path. IO pins are 1 um long (`io.pin_length_um`): at the default
length the pin and the router's via landing on met3 stayed under the minimum area (m3.6, 7
errors in the KLayout deck once ONES8 and MCC4 made the block larger).

Cells placed first (`uvt/block/openroad.py`): a cell wider than the gap between two kit taps of
a row (2 x 14 um less one tap, 27.5 um; PENC8 is 36.8 um) has no legal site between the taps
(detailed placement failed), and a cell with met2 of its own (PENC8) must keep the power grid's
via stacks off it (their rail-wide met2 would lie 0.07 um from the cell's met2, m2.2 is 0.14;
pdngen looks at routing obstructions, not at cell OBS). Such cells are placed FIXED in the
middle rows before tapcell (which then leaves their sites free; PENC8 has its own tap columns),
and a met2 obstruction lies over each during pdngen only. With 16 input flops (the widest
cell's inputs) each flop drove about six wide-input domino cells, which the placer clustered:
once PENC8 joined, TritonRoute took 30 min and 21 iterations (3 threads) on shorts between
their dense input pins and across the rails; with 32 it converges in 6 iterations, about 2 min,
with 1, 2 or 3 threads alike (measured).

Pin access: pins are li1 (as in sky130_fd_sc_hd), reached by TritonRoute through an mcon
(L1M1_PR) to met1. The generator keeps, for every signal pin, a landing: a grid node on the pin's
li1 (an li1 stub is claimed off the gate-pad row when the pad itself is covered) where the via's
met1 pad keeps m1.2 to other nets' met1 and the rails, the cut keeps ct.2 to every cell mcon, and
a met1 wire can leave it in one direction for one met1 pitch ending in an M1M2_PR pad
(`pin_access` in `template_272.yaml`; measured: TritonRoute refused the only landing of a pin
whose every escape was blocked). The landing and its escape are reserved against later nets. A
pin that finds none makes the net order retry with that pin's landing kept at its own turn; a
third contact mode (one contact per rail node, next to the rail) frees the rows beside the gate
row for li1 when nested inputs (ha_1, oai21_2) need it; aoi21_2 needs one site more than before
(9). The LEF pin is the pin's whole net (li1, the met1 joined through mcon and, in a cell that
routes on met2, the met2 joined through via), OBS only the rest: with a pin's own met2 in OBS,
TritonRoute found no via up from four PENC8 inputs and reached them with met1 across the VPWR
rail. `uvt/block/pin_check.py` checks on any LEF that some via stack leaves each pin (an mcon
landing with its escape on li1, or the stack on the pin's met1 or met2, clear of the cell's
other metal; the tests run it on the committed LEF and on tests/cases/pin_access.lef, which
has a covered pin, a walled escape and a pin whose own met2 is written as OBS).

The LEF also carries the cells' mcon cuts (a pin's own cuts in its PIN, the rest in OBS): without
them TritonRoute dropped its own L1M1 via 0.04 um from a pin's mcon (ct.2, 4 errors in both decks
on aoi21_1 pins).

Why detailed routing converges slowly (measured from `detailed_route -drc_report_iter_step 1`
reports mapped onto the placed instances, 13 cells and 16 input flops): the die was 54 um, 7 x 7 global-route cells of 6.9 um,
so each TritonRoute iteration is one or two workers (CPU time equals wall time; threads do not
help). About 130 violations remain after iteration 0, mostly met1 shorts and spacing between
*adjacent input pins* of the wide domino cells (dom_or16, dfd_or16, ckd_or8, dom_or8 took 8 or 16
inputs from the same 16 flops; now 32, above): their li1 input pads sit in one row at the 0.5 um poly pitch
against the 0.46 um met2 track pitch, so most access points are off-track and the met1 pads,
jogs and M1M2 vias of neighbouring pins collide (about 15 % are against cell met1 OBS, early only).
Tried, none clearly faster (one thread each; density 0.75 about equal, the rest slower or stuck): placement padding 1 site,
routability-driven placement, density 0.75, utilization 0.25, met1/met2 global-route layer
adjustment, `-min_access_points 6`, a finer gcell grid for the detailed router only, and (LEF-only
experiment) input pads 0.03 um taller so an on-track via fits. A real cure would be a cell change
(input pins on two rows or on the met2 track pitch), which changes every domino layout: not done.

Measured on this machine (shared, 3 OpenROAD threads), with all 14 cells and 32 input flops:
`make block` 182 s, OpenROAD 140 s (detailed-route iterations: 285, 143, 164, 130, 66, 8, 0
violations with 2 threads); the routed-block test 391 s in the 6-core gate. The
routed-block test runs the whole job once and also removes the longest routed met2 wire from a
copy, which LVS must reject.
