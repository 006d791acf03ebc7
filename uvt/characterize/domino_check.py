"""Clocked check of a domino cell on its extracted netlist against the Verilog model: CLK low
precharges (OUT = 0), CLK high evaluates (OUT = OR of the inputs, monotonic). One transient in one
ngspice session per cell and corner:

- one cycle per input with only that input high, one with all inputs low, one with all high;
- inputs are low during precharge (as the outputs of a preceding domino stage are): they rise
  INPUT_DELAY_NS after CLK rises and fall with CLK;
- OUT is sampled at the end of every precharge (must be 0) and every evaluation (must be the OR);
- a final cycle with all inputs low holds the evaluation for HOLD_NS: OUT must stay 0 at every
  sample, i.e. the dynamic node keeps OUT's inverter below its threshold for that time.

Full swing as in logic.py: a 1 is >= 0.9 VDD, a 0 <= 0.1 VDD.
"""
from pathlib import Path

from . import spice
from .logic import LogicResult, HIGH_FRACTION, LOW_FRACTION, LOAD_FF

PHASE_NS = 4.0          # precharge and evaluation each (DFD_OR8 evaluates in about 2.3 ns at ss)
EDGE_NS = 0.05
HOLD_NS = 20.0          # the long evaluation with all inputs low
SAMPLE_BEFORE_NS = 0.1  # samples are taken this long before a phase ends
INPUT_DELAY_NS = 0.2    # inputs rise this long after CLK rises


def cycles(inputs):
    """[(input values, evaluation length ns)] for the whole sequence."""
    seq = [({i: int(i == k) for i in inputs}, PHASE_NS) for k in inputs]
    seq.append(({i: 0 for i in inputs}, PHASE_NS))
    seq.append(({i: 1 for i in inputs}, PHASE_NS))
    seq.append(({i: 0 for i in inputs}, HOLD_NS))
    return seq


def waveforms(spec, seq, vdd):
    """PWL text per source (CLK and inputs) and the samples [(time ns, expected OUT, label)]."""
    clk, ins = ["0 0"], {i: ["0 0"] for i in spec.inputs}
    samples, t = [], 0.0
    for n, (vals, eval_ns) in enumerate(seq):
        rise = t + PHASE_NS
        fall = rise + eval_ns
        clk += [f"{rise:g}n 0", f"{rise + EDGE_NS:g}n {vdd:g}"]
        for i, v in vals.items():
            if v:
                up = rise + INPUT_DELAY_NS
                ins[i] += [f"{up:g}n 0", f"{up + EDGE_NS:g}n {vdd:g}",
                           f"{fall:g}n {vdd:g}", f"{fall + EDGE_NS:g}n 0"]
        samples.append((rise - SAMPLE_BEFORE_NS, 0, f"cycle {n} precharge"))
        want = int(any(vals.values()))
        if eval_ns > PHASE_NS:    # the hold cycle: sample every nanosecond
            k = 1.0
            while k < eval_ns:
                samples.append((rise + k, want, f"cycle {n} hold {k:g} ns"))
                k += 1.0
        samples.append((fall - SAMPLE_BEFORE_NS, want, f"cycle {n} evaluate"))
        clk += [f"{fall:g}n {vdd:g}", f"{fall + EDGE_NS:g}n 0"]
        t = fall
    stop = t + PHASE_NS
    return clk, ins, samples, stop


def check(spec, netlist, corner, workdir):
    ports = spice.subckt_ports(netlist, spec.full_name)
    seq = cycles(spec.inputs)
    clk, ins, samples, stop = waveforms(spec, seq, corner.vdd)
    lines = [spice.header(corner, netlist), f"VCLK CLK 0 PWL({' '.join(clk)})"]
    for i in spec.inputs:
        lines.append(f"V{i} {i} 0 PWL({' '.join(ins[i])})")
    lines.append(spice.instance("dut", ports, spec.full_name))
    for o in spec.outputs:
        lines.append(f"C{o} {o} 0 {LOAD_FF:g}f")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 5p {stop:g}n", "linearize",
              "wrdata domino.dat " + " ".join(f"v({o})" for o in spec.outputs), ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", workdir, f"domino_{corner.name}")
    cols = spice.read_wrdata(Path(workdir).resolve() / "domino.dat")
    time = cols[next(iter(cols))]
    result = LogicResult(corner.name, len(samples))
    for t, want, label in samples:
        idx = min(range(len(time)), key=lambda k: abs(time[k] - t * 1e-9))
        for o in spec.outputs:
            volts = cols[f"v({o})"][idx]
            ok = volts >= HIGH_FRACTION * corner.vdd if want else volts <= LOW_FRACTION * corner.vdd
            if not ok:
                result.mismatches.append((label, o, want, round(volts, 3)))
    return result
