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


def devices_in(spice_text):
    """Device lines (X, M, R, C, D ...) of a SPICE netlist, comments and directives left out."""
    return [line for line in spice_text.splitlines()
            if line.strip() and line.lstrip()[0] not in "*.+$"]


def judge_empty(report_text, layout_text):
    """A cell with no devices (fill, tap): netgen checks only its pins ("has no elements ...
    Not checked."), so it passes only if the layout has no device either and every pin has its
    match (a pin shorted to another in the layout shows as "(no matching pin)")."""
    reasons = []
    layout_devices = devices_in(layout_text)
    if layout_devices:
        reasons.append(f"layout has devices, schematic none: {layout_devices[:2]}")
    if "Cell pin lists are equivalent." not in report_text:
        reasons.append("pin lists differ")
    if "(no matching pin)" in report_text:
        reasons.append("a pin has no match (shorted or missing in the layout)")
    for bad in ("do not match", "Property errors", "failed pin matching"):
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
    if not devices_in(schematic_body(Path(schematic_spice).read_text(), top)):
        return judge_empty(report.read_text(), Path(layout_spice).read_text())
    return judge(report.read_text())


def schematic_body(text, top):
    """The lines of subckt `top` in a SPICE text."""
    body, inside = [], False
    for line in text.splitlines():
        tok = line.split()
        if tok[:2] == [".subckt", top]:
            inside = True
        elif tok[:1] == [".ends"] and inside:
            break
        elif inside:
            body.append(line)
    return "\n".join(body)
