# Routed block (`make block`), pin access, detailed-routing convergence

## The flow

`make block` (`python3 -m uvt.block`, every parameter in `uvt/block/block.yaml`) writes a
structural block that instantiates every cell of `library.yaml` (domino cells on one clock `clk`,
taking their inputs round-robin from 32 input flops, `input_flops`; static cells in a chain; kit
`dfxtp_1` flops at the boundary) and runs a direct OpenROAD Tcl flow on unithd rows: floorplan,
kit taps every 14 um, met1 followpins and met4 stripes, placement, fillers, global route,
TritonRoute, OpenSTA with our Liberty; then merges the DEF with our cell GDS and the kit GDS in
klayout.db (kit cells stay instances), signs it off with Magic drc(full), the kit KLayout deck
and netgen LVS against the netlist written from the Verilog (our hand-written schematics, the
kit's SPICE), pictures it in build/block/ and writes reports/block.md: with all 14 cells 458
instances, TritonRoute 0 violations, both DRC decks 0, LVS unique match, a domino CLK->OUT arc on
the reported path (reports/block.md, which names its run). The flow reads the sky130hd platform
files from `$FLOW_HOME/platforms/sky130hd` (OpenROAD-flow-scripts) and stops with an error saying
so when `FLOW_HOME` is unset or has no such folder.

IO pins are 1 um long (`io.pin_length_um`): at the default length the pin and the router's via
landing on met3 stay under the minimum area (m3.6, 7 errors in the KLayout deck with ONES8 and
MCC4 in the block; run not recorded beyond the message of commit 69a6367).

The routed-block test runs the whole job once and also removes the longest routed met2 wire from
a copy, which LVS must reject.

## Cells placed first

`uvt/block/openroad.py`: a cell wider than the gap between two kit taps of a row (2 x 14 um less
one tap, 27.5 um; PENC8 is 36.8 um) has no legal site between the taps (detailed placement
fails), and a cell with met2 of its own (PENC8) must keep the power grid's via stacks off it
(their rail-wide met2 would lie 0.07 um from the cell's met2, m2.2 is 0.14; pdngen looks at
routing obstructions, not at cell OBS). Such cells are placed FIXED in the middle rows before
tapcell (which then leaves their sites free; PENC8 has its own tap columns), and a met2
obstruction lies over each during pdngen only.

Input flops: with 16 input flops (the widest cell's inputs) each flop drives about six
wide-input domino cells, which the placer clusters: with PENC8 in the block, TritonRoute took
30 min and 21 iterations (3 threads) on shorts between their dense input pins and across the
rails; with 32 it converges in 6 iterations, about 2 min, with 1, 2 or 3 threads alike
(measured; runs not recorded beyond the message of commit 5e41773, except the 3-thread run of
reports/block.md).

## Pin access

Pins are li1 (as in sky130_fd_sc_hd), reached by TritonRoute through an mcon (L1M1_PR) to met1.
The generator keeps, for every signal pin, a landing: a grid node on the pin's li1 (an li1 stub
is claimed off the gate-pad row when the pad itself is covered) where the via's met1 pad keeps
m1.2 to other nets' met1 and the rails, the cut keeps ct.2 to every cell mcon, and a met1 wire
can leave it in one direction for one met1 pitch ending in an M1M2_PR pad (`pin_access` in
`template_272.yaml`; measured: TritonRoute refused the only landing of a pin whose every escape
was blocked). The landing and its escape are reserved against later nets. A pin that finds none
makes the net order retry with that pin's landing kept at its own turn; a third contact mode
(one contact per rail node, next to the rail) frees the rows beside the gate row for li1 when
nested inputs (ha_1, oai21_2) need it; aoi21_2 takes one site more for it (9; reports/cells.md).

The LEF pin is the pin's whole net (li1, the met1 joined through mcon and, in a cell that routes
on met2, the met2 joined through via), OBS only the rest: with a pin's own met2 in OBS,
TritonRoute found no via up from four PENC8 inputs and reached them with met1 across the VPWR
rail (run not recorded beyond the message of commit e5b3384). `uvt/block/pin_check.py` checks on
any LEF that some via stack leaves each pin (an mcon landing with its escape on li1, or the stack
on the pin's met1 or met2, clear of the cell's other metal; the tests run it on the committed LEF
and on tests/cases/pin_access.lef, which has a covered pin, a walled escape and a pin whose own
met2 is written as OBS).

The LEF also carries the cells' mcon cuts (a pin's own cuts in its PIN, the rest in OBS):
without them TritonRoute drops its own L1M1 via 0.04 um from a pin's mcon (ct.2, 4 errors in
both decks on aoi21_1 pins; a block run on the sources before commit 673a926 with 4 OpenROAD
threads, command not recorded).

## Why detailed routing converges slowly

Measured from `detailed_route -drc_report_iter_step 1` reports mapped onto the placed instances,
with 13 cells and 16 input flops (an option no committed flow script sets; run not recorded
beyond commit a0fa88b, whose README first gave these figures): a 54 um die, 7 x 7 global-route
cells of 6.9 um, so each TritonRoute iteration is one or two workers (CPU time equals wall time;
threads do not help). About 130 violations remain after iteration 0, mostly met1 shorts and
spacing between *adjacent input pins* of the wide domino cells (dom_or16, dfd_or16, ckd_or8,
dom_or8 took 8 or 16 inputs from the same 16 flops; the block now has 32, above): their li1 input
pads sit in one row at the 0.5 um poly pitch against the 0.46 um met2 track pitch, so most access
points are off-track and the met1 pads, jogs and M1M2 vias of neighbouring pins collide (about
15 % are against cell met1 OBS, early only).

Tried, none clearly faster (one thread each, runs not recorded; density 0.75 about equal, the
rest slower or stuck): placement padding 1 site, routability-driven placement, density 0.75,
utilization 0.25, met1/met2 global-route layer adjustment, `-min_access_points 6`, a finer gcell
grid for the detailed router only, and (LEF-only experiment) input pads 0.03 um taller so an
on-track via fits. A real cure would be a cell change (input pins on two rows or on the met2
track pitch), which changes every domino layout: not built (reports/unmet.md,
pin-landings-on-track).

The LEF's pin order alone moves it. With the 16-input cells' pins listed IN0 .. IN15 in numeric
order instead of alphabetically (IN0, IN1, IN10 .. IN15, IN2 ..), the rest of the LEF line for
line the same, the routed-block test's detailed routing had not converged after 29 min and was
stopped; the same flow script with the alphabetical LEF finished in 4 min 55 s (3 threads, both
runs side by side on this 8-core host under other load, sources of commit 52010d7 plus the
issue-34 changes, 2026-12-17). The LEF therefore keeps its pins alphabetical, as the kit's LEF
does; the interface order lives in the Verilog model, the schematic and the Liberty.

## Measured

On this machine (8 cores, shared, 3 OpenROAD threads), with all 14 cells and 32 input flops:
`make block` 182 s, OpenROAD 140 s (`make block` on commit 5e41773, 3 threads); 465 s,
OpenROAD 204 s in reports/block.md (`taskset -c 2-7 make block JOBS=3` on commit b09c4dc, 3
threads on 6 of the 8 cores while a 2-core gate ran on the other two); detailed-route iterations: 285, 143, 164, 130, 66, 8, 0 violations with 2 threads (run
not recorded beyond commit 5e41773); the routed-block test 391 s in the 6-core gate
(`taskset -c 2-7 make test JOBS=6` on a clean clone of commit 9afb3a2, 6 workers on 6 of the 8
cores, 2026-12-16).
