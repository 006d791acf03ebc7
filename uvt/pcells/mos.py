"""MOS PCells: a row of gates on one diffusion island (shared source/drain), and a stand-alone
multi-finger transistor (nfet_01v8, pfet_01v8, pfet_01v8_hvt) with contacts on every
source/drain and gate contacts through npc.
"""
from . import ShapeSet
from .contacts import licon_column, poly_contact


def contact_pitch(tech, length):
    """Centre distance between a diffusion contact and the next one across a gate of `length`:
    licon.11 on both sides of the gate."""
    r = tech.rules
    return length + 2 * r["licon.11"] + r["licon.1"]


def diff_end_extension(tech):
    """Diffusion beyond the centre of an end contact (licon.5a)."""
    r = tech.rules
    return r["licon.1"] / 2 + r["licon.5a"]


def licon_rows(tech, y0, y1, end_rule="licon.5c"):
    """Contact centres (licon pitch) that fit in diffusion [y0, y1] with `end_rule` at both
    ends (licon.5c for diffusion, licon.7 for taps)."""
    r = tech.rules
    c, s, e = r["licon.1"], r["licon.2"], r[end_rule]
    rows, y = [], y0 + e + c / 2
    while y + c / 2 + e <= y1 + 1e-9:
        rows.append(round(y, 4))
        y += c + s
    return rows


def island(tech, x_first, x_last, y0, y1):
    """One diffusion island from the first to the last contact centre, height [y0, y1]."""
    s = ShapeSet()
    ext = diff_end_extension(tech)
    s.add("diff", x_first - ext, y0, x_last + ext, y1)
    return s


def gate_line(tech, x, length, y0, y1):
    """A vertical poly gate of `length` from y0 to y1."""
    s = ShapeSet()
    s.add("poly", x - length / 2, y0, x + length / 2, y1)
    return s


def mos(tech, kind, w, l, nf):
    """Stand-alone transistor of nf fingers: kind 'nfet_01v8', 'pfet_01v8' or 'pfet_01v8_hvt'.

    Returns (ShapeSet, terminals) where terminals maps 'g'/'sd<i>' to a point on its li1.
    Origin at the bottom-left of the diffusion; implants and nwell enclose it (nsd.5a, difftap.8).
    """
    if kind not in ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt"):
        raise ValueError(f"mos: unknown device kind '{kind}'")
    if nf < 1:
        raise ValueError("mos: nf must be >= 1")
    r = tech.rules
    pitch = contact_pitch(tech, l)
    ext = diff_end_extension(tech)
    s = ShapeSet()
    xs = [ext + i * pitch for i in range(nf + 1)]
    s.extend(island(tech, xs[0], xs[-1], 0.0, w))
    rows = licon_rows(tech, 0.0, w)
    terminals = {}
    for i, x in enumerate(xs):
        s.extend(licon_column(tech, x, rows))
        terminals[f"sd{i}"] = (x, rows[0])
    gate_y = w + r["licon.14"] + r["licon.1"] / 2
    for i in range(nf):
        gx = (xs[i] + xs[i + 1]) / 2
        s.extend(gate_line(tech, gx, l, -r["poly.8"], gate_y))
        s.extend(poly_contact(tech, gx, gate_y))
    # gates joined by a poly strap through the contacts
    half = (r["licon.1"] + 2 * r["licon.8a"]) / 2
    s.add("poly", xs[0] + pitch / 2, gate_y - half, xs[-1] - pitch / 2, gate_y + half)
    s.add("li1", xs[0] + pitch / 2, gate_y - r["li.1"] / 2, xs[-1] - pitch / 2, gate_y + r["li.1"] / 2)
    terminals["g"] = (xs[0] + pitch / 2, gate_y)
    enc = r["licon.15"]
    s.add("npc", xs[0] + pitch / 2 - r["licon.1"] / 2 - enc, gate_y - r["licon.1"] / 2 - enc,
          xs[-1] - pitch / 2 + r["licon.1"] / 2 + enc, gate_y + r["licon.1"] / 2 + enc)
    imp = r["nsd.5a"]
    x0, x1 = xs[0] - ext, xs[-1] + ext
    s.add("nsdm" if kind.startswith("n") else "psdm", x0 - imp, -imp, x1 + imp, w + imp)
    if kind.startswith("p"):
        well = r["difftap.8"]
        s.add("nwell", x0 - well, -well, x1 + well, w + well)
        if kind.endswith("hvt"):
            s.add("hvtp", x0 - well, -well, x1 + well, w + well)
    return s, terminals
