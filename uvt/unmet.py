"""The one list of figures not yet met: every cell, view, block, tool, fault class and measured
figure of the three milestones that is not built or not at its target, one row each, in
uvt/unmet.yaml. reports/unmet.md is generated from it; the gate prints it just before its last
line with its count (`unmet: N`); `make release` refuses to tag while it holds a row.

A row is a mapping:
    id         short unique name
    milestone  1, 2 or 3
    kind       figure | cell | view | block | tool | fault
    figure     what is measured or built
    target     what it must reach
    measured   what was measured, or "not built"
    issue      the issue that builds or fixes it, or null with a `why`
    why        (optional) the measured reason it is not met
    cell, vs_kit  (optional, together) a figure against the kit read from reports/comparison.md
               (vs_kit: area, delay or energy); the tests hold these rows to that report

    python3 -m uvt.unmet [--write] [--print] [--release] [--file FILE]
"""
import argparse
import sys
from pathlib import Path

from .tech import read_yaml

ROOT = Path(__file__).resolve().parent.parent
UNMET_YAML = Path(__file__).resolve().parent / "unmet.yaml"
REPORT = ROOT / "reports" / "unmet.md"
REQUIRED = ("id", "milestone", "kind", "figure", "target", "measured", "issue")
KINDS = ("figure", "cell", "view", "block", "tool", "fault")
VS_KIT = ("area", "delay", "energy")


class UnmetError(ValueError):
    """The unmet list is malformed: the message names the file, the row and the field."""


def _text(path, where, row, field):
    value = row[field]
    if not isinstance(value, str) or not value.strip():
        raise UnmetError(f"{path}: {where}: field '{field}' must be a non-empty text")
    return value


def _check_row(path, k, row, seen):
    if not isinstance(row, dict):
        raise UnmetError(f"{path}: row {k}: must be a mapping of {', '.join(REQUIRED)}")
    where = f"row {k} ({row.get('id', 'no id')})"
    for field in REQUIRED:
        if field not in row:
            raise UnmetError(f"{path}: {where}: missing field '{field}'")
    unknown = set(row) - set(REQUIRED) - {"why", "cell", "vs_kit"}
    if unknown:
        raise UnmetError(f"{path}: {where}: unknown field(s) {', '.join(sorted(unknown))}")
    for field in ("id", "figure", "target", "measured"):
        _text(path, where, row, field)
    if row["id"] in seen:
        raise UnmetError(f"{path}: {where}: field 'id' repeats an earlier row")
    seen.add(row["id"])
    if row["milestone"] not in (1, 2, 3):
        raise UnmetError(f"{path}: {where}: field 'milestone' must be 1, 2 or 3")
    if row["kind"] not in KINDS:
        raise UnmetError(f"{path}: {where}: field 'kind' must be one of {', '.join(KINDS)}")
    if row["issue"] is None:
        if "why" not in row:
            raise UnmetError(f"{path}: {where}: field 'issue' is null and no 'why' says why")
    elif isinstance(row["issue"], bool) or not isinstance(row["issue"], int):
        raise UnmetError(f"{path}: {where}: field 'issue' must be an issue number or null")
    if "why" in row:
        _text(path, where, row, "why")
    if ("cell" in row) != ("vs_kit" in row):
        raise UnmetError(f"{path}: {where}: fields 'cell' and 'vs_kit' go together")
    if "vs_kit" in row and row["vs_kit"] not in VS_KIT:
        raise UnmetError(f"{path}: {where}: field 'vs_kit' must be one of {', '.join(VS_KIT)}")


def load(path=UNMET_YAML):
    """The rows of the unmet list, validated; UnmetError names the file, row and field."""
    path = Path(path)
    rows = read_yaml(path, UnmetError)
    if rows is None:
        return []
    if not isinstance(rows, list):
        raise UnmetError(f"{path}: top level must be a list of rows")
    seen = set()
    for k, row in enumerate(rows):
        _check_row(path, k, row, seen)
    return rows


def _cell(text):
    return str(text).replace("|", "/").replace("\n", " ").strip()


def _issue(row):
    return f"#{row['issue']}" if row["issue"] is not None else "none yet"


def render(rows):
    """reports/unmet.md: the whole list as one table, by milestone."""
    lines = ["# Figures not yet met", "",
             "Generated from uvt/unmet.yaml by `make unmet` (`python3 -m uvt.unmet --write`); the "
             "gate prints this list before its last line and `make release` refuses to tag while "
             "it holds a row. Kinds: figure (measured, off target), cell, view, block, tool "
             "(not built), fault (a damage class the gate does not show caught yet).", "",
             f"{len(rows)} rows.", "",
             "| id | milestone | kind | figure | target | measured | issue | why |",
             "|---|---|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda r: r["milestone"]):
        lines.append("| " + " | ".join(_cell(v) for v in (
            row["id"], row["milestone"], row["kind"], row["figure"], row["target"],
            row["measured"], _issue(row), row.get("why", ""))) + " |")
    return "\n".join(lines) + "\n"


def summary_lines(rows):
    """The gate's short form: one line a row, then the count."""
    lines = [f"  M{r['milestone']} {r['kind']:<6} {r['id']:<28} {_cell(r['measured'])[:60]:<60} "
             f"({_issue(r)})" for r in sorted(rows, key=lambda r: r["milestone"])]
    return lines + [f"unmet: {len(rows)}"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", type=Path, default=UNMET_YAML)
    ap.add_argument("--write", action="store_true", help="regenerate reports/unmet.md")
    ap.add_argument("--print", action="store_true", help="print the list and its count")
    ap.add_argument("--release", action="store_true", help="exit 1 while the list holds a row")
    args = ap.parse_args(argv)
    try:
        rows = load(args.file)
    except UnmetError as e:
        sys.exit(str(e))
    if args.write:
        REPORT.write_text(render(rows))
        print(f"{REPORT}: {len(rows)} rows")
    if args.print:
        print("\n".join(summary_lines(rows)))
    if args.release and rows:
        print(f"release refused: {len(rows)} figures not yet met ({args.file}, {REPORT})")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
