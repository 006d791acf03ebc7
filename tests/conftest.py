"""Shared fixtures: generated cells are written under pytest's temporary folder (never the repo)."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("OMP_NUM_THREADS", "1")

from uvt.tech import Tech  # noqa: E402
from uvt.cells import load_library  # noqa: E402
from uvt.layout.generator import generate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = {spec.name: spec for spec in load_library()}


@pytest.fixture(scope="session")
def tech():
    return Tech()


@pytest.fixture(scope="session")
def generated(tmp_path_factory, tech):
    """Generate a cell once per session: returns (spec, CellLayout, gds path)."""
    cache = {}
    root = tmp_path_factory.mktemp("cells")

    def get(name):
        if name not in cache:
            spec = CELLS[name]
            cell = generate(spec, tech)
            gds = root / f"{spec.full_name}.gds"
            cell.write_gds(gds)
            cache[name] = (spec, cell, gds)
        return cache[name]
    return get


@pytest.fixture(scope="session")
def extracted(tmp_path_factory, generated):
    """Parasitic-extracted netlist of a cell (once per session and worker)."""
    from uvt.verify.magic import extract_pex
    cache = {}
    root = tmp_path_factory.mktemp("pex")

    def get(name):
        if name not in cache:
            spec, cell, gds = generated(name)
            cache[name] = extract_pex(gds, spec.full_name, root / name)
        return cache[name]
    return get
