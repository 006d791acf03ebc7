"""LVS sees what a netlist that uses the cell sees: AOI21_1 is compared instantiated by position
in its interface order, so two pins swapped in the schematic's .subckt line fail; a device's W
or L just past netgen's 1 % tolerance fails on either side and just inside passes; and netgen's
report is read strictly (gone, cut before its final result, or its verdict garbled: each fails
with the file named). Damaged schematics and reports are copies (tests/damage.py,
tests/garble.py); one extraction of the generated cell serves every case."""
import pytest

import damage
import garble
from uvt.verify import ToolError, lvs, magic

CELL = "aoi21_1"
DEVICE = "XMNA1"          # an nfet of its own (no parallel device merges with it)


@pytest.fixture(scope="module")
def extracted_lvs(generated, tmp_path_factory):
    """(spec, Magic's LVS netlist, the schematic as the library writes it)."""
    spec, _, gds = generated(CELL)
    work = tmp_path_factory.mktemp("lvs")
    schematic = spec.write_spice(work / f"{spec.full_name}.schematic.spice")
    return spec, magic.extract_lvs(gds, spec.full_name, work / "extract"), schematic


def _lvs(extracted_lvs, schematic, workdir):
    spec, layout, _ = extracted_lvs
    return lvs.lvs(layout, schematic, spec.full_name, workdir, spec.ports)


@pytest.mark.check("LVS by position: the library's schematic")
def test_library_schematic_matches_by_position(extracted_lvs, tmp_path):
    result = _lvs(extracted_lvs, extracted_lvs[2], tmp_path)
    assert result.match, result.reasons


@pytest.mark.damage("A1 and B1 swapped in the schematic's .subckt line", caught_by="netgen LVS by position")
def test_ports_swapped_in_subckt_line_caught_by_lvs(extracted_lvs, tmp_path):
    spec, _, schematic = extracted_lvs
    bad = damage.swap_subckt_ports(schematic, tmp_path / "swapped.spice", spec.full_name, "A1", "B1")
    result = _lvs(extracted_lvs, bad, tmp_path / "lvs")
    assert not result.match and "failed pin matching" in " ".join(result.reasons), result.reasons


@pytest.mark.parametrize("key, factor, caught", [("w", 1.011, True), ("w", 0.989, True),
                                                 ("w", 1.009, False), ("w", 0.991, False),
                                                 ("l", 1.011, True), ("l", 0.989, True),
                                                 ("l", 1.009, False)])
@pytest.mark.damage("schematic XMNA1 {key} x {factor} (netgen tolerance 1 %)",
                    caught_by="netgen LVS property check")
def test_device_size_just_past_tolerance_caught_by_lvs(extracted_lvs, key, factor, caught, tmp_path):
    """Just past netgen's 1 % (kit setup: tolerance {w 0.01} {l 0.01}) on either side fails;
    just inside passes."""
    spec, _, schematic = extracted_lvs
    bad = damage.scale_device(schematic, tmp_path / "sized.spice", DEVICE, key, factor)
    result = _lvs(extracted_lvs, bad, tmp_path / "lvs")
    assert result.match != caught, result.reasons
    if caught:
        assert "property errors" in result.reasons, result.reasons


@pytest.fixture(scope="module")
def report(extracted_lvs, tmp_path_factory):
    """A real netgen report of the clean cell (its final result a unique match)."""
    work = tmp_path_factory.mktemp("report")
    assert _lvs(extracted_lvs, extracted_lvs[2], work).match
    return work / "lvs.out"


def test_real_report_passes_the_judge(report):
    assert lvs.judge(lvs.read_report(report), report).match


@pytest.mark.parametrize("how", ["removed", "cut before its final result", "final result garbled"])
@pytest.mark.damage("netgen report {how}", caught_by="netgen report reader")
def test_damaged_netgen_report_fails(report, how, tmp_path):
    bad = garble.copy(report, tmp_path / "lvs.out")
    if how == "removed":
        garble.remove(bad)
        with pytest.raises(ToolError, match=r"no report .*lvs.out"):
            lvs.judge(lvs.read_report(bad), bad)
    elif how == "cut before its final result":
        garble.truncate_before(bad, lvs.FINAL, last=True)
        with pytest.raises(ToolError, match=r"no 'Final result:' line in .*lvs.out"):
            lvs.judge(lvs.read_report(bad), bad)
    else:
        garble.replace_once(bad, lvs.MATCH, "Circuits match uniquely,", last=True)
        result = lvs.judge(lvs.read_report(bad), bad)
        assert not result.match and "final result: Circuits match uniquely," in result.reasons


@pytest.mark.damage("netgen on a layout netlist that does not exist", caught_by="netgen run")
def test_netgen_without_its_input_fails(extracted_lvs, tmp_path):
    spec, _, schematic = extracted_lvs
    with pytest.raises(ToolError):
        lvs.lvs(tmp_path / "missing.spice", schematic, spec.full_name, tmp_path / "lvs")
