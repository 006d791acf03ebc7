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
