"""NLDM characterization of a static cell on its extracted netlist: for every arc and every
(slew, load) point, one transient with the input rising then falling gives cell delay (50 %),
output transition (20-80 %) and supply energy for both output edges. All points of a cell and
corner run in ONE ngspice session (an unrolled .control script). Input capacitance comes from
the input source's charge, leakage from an operating point per input vector. Every value is read
from the session's `UVT` echo lines through spice.results: a point or key missing from the log,
or a value that is not a number, is an error naming the log and the point."""
from dataclasses import dataclass, field
import itertools

from . import spice
from .arcs import arcs as cell_arcs
from .tables import SLEWS_NS, SLEW_LOW, SLEW_HIGH, DELAY_THRESHOLD, loads, drive_of

OTHER_LOAD_PF = 0.001       # on outputs that are not being measured
T_DELAY_NS = 0.2            # before the first input edge
SETTLE_NS = 2.0             # wait after the ramp, plus LOAD_SETTLE_NS_PER_PF x load
LOAD_SETTLE_NS_PER_PF = 50.0
POINT_KEYS = ("d1", "d2", "tr", "tf", "q1", "q2", "c1", "c2")    # echoed per (arc, slew, load)
LEAK_KEYS = ("i",)               # echoed per input vector (leakage_script: i=$&ileak)


@dataclass
class Point:
    d_rise: float = 0.0     # input edge -> output rising (ns)
    d_fall: float = 0.0
    t_rise: float = 0.0     # output rising transition 20-80 % (ns)
    t_fall: float = 0.0
    e_rise: float = 0.0     # internal energy of the output rising event (pJ)
    e_fall: float = 0.0
    q_in: float = 0.0       # mean |charge| drawn by the input on its two edges (pC)


@dataclass
class CellData:
    cell: str
    corner: str
    slews: tuple
    loads: tuple
    arcs: list
    points: dict = field(default_factory=dict)       # (arc key, i, j) -> Point
    leakage: dict = field(default_factory=dict)      # vector tuple -> nW
    pin_cap: dict = field(default_factory=dict)      # pin -> pF


def _timing(slew, load):
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    pw = ramp + SETTLE_NS + LOAD_SETTLE_NS_PER_PF * load
    stop = T_DELAY_NS + 2 * (ramp + pw)
    return ramp, pw, stop


def _pulse(v1, v2, ramp, pw, per):
    return f"[ {v1:g} {v2:g} {T_DELAY_NS:g}n {ramp:g}n {ramp:g}n {pw:g}n {per:g}n ]"


def point_script(tag, arc, slew, load, spec, vdd):
    """Control lines for one (arc, slew, load) point, echoing 'UVT <tag> name=value ...'."""
    ramp, pw, stop = _timing(slew, load)
    lines = []
    for name in spec.inputs:
        if name == arc.pin:
            lines.append(f"alter @v{name.lower()}[pulse] = {_pulse(0, vdd, ramp, pw, 2 * stop)}")
        else:
            v = dict(arc.side)[name] * vdd
            lines.append(f"alter @v{name.lower()}[pulse] = {_pulse(v, v, ramp, pw, 2 * stop)}")
    for o in spec.outputs:
        lines.append(f"alter c{o.lower()} = {(load if o == arc.out else OTHER_LOAD_PF):g}p")
    lines.append(f"tran {min(ramp / 20, 0.005):g}n {stop:g}n")
    half, lo, hi = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    first, second = ("RISE", "FALL") if arc.sense == "positive_unate" else ("FALL", "RISE")
    mid = T_DELAY_NS + ramp + pw
    o, p = arc.out, arc.pin
    lines += [
        f"meas tran d1 TRIG v({p}) VAL={half:g} RISE=1 TARG v({o}) VAL={half:g} {first}=1",
        f"meas tran d2 TRIG v({p}) VAL={half:g} FALL=1 TARG v({o}) VAL={half:g} {second}=1",
        f"meas tran tr TRIG v({o}) VAL={lo:g} RISE=1 TARG v({o}) VAL={hi:g} RISE=1",
        f"meas tran tf TRIG v({o}) VAL={hi:g} FALL=1 TARG v({o}) VAL={lo:g} FALL=1",
        f"meas tran q1 INTEG i(vvpwr) FROM={T_DELAY_NS:g}n TO={mid:g}n",
        f"meas tran q2 INTEG i(vvpwr) FROM={mid:g}n TO={stop:g}n",
        f"meas tran c1 INTEG i(v{p.lower()}) FROM={T_DELAY_NS:g}n TO={mid:g}n",
        f"meas tran c2 INTEG i(v{p.lower()}) FROM={mid:g}n TO={stop:g}n",
        spice.echo(tag, POINT_KEYS),
    ]
    return lines


def bench(spec, netlist, corner, ports, body):
    lines = [spice.header(corner, netlist)]
    for name in spec.inputs:
        lines.append(f"V{name} {name} 0 PULSE(0 0 0 1p 1p 1n 2n)")
    lines.append(spice.instance("dut", ports, spec.full_name))
    for o in spec.outputs:
        lines.append(f"C{o} {o} 0 {OTHER_LOAD_PF:g}p")
    lines += [".control", "set noaskquit", "set num_threads=1"] + body + [".endc", ".end", ""]
    return "\n".join(lines)


def to_point(vals, arc, load, vdd):
    """Seconds/coulombs -> ns/pJ; map input edges to output edges by the arc's sense."""
    rise_first = arc.sense == "positive_unate"
    d_r, d_f = (vals["d1"], vals["d2"]) if rise_first else (vals["d2"], vals["d1"])
    q_r, q_f = (vals["q1"], vals["q2"]) if rise_first else (vals["q2"], vals["q1"])
    e_supply_r, e_supply_f = -q_r * vdd * 1e12, -q_f * vdd * 1e12
    return Point(d_rise=d_r * 1e9, d_fall=d_f * 1e9, t_rise=vals["tr"] * 1e9,
                 t_fall=vals["tf"] * 1e9, e_rise=e_supply_r - load * vdd * vdd,
                 e_fall=e_supply_f,
                 q_in=(abs(vals["c1"]) + abs(vals["c2"])) / 2 * 1e12)


def leakage_script(spec, vdd):
    lines = []
    for k, bits in enumerate(itertools.product((0, 1), repeat=len(spec.inputs))):
        for name, b in zip(spec.inputs, bits):
            lines.append(f"alter @v{name.lower()}[pulse] = {_pulse(b * vdd, b * vdd, 0.01, 1, 2)}")
        lines += ["op", "let ileak = i(vvpwr)", f"echo UVT leak{k} i=$&ileak"]
    return lines


def characterize(spec, netlist, corner, workdir, slews=SLEWS_NS, load_index=None):
    """All arcs x slews x loads, pin capacitance and leakage for one cell and corner."""
    ports = spice.subckt_ports(netlist, spec.full_name)
    load_index = load_index or loads(drive_of(spec))
    arc_list = cell_arcs(spec)
    body, tags = [], {}
    for a, arc in enumerate(arc_list):
        for i, s in enumerate(slews):
            for j, c in enumerate(load_index):
                tag = f"a{a}s{i}l{j}"
                tags[tag] = (arc, i, j, c)
                body += point_script(tag, arc, s, c, spec, corner.vdd)
    body += leakage_script(spec, corner.vdd)
    name = f"nldm_{corner.name}"
    log = spice.run(bench(spec, netlist, corner, ports, body), workdir, name)
    vectors = list(itertools.product((0, 1), repeat=len(spec.inputs)))
    expect = {tag: POINT_KEYS for tag in tags}
    expect.update({f"leak{k}": LEAK_KEYS for k in range(len(vectors))})
    values = spice.results(log, spice.log_path(workdir, name), expect)
    data = CellData(spec.name, corner.name, tuple(slews), tuple(load_index), arc_list)
    for tag, (arc, i, j, c) in tags.items():
        data.points[(arc.key, i, j)] = to_point(values[tag], arc, c, corner.vdd)
    for k, bits in enumerate(vectors):
        data.leakage[bits] = abs(values[f"leak{k}"]["i"]) * corner.vdd * 1e9
    for pin in spec.inputs:
        first = next(a for a in arc_list if a.pin == pin)
        data.pin_cap[pin] = data.points[(first.key, 1, 0)].q_in / corner.vdd
    return data


POINT_TAG = "p"     # the tag of simulate_point's one point


def simulate_point(spec, netlist, corner, arc, slew, load, workdir):
    """One point from scratch (its own ngspice session): for checking the tables."""
    ports = spice.subckt_ports(netlist, spec.full_name)
    body = point_script(POINT_TAG, arc, slew, load, spec, corner.vdd)
    name = f"point_{corner.name}"
    spice.run(bench(spec, netlist, corner, ports, body), workdir, name)
    return point_from_log(spice.log_path(workdir, name), arc, load, corner.vdd)


def point_from_log(log_path, arc, load, vdd):
    """The Point of simulate_point's session log (spice.read_results: every key or fails)."""
    vals = spice.read_results(log_path, {POINT_TAG: POINT_KEYS})[POINT_TAG]
    return to_point(vals, arc, load, vdd)
