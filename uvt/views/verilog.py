"""Verilog behavioural models from the cell functions."""


def verilog_model(spec):
    """Behavioural model with power pins under USE_POWER_PINS, as the kit does. A domino cell
    precharges its outputs low while CLK is low and evaluates the function while CLK is high,
    monotonically: once high, an output stays high until the next precharge. A comment names
    the inputs that must be stable before CLK rises."""
    ins, outs = spec.inputs, spec.outputs
    if spec.clock:
        ins = [spec.clock] + ins
    lines = [f"// {spec.full_name}: {spec.function}"]
    if spec.stable:
        lines += [f"// {', '.join(spec.stable)} must be stable before CLK rises and held while CLK is "
                  "high;", f"// {', '.join(spec.late) or 'no input'} may rise while CLK is high "
                  "(low-to-high only)."]
    lines.append(f"module {spec.full_name} (")
    ports = [f"    output {o}" for o in outs] + [f"    input {i}" for i in ins]
    if ports:
        lines.append(",\n".join(ports))
    lines.append("`ifdef USE_POWER_PINS")
    lines.append("    " + ("," if ports else "") + ", ".join(f"inout {p}" for p in spec.power_pins))
    lines.append("`endif")
    lines.append(");")
    for o, expr in outs.items():
        expr = {"0": "1'b0", "1": "1'b1"}.get(expr, expr.replace('!', '~'))   # a tie's constant
        if spec.clock:
            lines += [f"    reg {o}_q;", "    always @* begin",
                      f"        if (!{spec.clock}) {o}_q = 1'b0;",
                      f"        else if ({expr}) {o}_q = 1'b1;", "    end",
                      f"    assign {o} = {o}_q;"]
        else:
            lines.append(f"    assign {o} = {expr};")
    lines.append("endmodule\n")
    return "\n".join(lines)
