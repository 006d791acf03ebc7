"""Robustness sweeps of the domino cells (issue 5): every sweep point of
uvt/characterize/robust.yaml is generated as a layout variant, signed off (both DRC decks, LVS),
extracted with parasitics and measured at every sweep corner (delay, unity noise gain at a short
and a quasi-DC pulse, energy, leakage, hold), one ngspice session per variant and corner, a
process per session. Writes reports/robust/<corner>.csv, the UNG-delay plots
reports/robust/ung_delay_<fanin>_<corner>.png and reports/robust.md.

    python3 -m uvt.robust [--jobs N] [--cells a,b] [--build DIR] [--reports DIR]
"""
import argparse
import csv
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, wait, FIRST_COMPLETED
from pathlib import Path

import yaml

from .cells import load_library, variant, CellError, domino
from .tech import load_corners, read_yaml, TechError
from .flow import build_cell, ROOT
from .verify import exit_without_kit
from .characterize import robust
from . import runinfo, views

CONFIG = Path(__file__).resolve().parent / "characterize" / "robust.yaml"
PARAM_TAGS = {"keeper_ratio": "k", "keeper2_ratio": "kk", "mirror_ratio": "m", "diode_fingers": "d"}
CSV_FIELDS = ["cell", "style", "fanin", "point", "nominal", "param", "value", "drawn_ratio", "sites",
              "signoff", "pulse_short_ns", "pulse_long_ns", "delay_ns", "ung_short_v",
              "ung_short_norm", "ung_long_v", "ung_long_norm", "energy_fj", "leakage_nw", "held",
              "status", "bisection_s"]


class SweepError(ValueError):
    """The sweep table is malformed: the message names the file and field."""


def load_config(path=CONFIG):
    path = Path(path)
    data = read_yaml(path, SweepError)
    for key in ("corners", "load", "long_pulse_ns", "styles", "sweeps", "check"):
        if key not in (data or {}):
            raise SweepError(f"{path}: missing field '{key}'")
    every = load_corners(every=True)
    for c in data["corners"]:
        if c not in every:
            raise SweepError(f"{path}: corners: unknown corner '{c}' (uvt/tech/corners.yaml has "
                             f"{', '.join(every)})")
    cells = {s.name: s for s in load_library()}
    for name, points in data["sweeps"].items():
        if name not in cells:
            raise SweepError(f"{path}: sweeps: no cell '{name}' in the library")
        if name not in data["styles"]:
            raise SweepError(f"{path}: styles: no style for '{name}'")
        for k, point in enumerate(points or []):
            if not isinstance(point, dict) or not point:
                raise SweepError(f"{path}: sweeps.{name}[{k}] must be a mapping of parameters")
            for p in point:
                if p not in PARAM_TAGS:
                    raise SweepError(f"{path}: sweeps.{name}[{k}]: unknown parameter '{p}'")
    return data


def point_name(cell, point):
    """Variant name from its parameters, e.g. dom_or8_k070, dfd_or8_m050d4."""
    tag = "".join(f"d{int(v)}" if p == "diode_fingers" else f"{PARAM_TAGS[p]}{round(v * 100):03d}"
                  for p, v in point.items())
    return f"{cell}_{tag}"


def swept_param(point):
    return next(p for p in point if p != "diode_fingers")


def sweep_specs(config, only=None):
    """[(spec, base cell, point, nominal)] for every sweep point; the point equal to the library
    cell's parameters is the library cell itself."""
    cells = {s.name: s for s in load_library()}
    out = []
    for name, points in config["sweeps"].items():
        if only and name not in only:
            continue
        base = cells[name]
        for point in points:
            nominal = all(abs(base.params.get(p, -1) - v) < 1e-6 for p, v in point.items())
            if nominal:
                spec = base
            else:
                try:
                    spec = variant(name, point_name(name, point), point)
                except CellError as e:
                    raise SweepError(f"{CONFIG}: sweeps.{name} {point}: {e}") from None
            out.append((spec, name, point, nominal))
    return out


def drawn_ratio(spec, param):
    """The ratio the drawn devices give (keeper L is rounded up; M from finger counts)."""
    devs = spec.schematic.devices
    w_eval = devs["XMN0"].w
    if param in ("keeper_ratio", "keeper2_ratio"):
        prefix = "XMPkeep" if param == "keeper_ratio" else "XMPk2"
        keepers = [d for n, d in devs.items() if n == prefix or n[:-1] == prefix]
        return sum(domino.keeper_ratio(d.l, d.w, w_eval) for d in keepers)
    diode = sum(d.w / d.l for n, d in devs.items() if n.startswith("XM1"))
    mirror = sum(d.w / d.l for n, d in devs.items() if n.startswith("XM2"))
    return mirror / diode


def fanin(spec):
    return len(spec.inputs)


def measure_job(spec, corner, netlist, inv_netlist, inv_cell, load, widths, workroot):
    """One variant at one corner (worker process)."""
    lines = robust.load_lines(inv_netlist, inv_cell, fanout=load["fanout"], wire_ff=load["wire_ff"])
    work = Path(workroot) / spec.name / corner.name
    try:
        r = robust.measure(spec, netlist, corner, work, lines, widths)
    except Exception as e:          # reported as failed, not fatal to the sweep
        return {"cell": spec.name, "corner": corner.name, "error": str(e)}
    return {"cell": spec.name, "corner": corner.name, "result": r}


def fo4_job(inv_netlist, inv_cell, corner, workroot):
    return corner.name, robust.fo4_delay(inv_netlist, inv_cell, corner,
                                         Path(workroot) / "fo4" / corner.name)


def csv_row(spec, base, point, nominal, style, built, corner, widths, res):
    param = swept_param(point)
    row = {"cell": base, "style": style, "fanin": fanin(spec), "point": spec.name,
           "nominal": int(nominal), "param": param, "value": point[param],
           "drawn_ratio": f"{drawn_ratio(spec, param):.3f}", "sites": built.get("sites", ""),
           "signoff": "clean" if built.get("passed") else "FAIL",
           "pulse_short_ns": f"{widths[0]:.4f}", "pulse_long_ns": f"{widths[1]:g}"}
    if res is None or "error" in res:
        row["status"] = "not signed off" if not built.get("passed") else \
            f"not measured: {(res or {}).get('error', 'no result')[:80]}"
        return row
    r = res["result"]
    vdd = r.vdd

    def ung(w):
        v = r.ung.get(w)
        return ("censored", "censored") if v is None else (f"{v:.4f}", f"{v / vdd:.4f}")
    row["ung_short_v"], row["ung_short_norm"] = ung(widths[0])
    row["ung_long_v"], row["ung_long_norm"] = ung(widths[1])
    row["delay_ns"] = f"{r.delay_ns:.4f}" if r.evaluates else "no evaluation"
    row["energy_fj"] = f"{r.energy_pj * 1e3:.2f}" if r.energy_pj is not None else ""
    row["leakage_nw"] = f"{r.leakage_nw:.4g}"
    row["held"] = "yes" if r.held else "no"
    row["status"] = "ok" if not r.failed else ("failed: does not evaluate" if not r.evaluates
                                               else "failed: node not held")
    row["bisection_s"] = f"{r.seconds_per_bisection:.2f}" if r.seconds_per_bisection else ""
    return row


def missing_points(tables):
    """Points of {corner: rows} with no measurement: not signed off or not measured. A point
    measured as failing (does not evaluate, node not held) is a result, not missing."""
    return [f"{r['point']}@{c}" for c, rows in tables.items() for r in rows
            if r.get("status", "").startswith("not ") or not r.get("status")]


def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    with tmp.open("w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=CSV_FIELDS)
        w.writeheader()
        for row in rows:
            w.writerow({k: row.get(k, "") for k in CSV_FIELDS})
    tmp.replace(path)


def read_csv(path):
    with Path(path).open() as f:
        return list(csv.DictReader(f))


def build_all(specs, inv_spec, base, workroot, jobs):
    """Generate, sign off and extract every variant (and INV_1 for the load): {name: result}."""
    built = {}
    todo = [inv_spec] + [s for s in {s.name: s for s, *_ in specs}.values()]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(build_cell, s, base, workroot): s.name for s in todo}
        pending = set(futs)
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for fut in done:
                r = fut.result()
                built[r["cell"]] = r
                bad = [k for k, (ok, _) in r.get("checks", {}).items() if not ok]
                state = r.get("error") or ("signed off" if r.get("passed") else f"FAIL {bad}")
                print(f"  built {r['cell']:<18} {r.get('sites', '-'):>3} sites  {state}  "
                      f"{r['seconds']:.0f} s", flush=True)
    return built


def report_only(config, corners, reports, rewritten_by=None):
    """Plots and robust.md from reports/robust/<corner>.csv and run.yaml (FO4, diagnosis, time,
    the sweep's run line). rewritten_by: the line naming a --report-only run, written under the
    sweep's."""
    from .characterize import robust_report
    out = reports / "robust"
    record = yaml.safe_load((out / "run.yaml").read_text())
    run = record.get("run") or "Run: the sweep's run is not recorded in run.yaml beside its tables."
    if rewritten_by:
        run += "\n" + rewritten_by
    tables = {c.name: read_csv(out / f"{c.name}.csv") for c in corners}
    diags = {tuple(k.split()): v for k, v in record["diagnosis"].items()}
    robust_report.plots(tables, out)
    robust_report.write(tables, config, corners, record["fo4_ns"], reports / "robust.md",
                        record["timing"], run, robust_report.diagnosis(diags))
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--cells", default="", help="comma-separated swept cells (default: all)")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--reports", default=str(ROOT / "reports"))
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the plots and robust.md from the committed CSV and run record")
    args = ap.parse_args(argv)
    cmd = runinfo.command("uvt.robust", argv)
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    exit_without_kit()
    try:
        config = load_config()
        only = set(args.cells.split(",")) if args.cells else None
        specs = sweep_specs(config, only)
    except (SweepError, TechError, CellError) as e:
        sys.exit(str(e))
    every = load_corners(every=True)
    corners = [every[c] for c in config["corners"]]
    if args.report_only:
        return report_only(config, corners, Path(args.reports),
                           runinfo.run_line(cmd, 1, "process", prefix="Text rewritten from "
                                            "these tables by"))
    run = runinfo.run_line(cmd, args.jobs)     # the sweep: the sources as read
    lib = {s.name: s for s in load_library()}
    inv_spec = lib[config["load"]["cell"]]
    start = time.monotonic()
    base = views.library_dirs(Path(args.build) / "robust", inv_spec.library)
    workroot = Path(args.build) / "robust" / "verify"
    print(f"robustness sweep: {len(specs)} points x {len(corners)} corners, {args.jobs} jobs",
          flush=True)
    built = build_all(specs, inv_spec, base, workroot, args.jobs)
    inv = built[inv_spec.name]
    if not inv.get("netlist"):
        sys.exit(f"{inv_spec.name} (the load) did not sign off: {inv.get('error') or inv['checks']}")
    results, fo4 = {}, {}
    t_measure = time.monotonic()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for name, value in pool.map(fo4_job, [inv["netlist"]] * len(corners),
                                    [inv_spec.full_name] * len(corners), corners,
                                    [workroot] * len(corners)):
            fo4[name] = value
            print(f"  FO4 delay at {name}: {value * 1e3:.1f} ps", flush=True)
        futs = []
        for spec, *_ in specs:
            b = built.get(spec.name, {})
            if not b.get("netlist"):
                continue
            for c in corners:
                widths = (round(fo4[c.name], 4), config["long_pulse_ns"])
                futs.append(pool.submit(measure_job, spec, c, b["netlist"], inv["netlist"],
                                        inv_spec.full_name, config["load"], widths, workroot))
        for fut in futs:
            res = fut.result()
            results[(res["cell"], res["corner"])] = res
            r = res.get("result")
            print(f"  measured {res['cell']:<18} {res['corner']:<5} " +
                  (f"delay {r.delay_ns if r.delay_ns else float('nan'):.3f} ns  UNG "
                   + " ".join('censored' if v is None else f'{v:.3f} V' for v in r.ung.values())
                   if r else f"ERROR {res['error'][:100]}"), flush=True)
        diag_futs = {(name, c.name): pool.submit(robust.diagnose_dfd, lib[name], c,
                                                  workroot / "diag" / name / c.name,
                                                  robust.load_lines(inv["netlist"], inv_spec.full_name,
                                                                    fanout=config["load"]["fanout"],
                                                                    wire_ff=config["load"]["wire_ff"]))
                     for name, style in config["styles"].items() if style == "diode-footed"
                     and (not only or name in only) for c in corners}
        diags = {k: f.result() for k, f in diag_futs.items()}
    measure_s = time.monotonic() - t_measure
    out = Path(args.reports) / "robust"
    tables = {}
    for c in corners:
        widths = (round(fo4[c.name], 4), config["long_pulse_ns"])
        rows = [csv_row(spec, b, point, nominal, config["styles"][b], built.get(spec.name, {}), c,
                        widths, results.get((spec.name, c.name)))
                for spec, b, point, nominal in specs]
        tables[c.name] = rows
        if not only:
            write_csv(rows, out / f"{c.name}.csv")
    wall = time.monotonic() - start
    if not only:
        record = {"fo4_ns": fo4, "diagnosis": {f"{k[0]} {k[1]}": v for k, v in diags.items()},
                  "timing": {"wall_s": round(wall), "measure_s": round(measure_s),
                             "jobs": args.jobs, "sessions": len(futs)}, "run": run}
        (out / "run.yaml").write_text(yaml.safe_dump(record, sort_keys=True))
        report_only(config, corners, Path(args.reports))
    failed = [r["point"] + "@" + c for c, rows in tables.items() for r in rows if r["status"] != "ok"]
    missing = missing_points(tables)
    print(f"\nwall {wall:.0f} s ({measure_s:.0f} s measuring) on {args.jobs} jobs; "
          f"{len(failed)} points failed or not signed off: {failed[:8]}")
    print(f"{len(missing)} points missing (not signed off or not measured)" +
          (f": {', '.join(missing)}" if missing else ""))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
