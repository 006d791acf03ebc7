"""The run line every generated report writes under its title: the command, the commit of the
sources (and whether tracked files had uncommitted changes), the parallel jobs, the host's cores
and the date. A figure names the run that made it, so a reader can tell which sources, command
and load produced it, and rerun it. Git is asked read-only; when it is missing or the folder is
not a checkout the line says so instead of stopping the report.

    Run: `python3 -m uvt.flow --jobs 7` on commit 52010d7 (with uncommitted changes), 7 jobs on
    a host of 8 cores, 2026-12-17.
    Run: `python3 -m uvt.flow --jobs 6` on commit 51e03cf, 6 jobs on 6 of the host's 8 cores, ...
"""
import datetime
import os
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GIT_TIMEOUT_S = 60      # guards a hung git only; a status of this repository takes well under 1 s
UNKNOWN = "commit unknown (not a git checkout)"


def _git(root, *args):
    """git's stdout, or None when git is missing, fails or hangs."""
    try:
        proc = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                              timeout=GIT_TIMEOUT_S)
    except (OSError, subprocess.SubprocessError):
        return None
    return proc.stdout if proc.returncode == 0 else None


def commit(root=ROOT):
    """'commit 52010d7', with ' (with uncommitted changes)' when tracked files differ from it."""
    head = _git(root, "rev-parse", "--short", "HEAD")
    if not head or not head.strip():
        return UNKNOWN
    status = _git(root, "status", "--porcelain", "--untracked-files=no")
    state = (" (working tree state unknown)" if status is None
             else " (with uncommitted changes)" if status.strip() else "")
    return f"commit {head.strip()}{state}"


def command(module, argv=None):
    """The command line of `python3 -m module` with its arguments (sys.argv[1:] when None)."""
    args = sys.argv[1:] if argv is None else list(argv)
    return shlex.join(["python3", "-m", module, *map(str, args)])


def run_line(command, jobs, unit="jobs", root=ROOT, prefix="Run:"):
    """One line naming the run: `command` on the commit, jobs (or threads) on the host's cores,
    today's date."""
    return (f"{prefix} `{command}` on {commit(root)}, {jobs} {unit} on {cores()}, "
            f"{datetime.date.today().isoformat()}.")


def cores():
    """'a host of 8 cores', or '6 of the host's 8 cores' when the process may use only some
    (taskset): the cores the run had, not only the ones the machine has."""
    host = os.cpu_count()
    usable = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else host
    if host and usable and usable < host:
        return f"{usable} of the host's {host} cores"
    return f"a host of {host or 'unknown'} cores"
