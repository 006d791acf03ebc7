"""OpenSTA in batch on a Tcl script: `sta -no_init`, so that a user's ~/.sta cannot change what
the library's timing checks read.

A run is judged on its exit status and its log: `run` raises ToolError when sta exits non-zero
(a Tcl error in the script, an unreadable Liberty or netlist: measured, sta then exits 1) and
writes the log beside the script; `read_log` requires the marker line printed after the
script, so a log cut anywhere fails. `paths` reads the path reports of `report_checks` from a log
and raises when there is none, when one stops before its slack line (a truncated log), or when
a number in it does not read; callers judge the paths, never a substring of the text.
"""
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import HUNG_TOOL_S, ToolError

EDGES = ("^", "v")          # rise and fall marks of a path point
END_MARK = "UVT_STA_END"    # printed after the caller's script: a log without it is cut short
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")


@dataclass
class PathReport:
    startpoint: str         # as printed, e.g. "a (input port clocked by vclk)"
    endpoint: str
    points: list = field(default_factory=list)   # (pin, cell or 'in'/'out', edge, time ns)
    lines: list = field(default_factory=list)    # every other described line: (values, text)
    arrival: float = None
    required: float = None
    slack: float = None
    met: bool = None

    def pins(self):
        return [p for p, _, _, _ in self.points]

    def described(self, text):
        """The lines whose description contains `text` (e.g. 'library setup time')."""
        return [d for _, d in self.lines if text in d]


def run(tcl):
    """Run `sta` on the script `tcl` (as <tcl>.run.tcl, the script with END_MARK printed last);
    writes its stdout and stderr to <tcl>.log and returns that text (read_log). ToolError on a
    non-zero exit."""
    tcl = Path(tcl).resolve()
    script = tcl.with_suffix(".run.tcl")
    script.write_text(tcl.read_text() + f'\nputs "{END_MARK}"\n')
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=HUNG_TOOL_S)
    log = tcl.with_suffix(".log")
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-5:])
        raise ToolError(f"sta exited {proc.returncode} on {script}, see {log}:\n{tail}")
    return read_log(log)


def read_log(log):
    """The text of an sta log that reached the end of its script; ToolError naming the log when
    it is missing or has no END_MARK line (cut short)."""
    log = Path(log)
    if not log.exists():
        raise ToolError(f"sta: log {log} not found")
    text = log.read_text()
    if not re.search(rf"^{END_MARK}$", text, re.M):
        raise ToolError(f"sta: log {log} has no {END_MARK} line: it is cut short")
    return text


def _number(word, what, log):
    try:
        return float(word)
    except ValueError:
        raise ToolError(f"sta: {what} '{word}' is not a number in {log}") from None


def _is_point(words, edge):
    """A path point: values, an edge mark, then `pin (cell)`."""
    rest = words[edge + 1:] if edge is not None else []
    return len(rest) == 2 and rest[1].startswith("(") and rest[1].endswith(")")


def _read_line(path, line, log):
    """One line of a path report into `path` (a point, a total, the slack, or another line)."""
    words, text = line.split(), line.rstrip()
    if not words or set(text.strip()) <= {"-"} or words[0] in ("Cap", "Slew", "Delay", "Time",
                                                               "Path"):
        return
    edge = next((k for k, w in enumerate(words) if w in EDGES), None)
    where = f"the path to {path.endpoint}"
    if text.endswith(("slack (MET)", "slack (VIOLATED)")):
        path.slack = _number(words[0], f"slack of {where}", log)
        path.met = words[-1] == "(MET)"
    elif text.endswith("data arrival time"):
        if path.arrival is None:
            path.arrival = _number(words[0], f"data arrival time of {where}", log)
    elif text.endswith("data required time"):
        if path.required is None:
            path.required = _number(words[0], f"data required time of {where}", log)
    elif _is_point(words, edge):
        if edge == 0:
            raise ToolError(f"sta: point {words[1]} on {where} has no time in {log}")
        values = [_number(w, f"value of {words[edge + 1]} on {where}", log) for w in words[:edge]]
        path.points.append((words[edge + 1], words[edge + 2][1:-1], words[edge], values[-1]))
    else:
        k = next((k for k, w in enumerate(words) if not NUMBER.fullmatch(w)), len(words))
        path.lines.append(([float(w) for w in words[:k]], " ".join(words[k:])))


def paths(text, log):
    """The path reports (report_checks) of an sta log, in order: ToolError naming the log when
    there is none ('No paths found.' or no report), when one has no slack line, or when one of
    its numbers does not read."""
    if "No paths found." in text:
        raise ToolError(f"sta: 'No paths found.' in {log}")
    blocks = re.split(r"^Startpoint: ", text, flags=re.M)[1:]
    if not blocks:
        raise ToolError(f"sta: no path report (Startpoint:) in {log}")
    out = []
    for block in blocks:
        end = re.search(r"^Endpoint: (.*)$", block, re.M)
        if not end:
            raise ToolError(f"sta: the path from {block.splitlines()[0]} has no Endpoint in {log}")
        path = PathReport(block.splitlines()[0].strip(), end.group(1).strip())
        body = block[end.end():]
        stop = re.search(r"^.*slack \((MET|VIOLATED)\).*$", body, re.M)
        for line in body[:stop.end() if stop else len(body)].splitlines():
            _read_line(path, line, log)
        if path.slack is None:
            raise ToolError(f"sta: the path to {path.endpoint} has no slack line in {log} "
                            f"(the report stops early)")
        if path.arrival is None or not path.points:
            raise ToolError(f"sta: the path to {path.endpoint} has no data arrival time or no "
                            f"point in {log}")
        out.append(path)
    return out
