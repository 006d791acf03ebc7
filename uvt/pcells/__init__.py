"""The project's own PCells: devices, contacts and taps drawn with klayout.db from the rule tables.

Geometry is collected in a ShapeSet (layer name -> boxes in um) and written into a klayout cell
by ShapeSet.write; a PCell is a function of its parameters and the Tech, returning shapes.
"""
import klayout.db as db


def dbu(value):
    """um -> integer database units (1 nm), rounded to the nearest unit."""
    return int(round(value * 1000))


class ShapeSet:
    """Boxes per kit layer name, in um; texts per label layer."""

    def __init__(self):
        self.boxes = {}
        self.texts = []  # (layer, text, x, y)
        self.regions = {}  # layer -> klayout Region in dbu (already-merged polygons)

    def add(self, layer, x0, y0, x1, y1):
        self.boxes.setdefault(layer, []).append(
            (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def add_centered(self, layer, x, y, w, h):
        self.add(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def add_region(self, layer, region):
        self.regions.setdefault(layer, db.Region()).insert(region)

    def text(self, layer, label, x, y):
        self.texts.append((layer, label, x, y))

    def extend(self, other):
        for layer, boxes in other.boxes.items():
            self.boxes.setdefault(layer, []).extend(boxes)
        for layer, region in other.regions.items():
            self.add_region(layer, region)
        self.texts.extend(other.texts)

    def region(self, layer):
        region = db.Region([db.Box(dbu(a), dbu(b), dbu(c), dbu(d))
                            for a, b, c, d in self.boxes.get(layer, [])])
        if layer in self.regions:
            region.insert(self.regions[layer])
        return region.merged()

    def layers(self):
        return sorted(set(self.boxes) | set(self.regions))

    def write(self, layout, cell, layers):
        """Write merged boxes and texts into a klayout cell using the Layers table."""
        for layer in self.layers():
            index = layout.layer(*layers[layer])
            cell.shapes(index).insert(self.region(layer))
        for layer, label, x, y in self.texts:
            index = layout.layer(*layers[layer])
            cell.shapes(index).insert(db.Text(label, db.Trans(dbu(x), dbu(y))))
