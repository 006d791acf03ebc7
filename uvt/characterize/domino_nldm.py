"""Characterization of a domino cell (one ngspice session per cell and corner) for Liberty.

For every output, a sensitization (`sensitize`): the first late input (one that may rise during
evaluation; IN0 for the wide ORs, CIN for MCC4) that raises the output, with the fewest other
inputs held high (MCC4's CO3: CIN with P0..P3 high); a cell without late inputs (PENC8) takes the
first vector with the fewest inputs high that raises the output, held from the start. Per output:

- clock arcs: CLK rising -> output rising (evaluate, the late input rising together with CLK)
  and CLK falling -> output falling (precharge, the late input falling together with CLK), tables
  over CLK slew x output load;
- evaluate arc: late input rising -> output rising with CLK high, tables over input slew x load;
- setup of the late inputs to CLK rising (fall constraint): an input that was high must fall this
  long before CLK rises for the gate to be precharged: measured as the input falling -> output
  falling with CLK low (the time the precharge needs once the input lets go), at each input slew.

Stable inputs (library.yaml `stable`) must be stable before CLK rises: each has a setup_rising
rise and fall constraint, measured (`stable_script`) as the delay from its edge to an output it
raises with CLK high (footer on): an edge that early has passed through the local inverters and
the evaluation network by the time CLK rises. A falling edge that raises no output (the input only
turns pull-downs off) takes the rising edge's number: turning a device off takes no longer than
turning it on and then switching the output inverter.

Pin capacitances (CLK and the measured input, from the source charge; stable inputs from their
own edge) and leakage with the dynamic nodes held.

Every value is read from the session's `UVT` echo lines through spice.results, each transient's
keys as its deck echoes them (`point_keys`, STABLE_KEYS, LEAK_KEYS): a point or key missing from
the log, or a value that is not a number, is an error naming the log and the point.
"""
from dataclasses import dataclass, field
import itertools

from . import spice
from .logic import evaluate_outputs
from .domino_check import SOLVER
from .tables import SLEWS_NS, SLEW_LOW, SLEW_HIGH, DELAY_THRESHOLD

PHASE_NS = 8.0          # DFD_OR8 at ss with 1.5 ns input slews needs over 4 ns to evaluate
OTHER_NS = 0.02
# Domino outputs drive a few gates: the load index stops at 0.05 pF (DFD_OR8's OUT does not
# finish rising into 0.1 pF within an evaluation: its dynamic node only falls fully once OUT
# has turned M4 on).
DOMINO_LOADS_PF = (0.0005, 0.002, 0.008, 0.02, 0.05)


@dataclass
class DominoData:
    cell: str
    corner: str
    slews: tuple
    loads: tuple
    tables: dict = field(default_factory=dict)   # output -> name -> rows [slew][load]
    setup: list = field(default_factory=list)    # per slew (ns), late inputs
    pin_cap: dict = field(default_factory=dict)  # pin -> pF
    leakage: float = 0.0                         # nW, evaluate with all inputs low
    arcs: dict = field(default_factory=dict)     # output -> (late pin or None, side values)
    stable_setup: dict = field(default_factory=dict)   # input -> {'rise'|'fall': per slew (ns)}


# Largest internal step of the transients. The PWL corners are breakpoints and the truncation
# error control refines every edge, so the step need not follow the input ramp: ramp / 20 (down
# to 0.8 ps over MCC4's 42 ns per point) took 3x as long for under 0.5 % in delay (measured).
MAX_STEP_NS = 0.005


def _pwl(points):
    return "[ " + " ".join(f"{t:g}n {v:g}" for t, v in points) + " ]"


def _by_weight(names):
    """All 0/1 assignments of `names`, fewest ones first, then in input order."""
    vecs = [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]
    return sorted(vecs, key=lambda v: (sum(v.values()), [-v[n] for n in names]))


def _raises(spec, pin, side):
    """Outputs that go 0 -> 1 when `pin` rises with the other inputs at `side` (with no pin:
    the outputs that are 1 for `side`)."""
    if pin is None:
        return [o for o, v in evaluate_outputs(spec.outputs, side).items() if v]
    a = evaluate_outputs(spec.outputs, {**side, pin: 0})
    b = evaluate_outputs(spec.outputs, {**side, pin: 1})
    return [o for o in spec.outputs if b[o] and not a[o]]


def _sensitize_one(spec, o):
    for pin in spec.late:
        others = [i for i in spec.inputs if i != pin]
        side = next((s for s in _by_weight(others) if o in _raises(spec, pin, s)), None)
        if side is not None:
            return pin, side
    return None, next(v for v in _by_weight(spec.inputs) if evaluate_outputs(spec.outputs, v)[o])


def sensitize(spec):
    """[(pin, side, outputs)]: from the last output back, the late input `pin` that raises the
    output with the other inputs at `side` (fewest high), or (None, vector) for a cell whose
    inputs are all stable; every output that the same sensitization raises shares its
    transients (MCC4: CIN with P0..P3 high raises CO3 and, along the chain, CO0..CO2)."""
    groups, done = [], set()
    for o in reversed(list(spec.outputs)):
        if o in done:
            continue
        pin, side = _sensitize_one(spec, o)
        outs = [x for x in spec.outputs if x in _raises(spec, pin, side) and x not in done]
        done.update(outs)
        groups.append((pin, side, outs))
    return groups[::-1]


def _side_lines(spec, pin, side, vdd):
    """Hold every input but `pin` at its side value (an input source is a PWL)."""
    return [f"alter @v{i.lower()}[pwl] = {_pwl([(0, side[i] * vdd), (1, side[i] * vdd)])}"
            for i in spec.inputs if i != pin]


def phase_ns(spec):
    """Length of each phase of the transients: PHASE_NS, or the cell's params.phase_ns (shorter
    for the footed datapath cells, which precharge and evaluate well within it)."""
    return float(spec.params.get("phase_ns", PHASE_NS))


def point_keys(outs, pin):
    """The keys one transient of `_point` echoes, in its order: per output (suffix k when there
    are several) the clock arcs and transitions, with a late pin its arc and setup; then the
    supply and CLK charges, with a late pin its charge."""
    keys = []
    for k, _ in enumerate(outs):
        s = "" if len(outs) == 1 else str(k)
        keys += [f"{n}{s}" for n in ("cr", "cf", "tr", "tf")]
        if pin:
            keys += [f"{n}{s}" for n in ("ir", "itr", "su")]
    return keys + ["qr", "qf", "qc"] + (["qi"] if pin else [])


STABLE_KEYS = ("d", "q")        # echoed by stable_script
LEAK_KEYS = ("ql",)             # echoed by the leakage run


def _point(tag, spec, vdd, slew, load, outs=("OUT",), pin="IN0"):
    """One transient: precharge, evaluate with `pin` rising with CLK, precharge again (`pin` falls
    with CLK), then an evaluate in which `pin` rises alone, then a precharge where `pin` falls
    late. With no pin (all inputs stable) only the clock arcs are measured. Every output of
    `outs` (one sensitization raises them all) carries `load`; measurement names of the k-th
    output end in k (none for a one-output cell)."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    P = phase_ns(spec)
    t1, t2, t3, t4 = P, 2 * P, 3 * P, 6 * P     # the evaluation with IN0 alone is long (DFD at ss)
    clk = [(0, 0), (t1, 0), (t1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0), (t3, 0),
           (t3 + OTHER_NS, vdd), (t4, vdd), (t4 + OTHER_NS, 0)]
    t_in = t3 + 1.0                      # IN0 alone during the second evaluation
    t_late = t4 + 1.0                    # IN0 held high into precharge, then falls
    in0 = [(0, 0), (t1, 0), (t1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0), (t_in, 0),
           (t_in + ramp, vdd), (t_late, vdd), (t_late + ramp, 0)]
    stop = t4 + P
    half, lo, hi = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines = [f"alter @vclk[pwl] = {_pwl(clk)}"]
    if pin:
        lines.append(f"alter @v{pin.lower()}[pwl] = {_pwl(in0)}")
    else:
        stop = t3
    lines += [f"alter c{o.lower()} = {load:g}p" for o in outs]
    lines.append(f"tran {MAX_STEP_NS:g}n {stop:g}n")
    for k, o in enumerate(outs):
        s = "" if len(outs) == 1 else str(k)
        lines += [f"meas tran cr{s} TRIG v(CLK) VAL={half:g} RISE=1 TARG v({o}) VAL={half:g} RISE=1",
                  f"meas tran cf{s} TRIG v(CLK) VAL={half:g} FALL=1 TARG v({o}) VAL={half:g} FALL=1",
                  f"meas tran tr{s} TRIG v({o}) VAL={lo:g} RISE=1 TARG v({o}) VAL={hi:g} RISE=1",
                  f"meas tran tf{s} TRIG v({o}) VAL={hi:g} FALL=1 TARG v({o}) VAL={lo:g} FALL=1"]
        if pin:
            lines += [f"meas tran ir{s} TRIG v({pin}) VAL={half:g} RISE=2 TARG v({o}) VAL={half:g} RISE=2",
                      f"meas tran itr{s} TRIG v({o}) VAL={lo:g} RISE=2 TARG v({o}) VAL={hi:g} RISE=2",
                      f"meas tran su{s} TRIG v({pin}) VAL={half:g} FALL=2 TARG v({o}) VAL={half:g} FALL=2"]
    lines += [f"meas tran qr INTEG i(vvpwr) FROM={t1:g}n TO={t2:g}n",
              f"meas tran qf INTEG i(vvpwr) FROM={t2:g}n TO={t3:g}n",
              f"meas tran qc INTEG i(vclk) FROM={t1:g}n TO={t2:g}n"]
    if pin:
        lines.append(f"meas tran qi INTEG i(v{pin.lower()}) FROM={t_in:g}n TO={t_late:g}n")
    lines.append(spice.echo(tag, point_keys(outs, pin)))
    if tuple(outs) != ("OUT",) or pin != "IN0":
        lines += [f"alter c{o.lower()} = {OTHER_PF:g}p" for o in outs]
    return lines


def _edge_vector(spec, pin, edge):
    """Side values under which `pin` changing (edge 'rise' or 'fall') raises an output with CLK
    high, the output it raises; None if no such vector."""
    others = [i for i in spec.inputs if i != pin]
    before, after = (0, 1) if edge == "rise" else (1, 0)
    for side in _by_weight(others):
        a = evaluate_outputs(spec.outputs, {**side, pin: before})
        b = evaluate_outputs(spec.outputs, {**side, pin: after})
        for o in spec.outputs:
            if not a[o] and b[o]:
                return side, o
    return None


def stable_script(tag, spec, vdd, pin, edge, side, out, slew):
    """One transient for a stable input: precharge with the 'before' vector, CLK rises, then
    `pin` makes its edge with CLK high; the delay to `out` rising (and the pin's charge). Half a
    phase each for precharge and evaluation before the edge, a whole phase after it."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    P = phase_ns(spec) / 2
    v0, v1 = (0, vdd) if edge == "rise" else (vdd, 0)
    t_edge = 2 * P
    clk = [(0, 0), (P, 0), (P + OTHER_NS, vdd)]
    wave = [(0, v0), (t_edge, v0), (t_edge + ramp, v1)]
    half = DELAY_THRESHOLD * vdd
    kind = "RISE" if edge == "rise" else "FALL"
    return _side_lines(spec, pin, side, vdd) + [
        f"alter @vclk[pwl] = {_pwl(clk)}", f"alter @v{pin.lower()}[pwl] = {_pwl(wave)}",
        f"tran {MAX_STEP_NS:g}n {t_edge + 2 * P:g}n",
        f"meas tran d TRIG v({pin}) VAL={half:g} {kind}=1 TARG v({out}) VAL={half:g} RISE=1",
        f"meas tran q INTEG i(v{pin.lower()}) FROM={t_edge:g}n TO={t_edge + 2 * P:g}n",
        spice.echo(tag, STABLE_KEYS)]


OTHER_PF = 0.001     # on outputs not being measured


def _bench(spec, corner, netlist, ports, body):
    """The deck: sources, the DUT, a load per output (COUT alone for a one-output cell)."""
    lines = [spice.header(corner, netlist), "VCLK CLK 0 PWL(0 0 1n 0)"]
    for i in spec.inputs:
        lines.append(f"V{i} {i} 0 PWL(0 0 1n 0)")
    lines.append(spice.instance("dut", ports, spec.full_name))
    for o in spec.outputs:
        lines.append(f"C{o} {o} 0 {1 if len(spec.outputs) == 1 else OTHER_PF * 1000:g}f")
    lines += [".control", "set noaskquit", "set num_threads=1"] + body + [".endc", ".end", ""]
    return "\n".join(lines)


def _output_tables(data, vals, spec, k, o, s, shared, pin, vdd, slews, load_index):
    """Delay, transition and energy tables of output `o` (measurement suffix `s`) from the
    transients of group k. An event in which `shared` outputs rise together is charged to them
    in equal parts (supply energy less the energy of every loaded output)."""
    def grid(key, f):
        return [[f(vals[_tag(spec, k, a, b)][key], c) for b, c in enumerate(load_index)]
                for a in range(len(slews))]
    names = {"clk_rise": "cr", "clk_fall": "cf", "clk_rise_tr": "tr", "clk_fall_tr": "tf"}
    if pin:
        names.update(in_rise="ir", in_rise_tr="itr")
    tables = {name: grid(key + s, lambda v, c: v * 1e9) for name, key in names.items()}
    tables["clk_rise_energy"] = grid("qr", lambda q, c: (-q * vdd * 1e12 - shared * c * vdd * vdd) / shared)
    tables["clk_fall_energy"] = grid("qf", lambda q, c: -q * vdd * 1e12 / shared)
    data.tables[o] = tables


def _tag(spec, k, a, b):
    """Point tag; the one-output cells keep their historical s{a}l{b}."""
    return f"s{a}l{b}" if len(spec.outputs) == 1 else f"o{k}s{a}l{b}"


def characterize(spec, netlist, corner, workdir, slews=SLEWS_NS, load_index=DOMINO_LOADS_PF):
    ports = spice.subckt_ports(netlist, spec.full_name)
    vdd = corner.vdd
    groups = sensitize(spec)
    # the wide ORs (one output, IN0 alone) keep their historical deck, line for line
    legacy = len(spec.outputs) == 1 and not spec.stable and not any(groups[0][1].values())
    body = []
    for k, (pin, side, outs) in enumerate(groups):
        body += [] if legacy else _side_lines(spec, pin, side, vdd)
        for a, s in enumerate(slews):
            for b, c in enumerate(load_index):
                body += _point(_tag(spec, k, a, b), spec, vdd, s, c, outs, pin)
    edges = {}
    for pin in spec.stable:
        for edge in ("rise", "fall"):
            found = _edge_vector(spec, pin, edge)
            if found:
                edges[(pin, edge)] = found
                for a, s in enumerate(slews):
                    body += stable_script(f"st_{pin}_{edge}_{a}", spec, vdd, pin, edge, *found, s)
    # leakage: a long evaluation with all inputs low (the dynamic node held by the keeper)
    body += [f"alter @vclk[pwl] = {_pwl([(0, 0), (1, 0), (1.02, vdd)])}"]
    body += [f"alter @v{i.lower()}[pwl] = {_pwl([(0, 0), (1, 0)])}" for i in
             (spec.inputs[:1] if legacy else spec.inputs)]
    body += ["tran 0.01n 6n", "meas tran ql INTEG i(vvpwr) FROM=4n TO=6n",
             spice.echo("leak", LEAK_KEYS)]
    deck = _bench(spec, corner, netlist, ports, body)
    if not legacy:     # as in domino_check: shunt and Gear against "timestep too small"
        deck = deck.replace(".control\n", f"{SOLVER}\n.control\n", 1)
    name = f"domino_nldm_{corner.name}"
    log = spice.run(deck, workdir, name)
    expect = {_tag(spec, k, a, b): point_keys(outs, pin) for k, (pin, _, outs) in enumerate(groups)
              for a in range(len(slews)) for b in range(len(load_index))}
    expect.update({f"st_{pin}_{edge}_{a}": STABLE_KEYS for (pin, edge) in edges
                   for a in range(len(slews))})
    expect["leak"] = LEAK_KEYS
    vals = spice.results(log, spice.log_path(workdir, name), expect)
    data = DominoData(spec.name, corner.name, tuple(slews), tuple(load_index))
    for k, (pin, side, outs) in enumerate(groups):
        for n, o in enumerate(outs):
            data.arcs[o] = (pin, side)
            _output_tables(data, vals, spec, k, o, "" if len(outs) == 1 else str(n), len(outs),
                           pin, vdd, slews, load_index)
    data.arcs = {o: data.arcs[o] for o in spec.outputs}
    late = [k for k, (pin, _, _) in enumerate(groups) if pin]
    cap_at = 1 if len(slews) > 1 else 0
    k0 = late[0] if late else 0
    data.pin_cap[spec.clock] = abs(vals[_tag(spec, k0, cap_at, 0)]["qc"]) * 1e12 / vdd
    if late:
        s = "" if len(groups[k0][2]) == 1 else "0"
        data.setup = [max(vals[_tag(spec, k0, a, 0)]["su" + s] * 1e9, 0.0) for a in range(len(slews))]
        cap_in = abs(vals[_tag(spec, k0, cap_at, 0)]["qi"]) * 1e12 / vdd
        for i in spec.late:
            data.pin_cap[i] = cap_in      # all late inputs are drawn alike
    for pin in spec.stable:
        rise = [vals[f"st_{pin}_rise_{a}"]["d"] * 1e9 for a in range(len(slews))]
        fall = ([vals[f"st_{pin}_fall_{a}"]["d"] * 1e9 for a in range(len(slews))]
                if (pin, "fall") in edges else rise)
        data.stable_setup[pin] = {"rise": rise, "fall": fall}
        data.pin_cap[pin] = abs(vals[f"st_{pin}_rise_{cap_at}"]["q"]) * 1e12 / vdd
    data.leakage = abs(vals["leak"]["ql"]) / 2e-9 * vdd * 1e9
    return data
