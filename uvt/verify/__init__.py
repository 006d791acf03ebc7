"""Sign-off runners: Magic DRC and extraction, the kit KLayout DRC deck, netgen LVS, and the test
rows (tap row, abutment array) they run on. Each runner works in its own directory and returns a
result object whose pass/fail is decided from the tool's exit status and its report together: a
non-zero exit, or a report missing, cut short or without the section the verdict reads, is a
ToolError naming the tool and the file.

The kit is `$PDK_ROOT/$PDK` (defaults /opt/pdk and sky130A). The library is drawn for sky130A
only: `require_kit()` refuses another kit name or a missing kit with a message naming the setting.
"""
import os
from pathlib import Path

SUPPORTED_KIT = "sky130A"
KIT_NAME = os.environ.get("PDK", SUPPORTED_KIT)
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = PDK_ROOT / KIT_NAME
KIT_GDS = PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_SPICE = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIB_TT = PDK / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
KLAYOUT_DECK = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = PDK / "libs.tech/netgen/sky130A_setup.tcl"
# A tool still running after this long is hung: it is killed and its step fails. The guard sits
# above CI's 120 minutes, so no result ever depends on how fast the host is.
HUNG_TOOL_S = 3 * 3600


class ToolError(RuntimeError):
    """A tool did not produce the report we asked for."""


class KitError(RuntimeError):
    """The kit setting (PDK, PDK_ROOT) names no usable kit: the message names the setting."""


def require_kit():
    """Raise KitError unless PDK names the supported kit and it is installed under PDK_ROOT."""
    if KIT_NAME != SUPPORTED_KIT:
        raise KitError(f"PDK={KIT_NAME}: this library is drawn for {SUPPORTED_KIT} only "
                       f"(unset PDK or set PDK={SUPPORTED_KIT})")
    for need in (MAGICRC, KLAYOUT_DECK, NETGEN_SETUP, KIT_GDS):
        if not need.exists():
            raise KitError(f"PDK_ROOT={PDK_ROOT}: kit {KIT_NAME} not found ({need} is missing)")


def exit_without_kit():
    """For the command-line entry points: stop with require_kit's message (exit status 1)."""
    try:
        require_kit()
    except KitError as e:
        raise SystemExit(str(e)) from None
