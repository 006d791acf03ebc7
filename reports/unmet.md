# Figures not yet met

Generated from uvt/unmet.yaml by `make unmet` (`python3 -m uvt.unmet --write`); the gate prints this list before its last line and `make release` refuses to tag while it holds a row. Kinds: figure (measured, off target), cell, view, block, tool (not built), fault (a damage class the gate does not show caught yet).

106 rows.

| id | milestone | kind | figure | target | measured | issue | why |
|---|---|---|---|---|---|---|---|
| inv-1-delay-vs-kit | 1 | figure | inv_1 delay at the comparison point against inv_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 1.07, tt 1.20 | none yet | not diagnosed; the kit's Liberty is its own characterization, not our extraction and bench, so part of the ratio may be the method (issue 40 measures the kit cells the same way) |
| inv-1-energy-vs-kit | 1 | figure | inv_1 energy per output transition at the comparison point against inv_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 1.17, tt 1.29 | none yet | not diagnosed; no issue filed yet |
| aoi21-1-area-vs-kit | 1 | figure | aoi21_1 area against a21oi_1 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 1.25 | none yet | the input pads on one row at the 0.5 um gate pitch need li.3 and poly.2, one site more than the kit (aoi21_2 one more for pin access); no issue filed yet |
| aoi21-1-delay-vs-kit | 1 | figure | aoi21_1 delay at the comparison point against a21oi_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit tt 1.15 | none yet | not diagnosed; the kit's Liberty is its own characterization, not our extraction and bench, so part of the ratio may be the method (issue 40 measures the kit cells the same way) |
| aoi21-1-energy-vs-kit | 1 | figure | aoi21_1 energy per output transition at the comparison point against a21oi_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 1.25, tt 1.31 | none yet | not diagnosed; no issue filed yet |
| aoi21-2-area-vs-kit | 1 | figure | aoi21_2 area against a21oi_2 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 1.29 | none yet | the input pads on one row at the 0.5 um gate pitch need li.3 and poly.2, one site more than the kit (aoi21_2 one more for pin access); no issue filed yet |
| aoi21-2-delay-vs-kit | 1 | figure | aoi21_2 delay at the comparison point against a21oi_2 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit tt 1.14 | none yet | not diagnosed; the kit's Liberty is its own characterization, not our extraction and bench, so part of the ratio may be the method (issue 40 measures the kit cells the same way) |
| aoi21-2-energy-vs-kit | 1 | figure | aoi21_2 energy per output transition at the comparison point against a21oi_2 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 1.19, tt 1.25 | none yet | not diagnosed; no issue filed yet |
| oai21-1-area-vs-kit | 1 | figure | oai21_1 area against o21ai_1 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 1.25 | none yet | the input pads on one row at the 0.5 um gate pitch need li.3 and poly.2, one site more than the kit (aoi21_2 one more for pin access); no issue filed yet |
| oai21-1-delay-vs-kit | 1 | figure | oai21_1 delay at the comparison point against o21ai_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit tt 1.12 | none yet | not diagnosed; the kit's Liberty is its own characterization, not our extraction and bench, so part of the ratio may be the method (issue 40 measures the kit cells the same way) |
| oai21-1-energy-vs-kit | 1 | figure | oai21_1 energy per output transition at the comparison point against o21ai_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 1.001 (1.0012 unrounded), tt 1.01 | none yet | not diagnosed; no issue filed yet |
| oai21-2-area-vs-kit | 1 | figure | oai21_2 area against o21ai_2 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 1.14 | none yet | the input pads on one row at the 0.5 um gate pitch need li.3 and poly.2, one site more than the kit (aoi21_2 one more for pin access); no issue filed yet |
| oai21-2-delay-vs-kit | 1 | figure | oai21_2 delay at the comparison point against o21ai_2 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit tt 1.01 | none yet | not diagnosed; the kit's Liberty is its own characterization, not our extraction and bench, so part of the ratio may be the method (issue 40 measures the kit cells the same way) |
| ha-1-area-vs-kit | 1 | figure | ha_1 area against ha_1 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 1.20 | none yet | 12 sites against the kit's 10, not diagnosed; no issue filed yet |
| ha-1-energy-vs-kit | 1 | figure | ha_1 energy per output transition at the comparison point against ha_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 3.60, tt 2.86 | #17 | the Liberty books an edge that switches both outputs twice (issue 16) |
| dom-or8-area-vs-kit | 1 | figure | dom_or8 area against nor4_1*2+nand2_1 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 1.15 | none yet | the domino cell against the kit's static chain; no issue filed yet |
| dom-or8-delay-vs-kit | 1 | figure | dom_or8 delay at the comparison point against nor4_1*2+nand2_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 1.15, tt 1.30 | #28 |  |
| dom-or8-energy-vs-kit | 1 | figure | dom_or8 energy per output transition at the comparison point against nor4_1*2+nand2_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 2.27, tt 2.35 | none yet | a domino cell precharges and evaluates in every cycle its output switches (CLK power tables), the static chain switches once per input edge; no issue filed yet |
| dom-or16-delay-vs-kit | 1 | figure | dom_or16 delay at the comparison point against nor4_1*4+nand4_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 1.26, tt 1.39 | #28 |  |
| dom-or16-energy-vs-kit | 1 | figure | dom_or16 energy per output transition at the comparison point against nor4_1*4+nand4_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 2.55, tt 2.60 | none yet | a domino cell precharges and evaluates in every cycle its output switches (CLK power tables), the static chain switches once per input edge; no issue filed yet |
| dfd-or8-area-vs-kit | 1 | figure | dfd_or8 area against nor4_1*2+nand2_1 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 2.85 | none yet | the matched diode footer and mirror (5 + 5 fingers for OR8) and the cell's own tap column; no issue filed yet |
| dfd-or8-delay-vs-kit | 1 | figure | dfd_or8 delay at the comparison point against nor4_1*2+nand2_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 8.83, tt 5.74 | #28 | diode-footer stall (reports/robust.md, last section) |
| dfd-or8-energy-vs-kit | 1 | figure | dfd_or8 energy per output transition at the comparison point against nor4_1*2+nand2_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 3.67, tt 3.62 | none yet | a domino cell precharges and evaluates in every cycle its output switches (CLK power tables), the static chain switches once per input edge; no issue filed yet |
| dfd-or16-area-vs-kit | 1 | figure | dfd_or16 area against nor4_1*4+nand4_1 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 1.92 | none yet | the matched diode footer and mirror (5 + 5 fingers for OR8) and the cell's own tap column; no issue filed yet |
| dfd-or16-delay-vs-kit | 1 | figure | dfd_or16 delay at the comparison point against nor4_1*4+nand4_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 8.37, tt 5.63 | #28 | diode-footer stall (reports/robust.md, last section) |
| dfd-or16-energy-vs-kit | 1 | figure | dfd_or16 energy per output transition at the comparison point against nor4_1*4+nand4_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 3.75, tt 3.69 | none yet | a domino cell precharges and evaluates in every cycle its output switches (CLK power tables), the static chain switches once per input edge; no issue filed yet |
| ckd-or8-area-vs-kit | 1 | figure | ckd_or8 area against nor4_1*2+nand2_1 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 1.85 | none yet | the domino cell against the kit's static chain; no issue filed yet |
| ckd-or8-delay-vs-kit | 1 | figure | ckd_or8 delay at the comparison point against nor4_1*2+nand2_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 1.84, tt 1.99 | #28 |  |
| ckd-or8-energy-vs-kit | 1 | figure | ckd_or8 energy per output transition at the comparison point against nor4_1*2+nand2_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 3.81, tt 3.96 | none yet | a domino cell precharges and evaluates in every cycle its output switches (CLK power tables), the static chain switches once per input edge; no issue filed yet |
| ones8-area-vs-kit | 1 | figure | ones8 area against nand4_1*2+nor2_1 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 2.31 | #29 |  |
| ones8-delay-vs-kit | 1 | figure | ones8 delay at the comparison point against nand4_1*2+nor2_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 1.75, tt 2.17 | #29 |  |
| ones8-energy-vs-kit | 1 | figure | ones8 energy per output transition at the comparison point against nand4_1*2+nor2_1 (reports/comparison.md) | at most the kit's (ratio <= 1.00) at tt and ss | ours / kit ss 7.30, tt 7.93 | none yet | a domino cell precharges and evaluates in every cycle its output switches (CLK power tables), the static chain switches once per input edge; no issue filed yet |
| mcc4-area-vs-kit | 1 | figure | mcc4 area against a21o_1*4 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 2.46 | #28 |  |
| penc8-area-vs-kit | 1 | figure | penc8 area against or4_1*2+or2_1*3+nor2_1*2+nor3_1+a21o_1+inv_1+a222oi_1+or2b_1 (reports/comparison.md) | at most the kit's area (ratio <= 1.00) | ours / kit 1.33 | #29 |  |
| dfd-or8-vs-footless | 1 | figure | DFD_OR8 evaluate delay against footless DOM_OR8 (IN0->OUT, Liberty, comparison point) | at most the footless cell's delay, so that DFD's noise gain is had at equal delay | tt 0.615 against 0.140 ns (4.4x), ss 1.577 against 0.206 ns (7.7x) | none yet | the diode footer holds dyn near one threshold until OUT turns M4 on (reports/robust.md, last section); a low-Vt footer (nfet_01v8_lvt, 0.46 ns tt in the schematic) needs the lvtn layer and its rules in the PCells; no issue filed yet |
| dfd-or16-vs-footless | 1 | figure | DFD_OR16 evaluate delay against footless DOM_OR16 (IN0->OUT, Liberty, comparison point) | at most the footless cell's delay | tt 0.670 against 0.165 ns (4.1x), ss 1.658 against 0.249 ns (6.7x) | none yet | as DFD_OR8 (diode-footer stall); no issue filed yet |
| dfd-iso-delay-gain | 1 | figure | DFD short-pulse UNG gain over footless domino at the DFD minimum-delay point (reports/robust.md, iso-delay table) | the paper's Table 1 gains, OR8 1.9x and OR16 2.9x | OR8 tt >1.67x, ss >1.55x, ffhot 1.63x; OR16 tt 1.79x, ss >1.73x, ffhot 1.77x (> where DFD's UNG is censored above 1) | none yet | at 1.8 V the footless keeper already holds against leakage at 25 C, and the footer threshold is a larger fraction of VDD than in the paper's process; no issue filed yet |
| iso-delay-ss-or8 | 1 | figure | footless and CKD OR8 sweeps reaching the DFD_OR8 delay at ss, and CKD at tt (iso-delay comparison at equal delay) | every style has a sweep point at the DFD minimum-delay point's delay | ss footless slowest 1.872 ns and CKD 0.634 ns against DFD 1.877 ns; tt CKD slowest 0.407 ns against DFD 0.772 ns (compared at their most robust points instead) | none yet | the sweep ranges in uvt/characterize/robust.yaml stop at keeper ratio 1.0; no issue filed yet |
| mcc4-vs-kit-synthesized | 1 | figure | MCC4 CIN->CO3 and CLK->CO3 against kit-synthesized 4-bit carry logic | at or below the kit-synthesized worst arrival, 0.77 ns tt and 1.42 ns ss | CLK->CO3 1.642 ns tt, 2.880 ns ss (reports/comparison.md); area 73.8 against 30.0 um2 | #28 |  |
| ones8-vs-kit-synthesized | 1 | figure | ONES8 worst evaluate delay against kit-synthesized AND8 | at or below 0.21 ns tt and 0.45 ns ss | 0.51 ns tt, 0.84 ns ss (CLK->OUT); area 37.5 against 16.3 um2 | #29 |  |
| penc8-vs-kit-synthesized | 1 | figure | PENC8 worst evaluate delay (CLK->Y0) against kit-synthesized leading-one encoder | at or below 0.45 ns tt and 0.84 ns ss | 0.507 ns tt, 0.854 ns ss; area 100.1 against 58.8 um2 | #29 |  |
| comparison-kit-synthesized | 1 | view | reports/comparison.md column of kit-synthesized static logic (yosys + abc, OpenSTA) for every domino cell at tt and ss | worst arrival and area of the synthesized function beside ours, commands printed | not built (the table compares with hand-picked kit chains) | #28 |  |
| pin-landings-on-track | 1 | block | signal pin landings on the block router's met2 track lattice | every signal pin has an on-track via-stack access point | PENC8 IN7 has no via-stack site on met2 x-tracks times met1 y-tracks, IN4 has one | none yet | the block routes without it (TritonRoute 0 violations after 6 iterations); it is the cure for slow detailed routing named in docs/block.md; no issue filed yet |
| liberty-independent-bench | 1 | tool | an independent bench for every Liberty entry type (delays, transitions, power, capacitance, leakage, constraints, clock arcs, unate sense) and every reported figure | every cell at tt and ss within stated tolerances; Liberty damages (factor 2, swapped edge, flipped sense, min for max) caught | not built (the re-simulation check reuses the characterizer's own bench, delays and transitions of one arc) | #16 |  |
| liberty-ha1-sum-worst | 1 | figure | ha_1 A->SUM and B->SUM cell_fall and cell_rise (non-unate arcs) | the worst sensitization | cell_fall the best one, about half the worst (tt 0.05 ns / 0.03 pF 0.290 against 0.666 ns; ss 0.425 against 0.969 ns); cell_rise 0.78-0.82x the worst (separate bench, issue 16) | #17 |  |
| liberty-aoi21-b1-worst | 1 | figure | aoi21_1 and aoi21_2 B1->Y cell_rise, rise_transition and rise_power | the worst side-input state | the fastest state (A1 = A2 = 0), 0.60-0.80x the worst (separate bench, issue 16) | #17 |  |
| liberty-ha1-power-once | 1 | figure | ha_1 internal power of an input edge that switches both outputs | the event's energy booked once | booked as two events, 2.1-3.4x the measured event (separate bench, issue 16) | #17 |  |
| liberty-domino-slow-energy | 1 | figure | domino power tables at the slow corner of the table (1.5 ns slew, 0.05 pF) | the evaluation's energy measured after OUT has settled, none negative | ones8 ss rise_power -0.0075 pJ against 0.042 pJ measured; mcc4 ss rise_power 0.11x, fall_power 1.58x (separate bench, issue 16) | #17 |  |
| liberty-pin-capacitance | 1 | figure | domino input pin capacitance in the state that loads the driver most | within the independent bench's tolerance | ones8 IN0..IN7 and mcc4 CIN 0.86 fF, 0.63-0.79x the measured 1.09-1.36 fF; mcc4 P0..P3 1.6-2.0x (separate bench, issue 16) | #17 |  |
| liberty-domino-leakage | 1 | figure | domino cell_leakage_power and leakage per `when` state | settled leakage per stated state (evaluate with dyn held, precharge), the cell value as the kit defines it | dfd_or8 1.05 / 8.05 nW, dfd_or16 5.3 / 21.4, ones8 0.41 / 0.25, mcc4 59.8 / 75.2 nW (tt / ss) against at most 0.07-2.1 nW over the held states (5x-190x); no `when` states | #17 |  |
| liberty-setup | 1 | figure | domino setup constraints | the data-edge offset at which the next evaluation is still right, criterion stated | wide ORs' fall_constraint 10-20 ps under the 0.5 VDD offset and 40-110 ps under the 0.1 VDD one (optimistic); mcc4 stable inputs 0.2-0.65 ns where moving the edge finds -0.5..+0.21 ns (separate bench, issue 16) | #17 |  |
| gate-just-past-cases | 1 | fault | a case just past each gate's limit, on each side (model-check levels 0.899/0.101 VDD, re-simulation +-10.5 %, committed LEF one database unit, robust delay +-2.1 % and UNG +-10.5 mV and censored both ways, hold 0.1 VDD, DRC one grid step under li.3 and m1.2 in both decks and rows, LVS W just past 1 % and a missing pin, LEF pin containment and pin access 0.005 um, kit XOR one grid step) | each fails just past its limit and passes just inside, shown in the damage table | partly built (site grid, committed Liberty, the robust transient count and the censor level have theirs, LVS W and L at 1.011x / 0.989x fail and 1.009x passes, a ratio of 1.0012 against the kit needs an unmet row; the others are shown gross faults only) | #35 |  |
| spec-file | 1 | view | one spec file (corners, Liberty thresholds, max_transition and max_capacitance, block clock, delays, uncertainty, derates, driving cell, load, corner-RC pairs) that corners.yaml, the Liberty headers, the SDC and the OpenROAD script read | every value read from the spec and a test comparing each with it | not built | #36 |  |
| block-two-corners | 1 | block | routed block timed after detailed routing at tt with nominal RC and ss with max RC (OpenRCX), setup and hold slack per corner | worst setup slack >= 0 at both corners | timed at tt only, before detailed routing's RC, no derates or limits (3.700 ns slack) | #36 |  |
| characterization-cost | 1 | figure | CPU of characterization for the whole library at both corners | at least 4x less than today, same tables; `make bench`; transients counted per cell | about 4500 s of CPU in characterization (make library, 8 cores) against about 450 s in sign-off | #19 |  |
| orfs-liberty-functions | 1 | view | Liberty that ORFS synthesis reads on both yosys paths (abc and abc_new) | domino outputs carry their function, domino cells dont_use, both paths map | abc_new stops ("has no timing (and thus no connectivity) information") on every domino cell | #27 |  |
| orfs-user-flow | 1 | block | an RTL design through ORFS's own Makefile with our views added as a user adds them (make orfs, reports/orfs.md against a kit-only run) | synthesizes, places, routes; both DRC decks 0 and LVS unique on the final GDS | not built | #27 |  |
| kit-same-bench | 1 | figure | the kit's cells measured through our extraction and bench beside its Liberty, the reference of every delay and energy row against the kit | reports/comparison.md gives ours, the kit measured the same way and the kit's Liberty; the unmet rows against the kit judged against the kit measured the same way | not built (the rows against the kit compare our extracted simulation with the kit's Liberty) | #40 |  |
| dense-tiehi-area-vs-kit | 2 | figure | uvt238 tiehi area against the kit's conb_1 (reports/cells.md dense table) | at most the row height ratio, 0.875x the kit cell's area | 1.458x (5 sites, 5.474 um2 against 3.754 um2; conb_1 gives HI and LO in 3 sites) | none yet | holding HI within 50 mV of VPWR while sourcing 10 uA at ss takes three fingers of the template's largest pfet (0.665 um; two fingers leave it 51.0 mV below); conb_1 ties through poly, not a driven device; no issue filed yet |
| dense-inv-1-delay-vs-kit | 2 | figure | uvt238 inv_1 delay against the kit's inv_1 (reports/comparison.md, dense table) | at most 1.1x the kit cell's delay at tt and ss (library_238.yaml aim_vs_kit) | ours / kit ss 1.20, tt 1.30 | none yet | not diagnosed; retargeted from uvt272 inv_1 (the kit's sizes, its pfet in two fingers) it is 1.08x (tt) and 1.12x (ss) our 2.72 um inv_1 (reports/retarget.md), which is 1.20x the kit at tt; the kit's Liberty is its own characterization, not our extraction and bench (issue 40 measures the kit cells the same way) |
| dense-inv-1-energy-vs-kit | 2 | figure | uvt238 inv_1 energy per output transition against the kit's inv_1 (reports/comparison.md, dense table) | at most the kit cell's energy at tt and ss (library_238.yaml aim_vs_kit) | ours / kit ss 1.38, tt 1.55 | none yet | not diagnosed; 1.20x (tt) our 2.72 um inv_1 (reports/retarget.md); no issue filed yet |
| dense-inv-2-area-vs-kit | 2 | figure | uvt238 inv_2 area against the kit's inv_2 (reports/comparison.md, dense table) | at most 0.875x the kit cell's area (library_238.yaml aim_vs_kit, the row height ratio) | ours / kit 1.167 (4 sites against the kit's 3) | none yet | at the kit cell's drive the template's largest pfet (0.665 um) takes 3 fingers for the kit's 2 of 1.0 um; strapped at the contacted pitch (0.43 um) they need 1.81 um, one site more than the kit's 1.38 um; no issue filed yet |
| dense-inv-2-delay-vs-kit | 2 | figure | uvt238 inv_2 delay against the kit's inv_2 (reports/comparison.md, dense table) | at most 1.1x the kit cell's delay at tt and ss (library_238.yaml aim_vs_kit) | ours / kit ss 1.13, tt 1.26 | none yet | not diagnosed; the kit's Liberty is its own characterization, not our extraction and bench (issue 40 measures the kit cells the same way) |
| dense-inv-2-energy-vs-kit | 2 | figure | uvt238 inv_2 energy per output transition against the kit's inv_2 (reports/comparison.md, dense table) | at most the kit cell's energy at tt and ss (library_238.yaml aim_vs_kit) | ours / kit ss 1.66, tt 1.81 | none yet | not diagnosed (the folded cell has more output diffusion and wiring than the kit's; not measured apart); no issue filed yet |
| dense-inv-4-area-vs-kit | 2 | figure | uvt238 inv_4 area against the kit's inv_4 (reports/comparison.md, dense table) | at most 0.875x the kit cell's area (library_238.yaml aim_vs_kit, the row height ratio) | ours / kit 1.225 (7 sites against the kit's 5) | none yet | 6 pfet fingers of 0.665 um for the kit's 4 of 1.0 um, strapped at the 0.43 um contacted pitch (as inv_2); no issue filed yet |
| dense-inv-4-delay-vs-kit | 2 | figure | uvt238 inv_4 delay against the kit's inv_4 (reports/comparison.md, dense table) | at most 1.1x the kit cell's delay at tt and ss (library_238.yaml aim_vs_kit) | ours / kit tt 1.20 | none yet | not diagnosed; the kit's Liberty is its own characterization, not our extraction and bench (issue 40 measures the kit cells the same way) |
| dense-inv-4-energy-vs-kit | 2 | figure | uvt238 inv_4 energy per output transition against the kit's inv_4 (reports/comparison.md, dense table) | at most the kit cell's energy at tt and ss (library_238.yaml aim_vs_kit) | ours / kit ss 1.44, tt 1.55 | none yet | not diagnosed (as inv_2); no issue filed yet |
| dense-buf-2-area-vs-kit | 2 | figure | uvt238 buf_2 area against the kit's buf_2 (reports/comparison.md, dense table) | at most 0.875x the kit cell's area (library_238.yaml aim_vs_kit, the row height ratio) | ours / kit 1.531 (7 sites against the kit's 4) | none yet | 3 output pfet fingers of 0.665 um for the kit's 2 of 1.0 um (as inv_2), and a diffusion break between the stages (their W differ; 3 column steps, 0.75 um); no issue filed yet |
| dense-buf-2-delay-vs-kit | 2 | figure | uvt238 buf_2 delay against the kit's buf_2 (reports/comparison.md, dense table) | at most 1.1x the kit cell's delay at tt and ss (library_238.yaml aim_vs_kit) | ours / kit tt 1.15 | none yet | not diagnosed; the kit's Liberty is its own characterization, not our extraction and bench (issue 40 measures the kit cells the same way) |
| dense-buf-2-energy-vs-kit | 2 | figure | uvt238 buf_2 energy per output transition against the kit's buf_2 (reports/comparison.md, dense table) | at most the kit cell's energy at tt and ss (library_238.yaml aim_vs_kit) | ours / kit ss 1.17, tt 1.23 | none yet | not diagnosed (as inv_2); no issue filed yet |
| dense-buf-4-area-vs-kit | 2 | figure | uvt238 buf_4 area against the kit's buf_4 (reports/comparison.md, dense table) | at most 0.875x the kit cell's area (library_238.yaml aim_vs_kit, the row height ratio) | ours / kit 1.604 (11 sites against the kit's 6) | none yet | 6 output and 2 input pfet fingers for the kit's 4 and 1 of 1.0 um (as inv_2), and a diffusion break between the stages (their pfet W differ; 3 column steps, 0.75 um); no issue filed yet |
| dense-buf-4-delay-vs-kit | 2 | figure | uvt238 buf_4 delay against the kit's buf_4 (reports/comparison.md, dense table) | at most 1.1x the kit cell's delay at tt and ss (library_238.yaml aim_vs_kit) | ours / kit tt 1.19 | none yet | not diagnosed; the kit's Liberty is its own characterization, not our extraction and bench (issue 40 measures the kit cells the same way) |
| dense-buf-4-energy-vs-kit | 2 | figure | uvt238 buf_4 energy per output transition against the kit's buf_4 (reports/comparison.md, dense table) | at most the kit cell's energy at tt and ss (library_238.yaml aim_vs_kit) | ours / kit ss 1.18, tt 1.25 | none yet | not diagnosed (as inv_2); no issue filed yet |
| dense-aoi21-1-area-vs-kit | 2 | figure | uvt238 aoi21_1 area against the kit's a21oi_1 (reports/comparison.md, dense table) | at most 0.875x the kit cell's area (library_238.yaml aim_vs_kit, the row height ratio) | ours / kit 1.750 | none yet | retargeted with the source's sizes, so every 1.0 um pfet is two 0.5 um fingers on the dense template, 8 sites against the kit's 5 at 2.72 um (retarget-area); no issue filed yet |
| dense-aoi21-1-delay-vs-kit | 2 | figure | uvt238 aoi21_1 delay against the kit's a21oi_1 (reports/comparison.md, dense table) | at most 1.1x the kit cell's delay at tt and ss (library_238.yaml aim_vs_kit) | ours / kit tt 1.22 | none yet | not diagnosed (reports/retarget.md gives it against our 2.72 um cell); no issue filed yet |
| dense-aoi21-1-energy-vs-kit | 2 | figure | uvt238 aoi21_1 energy per output transition against the kit's a21oi_1 (reports/comparison.md, dense table) | at most the kit cell's energy at tt and ss (library_238.yaml aim_vs_kit) | ours / kit ss 1.29, tt 1.36 | none yet | not diagnosed (reports/retarget.md gives it against our 2.72 um cell); no issue filed yet |
| dense-oai21-1-area-vs-kit | 2 | figure | uvt238 oai21_1 area against the kit's o21ai_1 (reports/comparison.md, dense table) | at most 0.875x the kit cell's area (library_238.yaml aim_vs_kit, the row height ratio) | ours / kit 1.750 | none yet | retargeted with the source's sizes, so every 1.0 um pfet is two 0.5 um fingers on the dense template, 8 sites against the kit's 5 at 2.72 um (retarget-area); no issue filed yet |
| dense-oai21-1-delay-vs-kit | 2 | figure | uvt238 oai21_1 delay against the kit's o21ai_1 (reports/comparison.md, dense table) | at most 1.1x the kit cell's delay at tt and ss (library_238.yaml aim_vs_kit) | ours / kit tt 1.19 | none yet | not diagnosed (reports/retarget.md gives it against our 2.72 um cell); no issue filed yet |
| dense-oai21-1-energy-vs-kit | 2 | figure | uvt238 oai21_1 energy per output transition against the kit's o21ai_1 (reports/comparison.md, dense table) | at most the kit cell's energy at tt and ss (library_238.yaml aim_vs_kit) | ours / kit ss 1.03, tt 1.03 | none yet | not diagnosed (reports/retarget.md gives it against our 2.72 um cell); no issue filed yet |
| dense-hand-aoi21-1-area-vs-kit | 2 | figure | uvt238 hand_aoi21_1 area against the kit's a21oi_1 (reports/comparison.md, dense table) | at most 0.875x the kit cell's area (library_238.yaml aim_vs_kit, the row height ratio) | ours / kit 1.750 | none yet | retargeted with the source's sizes, so every 1.0 um pfet is two 0.5 um fingers on the dense template, 8 sites against the kit's 5 at 2.72 um (retarget-area); no issue filed yet |
| dense-hand-aoi21-1-delay-vs-kit | 2 | figure | uvt238 hand_aoi21_1 delay against the kit's a21oi_1 (reports/comparison.md, dense table) | at most 1.1x the kit cell's delay at tt and ss (library_238.yaml aim_vs_kit) | ours / kit ss 1.12, tt 1.31 | none yet | not diagnosed (its source, drawn by hand, has no Liberty to compare with); no issue filed yet |
| dense-hand-aoi21-1-energy-vs-kit | 2 | figure | uvt238 hand_aoi21_1 energy per output transition against the kit's a21oi_1 (reports/comparison.md, dense table) | at most the kit cell's energy at tt and ss (library_238.yaml aim_vs_kit) | ours / kit ss 1.49, tt 1.59 | none yet | not diagnosed (its source, drawn by hand, has no Liberty to compare with); no issue filed yet |
| retarget-area | 2 | figure | area of every retargeted cell against its 2.72 um source cell (reports/retarget.md) | at most 0.875x (the row height ratio) | aoi21_1 1.400, oai21_1 1.400, hand_aoi21_1 1.750 (inv_1 is at 0.875) | none yet | every 1.0 um pfet of these cells is two 0.5 um fingers on the dense template (largest pfet 0.665 um), so each gate column of the source becomes two; aoi21_1 and oai21_1 take 8 sites against 5, the hand-drawn AOI21 (4 sites) 8; no issue filed yet |
| retarget-aoi21-2 | 2 | cell | aoi21_2 retargeted (library/uvt238/retarget/cells.yaml, failed) | dense sign-off, model check tt and ss, Liberty, LEF | uvt238__aoi21_2 does not fit template_238.yaml: 24 placements of its fingers tried, none plans and routes; no path for net Y in 23; no path for net pa in 1 | none yet | a 0.5 um pfet finger takes its contact only at y = 2.00, leaving li1 and met1 on row 1.66 above the gate row; B1's fingers put every inner Y contact between B1 gate contacts within li1 reach (0.25 - 0.28 um against 0.42), so Y must leave on met1 and walls off the pull-up node; a placement with B1 in an island of its own (drawn by hand) routes Y, pa and na but leaves pin A1 without an mcon landing clear of met1 (A2 crosses it on met1); no issue filed yet |
| retarget-oai21-2 | 2 | cell | oai21_2 retargeted (library/uvt238/retarget/cells.yaml, failed) | dense sign-off, model check tt and ss, Liberty, LEF | uvt238__oai21_2 does not fit template_238.yaml: 22 placements of its fingers tried, none plans and routes; no path for net pa in 11; no path for net A1 in 10; 1 other failures (first: oai21_2: devices XMPA2a_f0 XMPA2a_f1 XMPA1a_f0 XMPA1a_f1 XMPA1b_f0 XMPA1b_f1 XMPA2b_f0 XMPA2b_f1 XMPB1a_f0 XMPB1a_f1 XMPB1b_f0 XMPB1b_f1 cannot share one diffusion; add 'break') | none yet | as aoi21_2 (the pull-up node and the gate net A1 find no path); no issue filed yet |
| retarget-ha-1 | 2 | cell | ha_1 retargeted (library/uvt238/retarget/cells.yaml, failed) | dense sign-off, model check tt and ss, Liberty, LEF | uvt238__ha_1 does not fit template_238.yaml: 19 placements of its fingers tried, none plans and routes; no path for net SUM in 9; no path for net z in 6; no path for net n1 in 2; no path for net B in 1; no path for net y in 1; 1 other failures (first: ha_1: devices XMPoA_f0 XMPoA_f1 XMPoB_f0 XMPoB_f1 XMPnB_f0 XMPnB_f1 XMPnA_f0 XMPnA_f1 cannot share one diffusion; add 'break') | none yet | sixteen pfet fingers; SUM and the internal nodes find no path in any placement tried; no issue filed yet |
| matching-checker | 2 | tool | matching checker from GDS (equal L, equal finger W and count, orientation, side by side) on every source and dense cell | names the device and the property that differs | not built | #22 |  |
| matching-faults | 2 | fault | mirror folded differently from the footer, moved one column with a device between, L one grid step off (source and dense cells) | each caught by the matching checker; a still-matched copy passes | not built | #22 |  |
| retarget-dom-or8 | 2 | cell | dom_or8 retargeted | dense sign-off, clocked model check tt and ss, Liberty with clock arcs | not built | #22 |  |
| retarget-dom-or16 | 2 | cell | dom_or16 retargeted | dense sign-off, clocked model check tt and ss, Liberty with clock arcs | not built | #22 |  |
| retarget-ckd-or8 | 2 | cell | ckd_or8 retargeted | dense sign-off, clocked model check tt and ss, Liberty with clock arcs | not built | #22 |  |
| retarget-dfd-or8 | 2 | cell | dfd_or8 retargeted, footer and mirror still matched | dense sign-off, matching checker, clocked model check tt and ss, Liberty with clock arcs | not built | #22 |  |
| retarget-dfd-or16 | 2 | cell | dfd_or16 retargeted, footer and mirror still matched | dense sign-off, matching checker, clocked model check tt and ss, Liberty with clock arcs | not built | #22 |  |
| monte-carlo | 2 | tool | make mc, Monte Carlo mismatch (tt_mm, ss_mm) of every source cell with a retargeted twin, N >= 100 samples, fixed seeds, windows and histograms under reports/mc/ | reproducible windows with sigma > 0 for every figure | not built | #23 |  |
| mc-window-gate | 2 | fault | window gate - each retargeted cell's extracted delay and UNG inside its source cell's Monte Carlo [min, max] at tt and ss | values just past each edge fail, just inside pass | not built | #23 |  |
| retarget-mcc4 | 2 | cell | mcc4 retargeted | dense sign-off, 512-vector model check tt and ss, Liberty, LEF, inside its MC window | not built | #24 |  |
| retarget-ones8 | 2 | cell | ones8 retargeted | dense sign-off, model check tt and ss, Liberty, LEF, inside its MC window | not built | #24 |  |
| retarget-penc8 | 2 | cell | penc8 retargeted | dense sign-off, priority-vector model check tt and ss, Liberty, LEF, inside its MC window | not built | #24 |  |
| dense-penc8-swap | 2 | fault | two PENC8 inputs swapped in the dense cell's extracted netlist | caught by simulation | not built | #24 |  |
| retarget-hand-styles | 2 | tool | the reader and generator on cells drawn in the common hand styles (SPICE with SI suffixes, .option scale, .param, m= and nf=; fingers joined by one poly shape; a notched diffusion island with devices of several widths) | such cells read, rebuilt on 2.38 um and signed off; a value that cannot be read names its file, line and field | not built (widths are read in plain um only; a shared poly shape and a notched island are refused) | #37 |  |
| dense-block | 2 | block | a routed block of every uvt238 cell on an OpenROAD platform of our own (tracks, our tap at the template's interval, pdn on the met1 rails) | route DRC 0, Magic drc(full) 0, the kit KLayout deck 0, LVS unique, timed by OpenSTA | not built | #38 |  |
| lvf-liberty | 2 | view | LVF sigma tables (delay and transition) from the mismatch Monte Carlo in the tt and ss Liberty, read by OpenSTA in POCV mode | a four-cell path's 3-sigma arrival within 15 % of a direct Monte Carlo of that path | not built (needs the Monte Carlo windows of issue 23) | #39 |  |
| incrementer-16 | 3 | block | 16-bit incrementer in the dense rows, placed and routed by OpenROAD, timed by OpenSTA with the domino clock arcs | both DRC decks 0, LVS unique, timing met at tt and ss | not built | none yet | milestone 3, no issue filed yet (needs the dense cells of milestone 2) |
| arbiter-rr | 3 | block | priority-encoded round-robin arbiter in the dense rows, placed, routed and timed | both DRC decks 0, LVS unique, timing met at tt and ss | not built | none yet | milestone 3, no issue filed yet (needs the dense cells of milestone 2) |
| compaction-2d | 3 | tool | 2-D compaction of the retargeted layouts | named by the mission for after milestone 3 | not built | none yet | later work named by the mission; no issue filed yet |
| template-333 | 3 | view | a 3.33 um template | a new rule table read by the same generator | not built | none yet | later work named by the mission; no issue filed yet |
