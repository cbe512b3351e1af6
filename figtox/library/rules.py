import dataclasses
import json
import math
import os
import pathlib
import tomllib
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[2]
TABLE = ROOT / "rules" / "sg13g2_hv.toml"
SENSES = ("least", "greatest")


class RuleError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Entry:
    name: str
    value: float
    sense: str
    kind: str
    source: str
    area: bool = False


class Rules:
    def __init__(self, entries, layers, grid):
        self.entries = entries
        self.layers = layers
        self.grid = grid

    def __getitem__(self, name):
        try:
            return self.entries[name].value
        except KeyError:
            raise RuleError(f"{name} is not in the rule table; add it there first") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise RuleError(f"layer {name} is not in the rule table") from None

    def snap_up(self, value):
        return math.ceil(round(value / self.grid, 6)) * self.grid

    def on_grid(self, value):
        return abs(value / self.grid - round(value / self.grid)) < 1e-6


def kit_folder(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / "ihp-sg13g2"
    if not folder.is_dir():
        raise RuleError(f"no kit at {folder}")
    return folder


def _read_table(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise RuleError(f"rule table {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"rule table {path} is not readable: {error}") from None


def _kit_rules(path):
    try:
        return json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise RuleError(f"the kit's rule table {path} does not exist") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"the kit's rule table {path} is not readable: {error}") from None


def _kit_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise RuleError(f"the kit's layer table {path} does not exist") from None
    except ElementTree.ParseError as error:
        raise RuleError(f"the kit's layer table {path} is not readable: {error}") from None
    found = {}
    for properties in root.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))
    return found


def _number(name, spec):
    value = spec.get("value")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{name}: value {value!r} is not a number")
    sense = spec.get("sense")
    if sense not in SENSES:
        raise RuleError(f"{name}: sense {sense!r} is neither least nor greatest")
    return float(value), sense


def _area(name, spec):
    unit = spec.get("unit", "um")
    if unit not in ("um", "um2"):
        raise RuleError(f"{name}: unit {unit!r} is neither um nor um2")
    return unit == "um2"


def _beyond(value, bound, sense):
    """True when value lies on the wrong side of a rule of this sense."""
    tolerance = 1e-9
    return value < bound - tolerance if sense == "least" else value > bound + tolerance


def load(table=TABLE, pdk_root=None):
    spec = _read_table(table)
    kit = kit_folder(pdk_root)
    paths = spec.get("kit", {})
    if "rules" not in paths or "layers" not in paths:
        raise RuleError(f"{table}: [kit] must name the kit's rules and layers files")
    kit_rules = _kit_rules(kit / paths["rules"])
    kit_layers = _kit_layers(kit / paths["layers"])
    entries, layers = {}, {}

    # kit rules
    for name, rule in spec.get("rule", {}).items():
        value, sense = _number(name, rule)
        if not rule.get("section"):
            raise RuleError(f"{name}: a kit rule cites its section of the SG13G2 Layout Rules")
        key = rule.get("key")
        if key is not None:
            if key not in kit_rules:
                raise RuleError(f"{name}: key {key} is not in the kit's rule table")
            if not math.isclose(float(kit_rules[key]), value, abs_tol=1e-9):
                raise RuleError(f"{name}: the table holds {value}, the kit's rule table {kit_rules[key]} under {key}")
        source = f"kit {key}, section {rule['section']}" if key else f"SG13G2 Layout Rules, section {rule['section']}"
        if "layout_rules" in rule:
            # the deck's value is drawn, the document's is kept beside it
            source += f"; the SG13G2 Layout Rules give {rule['layout_rules']}"
        entries[name] = Entry(name, value, sense, "kit", source, _area(name, rule))

    # layers
    for name, layer in spec.get("layer", {}).items():
        gds = layer.get("gds")
        if not (isinstance(gds, list) and len(gds) == 2 and all(isinstance(part, int) for part in gds)):
            raise RuleError(f"layer {name}: gds must be [layer, datatype]")
        source = layer.get("source")
        if source not in kit_layers:
            raise RuleError(f"layer {name}: {source!r} is not in the kit's layer table")
        if kit_layers[source] != tuple(gds):
            raise RuleError(f"layer {name}: the table holds {tuple(gds)}, the kit's layer table {kit_layers[source]}")
        layers[name] = tuple(gds)

    # project policy
    for name, policy in spec.get("policy", {}).items():
        value, sense = _number(name, policy)
        if name in entries:
            raise RuleError(f"{name} is both a kit rule and a policy")
        if not policy.get("reason"):
            raise RuleError(f"{name}: a policy value gives its reason")
        for rule in policy.get("rests_on", []):
            if rule not in entries or entries[rule].kind != "kit":
                raise RuleError(f"{name} rests on {rule}, which is not a kit rule of the table")
            if _beyond(value, entries[rule].value, entries[rule].sense):
                side = "less" if entries[rule].sense == "least" else "more"
                raise RuleError(f"{name} = {value} is {side} than {rule} = {entries[rule].value}")
        entries[name] = Entry(name, value, sense, "policy", policy["reason"], _area(name, policy))

    if "grid" not in entries:
        raise RuleError(f"{table}: the grid is missing")
    grid = entries["grid"].value

    # areas are not lengths, and the kit's Mn.d (0.144 um2) lies off the length grid
    for entry in entries.values():
        if entry.area:
            continue
        if not math.isclose(entry.value / grid, round(entry.value / grid), abs_tol=1e-6):
            raise RuleError(f"{entry.name} = {entry.value} is off the {grid} um grid")
    return Rules(entries, layers, grid)
