"""A bench that cannot run or read its input fails (issue 34): real ngspice output of INV_1 at tt
(one model check and one NLDM point, run once for the module) is copied, then removed, cut short
before the section the verdict reads, or has one value garbled; each must fail with a message
naming what is wrong. Tiny decks of our own show that a non-zero ngspice exit fails and that a
failed `meas` is a result only through the bench's explicit marker."""
import re
from types import SimpleNamespace

import pytest

import garble
from uvt.characterize import logic, nldm, spice
from uvt.characterize.arcs import arcs
from uvt.tech import corner
from uvt.verify import ToolError

CELL = "inv_1"
SLEW_NS, LOAD_PF = 0.1, 0.005       # the NLDM point: any point of the table's range
LOG_READER = "ngspice log reader (spice.results)"
WRDATA_READER = "wrdata reader and sample span (logic model check)"


@pytest.fixture(scope="module")
def inv_run(tmp_path_factory, generated, extracted):
    """The model check and one NLDM point of INV_1 at tt on its extracted netlist, once."""
    spec = generated(CELL)[0]
    netlist = extracted(CELL)
    c = corner("tt")
    work = tmp_path_factory.mktemp("inv_run")
    result = logic.check(spec, netlist, c, work / "logic")
    arc = arcs(spec)[0]
    point = nldm.simulate_point(spec, netlist, c, arc, SLEW_NS, LOAD_PF, work / "point")
    vecs = logic.vectors(spec.inputs)
    return SimpleNamespace(spec=spec, corner=c, result=result, arc=arc, point=point, vecs=vecs,
                           samples=logic.sample_times(len(vecs)),
                           wrdata=work / "logic" / logic.DATA,
                           log=spice.log_path(work / "point", f"point_{c.name}"))


def _log_copy(run, tmp_path):
    return garble.copy(run.log, tmp_path / run.log.name)


def _wrdata_copy(run, tmp_path):
    return garble.copy(run.wrdata, tmp_path / run.wrdata.name)


def _field(path, key):
    """'key=value' as the point's UVT line prints it."""
    line = re.search(rf"^UVT {nldm.POINT_TAG} .*$", path.read_text(), re.M).group(0)
    return re.search(rf"\b{key}=\S*", line).group(0)


def _row_at(path, t_ns):
    """(line number, text) of the first data row at or after time t_ns."""
    lines = path.read_text().split("\n")
    for k, line in enumerate(lines[1:], 2):
        if float(line.split()[0]) >= t_ns * 1e-9:
            return k, line
    raise AssertionError(f"{path}: no row at {t_ns} ns")


# ---------------------------------------------------------------- the good run, as written
def test_reports_as_written_are_read(inv_run, tmp_path):
    assert inv_run.result.passed, inv_run.result.mismatches
    assert nldm.point_from_log(_log_copy(inv_run, tmp_path), inv_run.arc, LOAD_PF,
                               inv_run.corner.vdd) == inv_run.point
    again = logic.judge(inv_run.spec, inv_run.corner, _wrdata_copy(inv_run, tmp_path),
                        inv_run.vecs, inv_run.samples)
    assert again.passed and again.samples == inv_run.result.samples


# ---------------------------------------------------------------- ngspice log
def _log_removed(path):
    garble.remove(path)
    return "is missing"


def _log_cut(path):
    garble.truncate_before(path, f"UVT {nldm.POINT_TAG} ")
    return f"no line 'UVT {nldm.POINT_TAG}'"


def _log_value_garbled(path):
    garble.replace_once(path, _field(path, "d1"), "d1=garbled")
    return f"UVT {nldm.POINT_TAG} d1: 'garbled' is not a number"


def _log_value_empty(path):
    garble.replace_once(path, _field(path, "tr"), "tr=")      # what a failed `meas` echoes
    return f"UVT {nldm.POINT_TAG} tr: '' is not a number"


def _log_key_dropped(path):
    garble.replace_once(path, " " + _field(path, "c2"), "")
    return f"UVT {nldm.POINT_TAG}: no value for 'c2'"


@pytest.mark.damage("ngspice log: {how}", caught_by=LOG_READER)
@pytest.mark.parametrize("how, hurt", [
    pytest.param("removed", _log_removed, id="removed"),
    pytest.param("cut before its UVT line", _log_cut, id="cut before its UVT line"),
    pytest.param("one value garbled", _log_value_garbled, id="one value garbled"),
    pytest.param("one value empty", _log_value_empty, id="one value empty"),
    pytest.param("one key dropped", _log_key_dropped, id="one key dropped"),
])
def test_damaged_log_fails_naming_it(how, hurt, inv_run, tmp_path):
    path = _log_copy(inv_run, tmp_path)
    what = hurt(path)
    with pytest.raises(ToolError) as e:
        nldm.point_from_log(path, inv_run.arc, LOAD_PF, inv_run.corner.vdd)
    assert str(path) in str(e.value) and what in str(e.value), str(e.value)
    assert str(e.value).startswith("ngspice: ")


# ---------------------------------------------------------------- wrdata
def _wr_removed(path, run):
    garble.remove(path)
    return f"wrdata {path} is missing"


def _wr_cut_before_last_sample(path, run):
    garble.truncate_before(path, _row_at(path, run.samples[-1] - 0.5)[1])
    return f"sample at {run.samples[-1]:g} ns is outside the simulated span"


def _wr_cut_before_header(path, run):
    garble.truncate_before(path, path.read_text().split("\n")[0])
    return "no header of column names on line 1"


def _wr_value_garbled(path, run):
    k, line = _row_at(path, run.samples[-1])
    garble.replace_once(path, line, line.rsplit(None, 1)[0] + "  garbled")
    return f"line {k} column v(Y): 'garbled' is not a number"


def _wr_row_short(path, run):
    k, line = _row_at(path, run.samples[0])
    garble.replace_once(path, line, line.rsplit(None, 1)[0])
    return f"line {k} has 1 fields, the header 2"


def _wr_column_renamed(path, run):
    garble.replace_once(path, "v(Y)", "v(Q)")
    return "no column v(Y)"


@pytest.mark.damage("ngspice wrdata: {how}", caught_by=WRDATA_READER)
@pytest.mark.parametrize("how, hurt", [
    pytest.param("removed", _wr_removed, id="removed"),
    pytest.param("cut before the last sample", _wr_cut_before_last_sample,
                 id="cut before the last sample"),
    pytest.param("cut before its header", _wr_cut_before_header, id="cut before its header"),
    pytest.param("one value garbled", _wr_value_garbled, id="one value garbled"),
    pytest.param("a row one field short", _wr_row_short, id="a row one field short"),
    pytest.param("output column renamed", _wr_column_renamed, id="output column renamed"),
])
def test_damaged_wrdata_fails_the_model_check(how, hurt, inv_run, tmp_path):
    path = _wrdata_copy(inv_run, tmp_path)
    what = hurt(path, inv_run)
    with pytest.raises(ToolError) as e:
        logic.judge(inv_run.spec, inv_run.corner, path, inv_run.vecs, inv_run.samples)
    assert str(path) in str(e.value) and what in str(e.value), str(e.value)


def _span(path):
    time = spice.read_wrdata(path, ["time"])["time"]
    return time[0] * 1e9, time[-1] * 1e9


def test_samples_at_the_ends_of_the_span_are_read(inv_run, tmp_path):
    """Just inside: samples on the first and the last point of the data are readings."""
    path = _wrdata_copy(inv_run, tmp_path)
    first, last = _span(path)
    vecs = [inv_run.vecs[0], inv_run.vecs[-1]]
    assert logic.judge(inv_run.spec, inv_run.corner, path, vecs, [first, last]).passed


@pytest.mark.damage("model check sample {side} the simulated span", caught_by=WRDATA_READER)
@pytest.mark.parametrize("side", ["one step after", "one step before"])
def test_sample_outside_the_span_fails(side, inv_run, tmp_path):
    """Just past: one print step (5 ps) beyond either end of the data is not a reading."""
    path = _wrdata_copy(inv_run, tmp_path)
    first, last = _span(path)
    t = last + 0.005 if side == "one step after" else first - 0.005
    with pytest.raises(ToolError, match=rf"sample at {t:g} ns is outside the simulated span"):
        logic.judge(inv_run.spec, inv_run.corner, path, inv_run.vecs[:1], [t])


# ---------------------------------------------------------------- exit status, tiny decks
RC_DECK = """* RC bench of this test
V1 a 0 PWL(0 0 1n 1.8)
R1 a b 1k
C1 b 0 1p
{include}
.control
set num_threads=1
tran 10p 5n
{marker}
meas tran d TRIG v(a) VAL=0.9 RISE=1 TARG v(b) VAL=5 RISE=1
meas tran pk MAX v(b)
{echo}
{end}
.endc
.end
"""
TOLERATE = ("Error: measure  d ",)      # as robust.measure tolerates its delay measurement


def _rc_deck(include="", marker="let d = -1", end=""):
    return RC_DECK.format(include=include, marker=marker, end=end,
                          echo=spice.echo("rc", ("d", "pk")))


def test_failed_meas_with_the_marker_is_a_reading(tmp_path):
    """ngspice exits 0 after a `meas` that finds no crossing; with the bench's `let d = -1` the
    value is the marker, a number."""
    log = spice.run(_rc_deck(), tmp_path, "rc", tolerate=TOLERATE)
    vals = spice.results(log, spice.log_path(tmp_path, "rc"), {"rc": ("d", "pk")})["rc"]
    assert vals["d"] == -1 and 0 < vals["pk"] < 1.8


@pytest.mark.damage("ngspice log: a failed meas without the bench's marker", caught_by=LOG_READER)
def test_failed_meas_without_the_marker_fails(tmp_path):
    with pytest.raises(ToolError, match=r"'Error:' in .*rc\.log"):
        spice.run(_rc_deck(marker=""), tmp_path, "rc", tolerate=TOLERATE)
    path = spice.log_path(tmp_path, "rc")
    with pytest.raises(ToolError, match=rf"{re.escape(str(path))}: UVT rc d: '' is not a number"):
        spice.read_results(path, {"rc": ("d", "pk")})


@pytest.mark.damage("ngspice exit status {status} ({why})",
                    caught_by="ngspice exit status (spice.run)")
@pytest.mark.parametrize("status, why, deck", [
    pytest.param(3, "quit 3 after a clean run", {"end": "quit 3"}, id="quit-3"),
    pytest.param(1, "missing include", {"include": ".include /nonexistent/uvt_missing.spice"},
                 id="missing-include"),
])
def test_nonzero_exit_fails(status, why, deck, tmp_path):
    with pytest.raises(ToolError) as e:
        spice.run(_rc_deck(**deck), tmp_path, "rc", tolerate=TOLERATE)
    msg = str(e.value)
    assert f"ngspice: exit status {status} on {tmp_path.resolve() / 'rc.spice'}" in msg, msg
    if status == 3:         # the log itself passes (only the tolerated meas): the exit status tells
        log = spice.log_path(tmp_path, "rc").read_text()
        errors = [line for line in log.splitlines()
                  if "rror" in line and not line.startswith(TOLERATE)]
        assert errors == [] and "UVT rc d=-1" in log, log


@pytest.mark.damage("ngspice deck: {what} (ngspice warns and exits 0)",
                    caught_by="ngspice log check (spice.run)")
@pytest.mark.parametrize("what, deck, named", [
    pytest.param("an element line ngspice drops", {"include": "R2 b"}, "instance line, ignored",
                 id="dropped-element"),
    pytest.param("an unknown .control command", {"end": "frobnicate 3"},
                 "no such command available", id="unknown-command"),
])
def test_deck_not_run_as_written_fails(what, deck, named, tmp_path):
    with pytest.raises(ToolError, match=rf"'{named}' in .*rc\.log"):
        spice.run(_rc_deck(**deck), tmp_path, "rc", tolerate=TOLERATE)
