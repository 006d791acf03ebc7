"""Rule tables and templates as data: load, validate and give named access.

Every geometric value the generator uses comes from a YAML table in this folder. A table that
is missing a field or holds a non-number raises TechError naming the file and the field.
"""
from pathlib import Path
import yaml

TECH_DIR = Path(__file__).resolve().parent


class TechError(ValueError):
    """A rule table or template is malformed: the message names the file and the field."""


def read_yaml(path, error=None):
    """The data of a YAML file; a missing file or bad YAML raises `error` (default TechError)
    naming the file. Every table of the project is read through here."""
    error = error or TechError
    path = Path(path)
    try:
        return yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: file not found") from None
    except yaml.YAMLError as e:
        raise error(f"{path}: not valid YAML ({e})") from None


def _load(path):
    path = Path(path)
    data = read_yaml(path)
    if not isinstance(data, dict):
        raise TechError(f"{path}: top level must be a mapping")
    return path, data


def _number(path, field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TechError(f"{path}: field '{field}' must be a number, got {value!r}")
    return float(value)


class Rules:
    """Design rules by SKY130 rule name: rules['li.3'] -> 0.17."""

    REQUIRED = ("poly.1a", "poly.2", "poly.4", "poly.7", "poly.8", "difftap.3", "difftap.8",
                "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.8", "licon.8a", "licon.11",
                "licon.13", "licon.14", "licon.15", "li.1", "li.3", "li.5", "li.6", "ct.1",
                "m1.1", "m1.2", "m1.4", "m1.5", "m1.6", "npc.1", "grid")

    def __init__(self, path=TECH_DIR / "sky130_rules.yaml"):
        self.path, data = _load(path)
        self.values = {}
        for name, entry in data.items():
            if not isinstance(entry, dict) or "value" not in entry:
                raise TechError(f"{self.path}: rule '{name}' needs a 'value' field")
            self.values[name] = _number(self.path, f"{name}.value", entry["value"])
        missing = [r for r in self.REQUIRED if r not in self.values]
        if missing:
            raise TechError(f"{self.path}: missing rule(s) {', '.join(missing)}")

    def __getitem__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise TechError(f"{self.path}: no rule '{name}'") from None


class Layers:
    """GDS (layer, datatype) by kit layer name."""

    def __init__(self, path=TECH_DIR / "layers.yaml"):
        self.path, data = _load(path)
        self.pairs = {}
        for name, pair in data.items():
            if (not isinstance(pair, list) or len(pair) != 2
                    or not all(isinstance(v, int) for v in pair)):
                raise TechError(f"{self.path}: layer '{name}' must be [layer, datatype]")
            self.pairs[name] = tuple(pair)

    def __getitem__(self, name):
        try:
            return self.pairs[name]
        except KeyError:
            raise TechError(f"{self.path}: no layer '{name}'") from None


class Template:
    """A row template: site, rails, layer bands and device anchors (um)."""

    def __init__(self, path=TECH_DIR / "template_272.yaml"):
        self.path, self.data = _load(path)
        self.name = self.get("name", kind=str)
        self.site_width = self.num("site.width")
        self.height = self.num("site.height")
        self.site_name = self.get("site.name", kind=str)

    def get(self, dotted, kind=None):
        node = self.data
        for key in dotted.split("."):
            if not isinstance(node, dict) or key not in node:
                raise TechError(f"{self.path}: missing field '{dotted}'")
            node = node[key]
        if kind is not None and not isinstance(node, kind):
            raise TechError(f"{self.path}: field '{dotted}' must be {kind.__name__}")
        return node

    def num(self, dotted):
        return _number(self.path, dotted, self.get(dotted))

    def band(self, layer):
        return self.num(f"bands.{layer}.y0"), self.num(f"bands.{layer}.y1")


class Tech:
    """Rules + layers + one template: everything a generator needs."""

    def __init__(self, rules=None, layers=None, template=None):
        self.rules = Rules(rules) if rules else Rules()
        self.layers = Layers(layers) if layers else Layers()
        self.template = Template(template) if template else Template()


def tech_for(spec):
    """The Tech of a cell: the rules, layers and the template of its library."""
    return Tech(template=spec.template)


class Corner:
    """One PVT corner: model section, temperature and supply."""

    def __init__(self, name, lib, temp, vdd, views=True):
        self.name, self.lib, self.temp, self.vdd = name, lib, temp, vdd
        self.views = views      # the library's Liberty is characterized at this corner

    @property
    def liberty_name(self):
        volts = f"{self.vdd:.2f}".replace(".", "v")
        temp = f"n{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.name}_{temp}C_{volts}"

    def liberty_file(self, library):
        """The file name of a library's Liberty at this corner (<library>__<corner>.lib)."""
        return f"{library}__{self.liberty_name}.lib"

    def __repr__(self):
        return f"Corner({self.liberty_name})"


MODEL_SECTIONS = ("tt", "ss", "ff", "sf", "fs", "tt_mm", "ss_mm", "ff_mm", "sf_mm", "fs_mm")


def load_corners(path=TECH_DIR / "corners.yaml", every=False):
    """{name: Corner} from the corner table: the library's view corners, or `every` corner
    (also those only the robustness sweeps use); unknown model sections are refused."""
    path, data = _load(path)
    corners = {}
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise TechError(f"{path}: corner '{name}' must be a mapping")
        for key in ("lib", "temp", "vdd"):
            if key not in entry:
                raise TechError(f"{path}: corner '{name}' has no field '{key}'")
        if entry["lib"] not in MODEL_SECTIONS:
            raise TechError(f"{path}: corner '{name}' field 'lib': unknown model section "
                            f"'{entry['lib']}'")
        views = entry.get("views", True)
        if not isinstance(views, bool):
            raise TechError(f"{path}: corner '{name}' field 'views' must be true or false")
        c = Corner(name, entry["lib"], _number(path, f"{name}.temp", entry["temp"]),
                   _number(path, f"{name}.vdd", entry["vdd"]), views)
        if every or views:
            corners[name] = c
    return corners


def corner(name, path=TECH_DIR / "corners.yaml"):
    corners = load_corners(path, every=True)
    if name not in corners:
        raise TechError(f"{path}: unknown corner '{name}' (have {', '.join(corners)})")
    return corners[name]
