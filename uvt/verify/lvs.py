"""netgen LVS of an extracted netlist against the hand-written schematic."""
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import HUNG_TOOL_S, NETGEN_SETUP, ToolError


@dataclass
class LvsResult:
    match: bool
    reasons: list


def judge(report_text):
    """Pass only if netgen says the circuits match uniquely with no mismatch of any kind."""
    reasons = []
    if "Circuits match uniquely." not in report_text:
        reasons.append("no 'Circuits match uniquely.'")
    for bad in ("do not match", "Property errors", "failed pin matching", "Netlists do not match"):
        if bad in report_text:
            reasons.append(bad)
    return LvsResult(not reasons, reasons)


def lvs(layout_spice, schematic_spice, top, workdir):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "lvs.out"
    if report.exists():
        report.unlink()
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {top}",
           f"{Path(schematic_spice).resolve()} {top}",
           str(NETGEN_SETUP), str(report)]
    proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=HUNG_TOOL_S)
    (workdir / "netgen.log").write_text(proc.stdout + proc.stderr)
    if not report.exists():
        raise ToolError(f"netgen wrote no report, see {workdir}/netgen.log")
    return judge(report.read_text())
