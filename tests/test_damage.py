"""Each check proves it can fail: damaged copies of AOI21_1 (an asymmetric cell) in the test's
temporary folder, each caught by the check that should catch it."""
import pytest

import damage
from uvt.verify import signoff as so

CELL = "aoi21_1"


@pytest.fixture
def cell(generated):
    return generated(CELL)


def test_spacing_cut_below_rule_caught_by_both_drc_decks(cell, tech, tmp_path):
    spec, layout, gds = cell
    bad = damage.spacing_cut(gds, spec.full_name, tech, "A1", tmp_path / "bad.gds")
    checks = so.drc_checks(bad, spec.full_name, tmp_path / "drc")
    assert not checks["drc.magic.taprow"][0], checks["drc.magic.taprow"]
    assert not checks["drc.klayout.taprow"][0], checks["drc.klayout.taprow"]
    assert "li.3" in checks["drc.klayout.taprow"][1]


def test_only_gate_contact_removed_caught_by_lvs(cell, tech, tmp_path):
    spec, layout, gds = cell
    bad = damage.remove_gate_contact(gds, spec.full_name, tech, "A1", tmp_path / "bad.gds")
    ok, detail = so.lvs_check(bad, spec.full_name, spec.spice, tmp_path / "lvs")["lvs"]
    assert not ok, detail


def test_swapped_inputs_caught_by_lvs(cell, tech, tmp_path):
    spec, layout, gds = cell
    bad = damage.swap_labels(gds, spec.full_name, tech, "A1", "B1", tmp_path / "bad.gds")
    ok, detail = so.lvs_check(bad, spec.full_name, spec.spice, tmp_path / "lvs")["lvs"]
    assert not ok, detail


def test_inner_node_cut_caught_by_lvs(cell, tech, tmp_path):
    spec, layout, gds = cell
    bad = damage.cut_inner_net(gds, spec.full_name, tech, layout.grid, "pa", tmp_path / "bad.gds")
    ok, detail = so.lvs_check(bad, spec.full_name, spec.spice, tmp_path / "lvs")["lvs"]
    assert not ok, detail


def test_empty_klayout_run_is_a_failure():
    from uvt.verify.klayout_drc import KlayoutResult
    assert not KlayoutResult(rules_run=0, violations={}).clean


def test_lone_cell_without_taps_caught_by_magic(cell, tmp_path):
    """drc(full) has tap and latch-up rules: the cell alone, without kit taps, is not clean."""
    from uvt.verify import magic
    spec, layout, gds = cell
    assert not magic.drc(gds, spec.full_name, tmp_path).clean
