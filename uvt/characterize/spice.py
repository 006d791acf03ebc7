"""ngspice plumbing shared by every bench: model header per corner, ports of an extracted
subckt, one batch ngspice session per call, and the one reader of what a session leaves behind
(its `UVT tag k=v` echo lines, its wrdata waveforms, a sample time on them). ngspice starts with
-n: a user's ~/.spiceinit must not change results.

A check that cannot run or read its input fails: a session that exits non-zero, a log without a
line, key or number the bench echoed, a wrdata file that is missing, has no header, a row of the
wrong width, an unreadable number or not the column asked for, and a sample time outside the
simulated span each raise ToolError naming ngspice, the file and what is missing. No reader turns
a missing value into a number, a default or an empty list."""
from bisect import bisect_left
import math
import os
import re
import subprocess
import threading
from pathlib import Path

from ..verify import HUNG_TOOL_S, PDK, ToolError

MODELS = PDK / "libs.tech/combined/sky130.lib.spice"


def subckt_ports(netlist, name):
    """Port order of .subckt `name` in a SPICE file (continuation lines joined)."""
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise ToolError(f"{netlist}: no .subckt {name}")
    return [p for p in m.group(1).split() if "=" not in p]


def header(corner, netlist):
    """Models, the DUT netlist, temperature and supplies (VPB/VNB tied to the rails)."""
    return "\n".join([
        f"* bench at {corner.liberty_name}",
        f".lib {MODELS} {corner.lib}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        ".option scale=1.0u",
        f"Vvpwr VPWR 0 {corner.vdd:g}",
        "Vvgnd VGND 0 0",
    ])


def instance(name, ports, cell):
    """DUT instance with power pins bound to the rails (VPB->VPWR, VNB->VGND)."""
    bind = {"VPB": "VPWR", "VNB": "VGND"}
    return f"Xdut {' '.join(bind.get(p, p) for p in ports)} {cell}"


CPU_MARK = "ngspice CPU time (seconds) = "
ANALYSIS_MARK = "Total analysis time"
TRANSIENT_MARK = "No. of Data Rows"      # printed once at the end of every analysis


def _cpu_seconds(pid):
    """User + system CPU seconds of a running process (/proc/<pid>/stat), None once it is gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def _session(path, workdir, env, timeout):
    """ngspice -b on `path`, its output line-buffered (stdbuf) and read as it comes: after each
    'Total analysis time' line (an `rusage time` in the deck) a line CPU_MARK + the process's CPU
    seconds so far. ngspice's own analysis time is wall clock and grows with the host's load;
    the CPU time does not. Returns the whole log and ngspice's exit status."""
    proc = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-n", "-b", str(path)], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env=env)
    timer = threading.Timer(timeout, proc.kill)
    timer.start()
    lines = []
    try:
        for line in proc.stdout:
            lines.append(line)
            if line.startswith(ANALYSIS_MARK):
                cpu = _cpu_seconds(proc.pid)
                if cpu is not None:
                    lines.append(f"{CPU_MARK}{cpu:.2f}\n")
        proc.wait()
    finally:
        timer.cancel()
    if proc.returncode < 0:
        lines.append(f"Error: ngspice killed (hung after {timeout} s, or signal {-proc.returncode})\n")
    return "".join(lines), proc.returncode


def cpu_marks(log):
    """The CPU seconds written after each `rusage time` of a session (see _session): printed
    information, never a pass/fail limit."""
    return [float(x) for x in re.findall(re.escape(CPU_MARK) + r"([0-9.]+)", log)]


def analyses_between_marks(log):
    """How many analyses ran before the first `rusage time` of a session and between each two
    (the count that bounds a bisection; see robust.py)."""
    counts = [0]
    for line in log.splitlines():
        if line.startswith(TRANSIENT_MARK):
            counts[-1] += 1
        elif line.startswith(ANALYSIS_MARK):
            counts.append(0)
    return counts[:-1]


def log_path(workdir, name):
    """Where `run` writes the log of session `name` in `workdir`."""
    return Path(workdir).resolve() / f"{name}.log"


def run(deck, workdir, name, tolerate=(), timeout=HUNG_TOOL_S):
    """Run one ngspice batch session on `deck`; returns its log (also written to
    log_path(workdir, name)). Fails on a non-zero exit status (ngspice exits 0 after a good run,
    a failed `meas` included; 1 on a missing include, model file or library section) and on a
    log that says the deck did not run as written (NOT_RUN_AS_WRITTEN); log lines starting with
    one of `tolerate` are not errors (a bench whose measurement may find no crossing, e.g. a
    gate that does not evaluate)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.spice"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log, status = _session(path, workdir, env, timeout)
    log_file = log_path(workdir, name)
    log_file.write_text(log)
    if status != 0:
        first = next((line.strip() for line in log.splitlines() if "error" in line.lower()),
                     "no error line in the log")
        raise ToolError(f"ngspice: exit status {status} on {path} ({first}); see {log_file}")
    checked = "\n".join(line for line in log.splitlines()
                        if not any(line.startswith(t) for t in tolerate))
    for bad in NOT_RUN_AS_WRITTEN:
        if bad in checked:
            raise ToolError(f"ngspice: '{bad.strip()}' in {log_file}")
    return log


# log text of a session that did not run as its deck says, though ngspice may exit 0: a missing
# model bin, an error, an aborted analysis, and (warnings only, exit 0) a .control command ngspice
# does not know or an element line it dropped ("Warning: 'r1 a b' is not a valid resistor instance
# line, ignored!")
NOT_RUN_AS_WRITTEN = ("could not find a valid modelname", "Error: ", "simulation(s) aborted",
                      "no such command available", "instance line, ignored")


def read_log(path):
    """The text of a session log; a missing log is a ToolError naming it."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"ngspice: log {path} is missing")
    return path.read_text()


UVT_LINE = re.compile(r"^UVT (\S+)(.*)$", re.M)


def echo(tag, keys):
    """The .control line that prints the vectors `keys` as 'UVT tag k=v ...', the line
    `results` reads back (a bench passes the same keys to both)."""
    return f"echo UVT {tag} " + " ".join(f"{k}=$&{k}" for k in keys)


def _number(text):
    """A finite float from a log or wrdata field, or None when it is anything else."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


PROBLEMS_SHOWN = 5      # a log missing many values names this many, then the count of the rest


def results(log, log_path, expect):
    """{tag: {key: float}} of the `echo UVT tag k=v ...` lines of a session, for the tags and
    keys the bench printed (`expect`: {tag: keys}). The one reader of these lines: a tag without
    its line or with two, a key missing from its line, a field that is not key=value and a value
    that is not a finite number (a `meas` that failed echoes an empty value) are each a problem;
    any problem raises one ToolError naming ngspice, the log and every tag/key (the first
    PROBLEMS_SHOWN). A bench whose measurement may legitimately fail says so in its deck
    (`let d = -1` before the `meas`: the value stays a number)."""
    lines = {}
    for m in UVT_LINE.finditer(log):
        if m.group(1) in expect:
            lines.setdefault(m.group(1), []).append(m.group(2))
    out, problems = {}, []
    for tag, keys in expect.items():
        found = lines.get(tag, [])
        if len(found) != 1:
            problems.append(f"{'no line' if not found else f'{len(found)} lines'} 'UVT {tag}'")
            continue
        fields = {}
        for kv in found[0].split():
            key, eq, value = kv.partition("=")
            if not eq:
                problems.append(f"UVT {tag}: field {kv!r} is not key=value")
            fields[key] = value if eq else None
        vals = {}
        for key in keys:
            if key not in fields:
                problems.append(f"UVT {tag}: no value for '{key}'")
            elif fields[key] is None:
                continue            # reported above: not key=value
            elif _number(fields[key]) is None:
                problems.append(f"UVT {tag} {key}: {fields[key]!r} is not a number")
            else:
                vals[key] = _number(fields[key])
        out[tag] = vals
    if problems:
        more = len(problems) - PROBLEMS_SHOWN
        raise ToolError(f"ngspice: {log_path}: " + "; ".join(problems[:PROBLEMS_SHOWN]) +
                        (f"; and {more} more" if more > 0 else ""))
    return out


def read_results(path, expect):
    """results() of the log file at `path` (missing: ToolError)."""
    return results(read_log(path), path, expect)


def read_wrdata(path, columns=()):
    """Columns {name: [float]} of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames (the first column is the scale, time). The file must exist, start with its
    header of names, hold at least one row, every row as wide as the header and every field a
    finite number, the scale must not decrease, and every name of `columns` (the ones the
    caller reads) must be there; otherwise ToolError naming the file and the line or column."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"ngspice: wrdata {path} is missing")
    lines = path.read_text().split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    names = lines[0].split() if lines else []
    if not names or any(_is_number(n) for n in names):
        raise ToolError(f"ngspice: wrdata {path}: no header of column names on line 1")
    missing = [c for c in columns if c not in names]
    if missing:
        raise ToolError(f"ngspice: wrdata {path}: no column {', '.join(missing)} "
                        f"(header: {' '.join(names)})")
    if len(lines) < 2:
        raise ToolError(f"ngspice: wrdata {path}: no data rows after the header")
    cols = {n: [] for n in names}
    for k, line in enumerate(lines[1:], 2):
        vals = line.split()
        if len(vals) != len(names):
            raise ToolError(f"ngspice: wrdata {path}: line {k} has {len(vals)} fields, the header "
                            f"{len(names)}")
        for n, v in zip(names, vals):
            if _number(v) is None:
                raise ToolError(f"ngspice: wrdata {path}: line {k} column {n}: {v!r} is not a number")
            cols[n].append(_number(v))
    scale = cols[names[0]]
    for k in range(1, len(scale)):
        if scale[k] < scale[k - 1]:
            raise ToolError(f"ngspice: wrdata {path}: {names[0]} decreases at line {k + 2}")
    return cols


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _inside(time, t, path):
    """Raise unless sample time `t` (s) lies inside the data's span [first, last]."""
    if not time[0] <= t <= time[-1]:
        raise ToolError(f"ngspice: wrdata {path}: sample at {t * 1e9:g} ns is outside the "
                        f"simulated span {time[0] * 1e9:g} .. {time[-1] * 1e9:g} ns")


def nearest_index(time, t, path):
    """Index of the sample nearest to time `t` (s; the first of two equally near), which must
    lie inside the data's span (data cut short is not a reading)."""
    _inside(time, t, path)
    i = bisect_left(time, t)
    if i > 0 and (i == len(time) or t - time[i - 1] <= time[i] - t):
        return i - 1
    return i


def index_at_or_after(time, t, path):
    """Index of the first sample at or after time `t` (s), which must lie inside the span."""
    _inside(time, t, path)
    return bisect_left(time, t)
