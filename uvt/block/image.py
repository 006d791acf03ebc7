"""A PNG of the routed block with klayout's LayoutView (kit layer colours from the ORFS .lyp)."""
import klayout.lay as lay

from . import PLATFORM

LAYER_PROPERTIES = PLATFORM / "sky130hd.lyp"


def save_png(gds, out, width, height):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), width, height)
    return out
