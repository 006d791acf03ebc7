"""Extracted netlist against the Verilog model: every input vector (2^n) in one transient of one
ngspice session per cell and corner; each output sampled just before the next vector must be a
full-swing level equal to the model's value.

Full swing: a 1 is at least HIGH_FRACTION x VDD, a 0 at most LOW_FRACTION x VDD.

The waveforms are read through spice.read_wrdata with the columns the check needs, and each
sample through spice.nearest_index: a missing or unreadable file, a missing column and a sample
time outside the simulated span (data cut short) are errors, never a reading.
"""
import itertools
from pathlib import Path
from dataclasses import dataclass, field

from . import spice

HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1
PERIOD_NS = 2.0        # each vector is held this long (settles at ss with margin)
EDGE_NS = 0.05
LOAD_FF = 5.0          # on every output
SAMPLE_AT = 0.9        # fraction of the period at which outputs are sampled
DATA = "logic.dat"     # the wrdata file of the check's transient, in its work folder


def evaluate(expr, values):
    """Value (0/1) of a Verilog-style expression (! ~ & | ^ parentheses) for input values."""
    py = expr.replace("!", "~")
    for ch in py:
        if not (ch.isalnum() or ch in "_~&|^() "):
            raise ValueError(f"unsupported character {ch!r} in function '{expr}'")
    return eval(py, {"__builtins__": {}}, dict(values)) & 1  # noqa: S307 (checked above)


def evaluate_outputs(outputs, values):
    """{output: 0/1} of a cell function for input values; an expression may use an output
    defined before it (e.g. a carry chain: CO1 = G1 | P1 & CO0)."""
    known = dict(values)
    for out, expr in outputs.items():
        known[out] = evaluate(expr, known)
    return {out: known[out] for out in outputs}


def vectors(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def pwl(bits, vdd):
    points, level = [], bits[0]
    points.append(f"0 {level * vdd:g}")
    for k, b in enumerate(bits[1:], 1):
        t = k * PERIOD_NS
        points.append(f"{t:g}n {level * vdd:g}")
        points.append(f"{t + EDGE_NS:g}n {b * vdd:g}")
        level = b
    return "PWL(" + " ".join(points) + ")"


@dataclass
class LogicResult:
    corner: str
    vectors: int        # input vectors (a domino cell: clock cycles) applied
    samples: int        # output levels read (a domino cell: precharge, evaluate, hold samples)
    mismatches: list = field(default_factory=list)   # (vector, output, expected, volts)

    @property
    def passed(self):
        return self.vectors > 0 and self.samples >= self.vectors and not self.mismatches


def check(spec, netlist, corner, workdir):
    ports = spice.subckt_ports(netlist, spec.full_name)
    vecs = vectors(spec.inputs)
    outs = list(spec.outputs)
    lines = [spice.header(corner, netlist)]
    for name in spec.inputs:
        lines.append(f"V{name} {name} 0 {pwl([v[name] for v in vecs], corner.vdd)}")
    lines.append(spice.instance("dut", ports, spec.full_name))
    for o in outs:
        lines.append(f"C{o} {o} 0 {LOAD_FF:g}f")
    stop = len(vecs) * PERIOD_NS
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 5p {stop:g}n",
              "linearize",
              f"wrdata {DATA} " + " ".join(f"v({o})" for o in outs),
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", workdir, f"logic_{corner.name}")
    return judge(spec, corner, Path(workdir).resolve() / DATA, vecs, sample_times(len(vecs)))


def sample_times(n):
    """The time (ns) at which the outputs of each of `n` vectors are read."""
    return [(k + SAMPLE_AT) * PERIOD_NS for k in range(n)]


def judge(spec, corner, data, vecs, samples):
    """The LogicResult of the waveforms in wrdata file `data`: the outputs at each sample time
    (ns) against the model's values for the vector applied then."""
    if len(vecs) != len(samples):
        raise ValueError(f"{len(vecs)} vectors but {len(samples)} sample times")
    outs = list(spec.outputs)
    cols = spice.read_wrdata(data, ["time"] + [f"v({o})" for o in outs])
    result = LogicResult(corner.name, len(vecs), len(samples))
    time = cols["time"]
    for vec, t in zip(vecs, samples):
        idx = spice.nearest_index(time, t * 1e-9, data)
        wants = evaluate_outputs(spec.outputs, vec)
        for o in outs:
            volts = cols[f"v({o})"][idx]
            want = wants[o]
            ok = volts >= HIGH_FRACTION * corner.vdd if want else volts <= LOW_FRACTION * corner.vdd
            if not ok:
                result.mismatches.append((vec, o, want, round(volts, 3)))
    return result
