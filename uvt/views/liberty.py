"""Liberty (NLDM) from characterization data: one file per corner. Delays at 50 %, transitions
20-80 % (stated in the header), energies in pJ, leakage in nW, capacitance in pF. Row cells
(role tap, tie, fill, decap) have area, leakage and power pins only; a tie's outputs have their
constant as function and no timing arcs."""
import itertools
from pathlib import Path

from ..characterize.arcs import timing_sense
from ..characterize.tables import SLEW_LOW, SLEW_HIGH, DELAY_THRESHOLD


def _fmt(v):
    return f"{v:.6g}"


def _values(rows):
    inner = ", \\\n".join('"' + ", ".join(_fmt(v) for v in row) + '"' for row in rows)
    return f"values({inner});"


def _table(kind, template, slews, loads, rows, indent):
    pad = " " * indent
    return [f"{pad}{kind} (\"{template}\") {{",
            f"{pad}    index_1(\"{', '.join(_fmt(s) for s in slews)}\");",
            f"{pad}    index_2(\"{', '.join(_fmt(c) for c in loads)}\");",
            f"{pad}    {_values(rows)}",
            f"{pad}}}"]


def _grid(data, arc_keys, field):
    """Worst (max) over the arcs of one pin pair, per slew x load."""
    return [[max(getattr(data.points[(k, i, j)], field) for k in arc_keys)
             for j in range(len(data.loads))] for i in range(len(data.slews))]


def header(library, corner, data_any):
    """The library group's attributes; the table templates are sized by `data_any`, a cell's data
    with slews (None in a library of row cells only, which has no tables and no templates)."""
    pct = lambda f: f"{f * 100:g}"  # noqa: E731
    out = [
        f"library (\"{library}__{corner.liberty_name}\") {{",
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";', '    voltage_unit : "1V";', '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";', '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit(1, "pf");',
        f"    nom_process : 1;", f"    nom_temperature : {corner.temp:g};",
        f"    nom_voltage : {corner.vdd:g};",
        f"    /* thresholds: delay at {pct(DELAY_THRESHOLD)} %, slew {pct(SLEW_LOW)}-{pct(SLEW_HIGH)} % */",
        f"    input_threshold_pct_rise : {pct(DELAY_THRESHOLD)};",
        f"    input_threshold_pct_fall : {pct(DELAY_THRESHOLD)};",
        f"    output_threshold_pct_rise : {pct(DELAY_THRESHOLD)};",
        f"    output_threshold_pct_fall : {pct(DELAY_THRESHOLD)};",
        f"    slew_lower_threshold_pct_rise : {pct(SLEW_LOW)};",
        f"    slew_lower_threshold_pct_fall : {pct(SLEW_LOW)};",
        f"    slew_upper_threshold_pct_rise : {pct(SLEW_HIGH)};",
        f"    slew_upper_threshold_pct_fall : {pct(SLEW_HIGH)};",
        "    slew_derate_from_library : 1;",
        "    default_max_transition : 1.5;",
        f"    default_operating_conditions : \"{corner.liberty_name}\";",
        f"    operating_conditions (\"{corner.liberty_name}\") {{",
        f"        process : 1;", f"        temperature : {corner.temp:g};",
        f"        voltage : {corner.vdd:g};", "    }",
        f"    voltage_map (VPWR, {corner.vdd:g});", f"    voltage_map (VPB, {corner.vdd:g});",
        "    voltage_map (VGND, 0);", "    voltage_map (VNB, 0);",
    ]
    if data_any is None:
        return out
    n = len(data_any.slews)
    return out + [
        f"    lu_table_template (\"delay_{n}x{n}\") {{",
        "        variable_1 : input_net_transition;",
        "        variable_2 : total_output_net_capacitance;",
        f"        index_1(\"{', '.join(str(k + 1) for k in range(n))}\");",
        f"        index_2(\"{', '.join(str(k + 1) for k in range(n))}\");", "    }",
        f"    lu_table_template (\"constraint_{n}\") {{",
        "        variable_1 : constrained_pin_transition;",
        f"        index_1(\"{', '.join(str(k + 1) for k in range(n))}\");", "    }",
        f"    power_lut_template (\"energy_{n}x{n}\") {{",
        "        variable_1 : input_transition_time;",
        "        variable_2 : total_output_net_capacitance;",
        f"        index_1(\"{', '.join(str(k + 1) for k in range(n))}\");",
        f"        index_2(\"{', '.join(str(k + 1) for k in range(n))}\");", "    }",
    ]


def _pg_pins(spec):
    kinds = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    out = []
    for p in spec.power_pins:
        out += [f"        pg_pin (\"{p}\") {{", f"            pg_type : \"{kinds[p]}\";",
                f"            voltage_name : \"{p}\";", "        }"]
    return out


def row_cell(spec, data, area):
    """A row cell (tap, tie, fill, decap): area, leakage (data.leakage, nW) and power pins; a tie's
    outputs have their constant as function and no timing arcs. The kit's Liberty marks none of
    its tap, fill or decap cells with an attribute (it has no tap or fill cells at all), so
    neither does this one."""
    if spec.role == "logic":
        raise ValueError(f"{spec.full_name}: a logic cell has timing arcs (use cell())")
    out = [f"    cell (\"{spec.full_name}\") {{", f"        area : {area:.4f};",
           f"        cell_leakage_power : {_fmt(data.leakage)};"]
    out += _pg_pins(spec)
    for o, expr in spec.outputs.items():
        out += [f"        pin (\"{o}\") {{", "            direction : output;",
                f"            function : \"{expr}\";", '            related_power_pin : "VPWR";',
                '            related_ground_pin : "VGND";', "        }"]
    out.append("    }")
    return out


def cell(spec, data, area):
    n = len(data.slews)
    templ, etempl = f"delay_{n}x{n}", f"energy_{n}x{n}"
    leak = data.leakage
    mean_leak = sum(leak.values()) / len(leak)
    out = [f"    cell (\"{spec.full_name}\") {{", f"        area : {area:.4f};",
           f"        cell_leakage_power : {_fmt(mean_leak)};"]
    out += _pg_pins(spec)
    for bits, value in sorted(leak.items()):
        when = " & ".join(p if b else f"!{p}" for p, b in zip(spec.inputs, bits))
        out += ["        leakage_power () {", f"            value : {_fmt(value)};",
                f"            when : \"{when}\";", '            related_pg_pin : "VPWR";', "        }"]
    for pin in spec.inputs:
        c = data.pin_cap[pin]
        out += [f"        pin (\"{pin}\") {{", "            direction : input;",
                f"            capacitance : {_fmt(c)};", f"            rise_capacitance : {_fmt(c)};",
                f"            fall_capacitance : {_fmt(c)};",
                '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
                "        }"]
    for o, expr in spec.outputs.items():
        out += [f"        pin (\"{o}\") {{", "            direction : output;",
                f"            function : \"{expr}\";", '            related_power_pin : "VPWR";',
                '            related_ground_pin : "VGND";', "            max_transition : 1.5;"]
        for pin in spec.inputs:
            keys = [a.key for a in data.arcs if a.pin == pin and a.out == o]
            if not keys:
                continue
            sense = timing_sense(data.arcs, pin, o)
            out += ["            timing () {", f"                related_pin : \"{pin}\";",
                    f"                timing_sense : {sense};", "                timing_type : combinational;"]
            for kind, field in (("cell_rise", "d_rise"), ("rise_transition", "t_rise"),
                                ("cell_fall", "d_fall"), ("fall_transition", "t_fall")):
                out += _table(kind, templ, data.slews, data.loads, _grid(data, keys, field), 16)
            out.append("            }")
            out += ["            internal_power () {", f"                related_pin : \"{pin}\";",
                    '                related_pg_pin : "VPWR";']
            out += _table("rise_power", etempl, data.slews, data.loads, _grid(data, keys, "e_rise"), 16)
            out += _table("fall_power", etempl, data.slews, data.loads, _grid(data, keys, "e_fall"), 16)
            out.append("            }")
        out.append("        }")
    out.append("    }")
    return out


def _setup_timing(clock, n, slews, kinds):
    """A setup_rising constraint group: kinds = [(rise_constraint|fall_constraint, values)]."""
    out = ["            timing () {", f"                related_pin : \"{clock}\";",
           "                timing_type : setup_rising;"]
    for kind, values in kinds:
        out += [f"                {kind} (\"constraint_{n}\") {{",
                f"                    index_1(\"{', '.join(_fmt(s) for s in slews)}\");",
                f"                    values(\"{', '.join(_fmt(v) for v in values)}\");",
                "                }"]
    return out + ["            }"]


def _domino_output(spec, data, o, templ, etempl):
    """Output pin `o`: rising_edge (evaluate) and falling_edge (precharge) arcs from CLK, a
    positive-unate rise arc from every late input it depends on, CLK internal power."""
    T = data.tables[o]
    pin = data.arcs[o][0] if data.arcs else spec.inputs[0]
    out = [f"        pin (\"{o}\") {{", "            direction : output;",
           '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";',
           "            max_transition : 1.5;",
           "            timing () {", f"                related_pin : \"{spec.clock}\";",
           "                timing_type : rising_edge;"]
    out += _table("cell_rise", templ, data.slews, data.loads, T["clk_rise"], 16)
    out += _table("rise_transition", templ, data.slews, data.loads, T["clk_rise_tr"], 16)
    out += ["            }", "            timing () {", f"                related_pin : \"{spec.clock}\";",
            "                timing_type : falling_edge;"]
    out += _table("cell_fall", templ, data.slews, data.loads, T["clk_fall"], 16)
    out += _table("fall_transition", templ, data.slews, data.loads, T["clk_fall_tr"], 16)
    out.append("            }")
    for i in (spec.late if pin else []):
        if not depends_on(spec, o, i):
            continue
        out += ["            timing () {", f"                related_pin : \"{i}\";",
                "                timing_sense : positive_unate;", "                timing_type : combinational;"]
        out += _table("cell_rise", templ, data.slews, data.loads, T["in_rise"], 16)
        out += _table("rise_transition", templ, data.slews, data.loads, T["in_rise_tr"], 16)
        out.append("            }")
    out += ["            internal_power () {", f"                related_pin : \"{spec.clock}\";",
            '                related_pg_pin : "VPWR";']
    out += _table("rise_power", etempl, data.slews, data.loads, T["clk_rise_energy"], 16)
    out += _table("fall_power", etempl, data.slews, data.loads, T["clk_fall_energy"], 16)
    out += ["            }", "        }"]
    return out


def depends_on(spec, out, pin):
    """Does output `out` change with input `pin` for some values of the others?"""
    from ..characterize.logic import evaluate_outputs
    others = [i for i in spec.inputs if i != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        if evaluate_outputs(spec.outputs, {**side, pin: 0})[out] != \
                evaluate_outputs(spec.outputs, {**side, pin: 1})[out]:
            return True
    return False


def domino_cell(spec, data, area):
    """A domino cell: CLK is a clock; every output has a rising_edge arc (evaluate) and a
    falling_edge arc (precharge) from CLK and a positive-unate rise arc from every late input
    (evaluate, CLK high; late inputs share the measured input's tables, they are drawn alike);
    each late input has a setup_rising fall constraint: once high it must fall that long before
    CLK rises. Inputs that must be stable before CLK rises (`stable`, named in a comment) have a
    setup_rising rise and fall constraint and no arc to an output."""
    n = len(data.slews)
    templ, etempl = f"delay_{n}x{n}", f"energy_{n}x{n}"
    out = [f"    cell (\"{spec.full_name}\") {{", f"        area : {area:.4f};",
           f"        cell_leakage_power : {_fmt(data.leakage)};"]
    if spec.stable:
        out.append(f"        /* stable before CLK rises: {' '.join(spec.stable)} */")
    out += _pg_pins(spec)
    pins = [spec.clock] + spec.inputs
    for pin in pins:
        c = data.pin_cap[pin]
        out += [f"        pin (\"{pin}\") {{", "            direction : input;",
                f"            capacitance : {_fmt(c)};",
                '            related_power_pin : "VPWR";', '            related_ground_pin : "VGND";']
        if pin == spec.clock:
            out.append("            clock : true;")
        elif pin in spec.stable:
            st = data.stable_setup[pin]
            out += _setup_timing(spec.clock, n, data.slews,
                                 [("rise_constraint", st["rise"]), ("fall_constraint", st["fall"])])
        else:
            out += _setup_timing(spec.clock, n, data.slews, [("fall_constraint", data.setup)])
        out.append("        }")
    for o in spec.outputs:
        out += _domino_output(spec, data, o, templ, etempl)
    out.append("    }")
    return out


def write_liberty(library, corner, specs, datas, areas, path):
    """One Liberty file for `specs` at `corner` (datas and areas by short name); returns the text."""
    timed = next((datas[s.name] for s in specs if getattr(datas[s.name], "slews", None)), None)
    lines = header(library, corner, timed)
    for spec in specs:
        if spec.role != "logic":
            lines += row_cell(spec, datas[spec.name], areas[spec.name])
        elif spec.clock:
            lines += domino_cell(spec, datas[spec.name], areas[spec.name])
        else:
            lines += cell(spec, datas[spec.name], areas[spec.name])
    lines.append("}")
    text = "\n".join(lines) + "\n"
    Path(path).write_text(text)
    return text
