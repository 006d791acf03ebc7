"""Verilog behavioural models from the cell functions, ports in the cell's interface order
(library.yaml `pins`): a netlist that instantiates a cell by position follows this order, and
LVS holds the schematic's .subckt line to it."""


def verilog_model(spec):
    """Behavioural model with power pins under USE_POWER_PINS, as the kit does. A domino cell
    precharges its outputs low while CLK is low and evaluates the function while CLK is high,
    monotonically: once high, an output stays high until the next precharge. A comment names
    the inputs that must be stable before CLK rises."""
    outs = spec.outputs
    lines = [f"// {spec.full_name}: {spec.function}"]
    if spec.stable:
        lines += [f"// {', '.join(spec.stable)} must be stable before CLK rises and held while CLK is "
                  "high;", f"// {', '.join(spec.late) or 'no input'} may rise while CLK is high "
                  "(low-to-high only)."]
    lines.append(f"module {spec.full_name} (")
    lines += port_lines(spec)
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


def port_lines(spec):
    """The port list in interface order, the power pins inside `ifdef USE_POWER_PINS` (they
    stand together, after the first signal pin: uvt.cells.check_pins), each port after the
    first written with a leading comma so the list is valid with and without the power pins."""
    lines = []
    power = [p for p in spec.ports if p not in spec.signal_ports]
    for k, pin in enumerate(spec.ports):
        if pin in power and pin == power[0]:
            lines.append("`ifdef USE_POWER_PINS")
        direction = ("inout" if pin in power else "output" if pin in spec.outputs else "input")
        lines.append(f"    {', ' if k else ''}{direction} {pin}")
        if pin in power and pin == power[-1]:
            lines.append("`endif")
    return lines
