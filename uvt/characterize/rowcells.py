"""Row cells (tap, tie, fill, decap) on their extracted netlists: the figures a Liberty and a
designer need from a cell without timing arcs. A row cell has no arcs for nldm.py to measure, but
its leakage goes into the Liberty (cell_leakage_power), a tie must hold its output at its rail
while it feeds the gates it ties off, and a decap is worth exactly its capacitance between the
rails. Each call runs ONE ngspice session per cell and corner:

1. operating point, no load: leakage = VDD x the current drawn from VPWR, and each tie output's
   unloaded level;
2. tie cells: every output loaded with TIE_LOAD_UA (pulled out of a high output, pushed into a
   low one), operating point again: the loaded level;
3. decap cells: AC small-signal on VPWR at AC_FREQ_HZ around VPWR = VDD:
   C = Im(I) / (2 pi f V), I the current drawn from VPWR.

A cell without devices (tap, fill) still gets its bench: its netlist holds only rails and
capacitors, so its supply current is 0 and its leakage 0.

Every figure is read from the session's `UVT` echo lines through spice.results (`expected`): a
step or level missing from the log, or a value that is not a number, is an error naming the log
and the step/key.
"""
from dataclasses import dataclass, field

from . import spice
from ..cells import ROLES

ROW_ROLES = tuple(r for r in ROLES if r != "logic")
TIE_LOAD_UA = 10.0          # DC load on each tie output (uA): sourced from HI, sunk into LO
TIE_LIMIT_V = 0.050         # a loaded tie output stays within this of its rail (V)
# The decap's AC frequency. Im(Y) of a series R-C is wC / (1 + (wRC)^2): the cell's largest
# internal time constant (channel and contact resistance of the long gate, a few kOhm, times a
# few fF) is some 10 ps, so at 1 MHz (wRC ~ 1e-4) the error is ~1e-8; the current (~1e-8 A per
# fF and volt) is still far above the solver's ABSTOL (1 pA).
AC_FREQ_HZ = 1.0e6
# ngspice resolves a current to its ABSTOL (1 pA by default): a supply current below it is the
# solver's noise (seen: +-1e-5 nW on tie and decap cells, whose rails no channel joins), reported
# as 0 rather than as a negative leakage in the Liberty
ABSTOL_A = 1e-12
# how the figures were measured, for the report that shows them
METHOD = (f"Extracted netlists (C and R), one ngspice session per cell and corner. Leakage: VDD x the "
          f"supply current at the operating point (below {ABSTOL_A * 1e12:g} pA, the solver's "
          f"resolution, shown as 0). Tie: the output's level with no load and with "
          f"{TIE_LOAD_UA:g} uA pulled out of HI or pushed into LO. Decap: C between the rails "
          f"from an AC analysis at {AC_FREQ_HZ / 1e6:g} MHz around VPWR = VDD; fF/um is per um of "
          f"cell width.")


@dataclass
class RowData:
    leakage: float                                  # nW: VDD x supply current at the DC op
    tie: dict = field(default_factory=dict)         # tie output -> (loaded V, rail V)
    cap_ff: float = None                            # decap: C between VPWR and VGND (fF)
    unloaded: dict = field(default_factory=dict)    # tie output -> V with no load
    corner: str = ""                                # corner name, for messages


def _load_source(out, value):
    """A current source that loads a tie output: out of a high output, into a low one."""
    return f"Iload_{out} {out} 0 DC 0" if value else f"Iload_{out} 0 {out} DC 0"


def expected(spec):
    """{tag: keys} of the echo lines `bench` prints for `spec`."""
    levels = [f"v_{o}" for o in spec.tie_value]
    out = {"op": ["ileak"] + levels}
    if spec.tie_value:
        out["loaded"] = levels
    if spec.role == "decap":
        out["ac"] = ["cap"]
    return out


def bench(spec, netlist, corner, ports):
    """The deck of one cell and corner (see the module docstring for its steps)."""
    ties = spec.tie_value
    lines = [spice.header(corner, netlist), spice.instance("dut", ports, spec.full_name)]
    lines += [_load_source(o, v) for o, v in ties.items()]
    levels = " ".join(f"v_{o}=$&v_{o}" for o in ties)
    body = ["op", "let ileak = -i(vvpwr)"]
    body += [f"let v_{o} = v({o})" for o in ties]
    body += [f"echo UVT op ileak=$&ileak {levels}".rstrip()]
    if ties:
        body += [f"alter iload_{o.lower()} dc = {TIE_LOAD_UA:g}u" for o in ties]
        body += ["op"] + [f"let v_{o} = v({o})" for o in ties]
        body += [f"echo UVT loaded {levels}"]
    if spec.role == "decap":
        body += ["alter @vvpwr[acmag] = 1",
                 f"ac lin 1 {AC_FREQ_HZ:g} {AC_FREQ_HZ:g}",
                 f"let cap = -imag(i(vvpwr)) / (2 * pi * {AC_FREQ_HZ:g})",
                 "echo UVT ac cap=$&cap"]
    lines += [".control", "set noaskquit", "set num_threads=1"] + body + [".endc", ".end", ""]
    return "\n".join(lines)


def characterize(spec, netlist, corner, workdir):
    """RowData of a row cell (role tap, tie, fill or decap) at one corner: one ngspice session
    in workdir, deck and log kept there as rowcell_<corner>.{spice,log}."""
    if spec.role not in ROW_ROLES:
        raise ValueError(f"{spec.full_name}: role '{spec.role}' is not a row cell "
                         f"({', '.join(ROW_ROLES)}); logic cells go through nldm.py")
    ports = spice.subckt_ports(netlist, spec.full_name)
    name = f"rowcell_{corner.name}"
    log = spice.run(bench(spec, netlist, corner, ports), workdir, name)
    values = spice.results(log, spice.log_path(workdir, name), expected(spec))
    op = values["op"]
    leakage = op["ileak"] * corner.vdd * 1e9 + 0.0          # + 0.0: no "-0" without devices
    if abs(op["ileak"]) < ABSTOL_A:
        leakage = 0.0
    data = RowData(leakage=leakage, corner=corner.name)
    for o, v in spec.tie_value.items():
        data.unloaded[o] = op[f"v_{o}"]
        data.tie[o] = (values["loaded"][f"v_{o}"], corner.vdd if v else 0.0)
    if spec.role == "decap":
        data.cap_ff = values["ac"]["cap"] * 1e15
    return data


def tie_problems(spec, data):
    """One message per tie output whose loaded level is more than TIE_LIMIT_V from its rail
    (a high output below rail - limit, a low one above rail + limit), or was not measured;
    [] when all hold (and for a cell that is not a tie)."""
    problems = []
    where = f" at {data.corner}" if data.corner else ""
    for o, v in spec.tie_value.items():
        if o not in data.tie:
            problems.append(f"{spec.full_name}{where}: tie output {o} was not measured")
            continue
        level, rail = data.tie[o]
        off = rail - level if v else level - rail
        if not off <= TIE_LIMIT_V:
            bound = f">= {rail - TIE_LIMIT_V:.4f}" if v else f"<= {rail + TIE_LIMIT_V:.4f}"
            problems.append(f"{spec.full_name}{where}: {o} = {level:.4f} V with {TIE_LOAD_UA:g} uA "
                            f"load, {off * 1e3:.1f} mV from its rail {rail:g} V (limit "
                            f"{TIE_LIMIT_V * 1e3:g} mV: {o} {bound} V)")
    return problems


def decap_ff_per_um(data, width_um):
    """Decap capacitance per um of cell width (fF/um)."""
    if data.cap_ff is None:
        raise ValueError("no decap capacitance in this RowData (not a decap cell)")
    if not width_um > 0:
        raise ValueError(f"cell width {width_um} um must be positive")
    return data.cap_ff / width_um
