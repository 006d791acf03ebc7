"""Domino robustness (issue 5): a reduced sweep - the library point of each style at every sweep
corner, delay and both UNG bisections in one ngspice session - against the committed CSV; the
comparison, the sweep table and the variants' sizing can each fail. A session log that cannot be
read fails (issue 34): DFD_OR8's real tt log with a garbled peak or leakage is an error, not a
censored UNG or zero leakage; censored comes only from a parsed peak below CENSOR_FRACTION x VDD."""
import re
from pathlib import Path

import pytest

import garble
from conftest import CASES
from uvt import robust as sweep
from uvt.cells import variant, CellError
from uvt.cells.domino import keeper_ratio
from uvt.characterize import robust, spice
from uvt.tech import corner
from uvt.verify import ToolError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = sweep.load_config()
CHECK = CONFIG["check"]
POINTS = [(c, k) for c in CHECK["cells"] for k in CONFIG["corners"]]


def committed_row(cell, corner_name):
    rows = sweep.read_csv(ROOT / "reports" / "robust" / f"{corner_name}.csv")
    return next(r for r in rows if r["cell"] == cell and r["nominal"] == "1")


def committed_widths(row):
    return (float(row["pulse_short_ns"]), float(row["pulse_long_ns"]))


@pytest.fixture(scope="session")
def robust_run(tmp_path_factory, extracted, generated):
    """robust.measure of a library cell at a sweep corner with its committed row's pulse widths,
    once per session and worker: (Robustness, session log path, widths)."""
    cache = {}
    root = tmp_path_factory.mktemp("robust")

    def get(cell, corner_name):
        if (cell, corner_name) not in cache:
            spec = generated(cell)[0]
            inv = generated(CONFIG["load"]["cell"])[0]
            load = robust.load_lines(extracted(inv.name), inv.full_name,
                                     fanout=CONFIG["load"]["fanout"],
                                     wire_ff=CONFIG["load"]["wire_ff"])
            widths = committed_widths(committed_row(cell, corner_name))
            work = root / f"{cell}_{corner_name}"
            r = robust.measure(spec, extracted(cell), corner(corner_name), work, load, widths)
            cache[(cell, corner_name)] = (r, spice.log_path(work, robust.session_name(corner_name)),
                                          widths)
        return cache[(cell, corner_name)]
    return get


@pytest.mark.check("robust {corner_name}")
@pytest.mark.parametrize("cell,corner_name", POINTS)
def test_reduced_sweep_matches_committed(cell, corner_name, robust_run):
    r, _, widths = robust_run(cell, corner_name)
    row = committed_row(cell, corner_name)
    assert not r.failed, f"{cell} {corner_name}: does not evaluate or hold"
    problems = robust.compare_to_row(r, row, CHECK["delay_rel"], CHECK["ung_abs"])
    assert not problems, f"{cell} {corner_name}: {problems}"
    # a bisection is bounded by its count of transients: the run at VDD and one per halving
    assert robust.bisection_count_problems(r.bisection_transients, len(widths)) == []


@pytest.mark.damage("robustness CSV row changed", caught_by="robustness comparison")
def test_comparison_catches_a_changed_row():
    row = committed_row("dom_or8", "tt")
    r = robust.Robustness("dom_or8", "tt", 1.8, delay_ns=float(row["delay_ns"]), held=True)
    widths = (float(row["pulse_short_ns"]), float(row["pulse_long_ns"]))
    for w, key in zip(widths, ("ung_short_v", "ung_long_v")):
        r.ung[w] = None if row[key] == "censored" else float(row[key])
    assert robust.compare_to_row(r, row, CHECK["delay_rel"], CHECK["ung_abs"]) == []
    damaged = dict(row, ung_short_v=f"{float(row['ung_short_v']) + 3 * CHECK['ung_abs']:.4f}")
    assert robust.compare_to_row(r, damaged, CHECK["delay_rel"], CHECK["ung_abs"])
    slower = dict(row, delay_ns=f"{float(row['delay_ns']) * (1 + 2 * CHECK['delay_rel']):.4f}")
    assert robust.compare_to_row(r, slower, CHECK["delay_rel"], CHECK["ung_abs"])
    censored = dict(row, ung_long_v="censored")
    assert robust.compare_to_row(r, censored, CHECK["delay_rel"], CHECK["ung_abs"])


@pytest.mark.check("UNG censoring")
def test_censored_when_no_amplitude_reaches_unity(extracted, generated, tmp_path):
    """A 1 ps pulse cannot move OUT to VDD: the bisection is reported censored, not a number."""
    spec = generated("dom_or8")[0]
    inv = generated("inv_1")[0]
    load = robust.load_lines(extracted("inv_1"), inv.full_name)
    r = robust.measure(spec, extracted("dom_or8"), corner("tt"), tmp_path, load, (0.001,))
    assert r.ung == {0.001: None}


# ---------------------------------------------------------------- the session log (issue 34)
LOG_CELL = ("dfd_or8", "tt")     # its committed short-pulse UNG is "censored"


def _echo_line(path, tag):
    return re.search(rf"^UVT {tag} .*$", path.read_text(), re.M).group(0)


def _garble_keys(path, edits):
    """Deliberate test bug: each (tag, key) of the copy's echo lines becomes key=garbled."""
    for tag, key in edits:
        line = _echo_line(path, tag)
        garble.replace_once(path, line, re.sub(rf"\b{key}=\S+", f"{key}=garbled", line))


def _read(path, widths, corner_name=LOG_CELL[1]):
    return robust.from_log(LOG_CELL[0], corner(corner_name), path, widths)


@pytest.mark.damage("ngspice log: DFD_OR8 tt robustness pk=garbled and ql=garbled (each alone, "
                    "cut before a result, removed)", caught_by="robustness log reader")
def test_damaged_robustness_log_fails(robust_run, tmp_path):
    """The issue's case on DFD_OR8's real tt session log (shared with the reduced sweep on the
    same worker): before, a garbled peak of the UNG run at VDD read as censored (matching the
    committed row) and a garbled leakage as 0, and the log passed every verdict. One session
    serves every damage here (each on its own copy)."""
    r, log, widths = robust_run(*LOG_CELL)
    copy = garble.copy(log, tmp_path / "as_written.log")
    again = _read(copy, widths)
    assert (again.delay_ns, again.energy_pj, again.leakage_nw, again.held, again.ung) == \
        (r.delay_ns, r.energy_pj, r.leakage_nw, r.held, r.ung)
    pk, ql = "UVT ung0top pk: 'garbled' is not a number", "UVT hold ql: 'garbled' is not a number"
    cases = [
        ("pk_ql", lambda p: _garble_keys(p, [("ung0top", "pk"), ("hold", "ql")]), [ql, pk]),
        ("pk", lambda p: _garble_keys(p, [("ung0top", "pk")]), [pk]),
        ("ql", lambda p: _garble_keys(p, [("hold", "ql")]), [ql]),
        ("cut_ung1", lambda p: garble.truncate_before(p, "UVT ung1 lo="), ["no line 'UVT ung1'"]),
        ("cut_top", lambda p: garble.truncate_before(p, "UVT ung0top "),
         ["no line 'UVT ung0top'", "no line 'UVT ung1top'", "no line 'UVT ung1'"]),
        ("removed", garble.remove, ["is missing"]),
    ]
    for name, hurt, named in cases:
        path = garble.copy(log, tmp_path / f"{name}.log")
        hurt(path)
        with pytest.raises(ToolError) as e:
            _read(path, widths)
        assert str(path) in str(e.value) and all(n in str(e.value) for n in named), \
            (name, str(e.value))


def _well_formed_log(path, top_peak):
    """A complete robustness log of one pulse width in ngspice's words, the run at VDD peaking
    at `top_peak` volts (the other values DFD_OR8's at tt)."""
    path.write_text("\n".join([
        "No. of Data Rows : 5001",
        "UVT delay d=7.71918E-10 qs=-7.3742E-14 qc=-6.76151E-15 qi=-2.58884E-15",
        "No. of Data Rows : 1051",
        "UVT hold pk=1.78906E-08 ql=-4.16199E-11",
        "Total analysis time (seconds) = 10.1",
        "No. of Data Rows : 62",
        f"UVT ung0top pk={top_peak!r}",
        "UVT ung0 lo=1.46734 hi=1.46778",
        "Total analysis time (seconds) = 12.7", ""]))
    return path


def test_peak_just_below_the_fraction_is_censored(tmp_path):
    vdd = corner(LOG_CELL[1]).vdd
    log = _well_formed_log(tmp_path / "robust_tt.log", robust.CENSOR_FRACTION * vdd - 1e-4)
    assert _read(log, (0.1133,)).ung == {0.1133: None}


@pytest.mark.damage("UNG run at VDD peaking at CENSOR_FRACTION x VDD, or 0.1 mV above: "
                    "not censored", caught_by="UNG censoring (robust.censored)")
@pytest.mark.parametrize("above_v", [0.0, 1e-4])
def test_peak_at_or_above_the_fraction_is_not_censored(above_v, tmp_path):
    vdd = corner(LOG_CELL[1]).vdd
    log = _well_formed_log(tmp_path / "robust_tt.log", robust.CENSOR_FRACTION * vdd + above_v)
    assert _read(log, (0.1133,)).ung == {0.1133: (1.46734 + 1.46778) / 2}


def _session_log(transients_per_segment):
    """A session log in ngspice's words: analyses, each segment closed by an `rusage time`."""
    lines = []
    for n in transients_per_segment:
        lines += ["No. of Data Rows : 2011", "pk = 1.0"] * n + ["Total analysis time (seconds) = 0.1"]
    return "\n".join(lines + ["No. of Data Rows : 12"])     # an analysis after the last mark


def _bisection_problems(counts):
    return robust.bisection_count_problems(spice.analyses_between_marks(_session_log(counts))[1:], 2)


def test_transient_count_between_marks():
    bound = robust.TRANSIENTS_PER_BISECTION
    assert spice.analyses_between_marks(_session_log([2, bound, bound])) == [2, bound, bound]
    assert _bisection_problems([2, bound, bound]) == []


@pytest.mark.damage("a bisection with one transient more or less than its bound, or one missing",
                    caught_by="transient count of the robustness session")
def test_transient_count_catches_an_extra_run():
    bound = robust.TRANSIENTS_PER_BISECTION
    assert _bisection_problems([2, bound, bound + 1])
    assert _bisection_problems([2, bound - 1, bound])
    assert _bisection_problems([2, bound])


def test_sweep_table_errors_name_file_and_field():
    with pytest.raises(sweep.SweepError, match=r"robust_bad_corner.yaml: corners: unknown corner 'fast'"):
        sweep.load_config(CASES / "robust_bad_corner.yaml")
    with pytest.raises(sweep.SweepError, match=r"robust_bad_param.yaml: sweeps.dom_or8\[0\]: unknown parameter"):
        sweep.load_config(CASES / "robust_bad_param.yaml")


def test_keeper_variants_reach_their_ratio():
    """K above what one finger at minimum L gives takes more keeper fingers, drawn within the
    L grid of the asked ratio (never above it)."""
    v = variant("dom_or8", "dom_or8_k100", {"keeper_ratio": 1.0})
    keepers = [d for n, d in v.schematic.devices.items() if n.startswith("XMPkeep")]
    assert len(keepers) == 3 and all(["-", d.name] in v.slots for d in keepers)
    k = sum(keeper_ratio(d.l, d.w, v.schematic.devices["XMN0"].w) for d in keepers)
    assert 0.9 <= k <= 1.0
    m = variant("dfd_or8", "dfd_or8_m020", {"mirror_ratio": 0.2, "diode_fingers": 5})
    assert sum(n.startswith("XM2") for n in m.schematic.devices) == 1
    assert sorted(m.matched[0]) == sorted(n for n in m.schematic.devices if n[:3] in ("XM1", "XM2"))
    with pytest.raises(CellError, match="inv_1 is not a domino cell"):
        variant("inv_1", "inv_1_x", {"keeper_ratio": 0.5})


@pytest.mark.damage("a sweep point not measured", caught_by="make robust exit status")
def test_missing_points_fail_the_sweep():
    """`make robust` exits non-zero when a point was not signed off or not measured; a point
    measured as failing (CKD at K2 1.0 does not evaluate) is a result, not a missing point."""
    tables = {c: sweep.read_csv(ROOT / "reports" / "robust" / f"{c}.csv") for c in CONFIG["corners"]}
    assert sweep.missing_points(tables) == []
    assert any(r["status"].startswith("failed") for rows in tables.values() for r in rows)
    hurt = {c: [dict(r) for r in rows] for c, rows in tables.items()}
    hurt["tt"][0]["status"] = "not measured: ngspice stopped"
    hurt["ss"][1]["status"] = ""
    assert sweep.missing_points(hurt) == [f"{tables['tt'][0]['point']}@tt",
                                          f"{tables['ss'][1]['point']}@ss"]
