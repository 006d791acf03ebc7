"""Column plan: from a cell's gate slots to gate columns, diffusion islands and their nodes.

Columns sit on a half-pitch grid: x = x0 + i * step, gates on odd offsets from an island's first
contact, diffusion contacts between gates. step is half the gate pitch (column_step); x0 keeps
diffusion half a diffusion spacing (difftap.3) from the cell edge. A row of a slot without a device
is '-' (its island ends) or '=' (its island runs on under the other row's gate: the retargeter
places an unfolded device beside the fingers of a folded one so).
"""
from dataclasses import dataclass, field
import math

from ..pcells.mos import contact_pitch, diff_end_extension
from ..cells import NO_DEVICE
from .fold import FoldError, device_limits, fold_slots


class PlanError(ValueError):
    """Placement intent that cannot be drawn (names the cell and slot)."""


@dataclass
class Island:
    row: str                 # 'n' or 'p'
    cols: list               # contact columns, left to right
    nets: list               # diffusion net at each contact column
    gates: list              # (gate column, device) between consecutive contacts
    w: float


@dataclass
class Plan:
    step: float                                     # base step (minimum L)
    x0: float
    islands: list = field(default_factory=list)
    gate_cols: dict = field(default_factory=dict)   # column -> gate net
    gate_len: dict = field(default_factory=dict)    # column -> gate L
    gate_devices: dict = field(default_factory=dict)  # column -> {'n': dev, 'p': dev}
    xs: dict = field(default_factory=dict)          # column -> x (gate slots widen with L)
    taps: list = field(default_factory=list)        # columns of 'tap' slots
    straps: list = field(default_factory=list)      # gate columns joined by a poly strap, per group
    no_pad: set = field(default_factory=set)        # gate columns reached through a strap, no contact
    last_col: int = 0

    def x(self, col):
        if col in self.xs:
            return self.xs[col]
        return round(self.xs[self.last_col] + (col - self.last_col) * self.step, 4)


RAILS = ("VGND", "VPWR")


def orient_chain(cell, devices):
    """Node sequence n0..nk along a chain of devices sharing diffusion; PlanError if impossible.
    Where both orientations work, rails go inside and signal nets to the island ends, where they
    can reach the gate row beside a break."""
    options = list(chain_nodes(devices))
    if not options:
        names = " ".join(d.name for d in devices)
        raise PlanError(f"{cell}: devices {names} cannot share one diffusion; add 'break'")
    return min(options, key=lambda nodes: (nodes[0] in RAILS) + (nodes[-1] in RAILS))


def chain_nodes(devices):
    """Each node sequence n0..nk along which the devices, left to right, share one diffusion
    (none when they cannot)."""
    if not devices:
        return
    first = devices[0]
    for start in dict.fromkeys((first.source, first.drain)):
        nodes, ok = [start], True
        for d in devices:
            if nodes[-1] == d.source:
                nodes.append(d.drain)
            elif nodes[-1] == d.drain:
                nodes.append(d.source)
            else:
                ok = False
                break
        if ok:
            yield nodes


def column_step(tech, length):
    """Half the gate pitch: the largest of the contacted pitch (licon.11 both sides of the gate)
    and the pitch at which gate contacts side by side keep poly.2 and li.3."""
    r = tech.rules
    c = r["licon.1"]
    poly_pad = c + 2 * r["licon.8"]
    li_pad = c + 2 * r["li.5"]
    pitch = max(contact_pitch(tech, length), poly_pad + r["poly.2"], li_pad + r["li.3"])
    return math.ceil(pitch / 2 / r["grid"] - 1e-9) * r["grid"]


def strap_step(tech, length):
    """Half the gate pitch of fingers whose gates a poly strap joins (one gate contact for the
    group, so no pad beside each gate): the contacted pitch, licon.11 on both sides."""
    r = tech.rules
    return math.ceil(contact_pitch(tech, length) / 2 / r["grid"] - 1e-9) * r["grid"]


def half_step(tech, length, slots, joined, k, side, padded=False):
    """Gate k's distance to its contact column on `side` (-1 left, 1 right). A gate has a
    contact of its own unless it continues a strap (`joined`, fold.fold_slots). column_step,
    which keeps two gate contacts side by side apart, where gate k and the gate beyond that
    contact both have one, or where no gate is beyond and gate k is in no strap (so cells
    without folding keep their pitch), or everywhere when `padded` (a cell whose straps keep the
    gate contacts' pitch, library.yaml route `straps: padded`, so that every contact has a wide
    li1 cover and a gate contact may sit on any column of its strap); else the contacted
    pitch's half (strap_step)."""
    beyond = k + side
    has_gate_beyond = 0 <= beyond < len(slots) and isinstance(slots[beyond], list)
    in_strap = k in joined or k + 1 in joined
    if padded or (k not in joined and (beyond not in joined if has_gate_beyond else not in_strap)):
        return column_step(tech, length)
    return strap_step(tech, length)


def make_plan(spec, tech):
    r = tech.rules
    try:
        slots, devs, joined = fold_slots(spec, tech)
    except FoldError as e:
        raise PlanError(f"{spec.name}: {e}") from None
    step = column_step(tech, r["poly.1a"])
    check_device_sizes(spec, tech, devs)
    if spec.slots == ["tap"]:
        return tap_cell_plan(tech, step)
    x0 = tech.template.num("columns.edge_clearance") + diff_end_extension(tech)
    plan = Plan(step, x0)
    plan.xs[0] = round(x0, 4)
    runs = {"n": [], "p": []}        # current run per row: list of (gate col, device)
    finished = []

    def close(row):
        if runs[row]:
            finished.append((row, runs[row]))
            runs[row] = []

    pos = 0
    for k, slot in enumerate(slots):
        if slot in ("break", "tap"):
            close("n"); close("p")
            steps = 3 if slot == "break" else int(tech.template.num("tap.steps"))
            for k3 in range(1, steps + 1):
                plan.xs[pos + k3] = round(plan.xs[pos] + k3 * step, 4)
            if slot == "tap":
                plan.taps.append(pos + steps // 2)
            pos += steps
            continue
        gcol = pos + 1
        nets = set()
        plan.gate_devices[gcol] = {}
        lengths = {devs[n].l for n in slot if n not in NO_DEVICE}
        if len(lengths) != 1:
            raise PlanError(f"{spec.name}.slots[{k}]: n and p gates must share one L, got {lengths}")
        plan.gate_len[gcol] = lengths.pop()
        left, right = (half_step(tech, plan.gate_len[gcol], slots, joined, k, side,
                                 spec.route.get("straps") == "padded") for side in (-1, 1))
        plan.xs[gcol] = round(plan.xs[pos] + left, 4)
        plan.xs[gcol + 1] = round(plan.xs[pos] + left + right, 4)
        if k in joined:
            plan.straps[-1].append(gcol)
        elif k + 1 in joined:
            plan.straps.append([gcol])
        if k in joined:         # a strap has one gate contact, on its first gate
            plan.no_pad.add(gcol)
        for row, name in zip("np", slot):
            if name in NO_DEVICE:
                if name == "-":          # '=': the row's diffusion runs on under this gate
                    close(row)
                continue
            runs[row].append((gcol, devs[name]))
            plan.gate_devices[gcol][row] = devs[name]
            nets.add(devs[name].gate)
        if len(nets) != 1:
            raise PlanError(f"{spec.name}.slots[{k}]: n and p gates must share one net, got {nets}")
        plan.gate_cols[gcol] = nets.pop()
        pos += 2
    close("n"); close("p")
    plan.last_col = pos
    for row, run in finished:
        chain = [d for _, d in run]
        widths = {d.w for d in chain}
        if len(widths) != 1:
            raise PlanError(f"{spec.name}: one diffusion island needs one W, got {sorted(widths)}")
        nodes = orient_chain(spec.name, chain)
        cols = [run[0][0] - 1] + [g + 1 for g, _ in run]
        for (g, _), c in zip(run, cols[1:]):
            if c != g + 1:
                raise PlanError(f"{spec.name}: gaps inside an island")
        plan.islands.append(Island(row, cols, nodes, run, widths.pop()))
    spread_signal_contacts(plan, tech)
    check_island_spacing(spec.name, plan, tech)
    return plan


def spread_signal_contacts(plan, tech):
    """Beside a strap, contacts sit at the contacted pitch; a signal's contact there has a wide
    li1 cover (the generator covers a rail's above and below), so two signals' contacts side
    by side in one island move apart to two column steps: every column from the second on
    moves right by the difference."""
    need = 2 * column_step(tech, tech.rules["poly.1a"])
    pairs = sorted((b, a) for isl in plan.islands
                   for (a, na), (b, nb) in zip(zip(isl.cols, isl.nets), zip(isl.cols[1:], isl.nets[1:]))
                   if na not in RAILS and nb not in RAILS)
    for b, a in pairs:
        short = round(need - (plan.x(b) - plan.x(a)), 4)
        if short > 1e-9:
            for col in plan.xs:
                if col >= b:
                    plan.xs[col] = round(plan.xs[col] + short, 4)


def check_device_sizes(spec, tech, devices):
    """Every device (the schematic's as folded: fold.fold_slots) fits the template's
    diffusion anchors; an nfet narrower than the model's smallest nfet_01v8 bin is the narrow
    device Magic extracts (and no narrower than the template allows): a PlanError names the
    device, its W and the limit."""
    t = tech.template
    limits = device_limits(tech)
    narrow_below = t.num("devices.nmos_min_model_w")
    narrow = t.get("devices.nmos_narrow", kind=str)
    least = t.num("devices.nmos_min_w") if "nmos_min_w" in t.get("devices") else narrow_below
    for d in devices.values():
        if d.w > limits[d.kind] + 1e-9:
            raise PlanError(f"{spec.name}: {d.name} W {d.w:g} um is wider than the largest "
                            f"{d.kind}fet of {t.path.name} ({limits[d.kind]:g} um): fold it")
        if d.kind != "n":
            continue
        if d.w < least - 1e-9:
            raise PlanError(f"{spec.name}: {d.name} W {d.w:g} um is below the narrowest nfet "
                            f"of {t.path.name} ({least:g} um)")
        is_narrow = d.model.lower() == narrow.lower()
        if (d.w < narrow_below - 1e-9) != is_narrow:
            want = narrow if d.w < narrow_below - 1e-9 else t.get("devices.nmos", kind=str)
            raise PlanError(f"{spec.name}: {d.name} W {d.w:g} um must be {want} (what Magic "
                            f"extracts at that width), the schematic says {d.model}")


def tap_cell_plan(tech, step):
    """A tap cell: one tap column in the middle of the narrowest implant window (the cell is
    the window, template tap.window_width, rounded up to sites)."""
    half = tech.template.num("tap.window_width") / 2
    plan = Plan(step, half)
    plan.xs[0] = round(half, 4)
    plan.taps = [0]
    return plan


def check_island_spacing(cell, plan, tech):
    """Islands in one row keep difftap.3 between them."""
    gap_needed = tech.rules["difftap.3"]
    ext = diff_end_extension(tech)
    for row in "np":
        isl = sorted((i for i in plan.islands if i.row == row), key=lambda i: i.cols[0])
        for a, b in zip(isl, isl[1:]):
            gap = plan.x(b.cols[0]) - plan.x(a.cols[-1]) - 2 * ext
            if gap < gap_needed - 1e-9:
                raise PlanError(f"{cell}: {row} islands at columns {a.cols[-1]} and {b.cols[0]} "
                                f"are {gap:.3f} um apart (difftap.3 needs {gap_needed}); add 'break'")


def cell_width(plan, tech, extra_sites=0, sites=0):
    """Width in um: the columns' need rounded up to sites, plus extra_sites; a cell with a
    fixed width (`sites`, fill and decap) gets exactly that or a PlanError if it needs more."""
    site = tech.template.site_width
    need = plan.x(plan.last_col) + plan.x0 if (plan.islands or plan.taps) else 0.0
    least = math.ceil(need / site - 1e-9)
    if sites:
        if least > sites:
            raise PlanError(f"needs {least} sites ({need:.3f} um), its 'sites' is {sites}")
        return round(sites * site, 4)
    return round((least + extra_sites) * site, 4)
