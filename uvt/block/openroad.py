"""A direct OpenROAD flow (simpler than ORFS): read the kit tech LEF, the kit cell LEF and ours,
both Liberty files, floorplan on unithd, tap cells, power grid, global and detailed placement,
fillers, global route, detailed route (TritonRoute), DEF, and OpenSTA's report with our Liberty.

Only the platform's track and RC tables are read from ORFS (sky130hd); the rest is written here
from block.yaml. Results are read from the log file (markers printed by the script) after a
zero exit status: a missing marker line, a number that does not read, or a timing report
without its paths' slack is a BlockError naming the log.
"""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..verify import HUNG_TOOL_S, ToolError, opensta
from . import BlockError, KIT_TECH_LEF, KIT_LEF, KIT_LIB, PLATFORM

MARK = "UVT_BLOCK"
PLATFORM_TCL = ("make_tracks.tcl", "setRC.tcl")


@dataclass
class RouteResult:
    def_path: Path
    worst_slack: float
    clock_arc: str          # the domino CLK->OUT line of the timing report ('' if none)
    route_drc: int          # TritonRoute violations after the last iteration
    instances: int
    core_area: float        # um^2
    utilization: float
    seconds: float
    log: Path


def write_sdc(cfg, net, path):
    clk = cfg["clock"]
    delay = clk["period_ns"] * clk["io_delay_fraction"]
    data_in = [p for p in net.inputs if p != net.clock]
    lines = [f"create_clock -name {clk['net']} -period {clk['period_ns']} [get_ports {net.clock}]",
             f"set_input_delay {delay} -clock {clk['net']} [get_ports {{{' '.join(data_in)}}}]",
             f"set_output_delay {delay} -clock {clk['net']} [get_ports {{{' '.join(net.outputs)}}}]"]
    path.write_text("\n".join(lines) + "\n")
    return path


def _pdn_tcl(cfg):
    pw, pdn = cfg["power"], cfg["pdn"]
    fp, st = pdn["followpins"], pdn["stripes"]
    return f"""
add_global_connection -net {pw['power']} -inst_pattern {{.*}} -pin_pattern {{^{pw['power']}$}} -power
add_global_connection -net {pw['power']} -inst_pattern {{.*}} -pin_pattern {{^{pw['nwell']}$}}
add_global_connection -net {pw['ground']} -inst_pattern {{.*}} -pin_pattern {{^{pw['ground']}$}} -ground
add_global_connection -net {pw['ground']} -inst_pattern {{.*}} -pin_pattern {{^{pw['pwell']}$}}
global_connect
set_voltage_domain -name CORE -power {pw['power']} -ground {pw['ground']}
define_pdn_grid -name grid -voltage_domains CORE -pins {pdn['pin_layer']}
add_pdn_stripe -grid grid -layer {fp['layer']} -width {fp['width']} -followpins
add_pdn_stripe -grid grid -layer {st['layer']} -width {st['width']} -pitch {st['pitch']} -offset {st['offset']}
add_pdn_connect -grid grid -layers {{{fp['layer']} {st['layer']}}}
{_keep_pdn_off_cell_metal_tcl()}
"""


def _keep_pdn_off_cell_metal_tcl():
    """Tcl around pdngen: no power via stack lands on a fixed cell that draws metal on the layer
    above the rails (PENC8's met2 lies 0.07 um from the rail-wide met2 pad of a met1-to-met4
    stack; m2.2 is 0.14). pdngen looks at routing obstructions, not at cell OBS: an obstruction
    on that layer over each such cell during pdngen, removed after it (the rails reach the
    stripes through the stacks beside the cell)."""
    return f"""
set uvt_obs {{}}
foreach inst $uvt_fixed {{
  if {{![uvt_draws [$inst getMaster] $uvt_above]}} continue
  set b [$inst getBBox]
  lappend uvt_obs [odb::dbObstruction_create $uvt_block $uvt_above [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
  puts "{MARK}_PDN_KEEPOUT [$inst getName] [$uvt_above getName]"
}}
pdngen
foreach o $uvt_obs {{ odb::dbObstruction_destroy $o }}
"""


def _fixed_cells_tcl(cfg):
    """Tcl that places first, FIXED, the cells the later steps must plan around.

    - Cells wider than the gap between two kit taps of a row: tapcell puts a kit tap every
      2 x distance in each row (checkerboard), so a cell wider than that gap less one tap
      (27.5 um at 14 um) has no legal site between taps (detailed placement failed, DPL-0036).
      Such cells carry their own tap columns (library `tap` slots). tapcell, run after them,
      leaves their sites free (measured with PENC8: no kit tap on it; Magic's latch-up rules
      on the routed block check the rows around it).
    - Cells that draw metal on the layer above the rails (met2): the power grid keeps its via
      stacks off them, which it can only do for a placed cell (pdngen runs before placement).
    They go in the middle rows (every second row), centred. Defines `uvt_fixed`."""
    return f"""
set uvt_block [ord::get_db_block]
set uvt_dbu [$uvt_block getDbUnitsPerMicron]
set uvt_above [[[[ord::get_db_tech] findLayer {cfg['pdn']['followpins']['layer']}] getUpperLayer] getUpperLayer]
set uvt_tap [[ord::get_db] findMaster {cfg['kit']['tap']}]
set uvt_gap [expr {{2 * {cfg['tapcell_distance_um']} * $uvt_dbu - [$uvt_tap getWidth]}}]
proc uvt_draws {{master layer}} {{
  set boxes [$master getObstructions]
  foreach mterm [$master getMTerms] {{
    foreach mpin [$mterm getMPins] {{ lappend boxes {{*}}[$mpin getGeometry] }}
  }}
  foreach box $boxes {{
    if {{[$box getTechLayer] eq $layer}} {{ return 1 }}
  }}
  return 0
}}
set uvt_fixed {{}}
foreach inst [$uvt_block getInsts] {{
  set m [$inst getMaster]
  if {{[$m getWidth] > $uvt_gap || [uvt_draws $m $uvt_above]}} {{ lappend uvt_fixed $inst }}
}}
set uvt_rows [$uvt_block getRows]
set uvt_k [expr {{[llength $uvt_rows] / 2}}]
foreach inst $uvt_fixed {{
  if {{$uvt_k >= [llength $uvt_rows]}} {{ error "no row left to place [$inst getName] first" }}
  set row [lindex $uvt_rows $uvt_k]
  set bb [$row getBBox]
  set sw [[$row getSite] getWidth]
  set w [[$inst getMaster] getWidth]
  set x [expr {{[$bb xMin] + (([$bb xMax] - [$bb xMin] - $w) / 2 / $sw) * $sw}}]
  place_inst -name [$inst getName] -location [list [expr {{double($x) / $uvt_dbu}}] \\
      [expr {{double([$bb yMin]) / $uvt_dbu}}]] -orientation [$row getOrient] -status FIRM
  puts "{MARK}_FIXED [$inst getName] [[$inst getMaster] getName] [$row getName]"
  incr uvt_k 2
}}
"""


def _sta_tcl(domino_outs):
    through = "\n".join(
        f"puts \"{MARK}_DOMINO {p}\"\nreport_checks -path_delay max -through [get_pins {p}] "
        f"-fields {{input_pins slew cap}} -digits 3" for p in domino_outs)
    return f"""
estimate_parasitics -global_routing
puts "{MARK}_WORST"
report_checks -path_delay max -fields {{input_pins slew cap}} -digits 3
puts "{MARK}_WNS [sta::worst_slack_cmd max]"
{through}
puts "{MARK}_END_STA"
"""


def write_script(cfg, views, verilog, sdc, work, domino_outs, threads):
    fp, rt, io = cfg["floorplan"], cfg["route"], cfg["io"]
    kit = cfg["kit"]
    tcl = f"""
read_lef {KIT_TECH_LEF}
read_lef {KIT_LEF}
read_lef {views.lef}
read_liberty {KIT_LIB}
read_liberty {views.lib}
read_verilog {verilog}
link_design {cfg['design']}
read_sdc {sdc}
source {work / 'setRC.tcl'}
initialize_floorplan -utilization {fp['utilization'] * 100} -aspect_ratio {fp['aspect_ratio']} \\
    -core_space {fp['core_margin_um']} -site {fp['site']}
source {work / 'make_tracks.tcl'}
set_routing_layers -signal {rt['min_layer']}-{rt['max_layer']}
set_pin_length -hor_length {io['pin_length_um']} -ver_length {io['pin_length_um']}
place_pins -hor_layers {io['hor_layer']} -ver_layers {io['ver_layer']}
{_fixed_cells_tcl(cfg)}
tapcell -distance {cfg['tapcell_distance_um']} -tapcell_master {kit['tap']}
{_pdn_tcl(cfg)}
global_placement -density {cfg['place']['density']}
detailed_placement
check_placement -verbose
filler_placement {{{' '.join(kit['fill'])}}}
check_placement -verbose
write_def {work / 'placed.def'}
global_route -guide_file {work / 'route.guide'} -verbose
{_sta_tcl(domino_outs)}
set_thread_count {threads}
detailed_route -output_drc {work / 'route_drc.rpt'} -verbose 1
puts "{MARK}_ROUTE_DRC [detailed_route_num_drvs]"
write_def {work / (cfg['design'] + '.def')}
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set area 0.0
set std 0.0
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  set a [expr {{double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}}]
  if {{![string match {{*fill*}} [$m getName]]}} {{ set std [expr {{$std + $a}}] }}
}}
set carea [expr {{double([$core dx]) * [$core dy] / $dbu / $dbu}}]
puts "{MARK}_AREA $carea $std [llength [$block getInsts]]"
"""
    path = work / "flow.tcl"
    path.write_text(tcl)
    return path


def _copy_platform(work):
    for name in PLATFORM_TCL:
        src = PLATFORM / name
        if not src.exists():
            raise BlockError(f"openroad: platform file {src} not found (FLOW_HOME)")
        (work / name).write_text(src.read_text())


def _line(log_text, log, name):
    """The values of the marker line `UVT_BLOCK_<name>` (printed by the script); BlockError
    naming the log when the line is missing."""
    m = re.search(rf"^{MARK}_{name}\b(.*)$", log_text, re.M)
    if not m:
        raise BlockError(f"openroad: no {MARK}_{name} line in {log} (the run stopped before it)")
    return m.group(1).split()


def _number(value, kind, what, log):
    try:
        return kind(value)
    except ValueError:
        raise BlockError(f"openroad: {what} '{value}' is not a number in {log}") from None


def _values(log_text, log, name, kinds):
    """The numbers of one marker line, one per kind (float, int); BlockError naming the log
    when the line is missing, has another count of values, or one does not read."""
    words = _line(log_text, log, name)
    if len(words) != len(kinds):
        raise BlockError(f"openroad: {MARK}_{name} line has {len(words)} values, not "
                         f"{len(kinds)}, in {log}")
    return [_number(w, kind, f"{MARK}_{name} value", log) for w, kind in zip(words, kinds)]


def _parse(log_text, log):
    """(worst slack s, clock arc, route DRC count, instances, core area, utilization) from the
    markers of the log; BlockError naming the log for a missing or garbled one."""
    (wns,) = _values(log_text, log, "WNS", (float,))
    (drc,) = _values(log_text, log, "ROUTE_DRC", (int,))
    core, std, n = _values(log_text, log, "AREA", (float, float, int))
    start, end = f"{MARK}_WORST", f"{MARK}_END_STA"
    if start not in log_text or end not in log_text.split(start, 1)[1]:
        raise BlockError(f"openroad: no timing report between {start} and {end} in {log}")
    sta = log_text.split(start, 1)[1].split(end, 1)[0]
    for k, report in enumerate(re.split(rf"^{MARK}_(?:WNS|DOMINO)\b.*$", sta, flags=re.M)):
        if k != 1:      # the worst path, then one report per domino output (not the WNS line)
            _timing_paths(report, log)
    if core <= 0:
        raise BlockError(f"openroad: core area {core} is not positive in {log}")
    return wns, clock_arc(sta), drc, n, core, std / core


def _timing_paths(report, log):
    """OpenSTA's path reports of one report_checks in the log (uvt.verify.opensta.paths):
    BlockError when it has none or one stops before its slack."""
    try:
        return opensta.paths(report, log)
    except ToolError as e:
        raise BlockError(f"openroad: timing report: {e}") from None


def read_log(log):
    """_parse of an OpenROAD log file; BlockError naming it when it is missing."""
    log = Path(log)
    if not log.exists():
        raise BlockError(f"openroad: log {log} not found")
    return _parse(log.read_text(), log)


def clock_arc(report):
    """The first line of an OpenSTA path report where a domino OUT follows its own CLK pin
    (the CLK->OUT arc is used), or ''."""
    lines = report.splitlines()
    for k, line in enumerate(lines):
        m = re.search(r"(\S+)/CLK \((uvt272__\S+)\)", line)
        if not m:
            continue
        for nxt in lines[k + 1:k + 3]:
            if f"{m.group(1)}/OUT ({m.group(2)})" in nxt:
                return f"{m.group(1)}/CLK -> {m.group(1)}/OUT ({m.group(2)})"
    return ""


def run(cfg, views, verilog, net, specs, work, threads):
    """Run the flow in work/; returns a RouteResult."""
    import time
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    _copy_platform(work)
    sdc = write_sdc(cfg, net, work / f"{cfg['design']}.sdc")
    domino_outs = [f"{i.name}/{pin}" for i in net.instances for s in specs
                   if s.full_name == i.cell and s.clock for pin in s.outputs]
    script = write_script(cfg, views, verilog, sdc, work, domino_outs, threads)
    log = work / "openroad.log"
    start = time.monotonic()
    proc = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                          cwd=work, capture_output=True, text=True, timeout=HUNG_TOOL_S)
    seconds = time.monotonic() - start
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-15:])
        raise BlockError(f"openroad failed (exit {proc.returncode}), see {log}:\n{tail}")
    wns, arc, drc, n, core, util = read_log(log)
    return RouteResult(work / f"{cfg['design']}.def", wns, arc, drc, n, core, util, seconds, log)
