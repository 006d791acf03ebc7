"""The project's own device PCells are recognised by Magic's extraction with the asked W, L and
number of fingers, under the kit's device names."""
import re

import klayout.db as db
import pytest

from uvt.pcells import ShapeSet
from uvt.pcells.mos import mos
from uvt.pcells.taps import tap
from uvt.verify import magic


@pytest.mark.parametrize("kind, w, l, nf, model", [
    ("nfet_01v8", 0.65, 0.15, 2, "sky130_fd_pr__nfet_01v8"),
    ("pfet_01v8_hvt", 1.0, 0.15, 3, "sky130_fd_pr__pfet_01v8_hvt"),
    ("pfet_01v8", 0.84, 0.18, 1, "sky130_fd_pr__pfet_01v8"),
])
def test_mos_pcell_extracts(kind, w, l, nf, model, tech, tmp_path):
    shapes, terminals = mos(tech, kind, w, l, nf)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("dev")
    shapes.write(layout, cell, tech.layers)
    gds = tmp_path / "dev.gds"
    layout.write(str(gds))
    text = magic.extract_lvs(gds, "dev", tmp_path).read_text()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == nf, text
    for line in devices:
        assert model in line.split()
        assert float(re.search(r"w=([\d.]+)", line).group(1)) == pytest.approx(w)
        assert float(re.search(r"l=([\d.]+)", line).group(1)) == pytest.approx(l)


def test_mos_pcell_rejects_unknown_kind(tech):
    with pytest.raises(ValueError, match="unknown device kind"):
        mos(tech, "nfet_99", 0.5, 0.15, 1)


def test_tap_pcell_draws_tap_and_contacts(tech):
    shapes = tap(tech, "substrate", 0.23, 0.3, 1.05)   # room for two licons (licon.2, licon.7)
    assert isinstance(shapes, ShapeSet)
    assert len(shapes.boxes["licon1"]) >= 2 and shapes.boxes["psdm"] and shapes.boxes["tap"]
    # licon.7: the tap encloses its end contacts by 0.12 um (Magic flags less; KLayout does not)
    ys = [b[1] for b in shapes.boxes["licon1"]] + [b[3] for b in shapes.boxes["licon1"]]
    assert min(ys) - 0.3 >= tech.rules["licon.7"] - 1e-9 and 1.05 - max(ys) >= tech.rules["licon.7"] - 1e-9
