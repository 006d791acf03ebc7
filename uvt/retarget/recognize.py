"""Device recognition: the transistors of one cell of a GDS with their kit model, W, L, gate
box, orientation and terminal nets (klayout.db LayoutToNetlist on the kit's layers).

Layers are those of uvt/tech/layers.yaml; which kit model a gate is comes from
uvt/tech/devices.yaml (implant, hvtp, width under areaid.standardc, as Magic extracts). The
cell is flattened first (a hand-drawn cell may keep its contacts in subcells). Nets are named by
the labels on li1, met1 and met2 (label and pin purposes), on nwell (VPB) and on the substrate
(VNB); the substrate is the cell outside nwell, joined to p+ taps, the well to n+ taps.
"""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..tech import Layers, TECH_DIR, read_yaml
from . import RetargetError

DEVICE_TABLE = TECH_DIR / "devices.yaml"
# conductors joined through contacts and vias, bottom to top (names of layers.yaml, plus the
# derived source/drain, tap and substrate regions)
STACK = (("nsd", "licon1"), ("psd", "licon1"), ("ntap", "licon1"), ("ptap", "licon1"),
         ("poly", "licon1"), ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"),
         ("met1", "via"), ("via", "met2"), ("ntap", "nwell"), ("ptap", "pwell"))
# text layers that name the nets of a conductor
LABELS = {"li1": ("li1.label", "li1.pin"), "met1": ("met1.label", "met1.pin"),
          "met2": ("met2.label", "met2.pin"), "nwell": ("nwell.label",),
          "pwell": ("pwell.label",)}
TERMINALS = ("S", "G", "D", "B")


@dataclass
class LayoutDevice:
    """One recognized transistor (um)."""
    kind: str            # 'n' or 'p'
    model: str           # kit model name (devices.yaml)
    w: float
    l: float
    gate: tuple          # (x0, y0, x1, y1) of the gate (poly over diffusion)
    vertical: bool       # the poly crosses the diffusion vertically (current flows along x)
    nets: dict           # 'S', 'G', 'D', 'B' -> net name
    sides: dict          # 'S', 'D' -> 'left' / 'right' (vertical gate) or 'below' / 'above'

    @property
    def x(self):
        return round((self.gate[0] + self.gate[2]) / 2, 4)

    @property
    def y(self):
        return round((self.gate[1] + self.gate[3]) / 2, 4)

    def describe(self):
        return f"{self.kind}fet at ({self.x:.3f}, {self.y:.3f}) um with gate net {self.nets['G']}"


@dataclass
class Recognized:
    """A cell read from its GDS: its devices, net names, and the flat regions (dbu) the
    placement reading needs."""
    gds: Path
    cell: str
    devices: list
    nets: list           # names of every net, labelled or not
    labels: dict         # label text -> number of separate nets it names
    regions: dict        # 'diff', 'tap', 'poly', 'prBoundary' -> merged db.Region (dbu)
    dbu: float

    def box(self, region):
        """(x0, y0, x1, y1) um of a region's bounding box."""
        b = region.bbox()
        return tuple(round(v * self.dbu, 4) for v in (b.left, b.bottom, b.right, b.top))


def device_table(path=DEVICE_TABLE):
    """The recognition table, checked: implants per kind and the ordered model rules."""
    data = read_yaml(path, RetargetError)
    try:
        implants = dict(data["implants"])
        models = list(data["models"])
        tolerance = float(data["size_tolerance"])
    except (KeyError, TypeError, ValueError) as e:
        raise RetargetError(f"{path}: needs 'implants', 'models' and 'size_tolerance' ({e})") from None
    for i, rule in enumerate(models):
        if rule.get("kind") not in implants or "model" not in rule:
            raise RetargetError(f"{path}: models[{i}] needs 'kind' ({'/'.join(implants)}) and 'model'")
    return implants, models, tolerance


def read_gds(gds):
    """The layout of a GDS file; RetargetError naming it if it is missing or unreadable."""
    gds = Path(gds)
    if not gds.exists():
        raise RetargetError(f"{gds}: file not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise RetargetError(f"{gds}: not a readable GDS ({e})") from None
    return layout


def load_cell(gds, cell):
    """(layout, flattened top cell) of `cell` in `gds`; RetargetError if the file or cell is missing."""
    layout = read_gds(gds)
    top = layout.cell(cell)
    if top is None:
        have = ", ".join(sorted(c.name for c in layout.each_cell())[:8]) or "none"
        raise RetargetError(f"{gds}: no cell '{cell}' (cells: {have})")
    top.flatten(True)
    return layout, top


def recognize(gds, cell, layers=None, table=DEVICE_TABLE):
    """Every transistor of `cell` in `gds` with its nets; RetargetError naming the file and the
    device for a gate under no implant."""
    layers = layers or Layers()
    implants, models, _ = device_table(table)
    layout, top = load_cell(gds, cell)
    regions = {name: db.Region(top.begin_shapes_rec(layout.layer(*layers[name]))).merged()
               for name in ("diff", "tap", "poly", "prBoundary", "areaid.standardc")}
    if regions["prBoundary"].is_empty():     # kit-style cells mark their outline by the areaid
        outline = regions.pop("areaid.standardc")
        regions["prBoundary"] = outline if not outline.is_empty() else db.Region(top.bbox())
    else:
        regions.pop("areaid.standardc")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    reg = _layers(l2n, layout, top, layers, implants)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("N"),
                        {"SD": reg["nsd"], "G": reg["ngate"], "P": reg["poly"], "W": reg["pwell"]})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("P"),
                        {"SD": reg["psd"], "G": reg["pgate"], "P": reg["poly"], "W": reg["nwell"]})
    _connect(l2n, layout, layers, reg)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    untyped = reg["gate"] - reg[implants["n"]] - reg[implants["p"]]
    if not untyped.is_empty():
        raise RetargetError(f"{gds}: {cell}: " + "; ".join(
            _untyped(l2n, reg["poly"], poly, layout.dbu, implants) for poly in untyped.each_merged()))
    devices = [_device(l2n, d, reg, layout.dbu, models) for d in circuit.each_device()]
    devices.sort(key=lambda d: (d.x, d.y))
    names = [n.expanded_name() for n in circuit.each_net()]
    labels = {}
    for n in circuit.each_net():
        for text in filter(None, n.name.split(",")):
            labels[text] = labels.get(text, 0) + 1
    return Recognized(Path(gds), cell, devices, names, labels, regions, layout.dbu)


def _layers(l2n, layout, top, layers, implants):
    """The drawn layers and the derived ones: gates and source/drain per type, n+ and p+
    taps, and the substrate (the cell outside nwell)."""
    reg = {name: l2n.make_layer(layout.layer(*layers[name]), name)
           for name in ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2",
                        "nwell", "nsdm", "psdm", "hvtp", "areaid.standardc")}
    reg["pwell"] = db.Region(top.bbox()) - reg["nwell"]
    reg["gate"] = reg["diff"] & reg["poly"]
    reg["ngate"] = reg["gate"] & reg[implants["n"]]
    reg["pgate"] = reg["gate"] & reg[implants["p"]]
    reg["nsd"] = (reg["diff"] & reg[implants["n"]]) - reg["poly"]
    reg["psd"] = (reg["diff"] & reg[implants["p"]]) - reg["poly"]
    reg["ntap"] = reg["tap"] & reg[implants["n"]]
    reg["ptap"] = reg["tap"] & reg[implants["p"]]
    for name in ("pwell", "ngate", "pgate", "nsd", "psd", "ntap", "ptap"):
        l2n.register(reg[name], name)
    return reg


def _connect(l2n, layout, layers, reg):
    """Conductors through contacts and vias (STACK), net names from the labels (LABELS)."""
    for name in dict.fromkeys(n for pair in STACK for n in pair):
        l2n.connect(reg[name])
    for a, b in STACK:
        l2n.connect(reg[a], reg[b])
    for conductor, texts in LABELS.items():
        for text in texts:
            l2n.connect(reg[conductor], l2n.make_text_layer(layout.layer(*layers[text]), text))


def _untyped(l2n, poly, gate_poly, dbu, implants):
    """The message for a gate under no implant: where it is and its gate net."""
    box = gate_poly.bbox()
    centre = db.DPoint(box.center().x * dbu, box.center().y * dbu)
    net = l2n.probe_net(poly, centre)
    name = net.expanded_name() if net is not None else "(none)"
    return (f"the transistor at ({centre.x:.3f}, {centre.y:.3f}) um (gate net {name}) is under "
            f"neither {implants['n']} nor {implants['p']}: no device type")


def _device(l2n, d, reg, dbu, models):
    kind = d.device_class().name.lower()
    nets = {}
    boxes = {}
    for t in d.device_class().terminal_definitions():
        net = d.net_for_terminal(t.id())
        nets[t.name] = net.expanded_name() if net is not None else "(none)"
        if t.name in ("S", "G", "D"):
            shapes = db.Region()
            for region in l2n.shapes_of_terminal(d.terminal_ref(t.id())).values():
                shapes += region
            boxes[t.name] = shapes.bbox()
    gate_box = boxes["G"]
    w, l = d.parameter("W"), d.parameter("L")
    vertical = gate_box.height() * dbu >= w - 1e-6 and gate_box.width() * dbu <= l + 1e-6
    sides = {t: _side(boxes[t], gate_box, vertical) for t in ("S", "D")}
    gate_region = db.Region(gate_box)
    return LayoutDevice(kind, _model(kind, w, gate_region, reg, models), round(w, 4), round(l, 4),
                        tuple(round(v * dbu, 4) for v in (gate_box.left, gate_box.bottom,
                                                          gate_box.right, gate_box.top)),
                        vertical, nets, sides)


def _side(box, gate, vertical):
    if vertical:
        return "left" if box.center().x < gate.center().x else "right"
    return "below" if box.center().y < gate.center().y else "above"


def _model(kind, w, gate, reg, models):
    """The first rule of the table that this gate satisfies."""
    for rule in models:
        if rule["kind"] != kind:
            continue
        if "over" in rule and not (gate - reg[rule["over"]]).is_empty():
            continue
        if "w_below" in rule and not w < float(rule["w_below"]) - 1e-9:
            continue
        if "inside" in rule and not (gate - reg[rule["inside"]]).is_empty():
            continue
        return rule["model"]
    raise RetargetError(f"{DEVICE_TABLE}: no model rule for a {kind}fet of W {w:g}")
