"""LEF abstracts read from a cell's GDS (not from the generator): SIZE from the prBoundary, the
template's SITE (defined in the LEF itself when it is not the kit's unithd), CLASS by the cell's
role (a tap is a WELLTAP, fill and decap are SPACERs, a tie is TIEHIGH or TIELOW), signal pins
from the li1 pin shapes under each label together with the met1 of the same net (joined to that
li1 through mcon) and, in a cell that routes on met2, the met2 of the same net (joined through
via); a router may land on any of them. Power pins on the met1 rails, VPB/VNB
on nwell/pwell, OBS for the li1, met1 and met2 of no pin and for every mcon and via.
read_lef reads a cell LEF back strictly: a garbled RECT, a block never ENDed or a file
without END LIBRARY is a LefError naming the file and line, never a pin left out."""
from pathlib import Path

import klayout.db as db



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
    missing = [p for p in spec.signal_ports if p not in pins]
    if missing:
        raise ValueError(f"{gds}: no li1 pin for {missing}")
    extra = sorted(p for p in pins if p not in spec.signal_ports)
    if extra:
        raise ValueError(f"{gds}: li1 pin labels {extra} are not signal pins of {spec.full_name}")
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
    # alphabetical, as the kit's LEF: the order means nothing to a LEF reader, but TritonRoute's
    # pin access follows it and the routed block's convergence changed with it (docs/block.md)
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


class LefError(ValueError):
    """A LEF file that does not read: the message names the file, the line and the MACRO/PIN."""


# Blocks a cell LEF opens, by the block they sit in; every other line is a statement ending in
# ';' (a statement that spans lines is not read: it raises rather than being skipped).
LEF_BLOCKS = {"LIBRARY": ("MACRO", "SITE", "UNITS", "PROPERTYDEFINITIONS"), "MACRO": ("PIN", "OBS"),
              "PIN": ("PORT",)}
# Statements inside PORT and OBS the readers cannot judge (their shapes would go unread)
LEF_UNREAD = ("POLYGON", "VIA", "PATH")


class _LefReader:
    """Line-by-line reader of a cell LEF into {macro: {'pins': {pin: [(layer, rect)]},
    'obs': [(layer, rect)]}}."""

    def __init__(self, path):
        self.path, self.macros, self.stack, self.layer = Path(path), {}, [("LIBRARY", None)], None

    def fail(self, n, what):
        """LefError at line n (None: at the end of the file), naming the open MACRO and PIN."""
        names = " ".join(f"{k} {v}" for k, v in self.stack[1:] if v)
        at = f"{self.path}:{n}" if n else f"{self.path}: at the end of the file"
        raise LefError(f"{at}: {what}" + (f" (in {names})" if names else ""))

    def read(self):
        if not self.path.exists():
            raise LefError(f"{self.path}: LEF file not found")
        ended = False
        for n, line in enumerate(self.path.read_text().splitlines(), 1):
            tok = line.split("#", 1)[0].split()
            if not tok:
                continue
            if ended:
                self.fail(n, f"'{' '.join(tok)}' after END LIBRARY")
            ended = self.line(n, tok)
        if len(self.stack) > 1:
            kind, name = self.stack[-1]
            self.fail(None, f"{kind} {name or ''} is never ENDed (truncated file?)".replace("  ", " "))
        if not ended:
            raise LefError(f"{self.path}: no END LIBRARY (truncated file?)")
        return self.macros

    def line(self, n, tok):
        """One line; True at END LIBRARY."""
        kind, name = self.stack[-1]
        if tok[0] == "END":
            return self.end(n, tok)
        if tok[-1] != ";" and tok[0] in LEF_BLOCKS.get(kind, ()):
            self.open(n, tok)
        elif tok[-1] != ";":
            self.fail(n, f"'{' '.join(tok)}' is neither a statement ending in ';' nor a block "
                         f"{kind} may hold")
        elif kind in ("PORT", "OBS"):
            self.shape(n, tok)
        return False

    def open(self, n, tok):
        name = tok[1] if len(tok) > 1 else None
        if tok[0] in ("MACRO", "PIN") and name is None:
            self.fail(n, f"{tok[0]} without a name")
        if tok[0] == "MACRO":
            if name in self.macros:
                self.fail(n, f"MACRO {name} twice")
            self.macros[name] = {"pins": {}, "obs": []}
        elif tok[0] == "PIN":
            pins = self.macros[self.stack[-1][1]]["pins"]
            if name in pins:
                self.fail(n, f"PIN {name} twice")
            pins[name] = []
        self.layer = None
        self.stack.append((tok[0], name))

    def end(self, n, tok):
        kind, name = self.stack[-1]
        label = tok[1] if len(tok) > 1 else None
        if label == "LIBRARY" and len(self.stack) == 1:
            return True
        if len(self.stack) == 1:
            self.fail(n, f"'{' '.join(tok)}' closes no block")
        if label != (name if kind not in ("OBS", "PORT") else None) and label != kind:
            self.fail(n, f"'{' '.join(tok)}' where {kind} {name or ''} ends".replace("  ", " "))
        self.stack.pop()
        return False

    def shape(self, n, tok):
        """LAYER and RECT statements inside a PORT or OBS."""
        if tok[0] == "LAYER":
            if len(tok) != 3:
                self.fail(n, f"'{' '.join(tok)}' is not 'LAYER name ;'")
            self.layer = tok[1]
            return
        if tok[0] in LEF_UNREAD:
            self.fail(n, f"{tok[0]} shapes are not read")
        if tok[0] != "RECT":
            return
        if self.layer is None:
            self.fail(n, "RECT before any LAYER")
        try:
            if len(tok) != 6:
                raise ValueError
            rect = tuple(float(v) for v in tok[1:5])
        except ValueError:
            self.fail(n, f"'{' '.join(tok)}' is not 'RECT x0 y0 x1 y1 ;'")
        if rect[2] <= rect[0] or rect[3] <= rect[1]:
            self.fail(n, f"'{' '.join(tok)}' is an empty rectangle")
        macro = self.macros[self.stack[1][1]]
        if self.stack[-1][0] == "OBS":
            macro["obs"].append((self.layer, rect))
        else:
            macro["pins"][self.stack[2][1]].append((self.layer, rect))


def read_lef(path):
    """{macro: {'pins': {pin: [(layer, rect)]}, 'obs': [(layer, rect)]}} of a cell LEF; LefError
    naming the file and line for a garbled RECT or LAYER, a PIN or MACRO never ENDed, a file
    without END LIBRARY (truncated), or a shape it cannot read."""
    return _LefReader(path).read()


def read_lef_pins(path):
    """{macro: {pin: [(layer, rect)]}} from a LEF file (signal and power pins); see read_lef."""
    return {name: m["pins"] for name, m in read_lef(path).items()}
