"""Each check proves it can fail: damaged copies of AOI21_1 (an asymmetric cell) in the test's
temporary folder, each caught by the check that should catch it."""
import pytest

import damage
from conftest import ROOT
from uvt.verify import signoff as so

CELL = "aoi21_1"


@pytest.fixture
def cell(generated):
    return generated(CELL)


@pytest.mark.damage("li1 spacing cut below li.3", caught_by="Magic drc(full) and KLayout deck")
def test_spacing_cut_below_rule_caught_by_both_drc_decks(cell, tech, tmp_path):
    spec, layout, gds = cell
    bad = damage.spacing_cut(gds, spec.full_name, tech, "A1", tmp_path / "bad.gds")
    checks = so.drc_checks(bad, spec.full_name, tmp_path / "drc")
    assert not checks["drc.magic.taprow"][0], checks["drc.magic.taprow"]
    assert not checks["drc.klayout.taprow"][0], checks["drc.klayout.taprow"]
    assert "li.3" in checks["drc.klayout.taprow"][1]


@pytest.mark.damage("only contact of input A1 removed", caught_by="netgen LVS")
def test_only_gate_contact_removed_caught_by_lvs(cell, tech, tmp_path):
    spec, layout, gds = cell
    bad = damage.remove_gate_contact(gds, spec.full_name, tech, "A1", tmp_path / "bad.gds")
    ok, detail = so.lvs_check(bad, spec, tmp_path / "lvs")["lvs"]
    assert not ok, detail


@pytest.mark.damage("inputs A1 and B1 swapped (layout labels)", caught_by="netgen LVS")
def test_swapped_inputs_caught_by_lvs(cell, tech, tmp_path):
    spec, layout, gds = cell
    bad = damage.swap_labels(gds, spec.full_name, tech, "A1", "B1", tmp_path / "bad.gds")
    ok, detail = so.lvs_check(bad, spec, tmp_path / "lvs")["lvs"]
    assert not ok, detail


@pytest.mark.damage("inner node between the pull-up stacks cut", caught_by="netgen LVS")
def test_inner_node_cut_caught_by_lvs(cell, tech, tmp_path):
    spec, layout, gds = cell
    bad = damage.cut_inner_net(gds, spec.full_name, tech, layout.grid, "pa", tmp_path / "bad.gds")
    ok, detail = so.lvs_check(bad, spec, tmp_path / "lvs")["lvs"]
    assert not ok, detail


@pytest.mark.damage("KLayout run with no rule executed", caught_by="KLayout result check")
def test_empty_klayout_run_is_a_failure():
    from uvt.verify.klayout_drc import KlayoutResult
    assert not KlayoutResult(rules_run=0, violations={}).clean


@pytest.mark.damage("cell alone without taps", caught_by="Magic drc(full) latch-up rules")
def test_lone_cell_without_taps_caught_by_magic(cell, tmp_path):
    """drc(full) has tap and latch-up rules: the cell alone, without kit taps, is not clean."""
    from uvt.verify import magic
    spec, layout, gds = cell
    assert not magic.drc(gds, spec.full_name, tmp_path).clean


LIB_DIR = ROOT / "library" / "uvt272"


@pytest.mark.damage("LEF pin A1 moved off its shape", caught_by="LEF pin check against the GDS")
def test_lef_pin_moved_off_its_shape_caught(cell, tech, tmp_path):
    from uvt.verify.views_check import lef_pins_on_layout
    spec, layout, gds = cell
    bad = damage.move_lef_pin(LIB_DIR / "lef" / "uvt272.lef", tmp_path / "bad.lef",
                              spec.full_name, "A1", 1.0)
    problems = lef_pins_on_layout(bad, gds, spec, tech)
    assert any(p.startswith("A1:") for p in problems), problems


@pytest.mark.damage("Liberty cell_rise table halved", caught_by="off-grid re-simulation")
def test_liberty_delay_halved_caught_by_resimulation(cell, extracted, tmp_path):
    from uvt.characterize.check import resimulate, TOLERANCE
    from uvt.characterize.arcs import arcs
    from uvt.tech import corner
    spec, layout, gds = cell
    c = corner("tt")
    arc = arcs(spec)[0]
    good = LIB_DIR / "lib" / f"uvt272__{c.liberty_name}.lib"
    bad = damage.scale_liberty_table(good, tmp_path / "bad.lib", spec.full_name, arc.out, arc.pin,
                                     "cell_rise", 0.5)
    result = resimulate(spec, extracted(CELL), c, bad, tmp_path)
    assert result["cell_rise"][2] > TOLERANCE, result


@pytest.mark.damage("one Liberty value halved", caught_by="committed-Liberty comparison")
def test_liberty_single_value_halved_caught_by_comparison(tmp_path):
    from test_views import numbers_differ
    from uvt.views.liberty_read import cell_block
    from uvt.tech import corner
    good = LIB_DIR / "lib" / f"uvt272__{corner('tt').liberty_name}.lib"
    bad = damage.scale_liberty_table(good, tmp_path / "bad.lib", "uvt272__aoi21_1", "Y", "A1",
                                     "cell_fall", 0.5, only_first=True)
    assert numbers_differ(cell_block(good, "uvt272__aoi21_1"), cell_block(bad, "uvt272__aoi21_1"))


@pytest.mark.damage("inputs A1 and B1 swapped (extracted netlist)", caught_by="ngspice model check")
def test_swapped_inputs_in_extracted_netlist_caught_by_simulation(cell, extracted, tmp_path):
    from uvt.characterize import logic
    from uvt.tech import corner
    spec, layout, gds = cell
    bad = damage.swap_ports_in_netlist(extracted(CELL), tmp_path / "bad.spice", spec.full_name,
                                       "A1", "B1")
    result = logic.check(spec, bad, corner("tt"), tmp_path)
    assert not result.passed and result.mismatches


@pytest.mark.damage("a kit cell in the library", caught_by="KLayout XOR against the kit")
def test_kit_cell_caught_by_xor(tech, tmp_path):
    """The XOR check finds a kit cell equal to itself (so it can find a copied one)."""
    import klayout.db as db
    from uvt.verify.rows import kit_layout
    from uvt.verify.views_check import equal_kit_cells
    name = "sky130_fd_sc_hd__inv_1"
    layout = db.Layout()
    layout.dbu = 0.001
    copy = layout.create_cell(name)
    copy.copy_tree(kit_layout().cell(name))
    gds = tmp_path / "kit_inv.gds"
    layout.write(str(gds))
    assert name in equal_kit_cells(gds, name, tech)


@pytest.mark.parametrize("cell_name, device, what", [
    ("dfd_or8", "XM4", "footer pull-down gate net cut"),
    ("dfd_or16", "XM4", "footer pull-down gate net cut"),
    ("dom_or8", "XMPkeep", "keeper gate contact removed"),
])
@pytest.mark.damage("{cell_name}: {what}", caught_by="netgen LVS")
def test_domino_gate_cut_caught_by_lvs(cell_name, device, what, generated, tech, tmp_path):
    spec, layout, gds = generated(cell_name)
    bad = damage.remove_gate_contact_of(gds, spec.full_name, tech, spec, device, tmp_path / "bad.gds")
    ok, detail = so.lvs_check(bad, spec, tmp_path / "lvs")["lvs"]
    assert not ok, f"{what}: {detail}"


@pytest.mark.parametrize("a, b", [("IN0", "IN1"), ("IN0", "IN4")])
@pytest.mark.damage("ones8: inputs {a} and {b} swapped (layout labels; AND8 is symmetric, so no "
                    "model-check vector sees it)", caught_by="netgen LVS")
def test_symmetric_input_swap_caught_by_lvs(a, b, generated, tech, tmp_path):
    """A swap the model check cannot see (domino_check.py leaves it to LVS): IN0 and IN1 sit at
    different places in one series stack, IN0 and IN4 in the two stacks."""
    spec, layout, gds = generated("ones8")
    bad = damage.swap_labels(gds, spec.full_name, tech, a, b, tmp_path / "bad.gds")
    ok, detail = so.lvs_check(bad, spec, tmp_path / "lvs")["lvs"]
    assert not ok, detail
