"""Sign-off of the merged block with the project's runners (uvt/verify): Magic drc(full) and
the kit KLayout deck on the whole block, and netgen LVS of Magic's extraction against the block
netlist written from the structural Verilog (our hand-written schematics and the kit's SPICE)."""
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..verify import magic, klayout_drc, lvs as netgen


@dataclass
class BlockSignoff:
    magic_drc: int
    magic_why: list
    klayout_drc: int
    klayout_rules: int
    klayout_violations: dict
    lvs_match: bool
    lvs_reasons: list

    @property
    def passed(self):
        return (self.magic_drc == 0 and self.klayout_drc == 0 and self.klayout_rules > 0
                and self.lvs_match)


def drc(gds, top, work, threads=1):
    m = magic.drc(gds, top, Path(work) / "magic")
    k = klayout_drc.drc(gds, top, Path(work) / "klayout", threads)
    return m, k


def lvs(gds, top, schematic, work):
    work = Path(work)
    layout_spice = magic.extract_lvs(gds, top, work / "extract")
    return netgen.lvs(layout_spice, schematic, top, work / "netgen")


def signoff(gds, top, schematic, work, threads=1):
    m, k = drc(gds, top, work, threads)
    result = lvs(gds, top, schematic, work)
    return BlockSignoff(m.count, m.why, k.count, k.rules_run, k.violations,
                        result.match, result.reasons)


def remove_routed_wire(gds, top, layer, out):
    """A damaged copy: the largest routed shape on `layer` (a (layer, datatype) pair) of the top
    cell (the routing, not a cell's own geometry) is deleted. Returns (out, removed box)."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    idx = layout.find_layer(*layer)
    shapes = [s for s in cell.shapes(idx).each() if s.is_box() or s.is_path() or s.is_polygon()]
    if not shapes:
        raise ValueError(f"{gds}: no routed shape on {layer}")
    victim = max(shapes, key=lambda s: s.bbox().width() + s.bbox().height())
    box = victim.bbox()
    cell.shapes(idx).erase(victim)
    layout.write(str(out))
    return Path(out), box
