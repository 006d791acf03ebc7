"""Views stay true: committed LEF and Liberty equal the regenerated ones, the extracted netlist
matches the Verilog model at every corner, a table point re-simulated from scratch agrees with
its Liberty table, LEF pins lie on the layout's pins, no cell equals a kit cell, OpenSTA reads
and times with every Liberty file."""
import re

import pytest

from conftest import CELLS, ROOT
from uvt.tech import load_corners
from uvt.characterize import logic, nldm, domino_check, domino_nldm
from uvt.characterize.check import resimulate, resimulate_domino, TOLERANCE
from uvt.views.lef import write_lef
from uvt.views.liberty import write_liberty
from uvt.views.liberty_read import cell_block
from uvt.verify import opensta
from uvt.verify.views_check import lef_pins_on_layout, equal_kit_cells

LIBRARY = next(iter(CELLS.values())).library
COMMITTED = ROOT / "library" / LIBRARY
CORNERS = load_corners()
# Liberty numbers are compared with this tolerance (relative, plus an absolute floor): ngspice
# is deterministic on one machine; the margin covers floating-point differences between hosts.
LIB_REL, LIB_ABS = 1e-3, 1e-6
NUMBER = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")


def liberty_path(corner):
    return COMMITTED / "lib" / f"{LIBRARY}__{corner.liberty_name}.lib"


def numbers_differ(a, b):
    """First difference between two Liberty cell blocks: same words, numbers within tolerance."""
    if NUMBER.sub("#", a) != NUMBER.sub("#", b):
        return "structure differs"
    for x, y in zip(NUMBER.findall(a), NUMBER.findall(b)):
        x, y = float(x), float(y)
        if abs(x - y) > LIB_ABS + LIB_REL * max(abs(x), abs(y)):
            return f"{x} != {y}"
    return None


@pytest.mark.check("committed LEF")
def test_committed_lef_equals_regenerated(generated, tech, tmp_path):
    specs = list(CELLS.values())
    for s in specs:
        spec, cell, gds = generated(s.name)
        (tmp_path / gds.name).write_bytes(gds.read_bytes())
    text = write_lef(specs, tmp_path, tech, tmp_path / "regen.lef")
    assert text == (COMMITTED / "lef" / f"{LIBRARY}.lef").read_text()


@pytest.mark.check("LEF pins")
@pytest.mark.parametrize("name", sorted(CELLS))
def test_lef_pins_on_layout_pins(name, generated, tech):
    spec, cell, gds = generated(name)
    assert lef_pins_on_layout(COMMITTED / "lef" / f"{LIBRARY}.lef", gds, spec, tech) == []


@pytest.mark.check("kit XOR")
@pytest.mark.parametrize("name", sorted(CELLS))
def test_no_cell_equals_a_kit_cell(name, generated, tech):
    spec, cell, gds = generated(name)
    assert equal_kit_cells(gds, spec.full_name, tech) == []


@pytest.mark.check("sim+Liberty {corner}")
@pytest.mark.long
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_at_corner(name, corner, generated, extracted, tmp_path):
    """Model check, Liberty equality and the off-grid re-simulation for one cell and corner."""
    spec, cell, gds = generated(name)
    netlist = extracted(name)
    c = CORNERS[corner]
    checker, characterizer, resim = ((domino_check, domino_nldm, resimulate_domino) if spec.clock
                                     else (logic, nldm, resimulate))
    result = checker.check(spec, netlist, c, tmp_path)
    assert result.passed, result.mismatches
    data = characterizer.characterize(spec, netlist, c, tmp_path)
    write_liberty(LIBRARY, c, [spec], {name: data}, {name: cell.width * 2.72}, tmp_path / "fresh.lib")
    diff = numbers_differ(cell_block(liberty_path(c), spec.full_name),
                          cell_block(tmp_path / "fresh.lib", spec.full_name))
    assert diff is None, diff
    for kind, (table, sim, err) in resim(spec, netlist, c, liberty_path(c), tmp_path).items():
        assert err <= TOLERANCE, f"{kind}: table {table:.4f} ns, simulated {sim:.4f} ns"


def sta_script(lib, verilog):
    return f"""
read_liberty {lib}
read_verilog {verilog}
link_design chain
create_clock -name vclk -period 2
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -fields {{slew cap input_pins}} -digits 4
"""


CHAIN = f"""module chain (a, b, c, y, s, co);
  input a, b, c; output y, s, co; wire n1, n2, n3, n4, n5;
  {LIBRARY}__inv_1 u1 (.A(a), .Y(n1));
  {LIBRARY}__aoi21_1 u2 (.A1(n1), .A2(b), .B1(c), .Y(n2));
  {LIBRARY}__oai21_1 u3 (.A1(n2), .A2(b), .B1(c), .Y(n3));
  {LIBRARY}__aoi21_2 u4 (.A1(n3), .A2(a), .B1(c), .Y(n4));
  {LIBRARY}__oai21_2 u5 (.A1(n4), .A2(a), .B1(b), .Y(n5));
  {LIBRARY}__ha_1 u6 (.A(n5), .B(a), .SUM(s), .COUT(co));
  assign y = n5;
endmodule
"""


@pytest.mark.check("OpenSTA {corner}")
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_opensta_reads_and_times(corner, tmp_path):
    v = tmp_path / "chain.v"
    v.write_text(CHAIN)
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(sta_script(liberty_path(CORNERS[corner]), v))
    text = opensta.run(tcl)
    assert "Warning" not in text and "Error" not in text, text
    pins = {pin for path in opensta.paths(text, tmp_path / "sta.log") for pin in path.pins()}
    assert pins & {"u6/SUM", "u6/COUT"}, text


DOMINO_CHAIN = f"""module dchain (clk, a, b, y);
  input clk, a, b; output y; wire n1, n2, n3, n4, n5;
  {LIBRARY}__dom_or8 u1 (.CLK(clk), .IN0(a), .IN1(b), .IN2(b), .IN3(b), .IN4(b), .IN5(b), .IN6(b), .IN7(b), .OUT(n1));
  {LIBRARY}__dfd_or8 u2 (.CLK(clk), .IN0(n1), .IN1(b), .IN2(b), .IN3(b), .IN4(b), .IN5(b), .IN6(b), .IN7(b), .OUT(n2));
  {LIBRARY}__ckd_or8 u3 (.CLK(clk), .IN0(n2), .IN1(b), .IN2(b), .IN3(b), .IN4(b), .IN5(b), .IN6(b), .IN7(b), .OUT(n3));
  {LIBRARY}__dom_or16 u4 (.CLK(clk), .IN0(n3), .IN1(b), .IN2(b), .IN3(b), .IN4(b), .IN5(b), .IN6(b), .IN7(b),
    .IN8(b), .IN9(b), .IN10(b), .IN11(b), .IN12(b), .IN13(b), .IN14(b), .IN15(b), .OUT(n4));
  {LIBRARY}__dfd_or16 u5 (.CLK(clk), .IN0(n4), .IN1(b), .IN2(b), .IN3(b), .IN4(b), .IN5(b), .IN6(b), .IN7(b),
    .IN8(b), .IN9(b), .IN10(b), .IN11(b), .IN12(b), .IN13(b), .IN14(b), .IN15(b), .OUT(n5));
  {LIBRARY}__inv_1 u6 (.A(n5), .Y(y));
endmodule
"""


@pytest.mark.check("OpenSTA clock arcs {corner}")
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_opensta_times_domino_clock_arcs(corner, tmp_path):
    """A path launched by the domino clock arcs (precharge: CLK falling) and the evaluate arcs
    through every domino cell."""
    v = tmp_path / "dchain.v"
    v.write_text(DOMINO_CHAIN)
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(f"""
read_liberty {liberty_path(CORNERS[corner])}
read_verilog {v}
link_design dchain
create_clock -name clk -period 20 [get_ports clk]
set_input_delay 1 -clock clk [get_ports {{a b}}]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -digits 4
report_checks -from [get_ports a] -digits 4
""")
    text = opensta.run(tcl)
    assert "Warning" not in text and "Error" not in text, text
    paths = opensta.paths(text, tmp_path / "sta.log")
    clocked = [p for p in paths if "edge-triggered" in p.startpoint]
    assert clocked and clocked[0].pins()[0].endswith("/CLK"), text   # a clock arc starts a path
    pins = {pin for path in paths for pin in path.pins()}
    for inst in ("u1", "u2", "u3", "u4", "u5"):
        assert f"{inst}/OUT" in pins, text                           # evaluate arcs chain through


def _scale_first_value(block, factor):
    """The cell block with the first number of its first `values` table multiplied by factor."""
    at = block.index("values(")
    m = NUMBER.search(block, at)
    return block[:m.start()] + repr(float(m.group()) * factor) + block[m.end():]


@pytest.mark.damage("one Liberty table value off by 1.1e-3, or a table renamed",
                    caught_by="committed Liberty comparison")
def test_liberty_comparison_can_fail():
    block = cell_block(liberty_path(CORNERS["tt"]), f"{LIBRARY}__inv_1")
    assert numbers_differ(block, block) is None
    assert numbers_differ(block, _scale_first_value(block, 1 + 0.9 * LIB_REL)) is None
    for factor in (1 + 1.1 * LIB_REL, 1 - 1.1 * LIB_REL):
        assert numbers_differ(block, _scale_first_value(block, factor))
    assert numbers_differ(block, block.replace("cell_rise", "cell_fall", 1)) == "structure differs"


@pytest.mark.parametrize("order", ["positive first", "negative first"])
def test_non_unate_table_is_the_worse_of_both_sensitizations(order):
    """A non-unate arc (ha_1 SUM) writes, per slew x load point, the larger of its two
    sensitizations' values: unequal values given in both orders, so a min in place of the max
    fails either way."""
    from uvt.views.liberty import _grid
    keys = ["A->SUM|B=0", "A->SUM|B=1"] if order == "positive first" else ["A->SUM|B=1", "A->SUM|B=0"]
    data = nldm.CellData("ha_1", "tt", (0.1, 0.2), (0.001,), [])
    slow = {(0, 0): 0.25, (1, 0): 0.125}         # each key is the worse at one point
    for k, key in enumerate(keys):
        for (i, j), value in slow.items():
            mine = value if k == 0 else 0.375 - value
            data.points[(key, i, j)] = nldm.Point(d_rise=mine)
    assert _grid(data, keys, "d_rise") == [[0.25], [0.25]]


@pytest.mark.check("interface order: Verilog model, Liberty")
def test_verilog_and_liberty_pins_follow_the_interface_order():
    """The Verilog model lists every pin in `pins` order and the committed Liberty its signal
    pins in that order (the LEF lists them alphabetically, as the kit's)."""
    from uvt.views.liberty_read import read_cell
    from uvt.views.verilog import verilog_model
    lib = ROOT / "library" / "uvt272" / "lib" / "uvt272__tt_25C_1v80.lib"
    for spec in CELLS.values():
        model = verilog_model(spec)
        header = model.split(f"module {spec.full_name} (", 1)[1].split(");", 1)[0]
        assert re.findall(r"(?:input|output|inout) (\w+)", header) == spec.ports, spec.name
        pins = [g.args[0] for g in read_cell(lib, spec.full_name).groups if g.kind == "pin"]
        assert pins == spec.signal_ports, spec.name
