"""Rebuild a cell read from its layout on another row template: the retargeter's second half.

From the source cell's placement intent (reader.read_cell: its slots, in the order they are
drawn) and its schematic, the dense cell is:
- its schematic, written here from the source schematic, never from a layout: every device keeps
  its L; a device wider than the template's largest nfet or pfet becomes its fingers (named by
  fold.finger_name, each on the manufacturing grid, so their total W is the source W within the
  grid rounding of each finger), and an nfet finger that would fall below the template's
  narrowest nfet is that narrowest width (fold.fold with widen), with the model Magic extracts
  at the finger's width. Every difference from the source is a Change;
- its slots, the source slots with the fingers placed by each of arrangements() in turn, with
  each router option of ROUTES, the first that plans and routes (so the source order is kept
  where it routes);
- the layout, drawn by the shared generator (layout/generator.py) on the template.
A device the template cannot hold (an nfet below its narrowest) is a RetargetError naming the
device and the limit.
"""
from dataclasses import dataclass, replace
from pathlib import Path
import re

from ..cells import CellSpec, read_schematic
from ..layout.fold import device_limits, finger_name, fold
from ..layout.generator import generate
from ..layout.plan import RAILS, PlanError, chain_nodes, make_plan
from ..layout.router import RouteError
from . import RetargetError


@dataclass(frozen=True)
class Change:
    """A device of the source schematic as the dense schematic writes it."""
    device: str
    source_w: float
    source_model: str
    fingers: int
    finger_w: float
    model: str
    widened: bool        # the fingers are the narrowest nfet, wider than W / fingers

    @property
    def w(self):
        return round(self.fingers * self.finger_w, 4)

    def text(self):
        model = "" if self.model == self.source_model else f", {self.source_model} -> {self.model}"
        widened = " (fingers at the narrowest nfet)" if self.widened else ""
        return (f"{self.device} W {self.source_w:g} -> {self.fingers} x {self.finger_w:g} = "
                f"{self.w:g} um{widened}{model}")


def dense_devices(schematic, tech):
    """({device: [finger Devices]} of the devices that do not fit tech's template, [Change]):
    RetargetError for an nfet narrower than the template's narrowest."""
    t = tech.template
    least = t.num("devices.nmos_min_w") if "nmos_min_w" in t.get("devices") else \
        t.num("devices.nmos_min_model_w")
    limits = device_limits(tech)
    folded, changes = {}, []
    for dev, d in schematic.devices.items():
        if d.kind == "n" and d.w < least - 1e-9:
            raise RetargetError(f"{schematic.name}: {dev} nfet W {d.w:g} um is below the narrowest "
                                f"nfet of {t.path.name} ({least:g} um): it does not fit")
        if d.w <= limits[d.kind] + 1e-9:
            continue
        f = fold(d.w, d.kind, tech, d.model if d.kind == "p" else None, widen=True)
        folded[dev] = [replace(d, name=finger_name(dev, k), w=f.w, model=f.model)
                       for k in range(f.count)]
        widened = f.count * f.w > d.w + f.count * tech.rules["grid"] / 2 + 1e-9
        changes.append(Change(dev, d.w, d.model, f.count, f.w, f.model, widened))
    return folded, changes


def _runs(slots):
    """The slots split at breaks and taps: runs (lists of slots) and the separators between."""
    runs, cur = [], []
    for s in slots:
        if s in ("break", "tap"):
            runs += [cur, s]
            cur = []
        else:
            cur.append(s)
    return runs + [cur]


def _finger_columns(slot, folded, k):
    """The slot's k-th column of fingers (None in a row whose device has fewer), or None past
    the last."""
    names = [[f.name for f in folded[n]] if n in folded else [n] for n in slot]
    if k >= max(len(ns) for ns in names):
        return None
    return [ns[k] if k < len(ns) and ns[k] != "-" else None for ns in names]


def _fill(columns):
    """Columns of one run with None where a row has no device: '=' between two devices of that
    row (its diffusion runs on under the column), else '-'."""
    out = [list(c) for c in columns]
    for r in range(2):
        placed = [k for k, c in enumerate(columns) if c[r] is not None]
        for k, c in enumerate(out):
            if c[r] is None:
                c[r] = "=" if placed and placed[0] < k < placed[-1] else "-"
    return out


def _arrange(slots, order):
    """The slots with each run's columns as `order` (run -> columns with None) gives them."""
    out = []
    for run in _runs(slots):
        out += [run] if run in ("break", "tap") else _fill(order(run))
    return out


def adjacent(slots, folded):
    """Source order, each folded slot's fingers side by side (one poly strap each)."""
    return _arrange(slots, lambda run: _source_columns(run, folded))


def mirrored(slots, folded):
    """Source order for every slot's first fingers, then back in reverse order for the second,
    forward again for the third (each run between breaks and taps): every finger pass is the
    source's diffusion chain walked forwards or backwards, so a chain that cannot go on with two
    fingers side by side (three devices without a common net) still shares one diffusion."""
    def order(run):
        cols, k = [], 0
        while (layer := [c for s in run if (c := _finger_columns(s, folded, k)) is not None]):
            cols += layer[::-1] if k % 2 else layer
            k += 1
        return cols
    return _arrange(slots, order)


WALK_LIMIT = 20000       # steps of the search for diffusion walks of one run (a count, not time)
WALKS_TRIED = 6          # walks of the wider row routed per cell, the best first


def walks(slots, folded, schematic):
    """Arrangements in which, in each run, the row with more fingers walks its fingers as one
    diffusion chain in any order (each finger starts on the net the one before ends on; a
    device's fingers in name order, so side by side they are strapped) and each device of the
    other row sits under a finger of its own slot, that row chained with '=' between: the best
    WALKS_TRIED by _walk_score. A run that cannot be walked so keeps the source order."""
    options = []
    for run in _runs(slots):
        if run in ("break", "tap"):
            options.append([[run]])
            continue
        count = [sum(len(folded.get(s[r], [s[r]])) for s in run if s[r] != "-") for r in range(2)]
        found = _walk_columns(run, 0 if count[0] > count[1] else 1, folded, schematic)
        options.append(found or [_fill(_source_columns(run, folded))])
    return [[x for opts in options for x in opts[min(k, len(opts) - 1)]]
            for k in range(max(len(o) for o in options))]


def _source_columns(run, folded):
    cols = []
    for s in run:
        k = 0
        while (c := _finger_columns(s, folded, k)) is not None:
            cols.append(c)
            k += 1
    return cols


def _walk_columns(run, row, folded, schematic):
    """The best column lists of one run (see walks), filled; [] if none."""
    other = 1 - row
    if any(s[row] == "-" for s in run) or any(s[other] in folded for s in run):
        return []
    order = [s[row] for s in run]
    fingers = {d: [f.name for f in folded[d]] if d in folded else [d] for d in order}
    devs = schematic.devices
    found, steps = [], [0]

    def dfs(seq, nodes, left):
        steps[0] += 1
        if steps[0] > WALK_LIMIT:
            return
        if not any(left.values()):
            found.append((tuple(seq), tuple(nodes)))
            return
        for d in order:
            if not left[d]:
                continue
            dev = devs[d]
            for a, b in dict.fromkeys(((dev.source, dev.drain), (dev.drain, dev.source))):
                if not nodes or a == nodes[-1]:
                    seq.append(left[d].pop(0))
                    dfs(seq, (nodes or [a]) + [b], left)
                    left[d].insert(0, seq.pop())
    dfs([], [], {d: list(f) for d, f in fingers.items()})
    owner = {f: d for d, fs in fingers.items() for f in fs}
    scored = sorted(dict.fromkeys(found), key=lambda wn: _walk_score(*wn, owner, order, devs))
    out = []
    for walk, _ in scored:
        cols = _place_other(walk, owner, run, row, devs)
        if cols is not None:
            out.append(_fill(cols))
        if len(out) == WALKS_TRIED:
            break
    return out


def _walk_score(walk, nodes, owner, order, devs):
    """(signal contacts between two fingers of one strap, gate contacts, devices out of source
    order, spread of the gate nets' columns): a signal between strapped fingers has the gate
    contact beside it and no way down through the gate row."""
    joints = [k for k in range(1, len(walk)) if owner[walk[k - 1]] == owner[walk[k]]]
    enclosed = sum(nodes[k] not in RAILS for k in joints)
    pads = 1 + sum(owner[a] != owner[b] for a, b in zip(walk, walk[1:]))
    first = list(dict.fromkeys(owner[f] for f in walk))
    out_of_order = sum(1 for i, a in enumerate(first) for b in first[i + 1:]
                       if order.index(a) > order.index(b))
    cols = {}
    for k, f in enumerate(walk):
        cols.setdefault(devs[owner[f]].gate, []).append(k)
    return enclosed, pads, out_of_order, sum(max(c) - min(c) for c in cols.values())


def _place_other(walk, owner, run, row, devs):
    """Columns of `walk` with each other-row device of the run under a finger of its slot's
    device, the first choice (earliest columns) from which that row chains left to right;
    None if there is none."""
    other = 1 - row
    under = [(s[other], [k for k, f in enumerate(walk) if owner[f] == s[row]])
             for s in run if s[other] != "-"]
    chosen = None
    for choice in _choices(under):
        seq = sorted(choice, key=lambda c: c[1])
        shares = next(chain_nodes([devs[d] for d, _ in seq]), None)
        if len({k for _, k in seq}) == len(seq) and shares:
            chosen = seq
            break
    if chosen is None and under:
        return None
    cols = [[f, None] if row == 0 else [None, f] for f in walk]
    for d, k in chosen or []:
        cols[k][other] = d
    return cols


def _choices(items):
    """Every choice of one column per device ([(device, columns)]), earliest columns first."""
    if not items:
        yield []
        return
    (d, ks), rest = items[0], items[1:]
    for k in ks:
        for tail in _choices(rest):
            yield [(d, k)] + tail


def arrangements(slots, folded, schematic):
    """[(name, slots)] to try in turn: source order, fingers mirrored, then the diffusion
    walks (walks); each distinct one once."""
    out = [("source order", adjacent(slots, folded)), ("fingers mirrored", mirrored(slots, folded))]
    out += [(f"walk {k + 1}", w) for k, w in enumerate(walks(slots, folded, schematic))]
    seen, unique = set(), []
    for name, s in out:
        if repr(s) not in seen:
            seen.add(repr(s))
            unique.append((name, s))
    return unique


# router options (library.yaml `route`) tried in turn for each arrangement: gate contacts on
# their gates, then moved clear of the pfet contacts that must come down (generator.gate_pads),
# then the straps at the gate contacts' pitch (plan.half_step) with both
ROUTES = ({}, {"pads": ["clear"]}, {"straps": "padded", "pads": ["on gate", "clear"]})


def route_text(route):
    return ", ".join(f"{k} {' / '.join(v) if isinstance(v, list) else v}"
                     for k, v in route.items()) or "gate contacts on their gates"


def schematic_text(schematic, folded, name, source):
    """The dense cell's SPICE subckt: the source schematic's devices in its order, each
    folded device as its fingers."""
    lines = [f"* {name}: written by uvt.retarget from {source} ({schematic.name}); do not edit,",
             "* make retarget rewrites it. Folded devices are written as their fingers.",
             f".subckt {name} {' '.join(schematic.ports)}"]
    for dev, d in schematic.devices.items():
        for f in folded.get(dev, [d]):
            lines.append(f"{f.name} {f.drain} {f.gate} {f.source} {f.body} {f.model} "
                         f"w={f.w:g} l={f.l:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@dataclass
class Rebuilt:
    """A cell rebuilt on a template: its spec (slots, schematic), the layout, how the fingers
    were placed and what changed."""
    spec: CellSpec
    layout: object
    arrangement: str
    changes: list
    tried: list          # (arrangement, why it failed) before the one used


def rebuild(intent, schematic, source, library, name, tech, fields):
    """The Rebuilt cell `library`__`name` on tech's template from a source cell's Intent and its
    schematic (read from `source`); fields: function, kit of the library entry."""
    full = f"{library}__{name}"
    folded, changes = dense_devices(schematic, tech)
    text = schematic_text(schematic, folded, full, source)
    dense = read_schematic(Path(f"{full}.spice"), full, text)
    tried = []
    for label, slots in arrangements(intent.slots, folded, schematic):
        for route in ROUTES:
            spec = CellSpec(name, library, Path(f"{full}.spice"), slots, fields["kit"], dense,
                            fields["function"], text, route=dict(route),
                            template=tech.template.path, pins=intent.pins)
            how = f"{label}, {route_text(route)}"
            try:
                make_plan(spec, tech)
                layout = generate(spec, tech)
            except PlanError as e:
                tried.append((how, str(e)))
                break
            except RouteError as e:
                tried.append((how, str(e)))
                continue
            return Rebuilt(spec, layout, how, changes, tried)
    raise RetargetError(f"{full} does not fit {tech.template.path.name}: {len(tried)} placements "
                        f"of its fingers tried, none plans and routes; {failure_summary(tried)}")


def failure_summary(tried):
    """What the tried placements ran into: the nets the router found no path for (with how
    many placements each stopped), and the placements whose plan failed."""
    nets, plans = {}, 0
    for _, why in tried:
        found = re.findall(r"net (\S+): no path", why)
        for net in dict.fromkeys(found):
            nets[net] = nets.get(net, 0) + 1
        plans += not found
    parts = [f"no path for net {n} in {k}" for n, k in sorted(nets.items(), key=lambda kv: -kv[1])]
    if plans:
        parts.append(f"{plans} other failures (first: {next(w for _, w in tried if 'no path' not in w)})")
    return "; ".join(parts)
