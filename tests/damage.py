"""DELIBERATE TEST BUGS: damaged copies of a generated cell's layout (GDS), of its LEF, Liberty
and schematic, and of its extracted netlist, written in the test's temporary folder for the
tests that prove a check catches the damage. Each returns the path of the damaged copy; the
sources are never touched. Damaged copies of a tool's report are in garble.py."""
import re
from pathlib import Path

import klayout.db as db

from uvt.layout.router import LI, M1
from uvt.pcells import dbu


def _load(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name)


def _layer(layout, tech, name):
    return layout.layer(*tech.layers[name])


def _label_point(layout, cell, tech, label):
    for shape in cell.shapes(_layer(layout, tech, "li1.label")).each():
        if shape.is_text() and shape.text.string == label:
            return shape.text.trans.disp
    raise ValueError(f"no label {label}")


def _polygon_at(region, point):
    for poly in region.each():
        if poly.inside(point) or poly.bbox().contains(point):
            return poly
    raise ValueError(f"no polygon at {point}")


def spacing_cut(gds, name, tech, label, out, gap_um=0.10):
    """Widen the li1 under `label` to the right until it is gap_um from the next li1 shape."""
    layout, cell = _load(gds, name)
    li = _layer(layout, tech, "li1")
    region = db.Region(cell.shapes(li)).merged()
    poly = _polygon_at(region, _label_point(layout, cell, tech, label))
    box = poly.bbox()
    others = region - db.Region(poly)
    step = dbu(0.005)
    for x in range(step, dbu(2.0), step):
        probe = db.Region(db.Box(box.right, box.bottom, box.right + x, box.top))
        if not probe.interacting(others).is_empty():
            cell.shapes(li).insert(db.Box(box.right, box.bottom, box.right + x - dbu(gap_um), box.top))
            layout.write(str(out))
            return out
    raise ValueError("no li1 neighbour to the right")


def remove_gate_contact(gds, name, tech, label, out):
    """Delete the licon under the li1 of input `label` where it lands on poly (its only contact)."""
    layout, cell = _load(gds, name)
    li = db.Region(cell.shapes(_layer(layout, tech, "li1"))).merged()
    poly = db.Region(cell.shapes(_layer(layout, tech, "poly")))
    net = db.Region(_polygon_at(li, _label_point(layout, cell, tech, label)))
    licon = _layer(layout, tech, "licon1")
    removed = 0
    for shape in list(cell.shapes(licon).each()):
        r = db.Region(shape.polygon)
        if not r.interacting(net).is_empty() and not r.interacting(poly).is_empty():
            cell.shapes(licon).erase(shape)
            removed += 1
    if removed == 0:
        raise ValueError(f"no gate contact under {label}")
    layout.write(str(out))
    return out


def swap_labels(gds, name, tech, a, b, out):
    """Swap the pin labels a and b (text only), e.g. A1 and B1 of AOI21."""
    layout, cell = _load(gds, name)
    swapped = 0
    for layer in ("li1.label", "li1.pin"):
        for shape in cell.shapes(_layer(layout, tech, layer)).each():
            if shape.is_text() and shape.text.string in (a, b):
                t = shape.text
                t.string = b if t.string == a else a
                shape.text = t
                swapped += 1
    if swapped < 2:
        raise ValueError(f"labels {a}, {b} not found")
    layout.write(str(out))
    return out


def remove_label(gds, name, tech, label, out):
    """Remove every text `label` (label and pin layers): the pin is left unlabelled."""
    layout, cell = _load(gds, name)
    removed = 0
    for layer in ("li1.label", "li1.pin", "met1.label", "met1.pin"):
        shapes = cell.shapes(_layer(layout, tech, layer))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == label:
                shapes.erase(shape)
                removed += 1
    if removed == 0:
        raise ValueError(f"no label {label}")
    layout.write(str(out))
    return out


def remove_layer(gds, name, tech, layer, out):
    """Remove every shape of one layer (e.g. the nsdm implant, hvtp)."""
    layout, cell = _load(gds, name)
    shapes = cell.shapes(_layer(layout, tech, layer))
    if shapes.is_empty():
        raise ValueError(f"no {layer} in {name}")
    shapes.clear()
    layout.write(str(out))
    return out


def cut_inner_net(gds, name, tech, grid, net, out):
    """Cut a plain routing node in the middle of an internal net's path (li1 or met1)."""
    layout, cell = _load(gds, name)
    nodes = sorted(n for n, o in grid.owner.items()
                   if o == net and n not in grid.shape and (n[1], n[2]) not in grid.vias)
    if not nodes:
        raise ValueError(f"net {net} has no plain routing node")
    layer, i, j = nodes[len(nodes) // 2]
    x, y = grid.xs[i], grid.rows[j]
    name_layer = "li1" if layer == LI else "met1"
    idx = _layer(layout, tech, name_layer)
    half = dbu(0.125)
    cut = db.Region(db.Box(dbu(x) - half, dbu(y) - half, dbu(x) + half, dbu(y) + half))
    region = db.Region(cell.shapes(idx)) - cut
    cell.shapes(idx).clear()
    cell.shapes(idx).insert(region)
    layout.write(str(out))
    return out


def move_lef_pin(lef_in, lef_out, macro, pin, dx_um):
    """Shift the first RECT of `pin` in `macro` by dx_um."""
    lines = Path(lef_in).read_text().splitlines()
    in_macro = in_pin = False
    for k, line in enumerate(lines):
        tok = line.split()
        if tok[:2] == ["MACRO", macro]:
            in_macro = True
        elif in_macro and tok[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and tok and tok[0] == "RECT":
            x0, y0, x1, y1 = (float(v) for v in tok[1:5])
            lines[k] = line.split("RECT")[0] + f"RECT {x0 + dx_um:.3f} {y0:.3f} {x1 + dx_um:.3f} {y1:.3f} ;"
            Path(lef_out).write_text("\n".join(lines) + "\n")
            return lef_out
    raise ValueError(f"no pin {pin} in {macro}")


def scale_liberty_table(lib_in, lib_out, cell, out_pin, related, kind, factor, only_first=False):
    """Multiply the values of one table (or only its first value) of one arc by `factor`."""
    text = Path(lib_in).read_text()
    start = text.index(f'cell ("{cell}")')
    pin_at = text.index(f'pin ("{out_pin}")', start)
    timing_at = text.index(f'related_pin : "{related}"', pin_at)
    table_at = text.index(f"{kind} (", timing_at)
    values_at = text.index("values(", table_at)
    end = text.index(");", values_at)
    body = text[values_at:end]
    count = [0]

    def scale(m):
        count[0] += 1
        if only_first and count[0] > 1:
            return m.group(0)
        return f"{float(m.group(0)) * factor:.6g}"
    new = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", scale, body)
    Path(lib_out).write_text(text[:values_at] + new + text[end:])
    return lib_out


def swap_ports_in_netlist(netlist_in, netlist_out, subckt, a, b):
    """Exchange two input nets inside an extracted netlist body (the .subckt port line stays), so
    the pin called `a` now drives what `b` drove and vice versa."""
    lines = Path(netlist_in).read_text().splitlines()
    pattern = re.compile(rf"(?<![\w.])({re.escape(a)}|{re.escape(b)})(?=[.\s]|$)")
    swapped = 0
    for k, line in enumerate(lines):
        if line.lower().startswith(".subckt") or line.startswith("*"):
            continue
        new = pattern.sub(lambda m: b if m.group(1) == a else a, line)
        swapped += new != line
        lines[k] = new
    if not swapped:
        raise ValueError(f"nets {a}, {b} not found in {netlist_in}")
    Path(netlist_out).write_text("\n".join(lines) + "\n")
    return netlist_out


def remove_gate_contact_of(gds, name, tech, spec, device, out):
    """Delete the licon of the gate contact of schematic `device` (located from the plan)."""
    from uvt.layout.plan import make_plan
    from uvt.layout.generator import Geometry
    plan = make_plan(spec, tech)
    col = next(c for c, devs in plan.gate_devices.items()
               if any(d.name == device for d in devs.values()))
    x, y = plan.x(col), Geometry(tech).gate_y
    layout, cell = _load(gds, name)
    licon = _layer(layout, tech, "licon1")
    probe = db.Box(dbu(x) - 1, dbu(y) - 1, dbu(x) + 1, dbu(y) + 1)
    hits = [s for s in cell.shapes(licon).each() if s.bbox().overlaps(probe)]
    if len(hits) != 1:
        raise ValueError(f"expected one gate licon of {device}, found {len(hits)}")
    cell.shapes(licon).erase(hits[0])
    layout.write(str(out))
    return out


def move_instance(gds, top, cell_name, dx_um, out, which=1):
    """Move the `which`-th instance (in placement order) of `cell_name` in `top` by dx_um."""
    layout, cell = _load(gds, top)
    target = layout.cell(cell_name).cell_index()
    insts = [inst for inst in cell.each_inst() if inst.cell_index == target]
    insts.sort(key=lambda i: (i.dcplx_trans.disp.y, i.dcplx_trans.disp.x))
    inst = insts[which]
    inst.transform(db.DCplxTrans(1, 0, False, dx_um, 0))
    layout.write(str(out))
    return out


def remove_tap_licon(gds, name, tech, kind, out):
    """Delete the licon of the tap cell's `kind` island ('ntap': above the nwell edge, 'ptap':
    below it); the island has only one."""
    layout, cell = _load(gds, name)
    licon = _layer(layout, tech, "licon1")
    tap = db.Region(cell.shapes(_layer(layout, tech, "tap")))
    nwell = db.Region(cell.shapes(_layer(layout, tech, "nwell")))
    islands = tap.interacting(nwell) if kind == "ntap" else tap.not_interacting(nwell)
    cuts = [s for s in cell.shapes(licon).each()
            if not islands.interacting(db.Region(s.polygon)).is_empty()]
    if len(cuts) != 1:
        raise ValueError(f"{gds}: {kind} has {len(cuts)} licons, expected its only one")
    cell.shapes(licon).erase(cuts[0])
    layout.write(str(out))
    return out


def short_to_rail(gds, name, tech, label, rail_y, out):
    """Join the li1 under `label` straight to the rail li1 at rail_y (a vertical li1 strip)."""
    layout, cell = _load(gds, name)
    p = _label_point(layout, cell, tech, label)
    half = dbu(tech.rules["li.1"] / 2)
    y = dbu(rail_y)
    cell.shapes(_layer(layout, tech, "li1")).insert(
        db.Box(p.x - half, min(p.y, y), p.x + half, max(p.y, y)))
    layout.write(str(out))
    return out


def swap_subckt_ports(spice_in, spice_out, subckt, a, b):
    """Deliberate test bug: pins `a` and `b` trade places in the `.subckt` line only (the
    devices keep their nets), so a netlist that instantiates the cell by position mis-wires
    them."""
    lines = Path(spice_in).read_text().splitlines()
    for k, line in enumerate(lines):
        tok = line.split()
        if tok[:2] == [".subckt", subckt] and a in tok and b in tok:
            i, j = tok.index(a), tok.index(b)
            tok[i], tok[j] = tok[j], tok[i]
            lines[k] = " ".join(tok)
            Path(spice_out).write_text("\n".join(lines) + "\n")
            return Path(spice_out)
    raise ValueError(f"{spice_in}: no .subckt {subckt} line with {a} and {b}")


def scale_device(spice_in, spice_out, device, key, factor):
    """Deliberate test bug: one device's `key` (w or l) multiplied by `factor` in a copy of
    a schematic."""
    lines = Path(spice_in).read_text().splitlines()
    for k, line in enumerate(lines):
        if line.split()[:1] == [device]:
            m = re.search(rf"\b{key}=([0-9.eE+-]+)", line)
            if not m:
                raise ValueError(f"{spice_in}: {device} has no {key}=")
            value = float(m.group(1)) * factor
            lines[k] = line[:m.start(1)] + f"{value:.6g}" + line[m.end(1):]
            Path(spice_out).write_text("\n".join(lines) + "\n")
            return Path(spice_out)
    raise ValueError(f"{spice_in}: no device {device}")


def remove_routed_wire(gds, top, layer, out):
    """Deliberate test bug: the largest routed shape on `layer` (a (layer, datatype) pair) of
    the top cell (the routing, not a cell's own geometry) is deleted. Returns (out, box)."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    idx = layout.find_layer(*layer)
    shapes = [s for s in cell.shapes(idx).each() if s.is_box() or s.is_path() or s.is_polygon()]
    if not shapes:
        raise ValueError(f"{gds}: no routed shape on {layer}")
    victim = max(shapes, key=lambda s: s.bbox().width() + s.bbox().height())
    box = victim.bbox()
    cell.shapes(idx).erase(victim)
    layout.write(str(out))
    return Path(out), box


def change_finger_w(gds, name, tech, spec, finger, dw, out):
    """Deliberate test bug: the W of one finger of a folded device (finger named as
    uvt.layout.fold.finger_name gives it, located from the plan) changed by dw um. The finger's
    diffusion edge away from the gate row moves by dw across its gate and half-way to each
    neighbouring contact (short of the contacts), so the channel, and the edges Magic measures
    W along, change by dw for this finger only; its neighbours keep their W."""
    from uvt.layout.plan import make_plan
    from uvt.layout.generator import Geometry
    plan = make_plan(spec, tech)
    col, dev = next((c, d) for c, devs in plan.gate_devices.items()
                    for d in devs.values() if d.name == finger)
    y0, y1 = Geometry(tech).diff_span(dev.kind, dev.w)
    x, half = plan.x(col), plan.gate_len[col] / 2 + (plan.x(col + 1) - plan.x(col)) / 4
    return _move_rail_edge(gds, name, tech, dev.kind, x, half, y0 if dev.kind == "n" else y1, dw, out)


def change_device_w(gds, name, tech, device, dw, out):
    """Deliberate test bug: the W of one recognized transistor (uvt.retarget.recognize's
    LayoutDevice, of a cell drawn by anyone) changed by dw um: its diffusion edge on the rail side
    moves by dw across its gate and 0.06 um beyond each side of it."""
    x0, y0, x1, y1 = device.gate
    return _move_rail_edge(gds, name, tech, device.kind, (x0 + x1) / 2, (x1 - x0) / 2 + 0.06,
                           y0 if device.kind == "n" else y1, dw, out)


def _move_rail_edge(gds, name, tech, kind, x, half, edge, dw, out):
    """Move the diffusion edge at y = `edge` (the rail side of a device of `kind`) outwards by
    dw um (inwards when dw < 0) between x - half and x + half."""
    layout, cell = _load(gds, name)
    diff = cell.shapes(_layer(layout, tech, "diff"))
    region = db.Region(diff)
    outward = -1 if kind == "n" else 1
    box = db.Box(db.Point(dbu(x - half), dbu(edge)),
                 db.Point(dbu(x + half), dbu(edge + outward * dw)))   # dw < 0: a notch inside
    region = region + db.Region(box) if dw > 0 else region - db.Region(box)
    diff.clear()
    diff.insert(region.merged())
    layout.write(str(out))
    return out
