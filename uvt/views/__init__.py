"""Library views: the libs.ref-style folder layout (gds/, spice/, lef/, lib/, verilog/), Verilog
models (verilog.py), LEF abstracts read from the GDS (lef.py) and Liberty (liberty.py)."""
from pathlib import Path

from .verilog import verilog_model

VIEW_DIRS = ("gds", "spice", "lef", "lib", "verilog")


def library_dirs(root, library):
    base = Path(root) / library
    for view in VIEW_DIRS:
        (base / view).mkdir(parents=True, exist_ok=True)
    return base


def write_views(specs, base):
    base = Path(base)
    (base / "verilog" / f"{base.name}.v").write_text(
        "// uvtrackshrink behavioural models (generated from cells/library.yaml)\n"
        + "\n".join(verilog_model(s) for s in specs))
    for s in specs:
        s.write_spice(base / "spice" / f"{s.full_name}.spice")
