import gdstk

from figtox.chip import seal
from figtox.library import rules

EXTRAS = ("second_ring", "island", "bar", "plate")


def nm(value):
    return round(value * 1000)


def box(x0, y0, x1, y1, layer):
    number, datatype = layer
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype)


def draw(path, table=None, size=300.0, opening=None, opening_width=None, where="side", missing=None, extra=None):
    """Write the seal ring of a square die of size um to path, changed as asked.

    opening names a layer whose ring is cut across by opening_width um (one grid step by default), on
    the right side or, with where="corner", through the steps of the lower left corner. missing names
    a layer left out. extra changes Metal1: "second_ring" adds a ring inside it, "island" a square in
    its hole, "bar" a bar across its hole, and "plate" fills the hole.
    """
    table = table or rules.load()
    library = seal.draw(table, size)
    cell = library.cells[0]
    plan = seal.plan(table, size)
    die, grid = plan.die, nm(table.grid)
    middle = die // 2 // grid * grid
    assert where in ("side", "corner"), where
    assert extra in (None, *EXTRAS), extra

    if opening is not None:
        layer = table.layer(opening)
        gap = nm(table.grid if opening_width is None else opening_width)
        if where == "side":
            cut = box(middle, middle, die, middle + gap, layer)
        else:
            inset = plan.rings["EdgeSeal"][0]
            height = (inset + plan.leg // 2) // grid * grid
            cut = box(0, height, middle, height + gap, layer)
        drawn = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        cell.remove(*drawn)
        cell.add(*gdstk.boolean(drawn, cut, "not", layer=layer[0], datatype=layer[1]))

    if missing is not None:
        layer = table.layer(missing)
        cell.remove(*[polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer])

    if extra is not None:
        metal = table.layer("Metal1")
        inset, width = plan.rings["Metal1"]
        inner = inset + width
        if extra == "second_ring":
            cell.add(seal.ring(plan, inner + 2 * width, width, metal))
        elif extra == "island":
            cell.add(box(middle - width, middle - width, middle + width, middle + width, metal))
        elif extra == "bar":
            cell.add(box(inner - grid, middle, die - inner + grid, middle + width, metal))
        else:
            cell.add(gdstk.Polygon(seal.stepped_square(die, inner - grid, plan.leg, plan.step), *metal))

    library.write_gds(str(path))
    return path
