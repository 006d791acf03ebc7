"""LEF abstracts read from a cell's GDS (not from the generator): SIZE from the prBoundary, the
template's SITE (defined in the LEF itself when it is not the kit's unithd), CLASS by the cell's
role (a tap is a WELLTAP, fill and decap are SPACERs, a tie is TIEHIGH or TIELOW), signal pins
from the li1 pin shapes under each label together with the met1 of the same net (joined to that
li1 through mcon) and, in a cell that routes on met2, the met2 of the same net (joined through
via); a router may land on any of them. Power pins on the met1 rails, VPB/VNB
on nwell/pwell, OBS for the li1, met1 and met2 of no pin and for every mcon and via."""
import re
from pathlib import Path

import klayout.db as db

from ..cells import POWER_PORTS


def _region(layout, cell, pair):
    idx = layout.find_layer(*pair)
    return db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx)).merged()


def _texts(layout, cell, pair):
    idx = layout.find_layer(*pair)
    out = []
    if idx is not None:
        for shape in cell.shapes(idx).each():
            if shape.is_text():
                out.append((shape.text.string, shape.text.trans.disp))
    return out


def _rects(region, dbu):
    boxes = [p.bbox() for p in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
    return sorted((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu) for b in boxes)


def _fmt(rect):
    return "RECT " + " ".join(f"{v:.3f}" for v in rect) + " ;"


PIN_LAYERS = ("li1", "met1", "met2")


def net_of(start, li, mcon, m1, via, m2):
    """{layer: Region} of the net grown from `start` (li1) through mcon to met1 and through via
    to met2 (empty in a cell without met2), and back."""
    net = {"li1": li.interacting(start).merged(), "met1": db.Region(), "met2": db.Region()}
    while True:
        cuts1 = mcon.interacting(net["li1"]) + mcon.interacting(net["met1"])
        cuts2 = via.interacting(net["met1"]) + via.interacting(net["met2"])
        grown = {"li1": (li.interacting(cuts1) + net["li1"]).merged(),
                 "met1": (m1.interacting(cuts1) + m1.interacting(cuts2) + net["met1"]).merged(),
                 "met2": (m2.interacting(cuts2) + net["met2"]).merged()}
        if all(grown[k].area() == net[k].area() for k in net):
            return grown
        net = grown


def cell_abstract(gds, spec, tech):
    """{'size': (w, h), 'pins': {name: {layer: [rects]}}, 'obs': {layer: [rects]}} read from
    the GDS (a pin's li1, met1 and met2 never appear in OBS: a block router may land on any of
    them, and a pin's own met2 in OBS walled in its own landing)."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(spec.full_name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {spec.full_name}")
    dbu = layout.dbu
    L = tech.layers
    boundary = _region(layout, cell, L["prBoundary"]).bbox()
    pin_region = _region(layout, cell, L["li1.pin"])
    rails = _region(layout, cell, L["met1.pin"])
    li_all = _region(layout, cell, L["li1"])
    m1_signal = _region(layout, cell, L["met1"]) - rails
    mcon = _region(layout, cell, L["mcon"])
    via, met2 = _region(layout, cell, L["via"]), _region(layout, cell, L["met2"])
    pins, used = {}, {layer: db.Region() for layer in PIN_LAYERS}
    for name, point in _texts(layout, cell, L["li1.label"]):
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        shapes = pin_region.interacting(probe)
        if shapes.is_empty():
            raise ValueError(f"{gds}: label {name} is not on a li1 pin shape")
        net = net_of(shapes, li_all, mcon, m1_signal, via, met2)
        pins[name] = {layer: _rects(net[layer], dbu) for layer in PIN_LAYERS}
        for layer in PIN_LAYERS:
            used[layer] += net[layer]
    missing = [p for p in spec.schematic.ports if p not in POWER_PORTS and p not in pins]
    if missing:
        raise ValueError(f"{gds}: no li1 pin for {missing}")
    # every mcon is an obstruction: a router's own mcon must keep ct.2 (mcon.2) to them
    # (and every via: a router's via1 on a pin's met2 keeps via.2 to them)
    obs = {"li1": _rects(li_all - used["li1"], dbu), "mcon": _rects(mcon, dbu),
           "met1": _rects(m1_signal - used["met1"], dbu), "via": _rects(via, dbu),
           "met2": _rects(met2 - used["met2"], dbu)}
    w, h = boundary.width() * dbu, boundary.height() * dbu
    return {"size": (w, h), "pins": pins, "obs": obs, "rails": _rects(rails, dbu)}


# The kit's row site: its tech LEF (techlef/sky130_fd_sc_hd__*.tlef) defines it, so a library
# on it writes no SITE block; any other template's site is defined in the library's own LEF.
KIT_SITE = "unithd"
# MACRO CLASS by role (a tie's: macro_class); a placer inserts WELLTAP cells at a fixed interval
# and SPACER cells into the gaps left after placement
ROLE_CLASS = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER", "decap": "CORE SPACER"}


def site_block(template):
    """The SITE definition of a template's row (empty for the kit's site): rows are flipped
    alternately to share rails, so the site is symmetric in Y."""
    if template.site_name == KIT_SITE:
        return ""
    name = template.site_name
    return "\n".join([f"SITE {name}", "  CLASS CORE ;", "  SYMMETRY Y ;",
                      f"  SIZE {template.site_width:.3f} BY {template.height:.3f} ;",
                      f"END {name}", ""])


def macro_class(spec):
    """LEF CLASS of a cell: by role; a tie is TIEHIGH when all its outputs are 1, TIELOW when all
    are 0 (one that gives both, like the kit's conb_1, is a plain CORE cell)."""
    if spec.role == "tie":
        values = set(spec.tie_value.values())
        return {frozenset({1}): "CORE TIEHIGH", frozenset({0}): "CORE TIELOW"}.get(
            frozenset(values), "CORE")
    return ROLE_CLASS[spec.role]


def macro(spec, abstract, tech):
    t = tech.template
    w, h = abstract["size"]
    out = [f"MACRO {spec.full_name}", f"  CLASS {macro_class(spec)} ;",
           f"  FOREIGN {spec.full_name} ;", "  ORIGIN 0.000 0.000 ;", f"  SIZE {w:.3f} BY {h:.3f} ;",
           "  SYMMETRY X Y R90 ;", f"  SITE {t.site_name} ;"]
    for name in sorted(abstract["pins"]):
        direction = "OUTPUT" if name in spec.outputs else "INPUT"
        out += [f"  PIN {name}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;", "    PORT"]
        for layer in PIN_LAYERS:
            if abstract["pins"][name][layer]:
                out.append(f"      LAYER {layer} ;")
                out += [f"        {_fmt(r)}" for r in abstract["pins"][name][layer]]
        out += ["    END", f"  END {name}"]
    hm = t.num("rails.met1_width") / 2
    nw0, nw1 = t.band("nwell")
    ov = t.num("bands.nwell.x_overhang")
    power = [("VGND", "GROUND", "met1", (0.0, -hm, w, hm), True),
             ("VNB", "GROUND", "pwell", (0.0, 0.0, w, nw0), False),
             ("VPB", "POWER", "nwell", (-ov, nw0, w + ov, nw1), False),
             ("VPWR", "POWER", "met1", (0.0, h - hm, w, h + hm), True)]
    for name, use, layer, rect, abut in power:
        if name not in spec.power_pins:
            continue
        out += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;"]
        if abut:
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT", f"      LAYER {layer} ;", f"        {_fmt(rect)}", "    END", f"  END {name}"]
    obs_layers = [layer for layer in ("li1", "mcon", "met1", "via", "met2") if abstract["obs"][layer]]
    if obs_layers:          # a cell with nothing to obstruct writes no empty OBS block
        out.append("  OBS")
        for layer in obs_layers:
            out.append(f"    LAYER {layer} ;")
            out += [f"      {_fmt(r)}" for r in abstract["obs"][layer]]
        out.append("  END")
    out += [f"END {spec.full_name}", ""]
    return "\n".join(out)


def write_lef(specs, gds_dir, tech, path):
    """One LEF for the library (its SITE when not the kit's, then the cells in library order);
    returns the text."""
    parts = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    site = site_block(tech.template)
    if site:
        parts.append(site)
    for spec in specs:
        gds = Path(gds_dir) / f"{spec.full_name}.gds"
        parts.append(macro(spec, cell_abstract(gds, spec, tech), tech))
    parts.append("END LIBRARY\n")
    text = "\n".join(parts)
    Path(path).write_text(text)
    return text


def read_lef_pins(path):
    """{macro: {pin: [(layer, rect)]}} from a LEF file (signal and power pins)."""
    macros, macro_name, pin, layer = {}, None, None, None
    for line in Path(path).read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "MACRO":
            macro_name = tok[1]
            macros[macro_name] = {}
        elif tok[0] == "PIN" and macro_name:
            pin = tok[1]
            macros[macro_name][pin] = []
        elif tok[0] == "END" and len(tok) > 1 and tok[1] == pin:
            pin = None
        elif tok[0] == "LAYER":
            layer = tok[1]
        elif tok[0] == "RECT" and pin:
            vals = [float(v) for v in re.findall(r"-?\d+\.\d+|-?\d+", line)[:4]]
            macros[macro_name][pin].append((layer, tuple(vals)))
    return macros
