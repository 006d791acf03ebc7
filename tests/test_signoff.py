"""Every cell of the library: Magic drc(full) and the kit KLayout deck at 0 on the tap row and on
the abutment array, and netgen LVS unique match against the hand-written schematic."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CELLS, ROOT
from uvt.verify.signoff import signoff

LEF = ROOT / "library" / "uvt272" / "lef" / "uvt272.lef"
GRID_EPS = 1e-4      # um: well under the 0.005 um manufacturing grid


@pytest.mark.check("DRC+LVS")
@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_signoff(name, generated, tmp_path):
    spec, cell, gds = generated(name)
    result = signoff(gds, spec, tmp_path)
    failed = {k: d for k, (ok, d) in result.checks.items() if not ok}
    assert set(result.checks) == {"drc.magic.taprow", "drc.klayout.taprow", "drc.magic.array",
                                  "drc.klayout.array", "lvs"}
    assert not failed, failed


def gds_boundary(gds, top, tech):
    """(x0, y0, x1, y1) um of the prBoundary drawn in the cell's GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    box = db.Region(layout.cell(top).begin_shapes_rec(layout.layer(*tech.layers["prBoundary"]))).bbox()
    assert not box.empty(), f"{gds}: {top} has no prBoundary"
    return tuple(v * layout.dbu for v in (box.left, box.bottom, box.right, box.top))


def lef_size(lef, macro):
    """(width, height) um of MACRO's SIZE in a LEF file."""
    m = re.search(rf"MACRO {re.escape(macro)}\b.*?SIZE ([\d.]+) BY ([\d.]+) ;", Path(lef).read_text(), re.S)
    assert m, f"{lef}: no SIZE for {macro}"
    return float(m.group(1)), float(m.group(2))


def site_grid_problems(boundary, size, site, height):
    """What puts a cell off the row's site grid: its GDS boundary not at the origin, not a whole
    number of sites wide or not one row high, or its LEF SIZE not equal to that boundary."""
    x0, y0, x1, y1 = boundary
    width = x1 - x0
    problems = []
    if abs(x0) > GRID_EPS or abs(y0) > GRID_EPS:
        problems.append(f"boundary starts at ({x0:.3f}, {y0:.3f}), not at the origin")
    if abs(width / site - round(width / site)) * site > GRID_EPS:
        problems.append(f"boundary width {width:.3f} is not a whole number of {site} um sites")
    if abs(y1 - y0 - height) > GRID_EPS:
        problems.append(f"boundary height {y1 - y0:.3f} is not the row height {height}")
    if abs(size[0] - width) > GRID_EPS or abs(size[1] - (y1 - y0)) > GRID_EPS:
        problems.append(f"LEF SIZE {size[0]:.3f} BY {size[1]:.3f} differs from the GDS boundary")
    return problems


@pytest.mark.check("site grid")
@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_on_site_grid(name, generated, tech):
    """The GDS boundary and the committed LEF SIZE, both read back, sit on the site grid."""
    spec, cell, gds = generated(name)
    boundary = gds_boundary(gds, spec.full_name, tech)
    size = lef_size(LEF, spec.full_name)
    assert site_grid_problems(boundary, size, tech.template.site_width, tech.template.height) == []


@pytest.mark.damage("cell boundary or LEF SIZE one grid step (0.005 um) off", caught_by="site grid check")
def test_site_grid_check_can_fail(tech):
    site, height = tech.template.site_width, tech.template.height
    good = (0.0, 0.0, 3 * site, height)
    assert site_grid_problems(good, (3 * site, height), site, height) == []
    step = 0.005
    assert site_grid_problems((0.0, 0.0, 3 * site + step, height), (3 * site + step, height), site, height)
    assert site_grid_problems(good, (3 * site, height + step), site, height)
    assert site_grid_problems((step, 0.0, 3 * site + step, height), (3 * site, height), site, height)
    assert site_grid_problems((0.0, 0.0, 3 * site, height - step), (3 * site, height - step), site, height)
