"""Shared fixtures: generated cells are written under pytest's temporary folder (never the repo)."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("OMP_NUM_THREADS", "1")

from uvt.tech import Tech, tech_for  # noqa: E402
from uvt.cells import load_library, DENSE_FILE  # noqa: E402
from uvt.layout.generator import generate  # noqa: E402
from uvt.verify import KitError, require_kit  # noqa: E402

pytest_plugins = ("uvt.pytest_rules",)     # a left-out test fails (see that module)
CASES = Path(__file__).resolve().parent / "cases"
CELLS = {spec.name: spec for spec in load_library()}                 # uvt272, by short name
DENSE = {spec.full_name: spec for spec in load_library(DENSE_FILE)}   # uvt238, by full name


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
            spec = CELLS[name] if name in CELLS else DENSE[name]
            cell = generate(spec, tech if name in CELLS else tech_for(spec))
            gds = root / f"{spec.full_name}.gds"
            cell.write_gds(gds)
            cache[name] = (spec, cell, gds)
        return cache[name]
    return get


@pytest.fixture(scope="session")
def dense_rows(generated):
    """The dense row context (rows.DenseRows) of every uvt238 cell generated, as the main job
    makes it."""
    from uvt.flow import dense_context
    built = {name: {"gds": generated(name)[2]} for name in DENSE}
    return dense_context(list(DENSE.values()), built)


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


def pytest_configure(config):
    try:
        require_kit()
    except KitError as e:
        raise pytest.UsageError(str(e)) from None
    config.addinivalue_line("markers", "check(name): the check column of the landing gate's "
                            "summary table ({param} filled from the test's parameters)")
    config.addinivalue_line("markers", "damage(what, caught_by): a damaged copy this test must "
                            "see caught, and by which check")
    config.addinivalue_line("markers", "long(weight=None): a long test, started first (weight, "
                            "or its cell's slot count, x 3 for a dynamic cell)")


def _weight(item):
    """Estimated cost of a test: long tests first, the heaviest first, so that the parallel
    workers do not finish on one long tail (MCC4's simulation, the routed block)."""
    mark = item.get_closest_marker("long")
    if mark is None:
        return 0
    if mark.args:
        return mark.args[0]
    cell = _cell_of(item)
    if cell is None:
        return 1
    spec = CELLS.get(cell) or DENSE[cell]
    return len(spec.slots) * (3 if spec.clock else 1)


def _params(item):
    return dict(item.callspec.params) if hasattr(item, "callspec") else {}


def _cell_of(item):
    """The library cell a test is parametrized with, or None."""
    return next((v for v in _params(item).values()
                 if isinstance(v, str) and (v in CELLS or v in DENSE)), None)


def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: -_weight(item))     # stable: the rest keep their order


@pytest.fixture(autouse=True)
def _gate_properties(request, record_property):
    """Cell, check and damage class of each test, for the summary of uvt/gate.py (junit XML)."""
    params = _params(request.node)
    cell = _cell_of(request.node)
    if cell:
        record_property("cell", cell)
    check = request.node.get_closest_marker("check")
    if check:
        record_property("check", check.args[0].format(**params))
    hurt = request.node.get_closest_marker("damage")
    if hurt:
        record_property("damage", hurt.args[0].format(**params))
        record_property("caught_by", hurt.kwargs["caught_by"])
