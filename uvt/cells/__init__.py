"""Cell descriptions: a hand-written SPICE schematic plus placement intent.

The library (library.yaml) lists each cell's schematic subckt, its pins in order, its gate
slots (left to right, each an (nmos, pmos) pair of schematic device names, '-' for none ('='
for none with that row's diffusion running on under the column, layout/plan.py), or
'break' for a diffusion break) and the kit cell it is compared with. Nothing here is geometry.

The pin order (`pins`) is the cell's interface: the port order of its Verilog model and of every
netlist that instantiates it by position (the block's, a user's), and the order of the signal
pins in its Liberty (its LEF lists pins alphabetically, as the kit's does). It is declared here,
not read from the schematic's .subckt line, so that LVS (uvt/verify/lvs.py, which instantiates
the schematic by position in this order) fails a schematic whose .subckt line lists the same
pins in another order.
"""
from dataclasses import dataclass, field
from pathlib import Path
import re

from ..tech import read_yaml

CELLS_DIR = Path(__file__).resolve().parent
LIBRARY_FILE = CELLS_DIR / "library.yaml"           # uvt272: the 2.72 um source library
DENSE_FILE = CELLS_DIR / "library_238.yaml"         # uvt238: the 2.38 um dense library
LIBRARY_FILES = (LIBRARY_FILE, DENSE_FILE)
POWER_PORTS = ("VGND", "VNB", "VPB", "VPWR")
# a slot row without a device: '-' ends that row's diffusion island, '=' lets it run on under
# the column (the devices on both sides share it; the other row's gate ends short of it)
NO_DEVICE = ("-", "=")
# what a cell is for: logic (characterized with arcs), or a row cell with area and leakage only
ROLES = ("logic", "tap", "tie", "fill", "decap")


class CellError(ValueError):
    """A cell description or schematic is malformed: the message names the file and field."""


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"


@dataclass
class Schematic:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)


def _param(path, dev, text, key):
    m = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", text)
    if not m:
        raise CellError(f"{path}: device {dev} has no '{key}='")
    return float(m.group(1))


def read_schematic(path, subckt, text=None):
    """Parse one .subckt of a hand-written SPICE file (or its rendered `text`) into a Schematic."""
    path = Path(path)
    if text is None:
        if not path.exists():
            raise CellError(f"{path}: schematic file not found")
        text = path.read_text()
    lines, cur = [], None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    sch = None
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == subckt:
            sch = Schematic(subckt, tok[2:])
            cur = True
        elif tok[0].lower() == ".ends" and cur:
            cur = None
        elif cur and tok[0][0] in "xX" and len(tok) >= 6:
            name = tok[0]
            sch.devices[name] = Device(name, tok[1], tok[2], tok[3], tok[4], tok[5],
                                       _param(path, name, line, "w"), _param(path, name, line, "l"))
    if sch is None:
        raise CellError(f"{path}: no .subckt {subckt}")
    return sch


@dataclass
class CellSpec:
    name: str           # short name, e.g. aoi21_1
    library: str
    spice: Path
    slots: list
    kit: str
    schematic: Schematic
    function: str = ""
    spice_text: str = ""        # the schematic with its sizes filled in
    family: str = "static"
    params: dict = field(default_factory=dict)
    matched: list = field(default_factory=list)   # device groups drawn as matched pairs
    route: dict = field(default_factory=dict)     # router options (layout/router.py Grid)
    stable: list = field(default_factory=list)    # domino inputs that must be stable before CLK rises
    vectors: str = ""                             # domino model check vector set (domino_check.py)
    template: Path = None                         # the row template it is drawn on (uvt/tech)
    role: str = "logic"                           # ROLES
    sites: int = 0                                # width in sites when fixed (fill, decap)
    pins: list = field(default_factory=list)      # the interface order (module docstring)

    def write_spice(self, path):
        Path(path).write_text(self.spice_text)
        return Path(path)

    @property
    def clock(self):
        return "CLK" if self.family == "domino" else None

    @property
    def outputs(self):
        """{output: expression} from the function string."""
        out = {}
        for part in self.function.split(";"):
            if part.strip():
                lhs, rhs = part.split("=", 1)
                out[lhs.strip()] = rhs.strip()
        return out

    @property
    def ports(self):
        """Every pin in the cell's interface order (library.yaml `pins`)."""
        return list(self.pins)

    @property
    def signal_ports(self):
        """The signal pins (power pins left out), in interface order."""
        return [p for p in self.pins if p not in POWER_PORTS]

    @property
    def inputs(self):
        """Data inputs (the clock of a domino cell excluded), in interface order."""
        return [p for p in self.signal_ports if p not in self.outputs and p != self.clock]

    @property
    def late(self):
        """Domino inputs that may rise during evaluation (every data input not in `stable`)."""
        return [i for i in self.inputs if i not in self.stable]

    @property
    def tapped(self):
        """A cell with its own well and substrate taps ('tap' slot): its bodies are its rails."""
        return "tap" in self.slots

    @property
    def power_pins(self):
        """The kit's power pins this cell has: all four, or VGND and VPWR for a tapped cell
        (its taps tie VNB and VPB to the rails inside it, like the kit's tapvpwrvgnd_1)."""
        return [p for p in POWER_PORTS if p in self.pins]

    @property
    def full_name(self):
        return f"{self.library}__{self.name}"

    @property
    def tie_value(self):
        """{output: 0 or 1} of a tie cell (its function is a constant per output)."""
        return {o: int(e) for o, e in self.outputs.items()} if self.role == "tie" else {}


def library_setting(path, data):
    """(library name, template path, schematics folder) of a library file: `template` names a
    table in uvt/tech (default template_272.yaml), `schematics` a folder under uvt/cells
    (default spice)."""
    from ..tech import TECH_DIR
    lib = data.get("library") if isinstance(data, dict) else None
    if not isinstance(lib, str):
        raise CellError(f"{path}: field 'library' must be a name")
    template = TECH_DIR / str(data.get("template", "template_272.yaml"))
    if not template.exists():
        raise CellError(f"{path}: field 'template': no table {template}")
    schematics = CELLS_DIR / str(data.get("schematics", "spice"))
    if not schematics.is_dir():
        raise CellError(f"{path}: field 'schematics': no folder {schematics}")
    return lib, template, schematics


AIM_FIGURES = ("area", "delay", "energy")


def load_aim(path=LIBRARY_FILE):
    """{area, delay, energy: largest ratio to the kit cell's} of a library (its `aim_vs_kit`):
    what the comparison with the kit holds each cell to; CellError names a missing or bad one."""
    path = Path(path)
    aim = read_yaml(path, CellError).get("aim_vs_kit")
    if not isinstance(aim, dict) or set(aim) != set(AIM_FIGURES):
        raise CellError(f"{path}: field 'aim_vs_kit' must give {', '.join(AIM_FIGURES)}")
    for key, value in aim.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CellError(f"{path}: aim_vs_kit.{key} must be a positive ratio")
    return {k: float(v) for k, v in aim.items()}


def load_library(path=LIBRARY_FILE):
    """All cells of the library, checked against their schematics: its own entries, then the
    cells the retargeter wrote for its `retarget` list (retargeted)."""
    path = Path(path)
    data = read_yaml(path, CellError)
    setting = library_setting(path, data)
    own = [spec_from_entry(path, setting, i, entry) for i, entry in enumerate(data.get("cells") or [])]
    return own + retargeted(path, data, setting, {s.name for s in own})


RETARGET_FIELDS = ("name", "from")


def retarget_list(path, data=None):
    """The `retarget` entries of a library file: [{name, from, ...}] (the dense cell's name and
    the source cell's full name; a source outside our libraries also gives drawing, schematic,
    function and kit). CellError names a malformed one."""
    path = Path(path)
    data = read_yaml(path, CellError) if data is None else data
    items = data.get("retarget") or []
    if not isinstance(items, list):
        raise CellError(f"{path}: field 'retarget' must be a list")
    for k, item in enumerate(items):
        if not isinstance(item, dict) or any(not isinstance(item.get(f), str) for f in RETARGET_FIELDS):
            raise CellError(f"{path}: retarget[{k}] needs 'name' and 'from'")
    return items


def retarget_dir(library):
    """Where the retargeter writes a library's rebuilt cells (committed, as the LEF and Liberty
    are): library/<library>/retarget/ (cells.yaml and one schematic per cell)."""
    return CELLS_DIR.parent.parent / "library" / library / "retarget"


def retargeted(path, data, setting, taken=()):
    """CellSpecs of the cells the retargeter wrote for the library's `retarget` list (its
    cells.yaml entries and schematics). A listed cell with neither an entry nor a recorded
    failure, an entry not listed, or a name the library already has is a CellError (run
    `make retarget`); a recorded failure is left out (the unmet list names it)."""
    items = retarget_list(path, data)
    if not items:
        return []
    lib = setting[0]
    folder = retarget_dir(lib)
    written = read_yaml(folder / "cells.yaml", CellError) if (folder / "cells.yaml").exists() else {}
    entries = {e.get("name"): e for e in written.get("cells") or []}
    failed = {f.get("name") for f in written.get("failed") or []}
    listed = [item["name"] for item in items]
    missing = [n for n in listed if n not in entries and n not in failed]
    extra = sorted((set(entries) | failed) - set(listed))
    twice = sorted(set(listed) & set(taken))
    if missing or extra or twice:
        raise CellError(f"{path}: retarget list against {folder / 'cells.yaml'}: not written "
                        f"{missing}, not listed {extra}, also a cell of the library {twice} "
                        "(make retarget writes them)")
    own = (lib, setting[1], folder)
    return [spec_from_entry(folder / "cells.yaml", own, k, entries[n])
            for k, n in enumerate(listed) if n in entries]


def spec_from_entry(path, setting, i, entry, schematic_name=None):
    """One CellSpec from its library.yaml entry (the schematic file is the entry's
    `schematic_name`, by default its own name); setting = library_setting()."""
    lib, template, schematics = setting
    for key in ("name", "pins", "slots", "kit", "function"):
        if key not in entry:
            raise CellError(f"{path}: cells[{i}] has no field '{key}'")
    role = entry.get("role", "logic")
    if role not in ROLES:
        raise CellError(f"{path}: {entry['name']}.role: unknown role '{role}' (have {', '.join(ROLES)})")
    sites = entry.get("sites", 0)
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 0:
        raise CellError(f"{path}: {entry['name']}.sites must be a whole number of sites")
    spice = schematics / f"{schematic_name or entry['name']}.spice"
    full = f"{lib}__{entry['name']}"
    if not spice.exists():
        raise CellError(f"{path}: cells[{i}] ({entry['name']}): no schematic {spice}")
    family = entry.get("family", "static")
    text = spice.read_text()
    if schematic_name:     # a variant: its subckt takes the variant's name
        text = text.replace(f"{lib}__{schematic_name} ", f"{full} ")
    if family == "domino":
        from . import domino
        try:
            text = domino.render(text, entry.get("params") or {}, "tap" in entry["slots"])
        except (KeyError, ValueError) as e:
            raise CellError(f"{path}: {entry['name']}.params: {e}") from None
    elif family != "static":
        raise CellError(f"{path}: {entry['name']}.family: unknown family '{family}'")
    sch = read_schematic(spice, full, text)
    spec = CellSpec(entry["name"], lib, spice, entry["slots"], entry["kit"], sch,
                    entry["function"], text, family, entry.get("params") or {},
                    entry.get("matched") or [], entry.get("route") or {},
                    entry.get("stable") or [], entry.get("vectors") or "", template, role, sites,
                    entry["pins"])
    check_pins(path, spec)
    check_slots(path, spec)
    check_power_pins(path, spec)
    check_function(path, spec)
    check_role(path, spec)
    return spec


def variant(base, name, params, path=LIBRARY_FILE):
    """A parameter variant of domino cell `base` (a sweep point): same schematic and placement
    intent, `params` overriding the library's; fingered devices (keepers, diode footer, mirror)
    get as many slots as the new sizes need and the matched group follows the fingers."""
    from . import domino
    data = read_yaml(path, CellError)
    entries = {e.get("name"): (i, e) for i, e in enumerate(data.get("cells") or [])}
    if base not in entries:
        raise CellError(f"{path}: no cell '{base}' to make variant {name} of")
    i, entry = entries[base]
    if entry.get("family") != "domino":
        raise CellError(f"{path}: {base} is not a domino cell; only those have sweep variants")
    entry = dict(entry, name=name, params=dict(entry.get("params") or {}, **params))
    tapped = "tap" in entry["slots"]
    try:
        entry["slots"] = domino.expand_slots(entry["slots"], entry["params"], tapped)
    except (KeyError, ValueError) as e:
        raise CellError(f"{path}: {name}.params: {e}") from None
    if entry.get("matched"):
        placed = {d for slot in entry["slots"] if isinstance(slot, list) for d in slot}
        grouped = set().union(*map(set, entry["matched"]))
        entry["matched"] = [[d for slot in entry["slots"] if isinstance(slot, list) for d in slot
                             if d != "-" and d in placed and (d in grouped or d[:3] in ("XM1", "XM2"))]]
    return spec_from_entry(path, library_setting(path, data), i, entry, schematic_name=base)


def check_slots(path, spec):
    """Every schematic device is placed exactly once, in the row of its type."""
    used = []
    for k, slot in enumerate(spec.slots):
        if slot in ("break", "tap"):
            continue
        if not (isinstance(slot, list) and len(slot) == 2):
            raise CellError(f"{path}: {spec.name}.slots[{k}] must be [nmos, pmos], 'break' or 'tap'")
        for row, dev in zip("np", slot):
            if dev in NO_DEVICE:
                continue
            d = spec.schematic.devices.get(dev)
            if d is None:
                raise CellError(f"{path}: {spec.name}.slots[{k}] names unknown device '{dev}'")
            if d.kind != row:
                raise CellError(f"{path}: {spec.name}.slots[{k}] puts {dev} in the {row} row")
            used.append(dev)
    missing = set(spec.schematic.devices) - set(used)
    twice = {d for d in used if used.count(d) > 1}
    if missing or twice:
        raise CellError(f"{path}: {spec.name}.slots: unplaced {sorted(missing)}, twice {sorted(twice)}")


def check_pins(path, spec):
    """`pins` names each schematic port once (the order is LVS's to check); the power pins
    stand together and, when the cell has signal pins, after the first of them (the Verilog
    model puts them inside one `ifdef USE_POWER_PINS`)."""
    pins = spec.pins
    if not isinstance(pins, list) or not all(isinstance(p, str) for p in pins):
        raise CellError(f"{path}: {spec.name}.pins must be a list of pin names")
    twice = sorted({p for p in pins if pins.count(p) > 1})
    missing = [p for p in spec.schematic.ports if p not in pins]
    extra = [p for p in pins if p not in spec.schematic.ports]
    if twice or missing or extra:
        raise CellError(f"{path}: {spec.name}.pins against schematic {spec.spice.name}: "
                        f"missing {missing}, not ports {extra}, twice {twice}")
    power = [k for k, p in enumerate(pins) if p in POWER_PORTS]
    if power and (power != list(range(power[0], power[0] + len(power))) or
                  (power[0] == 0 and len(power) < len(pins))):
        raise CellError(f"{path}: {spec.name}.pins: the power pins must stand together, after "
                        f"a signal pin when the cell has one (got {pins})")


def check_power_pins(path, spec):
    """Untapped cells have VGND, VNB, VPB, VPWR; a tapped cell only VGND and VPWR."""
    want = ["VGND", "VPWR"] if spec.tapped else list(POWER_PORTS)
    if spec.power_pins != want:
        kind = "a tapped cell ('tap' slot)" if spec.tapped else "a cell without taps"
        raise CellError(f"{path}: {spec.name}: schematic {spec.spice.name} has power pins "
                        f"{spec.power_pins}; {kind} needs {want}")


def check_function(path, spec):
    """Outputs of the function are schematic ports; stable inputs are inputs of a clocked cell."""
    try:
        outs = spec.outputs
    except ValueError:
        raise CellError(f"{path}: {spec.name}.function must be 'OUT = expr; ...'") from None
    for out in outs:
        if out not in spec.pins:
            raise CellError(f"{path}: {spec.name}.function drives '{out}', not a port")
    bad = [i for i in spec.stable if i not in spec.inputs]
    if bad or (spec.stable and not spec.clock):
        raise CellError(f"{path}: {spec.name}.stable: {bad or spec.stable} are not inputs of a "
                        "clocked cell")


def find_cell(name, path=LIBRARY_FILE):
    for spec in load_library(path):
        if spec.name == name or spec.full_name == name:
            return spec
    raise CellError(f"{path}: no cell '{name}'")


def check_role(path, spec):
    """A tie cell's outputs are constants (0 or 1); tap, fill and decap cells have no signal
    ports; fill and decap have a fixed width in sites."""
    signal = spec.signal_ports
    if spec.role == "tie":
        if spec.inputs or any(e not in ("0", "1") for e in spec.outputs.values()):
            raise CellError(f"{path}: {spec.name}: a tie cell's function gives each output 0 or 1 "
                            "and it has no inputs")
    elif spec.role in ("tap", "fill", "decap"):
        if signal or spec.outputs:
            raise CellError(f"{path}: {spec.name}: a {spec.role} cell has no signal ports, "
                            f"got {signal}")
        if spec.role != "tap" and not spec.sites:
            raise CellError(f"{path}: {spec.name}: a {spec.role} cell needs 'sites'")
