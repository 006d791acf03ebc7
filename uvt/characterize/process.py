"""Re-measure the process facts of uvt/tech/process.yaml: the n/p drive ratio.

The domino family sizes its keepers from the n/p drive ratio (mu_n / mu_p in the DFD paper's
keeper-ratio definition, uvt/cells/domino.py), read from uvt/tech/process.yaml. That number was
measured once by hand; this module measures it again so that a test can hold the file to the
models: saturation current per square of sky130_fd_pr__nfet_01v8 over
sky130_fd_pr__pfet_01v8_hvt, W/L = 1/0.15 um, |Vgs| = |Vds| = the corner's supply (1.8 V at tt),
combined sky130 models (spice.MODELS), both devices in ONE ngspice session (one `op` point),
both currents read through spice.results (a current missing from the log is an error naming it).
"""
from pathlib import Path

from ..cells.domino import NMOS, PMOS, drive_ratio as stated_ratio   # the one reader of the file
from . import spice

W_UM = 1.0                  # drawn width of both devices (um, `.option scale=1.0u`)
L_UM = 0.15                 # drawn length of both devices (um)
SQUARES = W_UM / L_UM       # both devices have the same W/L: the ratio per square is the ratio
REL_TOLERANCE = 0.02        # the stated ratio must agree with the measured one within 2 %
PAIR = "drive_pair"         # subcircuit holding the two devices
SESSION = "drive_ratio"     # ngspice deck and log names in the work folder
EXPECT = {"idsat": ("n", "p")}   # the session's echo line: the two drain currents (A)

__all__ = ["drive_ratio", "drain_currents", "ratio_within", "stated_ratio", "REL_TOLERANCE"]


def pair_netlist(path):
    """Write the two devices as subckt PAIR(ND PD VPWR VGND): the nfet with gate at VPWR,
    source and body at VGND, drain ND; the pfet with gate at VGND, source and body at VPWR,
    drain PD. Returns the path."""
    path = Path(path)
    path.write_text("\n".join([
        f".subckt {PAIR} ND PD VPWR VGND",
        f"XN ND VPWR VGND VGND {NMOS} w={W_UM:g} l={L_UM:g}",
        f"XP PD VGND VPWR VPWR {PMOS} w={W_UM:g} l={L_UM:g}",
        ".ends", ""]))
    return path


def deck(corner, netlist):
    """One op point: the nfet drain held at VPWR, the pfet drain at VGND, through 0 V sources
    that read the drain currents (A, magnitudes), echoed as 'UVT idsat n=... p=...'."""
    return "\n".join([
        spice.header(corner, netlist),
        "Vidn ND VPWR 0",
        "Vidp PD VGND 0",
        f"Xpair ND PD VPWR VGND {PAIR}",
        ".control", "set noaskquit", "set num_threads=1", "op",
        "let idn = abs(i(vidn))", "let idp = abs(i(vidp))",
        "echo UVT idsat n=$&idn p=$&idp",
        ".endc", ".end", ""])


def drain_currents(corner, workdir):
    """(I_n, I_p) in A at |Vgs| = |Vds| = corner.vdd, one ngspice session in `workdir`."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = pair_netlist(workdir / f"{PAIR}.spice")
    name = f"{SESSION}_{corner.name}"
    log = spice.run(deck(corner, netlist), workdir, name)
    vals = spice.results(log, spice.log_path(workdir, name), EXPECT)["idsat"]
    return vals["n"], vals["p"]


def drive_ratio(corner, workdir):
    """n/p saturation current per square at `corner` (a float), measured in one session."""
    i_n, i_p = drain_currents(corner, workdir)
    return (i_n / SQUARES) / (i_p / SQUARES)


def ratio_within(measured, stated, rel=REL_TOLERANCE):
    """Problems (empty when none) of a stated ratio against the measured one: off by more than
    `rel` of the measured value."""
    off = stated / measured - 1
    if abs(off) > rel:
        return [f"stated n/p drive ratio {stated:g} is {off:+.2%} off the measured "
                f"{measured:.4g} (limit {rel:.0%})"]
    return []
