"""Rule tables, templates and cell descriptions: bad input is refused with file and field named."""
import pytest

from conftest import CASES
from uvt.tech import Rules, Template, TechError
from uvt.cells import load_library, CellError


def test_rules_load_with_rule_names():
    rules = Rules()
    assert rules["li.3"] == pytest.approx(0.17)
    assert rules["poly.2"] == pytest.approx(0.21)


@pytest.mark.parametrize("case, field", [("rules_missing_value.yaml", "li.3"),
                                         ("rules_not_number.yaml", "poly.2.value")])
def test_bad_rule_table_names_file_and_field(case, field):
    with pytest.raises(TechError) as err:
        Rules(CASES / case)
    assert case in str(err.value) and field in str(err.value)


def test_template_missing_field():
    with pytest.raises(TechError) as err:
        Template(CASES / "template_missing_site.yaml")
    assert "template_missing_site.yaml" in str(err.value) and "site" in str(err.value)


def test_unknown_rule_is_an_error():
    with pytest.raises(TechError, match="no rule 'li.99'"):
        Rules()["li.99"]


def test_library_refuses_device_in_wrong_row():
    with pytest.raises(CellError) as err:
        load_library(CASES / "library_bad_slot.yaml")
    assert "library_bad_slot.yaml" in str(err.value) and "aoi21_1.slots[0]" in str(err.value)


def test_tapped_cell_with_well_pins_is_refused():
    with pytest.raises(CellError) as err:
        load_library(CASES / "library_tap_with_well_pins.yaml")
    msg = str(err.value)
    assert "library_tap_with_well_pins.yaml" in msg and "inv_1" in msg and "['VGND', 'VPWR']" in msg


@pytest.mark.parametrize("case, words", [
    ("library_no_pins.yaml", ["has no field 'pins'"]),
    ("library_pins_missing_port.yaml", ["aoi21_1.pins", "missing ['B1']", "not ports ['C1']"]),
    ("library_pins_power_first.yaml", ["aoi21_1.pins", "power pins must stand together"])])
def test_library_pins_are_the_schematic_ports(case, words):
    """The interface order is declared: without it, with a port left out or one the schematic
    lacks, or with the power pins first, the library refuses the cell and says why."""
    with pytest.raises(CellError) as err:
        load_library(CASES / case)
    assert case in str(err.value) and all(w in str(err.value) for w in words), str(err.value)


@pytest.mark.check("template edges")
@pytest.mark.parametrize("template", ["template_272.yaml", "template_238.yaml"])
def test_template_edges_keep_their_rules(template):
    from uvt.tech import Tech, TECH_DIR
    from uvt.tech.edges import edge_problems
    assert edge_problems(Tech(template=TECH_DIR / template)) == []


def test_dense_template_budget_adds_up_to_seven_tracks():
    """The arithmetic written in template_238.yaml: the anchors, the largest devices and the gate
    contact row add up to 2.38 um = 7 x 0.34 um."""
    from uvt.tech import Tech, TECH_DIR
    t = Tech(template=TECH_DIR / "template_238.yaml").template
    nbot, ptop = t.num("devices.ndiff_bottom"), t.num("devices.pdiff_top")
    nmax, pmin = t.num("devices.ndiff_max_top"), t.num("devices.pdiff_min_bottom")
    parts = [nbot, nmax - nbot, pmin - nmax, ptop - pmin, t.height - ptop]
    assert parts == pytest.approx([0.235, 0.65, 0.595, 0.665, 0.235])
    assert sum(parts) == pytest.approx(t.height) and t.height == pytest.approx(7 * 0.34)


EDGE_FIELDS = [("devices", "ndiff_bottom", -1), ("devices", "pdiff_top", +1),
               ("devices", "pdiff_min_bottom", -1), ("devices", "ndiff_max_top", +1),
               ("bands", ("nwell", "y0"), +1), ("bands", ("nsdm", "y1"), +1),
               ("bands", ("psdm", "y0"), +1), ("tap", ("ntap", "y0"), -1)]


@pytest.mark.parametrize("section, field, sign", EDGE_FIELDS)
@pytest.mark.damage("template_238 {section}.{field} one grid step past its rule",
                    caught_by="template edge check")
def test_template_edge_one_grid_step_past_is_caught(section, field, sign, tmp_path):
    import yaml
    from uvt.tech import Tech, TECH_DIR
    from uvt.tech.edges import edge_problems
    data = yaml.safe_load((TECH_DIR / "template_238.yaml").read_text())
    node = data[section]
    keys = field if isinstance(field, tuple) else (field,)
    for k in keys[:-1]:
        node = node[k]
    node[keys[-1]] = round(node[keys[-1]] + sign * 0.005, 3)
    path = tmp_path / "template_238_damaged.yaml"
    path.write_text(yaml.safe_dump(data))
    assert edge_problems(Tech(template=path))
