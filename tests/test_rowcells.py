"""Row cells of the dense library (uvt238) on their extracted netlists, at tt and ss
(uvt/characterize/rowcells.py): a tie holds its output within 50 mV of its rail under a 10 uA
load; a decap's AC capacitance agrees with an independent charge measurement written here; a row
cell draws no static current between its rails (none at all without devices). Each judge is shown
refusing a value just past its limit on each side, and a damaged netlist copy."""
import re

import pytest

from conftest import DENSE
from uvt.characterize import spice
from uvt.characterize.rowcells import (TIE_LIMIT_V, TIE_LOAD_UA, RowData, characterize,
                                       decap_ff_per_um, tie_problems)
from uvt.tech import load_corners

CORNERS = load_corners()                # tt and ss: the library's view corners
ROW = sorted(n for n, s in DENSE.items() if s.role in ("tap", "tie", "fill", "decap"))
TIES = sorted(n for n in ROW if DENSE[n].role == "tie")
DECAPS = sorted(n for n in ROW if DENSE[n].role == "decap")
JUST_PAST_V = 0.0001                    # 0.1 mV either side of the tie limit
WEAK_L_FACTOR = 6                       # damaged tie: output device's L x 6 (tt: tielo's LO
                                        # 64 mV, tiehi's HI 344 mV off; from x 10 tiehi's pfet
                                        # cannot source 10 uA and HI leaves the rails)

# decap C: AC value against the charge a slow VPWR step draws, Q / dV
CAP_AGREE = 0.10                        # relative
JUST_PAST_REL = 0.001
STEP_V = 0.010                          # VPWR from VDD - 5 mV to VDD + 5 mV: small-signal
RAMP_NS = 1.0                           # slow against the cell's ~10 ps internal RC
SETTLE_NS = 1.0                         # then held: the charge is all in by the end
TSTEP_PS = 1.0

# leakage: ngspice resolves currents to its ABSTOL (1 pA, default), less than one minimum off
# nfet between the rails draws (0.42/0.15: 1.8 pA at tt, 2.7 pA at ss). A tie or decap has no
# channel between its rails (the models have no gate tunnelling and its junctions sit at zero
# bias), so its supply current must stay under that; a cell without devices draws exactly 0.
NO_PATH_A = 1e-12
OFF_NFET = ("Xoff VPWR VGND VGND {body} sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
            "ad=0.126 as=0.126 pd=1.44 ps=1.44")


def once_per_cell_and_corner(root, extracted, measure):
    """measure(spec, netlist, corner, workdir) of a dense cell at a corner, cached."""
    cache = {}

    def get(name, corner):
        if (name, corner) not in cache:
            cache[name, corner] = measure(DENSE[name], extracted(name), CORNERS[corner],
                                          root / f"{name}_{corner}")
        return cache[name, corner]
    return get


@pytest.fixture(scope="session")
def rowdata(tmp_path_factory, extracted):
    """characterize() of a row cell at a corner, once per session and worker."""
    return once_per_cell_and_corner(tmp_path_factory.mktemp("rowcells"), extracted, characterize)


def test_lists_are_not_empty():
    assert TIES == ["uvt238__tiehi", "uvt238__tielo"]
    assert DECAPS == ["uvt238__decap_3", "uvt238__decap_4"]
    assert {DENSE[n].role for n in ROW} == {"tap", "tie", "fill", "decap"}


# ---------------------------------------------------------------- tie level
@pytest.mark.check("tie level {corner}")
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", TIES)
def test_tie_holds_its_rail(name, corner, rowdata):
    data = rowdata(name, corner)
    assert set(data.tie) == set(DENSE[name].tie_value)
    assert tie_problems(DENSE[name], data) == []


def _tie_data(spec, vdd, off):
    """Synthetic RowData: every output of `spec` `off` volts from its rail, toward the other."""
    tie = {o: ((vdd - off) if v else off, vdd if v else 0.0) for o, v in spec.tie_value.items()}
    return RowData(leakage=0.0, tie=tie, unloaded={o: r for o, (_, r) in tie.items()})


@pytest.mark.damage("{name}: output 0.1 mV inside / outside the 50 mV window",
                    caught_by="tie level check")
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", TIES)
def test_tie_judge_just_past_the_limit(name, corner):
    spec, vdd = DENSE[name], CORNERS[corner].vdd
    assert tie_problems(spec, _tie_data(spec, vdd, TIE_LIMIT_V - JUST_PAST_V)) == []
    problems = tie_problems(spec, _tie_data(spec, vdd, TIE_LIMIT_V + JUST_PAST_V))
    assert len(problems) == len(spec.tie_value), problems
    out = next(iter(spec.tie_value))
    assert name in problems[0] and f" {out} = " in problems[0] and "limit 50 mV" in problems[0]
    assert f"{TIE_LOAD_UA:g} uA" in problems[0]
    # an output that was not measured is a problem, not a pass
    assert tie_problems(spec, RowData(leakage=0.0))


def weaken_output(text, out, factor):
    """The netlist with L x factor on every device (finger) whose drain or source is the output
    net (extracted names: 'HI.t0' is net HI)."""
    hits = []

    def edit(m):
        tok = m.group(0).split()
        if out not in (tok[1].split(".")[0], tok[3].split(".")[0]):
            return m.group(0)
        hits.append(tok[0])
        return re.sub(r"\bl=([0-9.]+)", lambda n: f"l={float(n.group(1)) * factor:g}", m.group(0))
    damaged = re.sub(r"^X\S* .*sky130_fd_pr__\S+.*$", edit, text, flags=re.M)
    assert hits, f"no device on {out}"
    return damaged


@pytest.mark.damage("{name}: output device L x 6 (extracted netlist)", caught_by="tie level check")
@pytest.mark.parametrize("name", TIES)
def test_weak_tie_is_caught(name, extracted, rowdata, tmp_path):
    spec = DENSE[name]
    out = next(iter(spec.tie_value))
    damaged = tmp_path / f"{name}.weak.spice"
    damaged.write_text(weaken_output(extracted(name).read_text(), out, WEAK_L_FACTOR))
    data = characterize(spec, damaged, CORNERS["tt"], tmp_path / "run")
    problems = tie_problems(spec, data)
    assert problems and out in problems[0], problems
    good = rowdata(name, "tt")
    level, rail = data.tie[out]
    assert 0.0 <= level <= CORNERS["tt"].vdd                  # weaker, still a real level
    assert abs(level - rail) > abs(good.tie[out][0] - rail)


# ---------------------------------------------------------------- decap capacitance
def charge_cap_ff(spec, netlist, corner, workdir):
    """Independent of rowcells.py: its own deck, VPWR ramped slowly from VDD - STEP_V/2 to
    VDD + STEP_V/2 and held; C = Q / dV from the charge drawn from VPWR (fF)."""
    rails = {"VPB": "VPWR", "VNB": "VGND"}
    ports = spice.subckt_ports(netlist, spec.full_name)
    lo, hi = corner.vdd - STEP_V / 2, corner.vdd + STEP_V / 2
    stop = RAMP_NS + SETTLE_NS
    deck = "\n".join([
        f"* decap charge bench {spec.full_name} {corner.name}",
        f".lib {spice.MODELS} {corner.lib}",
        f".include {netlist}",
        f".temp {corner.temp:g}",
        ".option scale=1.0u",
        f"Vsup VPWR 0 PWL(0 {lo:g} {RAMP_NS:g}n {hi:g})",
        "Vgnd VGND 0 0",
        f"Xcell {' '.join(rails.get(p, p) for p in ports)} {spec.full_name}",
        ".control", "set noaskquit", "set num_threads=1",
        f"tran {TSTEP_PS:g}p {stop:g}n",
        f"meas tran q INTEG i(vsup) FROM=0 TO={stop:g}n",
        "echo CHARGE q=$&q", ".endc", ".end", ""])
    log = spice.run(deck, workdir, f"charge_{corner.name}")
    m = re.search(r"^CHARGE q=(\S+)$", log, re.M)
    assert m, f"no charge in {workdir}/charge_{corner.name}.log"
    return -float(m.group(1)) / STEP_V * 1e15      # i(vsup) < 0 while VPWR charges the cell


def cap_problems(ac_ff, ref_ff):
    """The AC capacitance must be positive and within CAP_AGREE of the charge measurement."""
    if not (ac_ff > 0 and ref_ff > 0):
        return [f"capacitance not positive: AC {ac_ff:g} fF, charge {ref_ff:g} fF"]
    if not abs(ac_ff - ref_ff) <= CAP_AGREE * ref_ff:
        return [f"AC {ac_ff:.4g} fF differs from charge {ref_ff:.4g} fF by "
                f"{(ac_ff / ref_ff - 1) * 100:+.1f} % (limit {CAP_AGREE * 100:g} %)"]
    return []


@pytest.fixture(scope="session")
def charge_cap(tmp_path_factory, extracted):
    """charge_cap_ff() of a decap at a corner, once per session and worker."""
    return once_per_cell_and_corner(tmp_path_factory.mktemp("charge"), extracted, charge_cap_ff)


@pytest.mark.check("decap C {corner}")
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", DECAPS)
def test_decap_capacitance(name, corner, rowdata, charge_cap, generated):
    data = rowdata(name, corner)
    assert cap_problems(data.cap_ff, charge_cap(name, corner)) == []
    spec, cell, _ = generated(name)
    assert cell.sites == spec.sites                 # the decap fills its fixed width
    assert decap_ff_per_um(data, cell.width) == pytest.approx(data.cap_ff / cell.width)


@pytest.mark.damage("decap C 10.1 % {side} the charge measurement, or not positive",
                    caught_by="decap C check")
@pytest.mark.parametrize("side, sign", [("above", +1), ("below", -1)])
def test_cap_judge_just_past_the_limit(side, sign):
    ref = 5.0
    assert cap_problems(ref * (1 + sign * (CAP_AGREE - JUST_PAST_REL)), ref) == []
    assert cap_problems(ref * (1 + sign * (CAP_AGREE + JUST_PAST_REL)), ref)
    assert cap_problems(0.0, ref) and cap_problems(-ref, -ref)


@pytest.mark.damage("{name}: nfet removed (extracted netlist), or its AC value doubled",
                    caught_by="decap C check")
@pytest.mark.parametrize("name", ["uvt238__decap_4"])
def test_damaged_decap_is_caught(name, extracted, rowdata, charge_cap, tmp_path):
    text = extracted(name).read_text()
    damaged = re.sub(r"^X\S* .*sky130_fd_pr__nfet_01v8.*\n", "", text, flags=re.M)
    assert damaged.count("\n") == text.count("\n") - 1
    path = tmp_path / f"{name}.nodevice.spice"
    path.write_text(damaged)
    data = characterize(DENSE[name], path, CORNERS["tt"], tmp_path / "run")
    ref = charge_cap(name, "tt")
    assert cap_problems(data.cap_ff, ref)
    assert cap_problems(2 * rowdata(name, "tt").cap_ff, ref)


# ---------------------------------------------------------------- leakage
def leakage_problems(spec, data, vdd):
    """A cell without devices draws exactly 0; one with devices (tie, decap) draws under
    NO_PATH_A from VPWR (no channel between its rails)."""
    if not spec.schematic.devices:
        ok, limit = data.leakage == 0.0, "exactly 0 (no devices)"
    else:
        bound = vdd * NO_PATH_A * 1e9
        ok, limit = abs(data.leakage) <= bound, f"|leakage| <= {bound:g} nW"
    return [] if ok else [f"{spec.full_name}: leakage {data.leakage:g} nW, limit {limit}"]


@pytest.mark.check("row leakage {corner}")
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", ROW)
def test_row_cell_leakage(name, corner, rowdata):
    assert leakage_problems(DENSE[name], rowdata(name, corner), CORNERS[corner].vdd) == []


@pytest.mark.damage("leakage just past its limit on each side", caught_by="row leakage check")
def test_leakage_judge_just_past_the_limit():
    vdd = CORNERS["tt"].vdd
    bound = vdd * NO_PATH_A * 1e9
    fill, tie = DENSE["uvt238__fill_1"], DENSE["uvt238__tiehi"]
    assert leakage_problems(fill, RowData(leakage=0.0), vdd) == []
    for sign in (+1, -1):
        assert leakage_problems(fill, RowData(leakage=sign * 1e-12), vdd)
        assert leakage_problems(tie, RowData(leakage=sign * bound * (1 - JUST_PAST_REL)), vdd) == []
        assert leakage_problems(tie, RowData(leakage=sign * bound * (1 + JUST_PAST_REL)), vdd)


@pytest.mark.damage("{name}: one minimum off nfet added between the rails (extracted netlist)",
                    caught_by="row leakage check")
@pytest.mark.parametrize("name", ["uvt238__fill_1", "uvt238__decap_3"])
def test_leaky_row_cell_is_caught(name, extracted, tmp_path):
    spec = DENSE[name]
    text = extracted(name).read_text()
    body = "VNB" if "VNB" in spice.subckt_ports(extracted(name), spec.full_name) else "VGND"
    damaged = text.replace("\n.ends", "\n" + OFF_NFET.format(body=body) + "\n.ends", 1)
    assert damaged != text
    path = tmp_path / f"{name}.leaky.spice"
    path.write_text(damaged)
    data = characterize(spec, path, CORNERS["tt"], tmp_path / "run")
    assert data.leakage > 0                 # drawn from VPWR: the bench's sign
    assert leakage_problems(spec, data, CORNERS["tt"].vdd)
