# Datapath domino cells: ONES8, MCC4, PENC8

Family `domino` as the wide ORs ([domino.md](domino.md)), hand-written schematics in
`uvt/cells/spice/`, sizes from `uvt/cells/domino.py` (its docstring says why each structure was
chosen). Pins on li1, pfet_01v8_hvt precharge and keepers, keepers gated by the buffered outputs.

## The cells

Widths as generated, with their sign-off: reports/cells.md.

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
  strap does not cover the only via landing of a pad between two contact columns (the default
  1 keeps every other cell's routing unchanged).
- `penc8` (80 sites, 36.8 um, two tap columns, VGND/VPWR pins only): 8-input leading-one
  priority encoder, Y2..Y0 the index of the highest input that is 1 and V any input, all low
  in precharge; every input stable before CLK rises (the network uses static complements of
  IN6, IN5, IN4, IN2). Hand-written schematic (63 devices, `uvt/cells/domino.py` docstring):
  four dynamic nodes h2, h1, h0, l2, Y0's network the nested leading-one chain
  IN7 | n6 (IN5 | n4 (IN3 | n2 IN1)), V = NAND2(h2, l2), l2's keeper gated by V, a CLK footer
  under every input device. Layout: one gate row with li1 and met1 cannot carry it (measured:
  negotiated-congestion routing, which converges on ONES8 and HA_1, leaves 150 to 260
  contested nodes; runs not recorded beyond commit 1cd5734), so it routes on met2 too: every
  pin's landing is kept first and the met2 of a block router's via stack at the end of its met1
  escape (M1M2_PR and M2M3_PR) stays clear of the cell's met2; negotiated congestion
  (`uvt/layout/negotiate.py`) converges in about 20 passes (110 s; run not recorded beyond
  commit 8914812). Its LEF pins carry the met2 of their nets (the rest of its via and
  met2 is OBS), and the pin check (`uvt/block/pin_check.py`) also checks the via stack on a
  pin's met1 and met2 against the cell's other met2. Its `priority` vectors (all low, each
  one-hot, each pair, each fill, all high) change some output for every exchange of two inputs
  (tested, with a can-fail copy), and IN5 and IN6 swapped in its extracted netlist fail the
  model check (simulation).

## Model check and vector sets

Model check (`domino_check.py`): `stable` inputs (library.yaml) take their value in the middle of
the precharge and hold it through evaluation; late inputs rise 0.2 ns after CLK and fall with it;
outputs of a chain are evaluated in order (CO1 uses CO0). Vector sets (`vectors`):

- `mcc4`: all 512 vectors of CIN, P0..P3, G0..G3 (one transient per corner, internal step at
  most 20 ps, about 220 s per corner, run not recorded beyond commit be58596; Gear integration,
  a 1 Tohm shunt per node and 1 mOhm in series with each rail source, because without them
  ngspice stops on "timestep too small" at clock edges of this 4 us run);
- `ones8`: all low, all high, each input low alone, each input high alone (all high needs every
  stack device; each single low catches a shorted device or an inner node tied low; a swap of two
  inputs is invisible to any vector of a symmetric function and is left to LVS, which fails
  IN0/IN1 (two places in one stack) and IN0/IN4 (the two stacks) swapped in the layout:
  `tests/test_damage.py::test_symmetric_input_swap_caught_by_lvs`);
- `priority` (one-hot, pairs, fills) for PENC8.

Each ends with the 20 ns hold cycle.

## Liberty

Liberty (`domino_nldm.py`): every output has a `rising_edge` and a `falling_edge` arc from CLK,
measured with a sensitization found from the function (the late input that raises the output
with the fewest other inputs high: MCC4's CIN rising with P0..P3 high raises CO0..CO3 along the
chain in one transient; the event's energy is shared by the outputs that rise); late inputs have
positive-unate arcs and the fall setup constraint as the wide ORs; stable inputs have
`setup_rising` rise and fall constraints, measured as the delay from the input's edge to an
output it raises with CLK high (an upper bound on the time the edge needs to pass the local
inverters and the evaluation network before CLK rises; a falling edge that raises no output takes
the rising edge's number) and no arc to an output.

The transients' largest internal step is 5 ps (`MAX_STEP_NS`). A step that follows the input
ramp, down to 0.8 ps, makes MCC4's 25 points take 3x as long (measured on one point: 105 s
against 34 s; the Liberty tables differ by 0.01 % median, 1.3 % at most; runs for commit fface58,
not recorded). Phases of 4 ns (ONES8) and 6 ns (MCC4, whose CO3 evaluates through the whole
chain) instead of 8 (`params.phase_ns`).

## Comparison with the kit

`reports/comparison.md` has a width and area table of these cells against their static kit
equivalents (`mcc4`: four a21o_1; `ones8`: two nand4_1 and a nor2_1, also timed as a chain) and
their CLK -> output delays.
