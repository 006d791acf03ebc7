"""netgen LVS of an extracted netlist against the hand-written schematic.

A cell is compared as a netlist uses it: both sides are wrapped in a top cell that instantiates
the cell once, the schematic BY POSITION in the cell's interface order (library.yaml `pins`, the
Verilog model's port order) and the layout by pin name (Magic orders its ports as it likes). A
schematic whose .subckt line lists two pins in another order then wires them crosswise and
netgen's top level fails pin matching. netgen matches pins by name inside a cell, so without the
wrapper such a schematic matched uniquely.

The verdict reads netgen's exit status and its report: the report must exist and end with the
"Final result:" line, which must say "Circuits match uniquely."; no pin, property or net
mismatch may appear anywhere in it. Anything else is a failure naming the file.
"""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import HUNG_TOOL_S, NETGEN_SETUP, ToolError
from ..characterize.spice import subckt_ports

MATCH = "Circuits match uniquely."
FINAL = "Final result:"
# any of these anywhere in the report (case ignored) is a failure: in a hierarchical compare
# netgen's final result still reads "Circuits match uniquely." when a subcell matched "with
# property errors" (a W or L past tolerance), and lists those cells after it
MISMATCH_TEXTS = ("do not match", "property errors", "failed pin matching", "**mismatch**",
                  "(no matching pin)")
WRAP_PREFIX = "uvt_pos__"


@dataclass
class LvsResult:
    match: bool
    reasons: list


def final_result(report_text, where="netgen report"):
    """The text after netgen's last 'Final result:' line; ToolError when there is none (a
    report cut short, or a run that died before its verdict)."""
    found = re.findall(rf"^{re.escape(FINAL)}\s*(.*)$", report_text, re.M)
    if not found:
        raise ToolError(f"netgen: no '{FINAL}' line in {where} (truncated or no verdict)")
    return found[-1].strip()


def judge(report_text, where="netgen report"):
    """Pass only if netgen's final result is a unique match and no mismatch of any kind is
    reported; ToolError when the report has no final result."""
    reasons = []
    final = final_result(report_text, where)
    if final != MATCH:
        reasons.append(f"final result: {final}")
    reasons += mismatches(report_text)
    return LvsResult(not reasons, reasons)


def mismatches(report_text):
    """The MISMATCH_TEXTS found in a report."""
    text = report_text.lower()
    return [bad for bad in MISMATCH_TEXTS if bad in text]


def read_report(path):
    """The text of a netgen report; ToolError naming the file when there is none."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"netgen: no report {path}")
    return path.read_text()


def devices_in(spice_text):
    """Device lines (X, M, R, C, D ...) of a SPICE netlist, comments and directives left out."""
    return [line for line in spice_text.splitlines()
            if line.strip() and line.lstrip()[0] not in "*.+$"]


def judge_empty(report_text, layout_text, where="netgen report"):
    """A cell with no devices (fill, tap): netgen checks only its pins ("has no elements ...
    Not checked."), so it passes only if the layout has no device either, the report is
    complete (its final result is there) and every pin has its match (a pin shorted to another
    in the layout shows as "(no matching pin)")."""
    final_result(report_text, where)
    reasons = []
    layout_devices = devices_in(layout_text)
    if layout_devices:
        reasons.append(f"layout has devices, schematic none: {layout_devices[:2]}")
    if "Cell pin lists are equivalent." not in report_text:
        reasons.append("pin lists differ")
    reasons += mismatches(report_text)
    return LvsResult(not reasons, reasons)


def wrap(netlist, top, ports, by_position, out):
    """A netlist file with a top cell `uvt_pos__<top>` (ports: the interface order) holding one
    instance of `top`: by position in `ports` order (the schematic) or by pin name (the
    layout)."""
    netlist = Path(netlist).resolve()
    pins = ports if by_position else subckt_ports(netlist, top)
    lines = [f"* {top} instantiated {'by position' if by_position else 'by pin name'}",
             f".include {netlist}", f".subckt {WRAP_PREFIX}{top} {' '.join(ports)}",
             f"Xcell {' '.join(pins)} {top}", ".ends", ""]
    Path(out).write_text("\n".join(lines))
    return Path(out)


def run_netgen(layout_spice, schematic_spice, top, workdir):
    """netgen on two netlists (top cell `top` in each); the report's text. ToolError on a
    non-zero exit or a missing report."""
    report = workdir / "lvs.out"
    if report.exists():
        report.unlink()
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {top}",
           f"{Path(schematic_spice).resolve()} {top}", str(NETGEN_SETUP), str(report)]
    proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=HUNG_TOOL_S)
    (workdir / "netgen.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise ToolError(f"netgen exited {proc.returncode}, see {workdir}/netgen.log")
    return report


def lvs(layout_spice, schematic_spice, top, workdir, ports=None):
    """LVS of cell `top`. With `ports` (the cell's interface order) the cell is compared as
    instantiated (module docstring); without, the two netlists' `top` cells are compared
    directly (a block: its own instances are written by position from the interface order)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if ports is None:
        layout, schematic, name = layout_spice, schematic_spice, top
    else:
        name = WRAP_PREFIX + top
        layout = wrap(layout_spice, top, ports, False, workdir / "layout_wrapped.spice")
        schematic = wrap(schematic_spice, top, ports, True, workdir / "schematic_wrapped.spice")
    report = run_netgen(layout, schematic, name, workdir)
    text = read_report(report)
    if not devices_in(schematic_body(Path(schematic_spice).read_text(), top)):
        return judge_empty(text, Path(layout_spice).read_text(), report)
    return judge(text, report)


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
