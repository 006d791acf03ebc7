"""Magic 8.3 runners: full-style DRC on a flattened layout, and extraction for LVS.

Each run is judged on its exit status and its log together. Magic exits 0 even when its script
stops at a Tcl error (measured: the rest of the script is skipped), so every script ends with a
marker line (`UVT_<STEP>_END`) and a log without it is a run that did not finish. The DRC
verdict is read from the log file (`parse_drc_log`), so a damaged copy goes through the same
code as a real run.
"""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import HUNG_TOOL_S, MAGICRC, ToolError


def _end_marker(log_name):
    return f"UVT_{log_name.upper()}_END"


def run_magic(script, workdir, log_name):
    """Run a Magic Tcl script in batch mode inside workdir; returns the log path (stdout then
    stderr). ToolError on a non-zero exit; the caller reads the log (read_log, parse_drc_log),
    which requires the end marker."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{log_name}.tcl"
    tcl.write_text(script + f'\nputs "{_end_marker(log_name)}"\nquit -noprompt\n')
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                          cwd=workdir, capture_output=True, text=True, timeout=HUNG_TOOL_S)
    log = workdir / f"{log_name}.log"
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise ToolError(f"magic exited {proc.returncode} on {tcl}, see {log}")
    return log


def _load(gds, top):
    """Tcl that reads the GDS and loads `top`, stopping the script with a Tcl error when the
    file holds no such cell (Magic would otherwise create an empty cell and check nothing)."""
    gds = Path(gds).resolve()
    return (f"gds read {gds}\n"
            f"if {{[lsearch -exact [cellname list allcells] {top}] < 0}} "
            f"{{ error \"UVT_NO_CELL {top} in {gds}\" }}\n"
            f"load {top}")


def _log_text(log, log_name):
    log = Path(log)
    if not log.exists():
        raise ToolError(f"magic {log_name}: log {log} not found")
    return log.read_text()


def _require_end(text, log, log_name):
    """ToolError naming the log (and Magic's first error line) when it lacks the end marker."""
    if _end_marker(log_name) not in text:
        raise ToolError(f"magic {log_name}: {log} has no {_end_marker(log_name)} line: the "
                        f"script stopped early ({_first_error(text) or 'a truncated log'})")


def _first_error(text):
    """Magic's first error line in a log ('Error parsing ...' when its script stopped), or ''."""
    return next((line for line in text.splitlines() if line.startswith("Error")), "")


def read_log(log, log_name):
    """The text of a Magic log that ran to its end marker; ToolError naming the log when it is
    missing or stops early."""
    text = _log_text(log, log_name)
    _require_end(text, log, log_name)
    return text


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
{_load(gds, top)}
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
    return parse_drc_log(run_magic(script, workdir, "drc"))


def parse_drc_log(log):
    """DrcResult from a Magic DRC log: ToolError naming the log when it is missing or cut short,
    or its count or check-box line is absent or not numbers (the verdict's lines are looked for
    first, so a log cut before them says which is missing)."""
    text = _log_text(log, "drc")
    count = re.search(r"^UVT_DRC_COUNT(.*)$", text, re.M)
    area = re.search(r"^UVT_DRC_AREA(.*)$", text, re.M)
    stopped = f" ({_first_error(text)})" if _first_error(text) else ""
    if not count:
        raise ToolError(f"magic drc: no UVT_DRC_COUNT line (the error count) in {log}{stopped}")
    if not area:
        raise ToolError(f"magic drc: no UVT_DRC_AREA line (the checked box) in {log}{stopped}")
    if not re.fullmatch(r" \d+", count.group(1)):
        raise ToolError(f"magic drc: error count '{count.group(1).strip()}' is not a number in {log}")
    box = area.group(1).split()
    if len(box) != 4 or not all(re.fullmatch(r"-?\d+", v) for v in box):
        raise ToolError(f"magic drc: check box '{area.group(1).strip()}' is not 4 numbers in {log}")
    x0, y0, x1, y1 = map(int, box)
    # drc check only looks inside the box: an empty box would check nothing and "pass"
    if x1 <= x0 or y1 <= y0:
        raise ToolError(f"magic drc: nothing was checked (empty box), see {log}")
    _require_end(text, log, "drc")
    why = re.findall(r"^UVT_DRC_WHY (\d+ .*)$", text, re.M)
    return DrcResult(int(count.group(1)), why)


def extract_lvs(gds, top, workdir):
    """Extract a cell for LVS (no parasitics); returns the path of the extracted SPICE."""
    workdir = Path(workdir).resolve()
    out_spice = workdir / f"{top}.ext.spice"
    script = f"""
{_load(gds, top)}
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o {out_spice}
"""
    if out_spice.exists():          # a stale netlist must not stand in for this run's
        out_spice.unlink()
    read_log(run_magic(script, workdir, "extract"), "extract")
    if not out_spice.exists() or not out_spice.stat().st_size:
        raise ToolError(f"magic extraction wrote no netlist, see {workdir}/extract.log")
    return out_spice


def extract_pex(gds, top, workdir):
    """Extract with parasitics for simulation: coupling capacitance (cthresh 0) and resistance
    through extresist. Returns the path of the extracted SPICE."""
    workdir = Path(workdir).resolve()
    out_spice = workdir / f"{top}.pex.spice"
    script = f"""
{_load(gds, top)}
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
    read_log(run_magic(script, workdir, "pex"), "pex")
    if not out_spice.exists() or not out_spice.stat().st_size:
        raise ToolError(f"magic parasitic extraction wrote no netlist, see {workdir}/pex.log")
    return out_spice
