"""Library views written from the cell descriptions: Verilog behavioural models and the
libs.ref-style folder layout (gds/, spice/, lef/, lib/, verilog/)."""
import shutil
from pathlib import Path

from .cells import POWER_PORTS

VIEW_DIRS = ("gds", "spice", "lef", "lib", "verilog")


def library_dirs(root, library):
    base = Path(root) / library
    for view in VIEW_DIRS:
        (base / view).mkdir(parents=True, exist_ok=True)
    return base


def verilog_model(spec):
    """Behavioural model with power pins under USE_POWER_PINS, as the kit does."""
    ins, outs = spec.inputs, spec.outputs
    lines = [f"// {spec.full_name}: {spec.function}", f"module {spec.full_name} ("]
    ports = [f"    output {o}" for o in outs] + [f"    input {i}" for i in ins]
    lines.append(",\n".join(ports))
    lines.append("`ifdef USE_POWER_PINS")
    lines.append("    ," + ", ".join(f"inout {p}" for p in POWER_PORTS))
    lines.append("`endif")
    lines.append(");")
    for o, expr in outs.items():
        lines.append(f"    assign {o} = {expr.replace('!', '~')};")
    lines.append("endmodule\n")
    return "\n".join(lines)


def write_views(specs, base):
    base = Path(base)
    (base / "verilog" / f"{base.name}.v").write_text(
        "// uvtrackshrink behavioural models (generated from cells/library.yaml)\n"
        + "\n".join(verilog_model(s) for s in specs))
    for s in specs:
        shutil.copy(s.spice, base / "spice" / f"{s.full_name}.spice")
