"""Damaged copies of a generated cell, written next to the original in the test's temporary
folder. Each returns the path of the damaged GDS; the sources are never touched."""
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
