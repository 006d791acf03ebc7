"""Contact PCells: diffusion licon columns, poly (gate) contacts through npc, mcon vias."""
from . import ShapeSet


def licon_column(tech, x, rows):
    """licon squares at (x, y) for each y in rows, each with its li1 cover (li.5 on top/bottom)."""
    r = tech.rules
    s = ShapeSet()
    for y in rows:
        s.add_centered("licon1", x, y, r["licon.1"], r["licon.1"])
        s.add_centered("li1", x, y, r["li.1"], r["licon.1"] + 2 * r["li.5"])
    return s


def poly_contact(tech, x, y):
    """Gate contact: licon on a poly pad (licon.8/8a), li1 cover (li.5 left and right); npc is a
    cell band."""
    r = tech.rules
    s = ShapeSet()
    c = r["licon.1"]
    s.add_centered("licon1", x, y, c, c)
    s.add_centered("poly", x, y, c + 2 * r["licon.8"], c + 2 * r["licon.8a"])
    s.add_centered("li1", x, y, c + 2 * r["li.5"], r["li.1"])
    return s


def poly_pad_height(tech):
    """Height of the poly pad of a gate contact (y direction, licon.8a above and below)."""
    r = tech.rules
    return r["licon.1"] + 2 * r["licon.8a"]


def poly_contact_pad_width(tech):
    """Width of the poly pad of a gate contact (x direction)."""
    r = tech.rules
    return r["licon.1"] + 2 * r["licon.8"]


def mcon_via(tech, x, y):
    """li1 -> met1 via: mcon with met1 cover (m1.4 all round, m1.5 on left/right)."""
    r = tech.rules
    s = ShapeSet()
    c = r["ct.1"]
    s.add_centered("mcon", x, y, c, c)
    s.add_centered("li1", x, y, r["li.1"], r["li.1"])
    s.add_centered("met1", x, y, c + 2 * r["m1.5"], c + 2 * r["m1.4"])
    return s


def via1(tech, x, y):
    """met1 -> met2 via: via cut with met1 (via.4a, via.5a left/right) and met2 (m2.4, m2.5
    left/right) covers."""
    r = tech.rules
    s = ShapeSet()
    v = r["via.1a"]
    s.add_centered("via", x, y, v, v)
    s.add_centered("met1", x, y, v + 2 * r["via.5a"], v + 2 * r["via.4a"])
    s.add_centered("met2", x, y, v + 2 * r["m2.5"], v + 2 * r["m2.4"])
    return s


def mcon_via_size(tech):
    """(width, height) of the met1 cover of an mcon via."""
    r = tech.rules
    return r["ct.1"] + 2 * r["m1.5"], r["ct.1"] + 2 * r["m1.4"]
