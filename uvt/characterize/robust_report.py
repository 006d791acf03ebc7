"""Plots and the markdown report of the robustness sweeps (uvt/robust.py): UNG-delay curves of the
three domino styles per fan-in and corner, the iso-delay comparison at the DFD minimum-delay
point against the DFD paper's Table 1 (compared, never a pass mark), and OR8 -> OR16."""
from pathlib import Path

from ..cells.domino import drive_ratio

STYLE_MARKS = {"footless": ("o", "tab:blue"), "conditional keeper": ("s", "tab:orange"),
               "diode-footed": ("^", "tab:green")}
# Table 1 of the DFD paper (the paper's process, 1 V, 110 C): normalized iso-delay UNG per fan-in
PAPER = {8: {"footless": 0.18, "conditional keeper": 0.24, "diode-footed": 0.345},
         16: {"footless": 0.12, "conditional keeper": 0.16, "diode-footed": 0.357}}
PAPER_GAINS = {8: "1.9x, 1.4x", 16: "2.9x, 2.2x"}     # as printed in Table 1


def _f(x):
    try:
        return float(x)
    except (TypeError, ValueError):
        return None


def curve(rows, style, fanin, key):
    """[(delay ns, normalized UNG or None if censored, row)] of a style, sorted by delay."""
    pts = []
    for r in rows:
        if r["style"] != style or int(r["fanin"]) != fanin or r["status"] != "ok":
            continue
        pts.append((_f(r["delay_ns"]), _f(r[key]), r))
    return sorted(pts, key=lambda p: p[0])


def plots(tables, out):
    """One PNG per fan-in and corner: short-pulse and quasi-DC UNG against delay."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner, rows in tables.items():
        for fanin in sorted({int(r["fanin"]) for r in rows}):
            fig, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
            for ax, key, title in ((axes[0], "ung_short_norm", "pulse = FO4 delay"),
                                   (axes[1], "ung_long_norm", "quasi-DC pulse")):
                for style, (mark, color) in STYLE_MARKS.items():
                    pts = curve(rows, style, fanin, key)
                    if not pts:
                        continue
                    xs = [p[0] for p in pts if p[1] is not None]
                    ys = [p[1] for p in pts if p[1] is not None]
                    ax.plot(xs, ys, marker=mark, color=color, label=style)
                    cens = [p[0] for p in pts if p[1] is None]
                    if cens:
                        ax.plot(cens, [1.0] * len(cens), marker="x", linestyle="none", color=color,
                                label=f"{style}: censored (no unity gain up to VDD)")
                ax.set_title(f"OR{fanin}, {corner}: {title}")
                ax.set_xlabel("delay IN0 -> OUT (ns)")
                ax.grid(True, alpha=0.3)
            axes[0].set_ylabel("UNG / VDD")
            axes[0].legend(fontsize=7)
            fig.tight_layout()
            fig.savefig(out / f"ung_delay_or{fanin}_{corner}.png", dpi=90)
            plt.close(fig)


def iso_delay(rows, fanin, key):
    """At the DFD minimum-delay point: (dfd point, {style: (UNG at that delay or None, note)})."""
    dfd = [p for p in curve(rows, "diode-footed", fanin, key)]
    if not dfd:
        return None, {}
    d0, u0, row0 = dfd[0]
    out = {}
    for style in ("footless", "conditional keeper"):
        pts = [p for p in curve(rows, style, fanin, key) if p[1] is not None]
        if not pts:
            continue
        if pts[0][0] <= d0 <= pts[-1][0]:
            for (da, ua, _), (db, ub, _) in zip(pts, pts[1:]):
                if da <= d0 <= db:
                    u = ua + (ub - ua) * (d0 - da) / (db - da) if db > da else ua
                    out[style] = (u, "interpolated at the same delay")
                    break
        else:
            slow = max(pts, key=lambda p: p[0])
            best = max(pts, key=lambda p: p[1])
            out[style] = (best[1], f"never as slow as DFD (slowest {slow[0]:.3f} ns at "
                                   f"{slow[2]['param']} {slow[2]['value']}); its most robust point, "
                                   f"{best[2]['param']} {best[2]['value']} at {best[0]:.3f} ns")
    return (d0, u0, row0), out


def _table(rows):
    head = ("| point | style | ratio (drawn) | sites | delay ns | UNG short /VDD | UNG DC /VDD | "
            "energy fJ | leakage nW | status |")
    lines = [head, "|" + "---|" * 10]
    for r in rows:
        r = {k: r.get(k, "") for k in r} | {k: r.get(k, "") for k in ("delay_ns", "ung_short_norm",
                                                                      "ung_long_norm", "energy_fj",
                                                                      "leakage_nw")}
        lines.append(f"| {r['point']}{' (library)' if r['nominal'] == '1' else ''} | {r['style']} | "
                     f"{r['param'].replace('_ratio', '')} {r['value']} ({r['drawn_ratio']}) | "
                     f"{r['sites']} | {r['delay_ns'] or '-'} | {r['ung_short_norm'] or '-'} | "
                     f"{r['ung_long_norm'] or '-'} | {r['energy_fj'] or '-'} | "
                     f"{r['leakage_nw'] or '-'} | {r['status']} |")
    return lines


def write(tables, config, corners, fo4, path, timing, run, notes=""):
    """reports/robust.md from the sweep tables ({corner: [csv rows as str dicts]}); `run` is the
    run line (or lines) naming the sweep (uvt.runinfo), written under the title."""
    rows_str = {c: [{k: str(v) for k, v in r.items()} for r in rows] for c, rows in tables.items()}
    load = config["load"]
    bis = [float(r["bisection_s"]) for rows in rows_str.values() for r in rows if r.get("bisection_s")]
    bis.sort()
    lines = ["# Domino robustness: delay, unity noise gain, energy", "", run, "",
             "Regenerated by `make robust` (`python3 -m uvt.robust`); numbers in "
             "`reports/robust/<corner>.csv`, plots `reports/robust/ung_delay_or<N>_<corner>.png`.", "",
             "## Method", "",
             "- Every point is a generated layout variant, signed off (Magic drc(full) and the kit "
             "KLayout deck on the tap row and the abutment array, netgen LVS) and measured on its "
             "Magic extraction with parasitics; one ngspice session per point and corner.",
             f"- Load: {load['fanout']} x {load['cell']} (extracted, on their own supply) plus "
             f"{load['wire_ff']:g} fF of wire on OUT. Delay: IN0 rising (20-80 % slew 0.1 ns) 0.2 ns "
             "after CLK rises, to OUT rising, 50 %-50 %, all other inputs low.",
             "- UNG: equal trapezoidal pulses (10 ps edges) on every input 0.3 ns after CLK rises; "
             "the UNG is the amplitude whose OUT peak equals it, by 12 halvings of [0, VDD] inside "
             "the session (final bracket VDD/4096, under 0.5 mV), after a first run at VDD: if OUT "
             "then peaks below 0.99 VDD no amplitude reaches unity gain and the point is censored.",
             "- Pulse widths: the corner's FO4 delay (INV_1 driving four INV_1: " +
             ", ".join(f"{c.name} {fo4[c.name] * 1e3:.0f} ps" for c in corners) +
             ") - one gate delay, as the paper's 30 ps in its process: it measures noise that a fast "
             f"aggressor couples for a gate delay; and a quasi-DC pulse of {config['long_pulse_ns']:g} ns: "
             "the level of input noise or leakage the keeper holds against indefinitely.",
             "- Energy per cycle: IN0 rises in every evaluation and falls with CLK; the cell's supply "
             "over one cycle plus what the CLK and IN0 drivers deliver. Leakage: supply current "
             "after 20 ns of evaluation with inputs low (OUT must stay below 0.1 VDD: 'held').",
             f"- Ratios as in the DFD paper: keeper K = (mu_p Wk/Lk)/(mu_n We/Le) with the n/p "
             f"drive ratio measured here, {drive_ratio():g} (nfet_01v8 over pfet_01v8_hvt, Idsat "
             "per square, tt); mirror M = (W/L) mirror / (W/L) diode footer, by finger counts of "
             "the matched pair. The drawn ratio (keeper L rounded up to the grid) is in brackets.",
             f"- Time: {timing['sessions']} sessions on {timing['jobs']} processes, "
             f"{timing['measure_s']:.0f} s measuring, {timing['wall_s']:.0f} s with the layout "
             "builds. One bisection is bounded by its count: 12 transients plus the run at VDD; "
             "its ngspice CPU time after the model load (information, read from /proc): median "
             f"{bis[len(bis) // 2]:.2f} s, max {bis[-1]:.2f} s." if bis else "- Time: no bisection ran.",
             ""]
    for c in corners:
        lines += [f"## {c.name} ({c.temp:g} C, {c.vdd:.2f} V)", ""] + _table(rows_str[c.name]) + [""]
    lines += ["## Iso-delay UNG at the DFD minimum-delay point, against the paper's Table 1", "",
              "The paper compares, at the delay of the fastest DFD point, the UNG of each style "
              "(the paper's process, 1 V, 110 C). Here per corner, short-pulse UNG (quasi-DC in brackets):", "",
              "| fan-in | corner | DFD point | DFD delay ns | DFD UNG | footless UNG | gain | CKD UNG | gain | paper gains (std, CKD) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    remarks = []
    for fanin in (8, 16):
        for c in corners:
            rows = rows_str[c.name]
            res = {}
            for key in ("ung_short_norm", "ung_long_norm"):
                res[key] = iso_delay(rows, fanin, key)
            (p_s, o_s), (p_l, o_l) = res["ung_short_norm"], res["ung_long_norm"]
            if p_s is None:
                continue

            def cell(p, o, style):
                if style not in o:
                    return "-", "-"
                u, note = o[style]
                star = "" if note.startswith("interpolated") else "*"
                if p[1] is None:        # DFD censored: its UNG is above VDD
                    return f"{u:.3f}{star}", f">{1 / u:.2f}x"
                return f"{u:.3f}{star}", f"{p[1] / u:.2f}x"

            def both(style):
                us, gs = cell(p_s, o_s, style)
                ul, gl = cell(p_l, o_l, style) if p_l else ("-", "-")
                return f"{us} ({ul})", f"{gs} ({gl})"
            fu, fg = both("footless")
            cu, cg = both("conditional keeper")
            dfd_u = ">1 (censored)" if p_s[1] is None else f"{p_s[1]:.3f}"
            dfd_ul = "-" if not p_l or p_l[1] is None else f"{p_l[1]:.3f}"
            pg = PAPER_GAINS.get(fanin, "-")
            lines.append(f"| {fanin} | {c.name} | {p_s[2]['point']} | {p_s[0]:.3f} | {dfd_u} ({dfd_ul}) | "
                         f"{fu} | {fg} | {cu if fanin == 8 else '-'} | {cg if fanin == 8 else '-'} | {pg} |")
            for style, (u, note) in o_s.items():
                if not note.startswith("interpolated"):
                    remarks.append(f"- OR{fanin} {c.name}, {style}: {note}.")
    lines += ["", "Censored: a pulse of amplitude VDD and that width does not bring OUT to VDD, so "
              "the UNG is above 1 and the gain is a lower bound. * not at the same delay:"] + \
        sorted(set(remarks)) + [""]
    lines += ["Paper Table 1 (normalized UNG std / CKD / DFD): OR8 0.18 / 0.24 / 0.345, "
              "OR16 0.12 / 0.16 / 0.357 (gains 1.9x / 1.4x and 2.9x / 2.2x).", "",
              "## DFD from OR8 to OR16 (minimum-delay points)", "",
              "| corner | OR8 point | OR8 UNG short (DC) | OR16 point | OR16 UNG short (DC) |",
              "|---|---|---|---|---|"]
    for c in corners:
        pts = {}
        for fanin in (8, 16):
            s = curve(rows_str[c.name], "diode-footed", fanin, "ung_short_norm")
            dc = curve(rows_str[c.name], "diode-footed", fanin, "ung_long_norm")
            if s:
                pts[fanin] = (s[0][2]["point"], s[0][2]["ung_short_norm"], dc[0][2]["ung_long_norm"])
        if 8 in pts and 16 in pts:
            lines.append(f"| {c.name} | {pts[8][0]} | {pts[8][1]} ({pts[8][2]}) | {pts[16][0]} | "
                         f"{pts[16][1]} ({pts[16][2]}) |")
    lines += [""] + holds_with_fanin(rows_str, corners)
    if notes:
        lines += ["", notes.strip()]
    Path(path).write_text("\n".join(lines) + "\n")


def holds_with_fanin(rows_str, corners):
    """One line per corner: the quasi-DC UNG change from OR8 to OR16 of DFD (fastest points)
    and of footless domino (library points)."""
    out = []
    for c in corners:
        rows = rows_str[c.name]

        def dc(style, fanin, pick):
            pts = [p for p in curve(rows, style, fanin, "ung_long_norm") if p[1] is not None]
            pts = [p for p in pts if pick(p[2])]
            return pts[0][1] if pts else None
        d8, d16 = (dc("diode-footed", f, lambda r: True) for f in (8, 16))
        f8, f16 = (dc("footless", f, lambda r: r["nominal"] == "1") for f in (8, 16))
        if None in (d8, d16, f8, f16):
            continue
        out.append(f"- {c.name}: from OR8 to OR16 the quasi-DC UNG of DFD changes by "
                   f"{(d16 / d8 - 1) * 100:+.1f} %, that of footless domino (K 0.25) by "
                   f"{(f16 / f8 - 1) * 100:+.1f} %.")
    return out


def diagnosis(diags):
    """Why DFD is slow here: the measured stall, as text for the report."""
    lines = ["## Why the diode-footed gates are slower in SKY130", "",
             "Measured on the hand-written schematics of the library's DFD cells (named nodes, no "
             "junction or wire capacitance), IN0 rising alone:", "",
             "| cell | corner | footer V at dyn = VDD/2 | max footer V | dyn when OUT is at 10 % | "
             "IN0 -> dyn 50 % ns | dyn 50 % -> OUT 50 % ns |", "|---|---|---|---|---|---|---|"]
    for (cell, corner), d in sorted(diags.items()):
        lines.append(f"| {cell} | {corner} | {d['foot_at_dyn_half_v']:.3f} | {d['foot_max_v']:.3f} | "
                     f"{d['dyn_stall_v']:.3f} | {d['in_to_dyn_ns']:.3f} | {d['dyn_to_out_ns']:.3f} |")
    lines += ["", "The evaluation current flows through the diode footer, so the footer node rises "
              "to about one NMOS threshold (with body effect) and dyn cannot fall below it: dyn "
              "stalls a little above the footer voltage, where the output inverter's nfet is still "
              "on and its hvt pfets are only weakly on. OUT then creeps up until it turns M4 on, "
              "which pulls the footer and dyn to ground. Most of the delay is this stall (the "
              "last column), not the discharge of dyn. The threshold is a larger fraction of VDD "
              "here than in the paper's process, and at 25 C the footless gate's keeper "
              "needs no help against leakage, so the footless gate is fast and DFD's extra "
              "robustness costs delay. Improvements kept in the library: M4 at minimum L in its own "
              "column (it shared the keeper's long L), three output pfet fingers (the inverter "
              "switches with dyn nearer the footer voltage) and a wider matched footer and mirror "
              "(5 + 5 fingers for OR8): at the schematic level at tt these took DFD_OR8 from "
              "0.83 ns to 0.53 ns. A low-Vt footer (nfet_01v8_lvt) would cut the stall further "
              "(0.46 ns at tt in the schematic) but needs the lvtn layer and its rules in the "
              "PCells: not built (reports/unmet.md, dfd-or8-vs-footless)."]
    return "\n".join(lines)
