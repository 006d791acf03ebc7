"""The device map: each recognized layout device gets its schematic name.

Both sides become a klayout.db Netlist of four-terminal n and p devices; KLayout's
NetlistComparer matches them by topology, with each schematic port tied to the layout net of
its label (same_nets). Sizes and kit models are left out of the match and checked after it, so that
a wrong size is reported as that, not as a topology mismatch. Fingers the schematic writes as separate
devices map one to one; among fingers the comparer cannot tell apart (same nets, same size),
layout order left to right follows the schematic's order.
"""
import klayout.db as db

from . import RetargetError

KINDS = ("n", "p")


def _netlist(name, ports, devices):
    """A Netlist with one circuit `name`: `devices` = [(key, kind, {S,G,D,B: net}, w, l)].
    Sizes stay out of it: the comparer matches topology only."""
    netlist = db.Netlist()
    classes = {}
    for kind in KINDS:
        cls = db.DeviceClassMOS4Transistor()
        cls.name = kind.upper()
        netlist.add(cls)
        classes[kind] = cls
    circuit = db.Circuit()
    circuit.name = name
    netlist.add(circuit)
    nets = {}

    def net(n):
        if n not in nets:
            nets[n] = circuit.create_net(n)
        return nets[n]

    for port in ports:
        circuit.connect_pin(circuit.create_pin(port), net(port))
    for key, kind, terms, w, l in devices:
        d = circuit.create_device(classes[kind], key)
        for t in ("S", "G", "D", "B"):
            d.connect_terminal(t, net(terms[t]))
    return netlist, circuit, nets


def schematic_devices(schematic):
    return [(d.name, d.kind, {"S": d.source, "G": d.gate, "D": d.drain, "B": d.body}, d.w, d.l)
            for d in schematic.devices.values()]


def layout_devices(read):
    return [(f"L{i}", d.kind, d.nets, d.w, d.l) for i, d in enumerate(read.devices)]


def check_pins(read, schematic, spice):
    """Every schematic port names a layout net through a label, and each on one net only."""
    missing = [p for p in schematic.ports if p not in read.labels]
    if missing:
        raise RetargetError(f"{read.gds}: {read.cell}: pin(s) {', '.join(missing)} of {spice} "
                            "have no label in the layout")
    split = [p for p in schematic.ports if read.labels[p] > 1]
    if split:
        raise RetargetError(f"{read.gds}: {read.cell}: label(s) {', '.join(split)} name more than "
                            "one net (an open in the layout)")
    shorted = [n for n in read.nets if "," in n and sum(p in schematic.ports for p in n.split(",")) > 1]
    if shorted:
        raise RetargetError(f"{read.gds}: {read.cell}: one net carries pins {shorted[0]} (a short)")


def compare(read, schematic, spice, tolerance):
    """({layout index: schematic device name}, {layout net: schematic net}); RetargetError
    naming devices and nets when the layout and the schematic differ."""
    check_pins(read, schematic, spice)
    ports = list(schematic.ports)
    a, ca, nets_a = _netlist(read.cell, ports, layout_devices(read))
    b, cb, nets_b = _netlist(read.cell, ports, schematic_devices(schematic))
    comparer = db.NetlistComparer()
    for port in ports:
        comparer.same_nets(ca, cb, nets_a[port], nets_b[port])
    xref = db.NetlistCrossReference()
    if not comparer.compare(a, b, xref):
        raise RetargetError(_mismatch(read, schematic, spice, xref))
    pairs, nets = {}, {}
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            pairs[int(dp.first().name[1:])] = dp.second().name
        for np_ in xref.each_net_pair(cp):
            nets[np_.first().name] = np_.second().name
    return _in_layout_order(read, schematic, pairs, tolerance), nets


MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


def _in_layout_order(read, schematic, pairs, tolerance):
    """Among devices the comparer cannot tell apart (same kind, gate, body and source/drain
    nets), each schematic device in the schematic's order takes the leftmost layout device of
    its size (to `tolerance`), then of any size (check_sizes reports those)."""
    groups = {}
    for i, name in pairs.items():
        d = schematic.devices[name]
        groups.setdefault((d.kind, d.gate, d.body, frozenset((d.source, d.drain))), []).append(i)
    order = list(schematic.devices)
    out = {}
    for members in groups.values():
        free = sorted(members, key=lambda i: (read.devices[i].x, read.devices[i].y))
        names = sorted((pairs[i] for i in members), key=order.index)
        later = []
        for name in names:
            want = schematic.devices[name]
            same = [i for i in free if abs(read.devices[i].w - want.w) <= tolerance + 1e-9
                    and abs(read.devices[i].l - want.l) <= tolerance + 1e-9]
            if same:
                out[same[0]] = name
                free.remove(same[0])
            else:
                later.append(name)
        out.update(zip(free, later))
    return out


def _mismatch(read, schematic, spice, xref):
    """What differs, by device and net."""
    only_layout, only_schematic, nets = [], [], []
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            if dp.status() in MATCHED:
                continue
            if dp.first() is not None:
                only_layout.append(read.devices[int(dp.first().name[1:])].describe())
            if dp.second() is not None:
                d = schematic.devices[dp.second().name]
                only_schematic.append(f"{d.name} ({d.kind}fet, gate {d.gate}, {d.source}/{d.drain})")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in MATCHED:
                names = [n.name for n in (np_.first(), np_.second()) if n is not None]
                nets.append("/".join(dict.fromkeys(names)))
    parts = []
    if only_schematic:
        parts.append(f"schematic device(s) without a layout match: {', '.join(only_schematic)}")
    if only_layout:
        parts.append(f"layout device(s) without a schematic match: {'; '.join(only_layout)}")
    if nets:
        parts.append(f"nets that differ: {', '.join(sorted(set(nets)))}")
    if len(read.devices) != len(schematic.devices):
        parts.append(f"the layout has {len(read.devices)} transistors, {spice} has "
                     f"{len(schematic.devices)} (each finger is a device in both)")
    return f"{read.gds}: {read.cell} does not match {spice}: " + "; ".join(parts or ["topology differs"])


def check_sizes(read, schematic, names, tolerance, source):
    """Each mapped device has the model, W and L of its counterpart in `schematic` (read
    from the file `source`), to `tolerance` um."""
    bad = []
    for i, name in sorted(names.items(), key=lambda kv: kv[1]):
        got, want = read.devices[i], schematic.devices[name]
        if got.model.lower() != want.model.lower():
            bad.append(f"{name} is {got.model} in the layout (W {got.w:g}), {want.model} in {source}")
        for what in ("w", "l"):
            if abs(getattr(got, what) - getattr(want, what)) > tolerance + 1e-9:
                bad.append(f"{name} {what.upper()} {getattr(got, what):g} um in the layout, "
                           f"{getattr(want, what):g} um in {source}")
    if bad:
        raise RetargetError(f"{read.gds}: {read.cell}: " + "; ".join(bad))
