"""A routed test block on the 2.72 um rows: a structural Verilog block that instantiates every
cell of the library (`netlist.py`), a direct OpenROAD flow from floorplan to detailed route
(`openroad.py`), the merge of the routed DEF with our cell GDS and the kit GDS in klayout.db
(`merge.py`), its sign-off with the project's DRC and LVS runners (`check.py`), a picture
(`image.py`) and the report (`report.py`). `python3 -m uvt.block` runs it all (`run.py`).

Every parameter is in `block.yaml`; everything generated goes under build/block/.
"""
import os
from dataclasses import dataclass
from pathlib import Path

import yaml

from ..verify import PDK, KIT_GDS, KIT_SPICE, KIT_LIB_TT  # noqa: F401 (re-exported)

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG_FILE = Path(__file__).resolve().parent / "block.yaml"
BUILD = ROOT / "build" / "block"
LIBRARY_BUILD = ROOT / "build" / "uvt272"
COMMITTED = ROOT / "library" / "uvt272"

KIT_REF = PDK / "libs.ref/sky130_fd_sc_hd"
KIT_TECH_LEF = KIT_REF / "techlef/sky130_fd_sc_hd__nom.tlef"
KIT_LEF = KIT_REF / "lef/sky130_fd_sc_hd.lef"
KIT_LIB = KIT_LIB_TT
# OpenROAD-flow-scripts' flow folder: the block reads the sky130hd platform's track, RC, layer
# map and colour files from it (require_flow_home)
FLOW_HOME = os.environ.get("FLOW_HOME", "")
PLATFORM = Path(FLOW_HOME) / "platforms" / "sky130hd"


class BlockError(RuntimeError):
    """A step of the block flow failed: the message names the step and its log."""


def require_flow_home():
    """BlockError unless FLOW_HOME names an OpenROAD-flow-scripts flow folder with sky130hd."""
    if not FLOW_HOME:
        raise BlockError("FLOW_HOME is not set: the block reads the sky130hd platform of "
                         "OpenROAD-flow-scripts from $FLOW_HOME/platforms/sky130hd")
    if not PLATFORM.is_dir():
        raise BlockError(f"FLOW_HOME={FLOW_HOME}: no platform folder {PLATFORM}")


@dataclass
class Views:
    """The library views the block is built from."""
    gds_dir: Path       # <full_name>.gds per cell
    lef: Path
    lib: Path           # typical-corner Liberty
    untimed: list       # cells of the library that the Liberty does not have (no timing arcs)


COMMITTED_LIB = COMMITTED / "lib" / "uvt272__tt_25C_1v80.lib"


def prepare_views(specs, work, gds_dir=None, lib=COMMITTED_LIB):
    """Views for these specs: the cell GDS from gds_dir (default build/uvt272/gds, `make
    library`); a cell missing there is generated into work/gds with the project's generator.
    The LEF is written from that GDS with the project's LEF writer (so it always matches the
    GDS and the cell list); the Liberty is the committed one."""
    from ..tech import Tech
    from ..views.lef import write_lef
    from ..layout.generator import generate
    tech = Tech()
    src = Path(gds_dir) if gds_dir else LIBRARY_BUILD / "gds"
    out = Path(work) / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for spec in specs:
        target = out / f"{spec.full_name}.gds"
        given = src / f"{spec.full_name}.gds"
        if given.exists() and given.resolve() != target.resolve():
            target.write_bytes(given.read_bytes())
        elif not target.exists():
            generate(spec, tech).write_gds(target)
    lef = Path(work) / "uvt272.lef"
    write_lef(specs, out, tech, lef)
    text = Path(lib).read_text()
    untimed = [s.full_name for s in specs if f'cell ("{s.full_name}")' not in text]
    return Views(out.resolve(), lef.resolve(), Path(lib).resolve(), untimed)


# fields every block configuration needs (section -> keys); block.yaml documents them
REQUIRED = {"design": None, "input_flops": None, "clock": ["net", "period_ns", "io_delay_fraction"],
            "kit": ["flop", "tap", "fill"], "power": ["power", "ground", "nwell", "pwell"],
            "floorplan": ["site", "utilization", "aspect_ratio", "core_margin_um"],
            "tapcell_distance_um": None, "pdn": ["followpins", "stripes", "pin_layer"],
            "io": ["hor_layer", "ver_layer", "pin_length_um"],
            "route": ["min_layer", "max_layer", "threads"], "place": ["density"]}


def load_config(path=CONFIG_FILE):
    """The block configuration; a missing section or field raises BlockError naming both."""
    path = Path(path)
    cfg = yaml.safe_load(path.read_text())
    if not isinstance(cfg, dict):
        raise BlockError(f"{path}: not a mapping of sections")
    for section, keys in REQUIRED.items():
        if section not in cfg:
            raise BlockError(f"{path}: missing field '{section}'")
        for key in keys or []:
            if not isinstance(cfg[section], dict) or key not in cfg[section]:
                raise BlockError(f"{path}: missing field '{section}.{key}'")
    return cfg
