"""Characterization of a domino cell (one ngspice session per cell and corner) for Liberty:

- clock arcs: CLK rising -> OUT rising (evaluate, IN0 rising together with CLK) and CLK falling
  -> OUT falling (precharge, IN0 falling together with CLK), tables over CLK slew x OUT load;
- evaluate arc: IN0 rising -> OUT rising with CLK high, tables over IN0 slew x OUT load;
- setup of each input to CLK rising (fall constraint): an input that was high must fall this
  long before CLK rises for the gate to be precharged: measured as IN0 falling -> OUT falling with
  CLK low (the time the precharge needs once the input lets go), at each input slew;
- pin capacitances (CLK and IN0, from the source charge) and leakage with the node held.
"""
from dataclasses import dataclass, field
import re

from . import spice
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
    tables: dict = field(default_factory=dict)   # name -> rows [slew][load]
    setup: list = field(default_factory=list)    # per slew (ns)
    pin_cap: dict = field(default_factory=dict)  # pin -> pF
    leakage: float = 0.0                         # nW, evaluate with all inputs low


def _pwl(points):
    return "[ " + " ".join(f"{t:g}n {v:g}" for t, v in points) + " ]"


def _point(tag, spec, vdd, slew, load):
    """One transient: precharge, evaluate with IN0 rising with CLK, precharge again (IN0 falls
    with CLK), then an evaluate in which IN0 rises alone, then a precharge where IN0 falls late."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    P = PHASE_NS
    t1, t2, t3, t4 = P, 2 * P, 3 * P, 6 * P     # the evaluation with IN0 alone is long (DFD at ss)
    clk = [(0, 0), (t1, 0), (t1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0), (t3, 0),
           (t3 + OTHER_NS, vdd), (t4, vdd), (t4 + OTHER_NS, 0)]
    t_in = t3 + 1.0                      # IN0 alone during the second evaluation
    t_late = t4 + 1.0                    # IN0 held high into precharge, then falls
    in0 = [(0, 0), (t1, 0), (t1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0), (t_in, 0),
           (t_in + ramp, vdd), (t_late, vdd), (t_late + ramp, 0)]
    stop = t4 + P
    half, lo, hi = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines = [f"alter @vclk[pwl] = {_pwl(clk)}", f"alter @vin0[pwl] = {_pwl(in0)}",
             f"alter cout = {load:g}p", f"tran {min(ramp / 20, 0.005):g}n {stop:g}n",
             f"meas tran cr TRIG v(CLK) VAL={half:g} RISE=1 TARG v(OUT) VAL={half:g} RISE=1",
             f"meas tran cf TRIG v(CLK) VAL={half:g} FALL=1 TARG v(OUT) VAL={half:g} FALL=1",
             f"meas tran tr TRIG v(OUT) VAL={lo:g} RISE=1 TARG v(OUT) VAL={hi:g} RISE=1",
             f"meas tran tf TRIG v(OUT) VAL={hi:g} FALL=1 TARG v(OUT) VAL={lo:g} FALL=1",
             f"meas tran ir TRIG v(IN0) VAL={half:g} RISE=2 TARG v(OUT) VAL={half:g} RISE=2",
             f"meas tran itr TRIG v(OUT) VAL={lo:g} RISE=2 TARG v(OUT) VAL={hi:g} RISE=2",
             f"meas tran su TRIG v(IN0) VAL={half:g} FALL=2 TARG v(OUT) VAL={half:g} FALL=2",
             f"meas tran qr INTEG i(vvpwr) FROM={t1:g}n TO={t2:g}n",
             f"meas tran qf INTEG i(vvpwr) FROM={t2:g}n TO={t3:g}n",
             f"meas tran qc INTEG i(vclk) FROM={t1:g}n TO={t2:g}n",
             f"meas tran qi INTEG i(vin0) FROM={t_in:g}n TO={t_late:g}n",
             f"echo UVT {tag} cr=$&cr cf=$&cf tr=$&tr tf=$&tf ir=$&ir itr=$&itr su=$&su "
             "qr=$&qr qf=$&qf qc=$&qc qi=$&qi"]
    return lines


def characterize(spec, netlist, corner, workdir, slews=SLEWS_NS, load_index=DOMINO_LOADS_PF):
    ports = spice.subckt_ports(netlist, spec.full_name)
    vdd = corner.vdd
    lines = [spice.header(corner, netlist), "VCLK CLK 0 PWL(0 0 1n 0)"]
    for i in spec.inputs:
        lines.append(f"V{i} {i} 0 PWL(0 0 1n 0)")
    lines.append(spice.instance("dut", ports, spec.full_name))
    lines.append("COUT OUT 0 1f")
    body = []
    for a, s in enumerate(slews):
        for b, c in enumerate(load_index):
            body += _point(f"s{a}l{b}", spec, vdd, s, c)
    # leakage: a long evaluation with all inputs low (the dynamic node held by the keeper)
    body += [f"alter @vclk[pwl] = {_pwl([(0, 0), (1, 0), (1.02, vdd)])}",
             f"alter @vin0[pwl] = {_pwl([(0, 0), (1, 0)])}", "tran 0.01n 6n",
             "meas tran ql INTEG i(vvpwr) FROM=4n TO=6n", "echo UVT leak ql=$&ql"]
    lines += [".control", "set noaskquit", "set num_threads=1"] + body + [".endc", ".end", ""]
    log = spice.run("\n".join(lines), workdir, f"domino_nldm_{corner.name}")
    vals = {}
    for m in re.finditer(r"^UVT (\S+) (.*)$", log, re.M):
        try:
            vals[m.group(1)] = {k: float(v) for k, v in (kv.split("=", 1) for kv in m.group(2).split())}
        except ValueError:
            raise RuntimeError(f"{spec.name} {corner.name}: point {m.group(1)} did not complete, "
                               f"see {workdir}/domino_nldm_{corner.name}.log") from None
    data = DominoData(spec.name, corner.name, tuple(slews), tuple(load_index))
    names = {"clk_rise": "cr", "clk_fall": "cf", "clk_rise_tr": "tr", "clk_fall_tr": "tf",
             "in_rise": "ir", "in_rise_tr": "itr"}
    for name, key in names.items():
        data.tables[name] = [[vals[f"s{a}l{b}"][key] * 1e9 for b in range(len(load_index))]
                             for a in range(len(slews))]
    e = lambda q, c: -q * vdd * 1e12 - c * vdd * vdd  # noqa: E731  (pJ, load energy removed)
    data.tables["clk_rise_energy"] = [[e(vals[f"s{a}l{b}"]["qr"], c) for b, c in enumerate(load_index)]
                                      for a in range(len(slews))]
    data.tables["clk_fall_energy"] = [[-vals[f"s{a}l{b}"]["qf"] * vdd * 1e12 for b in range(len(load_index))]
                                      for a in range(len(slews))]
    data.setup = [max(vals[f"s{a}l0"]["su"] * 1e9, 0.0) for a in range(len(slews))]
    cap_at = "s1l0" if len(slews) > 1 else "s0l0"
    data.pin_cap[spec.clock] = abs(vals[cap_at]["qc"]) * 1e12 / vdd
    cap_in = abs(vals[cap_at]["qi"]) * 1e12 / vdd
    for i in spec.inputs:
        data.pin_cap[i] = cap_in      # all evaluation inputs are drawn alike
    data.leakage = abs(vals["leak"]["ql"]) / 2e-9 * vdd * 1e9
    return data
