"""The routed block: the block netlist uses every cell of the library; the met1 pin-access check
(what OpenROAD's detailed router needs) catches a covered pin and passes every pin of the
committed LEF; and the whole block job (OpenROAD to detailed route, merged GDS, both DRC decks,
LVS, picture, report) passes, while a copy with one routed wire removed fails LVS and copies
of its OpenROAD log removed, cut short or with a number garbled fail the log reader."""
import re

import pytest

import damage
import garble
from conftest import CASES, CELLS, ROOT
from uvt.block import load_config
from uvt.block.netlist import build_netlist
from uvt.block.pin_check import check_lef

COMMITTED_LEF = ROOT / "library" / "uvt272" / "lef" / "uvt272.lef"


def test_block_netlist_uses_every_cell():
    net = build_netlist(list(CELLS.values()), load_config())
    missing = {s.full_name for s in CELLS.values()} - set(net.cells())
    assert not missing, missing


@pytest.mark.damage("met1 over the only landing of a LEF pin; met2 over every escape of one; "
                    "a pin's own met2 written as OBS", caught_by="pin-access check")
def test_pin_access_check_catches_covered_pin():
    problems = check_lef(CASES / "pin_access.lef")
    assert [(p.cell, p.pin) for p in problems] == [("covered", "A"), ("walled", "A"),
                                                   ("own_met2_in_obs", "A")], problems


@pytest.mark.check("pin access, committed LEF")
def test_every_committed_pin_is_reachable():
    problems = check_lef(COMMITTED_LEF)
    assert problems == [], [str(p) for p in problems]


OPENROAD_LOG_DAMAGES = {       # damage of a copy of the run's log -> the error it must raise
    "removed": r"openroad: log .*openroad\.log not found",
    "cut before UVT_BLOCK_ROUTE_DRC": r"no UVT_BLOCK_ROUTE_DRC line in .*openroad\.log",
    "UVT_BLOCK_WNS value garbled": r"UVT_BLOCK_WNS value '1\.2\.3' is not a number in .*openroad\.log",
}


def openroad_log_problems(log, tmp_path):
    """Each damage of OPENROAD_LOG_DAMAGES applied to a copy of a real OpenROAD log, read by
    the reader the run uses (openroad.read_log): the damages it did not catch as it must."""
    from uvt.block import BlockError, openroad
    wns = re.search(r"^UVT_BLOCK_WNS .*$", log.read_text(), re.M).group(0)
    missed = []
    for damage, message in OPENROAD_LOG_DAMAGES.items():
        (tmp_path / damage).mkdir()
        copy = garble.copy(log, tmp_path / damage / "openroad.log")
        if damage == "removed":
            garble.remove(copy)
        elif damage.startswith("cut"):
            garble.truncate_before(copy, "UVT_BLOCK_ROUTE_DRC")
        else:
            garble.replace_once(copy, wns, "UVT_BLOCK_WNS 1.2.3")
        try:
            openroad.read_log(copy)
            missed.append(f"{damage}: read without error")
        except BlockError as e:
            if not re.search(message, str(e)):
                missed.append(f"{damage}: {e}")
    return missed


@pytest.mark.long(1000)
@pytest.mark.check("routed block: TritonRoute, Magic, KLayout, LVS, STA; cut met2 wire caught by LVS")
@pytest.mark.damage("OpenROAD log: removed, cut before UVT_BLOCK_ROUTE_DRC, UVT_BLOCK_WNS garbled; "
                    "a routed met2 wire cut", caught_by="OpenROAD log reader; netgen LVS")
def test_routed_block_signs_off_and_a_cut_wire_is_caught(generated, tmp_path):
    """One test (the OpenROAD run is shared by every assertion and the damaged copies: a routed
    wire cut, and its log removed, cut short and garbled)."""
    from uvt.block import check
    from uvt.block.run import run_block
    gds_dir = tmp_path / "cells"
    gds_dir.mkdir()
    for name in CELLS:
        spec, _, gds = generated(name)
        (gds_dir / gds.name).write_bytes(gds.read_bytes())
    s = run_block(tmp_path / "block", gds_dir=gds_dir, threads=3,
                  report_path=tmp_path / "block.md")
    assert "error" not in s, s.get("error")
    assert s["route_drc"] == 0
    assert s["clock_arc"], "no domino CLK->OUT arc on a timed path"
    sign = s["signoff"]
    assert sign.magic_drc == 0, sign.magic_why[:5]
    assert sign.klayout_clean, (sign.klayout_rules, sign.klayout_violations)
    assert sign.lvs_match, sign.lvs_reasons
    assert (tmp_path / "block" / "uvt_block.png").stat().st_size > 0
    log = tmp_path / "block" / "route" / "openroad.log"
    assert openroad_log_problems(log, tmp_path) == []
    cfg = load_config()
    bad, box = damage.remove_routed_wire(s["gds"], cfg["design"], (69, 20),
                                        tmp_path / "cut.gds")
    result = check.lvs(bad, cfg["design"], s["spice"], tmp_path / "cut")
    assert not result.match, f"LVS passed with the wire at {box} removed"


@pytest.mark.damage("block.yaml with fewer input flops than the widest cell's inputs",
                    caught_by="block netlist check")
def test_block_netlist_refuses_too_few_input_flops():
    from uvt.block import BlockError
    cfg = load_config()
    widest = max(len(s.inputs) for s in CELLS.values())
    build_netlist(list(CELLS.values()), {**cfg, "input_flops": widest})
    with pytest.raises(BlockError, match=r"block.yaml: field 'input_flops' is 15, fewer than the 16"):
        build_netlist(list(CELLS.values()), {**cfg, "input_flops": widest - 1})


@pytest.mark.damage("block.yaml without io.pin_length_um", caught_by="block configuration check")
def test_block_config_names_a_missing_field():
    from uvt.block import BlockError
    with pytest.raises(BlockError, match=r"block_missing_pin_length.yaml: missing field 'io.pin_length_um'"):
        load_config(CASES / "block_missing_pin_length.yaml")
    assert load_config()["io"]["pin_length_um"] > 0
