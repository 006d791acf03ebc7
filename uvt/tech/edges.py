"""The rules behind a row template's edges, checked from the data: what the template file's
comments write as arithmetic (diffusion anchors, the gate contact row, nwell, implant bands, tap
windows) recomputed from the rule table, so that a template value one grid step past its rule is
reported with the rule's name. Both templates pass; template_238.yaml meets several exactly."""


def edge_problems(tech):
    """List of problems (empty when every edge keeps its rule)."""
    r, t = tech.rules, tech.template
    eps = 1e-9
    H = t.height
    nbot, ptop = t.num("devices.ndiff_bottom"), t.num("devices.pdiff_top")
    nmax, pmin = t.num("devices.ndiff_max_top"), t.num("devices.pdiff_min_bottom")
    nwell = t.band("nwell")
    nsdm, psdm = t.band("nsdm"), t.band("psdm")
    tap_nsdm, tap_psdm = t.get("tap.nsdm", kind=list), t.get("tap.psdm", kind=list)
    ntap = (t.num("tap.ntap.y0"), t.num("tap.ntap.y1"))
    ptap = (t.num("tap.ptap.y0"), t.num("tap.ptap.y1"))
    # (what, value, bound, rule arithmetic): value must be >= bound
    checks = [
        ("n diffusion above the bottom edge", nbot, r["poly.2"] / 2 + r["poly.8"],
         "poly.2 / 2 + poly.8 (gates of the flipped row below)"),
        ("p diffusion below the top edge", H - ptop, r["poly.2"] / 2 + r["poly.8"],
         "poly.2 / 2 + poly.8 (gates of the flipped row above)"),
        ("gate contact row between n and p diffusion", pmin - nmax,
         r["licon.14"] + r["licon.1"] + r["licon.9"] + r["nsd.5a"],
         "licon.14 + licon.1 + licon.9 + nsd.5a"),
        ("nwell below the p diffusion", pmin - nwell[0], r["difftap.8"], "difftap.8"),
        ("nwell above the n diffusion", nwell[0] - nmax, r["difftap.9"], "difftap.9"),
        ("nsdm above the n diffusion", nsdm[1] - nmax, r["nsd.5a"], "nsd.5a"),
        ("psdm below the p diffusion", pmin - psdm[0], r["nsd.5a"], "nsd.5a"),
        ("psdm above the gate contact", psdm[0] - (nmax + r["licon.14"] + r["licon.1"]),
         r["licon.9"], "licon.9"),
        ("tap nsdm window above the nsdm band", tap_nsdm[1][0] - nsdm[1], r["nsd.1"], "nsd.1"),
        ("tap psdm window below the psdm band", psdm[0] - tap_psdm[0][1], r["nsd.1"], "nsd.1"),
        ("ntap inside its nsdm window", ntap[0] - tap_nsdm[1][0], r["nsd.5a"], "nsd.5a"),
        ("ntap below its window's top", tap_nsdm[1][1] - ntap[1], r["nsd.5a"], "nsd.5a"),
        ("ptap inside its psdm window", ptap[0] - tap_psdm[0][0], r["nsd.5a"], "nsd.5a"),
        ("ptap below its window's top", tap_psdm[0][1] - ptap[1], r["nsd.5a"], "nsd.5a"),
        ("ntap inside the nwell", ntap[0] - nwell[0], r["difftap.10"], "difftap.10"),
    ]
    problems = [f"{t.path.name}: {what} is {value:.3f} um, {rule} needs {bound:.3f}"
                for what, value, bound, rule in checks if value < bound - eps]
    for what, value in (("nfet", nmax - nbot), ("pfet", ptop - pmin)):
        if value < r["difftap.1"] - eps:
            problems.append(f"{t.path.name}: largest {what} {value:.3f} um is below difftap.1")
    return problems
