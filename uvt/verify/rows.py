"""Test rows built around a generated cell, in the build folder only:

- tap row: kit tapvpwrvgnd_1 | cell | kit tapvpwrvgnd_1
- abutment array: two rows, the second flipped to share the VPWR rail; in each row the cell
  abuts a kit inv_1, itself, a kit tap and its left-right mirror, with kit taps at both ends
  (so that every point of a wide cell stays within the latch-up tap distance).
Kit cells are placed as instances read from the kit GDS; nothing of the kit is kept elsewhere.
"""
from functools import lru_cache
import klayout.db as db

from . import KIT_GDS

KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_NEIGHBOUR = "sky130_fd_sc_hd__inv_1"
PR_BOUNDARY_KIT = (236, 0)
PR_BOUNDARY = (235, 4)


@lru_cache(maxsize=1)
def kit_layout():
    ly = db.Layout()
    ly.read(str(KIT_GDS))
    return ly


def cell_width(layout, cell):
    """Pitch width from the prBoundary (ours 235/4, the kit's 236/0), else areaid bbox."""
    for pair in (PR_BOUNDARY, PR_BOUNDARY_KIT, (81, 4)):
        idx = layout.find_layer(*pair)
        if idx is not None:
            box = cell.dbbox_per_layer(idx)
            if not box.empty():
                return box.width()
    raise ValueError(f"cell {cell.name} has no prBoundary or areaid.standardc")


def _import_kit_cell(layout, name):
    existing = layout.cell(name)
    if existing is not None:
        return existing
    kit = kit_layout()
    src = kit.cell(name)
    if src is None:
        raise ValueError(f"{KIT_GDS}: no cell {name}")
    dst = layout.create_cell(name)
    dst.copy_tree(src)
    return dst


def _place_row(layout, top, items, y, flipped, height):
    """items: list of (cell, mirrored) left to right; returns the row width."""
    x = 0.0
    for cell, mirrored in items:
        w = cell_width(layout, cell)
        if mirrored and flipped:
            trans = db.DCplxTrans(1, 180, False, x + w, y + height)
        elif mirrored:
            trans = db.DCplxTrans(1, 180, True, x + w, y)
        elif flipped:
            trans = db.DCplxTrans(1, 0, True, x, y + height)
        else:
            trans = db.DCplxTrans(1, 0, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        x += w
    return x


def _load_cell(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{gds}: no cell {name}")
    return layout, cell


def tap_row(gds, name, out_gds):
    """Write the tap row of cell `name` (from `gds`); returns its top cell name."""
    layout, cell = _load_cell(gds, name)
    tap = _import_kit_cell(layout, KIT_TAP)
    top_name = f"{name}_taprow"
    top = layout.create_cell(top_name)
    _place_row(layout, top, [(tap, False), (cell, False), (tap, False)], 0.0, False, 2.72)
    layout.write(str(out_gds))
    return top_name


def abutment_array(gds, name, out_gds, height=2.72):
    """Write the two-row abutment array of cell `name`; returns its top cell name."""
    layout, cell = _load_cell(gds, name)
    tap = _import_kit_cell(layout, KIT_TAP)
    inv = _import_kit_cell(layout, KIT_NEIGHBOUR)
    top_name = f"{name}_array"
    top = layout.create_cell(top_name)
    row = [(tap, False), (inv, False), (cell, False), (cell, False), (tap, False),
           (cell, False), (cell, True), (inv, False), (tap, False)]
    _place_row(layout, top, row, 0.0, False, height)
    _place_row(layout, top, row[::-1], height, True, height)
    layout.write(str(out_gds))
    return top_name
