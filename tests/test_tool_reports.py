"""A check that cannot run or read its input fails: each tool report the sign-off reads (Magic's
DRC log, the KLayout deck's lyrdb, OpenSTA's output, a Liberty file, a LEF) is taken from a small
real run or the committed file, copied, and damaged three ways (removed, cut before the section
the verdict reads, one value garbled); the same reader the real run uses must fail on each copy
with a message naming what is wrong. The KLayout report is also judged with fewer rules than the
deck (an aborted deck) and with a non-zero exit status. The LEF pin check must see a pin the
schematic has and the LEF lacks, and one the LEF has and the schematic lacks. (The OpenROAD
log's damages are in tests/test_block.py, on the log of its one routed run.)"""
import re

import pytest

import garble
from conftest import ROOT
from uvt.block.pin_check import read_macros
from uvt.verify import ToolError, klayout_drc, magic, opensta, rows
from uvt.views.lef import LefError, read_lef_pins
from uvt.views.liberty_read import LibertyError, read_cell

CELL = "aoi21_1"
LIB_DIR = ROOT / "library" / "uvt272"
COMMITTED_LEF = LIB_DIR / "lef" / "uvt272.lef"
COMMITTED_LIB = LIB_DIR / "lib" / "uvt272__tt_25C_1v80.lib"
MACRO = f"uvt272__{CELL}"


@pytest.fixture(scope="module")
def drc_run(generated, tmp_path_factory):
    """One real Magic and one real KLayout run on aoi21_1 between kit taps: their work folders."""
    spec, _, gds = generated(CELL)
    work = tmp_path_factory.mktemp("drc_reports")
    top = rows.tap_row(gds, spec.full_name, work / "taprow.gds")
    m = magic.drc(work / "taprow.gds", top, work / "magic")
    k = klayout_drc.drc(work / "taprow.gds", top, work / "klayout")
    assert m.clean and k.clean, (m, k)          # the real reports pass before being damaged
    return work


@pytest.fixture(scope="module")
def sta_log(tmp_path_factory):
    """One real OpenSTA run on the committed tt Liberty: a chain through aoi21_1; its log."""
    work = tmp_path_factory.mktemp("sta_report")
    (work / "chain.v").write_text(f"""module chain (a, b, c, y);
  input a, b, c; output y; wire n1;
  uvt272__inv_1 u1 (.A(a), .Y(n1));
  {MACRO} u2 (.A1(n1), .A2(b), .B1(c), .Y(y));
endmodule
""")
    (work / "sta.tcl").write_text(f"""read_liberty {COMMITTED_LIB}
read_verilog {work / 'chain.v'}
link_design chain
create_clock -name vclk -period 2
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -digits 4
""")
    text = opensta.run(work / "sta.tcl")
    found = opensta.paths(text, work / "sta.log")
    assert found and found[0].slack is not None and "u2/Y" in found[0].pins(), text
    return work / "sta.log"


def _damage(kind, path, cut, old, new):
    """Apply one of the three damages to the copy at `path`."""
    if kind == "removed":
        garble.remove(path)
    elif kind.startswith("cut"):
        garble.truncate_before(path, cut, last=True)
    else:
        garble.replace_once(path, old, new)


DAMAGES = ["removed", "cut before the verdict", "one value garbled"]


# ---------------------------------------------------------------- Magic DRC log

MAGIC_ERRORS = {"removed": r"magic drc: log .*drc\.log not found",
                "cut before the verdict": r"no UVT_DRC_COUNT line \(the error count\) in .*drc\.log",
                "one value garbled": r"error count 'O' is not a number in .*drc\.log"}


@pytest.mark.damage("Magic DRC log: {damage}", caught_by="Magic DRC log reader")
@pytest.mark.parametrize("damage", DAMAGES)
def test_magic_drc_log_damage_fails(damage, drc_run, tmp_path):
    copy = garble.copy(drc_run / "magic" / "drc.log", tmp_path / "drc.log")
    assert magic.parse_drc_log(copy).clean
    _damage(damage, copy, "UVT_DRC_COUNT", "UVT_DRC_COUNT 0", "UVT_DRC_COUNT O")
    with pytest.raises(ToolError, match=MAGIC_ERRORS[damage]):
        magic.parse_drc_log(copy)


# ---------------------------------------------------------------- KLayout lyrdb

LYRDB_DAMAGES = DAMAGES + ["only the first 2 of the deck's rules (aborted deck)",
                           "complete, but klayout exited 1"]
LYRDB_ERRORS = {"removed": r"report .*klayout\.lyrdb not found",
                "cut before the verdict": r"klayout\.lyrdb is not well-formed XML .*truncated",
                "one value garbled": r"missing \['li\.3'\], not in the deck \['li\.E'\]",
                "only the first 2 of the deck's rules (aborted deck)":
                    r"klayout\.lyrdb lists 2 rules, the deck sky130A_mr\.drc outputs \d+: missing",
                "complete, but klayout exited 1": r"klayout deck exited 1 \(report .*klayout\.lyrdb\)"}


@pytest.mark.damage("lyrdb: {damage}", caught_by="KLayout exit status + lyrdb rule list")
@pytest.mark.parametrize("damage", LYRDB_DAMAGES)
def test_klayout_lyrdb_damage_fails(damage, drc_run, tmp_path):
    copy = garble.copy(drc_run / "klayout" / "klayout.lyrdb", tmp_path / "klayout.lyrdb")
    log = drc_run / "klayout" / "klayout.log"
    real = klayout_drc.judge(copy, 0, log)
    assert real.clean and real.rules_run == len(klayout_drc.deck_rules()), real
    status = 1 if damage.endswith("exited 1") else 0
    if damage.startswith("only"):
        garble.keep_first_rules(copy, 2)
    elif status == 0:
        _damage(damage, copy, "</categories>", "<name>li.3</name>", "<name>li.E</name>")
    with pytest.raises(ToolError, match=LYRDB_ERRORS[damage]):
        klayout_drc.judge(copy, status, log)


@pytest.mark.check("KLayout deck rule list = a real run's categories")
def test_deck_rule_list_is_the_real_runs(drc_run):
    """The rule list read from the deck equals the <categories> of a real run (236 rules with
    feol, beol and offgrid on, as measured)."""
    names, _ = klayout_drc.parse_lyrdb(drc_run / "klayout" / "klayout.lyrdb")
    assert set(names) == klayout_drc.deck_rules()
    assert len(names) == len(set(names)) == 236


# ---------------------------------------------------------------- OpenSTA output

STA_ERRORS = {"removed": r"sta: log .*sta\.log not found",
              "cut before the verdict": r"sta: log .*sta\.log has no UVT_STA_END line: it is cut short",
              "one value garbled": r"slack of the path to y .* '1\.x' is not a number in .*sta\.log"}


@pytest.mark.damage("sta output: {damage}", caught_by="OpenSTA path report reader")
@pytest.mark.parametrize("damage", DAMAGES)
def test_sta_output_damage_fails(damage, sta_log, tmp_path):
    copy = garble.copy(sta_log, tmp_path / "sta.log")
    slack = re.search(r"(-?\d+\.\d+)(\s+slack \(MET\))", copy.read_text())
    assert slack, copy.read_text()
    _damage(damage, copy, "slack (", slack.group(0), "1.x" + slack.group(2))
    with pytest.raises(ToolError, match=STA_ERRORS[damage]):
        opensta.paths(opensta.read_log(copy), copy)
    if damage.startswith("cut"):      # the path reader alone (as on OpenROAD's log) sees it too
        with pytest.raises(ToolError, match=r"the path to y .* has no slack line in .*sta\.log"):
            opensta.paths(copy.read_text(), copy)


@pytest.mark.damage("sta: its Liberty missing (exit status 1)", caught_by="sta exit status")
def test_sta_nonzero_exit_is_a_failure(tmp_path):
    """sta that cannot read its Liberty exits 1: run raises, naming the script and the log."""
    tcl = tmp_path / "bad.tcl"
    tcl.write_text(f"read_liberty {tmp_path / 'missing.lib'}\n")
    with pytest.raises(ToolError, match=r"sta exited 1 on .*bad\.run\.tcl, see .*bad\.log"):
        opensta.run(tcl)


# ---------------------------------------------------------------- Liberty

FUNCTION = 'function : "!((A1 & A2) | B1)"'     # first met inside aoi21_1 (file order)
LIBERTY_ERRORS = {"removed": r"uvt272__tt_25C_1v80\.lib: Liberty file not found",
                  "cut before the verdict": rf"\.lib: cell {MACRO}: the file ends inside it",
                  "one value garbled": rf"\.lib > cell\({MACRO}\) > pin\(Y\) > timing\(\) > "
                                       r"cell_rise\(\w+\): values value 'x0\.\d+' is not a number",
                  "an attribute without ':'": rf"\.lib > cell\({MACRO}\): cannot read 'area' "
                                              r"\(followed by '=', not ':' or '\('\)"}


def _aoi21_tables(lib):
    """What the Liberty checks read of aoi21_1: its cell group and every timing and power
    table of its output."""
    cell = read_cell(lib, MACRO)
    tables = [g.table(kind) for pin in cell.find("pin", "Y")
              for g in pin.find("timing") + pin.find("internal_power")
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                           "rise_power", "fall_power") if g.find(kind)]
    assert tables
    return tables


@pytest.mark.damage("Liberty: {damage}", caught_by="Liberty reader")
@pytest.mark.parametrize("damage", DAMAGES + ["an attribute without ':'"])
def test_liberty_damage_fails(damage, tmp_path):
    copy = garble.copy(COMMITTED_LIB, tmp_path / COMMITTED_LIB.name)
    _aoi21_tables(copy)
    if damage.startswith("an attribute"):
        garble.replace_after(copy, f'cell ("{MACRO}")', "area : ", "area = ")
    elif damage == "one value garbled":
        garble.replace_after(copy, f'cell ("{MACRO}")', 'values("', 'values("x')
    elif damage.startswith("cut"):
        garble.truncate_before(copy, FUNCTION)
    else:
        garble.remove(copy)
    with pytest.raises(LibertyError, match=LIBERTY_ERRORS[damage]):
        _aoi21_tables(copy)


# ---------------------------------------------------------------- LEF

LEF_ERRORS = {"removed": r"uvt272\.lef: LEF file not found",
              "cut before the verdict": rf"uvt272\.lef: at the end of the file: PIN A1 is never ENDed "
                                        rf".*MACRO {MACRO}",
              "one value garbled": rf"uvt272\.lef:\d+: 'RECT 0\.8x5 .*' is not 'RECT x0 y0 x1 y1 ;' "
                                   rf"\(in MACRO {MACRO} PIN A1\)"}
LEF_READERS = {"views.lef.read_lef_pins": read_lef_pins,          # {macro: {pin: rects}}
               "block.pin_check.read_macros": lambda path: {m: d["pins"] for m, d in
                                                            read_macros(path).items()}}


@pytest.mark.damage("LEF ({reader}): {damage}", caught_by="LEF reader")
@pytest.mark.parametrize("reader", sorted(LEF_READERS))
@pytest.mark.parametrize("damage", DAMAGES)
def test_lef_damage_fails(damage, reader, tmp_path):
    read = LEF_READERS[reader]
    copy = garble.copy(COMMITTED_LEF, tmp_path / COMMITTED_LEF.name)
    assert set(read(copy)[MACRO]) >= {"A1", "A2", "B1", "Y"}
    if damage == "one value garbled":
        garble.replace_after(copy, f"MACRO {MACRO}\n", "RECT 0.845", "RECT 0.8x5")
    elif damage.startswith("cut"):
        garble.truncate_before(copy, "  END A1\n")
    else:
        garble.remove(copy)
    with pytest.raises(LefError, match=LEF_ERRORS[damage]):
        read(copy)


@pytest.mark.check("LEF pins against the schematic (committed LEF)")
def test_committed_lef_pins_are_the_schematics_ports(generated, tech):
    from uvt.verify.views_check import lef_pins_on_layout
    spec, _, gds = generated(CELL)
    assert lef_pins_on_layout(COMMITTED_LEF, gds, spec, tech) == []


@pytest.mark.damage("LEF: PIN A1 of aoi21_1 deleted, or a PIN C1 the schematic lacks added",
                    caught_by="LEF pin check against the schematic's ports")
@pytest.mark.parametrize("edit", ["A1 deleted", "C1 added"])
def test_lef_pin_set_differs_from_schematic_caught(edit, generated, tech, tmp_path):
    from uvt.verify.views_check import lef_pins_on_layout
    spec, _, gds = generated(CELL)
    bad = garble.copy(COMMITTED_LEF, tmp_path / "bad.lef")
    if edit == "A1 deleted":
        garble.remove_lef_pin(bad, MACRO, "A1")
        want = "A1: port of the schematic, no PIN in the LEF"
    else:
        garble.add_lef_pin(bad, MACRO, "C1", like="A1")
        want = "C1: PIN in the LEF, not a port of the schematic"
    assert want in lef_pins_on_layout(bad, gds, spec, tech)


@pytest.mark.damage("LEF: a signal pin with no li1, met1 or met2 rectangle",
                    caught_by="pin-access check")
def test_pin_access_check_flags_a_pin_it_cannot_judge(tmp_path):
    """A signal pin whose only shape is on a layer the pin-access check does not reach pins
    on is a problem that names the pin (power pins are judged with the rails, by name)."""
    from uvt.block.pin_check import check_lef
    bad = garble.copy(COMMITTED_LEF, tmp_path / "bad.lef")
    garble.replace_after(bad, "  PIN A1\n", "LAYER li1 ;", "LAYER met3 ;")
    problems = [str(p) for p in check_lef(bad) if p.cell == MACRO]
    assert problems == [f"{MACRO}/A1: no li1, met1, met2 rectangle in {bad} to reach it on"], problems
