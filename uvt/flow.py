"""The main job: for both libraries (uvt272 on 2.72 um rows, uvt238 on 2.38 um dense rows, its
retargeted cells rebuilt first by uvt/retarget/library.py) generate every cell and sign it off
(DRC, LVS), extract it with parasitics, check it against its Verilog model (a tie: its loaded
level) and characterize it at every corner (a tap, fill or decap: leakage and capacitance), then
write the library views (GDS, SPICE, Verilog, LEF, Liberty) and the reports. Parallel: one
process per cell and step, then one per cell and corner (one ngspice session each).

    python3 -m uvt.flow [--jobs N] [--cells a,b] [--build DIR]
"""
import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, wait, FIRST_COMPLETED
from pathlib import Path

from dataclasses import dataclass

from .cells import load_library, load_aim, LIBRARY_FILES, DENSE_FILE
from .tech import tech_for, load_corners
from .layout.generator import generate
from .verify import PDK, exit_without_kit
from .verify.magic import extract_pex
from .verify.signoff import signoff
from .verify.rows import DenseRows
from .characterize import logic, nldm, domino_check, domino_nldm, rowcells
from .characterize.compare import (compare_rows, compare_domino_rows, write_comparison, width_rows,
                                   clock_rows, source_ratios)
from . import runinfo, views
from .views.lef import write_lef
from .views.liberty import write_liberty
from .retarget.library import retarget_all
from .retarget.report import write_report as write_retarget_report

ROOT = Path(__file__).resolve().parent.parent
KIT_LEF = PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
COMMITTED = ROOT / "library"          # small committed views: LEF and Liberty
DATAPATH = ("mcc4", "penc8", "ones8")   # domino cells with a width/area row against a kit equivalent


def kit_sizes(lef=KIT_LEF):
    """{macro: (width, height)} from the kit's LEF."""
    sizes, macro = {}, None
    for line in Path(lef).read_text().splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            macro = m.group(1)
        m = re.match(r"\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line)
        if m and macro:
            sizes[macro] = (float(m.group(1)), float(m.group(2)))
    return sizes


def generate_cell(spec, base):
    """Generate a cell and write its GDS (worker process)."""
    start = time.monotonic()
    tech = tech_for(spec)
    try:
        cell = generate(spec, tech)
    except Exception as e:  # a cell that cannot be drawn is reported, not fatal to the others
        return {"cell": spec.full_name, "error": f"generate: {e}", "seconds": time.monotonic() - start}
    gds = Path(base) / "gds" / f"{spec.full_name}.gds"
    cell.write_gds(gds)
    return {"cell": spec.full_name, "gds": gds, "width": cell.width, "sites": cell.sites,
            "area": cell.width * tech.template.height, "seconds": time.monotonic() - start}


def signoff_cell(spec, built, workroot, dense=None):
    """Sign off a generated cell (on dense rows when `dense` is a rows.DenseRows) and extract
    it with parasitics (worker process)."""
    start = time.monotonic()
    work = Path(workroot) / spec.library / spec.name
    result = signoff(built["gds"], spec, work, dense)
    netlist = extract_pex(built["gds"], spec.full_name, work / "pex") if result.passed else None
    return dict(built, checks=result.checks,
                drc="clean" if all(ok for k, (ok, _) in result.checks.items()
                                   if k.startswith("drc")) else "FAIL",
                lvs=result.status("lvs"), passed=result.passed, netlist=netlist,
                seconds=built["seconds"] + time.monotonic() - start)


def build_cell(spec, base, workroot):
    """Generate, sign off and extract one cell in one worker (the robustness sweeps' variants);
    the result's 'cell' is the short name."""
    built = generate_cell(spec, base)
    r = built if "error" in built else signoff_cell(spec, built, workroot)
    return dict(r, cell=spec.name)


@dataclass
class RowCheck:
    """The check of a row cell in the model column: a tie's loaded levels (rowcells.tie_problems),
    nothing to check for tap, fill and decap (their figures are in the report)."""
    corner: str
    problems: list
    what: str

    @property
    def passed(self):
        return not self.problems

    @property
    def mismatches(self):
        return self.problems


def characterize_cell(spec, corner, netlist, workroot):
    """Logic check against the model and NLDM tables at one corner, or a row cell's DC/AC
    figures (worker process)."""
    start = time.monotonic()
    work = Path(workroot) / spec.library / spec.name / corner.name
    if spec.role != "logic":
        try:
            data, error = rowcells.characterize(spec, netlist, corner, work), None
            problems = rowcells.tie_problems(spec, data)
        except Exception as e:
            data, error, problems = None, f"{type(e).__name__}: {e}", [str(e)]
        what = (f"{rowcells.TIE_LOAD_UA:g} uA within {rowcells.TIE_LIMIT_V * 1e3:g} mV"
                if spec.role == "tie" else "no logic")
        return {"cell": spec.full_name, "corner": corner.name, "logic": RowCheck(corner.name, problems, what),
                "data": data, "error": error, "seconds": time.monotonic() - start}
    checker, characterizer = (domino_check, domino_nldm) if spec.clock else (logic, nldm)
    check = checker.check(spec, netlist, corner, work)
    try:
        data, error = characterizer.characterize(spec, netlist, corner, work), None
    except Exception as e:   # the cell stays out of this corner's Liberty and the job fails
        data, error = None, f"{type(e).__name__}: {e}"
    return {"cell": spec.full_name, "corner": corner.name, "logic": check, "data": data,
            "error": error, "seconds": time.monotonic() - start}


def kit_equivalent(expr, sizes):
    """(width, height) of a kit equivalent: 'cell' or a sum like 'a*2+b' (cells side by side)."""
    width, height = 0.0, 0.0
    for term in expr.split("+"):
        name, _, count = term.strip().partition("*")
        w, h = sizes.get(name, (0.0, 0.0))
        width += w * (int(count) if count else 1)
        height = max(height, h)
    return width, height


def model_column(lr):
    if lr is None:
        return "not run"
    if isinstance(lr, RowCheck):
        return (lr.what + (" ok" if lr.passed else f" FAIL ({'; '.join(lr.problems)})")
                if lr.what != "no logic" else "-")
    return (f"{lr.vectors} vectors, {lr.samples} samples ok" if lr.passed
            else f"FAIL ({len(lr.mismatches)} of {lr.samples} samples)")


def cells_table(results, logic_results, specs, corners, kit):
    """The uvt272 table: size against the kit, sign-off and the model check per corner."""
    head = "| cell | sites | area | kit cell | kit sites | kit area | area ratio | DRC | LVS | " + \
        " | ".join(f"model {c}" for c in corners) + " |"
    lines = [head, "|" + "---|" * (9 + len(corners))]
    for spec in specs:
        r = results[spec.full_name]
        kw, kh = kit_equivalent(spec.kit, kit)
        ksites = round(kw / 0.46)
        models = [model_column(logic_results.get((spec.full_name, c))) for c in corners]
        if "error" in r:
            lines.append(f"| {spec.name} | - | - | {spec.kit} | {ksites} | {kw * kh:.3f} | - | "
                         "not built | not built | " + " | ".join(models) + " |")
            continue
        ratio = r["area"] / (kw * kh) if kw else float("nan")
        lines.append(f"| {spec.name} | {r['sites']} | {r['area']:.3f} | {spec.kit} | {ksites} | "
                     f"{kw * kh:.3f} | {ratio:.2f} | {r['drc']} | {r['lvs']} | "
                     + " | ".join(models) + " |")
    return lines


def dense_table(results, logic_results, specs, corners, kit, source):
    """The uvt238 table: width in sites, area against the kit's counterpart and against our
    2.72 um cell of the same name (source: {name: area}), sign-off, check per corner."""
    head = ("| cell | role | sites | area | kit cell | kit area | vs kit | uvt272 area | vs uvt272 | "
            "DRC | LVS | " + " | ".join(f"check {c}" for c in corners) + " |")
    lines = [head, "|" + "---|" * (11 + len(corners))]
    for spec in specs:
        r = results[spec.full_name]
        kw, kh = kit_equivalent(spec.kit, kit)
        models = [model_column(logic_results.get((spec.full_name, c))) for c in corners]
        src = source.get(spec.name)
        if "error" in r:
            lines.append(f"| {spec.name} | {spec.role} | - | - | {spec.kit} | {kw * kh:.3f} | - | "
                         f"{'-' if src is None else f'{src:.3f}'} | - | not built | not built | "
                         + " | ".join(models) + " |")
            continue
        vs_kit = f"{r['area'] / (kw * kh):.3f}" if kw else "-"
        vs_src = f"{r['area'] / src:.3f}" if src else "-"
        lines.append(f"| {spec.name} | {spec.role} | {r['sites']} | {r['area']:.3f} | {spec.kit} | "
                     f"{kw * kh:.3f} | {vs_kit} | {'-' if src is None else f'{src:.3f}'} | {vs_src} | "
                     f"{r['drc']} | {r['lvs']} | " + " | ".join(models) + " |")
    return lines


def row_cell_table(specs, results, datas, corners):
    """Tie levels with their load, decap capacitance per um of width, leakage: per corner."""
    lines = ["| cell | corner | leakage nW | output | unloaded V | loaded V | rail V | C fF | C fF/um |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        if spec.role == "logic":
            continue
        for c in corners:
            d = datas.get((spec.full_name, c))
            if d is None:
                lines.append(f"| {spec.name} | {c} | not measured | | | | | | |")
                continue
            cap = (f"{d.cap_ff:.2f} | {rowcells.decap_ff_per_um(d, results[spec.full_name]['width']):.2f}"
                   if d.cap_ff is not None else "- | -")
            if d.tie:
                for out, (loaded, rail) in d.tie.items():
                    lines.append(f"| {spec.name} | {c} | {d.leakage:.4g} | {out} | "
                                 f"{round(d.unloaded[out], 4) + 0.0:.4f} | {loaded:.4f} | {rail:g} | {cap} |")
            else:
                lines.append(f"| {spec.name} | {c} | {d.leakage:.4g} | - | - | - | - | {cap} |")
    return lines


def write_cells_report(libraries, results, logic_results, datas, corners, path, run):
    """reports/cells.md: the uvt272 table, then the uvt238 dense table and its row cells; `run`
    is the run line (uvt.runinfo) written under the title."""
    kit = kit_sizes()
    lines = ["# Cells: size, sign-off and logic", "", run, "",
             "Regenerated by the main command (`make library`). Width in 0.46 um sites; area in um2;",
             "DRC = Magic drc(full) and the kit KLayout deck (feol, beol, offgrid) on the tap row and",
             "the abutment array; LVS = netgen on the Magic extraction against the hand-written schematic;",
             "model = every input vector on the parasitic-extracted netlist matches the Verilog model",
             f"with full swing (1 >= {logic.HIGH_FRACTION:g} VDD, 0 <= {logic.LOW_FRACTION:g} VDD). "
             "A domino cell's vectors are clock cycles,",
             "each sampled in precharge and in evaluation, the last one held for 20 ns and sampled every",
             "nanosecond; samples counts the output levels read.", ""]
    source = {}
    for specs in libraries:
        library = specs[0].library
        if library == "uvt272":
            lines += ["## uvt272 (2.72 um rows, beside the kit)", ""]
            lines += cells_table(results, logic_results, specs, corners, kit)
            source = {s.name: results[s.full_name]["area"] for s in specs
                      if "area" in results[s.full_name]}
        else:
            lines += ["", f"## {library} (2.38 um dense rows)", "",
                      "Rows of our own tap, flipped alternately; DRC on our tap row and on a 3-row array",
                      "with every dense cell beside it; vs kit = area against the kit's counterpart",
                      "(its 2.72 um row cannot abut ours); vs uvt272 = against our 2.72 um cell. A tie's",
                      f"check: its output within {rowcells.TIE_LIMIT_V * 1e3:g} mV of its rail while "
                      f"sourcing or sinking {rowcells.TIE_LOAD_UA:g} uA.", ""]
            lines += dense_table(results, logic_results, specs, corners, kit, source)
            lines += ["", f"### {library} row cells: tie levels, decap capacitance, leakage", "",
                      rowcells.METHOD, ""]
            lines += row_cell_table(specs, results, datas, corners)
    Path(path).write_text("\n".join(lines) + "\n")


def write_library_views(specs, results, datas, corners, base, commit=True):
    """LEF and one Liberty per corner into the build library and (whole library) the committed
    copy."""
    library = specs[0].library
    tech = tech_for(specs[0])
    built = [s for s in specs if results[s.full_name].get("passed")]
    if not built:
        return {}
    lef = write_lef(built, base / "gds", tech, base / "lef" / f"{library}.lef")
    out = {"lef": lef}
    if commit:
        (COMMITTED / library / "lef").mkdir(parents=True, exist_ok=True)
        (COMMITTED / library / "lef" / f"{library}.lef").write_text(lef)
    areas = {s.name: results[s.full_name]["area"] for s in built}
    for name, corner in corners.items():
        have = [s for s in built if (s.full_name, name) in datas]
        if not have:
            continue
        fname = corner.liberty_file(library)
        text = write_liberty(library, corner, have, {s.name: datas[(s.full_name, name)] for s in have},
                             areas, base / "lib" / fname)
        if commit:
            (COMMITTED / library / "lib").mkdir(parents=True, exist_ok=True)
            (COMMITTED / library / "lib" / fname).write_text(text)
        out[name] = base / "lib" / fname
    return out


def select(libraries, wanted):
    """The cells named in `wanted` (short or full names; a short name in every library)."""
    if not wanted:
        return libraries
    known = {n for specs in libraries for s in specs for n in (s.name, s.full_name)}
    unknown = wanted - known
    if unknown:
        sys.exit(f"cells/library*.yaml: no cell(s) {', '.join(sorted(unknown))}")
    picked = [[s for s in specs if s.name in wanted or s.full_name in wanted] for specs in libraries]
    return [specs for specs in picked if specs]


def dense_context(specs, results):
    """rows.DenseRows of a dense library from its generated cells (None if its tap failed)."""
    tap = next((s for s in specs if s.role == "tap" and "gds" in results.get(s.full_name, {})), None)
    if tap is None:
        return None
    t = tech_for(tap).template
    return DenseRows((results[tap.full_name]["gds"], tap.full_name),
                     [(results[s.full_name]["gds"], s.full_name) for s in specs
                      if "gds" in results.get(s.full_name, {})], t.height, t.num("tap.interval"))


def is_dense(spec):
    return spec.library != "uvt272"


def run_cells(libraries, corners, base, workroot, jobs):
    """Generate, sign off, extract and characterize every cell of every library in one pool,
    one progress line per step. A dense cell is signed off once every cell of its library is
    generated (its array holds them all). Returns results, logic_results, datas (keys: full
    names; logic_results and datas by (full name, corner))."""
    specs = {s.full_name: s for lib in libraries for s in lib}
    by_lib = {lib[0].library: lib for lib in libraries}
    results, logic_results, datas = {}, {}, {}
    waiting = {lib: [] for lib in by_lib}          # generated dense cells awaiting their rows
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(generate_cell, s, base[s.library]) for s in specs.values()}

        def start_signoff(lib):
            dense = dense_context(by_lib[lib], results)
            for r in waiting[lib]:
                if dense is None:
                    results[r["cell"]] = dict(r, error="no tap cell to build dense rows with")
                    print(f"  {r['cell']:<22} FAIL no tap cell", flush=True)
                else:
                    pending.add(pool.submit(signoff_cell, specs[r["cell"]], r, workroot, dense))

        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for fut in done:
                r = fut.result()
                spec = specs[r["cell"]]
                if "corner" in r:
                    key = (r["cell"], r["corner"])
                    logic_results[key] = r["logic"]
                    if r["data"]:
                        datas[key] = r["data"]
                    lr = r["logic"]
                    status = "ok" if lr.passed else f"FAIL {lr.mismatches[:2]}"
                    d = r["data"]
                    points = (len(d.points) if hasattr(d, "points") else
                              len(d.slews) * len(d.loads) if hasattr(d, "slews") else 1) if d else 0
                    what = "figures measured" if spec.role != "logic" else f"characterized {points} points"
                    liberty = what if d else f"Liberty NOT characterized ({r['error']})"
                    print(f"  {r['cell']:<22} {r['corner']:<3} check {status}, {liberty} in "
                          f"{r['seconds']:.1f} s", flush=True)
                    continue
                if "checks" not in r and "error" not in r:       # generated
                    results[r["cell"]] = r
                    if is_dense(spec):
                        waiting[spec.library].append(r)
                        lib = by_lib[spec.library]
                        if all(s.full_name in results for s in lib):
                            start_signoff(spec.library)
                    else:
                        pending.add(pool.submit(signoff_cell, spec, r, workroot))
                    continue
                results[r["cell"]] = r
                if "error" in r:
                    print(f"  {r['cell']:<22} FAIL {r['error']}", flush=True)
                    lib = by_lib[spec.library]
                    if is_dense(spec) and all(s.full_name in results for s in lib) and \
                            waiting[spec.library]:
                        start_signoff(spec.library)
                    continue
                bad = [k for k, (ok, _) in r["checks"].items() if not ok]
                print(f"  {r['cell']:<22} {r['sites']:>2} sites  DRC {r['drc']:<5} LVS {r['lvs']:<5} "
                      f"{r['seconds']:5.1f} s" + (f"  failed: {bad}" if bad else ""), flush=True)
                if r["netlist"]:
                    for c in corners.values():
                        pending.add(pool.submit(characterize_cell, spec, c, r["netlist"], workroot))
    return results, logic_results, datas


def main(argv=None):
    return build(argv)[0]


def build(argv=None):
    """The main job on a command line: (exit status, {full name: result}) (`make retarget`
    reads each rebuilt cell's sign-off from the results)."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--cells", default="", help="comma-separated names, short (every library) "
                    "or full (default: all)")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--reports", default=str(ROOT / "reports"))
    args = ap.parse_args(argv)
    run = runinfo.run_line(runinfo.command("uvt.flow", argv), args.jobs)   # the sources as read
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    exit_without_kit()
    corners = load_corners()
    retargeted = None
    if not args.cells:      # the whole library: its retargeted cells are rebuilt first
        retargeted = retarget_all(DENSE_FILE, args.jobs, Path(args.build) / "retarget")
    libraries = select([load_library(f) for f in LIBRARY_FILES],
                       set(filter(None, args.cells.split(","))))
    base = {}
    for specs in libraries:
        base[specs[0].library] = views.library_dirs(args.build, specs[0].library)
        views.write_views(specs, base[specs[0].library])
    workroot = Path(args.build) / "verify"
    start = time.monotonic()
    print(f"building {sum(map(len, libraries))} cells of "
          f"{', '.join(s[0].library for s in libraries)} x {len(corners)} corners with {args.jobs} jobs",
          flush=True)
    results, logic_results, datas = run_cells(libraries, corners, base, workroot, args.jobs)
    libs = {}
    for specs in libraries:
        libs[specs[0].library] = write_library_views(specs, results, datas, corners,
                                                     base[specs[0].library], commit=not args.cells)
    Path(args.reports).mkdir(parents=True, exist_ok=True)
    write_cells_report(libraries, results, logic_results, datas, list(corners),
                       Path(args.reports) / "cells.md", run)
    source = next((s for s in libraries if s[0].library == "uvt272"), None)
    dense = next((s for s in libraries if s[0].library != "uvt272"), None)
    if source:
        write_source_comparison(source, results, datas, corners, libs, args.reports, run, dense)
    if retargeted is not None:
        write_retarget_report(retargeted, Path(args.build), Path(args.reports) / "retarget.md", run)
    wall = time.monotonic() - start
    print(f"\n{'cell':<22} {'sites':>5} {'DRC':<6} {'LVS':<6} " +
          " ".join(f"{'check ' + c:<9} {'Liberty ' + c:<11}" for c in corners))
    failed = []
    for specs in libraries:
        for s in specs:
            r = results[s.full_name]
            models = [logic_results.get((s.full_name, c)) for c in corners]
            tables = [(s.full_name, c) in datas for c in corners]
            # a cell fails when it is not signed off or any corner lacks its check or tables
            if not (r.get("passed") and all(m is not None and m.passed for m in models)
                    and all(tables)):
                failed.append(s.full_name)
            cols = " ".join(f"{'-' if m is None else ('ok' if m.passed else 'FAIL'):<9} "
                            f"{'ok' if have else 'MISSING':<11}" for m, have in zip(models, tables))
            print(f"{s.full_name:<22} {r.get('sites', '-'):>5} {r.get('drc', '-'):<6} "
                  f"{r.get('lvs', '-'):<6} {cols}")
    total = sum(map(len, libraries))
    print(f"\nwall {wall:.1f} s on {args.jobs} jobs; libraries in {args.build}; reports in {args.reports}")
    print(f"{total - len(failed)} passed, {len(failed)} failed")
    return (1 if failed else 0), results


def write_source_comparison(specs, results, datas, corners, all_libs, reports, run, dense=None):
    """reports/comparison.md: uvt272 static cells against their kit cell, domino cells against
    their kit chain, datapath widths and clock arcs, then the dense logic cells (`dense`, the
    uvt238 specs) against their kit cell and our uvt272 cell; `run` is the run line
    (uvt.runinfo)."""
    libs = all_libs.get("uvt272", {})
    rows = []
    kit_area = {k: w * h for k, (w, h) in kit_sizes().items()}
    for name, corner in corners.items():
        have = [s for s in specs if (s.full_name, name) in datas]
        areas = {s.name: results[s.full_name]["area"] for s in have}
        if have and name in libs:
            rows += compare_rows([s for s in have if not s.clock], corner, libs[name], areas,
                                 kit_area)
            rows += compare_domino_rows([s for s in have if s.clock], corner, libs[name], areas,
                                        kit_area)
    datapath = [s for s in specs if s.name in DATAPATH and results[s.full_name].get("passed")]
    widths = width_rows(datapath, {s.name: results[s.full_name]["width"] for s in datapath},
                        kit_sizes())
    clocks = []
    for name, corner in corners.items():
        if name in libs:
            clocks += clock_rows([s for s in datapath if (s.full_name, name) in datas], corner,
                                 libs[name])
    dense_rows = []
    if dense and dense[0].library in all_libs:
        dense_rows = dense_comparison(dense, specs, results, datas, corners,
                                      all_libs[dense[0].library], libs)
    write_comparison(rows, Path(reports) / "comparison.md", run, widths, clocks, dense_rows,
                     load_aim(DENSE_FILE) if dense_rows else None)


def dense_comparison(dense, source, results, datas, corners, libs, source_libs):
    """[(compare_rows row, source_ratios entry or None)] of the dense logic cells built at each
    corner that has both libraries' Liberty."""
    out = []
    kit_area = {k: w * h for k, (w, h) in kit_sizes().items()}
    for name, corner in corners.items():
        have = [s for s in dense if s.role == "logic" and (s.full_name, name) in datas]
        if not have or name not in libs or name not in source_libs:
            continue
        areas = {s.name: results[s.full_name]["area"] for s in have}
        source_areas = {s.name: results[s.full_name]["area"] for s in source
                        if (s.full_name, name) in datas}
        ratios = source_ratios(have, corner, libs[name], source_libs[name], areas, source_areas)
        out += [(r, ratios.get(r[0])) for r in compare_rows(have, corner, libs[name], areas,
                                                             kit_area)]
    return out


if __name__ == "__main__":
    sys.exit(main())
