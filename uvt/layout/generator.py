"""Cell generator: schematic + placement intent -> routed layout on a row template.

Steps: plan columns (plan.py), set up the routing grid from the template and rules, claim the
terminals (diffusion contacts, gate pads, rails), route every net (router.py), then draw with
the PCells and add the template's bands, rails, pins and labels. A cell that does not route at
its minimum width is retried one site wider.
"""
import random

import klayout.db as db

from ..cells import POWER_PORTS
from ..pcells import ShapeSet, dbu
from ..pcells.contacts import poly_contact, poly_pad_height, mcon_via, via1
from ..pcells.mos import island as diff_island, gate_line, licon_rows
from ..pcells.contacts import licon_column
from .plan import RAILS, make_plan, cell_width, column_step
from .router import Grid, RouteError, LI, M1, M2
from .negotiate import Negotiator

MAX_EXTRA_SITES = 3
ORDER_ATTEMPTS = 40      # net orders tried per width (the first is fewest-terminals first)
STUCK_LIMIT = 6          # failures in a row of one net (routed early) before the next contact mode


def rows_down(y1, y0, first_gap, pitch, size):
    rows, y = [], y1 - first_gap - size / 2
    while y - size / 2 - first_gap >= y0 - 1e-9:
        rows.append(round(y, 4))
        y -= pitch
    return rows[::-1]


class Geometry:
    """Vertical geometry of the template: diffusion anchors, licon rows, gate row, rails."""

    def __init__(self, tech):
        r, t = tech.rules, tech.template
        self.height = t.height
        c, e = r["licon.1"], r["licon.5c"]
        pitch = c + r["licon.2"]
        self.nbot = t.num("devices.ndiff_bottom")
        self.ptop = t.num("devices.pdiff_top")
        self.nmax = t.num("devices.ndiff_max_top")
        self.pmin = t.num("devices.pdiff_min_bottom")
        self.nrows = licon_rows(tech, self.nbot, self.nmax)
        self.prows = rows_down(self.ptop, self.pmin, e, pitch, c)
        self.gate_y = round(self.nmax + r["licon.14"] + c / 2, 4)
        if self.gate_y + c / 2 + r["licon.14"] > self.pmin + 1e-9:
            raise ValueError(f"{t.path}: no room for gate contacts between "
                             f"devices.ndiff_max_top and devices.pdiff_min_bottom")
        self.rows = [0.0] + self.nrows + [self.gate_y] + self.prows + [self.height]

    def diff_span(self, row, w):
        return (self.nbot, self.nbot + w) if row == "n" else (self.ptop - w, self.ptop)


def licon_box(tech, x, y, horizontal=False):
    """li1 cover of a licon: li.5 on top and bottom, or on left and right if horizontal."""
    r = tech.rules
    h = r["licon.1"] / 2
    if horizontal:
        return (x - h - r["li.5"], y - r["li.1"] / 2, x + h + r["li.5"], y + r["li.1"] / 2)
    return (x - r["li.1"] / 2, y - h - r["li.5"], x + r["li.1"] / 2, y + h + r["li.5"])


class CellLayout:
    """The result of generating one cell: shapes, width, and what the report needs."""

    def __init__(self, spec, tech, shapes, width, grid):
        self.spec, self.tech, self.shapes, self.width, self.grid = spec, tech, shapes, width, grid

    @property
    def sites(self):
        return int(round(self.width / self.tech.template.site_width))

    def to_layout(self):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.spec.full_name)
        self.shapes.write(layout, cell, self.tech.layers)
        return layout, cell

    def write_gds(self, path):
        layout, _ = self.to_layout()
        layout.write(str(path))


def generate(spec, tech):
    """Generate a cell; widen by a site at a time until it routes."""
    plan = make_plan(spec, tech)
    errors, last = [], None
    for extra in range(1 if spec.sites else MAX_EXTRA_SITES + 1):
        width = cell_width(plan, tech, extra, spec.sites)
        for pads, contacts in [(p, c) for p in spec.route.get("pads", PAD_PLACEMENTS[:1])
                               for c in spec.route.get("contacts", CONTACT_MODES)]:
            first, early, stuck = [], set(), 0
            for attempt in range(ORDER_ATTEMPTS):
                try:
                    return _generate(spec, tech, plan, width, contacts, attempt, first, early,
                                     gate_pads(plan, tech, pads))
                except RouteError as e:
                    stuck = stuck + 1 if e.net and e.net == getattr(last, "net", None) else 0
                    last = e
                    if stuck >= STUCK_LIMIT:
                        break                    # routed early and still failing: next mode
                    if e.net and e.net not in first:
                        first.insert(0, e.net)   # a net that failed is routed earlier next time
                    if e.access:
                        early.add(e.net)         # and its pin landing is kept at its turn
        errors.append(f"{width:.2f} um: {last}")
    raise RouteError(f"{spec.name}: does not route: " + "; ".join(errors))


def net_order(nets, groups, rails, attempt, first=()):
    """Rails first, then nets that failed before, then by terminal count; attempts past the
    first ORDER_ATTEMPTS // 2 also shuffle the rest (seeded, so the result is reproducible)."""
    signal = sorted((n for n in nets if n not in rails and n not in first),
                    key=lambda n: (len(groups[n]), n))
    if attempt >= ORDER_ATTEMPTS // 2:
        random.Random(attempt).shuffle(signal)
    return [n for n in nets if n in rails] + [n for n in first if n in nets] + signal


def _generate(spec, tech, plan, width, contacts_mode="all", attempt=0, first=(), early=(),
              pads=None):
    r, t = tech.rules, tech.template
    pads, group_pads = gate_pads(plan, tech) if pads is None else pads
    g = Geometry(tech)
    xs = []
    i = 0
    while plan.x(i) + r["li.1"] / 2 + r["li.3"] / 2 <= width + 1e-9:
        xs.append(plan.x(i))
        i += 1
    rail_rows = {0: "VGND", len(g.rows) - 1: "VPWR"}
    gate_j = g.rows.index(g.gate_y)
    grid = Grid(tech, xs, g.rows, rail_rows, width, gate_j,
                spec.route.get("gate_row_met1_cost", 1.0), spec.route.get("met2"))
    rail_boxes(tech, grid, width)
    groups = {}

    # rails: every column of the rail row belongs to the rail net
    for j, net in rail_rows.items():
        group = [(LI, i, j) for i in range(len(xs))]
        for node in group:
            grid.owner[node] = net
        groups.setdefault(net, []).append(group)

    # terminal counts: a diffusion node needs a contact if it is used anywhere else
    uses = {}
    for isl in plan.islands:
        for net in isl.nets:
            uses[net] = uses.get(net, 0) + 1
    for net in plan.gate_cols.values():
        uses[net] = uses.get(net, 0) + 1
    ports = set(spec.schematic.ports)

    # gate pads, all on the gate row (column_step keeps them apart); a strapped finger's gate
    # is reached through its group's pad (gate_pads)
    for col, net in pads.items():
        box = licon_box(tech, plan.x(col), g.gate_y, horizontal=True)
        grid.claim((LI, col, gate_j), net, box)
        groups.setdefault(net, []).append([(LI, col, gate_j)])

    # diffusion contacts: li1 covers left and right of the licon; beside strapped gates, whose
    # contacts are closer than two column steps, a rail's contacts are covered above and below
    # (narrow_covers), so li.3 holds between neighbouring covers
    contacts = []
    for isl in plan.islands:
        y0, y1 = g.diff_span(isl.row, isl.w)
        narrow = narrow_covers(plan, isl, rail_rows.values(), tech)
        for k, (col, net) in enumerate(zip(isl.cols, isl.nets)):
            inner = 0 < k < len(isl.cols) - 1
            if inner and uses[net] == 1 and net not in ports and net not in rail_rows.values():
                continue
            rows = [j for j, y in enumerate(g.rows) if j not in rail_rows and j != gate_j
                    and y - r["licon.1"] / 2 - r["licon.5c"] >= y0 - 1e-9
                    and y + r["licon.1"] / 2 + r["licon.5c"] <= y1 + 1e-9]
            rows = contact_rows(rows, g, net, rail_rows, contacts_mode)
            group = []
            for j in rows:
                node, box = (LI, col, j), licon_box(tech, plan.x(col), g.rows[j],
                                                    horizontal=col not in narrow)
                if grid.usable(node, net, box):
                    grid.claim(node, net, box)
                    group.append(node)
                    contacts.append((plan.x(col), g.rows[j]))
            if not group:
                raise RouteError(f"no room for a contact of net {net} at column {col}")
            groups.setdefault(net, []).append(group)

    # taps inside the cell: their column belongs to the rail of each half (VGND below the gate
    # row, VPWR above); draw_taps puts the licons and the li1 strip to the rail
    for col in plan.taps:
        for j in range(len(g.rows)):
            if j in rail_rows or j == gate_j:
                continue
            net = "VGND" if g.rows[j] < g.gate_y else "VPWR"
            grid.claim((LI, col, j), net)
            groups.setdefault(net, []).append([(LI, col, j)])

    pins = sorted(set(spec.schematic.ports) - set(POWER_PORTS))
    if spec.route.get("met2") or spec.route.get("negotiate"):
        # a cell with met2 keeps every pin's landing first: met2 routed later stays off the
        # escapes, where a block router stacks its vias up to met3; so does a negotiated one,
        # whose nets all take their metal at once
        for net in pins:
            keep_landing(grid, net, attempt)
    order = net_order(sorted(groups), groups, set(rail_rows.values()), attempt, first)
    if spec.route.get("negotiate"):
        Negotiator(grid).run(order, groups, int(spec.route["negotiate"]))
    else:
        for net in order:
            if len(groups[net]) > 1:
                grid.route(net, groups[net])
            if net in early:
                keep_landing(grid, net, attempt)
    for net in pins:
        if net not in grid.landings.values():
            keep_landing(grid, net)

    shapes = draw(spec, tech, plan, g, grid, width, contacts, pads, group_pads)
    return CellLayout(spec, tech, shapes, width, grid)


CONTACT_MODES = ("all", "one", "few")
# where the gate contacts go: each on its gate (a strap's on its first finger), or each moved
# (along the gate row, within its own poly) off the columns where a pfet contact of a signal
# must come down through the gate row
PAD_PLACEMENTS = ("on gate", "clear")


def gate_groups(plan):
    """Gate columns that share one gate contact, left to right: each strap, each other gate."""
    strapped = {c for group in plan.straps for c in group}
    groups = [list(g) for g in plan.straps] + [[c] for c in plan.gate_cols if c not in strapped]
    return sorted(groups)


def gate_pads(plan, tech, placement="on gate"):
    """({column: gate net} of the gate contacts, {gate group: its contact's column}): one per
    gate group (gate_groups). 'clear' puts a group's contact on the column, among its own gates,
    the contact columns between them and the contact column beside its first or last gate when
    no other gate is beside that, that is nearest to no pfet contact of a signal (within a gate
    contact's li1 clearance), keeping two column steps from every contact placed before it;
    a group with no such column keeps its first gate's, and RouteError if that is too close."""
    groups = gate_groups(plan)
    if placement == "on gate":
        return {g[0]: plan.gate_cols[g[0]] for g in groups}, {tuple(g): g[0] for g in groups}
    r = tech.rules
    step = column_step(tech, r["poly.1a"])
    pitch = 2 * step - 1e-9
    reach = (r["licon.1"] / 2 + r["li.5"]) + r["li.1"] / 2 + r["li.3"] - 1e-9
    crossing = [c for isl in plan.islands if isl.row == "p"
                for c, net in zip(isl.cols, isl.nets) if net not in RAILS]
    gates = set(plan.gate_cols)
    pads, at = {}, {}
    for group in groups:
        inside = list(range(group[0], group[-1] + 1))
        beside = [c for c in (group[0] - 1, group[-1] + 1)
                  if 0 <= c <= plan.last_col and not ({c - 1, c + 1} & (gates - set(group)))]
        options = [c for c in inside + beside
                   if all(abs(plan.x(c) - plan.x(o)) >= pitch for o in pads)]
        if not options:
            raise RouteError(f"no room on the gate row for the gate contact of columns {group}")
        col = min(options, key=lambda c: (sum(abs(plan.x(c) - plan.x(k)) < reach for k in crossing),
                                          options.index(c)))
        pads[col] = plan.gate_cols[group[0]]
        at[tuple(group)] = col
    return dict(sorted(pads.items())), at


def narrow_covers(plan, isl, rails, tech):
    """The contact columns of an island whose li1 cover runs above and below the licon: a
    rail's closer than two column steps to a neighbouring contact (beside a strapped gate; the
    cover may meet its own rail). Beside it a signal's wide cover keeps li.3; two signals'
    contacts side by side the plan keeps further apart (plan.spread_signal_contacts)."""
    need = 2 * column_step(tech, tech.rules["poly.1a"]) - 1e-9
    cols = isl.cols
    return {c for k, (c, net) in enumerate(zip(cols, isl.nets)) if net in rails and
            any(0 <= j < len(cols) and abs(plan.x(cols[j]) - plan.x(c)) < need for j in (k - 1, k + 1))}


def contact_rows(rows, g, net, rail_rows, mode):
    """The contact rows of one diffusion node: all of them ('all'); one nearest the gate row for
    signal nets ('one'); and, in 'few', also one nearest its rail for a rail net, which leaves
    the rows next to the gate row free for li1 running along the row."""
    rail = next((y for j, y in enumerate(g.rows) if rail_rows.get(j) == net), None)
    if mode == "all" or (rail is not None and mode == "one"):
        return rows
    target = g.gate_y if rail is None else rail
    return sorted(rows, key=lambda j: abs(g.rows[j] - target))[:1]


def keep_landing(grid, net, choice=0):
    """Reserve a block router's mcon landing on pin `net` (RouteError if there is none); choice
    picks among the candidates (see Grid.reserve_access)."""
    if grid.reserve_access(net, choice) is None:
        raise RouteError(f"pin {net}: no mcon landing clear of met1", net, access=True)


def tap_span(tech, kind):
    return tech.template.num(f"tap.{kind}.y0"), tech.template.num(f"tap.{kind}.y1")


def draw_taps(tech, s, plan, width):
    """Tap diffusion and the implant windows that replace the bands across each tap column."""
    t = tech.template
    half_win = t.num("tap.window_width") / 2
    half_tap = tech.rules["licon.1"] / 2 + tech.rules["licon.5a"]
    if width <= 2 * half_win + 1e-9:
        # a tap cell: its window is the whole cell, so its tap keeps columns.edge_clearance
        # (half of difftap.3) from the cell edges, where a neighbour's diffusion may be
        half_tap = min(half_tap, half_win - t.num("columns.edge_clearance"))
    windows = []
    for col in plan.taps:
        x = plan.x(col)
        for kind in ("ptap", "ntap"):
            y0, y1 = tap_span(tech, kind)
            s.add("tap", x - half_tap, y0, x + half_tap, y1)
            rows = licon_rows(tech, y0, y1, "licon.7")
            s.extend(licon_column(tech, x, rows))
            rail = 0.0 if kind == "ptap" else t.height       # li1 strip down/up to the rail
            s.add("li1", x - tech.rules["li.1"] / 2, min(rail, rows[0]),
                  x + tech.rules["li.1"] / 2, max(rail, rows[-1]))
        for layer in ("nsdm", "psdm"):
            for y0, y1 in t.get(f"tap.{layer}", kind=list):
                s.add(layer, x - half_win, y0, x + half_win, y1)
        windows.append((x - half_win, x + half_win))
    return windows


def rail_boxes(tech, grid, width):
    t = tech.template
    for net, y in (("VGND", 0.0), ("VPWR", t.height)):
        hl = t.num("rails.li1_width") / 2
        hm = t.num("rails.met1_width") / 2
        grid.rail_shapes.append((LI, net, (-1e3, y - hl, 1e3, y + hl)))
        grid.rail_shapes.append((M1, net, (-1e3, y - hm, 1e3, y + hm)))


def draw(spec, tech, plan, g, grid, width, contacts, pads, group_pads):
    r, t = tech.rules, tech.template
    s = ShapeSet()
    H = t.height
    # diffusion and gates
    for isl in plan.islands:
        y0, y1 = g.diff_span(isl.row, isl.w)
        s.extend(diff_island(tech, plan.x(isl.cols[0]), plan.x(isl.cols[-1]), y0, y1))
    for col, net in plan.gate_cols.items():
        rows = plan.gate_devices[col]
        ys = [g.gate_y]
        for row, dev in rows.items():
            y0, y1 = g.diff_span(row, dev.w)
            ys += [y0 - r["poly.8"], y1 + r["poly.8"]]
        s.extend(gate_line(tech, plan.x(col), plan.gate_len[col], min(ys), max(ys)))
    for col in pads:
        s.extend(poly_contact(tech, plan.x(col), g.gate_y))
    for group, pad in group_pads.items():    # poly along the gate row from the gates to the pad
        if len(group) == 1 and pad == group[0]:
            continue
        half_l = plan.gate_len[group[0]] / 2
        s.add("poly", plan.x(min(group[0], pad)) - half_l, g.gate_y - poly_pad_height(tech) / 2,
              plan.x(max(group[-1], pad)) + half_l, g.gate_y + poly_pad_height(tech) / 2)
    for x, y in contacts:
        s.add_centered("licon1", x, y, r["licon.1"], r["licon.1"])
    # routing, one region per net and layer, closed so that no same-net notch is left
    wires = {}
    for node, net in grid.owner.items():
        layer, i, j = node
        if j not in grid.rail_rows:
            wires.setdefault((layer, net), ShapeSet()).add("w", *grid.node_box(node))
    for edge in grid.merged_edges():
        a, b = sorted(edge)
        half = r[("li.1", "m1.1", "m2.1")[a[0]]] / 2
        xa, ya, xb, yb = grid.xs[a[1]], grid.rows[a[2]], grid.xs[b[1]], grid.rows[b[2]]
        wires.setdefault((a[0], grid.owner[a]), ShapeSet()).add(
            "w", min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
    signal_ports = set(spec.schematic.ports) - set(POWER_PORTS)
    for (layer, net), ws in sorted(wires.items()):
        name = ("li1", "met1", "met2")[layer]
        region = close_notches(ws.region("w"), grid.space[layer])
        if layer == M2:
            region = fill_small_holes(region, r["m2.7"])
        s.add_region(name, region)
        if layer == LI and net in signal_ports:
            s.add_region("li1.pin", region)   # the pin is all of the net's li1
    for i, j in grid.vias:
        s.extend(mcon_via(tech, grid.xs[i], grid.rows[j]))
    for i, j in grid.vias1:
        s.extend(via1(tech, grid.xs[i], grid.rows[j]))
    # npc band over the gate contacts (licon.15)
    if plan.gate_cols:
        npc_half = r["licon.1"] / 2 + r["licon.15"]
        s.add("npc", 0, g.gate_y - npc_half, width, g.gate_y + npc_half)
    windows = draw_taps(tech, s, plan, width)
    draw_template(tech, s, width, windows)
    draw_pins(spec, tech, s, grid)
    return s


def close_notches(region, space):
    """Fill gaps narrower than `space` inside one net (morphological closing, square corners)."""
    d = dbu(space / 2)
    return region.sized(d, d, 2).sized(-d, -d, 2)


def fill_small_holes(region, min_area):
    """Fill holes of one net smaller than the minimum hole area (no other net fits in them:
    width plus spacing on both sides is larger)."""
    holes = region.holes().with_area(0, int(round(min_area * 1e6)), False)   # dbu^2 (1 nm)
    return (region + holes).merged()


def draw_template(tech, s, width, windows=()):
    t = tech.template
    H = t.height
    for layer in ("nsdm", "psdm", "hvtp"):
        y0, y1 = t.band(layer)
        edges = [0.0]
        if layer != "hvtp":
            for a, b in sorted(windows):     # implant bands stop at tap windows
                edges += [a, b]
        edges.append(width)
        for a, b in zip(edges[::2], edges[1::2]):
            s.add(layer, a, y0, b, y1)
    y0, y1 = t.band("nwell")
    ov = t.num("bands.nwell.x_overhang")
    s.add("nwell", -ov, y0, width + ov, y1)
    hl, hm = t.num("rails.li1_width") / 2, t.num("rails.met1_width") / 2
    site = t.site_width
    ct = tech.rules["ct.1"]
    for y in (0.0, H):
        s.add("li1", 0, y - hl, width, y + hl)
        s.add("met1", 0, y - hm, width, y + hm)
        for k in range(int(round(width / site))):   # one mcon per site joins li1 and met1 rails
            s.add_centered("mcon", (k + 0.5) * site, y, ct, ct)
    s.add("areaid.standardc", 0, 0, width, H)
    s.add("prBoundary", 0, 0, width, H)


def draw_pins(spec, tech, s, grid):
    """li1 pins with labels for signal ports; met1 rails, nwell and pwell pins for power."""
    t = tech.template
    H = t.height
    hm = t.num("rails.met1_width") / 2
    width = grid.width
    for net, y in (("VGND", 0.0), ("VPWR", H)):
        s.add("met1.pin", 0, y - hm, width, y + hm)
        s.text("met1.label", net, width / 2, y)
        s.text("met1.pin", net, width / 2, y)
    y0, y1 = t.band("nwell")
    if "VPB" in spec.power_pins:
        s.add("nwell.pin", 0, y0, width, min(y1, H))          # the well inside the cell
        s.text("nwell.label", "VPB", width / 2, (y0 + H) / 2)
    if "VNB" in spec.power_pins:
        s.add("pwell.pin", 0, 0, width, y0)                   # the substrate below the well
        s.text("pwell.label", "VNB", width / 2, y0 / 2)
    for net in spec.schematic.ports:
        if net in POWER_PORTS:
            continue
        nodes = sorted(n for n, o in grid.owner.items() if o == net and n[0] == LI)
        if not nodes:
            raise RouteError(f"port {net} has no li1")
        box = grid.node_box(nodes[0])
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        s.text("li1.label", net, x, y)
        s.text("li1.pin", net, x, y)
