import argparse
import dataclasses
import json
import math
import re
import sys
from pathlib import Path

import gdstk

from figtox.library import rules as rule_table, template
from figtox.library.layout import EPOCH

ENCLOSED = ("Activ", "NWell", "ThickGateOx")


class GuardRingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def grown(self, by):
        return Box(round(self.x0 - by, 4), round(self.y0 - by, 4), round(self.x1 + by, 4), round(self.y1 + by, 4))

    def holds(self, other):
        return self.x0 <= other.x0 + 1e-9 and self.y0 <= other.y0 + 1e-9 and self.x1 >= other.x1 - 1e-9 and self.y1 >= other.y1 - 1e-9


@dataclasses.dataclass(frozen=True)
class Rail:
    net: str
    y: float
    x0: float
    x1: float
    width: float


@dataclasses.dataclass(frozen=True)
class Rings:
    """The two rings as frames: each inner box is the hole, each outer box the frame's outside."""
    enclosed: Box
    p_inner: Box
    p_outer: Box
    well_inner: Box
    well_outer: Box
    n_inner: Box
    n_outer: Box

    @staticmethod
    def perimeter(inner, outer):
        """Length of the frame's centre line."""
        width = (outer.x1 - outer.x0 + inner.x1 - inner.x0) / 2
        height = (outer.y1 - outer.y0 + inner.y1 - inner.y0) / 2
        return round(2 * (width + height), 3)


def stack(rules):
    """Width of both rings and their gaps, outward from the outermost enclosed shape."""
    well = max(rules["GR.well"], rules["GR.width"] + 2 * rules["NW.e"])
    return rules.snap_up(rules["GR.gap"] + rules["GR.width"] + rules["GR.well"] + well)


def margin(rules):
    """Space that a block's die must leave between its rows and its edge for the rings."""
    row = template.row(rules)
    side = max(row.well_overhang, row.band_overhang)
    end = row.tie / 2 + row.well_overhang
    return rules.snap_up(stack(rules) + max(side, end))


def plan(rules, enclosed, die=None):
    well = max(rules["GR.well"], rules["GR.width"] + 2 * rules["NW.e"])
    p_inner = enclosed.grown(rules["GR.gap"])
    p_outer = p_inner.grown(rules["GR.width"])
    well_inner = p_outer.grown(rules["GR.well"])
    well_outer = well_inner.grown(well)
    n_inner = well_inner.grown(rules.snap_up((well - rules["GR.width"]) / 2))
    n_outer = n_inner.grown(rules["GR.width"])
    if die is not None and not die.holds(well_outer):
        raise GuardRingError(f"the rings reach {well_outer}, outside the die {die}; leave {margin(rules)} um around the rows")
    return Rings(enclosed, p_inner, p_outer, well_inner, well_outer, n_inner, n_outer)


def read_def(path):
    """The die, in um, and the Metal1 followpin rails of VDD and VSS."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise GuardRingError(f"{path} does not exist") from None
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    nets = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.M | re.S)
    if not (units and die and nets):
        raise GuardRingError(f"{path} lacks UNITS, DIEAREA or SPECIALNETS")
    scale = int(units[1])
    rails = []
    for block in re.split(r"^\s*- ", nets[1], flags=re.M)[1:]:
        net = block.split()[0]
        for width, x0, y0, x1, y1 in re.findall(
                r"(?:ROUTED|NEW) Metal1 (\d+) \+ SHAPE FOLLOWPIN \( (-?\d+) (-?\d+) \) \( (-?\d+|\*) (-?\d+|\*) \)", block):
            if y1 not in ("*", y0):
                raise GuardRingError(f"{path}: the {net} rail at y = {y0} is not horizontal")
            rails.append(Rail(net, int(y0) / scale, int(x0) / scale, int(x1) / scale, int(width) / scale))
    if not {rail.net for rail in rails} >= {"VDD", "VSS"}:
        raise GuardRingError(f"{path} has no Metal1 followpin rails of both VDD and VSS")
    return Box(*(int(value) / scale for value in die.groups())), sorted(rails, key=lambda rail: rail.y)


def enclosed_box(cell, rules):
    found = []
    for name in ENCLOSED:
        layer, datatype = rules.layer(name)
        found += cell.get_polygons(layer=layer, datatype=datatype)
    if not found:
        raise GuardRingError(f"{cell.name} holds no Activ, NWell or ThickGateOx to enclose")
    boxes = [polygon.bounding_box() for polygon in found]
    return Box(round(min(low[0] for low, _ in boxes), 4), round(min(low[1] for low, _ in boxes), 4),
               round(max(high[0] for _, high in boxes), 4), round(max(high[1] for _, high in boxes), 4))


def frame(inner, outer, layer):
    """A closed frame of four rectangles: full-height sides and the top and bottom between them."""
    layer, datatype = layer
    return [
        gdstk.rectangle((outer.x0, outer.y0), (inner.x0, outer.y1), layer=layer, datatype=datatype),
        gdstk.rectangle((inner.x1, outer.y0), (outer.x1, outer.y1), layer=layer, datatype=datatype),
        gdstk.rectangle((inner.x0, outer.y0), (inner.x1, inner.y0), layer=layer, datatype=datatype),
        gdstk.rectangle((inner.x0, inner.y1), (inner.x1, outer.y1), layer=layer, datatype=datatype),
    ]


def centre_line(inner, outer):
    """The frame's centre line, as a box."""
    return Box((inner.x0 + outer.x0) / 2, (inner.y0 + outer.y0) / 2, (inner.x1 + outer.x1) / 2, (inner.y1 + outer.y1) / 2)


def spread(rules, low, high):
    """Contact centres from low to high, both ends included, evenly at no more than the tie pitch."""
    length = high - low
    if length < rules["Cnt.a"] + rules["Cnt.b"] - 1e-9:
        return [(low + high) / 2]
    count = math.ceil(round(length / rules["tie.pitch"], 6))
    return [low + step * length / count for step in range(count + 1)]


def contacts(rules, inner, outer, blocked=()):
    """Cont squares along the frame's centre line. Blocked spans of y hold none on the upright sides,
    and the contacts on either side of a span sit at its ends."""
    line = centre_line(inner, outer)
    x0, y0, x1, y1 = line.x0, line.y0, line.x1, line.y1
    spans, start = [], y0
    for low, high in sorted(blocked):
        if low > start:
            spans.append((start, low))
        start = max(start, high)
    if start < y1:
        spans.append((start, y1))

    centres = set()
    for low, high in spans:
        for y in spread(rules, low, high):
            centres |= {(x0, y), (x1, y)}
    for x in spread(rules, x0, x1):
        centres |= {(x, y0), (x, y1)}

    half = rules["Cnt.a"] / 2
    layer, datatype = rules.layer("Cont")
    snapped = sorted({(round(round(x / rules.grid) * rules.grid, 4), round(round(y / rules.grid) * rules.grid, 4)) for x, y in centres})
    return [gdstk.rectangle((x - half, y - half), (x + half, y + half), layer=layer, datatype=datatype) for x, y in snapped]


def draw(rules, rings, rails):
    """Shapes of both rings, their contacts and Metal1, and the rail ends that join them to VDD and VSS."""
    activ, metal = rules.layer("Activ"), rules.layer("Metal1")
    shapes = []

    # p+ ring to VSS
    shapes += frame(rings.p_inner, rings.p_outer, activ)
    shapes += frame(rings.p_inner.grown(-rules["pSD.c1"]), rings.p_outer.grown(rules["pSD.c1"]), rules.layer("pSD"))

    # VDD rails cross the p+ ring on Metal1, so its Metal1 and contacts stop short of each crossing
    crossings = []
    for rail in rails:
        if rail.net == "VDD":
            clear = rail.width / 2 + rules["M1.e"]
            crossings.append((rail.y - clear, rail.y + clear))
    cuts = [gdstk.rectangle((rings.p_outer.x0 - 1, low), (rings.p_outer.x1 + 1, high)) for low, high in crossings]
    p_metal = gdstk.boolean(frame(rings.p_inner, rings.p_outer, metal), cuts, "not", layer=metal[0], datatype=metal[1])
    shapes += p_metal
    reach = rules["Cnt.a"] / 2 + rules["M1.c1"]
    shapes += contacts(rules, rings.p_inner, rings.p_outer, [(low - reach, high + reach) for low, high in crossings])

    # NWell ring with its n+ ring to VDD
    shapes += frame(rings.well_inner, rings.well_outer, rules.layer("NWell"))
    shapes += frame(rings.n_inner, rings.n_outer, activ)
    shapes += frame(rings.n_inner, rings.n_outer, metal)
    shapes += contacts(rules, rings.n_inner, rings.n_outer)

    # rail ends, VSS to the p+ ring and VDD over it to the n+ ring
    for rail in rails:
        outer = rings.p_outer if rail.net == "VSS" else rings.n_outer
        low, high = rail.y - rail.width / 2, rail.y + rail.width / 2
        shapes.append(gdstk.rectangle((outer.x0, low), (rail.x0, high), layer=metal[0], datatype=metal[1]))
        shapes.append(gdstk.rectangle((rail.x1, low), (outer.x1, high), layer=metal[0], datatype=metal[1]))
    return shapes


def ties(rules, rings):
    """The rings' entries in the block's schematic."""
    return [
        {"name": "XGUARD_RING_P", "nets": ["VSS", "VSS"], "device": "ptap1",
         "w": Rings.perimeter(rings.p_inner, rings.p_outer), "l": rules["GR.width"]},
        {"name": "XGUARD_RING_N", "nets": ["VDD", "VDD"], "device": "ntap1",
         "w": Rings.perimeter(rings.n_inner, rings.n_outer), "l": rules["GR.width"]},
    ]


def enclose(def_path, gds, out, rules):
    die, rails = read_def(def_path)
    try:
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        raise GuardRingError(f"cannot read {gds}: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise GuardRingError(f"{gds} holds {len(tops)} top cells")
    top = tops[0]
    rings = plan(rules, enclosed_box(top, rules), die)
    top.add(*draw(rules, rings, rails))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out), timestamp=EPOCH)
    return top.name, rings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.routed.guardring",
                                     description="Draw the guard rings around a routed block's rows.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("margin", help="print the space, in um, that the die must leave around the rows")
    enclosing = commands.add_parser("draw", help="add the rings to the block's merged GDS")
    enclosing.add_argument("--def", dest="def_path", type=Path, required=True, help="routed DEF, for the die and the rails")
    enclosing.add_argument("--gds", type=Path, required=True, help="merged GDS of the block")
    enclosing.add_argument("--out", type=Path, required=True, help="GDS to write with the rings")
    enclosing.add_argument("--ties", type=Path, required=True, help="JSON of the rings' ties, for the block's schematic")
    options = parser.parse_args(argv)
    try:
        rules = rule_table.load()
        if options.command == "margin":
            print(f"{margin(rules):g}")
            return 0
        top, rings = enclose(options.def_path, options.gds, options.out, rules)
    except (GuardRingError, rule_table.RuleError, template.TemplateError) as error:
        print(f"guardring: {error}", file=sys.stderr)
        return 1
    options.ties.write_text(json.dumps(ties(rules, rings), indent=1) + "\n")
    print(f"wrote {options.out}: rings around {top} from {rings.p_inner} to {rings.well_outer}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
