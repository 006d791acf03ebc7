"""The landing gate (what `make test` and .ci/run run): the whole test suite in parallel, then a
summary: a table of cell x check (pass/fail and seconds), every damaged copy with the check that
caught it, the library-wide checks, the list of figures not yet met (uvt/unmet.yaml) with its
count `unmet: N`, and 'N passed, M failed' as the last line. Exits non-zero when anything failed.
Nothing is left out: a skipped or expected-to-fail test counts as failed (uvt/pytest_rules.py
also fails it inside pytest), and a run that deselects tests stops.

    python3 -m uvt.gate [--jobs N] [pytest arguments ...]

Tests name their cell (a parameter that is a library cell), their check (marker `check`) and
the damage they apply (marker `damage`, with `caught_by`) as junit properties (tests/conftest.py).
"""
import argparse
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from . import unmet
from .verify import exit_without_kit

ROOT = Path(__file__).resolve().parent.parent
# columns of the cell x check table, by the prefix of the check name (others come last)
COLUMN_ORDER = ("DRC+LVS", "site grid", "LEF pins", "kit XOR", "sim+Liberty", "robust")


def run_pytest(jobs, extra, junit):
    junit.parent.mkdir(parents=True, exist_ok=True)
    if junit.exists():
        junit.unlink()
    # tests are handed out one at a time (at most two queued per worker), long ones first
    # (tests/conftest.py): by default xdist gives each worker a quarter of its share at once,
    # which queued MCC4's two corners behind each other on one worker
    cmd = [sys.executable, "-m", "pytest", "-q", "-n", str(jobs), "--maxschedchunk", "1",
           "-p", "no:cacheprovider",
           f"--junitxml={junit}", "-o", "junit_family=xunit1"] + \
        (list(extra) if any(not a.startswith("-") for a in extra) else ["tests"] + list(extra))
    print(" ".join(cmd), flush=True)
    return subprocess.run(cmd, cwd=ROOT, env=dict(os.environ, UVT_GATE="1")).returncode


def read_junit(path):
    """[{name, file, seconds, outcome, message, props}] from pytest's junit XML."""
    cases = []
    for tc in ET.parse(path).getroot().iter("testcase"):
        props = {p.get("name"): p.get("value") for p in tc.iter("property")}
        outcome, message = "passed", ""
        for tag in ("failure", "error"):
            el = tc.find(tag)
            if el is not None:
                outcome, message = "failed", (el.get("message") or "").splitlines()[0][:120] \
                    if el.get("message") else tag
        if tc.find("skipped") is not None:
            outcome = "skipped"
        cases.append({"name": tc.get("name"), "file": tc.get("classname"),
                      "seconds": float(tc.get("time") or 0), "outcome": outcome,
                      "message": message, "props": props})
    return cases


def cell_table(cases):
    """Lines of the cell x check table."""
    cells = sorted({c["props"]["cell"] for c in cases if "cell" in c["props"] and "damage" not in c["props"]})
    checks = []
    for c in cases:
        ck = c["props"].get("check")
        if "cell" in c["props"] and ck and ck not in checks and "damage" not in c["props"]:
            checks.append(ck)
    checks.sort(key=lambda k: next((i for i, o in enumerate(COLUMN_ORDER) if k.startswith(o)),
                                   len(COLUMN_ORDER)))
    grid = {}
    for c in cases:
        p = c["props"]
        if "cell" in p and "check" in p and "damage" not in p:
            ok, secs = grid.get((p["cell"], p["check"]), (True, 0.0))
            grid[(p["cell"], p["check"])] = (ok and c["outcome"] == "passed", secs + c["seconds"])
    width = max([len(k) for k in checks] + [9])
    name_width = max([len(c) for c in cells] + [12])
    head = f"{'cell':<{name_width}}" + "".join(f" {k:>{width}}" for k in checks)
    lines = [head, "-" * len(head)]
    for cell in cells:
        row = f"{cell:<{name_width}}"
        for k in checks:
            if (cell, k) not in grid:
                row += f" {'-':>{width}}"
            else:
                ok, secs = grid[(cell, k)]
                row += f" {('pass' if ok else 'FAIL') + f' {secs:5.0f}s':>{width}}"
        lines.append(row)
    return lines


def damage_table(cases):
    lines = []
    for c in cases:
        p = c["props"]
        if "damage" in p:
            state = "caught" if c["outcome"] == "passed" else "NOT CAUGHT (" + c["message"] + ")"
            lines.append(f"  {p['damage']:<58} by {p['caught_by']:<38} {state}  {c['seconds']:.0f}s")
    return lines


def other_table(cases):
    """Library-wide checks: tests without a cell, and a test that is both a check and a damage
    (the routed block: one OpenROAD run serves both) is listed here and among the damages."""
    lines = []
    for c in cases:
        p = c["props"]
        if ("cell" in p and "check" in p) or ("damage" in p and "check" not in p):
            continue
        label = p.get("check") or c["name"]
        state = "pass" if c["outcome"] == "passed" else c["outcome"].upper() + " " + c["message"]
        lines.append(f"  {label:<58} {c['file'].split('.')[-1]:<14} {state}  {c['seconds']:.0f}s")
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--junit", default=str(ROOT / "build" / "gate" / "junit.xml"))
    args, extra = ap.parse_known_args(argv)
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    exit_without_kit()
    start = time.monotonic()
    code = run_pytest(args.jobs, extra, Path(args.junit))
    wall = time.monotonic() - start
    if not Path(args.junit).exists():
        print(f"pytest wrote no report (exit {code})")
        print("0 passed, 1 failed")
        return 1
    cases = read_junit(args.junit)
    print("\n== cell x check (pass/fail, test seconds) ==")
    print("\n".join(cell_table(cases)))
    print("\n== damaged copies (each must be caught) ==")
    print("\n".join(damage_table(cases)))
    print("\n== library-wide checks ==")
    print("\n".join(other_table(cases)))
    passed, failed = count(cases)
    if code != 0 and failed == 0:     # pytest failed outside a test (collection, internal error)
        failed = 1
    cpu = sum(c["seconds"] for c in cases)
    print(f"\nwall {wall:.0f} s on {args.jobs} workers, {cpu:.0f} s of test time")
    print("\n== figures not yet met (reports/unmet.md) ==")
    try:
        print("\n".join(unmet.summary_lines(unmet.load())))
    except unmet.UnmetError as e:
        print(f"unmet list unreadable: {e}")
        failed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


def count(cases):
    """(passed, failed): anything but a pass - a failure, an error, a skip - is a failure."""
    passed = sum(c["outcome"] == "passed" for c in cases)
    return passed, len(cases) - passed


if __name__ == "__main__":
    sys.exit(main())
