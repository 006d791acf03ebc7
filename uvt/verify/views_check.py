"""Checks that the views stay true to the layout: every LEF pin rectangle lies on the layout's
pin shape of the same name, and no cell is geometrically equal to a kit cell (KLayout XOR)."""
import klayout.db as db

from .rows import kit_layout, cell_width
from ..views.lef import read_lef_pins

XOR_LAYERS = ("diff", "poly", "li1", "met1")


def lef_pins_on_layout(lef_path, gds, cell_name, tech):
    """List of problems: LEF signal-pin rectangles not covered by the same-named li1 pin shape."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    dbu = layout.dbu
    pin_region = db.Region(cell.shapes(layout.layer(*tech.layers["li1.pin"]))).merged()
    label_layer = layout.layer(*tech.layers["li1.label"])
    named = {}
    for shape in cell.shapes(label_layer).each():
        if shape.is_text():
            p = shape.text.trans.disp
            named[shape.text.string] = pin_region.interacting(db.Region(db.Box(p, p).enlarged(1, 1)))
    macro = read_lef_pins(lef_path).get(cell_name)
    if macro is None:
        return [f"{lef_path}: no MACRO {cell_name}"]
    problems = []
    for pin, rects in macro.items():
        for layer, (x0, y0, x1, y1) in rects:
            if layer != "li1":
                continue
            if pin not in named:
                problems.append(f"{pin}: no li1 pin label in the layout")
                continue
            box = db.Region(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
            if not (box - named[pin]).is_empty():
                problems.append(f"{pin}: LEF rect {x0} {y0} {x1} {y1} is off the layout pin shape")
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
