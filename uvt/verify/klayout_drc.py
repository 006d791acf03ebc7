"""The kit's KLayout DRC deck (sky130A_mr.drc) with feol, beol and offgrid on, one thread unless
asked for more (the deck's own default is four, too many when checks run side by side)."""
import subprocess
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from . import HUNG_TOOL_S, KLAYOUT_DECK, ToolError


@dataclass
class KlayoutResult:
    rules_run: int
    violations: dict        # rule -> count

    @property
    def count(self):
        return sum(self.violations.values())

    @property
    def clean(self):
        # a run in which no rule executed is a failure, not a pass
        return self.rules_run > 0 and self.count == 0


def parse_lyrdb(path):
    root = ET.parse(path).getroot()
    cats = [c.findtext("name") for c in root.iter("category")]
    counts = {}
    items = root.find("items")
    for item in (items if items is not None else []):
        cat = (item.findtext("category") or "").strip("'\"")
        counts[cat] = counts.get(cat, 0) + 1
    return KlayoutResult(len(cats), counts)


def drc(gds, top, workdir, threads=1):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "klayout.lyrdb"
    if report.exists():
        report.unlink()
    cmd = ["klayout", "-b", "-r", str(KLAYOUT_DECK), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"]
    proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=HUNG_TOOL_S)
    (workdir / "klayout.log").write_text(proc.stdout + proc.stderr)
    if not report.exists():
        raise ToolError(f"klayout deck wrote no report, see {workdir}/klayout.log")
    return parse_lyrdb(report)
