"""Command line of the retargeter.

  python3 -m uvt.retarget read CELL.gds SCHEMATIC.spice [--cell NAME] [-o INTENT.yaml]

reads a 2.72 um cell back from its layout and its hand-written schematic and prints (or
writes) its placement intent in library.yaml's form. A bad input stops with a message naming
the file and the device or net, exit status 1, and nothing written.
"""
import argparse
import sys

from . import RetargetError
from .recognize import read_gds
from .reader import read_cell, write_intent, intent_yaml


def top_cell(gds):
    """The only top cell of a GDS (the reader's default cell)."""
    layout = read_gds(gds)
    tops = [c.name for c in layout.top_cells()]
    if len(tops) != 1:
        raise RetargetError(f"{gds}: {len(tops)} top cells ({', '.join(tops) or 'none'}); name one with --cell")
    return tops[0]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m uvt.retarget", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="command", required=True)
    rd = sub.add_parser("read", help="placement intent of a cell from its GDS and schematic")
    rd.add_argument("gds")
    rd.add_argument("spice")
    rd.add_argument("--cell", help="cell (and subckt) name; default the GDS's top cell")
    rd.add_argument("-o", "--out", help="write the intent here (default: print it)")
    args = ap.parse_args(argv)
    try:
        cell = args.cell or top_cell(args.gds)
        intent = read_cell(args.gds, args.spice, cell)
    except RetargetError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for line in intent.unmatched:
        print(f"note: mirror not drawn matched: {line}", file=sys.stderr)
    if args.out:
        write_intent(intent, args.out, args.gds, args.spice, cell)
        print(f"{cell}: {len(intent.devices)} devices, {len(intent.slots)} slots -> {args.out}")
    else:
        print(intent_yaml(intent, args.gds, args.spice, cell), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
