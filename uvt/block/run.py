"""The block job: netlist, OpenROAD, merge, sign-off, picture, report.

    python3 -m uvt.block [--build DIR] [--gds-dir DIR] [--lib FILE] [--threads N] [--report FILE]
"""
import argparse
import re
import sys
import time
from pathlib import Path

from . import (BUILD, COMMITTED_LIB, KIT_SPICE, ROOT, BlockError, load_config, prepare_views,
               require_flow_home)
from . import check, image, merge, openroad, pin_check, report
from .netlist import build_netlist, write_spice, write_verilog
from ..cells import load_library
from .. import runinfo
from ..verify import exit_without_kit

REPORT = ROOT / "reports" / "block.md"


def physical_cells(def_path, cfg):
    """(instance, cell) of the taps and fillers the flow placed (power-only kit cells)."""
    kinds = [cfg["kit"]["tap"]] + list(cfg["kit"]["fill"])
    text = Path(def_path).read_text()
    comps = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", text.split("COMPONENTS")[1], re.M)
    return [(i.replace("\\", ""), c) for i, c in comps if c in kinds]


def run_block(build=BUILD, gds_dir=None, lib=COMMITTED_LIB, threads=3, report_path=REPORT,
              only=None, run=None):
    """Run the whole block job in build/; returns the summary dict (also written as report,
    under the run line `run`: uvt.runinfo's, by default naming this call)."""
    run = run or runinfo.run_line(f"uvt.block.run.run_block(threads={threads})", threads,
                                  "threads")
    start = time.monotonic()
    cfg, specs = load_config(), load_library()
    if only:        # diagnosis only: the block job itself always uses every cell
        specs = [s for s in specs if s.name in only]
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    summary = {"library_cells": [s.name for s in specs], "period_ns": cfg["clock"]["period_ns"]}
    try:
        require_flow_home()
        views = prepare_views(specs, build / "views", gds_dir, lib)
        summary["untimed"] = views.untimed
        summary["pin_problems"] = [str(p) for p in pin_check.check_lef(views.lef)]
        net = build_netlist(specs, cfg)
        verilog = write_verilog(net, build / f"{cfg['design']}.v")
        routed = openroad.run(cfg, views, verilog, net, specs, build / "route", threads)
        summary.update(worst_slack=routed.worst_slack * 1e9, clock_arc=routed.clock_arc,
                       route_drc=routed.route_drc, instances=routed.instances,
                       core_area=routed.core_area, utilization=routed.utilization,
                       openroad_seconds=routed.seconds)
        gds = merge.merge(routed.def_path, cfg["design"], views.lef,
                          sorted(views.gds_dir.glob("*.gds")), build / f"{cfg['design']}.gds")
        summary["gds"] = str(gds)
        spice = write_spice(net, specs, KIT_SPICE, cfg, build / f"{cfg['design']}.spice",
                            physical_cells(routed.def_path, cfg))
        summary["spice"] = str(spice)
        image.save_png(gds, build / f"{cfg['design']}.png", cfg["image"]["width_px"],
                       cfg["image"]["height_px"])
        sign = check.signoff(gds, cfg["design"], spice, build / "signoff", threads)
        summary.update(magic_drc=sign.magic_drc, klayout_drc=sign.klayout_drc,
                       klayout_rules=sign.klayout_rules, signoff=sign,
                       lvs="Circuits match uniquely" if sign.lvs_match
                       else "FAIL: " + ", ".join(sign.lvs_reasons))
    except BlockError as e:
        summary["error"] = str(e)
    summary["seconds"] = time.monotonic() - start
    report.write(report_path, summary, run)
    return summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", type=Path, default=BUILD)
    ap.add_argument("--gds-dir", type=Path, default=None)
    ap.add_argument("--lib", type=Path, default=COMMITTED_LIB)
    ap.add_argument("--threads", type=int, default=3)
    ap.add_argument("--report", type=Path, default=REPORT)
    ap.add_argument("--cells", default="", help="diagnosis only: a subset of cells (a,b)")
    args = ap.parse_args(argv)
    run = runinfo.run_line(runinfo.command("uvt.block", argv), args.threads, "threads")
    exit_without_kit()
    only = [c for c in args.cells.split(",") if c]
    s = run_block(args.build, args.gds_dir, args.lib, args.threads, args.report, only, run)
    print(Path(args.report).read_text())
    ok = "error" not in s and s.get("signoff") is not None and s["signoff"].passed and s.get("clock_arc")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
