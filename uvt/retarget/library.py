"""Retarget a library's list: every cell named in a library file's `retarget` (library_238.yaml)
is read from its 2.72 um GDS and schematic (reader.read_cell) and rebuilt on the library's
template (rebuild.rebuild); the entries and schematics are written to the library's retarget
folder (cells.retarget_dir: library/uvt238/retarget/), which load_library reads.

A source is one of our cells (`from: uvt272__aoi21_1`: its GDS drawn by the generator from
library.yaml, its schematic, function and kit from there) or a cell drawn elsewhere (`from:
hand__aoi21_1` with `drawing`, a script whose draw(path) writes its GDS, or `gds`, the GDS
itself; `schematic`, `function` and `kit`). Each cell is retargeted in its own process; a cell that does not fit
is recorded with its error under `failed` and the others complete.
"""
import importlib.util
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import yaml

from ..cells import (CellError, DENSE_FILE, LIBRARY_FILE, find_cell, library_setting,
                     retarget_dir, retarget_list)
from ..layout.generator import generate
from ..tech import Tech, read_yaml, tech_for
from . import RetargetError
from .reader import read_cell, schematic_of
from .rebuild import rebuild

ROOT = Path(__file__).resolve().parent.parent.parent


@dataclass
class Source:
    """A cell to retarget: the dense cell's name and where its source comes from."""
    name: str            # the dense cell's short name
    cell: str            # the source cell (and subckt) name
    spice: Path          # its schematic
    text: str            # the schematic's text (sizes filled in)
    function: str
    kit: str
    pins: list
    drawing: Path = None  # a script whose draw(path) writes the source GDS
    given: Path = None    # the source GDS itself (a user's cell); neither: our generator


def sources(path=DENSE_FILE):
    """The Sources of a library file's `retarget` list; CellError names a bad entry."""
    path = Path(path)
    out = []
    for k, item in enumerate(retarget_list(path)):
        if "drawing" in item or "gds" in item:
            missing = [f for f in ("schematic", "function", "kit") if not isinstance(item.get(f), str)]
            if missing:
                raise CellError(f"{path}: retarget[{k}] ({item['name']}) drawn elsewhere needs {missing}")
            spice = ROOT / item["schematic"]
            sch = schematic_of(spice, item["from"])
            out.append(Source(item["name"], item["from"], spice, spice.read_text(),
                              item["function"], item["kit"], list(sch.ports),
                              ROOT / item["drawing"] if "drawing" in item else None,
                              ROOT / item["gds"] if "gds" in item else None))
            continue
        spec = find_cell(item["from"], LIBRARY_FILE)
        out.append(Source(item["name"], spec.full_name, spec.spice, spec.spice_text,
                          spec.function, spec.kit, list(spec.pins)))
    return out


def source_gds(source, workdir):
    """Write the source cell's GDS under workdir and return its path."""
    if source.given is not None:
        return Path(source.given)
    gds = Path(workdir) / f"{source.cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    if source.drawing is None:
        spec = find_cell(source.cell, LIBRARY_FILE)
        generate(spec, tech_for(spec)).write_gds(gds)
        return gds
    module_spec = importlib.util.spec_from_file_location(source.drawing.stem, source.drawing)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return Path(module.draw(gds))


def site_count(layout_width, tech):
    return int(round(layout_width / tech.template.site_width))


def retarget_one(source, library, template, workdir):
    """Retarget one Source (worker process): a result dict with the entry, the schematic text,
    the dense GDS (written under workdir) and the figures of the report, or with `error`."""
    start = time.monotonic()
    base = {"name": source.name, "from": source.cell}
    try:
        gds = source_gds(source, workdir)
        src_tech = Tech()
        read = read_cell(gds, source.spice, source.cell, src_tech, source.text, plan=False)
        rebuilt = rebuild(read, schematic_of(source.spice, source.cell, source.text),
                          source.spice.name, library, source.name, Tech(template=template),
                          {"function": source.function, "kit": source.kit})
    except (RetargetError, CellError, OSError) as e:
        return dict(base, error=str(e), seconds=time.monotonic() - start)
    dense = rebuilt.layout
    t = dense.tech.template
    out = Path(workdir) / f"{rebuilt.spec.full_name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    dense.write_gds(out)
    return dict(base, entry=entry_of(rebuilt, source), text=rebuilt.spec.spice_text, gds=out,
                source_sites=site_count(read.width, src_tech),
                source_area=round(read.width * src_tech.template.height, 4),
                sites=dense.sites, area=round(dense.width * t.height, 4),
                folded=len(rebuilt.changes), changes=[c.text() for c in rebuilt.changes],
                arrangement=rebuilt.arrangement, seconds=time.monotonic() - start)


def entry_of(rebuilt, source):
    """The library entry of a rebuilt cell: library.yaml's fields and what the retargeter did."""
    spec = rebuilt.spec
    entry = {"name": spec.name, "pins": list(source.pins), "function": source.function,
             "kit": source.kit, "slots": spec.slots}
    if spec.route:
        entry["route"] = dict(spec.route)
    entry["retarget"] = {"from": source.cell, "arrangement": rebuilt.arrangement,
                         "changes": [c.text() for c in rebuilt.changes]}
    return entry


def retarget_all(path=DENSE_FILE, jobs=1, workdir=None, out=None, progress=print):
    """Retarget every Source of the library file, `jobs` at a time, writing the entries and
    schematics to `out` (default: the library's retarget folder). Returns the results in list
    order (retarget_one's dicts)."""
    path = Path(path)
    lib, template, _ = library_setting(path, read_yaml(path, CellError))
    out = Path(out) if out else retarget_dir(lib)
    workdir = Path(workdir or ROOT / "build" / "retarget")
    items = sources(path)
    start = time.monotonic()
    progress(f"retargeting {len(items)} cells onto {template.name} with {jobs} jobs")
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(retarget_one, s, lib, template, workdir / s.name) for s in items]
        results = []
        for f in futures:
            r = f.result()
            results.append(r)
            progress(progress_line(r))
    write_outputs(results, out, lib)
    progress(f"retargeted in {time.monotonic() - start:.1f} s: {out}")
    return results


def progress_line(r):
    if "error" in r:
        return f"  {r['name']:<14} from {r['from']:<18} FAILED: {r['error']}"
    return (f"  {r['name']:<14} from {r['from']:<18} {r['source_sites']:>2} -> {r['sites']:>2} sites, "
            f"{r['folded']} devices folded, {r['arrangement']} ({r['seconds']:.1f} s)")


def write_outputs(results, out, library):
    """cells.yaml (entries and failures) and one schematic per rebuilt cell, each file written
    whole and renamed into place; schematics of cells no longer rebuilt are removed."""
    out.mkdir(parents=True, exist_ok=True)
    keep = set()
    for r in results:
        if "entry" in r:
            _write(out / f"{r['name']}.spice", r["text"])
            keep.add(f"{r['name']}.spice")
    for old in out.glob("*.spice"):
        if old.name not in keep:
            old.unlink()
    data = {"cells": [r["entry"] for r in results if "entry" in r]}
    failed = [{"name": r["name"], "from": r["from"], "error": r["error"]} for r in results if "error" in r]
    if failed:
        data["failed"] = failed
    head = (f"# {library} cells rebuilt by the retargeter from 2.72 um cells (`make retarget`, or the\n"
            "# main job): written by uvt/retarget/library.py, do not edit. Fields as library.yaml;\n"
            "# retarget: the source cell, how its fingers were placed and how each folded device\n"
            "# was written; failed: cells that could not be rebuilt, with the reason.\n")
    _write(out / "cells.yaml", head + yaml.safe_dump(data, sort_keys=False,
                                                     default_flow_style=None, width=100))


def _write(path, text):
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
