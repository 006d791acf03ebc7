"""Test rows built around a generated cell, in the build folder only.

On 2.72 um rows (uvt272, beside the kit):
- tap row: kit tapvpwrvgnd_1 | cell | kit tapvpwrvgnd_1
- abutment array: two rows, the second flipped to share the VPWR rail; in each row the cell
  abuts a kit inv_1, itself, a kit tap and its left-right mirror, with kit taps at both ends
  (so that every point of a wide cell stays within the latch-up tap distance).
Kit cells are placed as instances read from the kit GDS; nothing of the kit is kept elsewhere.

On 2.38 um rows (uvt238; kit cells cannot abut them), a DenseRows names our own tap and the
other dense cells:
- tap row: tap | cell | tap
- dense array: DENSE_ROWS rows, alternate rows flipped to share rails; the cell beside itself,
  its mirror and every other dense cell, with a tap wherever the next cell would take a
  diffusion past the tap interval (template tap.interval).
"""
from dataclasses import dataclass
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


def _import_cell(layout, name, gds=None):
    """Copy cell `name` from the kit GDS (or from `gds`) into `layout`, once."""
    existing = layout.cell(name)
    if existing is not None:
        return existing
    if gds is None:
        src, where = kit_layout().cell(name), KIT_GDS
    else:
        other = db.Layout()
        other.read(str(gds))
        src, where = other.cell(name), gds
    if src is None:
        raise ValueError(f"{where}: no cell {name}")
    dst = layout.create_cell(name)
    dst.copy_tree(src)
    return dst


@dataclass
class DenseRows:
    """What a dense cell is checked among: our tap (gds, name), the other dense cells
    [(gds, name)], the row height and the longest run of cells between taps (um)."""
    tap: tuple
    neighbours: list
    height: float
    interval: float


DENSE_ROWS = 3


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


def tap_row(gds, name, out_gds, dense=None):
    """Write the tap row of cell `name` (from `gds`): between kit taps, or between our taps on
    a dense row (dense = DenseRows); returns its top cell name."""
    layout, cell = _load_cell(gds, name)
    if dense is None:
        tap, height = _import_cell(layout, KIT_TAP), 2.72
    else:
        tap, height = _import_cell(layout, dense.tap[1], dense.tap[0]), dense.height
    top_name = f"{name}_taprow"
    top = layout.create_cell(top_name)
    _place_row(layout, top, [(tap, False), (cell, False), (tap, False)], 0.0, False, height)
    layout.write(str(out_gds))
    return top_name


def dense_sequence(name, others):
    """Left to right: the cell beside itself and its mirror, then beside every other cell
    (other | cell | mirror | other ...): [(name, mirrored)]."""
    seq = [(name, False), (name, False), (name, True)]
    for k, other in enumerate(others):
        seq += [(other, False), (name, k % 2 == 1)]
    return seq


def with_taps(seq, widths, tap, interval):
    """Insert a tap before any cell that would end more than `interval` um after the last tap,
    and one at each end."""
    out, run = [(tap, False)], 0.0
    for item in seq:
        w = widths[item[0]]
        if run + w > interval and run > 0:
            out.append((tap, False))
            run = 0.0
        out.append(item)
        run += w
    return out + [(tap, False)]


def dense_array(gds, name, out_gds, dense, rows=DENSE_ROWS):
    """Write the dense abutment array of cell `name`: `rows` rows, odd rows flipped (rails
    shared) and reversed, so the cell also sits above and below other cells; returns its top."""
    layout, cell = _load_cell(gds, name)
    cells = {name: cell, dense.tap[1]: _import_cell(layout, dense.tap[1], dense.tap[0])}
    for other_gds, other in dense.neighbours:
        if other != name:
            cells[other] = _import_cell(layout, other, other_gds)
    others = [o for _, o in dense.neighbours if o not in (name, dense.tap[1])]
    widths = {n: cell_width(layout, c) for n, c in cells.items()}
    row = with_taps(dense_sequence(name, others), widths, dense.tap[1], dense.interval)
    top_name = f"{name}_array"
    top = layout.create_cell(top_name)
    for k in range(rows):
        items = [(cells[n], m) for n, m in (row if k % 2 == 0 else row[::-1])]
        _place_row(layout, top, items, k * dense.height, k % 2 == 1, dense.height)
    layout.write(str(out_gds))
    return top_name


def abutment_array(gds, name, out_gds, height=2.72):
    """Write the two-row abutment array of cell `name`; returns its top cell name."""
    layout, cell = _load_cell(gds, name)
    tap = _import_cell(layout, KIT_TAP)
    inv = _import_cell(layout, KIT_NEIGHBOUR)
    top_name = f"{name}_array"
    top = layout.create_cell(top_name)
    row = [(tap, False), (inv, False), (cell, False), (cell, False), (tap, False),
           (cell, False), (cell, True), (inv, False), (tap, False)]
    _place_row(layout, top, row, 0.0, False, height)
    _place_row(layout, top, row[::-1], height, True, height)
    layout.write(str(out_gds))
    return top_name


def interval_row(dense, victim, filler, sites, out_gds):
    """tap | filler ... | victim | filler ... | tap with `sites` sites between the taps and the
    victim (gds, name) in the middle: the row that shows how far apart taps may be (Magic's
    LU.2 / LU.3 on the victim's diffusion). filler = (gds, name) of a one-site cell."""
    layout, cell = _load_cell(*victim)
    tap = _import_cell(layout, dense.tap[1], dense.tap[0])
    fill = _import_cell(layout, filler[1], filler[0])
    site = cell_width(layout, fill)
    free = sites - int(round(cell_width(layout, cell) / site))
    if free < 0:
        raise ValueError(f"{victim[1]} is wider than {sites} sites")
    left = free // 2
    items = [(tap, False)] + [(fill, False)] * left + [(cell, False)] + \
        [(fill, False)] * (free - left) + [(tap, False)]
    top_name = f"{victim[1]}_interval{sites}"
    top = layout.create_cell(top_name)
    _place_row(layout, top, items, 0.0, False, dense.height)
    layout.write(str(out_gds))
    return top_name
