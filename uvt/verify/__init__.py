"""Sign-off runners: Magic DRC and extraction, the kit KLayout DRC deck, netgen LVS, and the test
rows (tap row, abutment array) they run on. Each runner works in its own directory and returns a
result object whose pass/fail is decided from the tool's report content, never its exit code.
"""
import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = PDK_ROOT / "sky130A"
KIT_GDS = PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_SPICE = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIB_TT = PDK / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
KLAYOUT_DECK = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = PDK / "libs.tech/netgen/sky130A_setup.tcl"


class ToolError(RuntimeError):
    """A tool did not produce the report we asked for."""
