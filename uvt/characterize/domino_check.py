"""Clocked check of a domino cell on its extracted netlist against the Verilog model: CLK low
precharges (every output 0), CLK high evaluates (each output its function of the inputs). One
transient in one ngspice session per cell and corner:

- a sequence of cycles, one input vector each (`vector_set`), then a final cycle with all inputs
  low whose evaluation is held for HOLD_NS: every output must stay at its value at every
  nanosecond sample, i.e. the dynamic nodes keep the output inverters past their threshold;
- late inputs (every input of the OR cells, CIN of MCC4, all of ONES8) are low during precharge
  (as the outputs of a preceding domino stage are): they rise INPUT_DELAY_NS after CLK rises and
  fall with CLK;
- stable inputs (library.yaml `stable`: they must be stable before CLK rises, e.g. the P and G of
  MCC4 and all PENC8 inputs) take their new value in the middle of the precharge and hold it
  through the evaluation;
- every output is sampled at the end of every precharge (must be 0) and every evaluation (must
  be the model's value, outputs of a chain evaluated in order: logic.evaluate_outputs).

Vector sets (library.yaml `vectors`):
- default (the wide ORs): each input alone, all low, all high;
- `exhaustive`: all 2^n vectors (MCC4: 512 of CIN, P0..P3, G0..G3);
- `priority`: all low, every one-hot, every pair, every "highest input j with all below it
  high", all high (PENC8: one-hot vectors alone give 8 distinct outputs, so any two swapped
  inputs change an output; the pairs and fills exercise every priority path);
- `all_ones`: all low, all high, each input low alone, each input high alone (ONES8: all high
  needs every stack device and both dynamic nodes; each single low catches a device shorted or
  an inner node tied low; the function is symmetric, so a swap of two inputs is invisible to
  any simulation and is left to LVS, which fails IN0/IN1 and IN0/IN4 swapped in the layout:
  tests/test_damage.py::test_symmetric_input_swap_caught_by_lvs).

Full swing as in logic.py: a 1 is >= 0.9 VDD, a 0 <= 0.1 VDD. As there, the waveforms are read
through spice.read_wrdata with the output columns required, and a sample time outside the
simulated span (data cut short) is an error, never a reading.
"""
import itertools
from pathlib import Path

from . import spice
from .logic import LogicResult, HIGH_FRACTION, LOW_FRACTION, LOAD_FF, evaluate_outputs

PHASE_NS = 4.0          # precharge and evaluation each (DFD_OR8 evaluates in about 2.3 ns at ss)
EDGE_NS = 0.05
HOLD_NS = 20.0          # the long evaluation with all inputs low
SAMPLE_BEFORE_NS = 0.1  # samples are taken this long before a phase ends
INPUT_DELAY_NS = 0.2    # late inputs rise this long after CLK rises
# Internal time step limit of the long named vector sets (MCC4: 512 cycles, 4 us): the
# 5 ps print step would also cap the solver's step and take minutes; the edges are 50 ps and
# the samples are taken on settled levels. The wide ORs keep the print step as their limit.
MAX_STEP_PS = 20
# ... with a 1 Tohm shunt from every node to ground (1.8 pA at VDD, far below any keeper or
# leakage current) and Gear integration: with the default trapezoidal rule ngspice stopped with
# "timestep too small" at clock edges of MCC4's 4 us transient (at either corner, depending on the
# extraction); the same windows run with these options. The check also feeds the rails through
# SUPPLY_OHM (1 uV at 1 mA): the remaining stops named the ideal VGND source's branch ("trouble
# with node vvgnd#branch") and a deck that stopped at 4 us runs through with it. Should a run
# still stop, it is repeated once with half the step limit.
RSHUNT = "1e12"
SOLVER = f".option rshunt={RSHUNT} method=gear"
SUPPLY_OHM = 0.001


def _series_supplies(header):
    """The bench header with each rail source behind SUPPLY_OHM."""
    out = []
    for line in header.splitlines():
        tok = line.split()
        if len(tok) == 4 and tok[0] in ("Vvpwr", "Vvgnd"):
            out += [f"{tok[0]} {tok[1]}_src 0 {tok[3]}", f"R{tok[0][1:]} {tok[1]}_src {tok[1]} {SUPPLY_OHM:g}"]
        else:
            out.append(line)
    return "\n".join(out)


def _onehot(inputs, k):
    return {i: int(n == k) for n, i in enumerate(inputs)}


def vector_set(spec):
    """Input vectors of the check, in order (see the module docstring)."""
    ins = spec.inputs
    n = len(ins)
    low, high = {i: 0 for i in ins}, {i: 1 for i in ins}
    kind = spec.vectors or "default"
    if kind == "default":
        return [_onehot(ins, k) for k in range(n)] + [low, high]
    if kind == "exhaustive":
        return [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=n)]
    if kind == "priority":
        pairs = [{i: int(m in (a, b)) for m, i in enumerate(ins)}
                 for a, b in itertools.combinations(range(n), 2)]
        fills = [{i: int(m <= k) for m, i in enumerate(ins)} for k in range(1, n - 1)]
        return [low] + [_onehot(ins, k) for k in range(n)] + pairs + fills + [high]
    if kind == "all_ones":
        zeros = [{i: int(m != k) for m, i in enumerate(ins)} for k in range(n)]
        return [low, high] + zeros + [_onehot(ins, k) for k in range(n)]
    raise ValueError(f"{spec.name}: unknown vector set '{kind}'")


def cycles(spec):
    """[(input values, evaluation length ns)] for the whole sequence."""
    seq = [(vals, PHASE_NS) for vals in vector_set(spec)]
    seq.append(({i: 0 for i in spec.inputs}, HOLD_NS))
    return seq


def _late_edges(rise, fall, vdd):
    up = rise + INPUT_DELAY_NS
    return [f"{up:g}n 0", f"{up + EDGE_NS:g}n {vdd:g}", f"{fall:g}n {vdd:g}", f"{fall + EDGE_NS:g}n 0"]


def waveforms(spec, seq, vdd):
    """PWL text per source (CLK and inputs) and the samples [(time ns, {output: 0/1}, label)]."""
    clk, ins = ["0 0"], {i: ["0 0"] for i in spec.inputs}
    level = {i: 0 for i in spec.stable}
    samples, t = [], 0.0
    low = {o: 0 for o in spec.outputs}
    for n, (vals, eval_ns) in enumerate(seq):
        rise = t + PHASE_NS
        fall = rise + eval_ns
        clk += [f"{rise:g}n 0", f"{rise + EDGE_NS:g}n {vdd:g}"]
        for i, v in vals.items():
            if i in level:
                if v != level[i]:
                    mid = t + PHASE_NS / 2
                    ins[i] += [f"{mid:g}n {level[i] * vdd:g}", f"{mid + EDGE_NS:g}n {v * vdd:g}"]
                    level[i] = v
            elif v:
                ins[i] += _late_edges(rise, fall, vdd)
        samples.append((rise - SAMPLE_BEFORE_NS, low, f"cycle {n} precharge {vals}"))
        want = evaluate_outputs(spec.outputs, vals)
        if eval_ns > PHASE_NS:    # the hold cycle: sample every nanosecond
            k = 1.0
            while k < eval_ns:
                samples.append((rise + k, want, f"cycle {n} hold {k:g} ns"))
                k += 1.0
        samples.append((fall - SAMPLE_BEFORE_NS, want, f"cycle {n} evaluate {vals}"))
        clk += [f"{fall:g}n {vdd:g}", f"{fall + EDGE_NS:g}n 0"]
        t = fall
    stop = t + PHASE_NS
    return clk, ins, samples, stop


def _run_long(head, tail, stop, workdir, corner):
    """A long named-set transient: step limit MAX_STEP_PS, once more at half of it if ngspice
    stopped on a too small time step."""
    for step in (MAX_STEP_PS, MAX_STEP_PS / 2):
        try:
            return spice.run("\n".join(head + [f"tran 5p {stop:g}n 0 {step:g}p"] + tail) + "\n",
                             workdir, f"domino_{corner.name}")
        except spice.ToolError as e:
            last = e
            log = (Path(workdir).resolve() / f"domino_{corner.name}.log").read_text()
            if "Timestep too small" not in log:
                raise
    raise last


def check(spec, netlist, corner, workdir):
    ports = spice.subckt_ports(netlist, spec.full_name)
    seq = cycles(spec)
    clk, ins, samples, stop = waveforms(spec, seq, corner.vdd)
    header = spice.header(corner, netlist)
    lines = [_series_supplies(header) if spec.vectors else header, f"VCLK CLK 0 PWL({' '.join(clk)})"]
    for i in spec.inputs:
        lines.append(f"V{i} {i} 0 PWL({' '.join(ins[i])})")
    lines.append(spice.instance("dut", ports, spec.full_name))
    for o in spec.outputs:
        lines.append(f"C{o} {o} 0 {LOAD_FF:g}f")
    if spec.vectors:
        lines.append(SOLVER)
    head = lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    tail = ["linearize", "wrdata domino.dat " + " ".join(f"v({o})" for o in spec.outputs),
            ".endc", ".end"]
    if not spec.vectors:
        spice.run("\n".join(head + [f"tran 5p {stop:g}n"] + tail) + "\n", workdir,
                  f"domino_{corner.name}")
    else:
        _run_long(head, tail, stop, workdir, corner)
    return judge(spec, corner, Path(workdir).resolve() / "domino.dat", len(seq), samples)


def judge(spec, corner, data, cycle_count, samples):
    """The LogicResult of the waveforms in wrdata file `data`: at each sample (time ns, wanted
    output values, label) the first point at or after the time, every output at its level."""
    cols = spice.read_wrdata(data, ["time"] + [f"v({o})" for o in spec.outputs])
    time = cols["time"]
    result = LogicResult(corner.name, cycle_count, len(samples))
    for t, want, label in samples:
        idx = spice.index_at_or_after(time, t * 1e-9, data)
        for o in spec.outputs:
            volts = cols[f"v({o})"][idx]
            ok = volts >= HIGH_FRACTION * corner.vdd if want[o] else volts <= LOW_FRACTION * corner.vdd
            if not ok:
                result.mismatches.append((label, o, want[o], round(volts, 3)))
    return result
