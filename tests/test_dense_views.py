"""The uvt238 views in the tools that read them: OpenROAD makes rows of our own SITE from the LEF
(read after the kit's tech LEF) and places and fills our cells on them; every macro has the LEF
CLASS of its role and a SIZE of whole sites by one row; OpenSTA reads the Liberty of the row
cells and ties with no warning and gives each tie output its constant.

The Liberty numbers here are stand-ins (no simulation): these tests read structure, names,
classes and functions, never the values."""
import re
import subprocess
from dataclasses import dataclass

import pytest

from conftest import DENSE
from uvt.block import KIT_TECH_LEF
from uvt.characterize.arcs import arcs
from uvt.characterize.nldm import CellData, Point
from uvt.layout.generator import generate
from uvt.tech import load_corners, tech_for
from uvt.verify import HUNG_TOOL_S, opensta
from uvt.views.lef import write_lef
from uvt.views.liberty import write_liberty
from uvt.views.liberty_read import read_cell

SPECS = list(DENSE.values())                       # library order
TECH = tech_for(SPECS[0])
SITE, SITE_W, ROW_H = TECH.template.site_name, TECH.template.site_width, TECH.template.height
GRID_EPS = 1e-4      # um: well under the 0.005 um manufacturing grid
STEP = 0.005         # um: one manufacturing grid step, the smallest damage a LEF can carry
CORNER = load_corners()["tt"]
LIBRARY = SPECS[0].library
MARK = "UVT_DENSE"
# what each role's macro must say (written here, not taken from lef.py, so a wrong table there fails)
ROLE_CLASS = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER", "decap": "CORE SPACER"}
TIE_CLASS = {1: "CORE TIEHIGH", 0: "CORE TIELOW"}


@dataclass
class RowStandIn:
    """Stand-in for a row cell's measured data: only the leakage the Liberty writes (nW)."""
    leakage: float


def logic_stand_in(spec):
    """Stand-in CellData of a logic cell: one 2 x 2 table point per arc, constant values."""
    slews, loads = (0.05, 0.5), (0.002, 0.02)
    arc_list = arcs(spec)
    points = {(a.key, i, j): Point(0.05, 0.04, 0.06, 0.05, 0.001, 0.001)
              for a in arc_list for i in range(len(slews)) for j in range(len(loads))}
    leakage = {bits: 0.01 for bits in ((0,) * len(spec.inputs), (1,) * len(spec.inputs))}
    return CellData(spec.full_name, CORNER.name, slews, loads, arc_list, points, leakage,
                    {p: 0.002 for p in spec.inputs})


@dataclass
class DenseViews:
    gds_dir: object
    lef: object
    lib: object          # every dense cell (inv_1 with stand-in tables)
    row_lib: object      # the row cells and ties only (a library without tables)
    widths: dict         # full_name -> um, from the generator


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """Every uvt238 cell generated into this worker's folder, its LEF (write_lef) and Liberty
    (write_liberty, stand-in numbers)."""
    root = tmp_path_factory.mktemp("dense_views")
    widths, datas, areas = {}, {}, {}
    for spec in SPECS:
        cell = generate(spec, TECH)
        cell.write_gds(root / f"{spec.full_name}.gds")
        widths[spec.full_name] = cell.width
        datas[spec.name] = logic_stand_in(spec) if spec.role == "logic" else RowStandIn(0.001)
        areas[spec.name] = cell.width * ROW_H
    lef = root / f"{LIBRARY}.lef"
    write_lef(SPECS, root, TECH, lef)
    lib, row_lib = root / f"{LIBRARY}.lib", root / f"{LIBRARY}_rows.lib"
    write_liberty(LIBRARY, CORNER, SPECS, datas, areas, lib)
    rows = [s for s in SPECS if s.role != "logic"]
    write_liberty(LIBRARY, CORNER, rows, {s.name: datas[s.name] for s in rows}, areas, row_lib)
    return DenseViews(root, lef, lib, row_lib, widths)


# ---------------------------------------------------------------- OpenROAD: rows of our SITE

def _of_role(role):
    return [s.full_name for s in SPECS if s.role == role]


def _tie(value):
    """(full name, output) of the tie cell whose one output is `value`."""
    spec = next(s for s in SPECS if s.role == "tie" and set(s.tie_value.values()) == {value})
    return spec.full_name, next(iter(spec.outputs))


INV = DENSE[_of_role("logic")[0]]
NETLIST = f"""module dense_top (y, lo);
  output y, lo;
  wire hi;
  {_tie(1)[0]} t1 (.{_tie(1)[1]}(hi));
  {_tie(0)[0]} t2 (.{_tie(0)[1]}(lo));
  {INV.full_name} u1 (.{INV.inputs[0]}(hi), .{next(iter(INV.outputs))}(y));
  {_of_role('tap')[0]} w1 ();
endmodule
"""
ROWS = 6             # core rows
SITES = 37           # sites per core row


def openroad_script(lef, lib, verilog):
    """Kit tech LEF, our LEF and Liberty, the netlist; rows of our SITE (core 3 sites and one row
    in from the die edge), pins, the instances legalized onto the rows, the gaps filled with our
    fill and decap cells, check_placement; then every row and the instance and row areas."""
    x0, y0 = 3 * SITE_W, ROW_H
    x1, y1 = x0 + SITES * SITE_W, y0 + ROWS * ROW_H
    fillers = " ".join(_of_role("fill") + _of_role("decap"))
    return f"""
read_lef {KIT_TECH_LEF}
read_lef {lef}
read_liberty {lib}
read_verilog {verilog}
link_design dense_top
initialize_floorplan -site {SITE} -die_area {{0 0 {x1 + x0:.3f} {y1 + y0:.3f}}} \\
  -core_area {{{x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}}}
make_tracks
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set row_area 0
foreach row [$block getRows] {{
  set b [$row getBBox]
  set row_area [expr {{$row_area + [$b dx] * [$b dy]}}]
  puts "{MARK}_ROW [$row getName] [[$row getSite] getName] [$row getOrient] \\
    [expr {{double([$b yMin]) / $dbu}}] [expr {{double([$b dy]) / $dbu}}] [$row getSiteCount]"
}}
place_pins -hor_layers met3 -ver_layers met2
set x [expr {{int({x0} * $dbu) + 1000}}]
foreach inst [$block getInsts] {{
  $inst setLocation $x [expr {{int({y0} * $dbu) + 3000}}]
  $inst setPlacementStatus PLACED
  incr x 2000
}}
detailed_placement
filler_placement {{{fillers}}}
check_placement -verbose
set inst_area 0
foreach inst [$block getInsts] {{
  set b [$inst getBBox]
  set inst_area [expr {{$inst_area + [$b getDX] * [$b getDY]}}]
}}
puts "{MARK}_AREA $inst_area $row_area [llength [$block getInsts]]"
"""


@dataclass
class Row:
    name: str
    site: str
    orient: str
    y: float
    height: float
    sites: int


def run_openroad(lef, lib, work):
    """(return code, log, rows, (instance area, row area, instances)) of the script above."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "top.v").write_text(NETLIST)
    script = work / "rows.tcl"
    script.write_text(openroad_script(lef, lib, work / "top.v"))
    proc = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], cwd=work,
                          capture_output=True, text=True, timeout=HUNG_TOOL_S)
    log = proc.stdout + proc.stderr
    (work / "openroad.log").write_text(log)
    rows = [Row(t[1], t[2], t[3], float(t[4]), float(t[5]), int(t[6]))
            for t in (line.split() for line in log.splitlines()) if t and t[0] == f"{MARK}_ROW"]
    area = next((tuple(int(v) for v in line.split()[1:4]) for line in log.splitlines()
                 if line.startswith(f"{MARK}_AREA ")), None)
    return proc.returncode, log, rows, area


def row_problems(returncode, log, rows, area):
    """What is wrong with OpenROAD's run: a warning or error, no rows, a row not of our SITE,
    not one row high or off the row pitch, rows not flipped alternately, or rows left unfilled."""
    problems = []
    if returncode != 0:
        problems.append(f"openroad exited with {returncode}")
    problems += [line for line in log.splitlines() if "[WARNING" in line or "[ERROR" in line]
    if len(rows) != ROWS:
        problems.append(f"{len(rows)} rows, expected {ROWS}")
    for k, row in enumerate(rows):
        if row.site != SITE:
            problems.append(f"{row.name}: site {row.site}, not {SITE}")
        if abs(row.height - ROW_H) > GRID_EPS:
            problems.append(f"{row.name}: height {row.height}, not {ROW_H}")
        if abs(row.y - rows[0].y - k * ROW_H) > GRID_EPS:
            problems.append(f"{row.name}: at y {row.y}, not on the {ROW_H} um row pitch")
        if row.sites != SITES:
            problems.append(f"{row.name}: {row.sites} sites, expected {SITES}")
        if k and row.orient == rows[k - 1].orient:
            problems.append(f"{row.name}: {row.orient} like the row below (rows flip alternately)")
    if area is None:
        problems.append("no area report (the script stopped early)")
    elif area[0] != area[1]:
        problems.append(f"instances cover {area[0]} of {area[1]} dbu^2 of rows after filling")
    return problems


@pytest.mark.check("OpenROAD rows")
def test_openroad_rows_of_our_site(views, tmp_path):
    """Rows of uvt238site, 2.38 um high and flipped alternately; our cells legalized onto them and
    every gap filled by our fill and decap cells; no warning, no error."""
    returncode, log, rows, area = run_openroad(views.lef, views.lib, tmp_path)
    assert row_problems(returncode, log, rows, area) == [], log
    assert {r.orient for r in rows} == {"R0", "MX"}, log


def _damaged(text, what):
    if what == "no SITE block":
        out = re.sub(rf"SITE {SITE}\n.*?END {SITE}\n", "", text, flags=re.S)
    else:     # the SITE one grid step taller
        out = text.replace(f"SIZE {SITE_W:.3f} BY {ROW_H:.3f} ;\nEND {SITE}",
                           f"SIZE {SITE_W:.3f} BY {ROW_H + STEP:.3f} ;\nEND {SITE}")
    assert out != text, what
    return out


MACRO_DAMAGE = {      # damage -> (role of the cell, width step, height step), one grid step each
    "fill width +0.005": ("fill", STEP, 0.0),
    "inv width +0.005": ("logic", STEP, 0.0),
    "inv height +0.005": ("logic", 0.0, STEP),
}


@pytest.mark.damage("LEF without its SITE block, SITE height, or a fill or logic macro's SIZE one grid "
                    "step (0.005 um) off", caught_by="OpenROAD rows")
@pytest.mark.parametrize("what", ["no SITE block", "SITE height +0.005"] + list(MACRO_DAMAGE))
def test_openroad_rows_check_can_fail(what, views, tmp_path):
    """Each damage is caught: the SITE ones by OpenROAD itself or by the rows; a macro one step
    too wide or too tall by the placement check or, where DPL rounds it up to whole sites and
    rows without a word, by the rows left unfilled."""
    text = views.lef.read_text()
    if what in MACRO_DAMAGE:
        role, dw, dh = MACRO_DAMAGE[what]
        name = _of_role(role)[0]
        w = views.widths[name]
        damaged = _macro_edit(text, name, f"SIZE {w:.3f} BY {ROW_H:.3f} ;",
                              f"SIZE {w + dw:.3f} BY {ROW_H + dh:.3f} ;")
    else:
        damaged = _damaged(text, what)
    lef = tmp_path / "damaged.lef"
    lef.write_text(damaged)
    returncode, log, rows, area = run_openroad(lef, views.lib, tmp_path / "run")
    problems = row_problems(returncode, log, rows, area)
    assert problems, log
    if what == "SITE height +0.005":      # the rows themselves show it, not only a later error
        assert any(f"not {ROW_H}" in p for p in problems), problems
    elif what == "no SITE block":         # OpenROAD names the missing site
        assert any(f"site {SITE}" in p or f"site: {SITE}" in p for p in problems), problems


@pytest.mark.damage("rows read back with one row unflipped, one of another site, one row missing, "
                    "a row one grid step off the pitch, one site short, or a warning in the log",
                    caught_by="OpenROAD rows")
def test_row_check_can_fail():
    """The parts of the rows check that no LEF damage reaches (OpenROAD flips the rows and sizes
    them from the core area itself), on rows as the script reports them."""
    good = [Row(f"ROW_{k}", SITE, ("R0", "MX")[k % 2], ROW_H * (k + 1), ROW_H, SITES) for k in range(ROWS)]
    area = (1, 1, 1)
    assert row_problems(0, "", good, area) == []

    def edit(k, **change):
        rows = [Row(**vars(r)) for r in good]
        for key, value in change.items():
            setattr(rows[k], key, value)
        return rows
    for rows in (edit(3, orient=good[2].orient), edit(2, site="unithd"), good[:-1],
                 edit(4, y=good[4].y + STEP), edit(1, sites=SITES - 1)):
        assert row_problems(0, "", rows, area)
    assert row_problems(0, "[WARNING ODB-0000] something", good, area)
    assert row_problems(1, "", good, area)
    assert row_problems(0, "", good, (1, 2, 1))


# ---------------------------------------------------------------- LEF: SITE, CLASS and SIZE

def expected_class(spec):
    if spec.role == "tie":
        values = set(spec.tie_value.values())
        assert len(values) == 1, f"{spec.name}: a tie with both constants has no LEF tie class"
        return TIE_CLASS[values.pop()]
    return ROLE_CLASS[spec.role]


def site_problems(text):
    """Our SITE defined once, before the first MACRO: CLASS CORE, SYMMETRY Y, SIZE of the template."""
    blocks = re.findall(rf"^SITE {SITE}\n(.*?)^END {SITE}$", text, re.S | re.M)
    if len(blocks) != 1:
        return [f"{len(blocks)} SITE {SITE} blocks"]
    body, problems = blocks[0], []
    if text.index(f"SITE {SITE}\n") > text.find("MACRO "):
        problems.append("SITE after the first MACRO")
    for want in ("CLASS CORE ;", "SYMMETRY Y ;"):
        if want not in body:
            problems.append(f"SITE has no '{want}'")
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body)
    if not m or abs(float(m.group(1)) - SITE_W) > GRID_EPS or abs(float(m.group(2)) - ROW_H) > GRID_EPS:
        problems.append(f"SITE SIZE {m.groups() if m else None}, not {SITE_W} BY {ROW_H}")
    return problems


def macro_problems(text, spec, width):
    """One macro: CLASS by role, SITE ours, SIZE a whole number of sites (the generator's width) by
    one row, and pins: exactly the schematic's ports (power pins only those the cell has)."""
    m = re.search(rf"^MACRO {re.escape(spec.full_name)}\n(.*?)^END {re.escape(spec.full_name)}$",
                  text, re.S | re.M)
    if not m:
        return [f"no MACRO {spec.full_name}"]
    body, problems = m.group(1), []
    cls = re.search(r"^  CLASS ([A-Z ]+?) ;", body, re.M)
    if not cls or cls.group(1) != expected_class(spec):
        problems.append(f"CLASS {cls.group(1) if cls else None}, not {expected_class(spec)}")
    if f"\n  SITE {SITE} ;" not in "\n" + body:
        problems.append(f"macro SITE is not {SITE}")
    size = re.search(r"^  SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
    w, h = (float(size.group(1)), float(size.group(2))) if size else (0.0, 0.0)
    n = round(w / SITE_W)
    if n < 1 or abs(w - n * SITE_W) > GRID_EPS:
        problems.append(f"SIZE width {w} is not a whole number of {SITE_W} um sites")
    if abs(w - width) > GRID_EPS:
        problems.append(f"SIZE width {w} is not the generated width {width}")
    if abs(h - ROW_H) > GRID_EPS:
        problems.append(f"SIZE height {h} is not the row height {ROW_H}")
    pins = re.findall(r"^  PIN (\S+)$", body, re.M)
    if sorted(pins) != sorted(spec.schematic.ports):
        problems.append(f"pins {sorted(pins)}, schematic ports {sorted(spec.schematic.ports)}")
    return problems


@pytest.mark.check("LEF class+size")
@pytest.mark.parametrize("name", sorted(DENSE))
def test_lef_class_and_size(name, views):
    text = views.lef.read_text()
    spec = DENSE[name]
    assert site_problems(text) == []
    assert macro_problems(text, spec, views.widths[name]) == []


def _macro_edit(text, name, old, new):
    start = text.index(f"MACRO {name}\n")
    end = text.index(f"END {name}\n", start)
    body = text[start:end]
    assert old in body, (name, old)
    return text[:start] + body.replace(old, new, 1) + text[end:]


@pytest.mark.damage("LEF: a tie's CLASS swapped, a fill or tap class plain CORE, SIZE one grid step "
                    "off, an extra power pin, the SITE block gone, one grid step taller or not "
                    "symmetric in Y",
                    caught_by="LEF class+size")
def test_lef_class_and_size_check_can_fail(views):
    text = views.lef.read_text()
    tiehi = next(s for s in SPECS if s.tie_value == {"HI": 1})
    tap, fill = DENSE[_of_role("tap")[0]], DENSE[_of_role("fill")[0]]
    inv = DENSE[_of_role("logic")[0]]
    w = {s.full_name: views.widths[s.full_name] for s in SPECS}
    assert site_problems(text) == []
    for spec in (tiehi, tap, fill, inv):
        assert macro_problems(text, spec, w[spec.full_name]) == []
    size = lambda s: f"SIZE {w[s.full_name]:.3f} BY {ROW_H:.3f} ;"  # noqa: E731
    cases = [
        (tiehi, "CLASS CORE TIEHIGH ;", "CLASS CORE TIELOW ;"),
        (tap, "CLASS CORE WELLTAP ;", "CLASS CORE ;"),
        (fill, "CLASS CORE SPACER ;", "CLASS CORE ;"),
        (inv, "CLASS CORE ;", "CLASS CORE SPACER ;"),
        (inv, size(inv), f"SIZE {w[inv.full_name] + STEP:.3f} BY {ROW_H:.3f} ;"),
        (fill, size(fill), f"SIZE {w[fill.full_name]:.3f} BY {ROW_H + STEP:.3f} ;"),
        (tap, "  PIN VPWR\n", "  PIN VPB\n  END VPB\n  PIN VPWR\n"),
    ]
    for spec, old, new in cases:
        damaged = _macro_edit(text, spec.full_name, old, new)
        assert macro_problems(damaged, spec, w[spec.full_name]), (old, new)
    assert site_problems(_damaged(text, "no SITE block"))
    assert site_problems(_damaged(text, "SITE height +0.005"))
    assert site_problems(text.replace("  SYMMETRY Y ;\n", "", 1))       # the SITE's (macros: X Y R90)


# ---------------------------------------------------------------- OpenSTA: row cells and ties

def sta_script(lib, verilog):
    cells = " ".join(s.full_name for s in SPECS if s.role != "logic")
    ties = [s for s in SPECS if s.role == "tie"]
    sim = "\n".join(f'puts "{MARK}_SIM {s.full_name} {o} [sta::pin_sim_logic_value [get_pins {s.name}/{o}]]"'
                    for s in ties for o in s.outputs)
    return f"""
read_liberty {lib}
foreach c {{{cells}}} {{ report_lib_cell $c }}
read_verilog {verilog}
link_design rows_top
{sim}
"""


def rows_netlist():
    """Every row cell once (instance = short name); each tie output drives a port."""
    ports = [f"{s.name}_{o}".lower() for s in SPECS if s.role == "tie" for o in s.outputs]
    lines = [f"module rows_top ({', '.join(ports)});", f"  output {', '.join(ports)};"]
    for s in SPECS:
        if s.role == "logic":
            continue
        conns = ", ".join(f".{o}({s.name}_{o.lower()})" for o in s.outputs)
        lines.append(f"  {s.full_name} {s.name} ({conns});")
    return "\n".join(lines + ["endmodule", ""])


def sta_reading(text):
    """{cell: {'pins': {pin: (direction, function or '')}, 'sim': {pin: value}}} from the log."""
    out, cell = {}, None
    for line in text.splitlines():
        t = line.split()
        if len(t) == 2 and t[0] == "Cell":
            cell = t[1]
            out.setdefault(cell, {"pins": {}, "sim": {}})
        elif cell and len(t) >= 2 and line.startswith(" ") and t[1] in ("input", "output", "inout",
                                                                        "ground", "power", "bias"):
            fn = next((w.split("=", 1)[1] for w in t[2:] if w.startswith("function=")), "")
            out[cell]["pins"][t[0]] = (t[1], fn)
        elif t and t[0] == f"{MARK}_SIM":
            out.setdefault(t[1], {"pins": {}, "sim": {}})["sim"][t[2]] = t[3]
    return out


def tie_problems(reading, spec):
    """A tie output whose Liberty function (report_lib_cell) or whose value in a netlist (OpenSTA's
    constant propagation) is not the constant of spec.tie_value; any other signal pin."""
    got = reading.get(spec.full_name)
    if got is None:
        return [f"{spec.full_name}: not in OpenSTA's report"]
    problems = []
    signal = {p: v for p, v in got["pins"].items() if v[0] in ("input", "output", "inout")}
    if set(signal) != set(spec.tie_value):
        problems.append(f"{spec.full_name}: signal pins {sorted(signal)}, not {sorted(spec.tie_value)}")
    for o, value in spec.tie_value.items():
        if signal.get(o) != ("output", str(value)):
            problems.append(f"{spec.full_name}/{o}: {signal.get(o)}, not an output of function {value}")
        if got["sim"].get(o) != str(value):
            problems.append(f"{spec.full_name}/{o}: holds {got['sim'].get(o)} in a netlist, not {value}")
    return problems


def row_cell_problems(reading, spec):
    """A tap, fill or decap cell: no signal pin; power pins exactly the cell's (tap: VGND, VPWR)."""
    got = reading.get(spec.full_name)
    if got is None:
        return [f"{spec.full_name}: not in OpenSTA's report"]
    problems = []
    signal = sorted(p for p, v in got["pins"].items() if v[0] in ("input", "output", "inout"))
    if signal:
        problems.append(f"{spec.full_name}: signal pins {signal}")
    power = sorted(p for p, v in got["pins"].items() if v[0] in ("ground", "power", "bias"))
    if power != sorted(spec.power_pins):
        problems.append(f"{spec.full_name}: power pins {power}, not {sorted(spec.power_pins)}")
    return problems


def tie_arc_problems(lib, spec):
    """Timing or power groups on a tie's output pins in the Liberty file (a tie has no arcs)."""
    cell = read_cell(lib, spec.full_name)
    return [f"{spec.full_name}/{o}: {g.kind} group" for o in spec.outputs
            for pin in cell.find("pin", o) for g in pin.groups if g.kind in ("timing", "internal_power")]


def run_sta(lib, work):
    work.mkdir(parents=True, exist_ok=True)
    (work / "rows.v").write_text(rows_netlist())
    tcl = work / "sta.tcl"
    tcl.write_text(sta_script(lib, work / "rows.v"))
    return opensta.run(tcl)


@pytest.mark.check("OpenSTA dense Liberty")
def test_opensta_reads_row_cells_and_ties(views, tmp_path):
    """OpenSTA reads the Liberty of the row cells and ties (no tables) with no warning; each tie
    output is an output whose function, and whose value in a netlist, is its constant; tap, fill
    and decap have no signal pin and only their own power pins; no tie has a timing arc."""
    text = run_sta(views.row_lib, tmp_path)
    assert "Warning" not in text and "Error" not in text, text
    reading = sta_reading(text)
    problems = []
    for spec in SPECS:
        if spec.role == "tie":
            problems += tie_problems(reading, spec)
        elif spec.role != "logic":
            problems += row_cell_problems(reading, spec)
    assert problems == [], text
    assert [p for s in SPECS if s.role == "tie" for p in tie_arc_problems(views.row_lib, s)] == []


@pytest.mark.damage("a tie's Liberty function swapped (1 <-> 0), a tap given VPB, or a tie given a "
                    "timing arc",
                    caught_by="OpenSTA dense Liberty")
def test_tie_function_check_can_fail(views, tmp_path):
    text = views.row_lib.read_text()
    tiehi = next(s for s in SPECS if s.tie_value == {"HI": 1})
    tielo = next(s for s in SPECS if s.tie_value == {"LO": 0})
    tap = DENSE[_of_role("tap")[0]]
    swapped = text.replace('function : "1";', 'function : "@";').replace(
        'function : "0";', 'function : "1";').replace('function : "@";', 'function : "0";')
    assert swapped.count('function : "0";') == text.count('function : "1";') == 1
    (tmp_path / "swapped.lib").write_text(swapped)
    reading = sta_reading(run_sta(tmp_path / "swapped.lib", tmp_path / "swapped"))
    assert tie_problems(reading, tiehi) and tie_problems(reading, tielo)
    start = text.index(f'cell ("{tap.full_name}")')
    extra = text[:start] + text[start:].replace(
        'pg_pin ("VPWR")', 'pg_pin ("VPB") {\n            pg_type : "nwell";\n'
        '            voltage_name : "VPB";\n        }\n        pg_pin ("VPWR")', 1)
    (tmp_path / "tap_vpb.lib").write_text(extra)
    reading = sta_reading(run_sta(tmp_path / "tap_vpb.lib", tmp_path / "tap_vpb"))
    assert row_cell_problems(reading, tap)
    assert tie_problems(reading, tiehi) == [] and tie_problems(reading, tielo) == []
    assert tie_arc_problems(views.row_lib, tiehi) == []
    arc = text.replace('function : "1";', 'function : "1";\n            timing () {\n'
                       '                timing_type : combinational;\n            }', 1)
    (tmp_path / "tie_arc.lib").write_text(arc)
    assert tie_arc_problems(tmp_path / "tie_arc.lib", tiehi)
