"""Comparison with the kit: one stated slew/load point, our Liberty against the kit's Liberty
for the equivalent cell (same pin names), at each library corner (the kit must have a Liberty
for it). A missing kit Liberty, arc or table is a CompareError, never a row of "n/a"; only a
cell whose kit equivalent is no chain gets an area-only row.

A domino cell is compared with its kit static equivalent as a chain (library.yaml 'kit', e.g.
nor4_1*2+nand2_1): IN0 rising through the first stage's A->Y fall, loaded by the next stage's
pin A, then that stage's A->Y rise at the first stage's output slew into the stated load."""
from pathlib import Path

from ..verify import PDK
from ..views.liberty_read import read_cell
from .tables import interpolate

POINT_SLEW_NS = 0.05
POINT_LOAD_PF = 0.005


class CompareError(ValueError):
    """A comparison that cannot be made: a kit Liberty, an arc or a table it needs is missing."""


def kit_liberty(corner):
    """The kit's Liberty for `corner`; CompareError naming the file when the kit has none (a
    comparison with nothing to compare against is not a row of "n/a")."""
    temp = f"n{-int(corner.temp):02d}" if corner.temp < 0 else f"{int(corner.temp):03d}"
    volts = f"{corner.vdd:.2f}".replace(".", "v")
    path = PDK / f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner.lib}_{temp}C_{volts}.lib"
    if not path.exists():
        raise CompareError(f"no kit Liberty {path} for corner {corner.name}")
    return path


def _arc_values(cell, pin, out, slew, load):
    """(mean delay ns, mean internal energy pJ) of pin->out at (slew, load); CompareError when
    the cell lacks a table of the arc."""
    opin, timing = _timing(cell, pin, out)
    delays = [_table_at(timing, k, slew, load) for k in ("cell_rise", "cell_fall")]
    energies = [_power_at(opin, pin, k, slew, load) for k in ("rise_power", "fall_power")]
    return sum(delays) / 2, sum(energies) / 2


def compare_rows(specs, corner, our_lib, areas, kit_areas):
    """Rows: cell, corner, arc, area, kit area, delay, kit delay, ratio, energy, kit energy, ratio."""
    kit_lib = kit_liberty(corner)
    rows = []
    for spec in specs:
        pin, out = spec.inputs[0], list(spec.outputs)[0]
        ours = read_cell(our_lib, spec.full_name)
        d, e = _arc_values(ours, pin, out, POINT_SLEW_NS, POINT_LOAD_PF)
        kit = read_cell(kit_lib, spec.kit)
        kd, ke = _arc_values(kit, pin, out, POINT_SLEW_NS, POINT_LOAD_PF)
        rows.append((spec.name, corner.name, f"{pin}->{out}", areas[spec.name],
                     _kit_value(kit_areas, spec.kit, "area"), d, kd, d / kd, e, ke, e / ke))
    return rows


def source_ratios(specs, corner, our_lib, source_lib, areas, source_areas):
    """{cell: (area, delay, energy ratio)} of each dense cell against our uvt272 cell of the same
    name at the stated point, for the cells that have one (its Liberty `source_lib`)."""
    out = {}
    for spec in specs:
        if spec.name not in source_areas:
            continue
        pin, o = spec.inputs[0], list(spec.outputs)[0]
        d, e = _arc_values(read_cell(our_lib, spec.full_name), pin, o, POINT_SLEW_NS, POINT_LOAD_PF)
        src = read_cell(source_lib, f"{source_lib_name(source_lib)}__{spec.name}")
        sd, se = _arc_values(src, pin, o, POINT_SLEW_NS, POINT_LOAD_PF)
        out[spec.name] = (area_ratio(areas[spec.name], source_areas[spec.name]), d / sd, e / se)
    return out


def point_values(lib, cell, pin, out):
    """(delay ns, energy pJ) of `cell`'s pin->out arc in the Liberty file `lib` at the stated
    point (mean of rise and fall); CompareError when the cell or arc is missing."""
    found = read_cell(lib, cell)
    return _arc_values(found, pin, out, POINT_SLEW_NS, POINT_LOAD_PF)


def source_lib_name(lib):
    """The library name of one of our Liberty files (<library>__<corner>.lib)."""
    return Path(lib).name.split("__", 1)[0]


def _table_at(timing, kind, slew, load):
    table = timing.table(kind)
    if table is None:
        raise CompareError(f"no {kind} table in the timing group related to "
                           f"{timing.attrs.get('related_pin')}")
    return interpolate(*table, slew, load)


def _timing(cell, pin, out):
    opins = cell.find("pin", out)
    timings = [t for p in opins for t in p.find("timing") if t.attrs.get("related_pin") == pin]
    if not timings:
        raise CompareError(f"{cell.args[0]}: no timing arc {pin}->{out}")
    return opins[0], timings[0]


def _power_at(opin, pin, kind, slew, load):
    power = [p for p in opin.find("internal_power") if p.attrs.get("related_pin") == pin]
    table = power[0].table(kind) if power else None
    if table is None:
        raise CompareError(f"pin {opin.args[0]}: no internal_power {kind} table related to {pin}")
    return interpolate(*table, slew, load)


def kit_chain_values(kit_lib, expr, slew, load):
    """(delay ns, internal energy pJ) of the kit chain `expr`: the delay of a rising input, the
    energy per output transition (the mean of a rising and a falling input, like the static
    rows' mean of rise_power and fall_power)."""
    cells = [read_cell(kit_lib, name) for name, _ in kit_terms(expr)]
    delay, e_rise = _kit_chain_edge(cells, slew, load, rising_in=True)
    _, e_fall = _kit_chain_edge(cells, slew, load, rising_in=False)
    return delay, (e_rise + e_fall) / 2


def _kit_chain_edge(cells, slew, load, rising_in):
    """(delay ns, energy pJ) of one input edge through the chain of kit `cells`: every stage
    inverts (a rising input: first A->Y falls, the next rises ...), each loaded by the next
    stage's pin A."""
    delay = energy = 0.0
    for k, cell in enumerate(cells):
        c_load = load if k == len(cells) - 1 else \
            float(cells[k + 1].find("pin", "A")[0].attrs["capacitance"])
        opin, timing = _timing(cell, "A", "Y")
        edge = "fall" if rising_in else "rise"
        delay += _table_at(timing, f"cell_{edge}", slew, c_load)
        energy += _power_at(opin, "A", f"{edge}_power", slew, c_load)
        slew = _table_at(timing, f"{edge}_transition", slew, c_load)
        rising_in = not rising_in
    return delay, energy


def _kit_value(table, name, what):
    """A kit cell's entry in `table` (areas or sizes read from the kit); CompareError if absent."""
    if name not in table:
        raise CompareError(f"no kit {what} for {name}")
    return table[name]


def kit_terms(expr):
    """[(kit cell, count)] of a kit equivalent 'a*2+b'."""
    return [(term.strip().partition("*")[0], int(term.strip().partition("*")[2] or 1))
            for term in expr.split("+")]


def is_chain(spec, kit_lib):
    """Can the domino cell be timed against its kit equivalent as an inverting A->Y chain (one
    output, its first input a late input, every kit stage with pins A and Y)?"""
    if len(spec.outputs) != 1 or spec.inputs[0] not in spec.late:
        return False
    names = [read_cell(kit_lib, name) for name, _ in kit_terms(spec.kit)]
    return all(c.find("pin", "A") and c.find("pin", "Y") for c in names)


def compare_domino_rows(specs, corner, our_lib, areas, kit_areas):
    """Rows like compare_rows for domino cells: IN0 rising -> OUT rising while CLK is high,
    against the kit chain (kit_chain_values). Cells whose kit equivalent is not such a chain
    (several outputs, stable inputs) get an area row; their timing is in `clock_rows`."""
    kit_lib = kit_liberty(corner)
    rows = []
    for spec in specs:
        kit_area = sum(_kit_value(kit_areas, name, "area") * n for name, n in kit_terms(spec.kit))
        if not is_chain(spec, kit_lib):
            nan = float("nan")
            rows.append((spec.name, corner.name, "area only", areas[spec.name], kit_area,
                         nan, nan, nan, nan, nan, nan))
            continue
        pin, out = spec.inputs[0], list(spec.outputs)[0]
        cell = read_cell(our_lib, spec.full_name)
        opin, timing = _timing(cell, pin, out)
        d = _table_at(timing, "cell_rise", POINT_SLEW_NS, POINT_LOAD_PF)
        e = clock_energy(cell, spec.clock, out)
        kd, ke = kit_chain_values(kit_lib, spec.kit, POINT_SLEW_NS, POINT_LOAD_PF)
        rows.append((spec.name, corner.name, f"{pin}->{out} (eval)", areas[spec.name],
                     kit_area, d, kd, d / kd, e, ke, e / ke))
    return rows


def clock_energy(cell, clock, out):
    """Energy per output transition of a domino output at the stated point, from its CLK power
    tables: the mean of the evaluation (CLK rising, rise_power) and the precharge (CLK falling,
    fall_power) that raise and lower the output once per cycle."""
    opin = cell.find("pin", out)[0]
    return (_power_at(opin, clock, "rise_power", POINT_SLEW_NS, POINT_LOAD_PF) +
            _power_at(opin, clock, "fall_power", POINT_SLEW_NS, POINT_LOAD_PF)) / 2


def _num(value, digits):
    """A table number; n/a where there is none (a cell with no arc at the point)."""
    return "n/a" if value != value else f"{value:.{digits}f}"


def write_comparison(rows, path, run, widths=(), clocks=(), dense=(), aim=None):
    """reports/comparison.md; `run` is the run line (uvt.runinfo) written under the title;
    `dense`: compare_rows of the dense logic cells, each followed by its source_ratios entry
    (or None), held to `aim` (load_aim of the dense library)."""
    lines = ["# uvt272 and uvt238 against sky130_fd_sc_hd (Liberty values)", "", run, "",
             f"Regenerated by `make library`. Point: input slew {POINT_SLEW_NS} ns (20-80 %), load "
             f"{POINT_LOAD_PF} pF. Delay = mean of cell_rise and cell_fall (50 %-50 %) of the arc; "
             "energy = mean of rise_power and fall_power (internal energy per output transition, pJ). "
             "Ours: extracted netlists (Magic, C and R) in ngspice 45, combined sky130 models. "
             "Kit: its own Liberty, interpolated at the same point. Domino rows (eval): IN0 "
             "rising to OUT rising with CLK high (our cell_rise) against the kit "
             "static equivalent as a chain (e.g. nor4_1 A->Y fall into nand2_1 pin A, then "
             "nand2_1 A->Y rise into the load); kit area is the sum of the chain's cells. "
             "Domino energy per output transition: the mean of the CLK power tables' evaluation "
             "(CLK rising, rise_power) and precharge (CLK falling, fall_power), which raise and "
             "lower OUT once a cycle; the kit chain's: the mean of a rising and a falling input "
             "through the chain.", "",
             "| cell | corner | arc | area um2 | kit area | delay ns | kit delay | ratio | "
             "energy pJ | kit energy | ratio |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append("| " + " | ".join([r[0], r[1], r[2], _num(r[3], 3), _num(r[4], 3),
                                        _num(r[5], 4), _num(r[6], 4), _num(r[7], 2),
                                        _num(r[8], 5), _num(r[9], 5), _num(r[10], 2)]) + " |")
    if widths:
        lines += ["", "## Datapath domino cells against their best static kit equivalent", "",
                  "Width (um) and area (um2) of the cell against the kit cells named in library.yaml "
                  "placed side by side (widths from the kit LEF, areas w x h as in the kit Liberty); "
                  "then CLK -> output delays from our Liberty at the point above (evaluate: "
                  "rising_edge cell_rise; precharge: falling_edge cell_fall) and the energy per "
                  "output transition from its CLK power tables (as in the table above).", "",
                  "| cell | kit equivalent | width | kit width | area | kit area | area ratio |",
                  "|---|---|---|---|---|---|---|"]
        for r in widths:
            lines.append(f"| {r[0]} | {r[1]} | {r[2]:.2f} | {r[3]:.2f} | {r[4]:.3f} | {r[5]:.3f} | "
                         f"{r[6]:.2f} |")
    if clocks:
        lines += ["", "| cell | corner | output | CLK->out evaluate ns | CLK->out precharge ns | "
                  "energy pJ |", "|---|---|---|---|---|---|"]
        for r in clocks:
            lines.append(f"| {r[0]} | {r[1]} | {r[2]} | {_num(r[3], 4)} | {_num(r[4], 4)} | "
                         f"{_num(r[5], 5)} |")
    if dense:
        lines += dense_section(dense, aim)
    Path(path).write_text("\n".join(lines) + "\n")


def dense_section(dense, aim):
    """The uvt238 logic cells against the kit cell of the same drive and our uvt272 cell."""
    lines = ["", "## uvt238 (2.38 um dense rows) against the kit and against uvt272", "",
             "The same point and method as the first table; kit = the kit cell named in "
             "library_238.yaml (its 2.72 um row cannot abut ours: compared, never placed together); "
             "vs uvt272 = ours / our 2.72 um cell of the same name, where there is one. Aim "
             f"(library_238.yaml aim_vs_kit): area at most {aim['area']:g}x the kit cell's (the row "
             f"height ratio), delay at most {aim['delay']:g}x, energy at most {aim['energy']:g}x; "
             "off = the figures past it.", "",
             "| cell | corner | arc | area um2 | kit area | ratio | delay ns | kit delay | ratio | "
             "energy pJ | kit energy | ratio | vs uvt272 area | delay | energy | off |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r, src in dense:
        ratios = {"area": area_ratio(r[3], r[4]), "delay": r[7], "energy": r[10]}
        off = ", ".join(k for k in AIM_ORDER if ratios[k] > aim[k]) or "-"
        theirs = (f"{src[0]:.3f} | {_num(src[1], 2)} | {_num(src[2], 2)}" if src
                  else "- | - | -")
        lines.append(f"| {r[0]} | {r[1]} | {r[2]} | {r[3]:.3f} | {r[4]:.3f} | "
                     f"{ratios['area']:.3f} | {_num(r[5], 4)} | {_num(r[6], 4)} | {_num(r[7], 2)} | "
                     f"{_num(r[8], 5)} | {_num(r[9], 5)} | {_num(r[10], 2)} | {theirs} | {off} |")
    return lines


AIM_ORDER = ("area", "delay", "energy")


def area_ratio(area, kit_area):
    """Areas are whole multiples of 1e-6 um2 (0.005 um grid): their ratio in those units, so
    that a float product of width and height does not read 0.8750000001."""
    return round(area * 1e6) / round(kit_area * 1e6)


def width_rows(specs, widths, kit_sizes):
    """Width and area of each cell against its kit static equivalent (cells side by side):
    (cell, kit equivalent, width, kit width, area, kit area, area ratio)."""
    rows = []
    for spec in specs:
        kw = sum(_kit_value(kit_sizes, name, "size")[0] * n for name, n in kit_terms(spec.kit))
        kh = max(_kit_value(kit_sizes, name, "size")[1] for name, _ in kit_terms(spec.kit))
        w = widths[spec.name]
        rows.append((spec.name, spec.kit, w, kw, w * 2.72, kw * kh, w * 2.72 / (kw * kh)))
    return rows


def clock_rows(specs, corner, our_lib):
    """(cell, corner, output, CLK->output rise ns, precharge fall ns, energy pJ per output
    transition) at the stated point, from our Liberty's rising_edge and falling_edge arcs and
    CLK power tables."""
    rows = []
    for spec in specs:
        cell = read_cell(our_lib, spec.full_name)
        for out in spec.outputs:
            timings = {t.attrs.get("timing_type"): t for t in cell.find("pin", out)[0].find("timing")
                       if t.attrs.get("related_pin") == spec.clock}
            rows.append((spec.name, corner.name, out,
                         _table_at(timings["rising_edge"], "cell_rise", POINT_SLEW_NS, POINT_LOAD_PF),
                         _table_at(timings["falling_edge"], "cell_fall", POINT_SLEW_NS, POINT_LOAD_PF),
                         clock_energy(cell, spec.clock, out)))
    return rows


def committed_rows(specs, corners, lib_dir, kit_area):
    """compare_rows and compare_domino_rows of `specs` at each of `corners` ({name: Corner})
    from the Liberty files in `lib_dir` (the committed ones; our areas from their `area`),
    kit_area {kit cell: um2}: the figures the unmet list is held to, as numbers."""
    rows = []
    for corner in corners.values():
        lib = Path(lib_dir) / corner.liberty_file(specs[0].library)
        if not lib.exists():
            raise CompareError(f"no Liberty {lib} for corner {corner.name}")
        areas = {s.name: float(read_cell(lib, s.full_name).attrs["area"]) for s in specs}
        rows += compare_rows([s for s in specs if not s.clock], corner, lib, areas, kit_area)
        rows += compare_domino_rows([s for s in specs if s.clock], corner, lib, areas, kit_area)
    return rows
