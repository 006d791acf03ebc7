"""Routing abstract for the block: the project's LEF writer (uvt/views/lef.py) gives each
signal pin only its li1.pin shape and puts the rest of the pin's own net (li1 and the met1 strap
joining its fingers) in OBS, so a router sees the pin covered by an obstruction of its own net.
Here a pin is its whole net inside the cell: li1 and met1 connected through mcon to the pin
shape. OBS keeps everything else. Geometry is read from the cell GDS, nothing is drawn.
"""
import re

import klayout.db as db

from ..views.lef import _region, _rects, _fmt

CONDUCTORS = ("li1", "met1")


def _net(start, li, mcon, m1):
    """{layer: Region} of the net grown from `start` (li1) through mcon."""
    net_li, net_m1 = li.interacting(start), db.Region()
    while True:
        cuts = mcon.interacting(net_li) + mcon.interacting(net_m1)
        grown_m1 = m1.interacting(cuts) + net_m1
        grown_li = li.interacting(cuts) + net_li
        grown_li, grown_m1 = grown_li.merged(), grown_m1.merged()
        if grown_li.area() == net_li.area() and grown_m1.area() == net_m1.area():
            return {"li1": grown_li, "met1": grown_m1}
        net_li, net_m1 = grown_li, grown_m1


def net_pins(gds, spec, tech, abstract):
    """The abstract (from uvt.views.lef.cell_abstract) with each signal pin widened to its net."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(spec.full_name)
    L, dbu = tech.layers, layout.dbu
    li, m1 = _region(layout, cell, L["li1"]), _region(layout, cell, L["met1"])
    mcon = _region(layout, cell, L["mcon"])
    rails = _region(layout, cell, L["met1.pin"])
    m1_signal = m1 - rails
    pins, used = {}, {"li1": db.Region(), "met1": db.Region()}
    for name, rects in abstract["pins"].items():
        start = db.Region([db.Box(*(int(round(v / dbu)) for v in r)) for r in rects])
        net = _net(start, li, mcon, m1_signal)
        pins[name] = {layer: _rects(net[layer], dbu) for layer in CONDUCTORS}
        for layer in CONDUCTORS:
            used[layer] += net[layer]
    obs = {"li1": _rects(li - used["li1"], dbu), "met1": _rects(m1_signal - used["met1"], dbu)}
    return pins, obs


def rewrite_macro(text, pins, obs):
    """Replace the signal PIN ports and the OBS of one LEF macro text."""
    for name, layers in pins.items():
        body = []
        for layer in CONDUCTORS:
            if layers[layer]:
                body.append(f"      LAYER {layer} ;")
                body += [f"        {_fmt(r)}" for r in layers[layer]]
        text = re.sub(rf"(  PIN {name}\n(?:.*\n)*?    PORT\n)(?:.*\n)*?(    END\n  END {name}\n)",
                      lambda m: m.group(1) + "\n".join(body) + "\n" + m.group(2), text, count=1)
    lines = ["  OBS"]
    for layer in CONDUCTORS:
        if obs[layer]:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {_fmt(r)}" for r in obs[layer]]
    lines.append("  END")
    return re.sub(r"  OBS\n(?:.*\n)*?  END\n", "\n".join(lines) + "\n", text, count=1)


def write_routing_lef(specs, gds_dir, tech, path):
    """The library LEF (project writer) with net-wide signal pins; returns the path."""
    from ..views.lef import cell_abstract, macro
    parts = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for spec in specs:
        gds = gds_dir / f"{spec.full_name}.gds"
        abstract = cell_abstract(gds, spec, tech)
        pins, obs = net_pins(gds, spec, tech, abstract)
        parts.append(rewrite_macro(macro(spec, abstract, tech), pins, obs))
    parts.append("END LIBRARY\n")
    path.write_text("\n".join(parts))
    return path
