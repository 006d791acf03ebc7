# Domino wide-OR cells: sizing, tap column, model check, Liberty

`dom_or8`, `dom_or16` (footless), `dfd_or8`, `dfd_or16` (diode-footed) and `ckd_or8` (conditional
keeper), family `domino` in `uvt/cells/library.yaml`: pins CLK, IN0..IN(N-1), OUT and the kit's
power pins; pfet_01v8_hvt precharge and keepers.

## Sizing (keeper and mirror ratios)

`uvt/cells/domino.py` sizes the hand-written schematics from the ratios of the DFD paper
("Diode-footed domino: a leakage-tolerant high fan-in dynamic circuit design style": the keeper
ratio in section 1, the mirror ratio in section 3): keeper ratio K = (mu_p Wk/Lk)/(mu_n We/Le)
with mu_n/mu_p = 3.57 measured here (`uvt/tech/process.yaml`; `tests/test_process.py` re-measures
it and fails when the file is more than 2 % off; the run that first measured it, for commit
dc475a6, is not recorded), mirror ratio M = (W/L)mirror/(W/L)diode set by finger counts of the
matched diode footer and mirror (marked `matched`). Nominal: DOM K 0.25, CKD K1 0.1 and K2 0.4,
DFD K 0.03 (at K 0.1 the keeper holds the dynamic node against the diode-footed evaluation at
1.8 V: run not recorded beyond commit dc475a6) at the minimum-delay point of the mirror sweep
(reports/robust.md): M 1.0 with 5 (OR8) or 6 (OR16) diode fingers, M4 at minimum L in its own
column and three output pfet fingers (`reports/robust.md` measures why DFD is slow here and what
these change). A keeper ratio above what one finger at minimum L gives (0.43 at W 1.0) takes more
keeper fingers (`XMPkeepa`, `XMPkeepb` ...).

## Tap column

Wide cells may take a `tap` slot (well and substrate taps inside the cell, implant windows from
the template); every test row keeps kit taps between copies of the cell so that each diffusion
stays within Magic's 15 um latch-up distance.

DFD_OR8 (37 sites) and DFD_OR16 (48 sites; widths in reports/cells.md) are wider than half the
kit's tap interval, so they carry their own tap column (slot `tap`, after M4, which also keeps a
self-abutted or mirrored pair within LU.2/LU.3). A tapped cell ties its wells to its rails, so,
like the kit's `tapvpwrvgnd_1`, it has only the VGND and VPWR pins: its schematic's bodies are
the rails, its LEF, Liberty and Verilog list only those pins, and the library refuses a tapped
cell whose schematic has VNB/VPB (or an untapped one without them). Tap contacts keep licon.7
(0.12 um) to the tap ends.

## Model check

`uvt/characterize/domino_check.py` runs one clocked transient per corner: each input alone, all
low, all high, with 4 ns precharge and 4 ns evaluation (DFD_OR8 evaluates in about 2.3 ns at ss,
measured for commit dc475a6 with its sizing then, 4 diode fingers and M 0.5; run not recorded),
inputs low during precharge; OUT is checked at the end of every phase and every nanosecond of a
20 ns evaluation with all inputs low (the dynamic node holds OUT below 0.1 VDD for 20 ns).

## Liberty

`uvt/characterize/domino_nldm.py`, one ngspice session per cell and corner: CLK is
`clock : true`; OUT has a `rising_edge` arc from CLK (evaluate, IN0 rising with CLK), a
`falling_edge` arc (precharge) and a positive-unate rise arc from every input (CLK high); every
input has a `setup_rising` fall constraint (an input that was high must fall that long before CLK
rises for the node to precharge). Tables: CLK or input slew 0.01 .. 1.5 ns by load 0.5 fF ..
0.05 pF (domino outputs drive a few gates; DFD_OR8 does not finish its rise into 0.1 pF), 8 ns
phases (DFD_OR8 at ss with 1.5 ns slews takes up to 7 ns; both measured for commit 2489989, runs
not recorded). All inputs share IN0's tables.
OpenSTA times a chain of the four domino cells launched by the clock arcs.

The datapath domino cells (ONES8, MCC4, PENC8) extend this model check and Liberty:
[datapath.md](datapath.md). Their robustness: [robustness.md](robustness.md).
