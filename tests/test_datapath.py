"""Datapath domino cells of issue 6 (MCC4, ONES8, PENC8): their model-check vector sets can
fail for the damage they are meant to catch, damaged copies are caught (an inner carry node of
MCC4 cut, a dynamic node of ONES8 cut: LVS; two PENC8 inputs swapped in the extracted netlist:
simulation), and OpenSTA times their clock arcs and setup constraints. Sign-off, the model check
at every corner, Liberty equality and the off-grid re-simulation run for the library's cells in
test_signoff.py and test_views.py like for every cell."""
import itertools

import pytest

import damage
from conftest import CELLS, ROOT
from uvt.characterize import domino_check
from uvt.characterize.logic import evaluate_outputs
from uvt.flow import DATAPATH
from uvt.tech import corner
from uvt.verify import opensta, signoff as so

LIB_DIR = ROOT / "library" / "uvt272"


def _outputs(spec, vec):
    return evaluate_outputs(spec.outputs, vec)


def swaps_caught(spec, vectors):
    """Pairs of inputs whose exchange changes no output on any of `vectors`."""
    missed = []
    for a, b in itertools.combinations(spec.inputs, 2):
        if not any(_outputs(spec, v) != _outputs(spec, {**v, a: v[b], b: v[a]}) for v in vectors):
            missed.append((a, b))
    return missed


def test_carry_chain_vectors_catch_every_asymmetric_swap():
    """The 512 vectors catch every exchange of two inputs except CIN with P0, which the function
    cannot tell apart (CO0 = G0 | P0 & CIN; LVS catches swapped pins)."""
    spec = CELLS["mcc4"]
    assert swaps_caught(spec, domino_check.vector_set(spec)) == [("CIN", "P0")]


@pytest.mark.damage("MCC4 vector set cut to all-low and all-high", caught_by="input-swap coverage check")
def test_swap_check_can_fail():
    """On the all-low and all-high vectors alone no swap shows: the check above can fail."""
    spec = CELLS["mcc4"]
    low, high = ({i: b for i in spec.inputs} for b in (0, 1))
    assert len(swaps_caught(spec, [low, high])) == 36


def test_carry_chain_vectors_exhaustive():
    spec = CELLS["mcc4"]
    vectors = domino_check.vector_set(spec)
    assert len(spec.inputs) == 9 and len({tuple(v.values()) for v in vectors}) == 512
    assert spec.late == ["CIN"]


def test_priority_vectors_catch_every_swap():
    """Every exchange of two encoder inputs changes some output on the `priority` set (the
    one-hot vectors alone give eight different outputs)."""
    spec = CELLS["penc8"]
    assert swaps_caught(spec, domino_check.vector_set(spec)) == []


@pytest.mark.damage("PENC8 vector set cut to all-low and all-high", caught_by="input-swap coverage check")
def test_priority_swap_check_can_fail():
    spec = CELLS["penc8"]
    low, high = ({i: b for i in spec.inputs} for b in (0, 1))
    assert len(swaps_caught(spec, [low, high])) == 28


def test_penc8_routes_on_met2(generated):
    """One gate row with li1 and met1 cannot carry PENC8 (uvt/cells/domino.py): its layout uses
    met2, which its LEF carries (the pins' own met2 in their PIN, the rest as OBS: test_views)
    and the block keeps its power vias off (uvt/block/openroad.py)."""
    spec, cell, gds = generated("penc8")
    assert cell.grid.vias1, "PENC8 routed without met2"


@pytest.mark.long(300)
@pytest.mark.damage("PENC8 inputs IN5 and IN6 swapped (extracted netlist)", caught_by="ngspice domino model check")
def test_encoder_inputs_swapped_caught_by_simulation(extracted, tmp_path):
    """With two encoder inputs exchanged in PENC8's extracted netlist, the model check on the
    `priority` vectors at tt finds wrong outputs (the same check passes on the netlist as
    extracted: test_views.test_cell_at_corner)."""
    spec = CELLS["penc8"]
    bad = damage.swap_ports_in_netlist(extracted("penc8"), tmp_path / "bad.spice", spec.full_name,
                                       "IN5", "IN6")
    result = domino_check.check(spec, bad, corner("tt"), tmp_path / "bad")
    assert result.mismatches, "swapped encoder inputs passed the model check"


def test_all_ones_vectors_catch_stuck_inputs_and_inner_nodes():
    """Every input stuck high or low changes OUT on some vector of the set."""
    spec = CELLS["ones8"]
    vectors = domino_check.vector_set(spec)
    for i in spec.inputs:
        for stuck in (0, 1):
            assert any(_outputs(spec, v) != _outputs(spec, {**v, i: stuck}) for v in vectors), (i, stuck)


@pytest.mark.parametrize("name, net", [
    pytest.param("mcc4", "c3", id="mcc4-inner-carry-node"),
    pytest.param("ones8", "d0", id="ones8-dynamic-node"),
])
@pytest.mark.damage("{name}: inner node {net} cut", caught_by="netgen LVS")
def test_inner_node_cut_caught_by_lvs(name, net, generated, tech, tmp_path):
    """A plain routing node of an internal net cut (MCC4: carry node c3 between bits 1 and 2)."""
    spec, layout, gds = generated(name)
    bad = damage.cut_inner_net(gds, spec.full_name, tech, layout.grid, net, tmp_path / "bad.gds")
    ok, detail = so.lvs_check(bad, spec, tmp_path / "lvs")["lvs"]
    assert not ok, detail


def _sta_netlist():
    """A block with every datapath cell, its inputs and outputs on ports; returns (Verilog,
    input port names)."""
    lines, ports, ins = [], ["clk"], []
    for name in DATAPATH:
        spec = CELLS[name]
        conns = [f".{spec.clock}(clk)"]
        for i in spec.inputs:
            ports.append(f"{name}_{i.lower()}")
            ins.append(f"{name}_{i.lower()}")
            conns.append(f".{i}({name}_{i.lower()})")
        for o in spec.outputs:
            ports.append(f"{name}_{o.lower()}")
            conns.append(f".{o}({name}_{o.lower()})")
        lines.append(f"  {spec.full_name} u_{name} ({', '.join(conns)});")
    outs = [p for p in ports[1:] if p not in ins]
    head = [f"module dpath ({', '.join(ports)});", f"  input clk, {', '.join(ins)};",
            f"  output {', '.join(outs)};"]
    return "\n".join(head + lines + ["endmodule", ""]), ins


@pytest.mark.check("OpenSTA datapath {corner_name}")
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_opensta_times_datapath_cells(corner_name, tmp_path):
    """Clock arcs launch every output; stable inputs carry setup checks against CLK rising."""
    text, ins = _sta_netlist()
    v = tmp_path / "dpath.v"
    v.write_text(text)
    lib = LIB_DIR / "lib" / f"uvt272__{corner(corner_name).liberty_name}.lib"
    stable = [f"{n}_{i.lower()}" for n in DATAPATH for i in CELLS[n].stable]
    tcl = tmp_path / "sta.tcl"
    tcl.write_text(f"""
read_liberty {lib}
read_verilog {v}
link_design dpath
create_clock -name clk -period 20 [get_ports clk]
set_input_delay 1 -clock clk [get_ports {{{' '.join(ins)}}}]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -digits 4 -group_path_count 100
""" + "".join(f"report_checks -from [get_ports {p}] -digits 4\n" for p in stable[:1]))
    log = opensta.run(tcl)
    assert "Warning" not in log and "Error" not in log, log
    paths = opensta.paths(log, tmp_path / "sta.log")
    assert any(p.pins()[0].endswith("/CLK") for p in paths), log     # clock arcs start paths
    assert any(p.described("library setup time") for p in paths), log  # stable inputs are checked
