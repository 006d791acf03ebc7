"""The hand-drawn AOI21 test case (tests/cases/aoi21_hand.py, schematic aoi21_hand.spice): its
GDS, written under pytest's temporary folder, is clean in Magic drc(full) and the kit KLayout
deck in the kit tap row and the abutment array, matches its schematic in netgen LVS, and the
retarget reader gives a valid placement intent for it."""
import importlib.util

import pytest

from conftest import CASES, CELLS
from uvt.retarget.__main__ import main
from uvt.retarget.reader import cross_check_magic, read_cell
from uvt.verify import lvs, magic
from uvt.verify.signoff import drc_checks

SCRIPT = CASES / "aoi21_hand.py"
SCHEMATIC = CASES / "aoi21_hand.spice"


def load_script():
    """The drawing script as a module (tests/cases is not a package)."""
    spec = importlib.util.spec_from_file_location("aoi21_hand", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """(script module, GDS path) of the hand-drawn cell."""
    script = load_script()
    gds = script.draw(tmp_path_factory.mktemp("hand") / f"{script.CELL}.gds")
    return script, gds


def lvs_result(gds, cell, workdir):
    extracted = magic.extract_lvs(gds, cell, workdir / "extract")
    # drawn as the library's AOI21: compared as a netlist instantiates it, in that interface order
    return lvs.lvs(extracted, SCHEMATIC, cell, workdir / "lvs", CELLS["aoi21_1"].ports)


@pytest.mark.check("hand-drawn DRC")
def test_hand_drawn_drc(hand, tmp_path):
    script, gds = hand
    checks = drc_checks(gds, script.CELL, tmp_path)
    assert set(checks) == {"drc.magic.taprow", "drc.klayout.taprow", "drc.magic.array",
                           "drc.klayout.array"}
    failed = {k: d for k, (ok, d) in checks.items() if not ok}
    assert not failed, failed


@pytest.mark.check("hand-drawn LVS")
def test_hand_drawn_lvs(hand, tmp_path):
    script, gds = hand
    result = lvs_result(gds, script.CELL, tmp_path)
    assert result.match, result.reasons


@pytest.mark.damage("hand-drawn cell with its pull-up strap (li1) removed", caught_by="netgen LVS")
def test_hand_drawn_strap_removed_caught_by_lvs(hand, tmp_path):
    """Without the li1 strap the pull-up node splits in two: the layout no longer matches."""
    script, _ = hand
    shapes = [s for s in script.SHAPES if s is not script.P_STRAP]
    assert len(shapes) == len(script.SHAPES) - 1
    bad = script.draw(tmp_path / "bad.gds", shapes=shapes)
    result = lvs_result(bad, script.CELL, tmp_path)
    assert not result.match, "a cut pull-up node was not caught"


@pytest.mark.check("hand-drawn read-back")
def test_hand_drawn_reads_back_as_valid_intent(hand, tmp_path):
    """The reader names the hand-drawn devices after its schematic, in the drawn order B1 A1 A2
    (the generator's is A2 A1 B1), the intent passes the planner's checks (read_cell), and
    every W and L equals Magic's extraction."""
    script, gds = hand
    intent = read_cell(gds, SCHEMATIC, script.CELL)
    assert intent.slots == [["XN1", "XP1"], ["XN2", "XP2"], ["XN3", "XP3"]]
    assert (intent.matched, intent.unmatched) == ([], [])
    assert [intent.devices[d]["x"] for d in ("XN1", "XN2", "XN3")] == [0.475, 0.905, 1.36]
    extracted = magic.extract_lvs(gds, script.CELL, tmp_path / "extract")
    assert cross_check_magic(gds, script.CELL, extracted) == 6


@pytest.mark.damage("hand-drawn cell without the label of pin A2", caught_by="reader input errors")
def test_hand_drawn_unlabelled_pin_is_named(hand, tmp_path, capsys):
    script, _ = hand
    labels = [label for label in script.LABELS if label[1] != "A2"]
    assert len(labels) == len(script.LABELS) - 1
    bad = script.draw(tmp_path / "bad.gds", labels=labels)
    out = tmp_path / "intent.yaml"
    assert main(["read", str(bad), str(SCHEMATIC), "-o", str(out)]) == 1
    err = capsys.readouterr().err
    assert str(bad) in err and "pin(s) A2" in err, err
    assert not out.exists()
