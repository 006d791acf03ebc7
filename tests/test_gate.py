"""The gate itself: nothing is left out (a skip, an xfail or a deselection fails), every row of
the unmet list is well formed and printed, reports/unmet.md is its rendering, `make release`
refuses while it holds a row, figures against the kit that are off target (ratios computed from
the committed Liberty and the kit's, unrounded) are rows of it, and a wrong kit setting stops
every entry point with a clear error."""
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, CELLS, DENSE, ROOT
from uvt import gate, unmet

THIS = "test_gate.py"
LEFT_OUT = re.compile(r"\bskip|xfail")


def test_no_test_is_left_out():
    """Only this file may name skip or xfail (to prove they fail)."""
    hits = [f"{p.name}:{n}" for p in sorted((ROOT / "tests").rglob("*.py")) if p.name != THIS
            for n, line in enumerate(p.read_text().splitlines(), 1) if LEFT_OUT.search(line)]
    assert hits == []


LEFT_OUT_TESTS = '''
import pytest

def test_plain():
    pass

def test_skip_call():
    pytest.skip("not today")

@pytest.mark.skipif(True, reason="never")
def test_skipif_marker():
    pass

@pytest.mark.xfail(reason="known")
def test_xfail_failing():
    assert False

@pytest.mark.xfail(reason="known")
def test_xfail_passing():
    pass
'''


def _run_pytest(folder, *args, gate_env=False):
    (folder / "conftest.py").write_text('pytest_plugins = ("uvt.pytest_rules",)\n')
    (folder / "test_left_out.py").write_text(LEFT_OUT_TESTS)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("UVT_GATE", None)
    if gate_env:
        env["UVT_GATE"] = "1"
    junit = folder / "junit.xml"
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "-p", "no:xdist", f"--junitxml={junit}", "-o", "junit_family=xunit1",
                           str(folder / "test_left_out.py"), *args],
                          cwd=folder, capture_output=True, text=True, env=env)
    return proc, junit


@pytest.mark.damage("tests that skip or expect to fail", caught_by="gate rules (uvt/pytest_rules.py)")
def test_skips_and_xfails_are_failures(tmp_path):
    proc, junit = _run_pytest(tmp_path)
    assert proc.returncode != 0, proc.stdout
    cases = gate.read_junit(junit)
    assert {c["name"]: c["outcome"] for c in cases} == {
        "test_plain": "passed", "test_skip_call": "failed", "test_skipif_marker": "failed",
        "test_xfail_failing": "failed", "test_xfail_passing": "failed"}
    assert gate.count(cases) == (1, 4)


@pytest.mark.damage("a gate run with tests deselected (-k)", caught_by="gate rules (uvt/pytest_rules.py)")
def test_deselection_stops_the_gate(tmp_path):
    proc, _ = _run_pytest(tmp_path, "-k", "plain", gate_env=True)
    assert proc.returncode != 0 and "deselected" in proc.stdout + proc.stderr
    proc, _ = _run_pytest(tmp_path, "-k", "plain")        # outside the gate: a developer's subset
    assert proc.returncode == 0, proc.stdout


def test_gate_counts_a_skip_as_a_failure():
    cases = [{"outcome": "passed"}, {"outcome": "skipped"}, {"outcome": "failed"}]
    assert gate.count(cases) == (1, 2)


def test_unmet_report_is_the_rendered_list():
    rows = unmet.load()
    assert (ROOT / "reports" / "unmet.md").read_text() == unmet.render(rows)
    lines = unmet.summary_lines(rows)
    assert lines[-1] == f"unmet: {len(rows)}" and len(lines) == len(rows) + 1


@pytest.mark.parametrize("case, field", [("unmet_missing_field.yaml", "'target'"),
                                         ("unmet_bad_kind.yaml", "'kind'"),
                                         ("unmet_duplicate_id.yaml", "'id'"),
                                         ("unmet_no_why.yaml", "'why'")])
def test_bad_unmet_list_names_file_row_and_field(case, field):
    with pytest.raises(unmet.UnmetError) as err:
        unmet.load(CASES / case)
    assert case in str(err.value) and field in str(err.value) and "row " in str(err.value)


def test_release_refused_while_rows_remain(capsys):
    assert unmet.load(), "the unmet list is empty: this test and the release rule need a look"
    assert unmet.main(["--release"]) == 1
    assert "release refused" in capsys.readouterr().out
    assert unmet.main(["--release", "--file", str(CASES / "unmet_empty.yaml")]) == 0
    recipe = (ROOT / "Makefile").read_text().split("\nrelease:")[1].split("\n\n")[0]
    assert recipe.index("uvt.unmet --release") < recipe.index("git tag")


def ratio_text(ratio, aim=1.0):
    """A ratio above its aim as the unmet list quotes it: two decimals (at least as many as the
    aim has), more where fewer would round it to the aim (oai21_1's 1.0012 reads 1.001)."""
    places = len(repr(float(aim)).partition(".")[2])
    for digits in range(max(2, places), 10):
        text = f"{ratio:.{digits}f}"
        if float(text) > aim:
            return text
    return repr(ratio)


def area_ratio(area, kit_area):
    """Areas are whole multiples of 1e-6 um2 (0.005 um grid); compared in those units so that
    the float product of a width and a height does not read 1.0000000001."""
    return round(area * 1e6) / round(kit_area * 1e6)


SOURCE_AIM = {"area": 1.0, "delay": 1.0, "energy": 1.0}


def off_target(rows, aim=SOURCE_AIM):
    """{(cell, figure): [tokens]} of every ratio against the kit above its aim ({figure: largest
    ratio}), unrounded, from comparison rows (uvt.characterize.compare): area as 'r', delay and
    energy as 'corner r'."""
    found = {}
    for cell, corner, _arc, area, kit_area, _d, _kd, d_ratio, _e, _ke, e_ratio in rows:
        ratio = area_ratio(area, kit_area)
        if ratio > aim["area"]:
            found.setdefault((cell, "area"), set()).add(ratio_text(ratio, aim["area"]))
        for figure, value in (("delay", d_ratio), ("energy", e_ratio)):
            if value == value and value > aim[figure]:      # NaN only on an area-only row
                found.setdefault((cell, figure), set()).add(
                    f"{corner} {ratio_text(value, aim[figure])}")
    return {k: sorted(v) for k, v in found.items()}


def vs_kit_problems(rows, comparison, aim=SOURCE_AIM, library="uvt272"):
    """Unmet rows (of `library`'s cells: a dense cell's row names it in full, uvt238__inv_2)
    missing for, or not quoting, a ratio above its aim in the comparison rows; rows for a
    figure that the comparison shows met."""
    want = off_target(comparison, aim)
    mine = (lambda c: "__" not in c) if library == "uvt272" else \
        (lambda c: c.startswith(f"{library}__"))
    have = {(r["cell"], r["vs_kit"]): r for r in rows if "vs_kit" in r and mine(r["cell"])}
    problems = [f"{c} {f}: {', '.join(t)} has no unmet row" for (c, f), t in want.items()
                if (c, f) not in have]
    problems += [f"{k[0]} {k[1]}: row {r['id']} does not quote {t}" for k, r in have.items()
                 if k in want for t in want[k] if t not in r["measured"]]
    problems += [f"{k[0]} {k[1]}: row {r['id']} but the comparison shows it met" for k, r in have.items()
                 if k not in want]
    return problems


@pytest.fixture(scope="module")
def comparison():
    """The comparison rows computed from the committed Liberty and the kit's (numbers)."""
    from uvt.characterize.compare import committed_rows
    from uvt.flow import kit_sizes
    from uvt.tech import load_corners
    kit_area = {k: w * h for k, (w, h) in kit_sizes().items()}
    return committed_rows(list(CELLS.values()), load_corners(), ROOT / "library" / "uvt272" / "lib",
                          kit_area)


def test_figures_against_the_kit_are_in_the_unmet_list(comparison):
    assert len(comparison) == 2 * len(CELLS), "a comparison row per cell and corner"
    assert vs_kit_problems(unmet.load(), comparison) == []


DENSE_LOGIC = [s for s in DENSE.values() if s.role == "logic"]


@pytest.fixture(scope="module")
def dense_comparison():
    """The dense logic cells' comparison rows from the committed uvt238 Liberty and the kit's,
    each row's cell named in full (uvt238__inv_2), as the unmet list names it."""
    from uvt.characterize.compare import committed_rows
    from uvt.flow import kit_sizes
    from uvt.tech import load_corners
    kit_area = {k: w * h for k, (w, h) in kit_sizes().items()}
    rows = committed_rows(DENSE_LOGIC, load_corners(), ROOT / "library" / "uvt238" / "lib", kit_area)
    return [(f"uvt238__{r[0]}",) + tuple(r[1:]) for r in rows]


def test_dense_figures_against_their_aim_are_in_the_unmet_list(dense_comparison):
    """The dense aim (library_238.yaml: area <= 0.875x the kit cell's, delay <= 1.1x, energy
    <= 1x): each figure past it is an unmet row quoting it, and no row stands for one met."""
    from uvt.cells import DENSE_FILE, load_aim
    assert len(dense_comparison) == 2 * len(DENSE_LOGIC), "a comparison row per cell and corner"
    assert vs_kit_problems(unmet.load(), dense_comparison, load_aim(DENSE_FILE), "uvt238") == []


@pytest.mark.parametrize("how, text", [("removed", ""), ("a figure missing", "{area: 0.875, delay: 1.1}"),
                                       ("not a number", "{area: 0.875, delay: fast, energy: 1.0}"),
                                       ("zero", "{area: 0.875, delay: 0, energy: 1.0}")])
@pytest.mark.damage("library_238.yaml aim_vs_kit {how}", caught_by="library file reader")
def test_library_aim_removed_or_garbled_fails(how, text, tmp_path):
    from uvt.cells import CellError, DENSE_FILE, load_aim
    lines = [line for line in DENSE_FILE.read_text().splitlines() if not line.startswith("aim_vs_kit:")]
    if text:
        lines.insert(1, f"aim_vs_kit: {text}")
    bad = tmp_path / "library_238.yaml"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(CellError, match=r"library_238.yaml: .*aim_vs_kit"):
        load_aim(bad)


@pytest.mark.damage("a dense ratio one step past its aim (area 0.875001, delay 1.1012) left out, "
                    "or a row kept for one at its aim", caught_by="unmet list against the dense aim")
def test_dense_aim_just_past_needs_a_row_and_at_the_aim_does_not():
    """Just past the dense aim (area 0.875 + 1e-6 um2 in 1 um2, delay 1.1012 at one corner of
    two) needs a row quoting it; at the aim (area 0.875 exactly, delay 1.1, 1.0988) none."""
    aim = {"area": 0.875, "delay": 1.1, "energy": 1.0}
    past = [_row("uvt238__c", "tt", 0.875001, 1.0, 1.0988, 1.0),
            _row("uvt238__c", "ss", 0.875001, 1.0, 1.1012, 1.0)]
    assert off_target(past, aim) == {("uvt238__c", "area"): ["0.875001"],
                                     ("uvt238__c", "delay"): ["ss 1.101"]}
    rows = [{"id": "a", "cell": "uvt238__c", "vs_kit": "area", "measured": "0.875001"},
            {"id": "d", "cell": "uvt238__c", "vs_kit": "delay", "measured": "ss 1.101"}]
    assert vs_kit_problems(rows, past, aim, "uvt238") == []
    assert vs_kit_problems(rows[:1], past, aim, "uvt238") == \
        ["uvt238__c delay: ss 1.101 has no unmet row"]
    inside = [_row("uvt238__c", "tt", 1.38 * 2.38, 1.38 * 2.72, 1.1, 1.0),
              _row("uvt238__c", "ss", 1.38 * 2.38, 1.38 * 2.72, 1.0988, 1.0)]
    assert off_target(inside, aim) == {}
    assert len(vs_kit_problems(rows, inside, aim, "uvt238")) == 2     # both rows stand for met figures
    # the source library's check leaves dense rows to this one, and the other way round
    assert vs_kit_problems(rows, [], SOURCE_AIM, "uvt272") == []


def test_area_only_rows_have_their_comparison_in_the_unmet_list(comparison):
    """A cell compared for area only (its kit equivalent is no chain: several outputs) has an
    unmet row for the delay and energy comparison not made."""
    area_only = {r[0] for r in comparison if r[2] == "area only"}
    ids = [r["id"] for r in unmet.load()]
    assert area_only and all(any(i.startswith(f"{c}-vs-kit") for i in ids) for c in area_only)


def _row(cell, corner, area, kit_area, d_ratio, e_ratio):
    return (cell, corner, "A->Y", area, kit_area, 1.0, 1.0, d_ratio, 1.0, 1.0, e_ratio)


@pytest.mark.damage("a ratio against the kit of 1.0012 (rounds to 1.00) left out of the unmet list",
                    caught_by="unmet list against the comparison numbers")
def test_ratio_just_above_one_needs_a_row_and_one_at_one_does_not():
    """Just past (1.0012, energy at one corner of two) needs a row quoting it; just inside
    (1.0 exactly, and 0.9988) needs none; a row the numbers do not need is flagged."""
    past = [_row("c", "tt", 2.0, 2.0, 0.9988, 1.0), _row("c", "ss", 2.0, 2.0, 1.0, 1.0012)]
    assert off_target(past) == {("c", "energy"): ["ss 1.001"]}
    row = {"id": "c-energy", "cell": "c", "vs_kit": "energy", "measured": "ours / kit ss 1.001"}
    assert vs_kit_problems([], past) == ["c energy: ss 1.001 has no unmet row"]
    assert vs_kit_problems([row], past) == []
    inside = [_row("c", "tt", 2.0, 2.0, 1.0, 0.9988), _row("c", "ss", 2.0, 2.0, 0.9988, 1.0)]
    assert off_target(inside) == {}
    assert vs_kit_problems([row], inside) == ["c energy: row c-energy but the comparison shows it met"]
    # area: one grid unit of 1e-6 um2 larger is above; a float product equal in grid units is not
    assert off_target([_row("c", "tt", 2.000001, 2.0, 1.0, 1.0)]) == {("c", "area"): ["1.000001"]}
    assert off_target([_row("c", "tt", 1.38 * 2.72, 3.7536, 1.0, 1.0)]) == {}


@pytest.mark.damage("an off-target figure left out of the unmet list, or a met one kept",
                    caught_by="unmet list against the comparison numbers")
def test_unmet_list_check_against_the_comparison_can_fail(comparison):
    rows = [r for r in unmet.load() if "vs_kit" in r]
    assert vs_kit_problems(rows[1:], comparison)                       # a row dropped
    stale = dict(rows[0], cell="no_such_cell", id="stale")
    assert vs_kit_problems(rows + [stale], comparison)                 # a row the numbers do not need
    changed = dict(rows[0], measured="tt 0.01")
    assert vs_kit_problems([changed] + rows[1:], comparison)           # the measured figure not quoted


@pytest.mark.parametrize("env", [{"PDK": "nokit"}, {"PDK_ROOT": "/nonexistent/nokit"}],
                         ids=["PDK", "PDK_ROOT"])
@pytest.mark.parametrize("entry", ["uvt.flow", "uvt.gate", "uvt.robust", "uvt.block"])
def test_wrong_kit_setting_is_a_clear_error(entry, env, tmp_path):
    """A kit name that is not on this machine stops each entry point before any work, with a
    message naming the setting."""
    proc = subprocess.run([sys.executable, "-m", entry, "--build", str(tmp_path)] if entry != "uvt.gate"
                          else [sys.executable, "-m", entry, "--junit", str(tmp_path / "j.xml")],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, **env))
    assert proc.returncode == 1, proc.stdout + proc.stderr
    name, value = next(iter(env.items()))
    assert f"{name}={value}" in proc.stderr and "nokit" in proc.stderr, proc.stderr
    assert not (tmp_path / "j.xml").exists() and "pytest" not in proc.stdout
