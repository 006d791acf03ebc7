"""Merge the routed DEF with the cell GDS in klayout.db: the DEF is read with the tech LEF and
the cell LEFs (routing, vias, pins and their labels); the macro placeholders are emptied and
filled from our cell GDS and the kit GDS (kit cells stay instances, nothing is copied into the
repo). The sky130hd KLayout technology of ORFS gives the LEF/DEF layer map (read only)."""
from pathlib import Path

import klayout.db as db

from . import BlockError, KIT_GDS, KIT_LEF, KIT_TECH_LEF, PLATFORM

TECH_FILE = PLATFORM / "sky130hd.lyt"
VIA_PREFIX = "VIA_"


def _options(lefs):
    tech = db.Technology()
    tech.load(str(TECH_FILE))
    opts = tech.load_layout_options
    cfg = opts.lefdef_config
    cfg.lef_files = [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    cfg.produce_pins = True
    cfg.pins_suffix = ".pin"
    cfg.produce_labels = True
    cfg.labels_suffix = ".label"
    opts.lefdef_config = cfg
    return opts


def merge(def_path, top, our_lef, gds_files, out):
    """Write the merged GDS `out`; returns its path. Raises if a placed cell has no GDS."""
    layout = db.Layout()
    layout.read(str(def_path), _options([KIT_TECH_LEF, KIT_LEF, our_lef]))
    top_cell = layout.cell(top)
    if top_cell is None:
        raise BlockError(f"merge: no cell {top} in {def_path}")
    for cell in layout.each_cell():
        if cell.cell_index() != top_cell.cell_index() and not cell.name.startswith(VIA_PREFIX):
            cell.clear()
    for gds in list(gds_files) + [KIT_GDS]:
        layout.read(str(gds))
    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(top).copy_tree(layout.cell(top))
    empty = [c.name for c in merged.each_cell() if c.is_empty() and c.name != top]
    if empty:
        raise BlockError(f"merge: placed cells without GDS: {sorted(empty)}")
    merged.write(str(out))
    return Path(out)
