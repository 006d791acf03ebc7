"""Folding: a device wider than the template's largest nfet or pfet becomes parallel fingers.

fold(w, kind, tech): n is the least finger count whose finger width, W / n rounded to the
manufacturing grid (ties up), fits the template's largest device of that kind (device_limits);
fingers are drawn on the grid because an off-grid finger is snapped by the layout and its W no
longer matches the schematic's in LVS. Rounding to the nearest grid step keeps the fingers' total
within n * grid / 2 of W; with every finger at least the template's narrowest nfet (0.36 um on
2.38 um) that is under netgen's 1 % W tolerance, so LVS compares a folded layout with the
unfolded schematic (netgen adds parallel fingers' W). An nfet finger narrower than the narrowest
nfet the template allows is a FoldError; one under the smallest nfet_01v8 model bin is the narrow
device Magic extracts (Fold.model says which).

fold_slots(spec, tech): the placement intent with every folded device's slot repeated once per
finger, so the fingers sit in adjacent columns and share diffusion (plan.make_plan). The
fingers' gates are joined by a poly strap along the gate contact row with one contact for the
group, so they sit at the contacted gate pitch (licon.11 on both sides of each gate) rather
than at the pitch of a gate pad per column.
"""
from dataclasses import dataclass, replace
import re


class FoldError(ValueError):
    """A device that cannot be folded on this template (names the width and the limit)."""


@dataclass(frozen=True)
class Fold:
    count: int        # fingers
    w: float          # finger width (um, on the grid)
    model: str        # the model Magic extracts at that width on this template

    @property
    def total(self):
        return round(self.count * self.w, 4)


def _units(value, grid):
    return int(round(value / grid))


def device_limits(tech):
    """{'n': largest nfet, 'p': largest pfet} that fit the template without folding (um)."""
    t = tech.template
    return {"n": round(t.num("devices.ndiff_max_top") - t.num("devices.ndiff_bottom"), 4),
            "p": round(t.num("devices.pdiff_top") - t.num("devices.pdiff_min_bottom"), 4)}


def fold(w, kind, tech, model=None, widen=False):
    """Fold a device of width `w` (um) and `kind` ('n' or 'p') for tech's template. An nfet
    finger narrower than the template allows is a FoldError, or with `widen` (the retargeter,
    which writes the fingers into the schematic it makes) that narrowest width."""
    t, grid = tech.template, tech.rules["grid"]
    limit = _units(device_limits(tech)[kind], grid)
    wu = _units(w, grid)
    if wu <= 0:
        raise FoldError(f"W {w:g} um: nothing to fold")
    count = next(n for n in range(1, wu + 1) if (wu + n // 2) // n <= limit)
    finger = round((wu + count // 2) // count * grid, 4)
    if kind == "p":
        return Fold(count, finger, model or t.get("devices.pmos", kind=str))
    least = t.num("devices.nmos_min_w") if "nmos_min_w" in t.get("devices") else \
        t.num("devices.nmos_min_model_w")
    if finger < least - 1e-9 and widen:
        finger = least
    elif finger < least - 1e-9:
        raise FoldError(f"nfet W {w:g} um in {count} fingers of {finger:g} um: below the "
                        f"narrowest nfet of {t.path.name} ({least:g} um)")
    narrow = finger < t.num("devices.nmos_min_model_w") - 1e-9
    return Fold(count, finger, t.get("devices.nmos_narrow" if narrow else "devices.nmos", kind=str))


def finger_name(device, k):
    """The k-th finger (0-based) of a folded schematic device."""
    return f"{device}_f{k}"


def finger_owner(name):
    """(device, k) of a name finger_name gives, else None."""
    m = re.fullmatch(r"(.+)_f(\d+)", name)
    return (m.group(1), int(m.group(2))) if m else None


def fold_devices(spec, tech):
    """{device: [finger Devices]} for every schematic device that does not fit the template;
    FoldError if its fingers would not be the device's own model (the schematic would then
    disagree with what Magic extracts: write the fingers into the schematic)."""
    return _fold_map(spec.schematic, tech, spec.name)


def _fold_map(schematic, tech, name):
    limits = device_limits(tech)
    folded = {}
    for dev, d in schematic.devices.items():
        if d.w <= limits[d.kind] + 1e-9:
            continue
        f = fold(d.w, d.kind, tech, d.model if d.kind == "p" else None)
        if f.model.lower() != d.model.lower():
            raise FoldError(f"{name}: {dev} W {d.w:g} um folds into {f.count} fingers of "
                            f"{f.w:g} um, which Magic extracts as {f.model}, not {d.model}: "
                            f"write the fingers into the schematic")
        folded[dev] = [replace(d, name=finger_name(dev, k), w=f.w) for k in range(f.count)]
    return folded


def fold_schematic(schematic, tech):
    """(schematic as placed, {device: [finger names]}): each device that does not fit the
    template replaced by its fingers, in the schematic's order (FoldError as fold_devices)."""
    folded = _fold_map(schematic, tech, schematic.name)
    devices = {}
    for dev, d in schematic.devices.items():
        devices.update({f.name: f for f in folded[dev]} if dev in folded else {dev: d})
    return replace(schematic, devices=devices), {d: [f.name for f in fs] for d, fs in folded.items()}


def _expand(slot, fingers):
    """The slots one slot becomes: once per finger of its folded devices ({device: [finger
    names]}), '-' where a row has no finger left."""
    names = [fingers.get(n, [n]) for n in slot]
    return [[ns[k] if k < len(ns) else "-" for ns in names]
            for k in range(max(len(ns) for ns in names))]


def fold_slots(spec, tech):
    """(slots, devices, joined): spec.slots with a slot holding a folded device repeated once
    per finger (the row with fewer fingers gets '-' in the extra columns), the schematic's
    devices with each folded device replaced by its fingers, and the indices of the slots that
    continue the previous slot's fingers, folded here or written so by the retargeter
    (written_fingers; the generator joins their gates by a poly strap)."""
    placed, names = fold_schematic(spec.schematic, tech)
    slots = []
    for slot in spec.slots:
        if slot in ("break", "tap") or not any(n in names for n in slot):
            slots.append(slot)
        else:
            slots += _expand(slot, names)
    return slots, placed.devices, written_fingers(slots)


def written_fingers(slots):
    """Indices of the slots that continue the previous slot's fingers (finger_name: a row holds
    finger k + 1 of the device whose finger k the slot before holds)."""
    joined = set()
    for k in range(1, len(slots)):
        a, b = slots[k - 1], slots[k]
        if not (isinstance(a, list) and isinstance(b, list)):
            continue
        for x, y in zip(a, b):
            fx, fy = finger_owner(x), finger_owner(y)
            if fx and fy and fx[0] == fy[0] and fy[1] == fx[1] + 1:
                joined.add(k)
    return joined


def unfold_slots(slots, fingers):
    """The inverse of fold_slots' repetition: each run of slots that is exactly the expansion
    of one slot of whole devices ({device: [finger names]}) becomes that slot; anything else
    is kept as it is."""
    owner = {f: d for d, fs in fingers.items() for f in fs}
    out, k = [], 0
    while k < len(slots):
        slot = slots[k]
        whole = [owner.get(n, n) for n in slot] if isinstance(slot, list) else None
        if whole and any(n in fingers for n in whole):
            run = _expand(whole, fingers)
            if slots[k:k + len(run)] == run:
                out.append(whole)
                k += len(run)
                continue
        out.append(slot)
        k += 1
    return out
