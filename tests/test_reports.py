"""Every report names the run that made it: the committed reports (all of reports/*.md except
the unmet list, which is rendered from uvt/unmet.yaml) carry a "Run:" line naming a commit and a
command in their first 5 lines; each report writer puts the run line of uvt.runinfo right under
its title; and the run line names the commit (with uncommitted changes when tracked files
differ), the command and the jobs, in a git repository made for the test, never the project's."""
import re
import shutil
import subprocess

import pytest
import yaml

from conftest import ROOT
from uvt import runinfo

HEAD_LINES = 5
RUN = re.compile(r"^Run: .*`[^`]+`.*\bcommit [0-9a-f]{7,40}\b")
NOT_A_RUN = "unmet.md"      # a list rendered from uvt/unmet.yaml, not a run's figures
EXPECTED = {"cells.md", "comparison.md", "robust.md", "block.md"}


def committed_reports():
    return sorted(p for p in (ROOT / "reports").glob("*.md") if p.name != NOT_A_RUN)


@pytest.mark.check("report run lines")
def test_committed_reports_are_read():
    """The reports below are the ones the next test reads: none missing."""
    assert EXPECTED <= {p.name for p in committed_reports()}


@pytest.mark.check("report run lines")
@pytest.mark.parametrize("report", [p.name for p in committed_reports()])
def test_report_names_its_run(report):
    head = (ROOT / "reports" / report).read_text().splitlines()[:HEAD_LINES]
    runs = [line for line in head if RUN.match(line)]
    assert runs, (f"reports/{report}: no 'Run:' line naming a `command` and a commit in its first "
                  f"{HEAD_LINES} lines: {head}")


SUMMARY = {"library_cells": ["inv_1"], "period_ns": 10.0}


def _write_block(path, run):
    from uvt.block import report
    report.write(path, SUMMARY, run)


def _write_comparison(path, run):
    from uvt.characterize.compare import write_comparison
    write_comparison([], path, run)


def _write_cells(path, run):
    from uvt.flow import write_cells_report
    write_cells_report([], {}, {}, {}, [], path, run)


def _write_robust(path, run):
    """The committed sweep tables through the report writer."""
    from uvt.characterize import robust_report
    from uvt.robust import load_config, read_csv
    from uvt.tech import load_corners
    config = load_config()
    every = load_corners(every=True)
    corners = [every[c] for c in config["corners"]]
    tables = {c.name: read_csv(ROOT / "reports" / "robust" / f"{c.name}.csv") for c in corners}
    record = yaml.safe_load((ROOT / "reports" / "robust" / "run.yaml").read_text())
    robust_report.write(tables, config, corners, record["fo4_ns"], path, record["timing"], run)


WRITERS = {"block": _write_block, "comparison": _write_comparison, "cells": _write_cells,
           "robust": _write_robust}


@pytest.mark.check("report run lines")
@pytest.mark.parametrize("writer", sorted(WRITERS))
def test_writer_puts_run_line_under_title(writer, tmp_path):
    run = runinfo.run_line("python3 -m uvt.example --jobs 2", 2)
    path = tmp_path / f"{writer}.md"
    WRITERS[writer](path, run)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ") and lines[1] == "" and lines[2] == run, lines[:4]
    assert RUN.match(lines[2]), lines[2]


@pytest.mark.check("report run lines")
def test_robust_report_only_keeps_the_sweeps_run(tmp_path):
    """--report-only rewrites robust.md under the sweep's run line (from run.yaml) and names
    itself on the next line."""
    from uvt.robust import load_config, report_only
    from uvt.tech import load_corners
    out = tmp_path / "robust"
    shutil.copytree(ROOT / "reports" / "robust", out)
    record = yaml.safe_load((out / "run.yaml").read_text())
    sweep = runinfo.run_line("python3 -m uvt.robust --jobs 3", 3)
    (out / "run.yaml").write_text(yaml.safe_dump(dict(record, run=sweep)))
    config = load_config()
    every = load_corners(every=True)
    again = runinfo.run_line("python3 -m uvt.robust --report-only", 1, "process",
                             prefix="Text rewritten from these tables by")
    report_only(config, [every[c] for c in config["corners"]], tmp_path, again)
    lines = (tmp_path / "robust.md").read_text().splitlines()
    assert lines[2:4] == [sweep, again], lines[:5]


def _git(repo, *args):
    proc = subprocess.run(["git", "-C", str(repo), "-c", "user.name=test", "-c",
                           "user.email=test@example.invalid", "-c", "commit.gpgsign=false", *args],
                          capture_output=True, text=True)
    assert proc.returncode == 0, f"git {' '.join(args)}: {proc.stderr}"
    return proc.stdout.strip()


@pytest.fixture
def repo(tmp_path, monkeypatch):
    """A git repository of one committed file, in tmp_path (git looks no higher)."""
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    repo = tmp_path / "repo"
    repo.mkdir()
    _git(repo, "init", "-q")
    (repo / "tracked.txt").write_text("one\n")
    _git(repo, "add", "tracked.txt")
    _git(repo, "commit", "-q", "-m", "one file")
    return repo


@pytest.mark.check("report run lines")
@pytest.mark.parametrize("usable, words", [({0, 1}, "2 of the host's 8 cores"),
                                           (set(range(8)), "a host of 8 cores")])
def test_run_line_names_the_cores_the_run_had(monkeypatch, usable, words):
    """A run under taskset names the cores it had, not only the host's."""
    monkeypatch.setattr(runinfo.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(runinfo.os, "sched_getaffinity", lambda pid: usable)
    assert runinfo.cores() == words


@pytest.mark.check("report run lines")
def test_run_line_names_commit_command_jobs(repo):
    line = runinfo.run_line("python3 -m uvt.flow --jobs 7", 7, root=repo)
    sha = _git(repo, "rev-parse", "--short", "HEAD")
    assert line.startswith("Run: `python3 -m uvt.flow --jobs 7` on ")
    assert f"commit {sha}," in line, line
    assert f"7 jobs on {runinfo.cores()}," in line, line
    assert "uncommitted" not in line, line
    assert RUN.match(line), line


@pytest.mark.check("report run lines")
def test_run_line_says_uncommitted_changes(repo):
    (repo / "untracked.txt").write_text("not in git\n")
    assert "uncommitted" not in runinfo.run_line("make x", 1, root=repo), \
        "an untracked file is not a change of the sources"
    (repo / "tracked.txt").write_text("two\n")
    sha = _git(repo, "rev-parse", "--short", "HEAD")
    line = runinfo.run_line("make x", 1, root=repo)
    assert f"commit {sha} (with uncommitted changes)," in line, line


@pytest.mark.check("report run lines")
def test_run_line_without_a_checkout(tmp_path, monkeypatch):
    """Not a repository, or no git at all: the line says so and the report is still written."""
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    plain = tmp_path / "plain"
    plain.mkdir()
    line = runinfo.run_line("make x", 2, root=plain)
    assert "commit unknown (not a git checkout), 2 jobs" in line, line
    monkeypatch.setenv("PATH", str(tmp_path / "no-tools"))
    line = runinfo.run_line("make x", 2, root=ROOT)
    assert "commit unknown (not a git checkout), 2 jobs" in line, line


@pytest.mark.check("report run lines")
def test_command_line():
    assert runinfo.command("uvt.flow", ["--jobs", 7, "--cells", "a,b"]) == \
        "python3 -m uvt.flow --jobs 7 --cells a,b"
