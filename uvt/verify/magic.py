"""Magic 8.3 runners: full-style DRC on a flattened layout, and extraction for LVS."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import HUNG_TOOL_S, MAGICRC, ToolError


def run_magic(script, workdir, log_name):
    """Run a Magic Tcl script in batch mode inside workdir; returns stdout text."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{log_name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                          cwd=workdir, capture_output=True, text=True, timeout=HUNG_TOOL_S)
    (workdir / f"{log_name}.log").write_text(proc.stdout + proc.stderr)
    return proc.stdout


@dataclass
class DrcResult:
    count: int
    why: list

    @property
    def clean(self):
        return self.count == 0


def drc(gds, top, workdir):
    """Magic drc(full) on the flattened top cell: DrcResult with the error count and reasons."""
    script = f"""
gds read {Path(gds).resolve()}
load {top}
select top cell
flatten {top}_flat
load {top}_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
puts "UVT_DRC_AREA [box values]"
puts "UVT_DRC_COUNT $n"
foreach {{why boxes}} [drc listall why] {{ puts "UVT_DRC_WHY [llength $boxes] $why" }}
"""
    out = run_magic(script, workdir, "drc")
    m = re.search(r"UVT_DRC_COUNT (\d+)", out)
    area = re.search(r"UVT_DRC_AREA (-?\d+) (-?\d+) (-?\d+) (-?\d+)", out)
    if not m:
        raise ToolError(f"magic drc: no count in {workdir}/drc.log")
    # drc check only looks inside the box: an empty box would check nothing and "pass"
    if not area or int(area.group(3)) <= int(area.group(1)) or int(area.group(4)) <= int(area.group(2)):
        raise ToolError(f"magic drc: nothing was checked (empty box), see {workdir}/drc.log")
    why = re.findall(r"UVT_DRC_WHY (\d+ .*)", out)
    return DrcResult(int(m.group(1)), why)


def extract_lvs(gds, top, workdir):
    """Extract a cell for LVS (no parasitics); returns the path of the extracted SPICE."""
    out_spice = Path(workdir).resolve() / f"{top}.ext.spice"
    script = f"""
gds read {Path(gds).resolve()}
load {top}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o {out_spice}
"""
    run_magic(script, workdir, "extract")
    if not out_spice.exists():
        raise ToolError(f"magic extraction wrote no netlist, see {workdir}/extract.log")
    return out_spice


def extract_pex(gds, top, workdir):
    """Extract with parasitics for simulation: coupling capacitance (cthresh 0) and resistance
    through extresist. Returns the path of the extracted SPICE."""
    workdir = Path(workdir).resolve()
    out_spice = workdir / f"{top}.pex.spice"
    script = f"""
gds read {Path(gds).resolve()}
load {top}
select top cell
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out_spice}
"""
    if out_spice.exists():
        out_spice.unlink()
    run_magic(script, workdir, "pex")
    if not out_spice.exists():
        raise ToolError(f"magic parasitic extraction wrote no netlist, see {workdir}/pex.log")
    return out_spice
