"""Pin access, checked on the LEF abstract: can a block router leave every signal pin upwards?
- on li1: a position where the kit's mcon via (L1M1_PR*: the cut inside the pin, a met1 pad
  around it) lands with met1 spacing to every other met1 shape of the cell (OBS, rails, other
  pins), and from which a met1 wire leaves in one direction (the escape of
  uvt/tech/template_272.yaml pin_access, what TritonRoute requires), the via stack on its end
  (template pin_access.escape_pad_met2) keeping met2 spacing to the cell's met2;
- on the pin's met1: a point where that via stack (M1M2_PR met1 pad, the stack's met2) keeps
  met1 and met2 spacing to the cell's other metal;
- on the pin's met2 (a cell that routes on met2): a point where the stack's met2 keeps met2
  spacing to the cell's other met2.
The pin's own metal never blocks it (measured: with a pin's own met2 written as OBS, TritonRoute
reached four PENC8 inputs only by met1 across the VPWR rail). A pin with none names the cell,
the pin and the shapes in the way; a signal pin with no li1, met1 or met2 rectangle to judge
is a problem too (power pins, skipped by name, are the rails'). The LEF is read strictly
(uvt.views.lef.read_lef). Numbers are the kit's: the via definitions of the tech LEF,
met1 spacing (m1.2) and met2 spacing (m2.2).
"""
import re
from dataclasses import dataclass
from pathlib import Path

from . import KIT_TECH_LEF
from ..cells import POWER_PORTS
from ..views.lef import read_lef

MET1_SPACING = 0.14     # m1.2
MET2_SPACING = 0.14     # m2.2
STEP = 0.005            # manufacturing grid
JUDGED_LAYERS = ("li1", "met1", "met2")     # the layers a pin is reached on (pin_reachable)


@dataclass
class PinProblem:
    cell: str
    pin: str
    blockers: list      # met1 and met2 rectangles in the way of every via position
    reason: str = ""    # set when the pin could not be judged at all

    def __str__(self):
        if self.reason:
            return f"{self.cell}/{self.pin}: {self.reason}"
        rects = "; ".join(" ".join(f"{v:.3f}" for v in r) for r in self.blockers[:3])
        return (f"{self.cell}/{self.pin}: no via stack (mcon landing and escape, or on its met1 or "
                f"met2) clear of the cell's other metal (blocked by {rects})")


def mcon_vias(tlef=KIT_TECH_LEF):
    """[(cut half-size, met1 pad half-x, half-y)] of the L1M1_PR vias."""
    text = tlef.read_text()
    out = []
    for body in re.findall(r"VIA L1M1_PR\S* DEFAULT(.*?)END", text, re.S):
        cut = re.search(r"LAYER mcon ;\s*RECT (\S+) (\S+) (\S+) (\S+)", body)
        pad = re.search(r"LAYER met1 ;\s*RECT (\S+) (\S+) (\S+) (\S+)", body)
        if not cut or not pad:
            raise ValueError(f"{tlef}: an L1M1_PR via without its mcon cut or met1 pad")
        out.append((float(cut.group(3)), float(pad.group(3)), float(pad.group(4))))
    if not out:
        raise ValueError(f"{tlef}: no L1M1_PR via (the mcon vias a router lands on pins with)")
    return sorted(set(out))


def read_macros(lef_path):
    """{macro: {'pins': {pin: [(layer, rect)]}, 'met1': [rect], 'met2': [rect]}} (met1 and met2:
    OBS and every pin's), read by uvt.views.lef.read_lef: a garbled RECT, a PIN or MACRO never
    ENDed or a truncated file raises LefError naming the file."""
    out = {}
    for name, m in read_lef(lef_path).items():
        shapes = [s for rects in m["pins"].values() for s in rects] + m["obs"]
        out[name] = {"pins": m["pins"], **{layer: [r for lay, r in shapes if lay == layer]
                                           for layer in ("met1", "met2")}}
    return out


def _gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def _positions(rect, half):
    x0, y0, x1, y1 = rect
    nx = int(round((x1 - x0 - 2 * half) / STEP))
    ny = int(round((y1 - y0 - 2 * half) / STEP))
    for i in range(nx + 1):
        for j in range(ny + 1):
            yield x0 + half + i * STEP, y0 + half + j * STEP


def escape_boxes(cx, cy, escape=None):
    """[(met1 box, met2 box)] (N, S, E, W) by which a router leaves a via at (cx, cy): a met1
    wire of one escape length ending in a via pad, and the met2 of the via stack on that pad
    (template pin_access)."""
    if escape is None:
        escape = _escape()
    length, (px, py), half, (qx, qy) = escape
    out = []
    for dx, dy in ((0, 1), (0, -1), (1, 0), (-1, 0)):
        ex, ey = cx + dx * length, cy + dy * length
        out.append(((min(cx - half, ex - px / 2), min(cy - half, ey - py / 2),
                     max(cx + half, ex + px / 2), max(cy + half, ey + py / 2)),
                    (ex - qx / 2, ey - qy / 2, ex + qx / 2, ey + qy / 2)))
    return out


def _escape():
    from ..tech import Tech
    tech = Tech()
    t = tech.template
    pad = [float(v) for v in t.get("pin_access.escape_pad", kind=list)]
    pad2 = [float(v) for v in t.get("pin_access.escape_pad_met2", kind=list)]
    return t.num("pin_access.escape"), pad, tech.rules["m1.1"] / 2, pad2


def _clear(box, shapes, spacing=MET1_SPACING):
    return [m for m in shapes if _gap(box, m) < spacing - 1e-9]


def _near(rect, shapes, reach):
    """The shapes within `reach` of rect (a prefilter for the position scans)."""
    return [m for m in shapes if _gap(rect, m) < reach]


def _lands_on_li1(rect, met1, met2, vias, escape):
    """An mcon via on this li1 rect with its met1 pad clear and a clear escape; else blockers."""
    blockers = set()
    for cut, px, py in vias:
        for cx, cy in _positions(rect, cut):
            bad = _clear((cx - px, cy - py, cx + px, cy + py), met1)
            if not bad:
                ways = [_clear(b1, met1) + _clear(b2, met2, MET2_SPACING)
                        for b1, b2 in escape_boxes(cx, cy, escape)]
                if any(not w for w in ways):
                    return True, []
                bad = [m for w in ways for m in w]
            blockers.update(bad)
    return False, blockers


def _stacks_on(rect, pads):
    """A via stack up from a point of this pin rect: each of its `pads` ((w, h), the cell's
    other shapes on that layer, spacing) centred there clear of those shapes; else blockers."""
    pads = [(w, h, _near(rect, shapes, 1.0), space) for (w, h), shapes, space in pads]
    blockers = set()
    for cx, cy in _positions(rect, 0.0):
        bad = [m for w, h, shapes, space in pads
               for m in _clear((cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2), shapes, space)]
        if not bad:
            return True, []
        blockers.update(bad)
    return False, blockers


def pin_reachable(rects, met1, vias, escape=None, met2=()):
    """(True, []) if a router can leave the pin upwards, else (False, blockers): an mcon via on
    its li1 with a clear escape, or a via stack on its met1 or its met2 (each with the via's
    pads clear of the cell's other metal: `met1` and `met2` are every shape of the cell, the
    pin's own are taken out here)."""
    escape = escape or _escape()
    own = {layer: {r for l, r in rects if l == layer} for layer in ("met1", "met2")}
    other1 = [m for m in met1 if m not in own["met1"]]
    other2 = [m for m in met2 if m not in own["met2"]]
    blockers = set()
    for layer, rect in rects:
        if layer == "li1":
            ok, bad = _lands_on_li1(rect, other1, other2, vias, escape)
        elif layer == "met1":       # M1M2_PR met1 pad and the stack's met2
            ok, bad = _stacks_on(rect, [(escape[1], other1, MET1_SPACING),
                                        (escape[3], other2, MET2_SPACING)])
        elif layer == "met2":       # the stack's met2 (template pin_access.escape_pad_met2)
            ok, bad = _stacks_on(rect, [(escape[3], other2, MET2_SPACING)])
        else:
            continue
        if ok:
            return True, []
        blockers.update(bad)
    return False, sorted(blockers)


def check_lef(lef_path, signal_only=True):
    """PinProblem for every signal pin that met1 cannot reach, and for every signal pin with no
    li1, met1 or met2 rectangle to judge (power pins, by name, are checked with the rails)."""
    vias, escape = mcon_vias(), _escape()
    problems = []
    for name, m in read_macros(Path(lef_path)).items():
        for pin, rects in m["pins"].items():
            if pin in POWER_PORTS:
                continue
            if not any(layer in JUDGED_LAYERS for layer, _ in rects):
                problems.append(PinProblem(name, pin, [], reason=f"no {', '.join(JUDGED_LAYERS)} "
                                           f"rectangle in {lef_path} to reach it on"))
                continue
            ok, blockers = pin_reachable(rects, m["met1"], vias, escape, m["met2"])
            if not ok:
                problems.append(PinProblem(name, pin, blockers))
    return problems
