"""The gate itself: nothing is left out (a skip, an xfail or a deselection fails), every row of
the unmet list is well formed and printed, reports/unmet.md is its rendering, `make release`
refuses while it holds a row, figures against the kit in reports/comparison.md that are off
target are rows of it, and a wrong kit setting stops every entry point with a clear error."""
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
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


# reports/comparison.md: | cell | corner | arc | area | kit area | delay | kit delay | ratio |
# energy | kit energy | ratio |
COMPARISON_ROW = re.compile(r"^\| (\w+) \| (\w+) \| [^|]+ \| ([\d.]+) \| ([\d.]+) \| ([\w./]+) \| "
                            r"[\w./]+ \| ([\w./]+) \| ([\w./]+) \| [\w./]+ \| ([\w./]+) \|$", re.M)


def off_target(comparison_text):
    """{(cell, figure): [tokens]} of every ratio against the kit above 1.00 in the comparison
    report: area as 'r', delay and energy as 'corner r'."""
    found = {}
    for cell, corner, area, kit_area, _d, d_ratio, _e, e_ratio in COMPARISON_ROW.findall(comparison_text):
        ratio = float(area) / float(kit_area)
        if round(ratio, 2) > 1.0:
            found.setdefault((cell, "area"), set()).add(f"{ratio:.2f}")
        for figure, value in (("delay", d_ratio), ("energy", e_ratio)):
            if value != "n/a" and float(value) > 1.0:
                found.setdefault((cell, figure), set()).add(f"{corner} {value}")
    return {k: sorted(v) for k, v in found.items()}


def vs_kit_problems(rows, comparison_text):
    """Rows missing for, or not quoting, a ratio above 1 in the comparison report; rows for a
    figure that the report shows met."""
    want = off_target(comparison_text)
    have = {(r["cell"], r["vs_kit"]): r for r in rows if "vs_kit" in r}
    problems = [f"{c} {f}: {', '.join(t)} has no unmet row" for (c, f), t in want.items()
                if (c, f) not in have]
    problems += [f"{k[0]} {k[1]}: row {r['id']} does not quote {t}" for k, r in have.items()
                 if k in want for t in want[k] if t not in r["measured"]]
    problems += [f"{k[0]} {k[1]}: row {r['id']} but the report shows it met" for k, r in have.items()
                 if k not in want]
    return problems


def test_figures_against_the_kit_are_in_the_unmet_list():
    text = (ROOT / "reports" / "comparison.md").read_text()
    assert len(COMPARISON_ROW.findall(text)) >= 2 * 14, "comparison rows not read"
    assert vs_kit_problems(unmet.load(), text) == []


@pytest.mark.damage("an off-target figure left out of the unmet list, or a met one kept",
                    caught_by="unmet list against reports/comparison.md")
def test_unmet_list_check_against_the_report_can_fail():
    text = (ROOT / "reports" / "comparison.md").read_text()
    rows = [r for r in unmet.load() if "vs_kit" in r]
    assert vs_kit_problems(rows[1:], text)                       # a row dropped
    stale = dict(rows[0], cell="no_such_cell", id="stale")
    assert vs_kit_problems(rows + [stale], text)                 # a row the report does not need
    changed = dict(rows[0], measured="tt 0.01")
    assert vs_kit_problems([changed] + rows[1:], text)           # the measured figure not quoted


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
