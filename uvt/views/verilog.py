"""Verilog behavioural models from the cell functions."""
from ..cells import POWER_PORTS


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
