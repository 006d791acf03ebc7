"""Tap PCells: a substrate (p+ in pwell) or well (n+ in nwell) tap with its licon column."""
from . import ShapeSet
from .contacts import licon_column
from .mos import licon_rows


def tap(tech, kind, x, y0, y1):
    """A tap column centred at x from y0 to y1: kind 'substrate' (psdm) or 'well' (nsdm)."""
    if kind not in ("substrate", "well"):
        raise ValueError(f"tap: unknown kind '{kind}'")
    r = tech.rules
    s = ShapeSet()
    half = r["licon.1"] / 2 + r["licon.5a"]
    s.add("tap", x - half, y0, x + half, y1)
    s.extend(licon_column(tech, x, licon_rows(tech, y0, y1, "licon.7")))
    imp = r["nsd.5a"]
    s.add("psdm" if kind == "substrate" else "nsdm", x - half - imp, y0 - imp, x + half + imp, y1 + imp)
    return s
