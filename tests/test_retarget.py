"""The reader of uvt/retarget: a cell read back from its GDS and schematic.

- round trip: the intent read from each generated cell equals its library entry (slots,
  breaks, taps, matched sets), and every recognized W and L equals Magic's extraction;
- the reader reads what is drawn, not the library: a cell generated from other slots, breaks or
  a mirror drawn apart reads back as that;
- bad input (no such cell, a schematic device the layout lacks, an unlabelled pin, a gate under
  no implant, a wrong size or model) stops with the file and the device or net named, and the
  command writes nothing.
"""
import dataclasses
import re

import pytest

import damage
from conftest import CELLS, DENSE, CASES
from uvt.cells import read_schematic
from uvt.layout.generator import generate
from uvt.retarget import RetargetError
from uvt.retarget.__main__ import main
from uvt.retarget.reader import read_cell, cross_check_magic, intent_spec
from uvt.retarget.recognize import device_table
from uvt.tech import tech_for
from uvt.layout.fold import fold, fold_devices, fold_slots
from uvt.verify.magic import extract_lvs

ALL = sorted(CELLS) + sorted(DENSE)


def library_entry(spec):
    want = {"name": spec.name, "pins": spec.pins, "slots": spec.slots}
    if spec.matched:
        want["matched"] = spec.matched
    return want


@pytest.mark.check("read-back intent")
@pytest.mark.parametrize("name", ALL)
def test_intent_read_back_equals_library_entry(name, generated):
    spec, _, gds = generated(name)
    intent = read_cell(gds, spec.spice, spec.full_name, tech_for(spec), spec.spice_text)
    assert intent.entry() == library_entry(spec)
    assert intent.unmatched == []
    assert sorted(intent.devices) == sorted(spec.schematic.devices)
    tech = tech_for(spec)
    for dev, got in intent.devices.items():
        want = spec.schematic.devices[dev]
        if "fingers" in got:       # folded: its fingers' total, within fold's grid rounding
            f = fold(want.w, want.kind, tech, want.model)
            assert (got["fingers"], got["finger_w"]) == (f.count, f.w), dev
            assert (got["model"], got["w"], got["l"]) == (want.model, f.total, want.l), dev
            continue
        assert (got["model"], got["w"], got["l"]) == (want.model, want.w, want.l), dev
    assert {d for d, g in intent.devices.items() if "fingers" in g} == set(fold_devices(spec, tech))


@pytest.mark.check("reader W/L = Magic")
@pytest.mark.parametrize("name", ALL)
def test_recognized_sizes_equal_magic_extraction(name, generated, tmp_path):
    spec, _, gds = generated(name)
    magic = extract_lvs(gds, spec.full_name, tmp_path)
    placed = fold_slots(spec, tech_for(spec))[1]          # a folded device: one per finger
    assert cross_check_magic(gds, spec.full_name, magic, tech_for(spec)) == len(placed)


def variant(spec, tmp_path, slots=None, text=None):
    """A copy of a library cell with other slots or schematic text, generated; (spec, gds)."""
    text = text or spec.spice_text
    spec = dataclasses.replace(spec, slots=slots or spec.slots, spice_text=text,
                               schematic=read_schematic(spec.spice, spec.full_name, text))
    gds = tmp_path / f"{spec.full_name}.gds"
    generate(spec, tech_for(spec)).write_gds(gds)
    spice = spec.write_spice(tmp_path / f"{spec.full_name}.spice")
    return spec, gds, spice


@pytest.mark.check("read-back intent")
def test_narrow_nfet_reads_as_special_model_as_magic_extracts(tmp_path):
    """A 0.36 um nfet under areaid.standardc (the dense template's narrowest) is
    special_nfet_01v8 for the reader and for Magic alike."""
    base = DENSE["uvt238__inv_1"]
    text = re.sub(r"(XMN .*)sky130_fd_pr__nfet_01v8 w=[0-9.]+",
                  r"\1sky130_fd_pr__special_nfet_01v8 w=0.36", base.spice_text)
    spec, gds, spice = variant(base, tmp_path, text=text)
    intent = read_cell(gds, spice, spec.full_name, tech_for(spec))
    assert intent.devices["XMN"]["model"] == "sky130_fd_pr__special_nfet_01v8"
    assert cross_check_magic(gds, spec.full_name, extract_lvs(gds, spec.full_name, tmp_path / "x")) == \
        len(base.schematic.devices)


@pytest.mark.damage("aoi21_1 generated in reversed slot order with a double break",
                    caught_by="read-back intent")
def test_reader_reads_the_layout_not_the_library(tmp_path):
    base = CELLS["aoi21_1"]
    slots = [base.slots[2], "break", "break", base.slots[1], base.slots[0]]
    spec, gds, spice = variant(base, tmp_path, slots=slots)
    intent = read_cell(gds, spice, spec.full_name, tech_for(spec))
    assert intent.slots == slots
    assert intent.entry() != library_entry(base)


@pytest.mark.damage("dfd_or8 mirror split by a break / one mirror finger L 0.18",
                    caught_by="matched-set reading")
@pytest.mark.parametrize("how", ["break", "length"])
def test_mirror_drawn_apart_is_not_read_as_matched(how, tmp_path):
    base = CELLS["dfd_or8"]
    slots, text = list(base.slots), base.spice_text
    if how == "break":
        slots.insert(slots.index(["XM2a", "-"]), "break")
    else:
        text = re.sub(r"^(XM2a .* l=)[0-9.]+", r"\g<1>0.18", text, flags=re.M)
    spec, gds, spice = variant(base, tmp_path, slots=slots, text=text)
    intent = read_cell(gds, spice, spec.full_name, tech_for(spec))
    assert intent.matched == []
    why = "not in consecutive slots" if how == "break" else "L differ"
    assert len(intent.unmatched) == 1 and why in intent.unmatched[0], intent.unmatched


def run_read(tmp_path, gds, spice, cell, capsys):
    """The command line on one input: (exit status, stderr, whether the output was written)."""
    out = tmp_path / "intent.yaml"
    status = main(["read", str(gds), str(spice), "--cell", cell, "-o", str(out)])
    return status, capsys.readouterr().err, out.exists()


@pytest.fixture
def aoi21(generated, tmp_path):
    spec, _, gds = generated("aoi21_1")
    return spec, gds, spec.write_spice(tmp_path / "aoi21_1.spice")


@pytest.mark.check("reader input errors")
def test_good_input_writes_the_intent(aoi21, tmp_path, capsys):
    spec, gds, spice = aoi21
    status, err, written = run_read(tmp_path, gds, spice, spec.full_name, capsys)
    assert (status, written) == (0, True), err
    assert "XMNA2" in (tmp_path / "intent.yaml").read_text()


@pytest.mark.check("reader input errors")
@pytest.mark.parametrize("case", ["no cell", "extra device", "unlabelled pin", "no implant",
                                  "no hvtp", "W one unit off"])
def test_bad_input_names_file_and_device_or_net(case, aoi21, tech, tmp_path, capsys):
    spec, gds, spice = aoi21
    cell, named = spec.full_name, []
    if case == "no cell":
        cell = "uvt272__nokit_cell"
        spice.write_text(spice.read_text().replace(spec.full_name, cell))
        named = [str(gds), cell]
    elif case == "extra device":
        spice = CASES / "aoi21_1_extra_device.spice"
        named = [str(spice), "XMNX"]
    elif case == "unlabelled pin":
        gds = damage.remove_label(gds, cell, tech, "B1", tmp_path / "bad.gds")
        named = [str(gds), "B1"]
    elif case == "no implant":
        gds = damage.remove_layer(gds, cell, tech, "nsdm", tmp_path / "bad.gds")
        named = [str(gds), "gate net A1", "nsdm"]
    elif case == "no hvtp":
        gds = damage.remove_layer(gds, cell, tech, "hvtp", tmp_path / "bad.gds")
        named = [str(gds), "XMPA1", "sky130_fd_pr__pfet_01v8 in the layout"]
    else:
        spice.write_text(spice.read_text().replace("XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65",
                                                   "XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.649"))
        named = [str(gds), "XMNB1 W 0.65 um in the layout, 0.649 um"]
    status, err, written = run_read(tmp_path, gds, spice, cell, capsys)
    assert status == 1 and not written
    for what in named:
        assert what in err, (what, err)


@pytest.mark.check("reader input errors")
def test_size_half_a_unit_off_still_reads(generated, tmp_path):
    """The size tolerance on its passing side: a schematic W that rounds to the drawn one."""
    spec, _, gds = generated("inv_1")
    assert device_table()[2] == 0.0005
    spice = tmp_path / "inv_1.spice"
    spice.write_text(re.sub(r"(XMN .* w=)0\.65\b", r"\g<1>0.6495", spec.spice_text))
    assert "w=0.6495" in spice.read_text()
    assert read_cell(gds, spice, spec.full_name).slots == spec.slots


@pytest.mark.damage("Magic netlist with one device W one grid step wider", caught_by="reader W/L = Magic")
def test_magic_cross_check_catches_one_grid_step(generated, tmp_path):
    spec, _, gds = generated("aoi21_1")
    magic = extract_lvs(gds, spec.full_name, tmp_path)
    text = magic.read_text()
    first = re.search(r"^(X\S+) .* w=0\.65\b", text, re.M)
    magic.write_text(text.replace(first.group(0), first.group(0).replace("w=0.65", "w=0.655")))
    with pytest.raises(RetargetError, match=rf"{first.group(1)} W 0.65 um in the layout, 0.655 um in {magic}"):
        cross_check_magic(gds, spec.full_name, magic)


@pytest.mark.damage("intent with a device twice / an nfet in the p row", caught_by="intent validity check")
def test_invalid_intent_is_refused(generated):
    spec, _, gds = generated("aoi21_1")
    intent = read_cell(gds, spec.spice, spec.full_name, text=spec.spice_text)
    tech = tech_for(spec)
    twice = dataclasses.replace(intent, slots=intent.slots + [intent.slots[0]])
    with pytest.raises(RetargetError, match="twice"):
        intent_spec(twice, spec.schematic, spec.spice, tech)
    swapped = dataclasses.replace(intent, slots=[s[::-1] for s in intent.slots])
    with pytest.raises(RetargetError, match="row"):
        intent_spec(swapped, spec.schematic, spec.spice, tech)


@pytest.mark.check("reader input errors")
def test_bad_device_table_names_file_and_field():
    table = CASES / "devices_missing_models.yaml"
    with pytest.raises(RetargetError, match=rf"{table}: needs .*'models'"):
        device_table(table)
