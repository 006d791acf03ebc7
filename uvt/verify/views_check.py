"""Checks that the views stay true to the layout: the LEF's signal pins are the schematic's
signal ports (none missing, none extra), every LEF pin rectangle lies on the layout's pin shape
of the same name, and no cell is geometrically equal to a kit cell (KLayout XOR)."""
import klayout.db as db

from .rows import kit_layout, cell_width
from ..cells import POWER_PORTS
from ..views.lef import read_lef_pins, net_of

XOR_LAYERS = ("diff", "poly", "li1", "met1")


def _layout_pins(gds, cell_name, tech):
    """{pin label: {layer: Region}} of a cell's GDS: the net of each li1 pin label, grown from
    the li1 pin shape under it through mcon and via (its li1 limited to the pin shape)."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {cell_name}")

    def region(name):
        return db.Region(cell.shapes(layout.layer(*tech.layers[name]))).merged()
    pin_region, rails = region("li1.pin"), region("met1.pin")
    li1, mcon, met1 = region("li1"), region("mcon"), region("met1") - rails
    via, met2 = region("via"), region("met2")
    label_layer = layout.layer(*tech.layers["li1.label"])
    named = {}
    for shape in cell.shapes(label_layer).each():
        if shape.is_text():
            p = shape.text.trans.disp
            start = pin_region.interacting(db.Region(db.Box(p, p).enlarged(1, 1)))
            net = net_of(start, li1, mcon, met1, via, met2)
            named[shape.text.string] = {**net, "li1": net["li1"] & pin_region}
    return named, layout.dbu


def pin_set_problems(lef_pins, ports):
    """The LEF's signal pins against the schematic's signal ports: a port with no PIN, a PIN
    that is no port (power pins, by name, are left to the power checks)."""
    lef = {p for p in lef_pins if p not in POWER_PORTS}
    want = {p for p in ports if p not in POWER_PORTS}
    return ([f"{p}: port of the schematic, no PIN in the LEF" for p in sorted(want - lef)] +
            [f"{p}: PIN in the LEF, not a port of the schematic" for p in sorted(lef - want)])


def lef_pins_on_layout(lef_path, gds, spec, tech):
    """List of problems: the LEF's signal pins are not the schematic's signal ports (one
    missing, one extra), or a LEF signal-pin rectangle (li1, met1 and met2; every mcon and via
    is an obstruction) is not covered by the layout's net of that pin (grown from the li1 pin
    shape under the label through mcon and via). The LEF is read strictly (lef.read_lef)."""
    cell_name = spec.full_name
    macro = read_lef_pins(lef_path).get(cell_name)
    if macro is None:
        return [f"{lef_path}: no MACRO {cell_name}"]
    problems = pin_set_problems(macro, spec.schematic.ports)
    named, dbu = _layout_pins(gds, cell_name, tech)
    for pin, rects in macro.items():
        if pin in POWER_PORTS:
            continue
        if pin not in named:
            problems.append(f"{pin}: no li1 pin label in the layout")
            continue
        if not rects:
            problems.append(f"{pin}: PIN in the LEF with no rectangle")
        for layer, (x0, y0, x1, y1) in rects:
            box = db.Region(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
            if layer not in named[pin] or not (box - named[pin][layer]).is_empty():
                problems.append(f"{pin}: LEF {layer} rect {x0} {y0} {x1} {y1} is off the pin's net")
    return problems


def _regions(layout, cell, tech):
    out = {}
    for name in XOR_LAYERS:
        idx = layout.find_layer(*tech.layers[name])
        out[name] = db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx)).merged()
    return out


def equal_kit_cells(gds, cell_name, tech):
    """Kit cells of the same width whose diffusion, poly, li1 and met1 XOR to nothing."""
    layout = db.Layout()
    layout.read(str(gds))
    ours = layout.cell(cell_name)
    width = cell_width(layout, ours)
    mine = _regions(layout, ours, tech)
    kit = kit_layout()
    equal = []
    for kc in kit.each_cell():
        if not kc.name.startswith("sky130_fd_sc_hd__"):
            continue
        try:
            if abs(cell_width(kit, kc) - width) > 1e-6:
                continue
        except ValueError:
            continue
        theirs = _regions(kit, kc, tech)
        if all((mine[n] ^ theirs[n]).is_empty() for n in XOR_LAYERS):
            equal.append(kc.name)
    return equal
