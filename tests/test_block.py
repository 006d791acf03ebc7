"""The block job's parts that hold today: the block netlist uses every cell of the library, and
the met1 pin-access check (the reason OpenROAD's detailed router rejects a cell) catches a pin
covered by another net's met1 and passes one that is clear. The routed block itself is blocked
by pin access in nine cells (reports/block.md) and is not asserted here yet."""
from conftest import CASES, CELLS
from uvt.block import load_config
from uvt.block.netlist import build_netlist
from uvt.block.pin_check import check_lef


def test_block_netlist_uses_every_cell():
    net = build_netlist(list(CELLS.values()), load_config())
    missing = {s.full_name for s in CELLS.values()} - set(net.cells())
    assert not missing, missing


def test_pin_access_check_catches_covered_pin():
    problems = check_lef(CASES / "pin_access.lef")
    assert [(p.cell, p.pin) for p in problems] == [("covered", "A")], problems
