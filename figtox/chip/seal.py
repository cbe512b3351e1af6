import argparse
import dataclasses
import pathlib
import sys

import gdstk

from figtox.chip.layers import CUTS, RINGS, WIDE
from figtox.library import rules

CELL = "figtox_seal_ring"


class SealError(Exception):
    pass


def nm(value):
    return round(value * 1000)


@dataclasses.dataclass(frozen=True)
class Plan:
    """Lengths in nm. Each ring runs from its inset off the die edge, inward by its width."""

    die: int
    leg: int
    step: int
    rings: dict


def plan(table, size):
    grid = nm(table.grid)
    die = nm(size)
    if die <= 0 or die % grid:
        raise SealError(f"a die of {size} um is not a positive length on the {table.grid} um grid")

    # Seal.k sets the corner's legs, drawn as steps of the ring width like the kit's sealring cell
    step = nm(table["Seal.width"])
    leg = -(-nm(table["Seal.k"]) // step) * step

    passiv = nm(table["Seal.offset"])
    seal = passiv + nm(table["Seal.e"]) + nm(table["Seal.f"])
    width = nm(table["Seal.width"])
    rings = {name: (seal, width) for name in WIDE}
    for name, rule in CUTS.items():
        cut = nm(table[rule])
        margin = (width - cut) // 2 // grid * grid
        if margin < nm(table["Seal.d"]):
            raise SealError(f"the {name} ring of {rule} = {table[rule]} um leaves less than Seal.d under Seal.width")
        rings[name] = (seal + margin, cut)
    rings["Passiv"] = (passiv, nm(table["Seal.e"]))

    if seal + width + nm(table["Pad.d"]) > nm(table["Seal.band"]):
        raise SealError("the seal ring and Pad.d inside it reach past Seal.band")
    if die < 2 * (seal + width + leg):
        raise SealError(f"a die of {size} um is too small for the seal ring's corners")
    return Plan(die, leg, step, rings)


def stepped_square(die, inset, leg, step):
    """Points of a square inset from the die edge, each corner cut by a staircase of the given legs.

    Every inset gets the same legs and steps, so the outline at a larger inset is this one moved
    inward by the difference on every edge, and a ring between two insets keeps its width in the steps.
    """
    corner = [(0, leg)]
    for count in range(1, leg // step + 1):
        corner += [(count * step, leg - (count - 1) * step), (count * step, leg - count * step)]
    low, high = inset, die - inset
    points = [(low + x, low + y) for x, y in corner]
    points += [(high - x, low + y) for x, y in reversed(corner)]
    points += [(high - x, high - y) for x, y in corner]
    points += [(low + x, high - y) for x, y in reversed(corner)]
    return [(x / 1000, y / 1000) for x, y in points]


def ring(layout, inset, width, layer):
    number, datatype = layer
    outer = gdstk.Polygon(stepped_square(layout.die, inset, layout.leg, layout.step))
    inner = gdstk.Polygon(stepped_square(layout.die, inset + width, layout.leg, layout.step))
    shapes = gdstk.boolean(outer, inner, "not", layer=number, datatype=datatype)
    if len(shapes) != 1:
        raise SealError(f"the ring on {number}/{datatype} came out as {len(shapes)} polygons")
    return shapes[0]


def draw(table, size):
    layout = plan(table, size)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    for name in RINGS:
        inset, width = layout.rings[name]
        cell.add(ring(layout, inset, width, table.layer(name)))

    number, datatype = table.layer("EdgeSeal.boundary")
    cell.add(gdstk.rectangle((0, 0), (layout.die / 1000, layout.die / 1000), layer=number, datatype=datatype))
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.chip.seal", description="Seal ring of the FIGTOX test chip")
    parser.add_argument("--size", type=float, required=True, help="side of the square die in um, its lower left at 0,0")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--table", type=pathlib.Path, default=rules.TABLE)
    options = parser.parse_args(argv)

    try:
        library = draw(rules.load(options.table), options.size)
    except (rules.RuleError, SealError) as error:
        print(f"seal: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(options.out))
    print(f"{options.out}: {CELL} on a {options.size:g} um die")
    return 0


if __name__ == "__main__":
    sys.exit(main())
