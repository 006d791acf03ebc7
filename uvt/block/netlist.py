"""The block's netlist: every cell of load_library() instantiated at least once.

Structure (data-driven, so a new cell joins automatically):
- input flops (kit dfxtp) capture the block inputs (block.yaml input_flops, at least the
  widest cell's input count);
- domino cells take their inputs from the flops and CLK from the one clock net;
- static cells form a chain: each one's first input is the newest signal (a domino OUT, then
  the previous static output), the others come round-robin from the flops' outputs;
- every output that no cell reads is captured by an output flop driving a block output.

The same Netlist is written as structural Verilog (for OpenROAD) and as a SPICE netlist (for
LVS, expanded with our hand-written schematics and the kit's SPICE).
"""
from dataclasses import dataclass, field
import re

from . import BlockError


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict          # signal pin -> net (power pins are implicit)


@dataclass
class Netlist:
    name: str
    clock: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def cells(self):
        return sorted({i.cell for i in self.instances})


def _flop(cfg, name, d, q):
    f = cfg["kit"]["flop"]
    return Instance(name, f["cell"], {f["clock"]: cfg["clock"]["net"], f["data"]: d, f["out"]: q})


def _input_stage(net, width, cfg):
    """`width` input ports, each captured by a flop; returns the flop outputs."""
    qs = []
    for i in range(width):
        port, q = f"in{i}", f"q_in{i}"
        net.inputs.append(port)
        net.wires.append(q)
        net.instances.append(_flop(cfg, f"ff_in{i}", port, q))
        qs.append(q)
    return qs


def _instantiate(net, spec, first, sources, cursor):
    """One instance of spec: first input from `first` (if given), the rest round-robin from
    sources starting at cursor. Returns (output nets, new cursor)."""
    pins = {}
    for k, pin in enumerate(spec.inputs):
        if k == 0 and first is not None:
            pins[pin] = first
        else:
            pins[pin] = sources[cursor % len(sources)]
            cursor += 1
    if spec.clock:
        pins[spec.clock] = net.clock
    outs = []
    for pin in spec.outputs:
        wire = f"n_{spec.name}_{pin}"
        pins[pin] = wire
        net.wires.append(wire)
        outs.append(wire)
    net.instances.append(Instance(f"u_{spec.name}", spec.full_name, pins))
    return outs, cursor


def build_netlist(specs, cfg):
    """The Netlist of the block for these cell specs."""
    net = Netlist(cfg["design"], cfg["clock"]["net"])
    net.inputs.append(net.clock)
    widest = max(len(s.inputs) for s in specs)
    if cfg["input_flops"] < widest:
        raise BlockError(f"block.yaml: field 'input_flops' is {cfg['input_flops']}, fewer than "
                         f"the {widest} inputs of the widest cell")
    qs = _input_stage(net, cfg["input_flops"], cfg)
    produced, cursor = [], 0
    for spec in [s for s in specs if s.clock]:
        outs, cursor = _instantiate(net, spec, None, qs, cursor)
        produced += outs
    newest = produced[-1] if produced else None
    for spec in [s for s in specs if not s.clock]:
        outs, cursor = _instantiate(net, spec, newest, qs, cursor)
        produced += outs
        newest = outs[-1]
    # a net is read if some instance has it on an input pin
    readers = {n for i in net.instances for p, n in i.pins.items()
               if p not in _outputs_of(i, specs, cfg)}
    for k, wire in enumerate(w for w in produced if w not in readers):
        port = f"out{k}"
        net.outputs.append(port)
        net.instances.append(_flop(cfg, f"ff_out{k}", wire, port))
    return net


def _outputs_of(inst, specs, cfg):
    by_name = {s.full_name: s for s in specs}
    if inst.cell in by_name:
        return set(by_name[inst.cell].outputs)
    return {cfg["kit"]["flop"]["out"]}


def write_verilog(net, path):
    """Structural Verilog without power pins (OpenROAD connects them globally)."""
    ports = net.inputs + net.outputs
    lines = [f"module {net.name} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in net.inputs]
    lines += [f"  output {p};" for p in net.outputs]
    lines += [f"  wire {w};" for w in net.wires]
    for inst in net.instances:
        conns = ", ".join(f".{p}({n})" for p, n in inst.pins.items())
        lines.append(f"  {inst.cell} {inst.name} ({conns});")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")
    return path


def subckt_ports(spice_text, name):
    """Port list of `.subckt name` in a SPICE text."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)", spice_text, re.M | re.I)
    if not m:
        raise KeyError(name)
    return m.group(1).split()


def write_spice(net, specs, kit_spice_path, cfg, path, extra=()):
    """SPICE netlist of the block: .include-free; our schematics (spec.spice_text) are pasted in
    and the kit's SPICE is included by path. `extra` are (instance, cell) physical-only kit cells
    (taps, fills) placed by the flow, whose ports are only power."""
    pw = cfg["power"]
    power_net = {pw["power"]: pw["power"], pw["nwell"]: pw["power"],
                 pw["ground"]: pw["ground"], pw["pwell"]: pw["ground"]}
    ours = {s.full_name: s for s in specs}
    kit_spice_text = kit_spice_path.read_text()
    ports_of = {}
    for cell in net.cells() + sorted({c for _, c in extra}):
        ports_of[cell] = (ours[cell].ports if cell in ours
                          else subckt_ports(kit_spice_text, cell))
    ports = net.inputs + net.outputs + [pw["power"], pw["ground"]]
    lines = [f"* {net.name}: written from the structural Verilog (not extracted)"]
    lines.append(f".subckt {net.name} {' '.join(ports)}")
    for inst in net.instances:
        conns = [inst.pins[p] if p in inst.pins else power_net[p] for p in ports_of[inst.cell]]
        lines.append(f"X{inst.name} {' '.join(conns)} {inst.cell}")
    for name, cell in extra:
        lines.append(f"X{name} {' '.join(power_net[p] for p in ports_of[cell])} {cell}")
    lines.append(".ends")
    text = "\n".join(lines) + "\n" + f".include {kit_spice_path}\n"
    for cell in net.cells():
        if cell in ours:
            text += "\n" + ours[cell].spice_text
    path.write_text(text)
    return path

