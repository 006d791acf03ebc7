"""Robustness benches of a domino cell on its extracted netlist, one ngspice session per cell and
corner (the measures of "Diode-footed domino: a leakage-tolerant high fan-in dynamic circuit
design style": section 2, the unity-noise-gain metric; section 4, delay and power):

- delay: IN0 rising -> OUT rising (50 %-50 %) during evaluation, all other inputs low, OUT
  loaded by FANOUT of the library's INV_1 (extracted, on their own supply) plus a wire capacitance;
- energy per cycle with IN0 rising in every evaluation and falling with CLK (the cell's supply
  plus the energy the CLK and IN0 drivers deliver to its pins), and leakage with the dynamic node
  held (CLK high, inputs low) after a long evaluation; the hold also checks that OUT stays low;
- unity noise gain: equal pulses on every input at once during evaluation; the UNG is the input
  amplitude whose peak at OUT equals it, found by bisection inside the session (.control loop,
  `alter` of the pulse source), STEPS halvings of [0, VDD] after one run at VDD: a bisection is
  bounded by its count of transients, TRANSIENTS_PER_BISECTION. A pulse of amplitude VDD whose
  OUT peak stays below CENSOR_FRACTION x VDD means no amplitude reaches unity gain: the run is
  censored. Censored comes only from that parsed peak.

Every value is read from the session's `UVT` echo lines through spice.results (`expected`): a
line, key or number missing from the log is an error naming the log and the tag/key, never a
censored UNG, a zero leakage or a failing cell. The one measurement that may fail in a good run,
the delay of a cell that does not evaluate, says so in the deck: `let d = -1` before its `meas`
(DELAY_NOT_MEASURED, a number in the log).

The FO4 delay of the process (INV_1 driving four INV_1, mean of rise and fall) is measured per
corner by `fo4_delay`; the short noise pulse is that wide (the paper's 30 ps was one gate delay
in the paper's process), the long pulse is quasi-DC (a level the keeper must hold against).
"""
from dataclasses import dataclass, field
import math

from . import spice

EDGE_NS = 0.01            # noise pulse rise and fall (0-100 %)
NOISE_AT_NS = 0.5         # noise pulse start; CLK rises at CLK_AT_NS
CLK_AT_NS = 0.2
TAIL_NS = 0.5             # OUT is watched this long after the pulse ends
STEPS = 12                # bisection halvings of [0, VDD]: final bracket VDD / 4096
TRANSIENTS_PER_BISECTION = 1 + STEPS      # the run at VDD, then one per halving
PHASE_NS = 4.0            # precharge and evaluation in the delay and energy run
HOLD_NS = 20.0            # the evaluation with inputs low (leakage, node held)
SLEW_NS = 0.1             # IN0 20-80 % slew in the delay run
FANOUT = 4
CENSOR_FRACTION = 0.99   # OUT peak below this x VDD for a VDD pulse: censored
WIRE_FF = 2.0
DELAY_NOT_MEASURED = -1  # the delay run's `d` when OUT did not rise (the deck's `let d = -1`)
# the keys each echo line of a session carries (the deck echoes them, `expected` reads them)
DELAY_KEYS = ("d", "qs", "qc", "qi")
HOLD_KEYS = ("pk", "ql")
TOP_KEYS = ("pk",)              # the UNG run at VDD: its OUT peak
BISECTION_KEYS = ("lo", "hi")   # the final bracket of a bisection
FO4_KEYS = ("tf", "tr")
DIAG_KEYS = ("tin", "tdyn", "tout", "foot", "footmax", "stall")


@dataclass
class Robustness:
    cell: str
    corner: str
    vdd: float
    delay_ns: float = None          # None: OUT did not rise within the evaluation
    energy_pj: float = None         # per cycle, cell supply + CLK and IN0 drivers
    leakage_nw: float = None
    held: bool = None               # OUT stayed below 0.1 VDD for HOLD_NS with inputs low
    ung: dict = field(default_factory=dict)   # pulse width ns -> volts, or None (censored)
    bisection_transients: list = field(default_factory=list)   # transients run per bisection
    seconds_per_bisection: float = None     # ngspice CPU time of one bisection (information)
    session_seconds: float = None           # the whole session, model load included (information)

    @property
    def evaluates(self):
        return self.delay_ns is not None

    @property
    def failed(self):
        return not self.evaluates or not self.held


def _pwl(points):
    return "[ " + " ".join(f"{t:g}n {v}" for t, v in points) + " ]"


def load_lines(inv_netlist, inv_cell, out="OUT", fanout=FANOUT, wire_ff=WIRE_FF):
    """FANOUT INV_1 on their own supply VPWRL (not in the cell's energy) plus a wire."""
    lines = [f".include {inv_netlist}"]
    ports = spice.subckt_ports(inv_netlist, inv_cell)
    bind = {"A": out, "VGND": "VGND", "VNB": "VGND", "VPWR": "VPWRL", "VPB": "VPWRL"}
    for k in range(fanout):
        lines.append(f"Xload{k} " + " ".join(bind.get(p, f"load{k}_{p}") for p in ports) +
                     f" {inv_cell}")
    lines.append(f"Cwire {out} 0 {wire_ff:g}f")
    return lines


def fo4_delay(inv_netlist, inv_cell, corner, workdir):
    """Mean rise/fall delay (ns) of INV_1 driving four INV_1, the middle stage of a chain."""
    ports = spice.subckt_ports(inv_netlist, inv_cell)
    vdd = corner.vdd
    lines = [spice.header(corner, inv_netlist), f"Vl VPWRL 0 {vdd:g}",
             f"VA a0 0 PWL(0 0 1n 0 1.05n {vdd:g} 3n {vdd:g} 3.05n 0)"]
    for stage in range(3):
        for k in range(4 if stage else 1):
            bind = {"A": f"a{stage}", "Y": f"a{stage + 1}" if k == 0 else f"d{stage}_{k}",
                    "VNB": "VGND", "VPB": "VPWR"}
            lines.append(f"X{stage}_{k} " + " ".join(bind.get(p, p) for p in ports) + f" {inv_cell}")
    lines.append("Cend a3 0 4f")
    half = vdd / 2
    lines += [".control", "set num_threads=1", "tran 1p 5n",
              f"meas tran tf TRIG v(a1) VAL={half:g} RISE=1 TARG v(a2) VAL={half:g} FALL=1",
              f"meas tran tr TRIG v(a1) VAL={half:g} FALL=1 TARG v(a2) VAL={half:g} RISE=1",
              spice.echo("fo4", FO4_KEYS), ".endc", ".end", ""]
    name = f"fo4_{corner.name}"
    log = spice.run("\n".join(lines), workdir, name)
    vals = spice.results(log, spice.log_path(workdir, name), {"fo4": FO4_KEYS})["fo4"]
    return (vals["tf"] + vals["tr"]) / 2 * 1e9


def delay_energy_lines(vdd):
    """Two cycles with IN0 rising SLEW after CLK; delay from the first, energy from the second."""
    ramp = SLEW_NS / 0.6
    P, t_in = PHASE_NS, 0.2
    clk, in0 = [(0, 0)], [(0, 0)]
    for c in range(2):
        rise, fall = (2 * c + 1) * P, (2 * c + 2) * P
        clk += [(rise, 0), (rise + 0.05, vdd), (fall, vdd), (fall + 0.05, 0)]
        in0 += [(rise + t_in, 0), (rise + t_in + ramp, vdd), (fall, vdd), (fall + 0.05, 0)]
    half = vdd / 2
    c1, c2 = 3 * P, 4 * P     # second evaluation (energy: its evaluation and the next precharge)
    return [f"alter @vclk[pwl] = {_pwl(clk)}", f"alter @vin0[pwl] = {_pwl(in0)}",
            "alter @vnoise[pwl] = [ 0 0 1n 0 ]", f"tran 5p {5 * P:g}n",
            f"let d = {DELAY_NOT_MEASURED}",
            f"meas tran d TRIG v(IN0) VAL={half:g} RISE=1 TARG v(OUT) VAL={half:g} RISE=1",
            f"meas tran qs INTEG i(vvpwr) FROM={c1:g}n TO={c1 + 2 * P:g}n",
            f"meas tran qc INTEG i(vclk) FROM={c1:g}n TO={c2:g}n",
            f"meas tran qi INTEG i(vin0) FROM={c1:g}n TO={c2:g}n",
            spice.echo("delay", DELAY_KEYS), "destroy all"]


def hold_lines(vdd):
    """CLK high, inputs low for HOLD_NS: OUT's peak and the supply current at the end."""
    return [f"alter @vclk[pwl] = {_pwl([(0, 0), (CLK_AT_NS, 0), (CLK_AT_NS + 0.05, vdd)])}",
            "alter @vin0[pwl] = [ 0 0 1n 0 ]", f"tran 20p {HOLD_NS + 1:g}n",
            f"meas tran pk MAX v(OUT) FROM=1n TO={HOLD_NS + 1:g}n",
            f"meas tran ql AVG i(vvpwr) FROM={HOLD_NS - 4:g}n TO={HOLD_NS + 1:g}n",
            spice.echo("hold", HOLD_KEYS), "destroy all"]


def ung_lines(tag, width_ns, vdd, steps=STEPS):
    """Bisection of the unity-noise-gain amplitude inside the session, after a first run at VDD."""
    t0 = NOISE_AT_NS
    times = (t0, t0 + EDGE_NS, t0 + EDGE_NS + width_ns, t0 + 2 * EDGE_NS + width_ns)
    stop = times[-1] + TAIL_NS
    step = min(0.02, width_ns / 10)      # max step: a tenth of the pulse, at most 20 ps

    def pulse(amp):
        return (f"[ 0 0 {times[0]:g}n 0 {times[1]:g}n {amp} {times[2]:g}n {amp} "
                f"{times[3]:g}n 0 ]")
    run = [f"alter @vin0[pwl] = {pulse('$mid')}", f"alter @vnoise[pwl] = {pulse('$mid')}",
           f"tran {step:g}n {stop:g}n", f"meas tran pk MAX v(OUT) FROM={t0:g}n TO={stop:g}n"]
    return ([f"alter @vclk[pwl] = {_pwl([(0, 0), (CLK_AT_NS, 0), (CLK_AT_NS + 0.05, vdd)])}",
             f"set mid = {vdd:g}"] + run +
            [spice.echo(f"{tag}top", TOP_KEYS), "destroy all",
             "set lo = 0", f"set hi = {vdd:g}", f"repeat {steps}",
             "let m = ( $lo + $hi ) / 2", 'set mid = "$&m"'] + run +
            ["if pk > $mid", "set hi = $mid", "else", "set lo = $mid", "end",
             "destroy all", "end", f"echo UVT {tag} lo=$lo hi=$hi"])


# only what the measurements read is kept: storing every node of an extracted netlist at every
# time point costs more than the solve
SAVE = "save v(OUT) v(IN0) i(vvpwr) i(vclk) i(vin0)"


def deck(spec_name, inputs, netlist, ports, corner, load, widths):
    """The whole session: sources, DUT with IN0 on its own source and the other inputs on the
    noise source, the load, and the runs."""
    vdd = corner.vdd
    bind = {"CLK": "CLK", "IN0": "IN0", "OUT": "OUT", "VPB": "VPWR", "VNB": "VGND"}
    bind.update({i: "noise" for i in inputs if i != "IN0"})
    lines = [spice.header(corner, netlist), f"Vl VPWRL 0 {vdd:g}", "VCLK CLK 0 PWL(0 0 1n 0)",
             "VIN0 IN0 0 PWL(0 0 1n 0)", "VNOISE noise 0 PWL(0 0 1n 0)",
             "Xdut " + " ".join(bind.get(p, p) for p in ports) + f" {spec_name}"] + load
    body = delay_energy_lines(vdd) + hold_lines(vdd) + ["rusage time"]
    for k, w in enumerate(widths):
        body += ung_lines(f"ung{k}", w, vdd) + ["rusage time"]
    return "\n".join(lines + [".control", "set noaskquit", "set num_threads=1", SAVE] + body +
                     [".endc", ".end", ""])


def expected(widths):
    """{tag: keys} of the echo lines a robustness session prints (see `deck`)."""
    out = {"delay": DELAY_KEYS, "hold": HOLD_KEYS}
    for k in range(len(widths)):
        out[f"ung{k}top"] = TOP_KEYS
        out[f"ung{k}"] = BISECTION_KEYS
    return out


def session_name(corner_name):
    """The deck and log name of a robustness session in its work folder."""
    return f"robust_{corner_name}"


def measure(spec, netlist, corner, workdir, load, widths, name=None):
    """Robustness of one cell at one corner: a Robustness record."""
    import time
    name = name or spec.full_name
    ports = spice.subckt_ports(netlist, name)
    text = deck(name, spec.inputs, netlist, ports, corner, load, widths)
    tag = session_name(corner.name)
    start = time.monotonic()
    spice.run(text, workdir, tag, tolerate=("Error: measure  d ",))
    r = from_log(spec.name, corner, spice.log_path(workdir, tag), widths)
    r.session_seconds = time.monotonic() - start
    return r


def from_log(cell, corner, log_path, widths):
    """The Robustness record of a session log (see the module docstring): every expected value
    must be in the log (spice.results); the delay is None only for the deck's own marker
    (DELAY_NOT_MEASURED, or any delay not above 0: OUT did not rise after IN0), an UNG censored
    only when the run at VDD peaked below CENSOR_FRACTION x VDD."""
    log = spice.read_log(log_path)
    vals = spice.results(log, log_path, expected(widths))
    vdd = corner.vdd
    r = Robustness(cell, corner.name, vdd)
    d = vals["delay"]
    if d["d"] > 0:
        r.delay_ns = d["d"] * 1e9
        # supply energy over one cycle, plus what the CLK and IN0 drivers put into the pins
        r.energy_pj = (-d["qs"] - d["qc"] - d["qi"]) * vdd * 1e12
    h = vals["hold"]
    r.held = h["pk"] < 0.1 * vdd
    r.leakage_nw = abs(h["ql"]) * vdd * 1e9
    for k, w in enumerate(widths):
        res = vals[f"ung{k}"]
        if censored(vals[f"ung{k}top"]["pk"], vdd):
            r.ung[w] = None
        else:
            r.ung[w] = (res["lo"] + res["hi"]) / 2
    # the transients each bisection ran (between the session's `rusage time` marks), and, as
    # printed information only, its CPU seconds
    r.bisection_transients = spice.analyses_between_marks(log)[1:]
    marks = spice.cpu_marks(log)
    if len(marks) == len(widths) + 1 and widths:
        r.seconds_per_bisection = (marks[-1] - marks[0]) / len(widths)
    return r


def censored(top_peak, vdd):
    """True when OUT's peak for a noise pulse of amplitude VDD (a parsed number) stays below
    CENSOR_FRACTION x VDD: no amplitude reaches unity gain."""
    return top_peak < CENSOR_FRACTION * vdd


def diagnose_dfd(spec, corner, workdir, load):
    """Why a diode-footed cell is slow, on its hand-written schematic (named nodes; no junction
    or wire capacitance): the footer voltage when dyn is at VDD/2, dyn when OUT has risen to
    10 % (the stall), and the times dyn and OUT take. {name: value} in V and ns."""
    from pathlib import Path
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = spec.write_spice(workdir / f"{spec.full_name}.schematic.spice")
    ports = spice.subckt_ports(netlist, spec.full_name)
    vdd = corner.vdd
    half = vdd / 2
    bind = {"VPB": "VPWR", "VNB": "VGND"}
    bind.update({i: "0" for i in spec.inputs if i != "IN0"})
    lines = [spice.header(corner, netlist), f"Vl VPWRL 0 {vdd:g}",
             f"VCLK CLK 0 PWL(0 0 {PHASE_NS:g}n 0 {PHASE_NS + 0.05:g}n {vdd:g})",
             f"VIN0 IN0 0 PWL(0 0 {PHASE_NS + 0.2:g}n 0 {PHASE_NS + 0.2 + SLEW_NS / 0.6:g}n {vdd:g})",
             "Xdut " + " ".join(bind.get(p, p) for p in ports) + f" {spec.full_name}"] + load
    lines += [".control", "set num_threads=1", f"tran 2p {2 * PHASE_NS:g}n",
              f"meas tran tin WHEN v(IN0)={half:g} RISE=1",
              f"meas tran tdyn WHEN v(xdut.dyn)={half:g} FALL=1",
              f"meas tran tout WHEN v(OUT)={half:g} RISE=1",
              f"meas tran tout10 WHEN v(OUT)={0.1 * vdd:g} RISE=1",
              "meas tran foot FIND v(xdut.foot) AT=tdyn",
              "meas tran footmax MAX v(xdut.foot)",
              "meas tran stall FIND v(xdut.dyn) AT=tout10",
              spice.echo("diag", DIAG_KEYS), ".endc", ".end", ""]
    name = f"diag_{corner.name}"
    log = spice.run("\n".join(lines), workdir, name)
    v = spice.results(log, spice.log_path(workdir, name), {"diag": DIAG_KEYS})["diag"]
    return {"foot_at_dyn_half_v": v["foot"], "foot_max_v": v["footmax"], "dyn_stall_v": v["stall"],
            "in_to_dyn_ns": (v["tdyn"] - v["tin"]) * 1e9, "dyn_to_out_ns": (v["tout"] - v["tdyn"]) * 1e9}


def bisection_count_problems(counts, bisections):
    """[] when each of `bisections` bisections ran exactly TRANSIENTS_PER_BISECTION transients
    (`counts`: Robustness.bisection_transients); otherwise what differs."""
    if len(counts) != bisections:
        return [f"{len(counts)} bisections counted, {bisections} run"]
    return [f"bisection {k}: {n} transients, bound {TRANSIENTS_PER_BISECTION}"
            for k, n in enumerate(counts) if n != TRANSIENTS_PER_BISECTION]


NO_EVALUATION = "no evaluation"     # a committed row's delay_ns for a cell that does not evaluate
CENSORED = "censored"               # a committed row's UNG when no amplitude reaches unity gain


def _committed_number(row, key, word):
    """A committed CSV field: None for `word` (the row's marker for no value), else its number;
    anything else (empty, garbled) is not a committed result: ValueError."""
    text = row.get(key)
    if text == word:
        return None
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"committed {key} {text!r} is neither a number nor '{word}'")
    return value


def compare_to_row(r, row, delay_rel, ung_abs):
    """Differences between a fresh measurement and a committed CSV row (reports/robust/*.csv):
    [] when delay is within delay_rel (relative) and each UNG within ung_abs volts, censored
    matching censored, no evaluation matching no evaluation. A committed field that is neither
    a number nor its marker is a difference."""
    problems = []
    try:
        want_d = _committed_number(row, "delay_ns", NO_EVALUATION)
    except ValueError as e:
        problems.append(str(e))
    else:
        if want_d is None or r.delay_ns is None:
            if (want_d is None) != (r.delay_ns is None):
                problems.append(f"delay {r.delay_ns} against committed {row.get('delay_ns')}")
        elif abs(r.delay_ns - want_d) > delay_rel * want_d:
            problems.append(f"delay {r.delay_ns:.4f} ns against committed {want_d:.4f} ns")
    for key, width in (("ung_short_v", float(row["pulse_short_ns"])),
                       ("ung_long_v", float(row["pulse_long_ns"]))):
        got = r.ung.get(width, "missing")
        try:
            want = _committed_number(row, key, CENSORED)
        except ValueError as e:
            problems.append(str(e))
            continue
        if want is None or got is None:
            if not (want is None and got is None):
                problems.append(f"{key} {got} against committed {row.get(key)}")
        elif got == "missing" or abs(got - want) > ung_abs:
            problems.append(f"{key} {got} against committed {row.get(key)}")
    return problems
