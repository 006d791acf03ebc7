"""A hand-drawn AOI21 (Y = !((A1 & A2) | B1)), cell `hand__aoi21_1`: a test case for readers
of standard-cell layouts.

The cell is 4 unithd sites wide (1.84 um) and one sky130_fd_sc_hd row high (2.72 um), on the
row template uvt/tech/template_272.yaml, so it abuts kit cells and kit tap cells. Its geometry is
written out below as DATA, rectangle by rectangle, as a person would draw it; nothing here is
computed from parameters and nothing comes from uvt.layout or uvt.pcells.

How it differs from our generator's uvt272__aoi21_1 (5 sites, gates A2 A1 B1, every gate
contact centred on its gate in one row, 2 licons per nfet and 3 per pfet source/drain, Y and
the pull-up node routed on met1):
- 4 sites; gates B1 A1 A2 left to right: the n stack is VGND|B1|Y|A1|n|A2|VGND, the p side
  Y|B1|p|A1|VPWR|A2|p;
- gate contacts beside their gates: B1's poly pad runs to the left of the gate, A1's contact
  sits just right of its gate's centre, A2's pad runs to the right of the gate;
- 1 to 2 diffusion contacts per source/drain (1 on the shared supply columns, none on the
  inner n node);
- li1 only: Y climbs between B1 and A1 and jogs left under the pull-up into the Y drain, the
  pull-up node p is one li1 strap under the VPWR contact; met1 only on the rails;
- pins as in the kit cells: li1.pin (67/16) with 67/5 labels, met1.pin (68/16) rails, small
  nwell.pin (64/16, VPB on 64/5) and pwell.pin (122/16, VNB on 64/59) marks on the rails.

Run as a script: `python3 tests/cases/aoi21_hand.py out.gds`.
"""
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from uvt.tech import Layers  # noqa: E402

CELL = "hand__aoi21_1"
DBU = 0.001        # um per database unit (0.005 um manufacturing grid = 5 dbu)
WIDTH = 1.84       # 4 unithd sites of 0.46 um (template_272 site.width)
HEIGHT = 2.72      # template_272 site.height

# Rule values used below, all from uvt/tech/sky130_rules.yaml or template_272.yaml:
#   licon 0.17 square (licon.1), spacing >= 0.17 (licon.2); diffusion encloses licon by 0.04
#   (licon.5a) and by 0.06 on two opposite sides (licon.5c); licon to gate poly >= 0.055
#   (licon.11); poly encloses its licon by 0.05 and by 0.08 on two opposite sides (licon.8,
#   licon.8a); poly licon to diffusion >= 0.19 (licon.14), to psdm >= 0.11 (licon.9); npc
#   encloses a poly licon by 0.10 (licon.15) and stays 0.09 from diffusion licons (licon.13);
#   li1 width/spacing 0.17 (li.1, li.3), li1 encloses licon by 0.08 on two opposite sides
#   (li.5); gate L 0.15 (poly.1a), poly spacing 0.21 (poly.2), endcap 0.13 (poly.8);
#   mcon 0.17 (ct.1), met1 encloses mcon by 0.06 on two opposite sides (m1.5).
#   Abutment: diffusion >= 0.135 from the cell edges (template columns.edge_clearance, half of
#   difftap.3), poly >= 0.105 (half of poly.2), li1 >= 0.085 (half of li.3).


def box(layer, x0, y0, x1, y1):
    """One drawn rectangle, um."""
    return (layer, x0, y0, x1, y1)


def licon_on(x0, y0):
    """A 0.17 um licon (licon.1) with its lower-left corner at (x0, y0)."""
    return box("licon1", x0, y0, round(x0 + 0.17, 3), round(y0 + 0.17, 3))


def mcon_on(x0, y0):
    """A 0.17 um mcon (ct.1) with its lower-left corner at (x0, y0)."""
    return box("mcon", x0, y0, round(x0 + 0.17, 3), round(y0 + 0.17, 3))


# The li1 strap that joins the two pull-up drains of A1 and A2 (node p) to B1's pfet source:
# named so that a damage test can leave it out.
P_STRAP = box("li1", 0.605, 1.835, 1.74, 2.005)

SHAPES = [
    # --- cell outline: prBoundary and areaid.standardc over exactly (0,0)-(W,H)
    box("prBoundary", 0.0, 0.0, WIDTH, HEIGHT),
    box("areaid.standardc", 0.0, 0.0, WIDTH, HEIGHT),

    # --- wells and implants: template_272 bands, full width (nwell overhangs x by 0.19)
    box("nwell", -0.19, 1.305, 2.03, 2.91),
    box("nsdm", 0.0, -0.19, WIDTH, 1.015),
    box("psdm", 0.0, 1.355, WIDTH, 2.91),
    box("hvtp", 0.0, 1.25, WIDTH, 2.72),

    # --- rails: met1 0.48 centred on y=0 / y=H, li1 0.17 strips under them (template rails),
    # one mcon per site at the site centre (0.23 + 0.46 k, mcon 0.17 wide)
    box("met1", 0.0, -0.24, WIDTH, 0.24),
    box("met1", 0.0, 2.48, WIDTH, 2.96),
    box("li1", 0.0, -0.085, WIDTH, 0.085),
    box("li1", 0.0, 2.635, WIDTH, 2.805),
    mcon_on(0.145, -0.085), mcon_on(0.605, -0.085), mcon_on(1.065, -0.085), mcon_on(1.525, -0.085),
    mcon_on(0.145, 2.635), mcon_on(0.605, 2.635), mcon_on(1.065, 2.635), mcon_on(1.525, 2.635),

    # --- diffusion: nfets W 0.65 from template ndiff_bottom 0.235; pfets W 1.00 down from
    # pdiff_top 2.485. x from 0.135 (edge clearance) to 1.70 (0.04 past the last licon, licon.5a)
    box("diff", 0.135, 0.235, 1.70, 0.885),
    box("diff", 0.135, 1.485, 1.70, 2.485),

    # --- poly gates, L 0.15, 0.13 endcap past both diffusions (0.105 .. 2.615).
    # Contacted pitch 0.43 = licon 0.17 + 2 x 0.055 (licon.11) + L 0.15; A2 sits 0.005 further
    # right so that A1's contact pad keeps poly.2 from it.
    box("poly", 0.40, 0.105, 0.55, 2.615),      # B1
    box("poly", 0.83, 0.105, 0.98, 2.615),      # A1
    box("poly", 1.285, 0.105, 1.435, 2.615),    # A2
    # gate contact pads in the gap between the diffusions: licon at y 1.075 (licon.14 from the
    # ndiff top 0.885; 0.11 below psdm, licon.9), pad 0.08 above/below and 0.05 beside it
    box("poly", 0.105, 0.995, 0.55, 1.325),     # B1 pad, runs left to the cell edge (0.105)
    box("poly", 0.805, 0.995, 1.075, 1.325),    # A1 pad, licon 0.025 right of the gate centre
    box("poly", 1.285, 0.995, 1.71, 1.325),     # A2 pad, runs right of the gate
    licon_on(0.155, 1.075),                     # B1 contact
    licon_on(0.855, 1.075),                     # A1 contact (0.17 right of the Y li1, li.3)
    licon_on(1.49, 1.075),                      # A2 contact
    # npc over the poly contacts: 0.10 around them (licon.15), full width so that it merges with
    # the neighbours' band
    box("npc", 0.0, 0.975, WIDTH, 1.345),

    # --- nfet source/drain contacts (x: 0.055 from the gates, licon.11)
    licon_on(0.175, 0.295),                     # VGND, left of B1 (0.06 above the diffusion edge)
    licon_on(0.605, 0.275), licon_on(0.605, 0.615),   # Y, between B1 and A1
    licon_on(1.49, 0.295), licon_on(1.49, 0.635),     # VGND, right of A2
    # (no contact on the inner node between A1 and A2)

    # --- pfet source/drain contacts
    licon_on(0.175, 1.565), licon_on(0.175, 2.245),   # Y, left of B1
    licon_on(0.605, 1.915),                     # p, between B1 and A1 (under the strap)
    licon_on(1.035, 2.255),                     # VPWR, between A1 and A2 (0.06 under the pdiff top)
    licon_on(1.49, 1.565), licon_on(1.49, 2.245),     # p, right of A2

    # --- li1, VGND: left contact up from the rail (0.08 over the licon), right column 0.08
    # beside its licons, both merged into the rail strip
    box("li1", 0.175, -0.085, 0.345, 0.545),
    box("li1", 1.41, -0.085, 1.74, 0.805),
    # --- li1, VPWR: the one pull-up contact down from the rail (0.08 under the licon; 0.17
    # above the p strap, li.3)
    box("li1", 1.035, 2.175, 1.205, 2.805),
    # --- li1, Y: n drain (0.08 beside its licons, 0.19 above the rail strip), climbs between
    # B1 and A1 (0.17 from the B1 and A1 pads and from the VGND contact), jogs left under the
    # pull-up (0.17 above the B1 pad) into the p drain column (0.08 beside its licons)
    box("li1", 0.515, 0.275, 0.855, 0.785),
    box("li1", 0.515, 0.275, 0.685, 1.665),
    box("li1", 0.095, 1.495, 0.685, 1.665),
    box("li1", 0.095, 1.495, 0.425, 2.415),
    # --- li1, p: left drain column (0.17 above the Y jog), the strap under the VPWR contact,
    # right drain column (0.08 beside its licons, 0.22 under the VPWR rail strip)
    box("li1", 0.605, 1.835, 0.775, 2.165),
    P_STRAP,
    box("li1", 1.41, 1.565, 1.74, 2.415),
    # --- li1, gate pads: 0.08 above/below the gate licons
    box("li1", 0.095, 0.995, 0.325, 1.325),     # B1
    box("li1", 0.855, 0.995, 1.115, 1.325),     # A1
    box("li1", 1.49, 0.995, 1.74, 1.325),       # A2

    # --- pins: li1.pin on the signal pads, met1.pin on the rails, well pins on the rails
    box("li1.pin", 0.095, 0.995, 0.325, 1.325),     # B1
    box("li1.pin", 0.855, 0.995, 1.115, 1.325),     # A1
    box("li1.pin", 1.49, 0.995, 1.74, 1.325),       # A2
    box("li1.pin", 0.515, 0.785, 0.685, 1.495),     # Y
    box("met1.pin", 0.0, -0.24, WIDTH, 0.24),       # VGND
    box("met1.pin", 0.0, 2.48, WIDTH, 2.96),        # VPWR
    box("nwell.pin", 0.835, 2.635, 1.005, 2.805),   # VPB
    box("pwell.pin", 0.835, -0.085, 1.005, 0.085),  # VNB
]

LABELS = [
    ("li1.label", "B1", 0.21, 1.16),
    ("li1.label", "A1", 0.985, 1.16),
    ("li1.label", "A2", 1.615, 1.16),
    ("li1.label", "Y", 0.60, 1.14),
    ("met1.label", "VGND", 0.92, 0.0),
    ("met1.label", "VPWR", 0.92, 2.72),
    ("nwell.label", "VPB", 0.92, 2.72),
    ("pwell.label", "VNB", 0.92, 0.0),
]


def to_dbu(value):
    return int(round(value / DBU))


def draw(path, shapes=None, labels=None):
    """Write the cell (or the given shapes and labels instead of SHAPES and LABELS) to a GDS
    file holding one cell `hand__aoi21_1`, dbu 0.001."""
    shapes = SHAPES if shapes is None else shapes
    labels = LABELS if labels is None else labels
    layers = Layers()
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(CELL)
    for name, x0, y0, x1, y1 in shapes:
        index = layout.layer(*layers[name])
        cell.shapes(index).insert(db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1)))
    for name, text, x, y in labels:
        index = layout.layer(*layers[name])
        cell.shapes(index).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False       # fixed output: no date in the GDS header
    layout.write(str(path), options)
    return Path(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUT.gds")
    draw(sys.argv[1])
