"""OpenSTA in batch on a Tcl script: `sta -no_init`, so that a user's ~/.sta cannot change what
the library's timing checks read."""
import subprocess
from pathlib import Path

from . import HUNG_TOOL_S


def run(tcl):
    """Run `sta` on the script `tcl`; returns its stdout and stderr as one text."""
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(Path(tcl).resolve())],
                         capture_output=True, text=True, timeout=HUNG_TOOL_S)
    return out.stdout + out.stderr
