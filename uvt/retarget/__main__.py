"""Command line of the retargeter.

  python3 -m uvt.retarget read CELL.gds SCHEMATIC.spice [--cell NAME] [-o INTENT.yaml]
  python3 -m uvt.retarget cell CELL.gds SCHEMATIC.spice --name NEW --function F --kit K
                               [--cell NAME] [-o DIR]
  python3 -m uvt.retarget library [--jobs N]

`read` prints (or writes) the placement intent of a 2.72 um cell read from its layout and its
hand-written schematic. `cell` rebuilds a cell of your own on the 2.38 um template: it writes
uvt238__NEW.gds, uvt238__NEW.spice (the schematic the retargeter wrote) and NEW.yaml (the
library entry) into DIR. `library` (make retarget) rebuilds every cell of library_238.yaml's
`retarget` list into library/uvt238/retarget/, then builds and signs them off with the main job
and writes reports/retarget.md. A bad input stops with a message naming the file and the device
or net, exit status 1, and nothing written.
"""
import argparse
import os
import sys
from pathlib import Path

import yaml

from . import RetargetError
from .recognize import read_gds
from .reader import read_cell, schematic_of, write_intent, intent_yaml
from ..cells import DENSE_FILE, CellError, library_setting
from ..tech import read_yaml

ROOT = Path(__file__).resolve().parent.parent.parent


def top_cell(gds):
    """The only top cell of a GDS (the reader's default cell)."""
    layout = read_gds(gds)
    tops = [c.name for c in layout.top_cells()]
    if len(tops) != 1:
        raise RetargetError(f"{gds}: {len(tops)} top cells ({', '.join(tops) or 'none'}); name one with --cell")
    return tops[0]


def read_command(args):
    cell = args.cell or top_cell(args.gds)
    intent = read_cell(args.gds, args.spice, cell)
    for line in intent.unmatched:
        print(f"note: mirror not drawn matched: {line}", file=sys.stderr)
    if args.out:
        write_intent(intent, args.out, args.gds, args.spice, cell)
        print(f"{cell}: {len(intent.devices)} devices, {len(intent.slots)} slots -> {args.out}")
    else:
        print(intent_yaml(intent, args.gds, args.spice, cell), end="")
    return 0


def cell_command(args):
    """Rebuild one cell of the user's on the dense library's template."""
    from .library import Source, retarget_one, progress_line
    gds = Path(args.gds)
    cell = args.cell or top_cell(gds)
    sch = schematic_of(args.spice, cell)
    lib, template, _ = library_setting(DENSE_FILE, read_yaml(DENSE_FILE, CellError))
    source = Source(args.name, cell, Path(args.spice), Path(args.spice).read_text(), args.function,
                    args.kit, list(sch.ports), given=gds)
    out = Path(args.out)
    r = retarget_one(source, lib, template, out / "work")
    print(progress_line(r))
    if "error" in r:
        return 1
    out.mkdir(parents=True, exist_ok=True)
    full = f"{lib}__{args.name}"
    (out / f"{full}.spice").write_text(r["text"])
    (out / f"{args.name}.yaml").write_text(yaml.safe_dump(r["entry"], sort_keys=False,
                                                           default_flow_style=None, width=100))
    (out / f"{full}.gds").write_bytes(Path(r["gds"]).read_bytes())
    print(f"wrote {full}.gds, {full}.spice and {args.name}.yaml to {out}")
    return 0


def library_command(args):
    """make retarget: rebuild the list, build and sign off the rebuilt cells, write the report."""
    from .library import retarget_all, progress_line
    from .report import write_report
    from .. import flow, runinfo
    run = runinfo.run_line(runinfo.command("uvt.retarget", ["library", "--jobs", str(args.jobs)]),
                           args.jobs)
    results = retarget_all(DENSE_FILE, args.jobs)
    built = [f"uvt238__{r['name']}" for r in results if "entry" in r]
    status, built_results = flow.build(["--jobs", str(args.jobs), "--cells",
                                        ",".join(built + ["uvt238__tap"]), "--build", args.build,
                                        "--reports", str(Path(args.build) / "reports")])
    write_report(results, Path(args.build), Path(args.reports) / "retarget.md", run,
                 committed=ROOT / "library")
    print("\nretargeted cells: source -> dense width, devices folded, sign-off")
    for r in results:
        signed = built_results.get(f"uvt238__{r['name']}", {})
        print(progress_line(r) + ("" if "error" in r else
                                  f", DRC {signed.get('drc', 'not run')}, LVS {signed.get('lvs', 'not run')}"))
    failed = [r["name"] for r in results if "error" in r]
    print(f"{len(results) - len(failed)} retargeted, {len(failed)} failed" +
          (f" ({', '.join(failed)})" if failed else ""))
    return 1 if failed or status else 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m uvt.retarget", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="command", required=True)
    rd = sub.add_parser("read", help="placement intent of a cell from its GDS and schematic")
    rd.add_argument("gds")
    rd.add_argument("spice")
    rd.add_argument("--cell", help="cell (and subckt) name; default the GDS's top cell")
    rd.add_argument("-o", "--out", help="write the intent here (default: print it)")
    ce = sub.add_parser("cell", help="rebuild a cell of your own on the 2.38 um template")
    ce.add_argument("gds")
    ce.add_argument("spice")
    ce.add_argument("--cell", help="cell (and subckt) name; default the GDS's top cell")
    ce.add_argument("--name", required=True, help="the dense cell's name (uvt238__NAME)")
    ce.add_argument("--function", required=True, help="its outputs, e.g. 'Y = !(A & B)'")
    ce.add_argument("--kit", required=True, help="the sky130_fd_sc_hd cell it is compared with")
    ce.add_argument("-o", "--out", default="retargeted", help="output folder")
    li = sub.add_parser("library", help="rebuild library_238.yaml's retarget list (make retarget)")
    li.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    li.add_argument("--build", default=str(ROOT / "build"))
    li.add_argument("--reports", default=str(ROOT / "reports"))
    args = ap.parse_args(argv)
    try:
        return {"read": read_command, "cell": cell_command, "library": library_command}[args.command](args)
    except (RetargetError, CellError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
