"""Read a cell back from its layout: GDS + hand-written schematic -> placement intent.

read_cell runs recognition (recognize.py), the device map (devmap.py) and the intent reading
(intent.py); write_intent writes the result as YAML only once all of it has succeeded, so a
bad input leaves no file behind. cross_check_magic compares the recognized sizes with Magic's
extraction of the same cell, device by device.
"""
import os
from pathlib import Path

import yaml

from ..cells import CellError, CellSpec, check_slots, read_schematic
from ..layout.fold import FoldError, fold_schematic, unfold_slots
from ..layout.plan import PlanError, make_plan
from ..tech import Tech
from . import RetargetError
from .recognize import recognize, device_table
from . import devmap
from .intent import read_intent


def short_name(cell):
    """A library cell's name without its library prefix (uvt272__aoi21_1 -> aoi21_1)."""
    return cell.split("__", 1)[1] if "__" in cell else cell


def schematic_of(spice, cell, text=None):
    try:
        return read_schematic(spice, cell, text)
    except CellError as e:
        raise RetargetError(str(e)) from None


def as_placed(read, schematic, tech):
    """(schematic, {device: [finger names]}): the schematic folded for tech's template
    (layout/fold.py) when the layout holds the folded device count and the schematic does not;
    else the schematic as written and no fingers."""
    if len(read.devices) == len(schematic.devices):
        return schematic, {}
    try:
        folded, fingers = fold_schematic(schematic, tech)
    except FoldError:
        return schematic, {}
    return (folded, fingers) if len(read.devices) == len(folded.devices) else (schematic, {})


def named(gds, cell, schematic, source, tech, fold=False):
    """(Recognized, {layout index: device name}, schematic used, {device: [finger names]}) of
    `cell` mapped onto `schematic` (read from the file `source`; with `fold`, onto its fingers
    where the layout is folded: as_placed), every model and size checked; device nets renamed
    to the schematic's."""
    read = recognize(gds, cell, tech.layers)
    fingers = {}
    if fold:
        schematic, fingers = as_placed(read, schematic, tech)
    tolerance = device_table()[2]
    names, nets = devmap.compare(read, schematic, source, tolerance)
    devmap.check_sizes(read, schematic, names, tolerance, source)
    for d in read.devices:
        d.nets = {t: nets.get(n, n) for t, n in d.nets.items()}
    return read, names, schematic, fingers


def read_cell(gds, spice, cell, tech=None, text=None, plan=True):
    """The Intent of `cell` from its GDS and its schematic (`spice`, the subckt of the same
    name; `text` is the schematic's rendered text when the file holds placeholders), checked
    to be a valid library entry (intent_spec; `plan` False leaves out the planner of tech's
    template, for the retargeter, which plans the cell on its own template: a cell drawn by
    hand may hold devices our generator does not draw on the source template)."""
    tech = tech or Tech()
    schematic = schematic_of(spice, cell, text)
    read, names, placed, fingers = named(gds, cell, schematic, spice, tech, fold=True)
    intent = read_intent(read, names, placed, tech, short_name(cell))
    if fingers:
        intent = unfolded(intent, fingers)
    intent_spec(intent, schematic, spice, tech, text or "", plan)
    return intent


def unfolded(intent, fingers):
    """The intent of a folded layout in the schematic's devices: each run of finger slots back
    to its slot (fold.unfold_slots); a folded device reads as its fingers' total W, with
    `fingers` and `finger_w`, at its first finger's position."""
    intent.slots = unfold_slots(intent.slots, fingers)
    for dev, names in fingers.items():
        parts = [intent.devices.pop(n) for n in names]
        intent.devices[dev] = dict(parts[0], w=round(sum(p["w"] for p in parts), 4),
                                   fingers=len(parts), finger_w=parts[0]["w"])
    intent.devices = dict(sorted(intent.devices.items(), key=lambda kv: (kv[1]["x"], kv[1]["y"])))
    return intent


def cross_check_magic(gds, cell, magic_spice, tech=None):
    """Every recognized device has the W, L and model of its counterpart in Magic's extraction
    (ext2spice of the same cell); RetargetError names each device that differs. Returns the
    number of devices compared."""
    tech = tech or Tech()
    _, names, _, _ = named(gds, cell, schematic_of(magic_spice, cell), magic_spice, tech)
    return len(names)


def intent_spec(intent, schematic, spice, tech, text="", plan=True):
    """The intent as a library cell (CellSpec), checked as library.yaml entries are: every
    schematic device placed once, in its row, and the generator's column planner accepts the
    slots (one L and one gate net per slot, one W per diffusion island, breaks where islands
    would meet). RetargetError names what is wrong."""
    library = schematic.name.split("__", 1)[0] if "__" in schematic.name else "read"
    spec = CellSpec(intent.name, library, Path(spice), intent.slots, "", schematic,
                    spice_text=text, matched=intent.matched, template=tech.template.path,
                    pins=intent.pins)
    try:
        check_slots(spice, spec)
        if plan:
            make_plan(spec, tech)
    except (CellError, PlanError) as e:
        raise RetargetError(f"intent read from {spice}: {e}") from None
    return spec


def intent_yaml(intent, gds, spice, cell):
    head = (f"# placement intent of {cell}, read by uvt.retarget from {gds} and {spice}\n"
            "# (library.yaml fields; 'devices' are the sizes and positions read, um)\n")
    body = dict(intent.entry(), devices=intent.devices)
    if intent.unmatched:
        body["unmatched"] = intent.unmatched
    return head + yaml.safe_dump(body, sort_keys=False, default_flow_style=None, width=100)


def write_intent(intent, out, gds, spice, cell):
    """Write the intent YAML atomically (a temporary file renamed into place)."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(intent_yaml(intent, gds, spice, cell))
    os.replace(tmp, out)
    return out
