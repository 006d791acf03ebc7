"""Placement intent read from a layout: library.yaml's slots, breaks, taps and matched sets.

- slot: the devices on one poly column, left to right: [nmos, pmos] by schematic name ('-' for
  none, '=' for none where that row's diffusion runs on under the column); an nmos and a pmos
  form one slot only when one poly shape is the gate of both, above one another (a poly strap
  joins fingers side by side into one shape: each is its own slot);
- break: between two slots, a strip across the whole cell height with no diffusion in either
  row (and no tap). The generator draws a break three column steps wide (plan.py), so a wider
  strip counts as that many breaks (mcc4's double break); a narrower one drawn by hand is one;
- tap: a tap column (ntap and ptap diffusion) between slots, or the whole of a tap cell;
- matched set: a current mirror drawn matched. Its devices are of one type and share a gate
  net and a source net, at least one is diode-connected (gate on its drain) and one is not; it
  is matched when all have equal L and finger width, the same gate orientation and sit in
  consecutive slots with no break or tap between them. A mirror that misses one of these is
  named in `unmatched`, so the retargeter knows it is not copying a matched pair.
Source and drain alternate along a shared diffusion, so the side of the source is reported
per device, not required equal within a set.
"""
from dataclasses import dataclass, field

import klayout.db as db

from ..layout.plan import column_step
from ..pcells.mos import diff_end_extension
from . import RetargetError

BREAK_STEPS = 3          # columns a 'break' slot takes in the generator (plan.make_plan)


@dataclass
class Intent:
    """A cell's placement intent as read from its layout."""
    name: str
    slots: list
    pins: list = field(default_factory=list)         # interface order: the schematic's .subckt
    matched: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)      # schematic name -> geometry read
    unmatched: list = field(default_factory=list)    # mirrors not drawn matched (why)
    width: float = 0.0                               # the cell outline's width (um)

    def entry(self):
        """The library.yaml fields this intent fills."""
        out = {"name": self.name, "pins": self.pins, "slots": self.slots}
        if self.matched:
            out["matched"] = self.matched
        return out


def columns(read, names):
    """Slots as (x0, x1, {'n': name, 'p': name}) left to right: gates on one poly shape whose
    x ranges overlap share a slot (fingers joined by a poly strap are one shape, side by side)."""
    polys = list(read.regions["poly"].each())
    by_poly = {}
    for i, d in enumerate(read.devices):
        if not d.vertical:
            raise RetargetError(f"{read.gds}: {read.cell}: {names[i]} has a horizontal gate; "
                                "slots are vertical poly columns")
        centre = db.Point(round(d.x / read.dbu), round(d.y / read.dbu))
        owner = next(k for k, p in enumerate(polys) if p.inside(centre))
        by_poly.setdefault(owner, []).append(i)
    cols = []
    for members in by_poly.values():
        for column in _side_by_side(read, members):
            rows = {}
            for i in column:
                d = read.devices[i]
                if d.kind in rows:
                    others = sorted(names[j] for j in column if read.devices[j].kind == d.kind)
                    raise RetargetError(f"{read.gds}: {read.cell}: {', '.join(others)} share one "
                                        f"poly column in the {d.kind} row; a slot has one device per row")
                rows[d.kind] = names[i]
            x0 = min(read.devices[i].gate[0] for i in column)
            x1 = max(read.devices[i].gate[2] for i in column)
            cols.append((x0, x1, rows))
    cols.sort(key=lambda c: (c[0], "n" not in c[2]))
    return cols


def _side_by_side(read, members):
    """The devices of one poly shape grouped by overlapping gate x ranges, left to right."""
    groups = []
    for i in sorted(members, key=lambda i: read.devices[i].gate[0]):
        g = read.devices[i].gate
        if groups and g[0] < groups[-1][1] - 1e-9:
            groups[-1][0].append(i)
            groups[-1][1] = max(groups[-1][1], g[2])
        else:
            groups.append([[i], g[2]])
    return [members for members, _ in groups]


def _spans(region, dbu):
    """Merged x intervals (um) covered by a region."""
    spans = []
    for p in sorted(region.each_merged(), key=lambda p: p.bbox().left):
        a, b = p.bbox().left * dbu, p.bbox().right * dbu
        if spans and a <= spans[-1][1] + 1e-9:
            spans[-1][1] = max(spans[-1][1], b)
        else:
            spans.append([a, b])
    return spans


def _between(read, x0, x1, tech):
    """The separators in the strip x0..x1 between two slots (or a cell edge): 'tap' per tap
    column, else 'break' as many times as the widest diffusion-free gap holds break widths."""
    taps = [s for s in _spans(read.regions["tap"], read.dbu) if x0 < (s[0] + s[1]) / 2 < x1]
    if taps:
        return ["tap"] * len(taps)
    covered = [s for s in _spans(read.regions["diff"], read.dbu) if s[1] > x0 and s[0] < x1]
    gaps, at = [], x0
    for a, b in covered:
        if a > at + 1e-9:
            gaps.append(a - at)
        at = max(at, b)
    if at < x1 - 1e-9:
        gaps.append(x1 - at)
    if not gaps:
        return []
    step = column_step(tech, tech.rules["poly.1a"])
    width = (max(gaps) + 2 * diff_end_extension(tech)) / (BREAK_STEPS * step)
    return ["break"] * max(1, round(width))


def _runs_on(read, x0, x1, row):
    """Whether the diffusion of `row` ('n' or 'p') runs on under the gate strip x0..x1 of a
    slot without a device in that row ('='), at the height of that row's nearest device."""
    ys = sorted((abs(d.x - (x0 + x1) / 2), d.y) for d in read.devices if d.kind == row)
    if not ys:
        return False
    y = round(ys[0][1] / read.dbu)
    line = db.Region(db.Box(round(x0 / read.dbu), y, round(x1 / read.dbu), y + 1))
    return (line - read.regions["diff"]).is_empty()


def slots(read, names, tech):
    """library.yaml slots from the recognized devices (names: layout index -> schematic name)."""
    cols = columns(read, names)
    if not cols:
        taps = _spans(read.regions["tap"], read.dbu)
        return ["tap"] * len(taps)
    out = []
    box = read.box(read.regions["prBoundary"])
    edges = [box[0]] + [c for col in cols for c in (col[0], col[1])] + [box[2]]
    for k, col in enumerate(cols):
        sep = _between(read, edges[2 * k], edges[2 * k + 1], tech)
        out += [s for s in sep if s == "tap" or k > 0]     # diffusion ends at the cell edge
        out.append([col[2][row] if row in col[2] else
                    ("=" if _runs_on(read, col[0], col[1], row) else "-") for row in "np"])
    out += [s for s in _between(read, edges[-2], edges[-1], tech) if s == "tap"]
    return out


def mirrors(read, names):
    """Current mirrors, each as its device names left to right: the devices of one type on
    the gate net and source net of a diode-connected device, when one of them is not a diode."""
    dev = {names[i]: d for i, d in enumerate(read.devices)}
    keys = set()
    for d in dev.values():
        for here, there in (("D", "S"), ("S", "D")):
            if d.nets["G"] == d.nets[here] != d.nets[there]:
                keys.add((d.kind, d.nets["G"], d.nets[there]))
    out = []
    for kind, gate, source in sorted(keys):
        members = [n for n, d in dev.items() if d.kind == kind and d.nets["G"] == gate
                   and source in (d.nets["S"], d.nets["D"])]
        diodes = [n for n in members if gate in (dev[n].nets["S"], dev[n].nets["D"])]
        if diodes and len(diodes) < len(members):
            out.append(sorted(members, key=lambda n: (dev[n].x, dev[n].y)))
    return out


def why_unmatched(group, dev, slot_list):
    """None if the group is drawn matched, else what breaks it."""
    ls = {dev[n].l for n in group}
    ws = {dev[n].w for n in group}
    orient = {dev[n].vertical for n in group}
    if len(ls) > 1:
        return f"L differ ({', '.join(f'{v:g}' for v in sorted(ls))})"
    if len(ws) > 1:
        return f"finger widths differ ({', '.join(f'{v:g}' for v in sorted(ws))})"
    if len(orient) > 1:
        return "gate orientations differ"
    where = [k for k, s in enumerate(slot_list) if isinstance(s, list) and set(s) & set(group)]
    if where != list(range(where[0], where[0] + len(where))) or len(where) != len(group):
        return "not in consecutive slots"
    return None


def read_intent(read, names, schematic, tech, name):
    """The Intent of a recognized cell whose devices are named after `schematic` (names:
    layout index -> schematic device name)."""
    slot_list = slots(read, names, tech)
    dev = {names[i]: d for i, d in enumerate(read.devices)}
    box = read.box(read.regions["prBoundary"])
    intent = Intent(name, slot_list, list(schematic.ports), width=round(box[2] - box[0], 4))
    for group in mirrors(read, names):
        why = why_unmatched(group, dev, slot_list)
        if why:
            intent.unmatched.append(f"{', '.join(group)}: {why}")
        else:
            intent.matched.append(group)
    for n, d in sorted(dev.items(), key=lambda kv: (kv[1].x, kv[1].y)):
        source = _source_side(d, schematic.devices[n].source)
        intent.devices[n] = {"model": d.model, "w": d.w, "l": d.l, "x": d.x, "y": d.y,
                             "gate": "vertical" if d.vertical else "horizontal", "source": source}
    return intent


def _source_side(d, source_net):
    """The side of the gate where the schematic's source is ('either' when both sides are
    that net)."""
    sides = [d.sides[t] for t in ("S", "D") if d.nets[t] == source_net]
    return sides[0] if len(sides) == 1 else "either"
