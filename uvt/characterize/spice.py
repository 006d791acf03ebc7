"""ngspice plumbing shared by every bench: model header per corner, ports of an extracted
subckt, one batch ngspice session per call. ngspice starts with -n: a user's ~/.spiceinit must
not change results."""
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
    the CPU time does not. Returns the whole log."""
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
    return "".join(lines)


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


def run(deck, workdir, name, tolerate=(), timeout=HUNG_TOOL_S):
    """Run one ngspice batch session on `deck`; returns its log. Fails on a missing model or a
    simulation that did not run; log lines starting with one of `tolerate` are not errors (a
    bench whose measurement may find no crossing, e.g. a gate that does not evaluate)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.spice"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = _session(path, workdir, env, timeout)
    (workdir / f"{name}.log").write_text(log)
    checked = "\n".join(line for line in log.splitlines()
                        if not any(line.startswith(t) for t in tolerate))
    for bad in ("could not find a valid modelname", "Error: ", "simulation(s) aborted"):
        if bad in checked:
            raise ToolError(f"ngspice: '{bad.strip()}' in {workdir}/{name}.log")
    return log


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    cols = {n: [] for n in names}
    for line in lines[1:]:
        vals = line.split()
        if len(vals) == len(names):
            for n, v in zip(names, vals):
                cols[n].append(float(v))
    return cols
