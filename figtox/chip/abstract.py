import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from figtox.library import rules
from figtox.routed.blocknet import BlockNetError, subckt

PIN_METALS = ("Metal1", "Metal2", "Metal3")
ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
DBU = 0.001


class AbstractError(Exception):
    pass


@dataclasses.dataclass
class Abstract:
    name: str
    boundary: db.Box
    pins: dict  # port: [(metal, Box)]
    obstructions: dict  # metal: [Box]


def layer_index(layout, table, name):
    number, datatype = table.layer(name)
    return layout.layer(number, datatype)


def read(gds, cell, ports, table, edge, clearance):
    """The block's boundary, its ports' pin shapes and the obstructions that keep the chip's wires out of it."""
    if not Path(gds).is_file():
        raise AbstractError(f"{gds} is missing")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AbstractError(f"{gds} holds {len(tops)} top cells, not one")
    top = tops[0]
    if top.name != cell:
        raise AbstractError(f"{gds} holds {top.name}, not {cell}")

    boundary = db.Region(top.begin_shapes_rec(layer_index(layout, table, "prBoundary")))
    if boundary.count() != 1 or not boundary.is_box():
        raise AbstractError(f"{top.name} has no single prBoundary rectangle")
    box = boundary.bbox()

    # a port is a label that lies on a pin shape of its own metal
    pins = {}
    for metal in PIN_METALS:
        shapes = db.Region(top.begin_shapes_rec(layer_index(layout, table, f"{metal}.pin"))).merged()
        texts = top.begin_shapes_rec(layer_index(layout, table, f"{metal}.text"))
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text():
                text = shape.text.transformed(texts.trans())
                if text.string in ports:
                    point = db.Point(text.x, text.y)
                    for polygon in shapes.each():
                        if polygon.inside(point) or polygon.bbox().contains(point):
                            pins.setdefault(text.string, []).append((metal, polygon.bbox()))
            texts.next()
    missing = [port for port in ports if port not in pins]
    if missing:
        raise AbstractError(f"{top.name} has no labelled pin shape for {', '.join(missing)}")

    # each pin keeps a channel to the edge that the pins face, so that the chip's wires reach it on any layer
    channels = db.Region()
    grow = round(clearance / DBU)
    for shapes in pins.values():
        for _, pin in shapes:
            channels.insert({
                "left": db.Box(box.left, pin.bottom - grow, pin.right, pin.top + grow),
                "right": db.Box(pin.left, pin.bottom - grow, box.right, pin.top + grow),
                "bottom": db.Box(pin.left - grow, box.bottom, pin.right + grow, pin.top),
                "top": db.Box(pin.left - grow, pin.bottom, pin.right + grow, box.top),
            }[edge])

    obstructions = {}
    for metal in ROUTING:
        drawn = db.Region(top.begin_shapes_rec(layer_index(layout, table, metal)))
        if metal in PIN_METALS:
            drawn -= db.Region(top.begin_shapes_rec(layer_index(layout, table, f"{metal}.pin")))
        blocked = ((db.Region(box) - channels) + drawn).merged()
        obstructions[metal] = [polygon.bbox() for polygon in blocked.decompose_trapezoids_to_region().each()]
    return Abstract(top.name, box, pins, obstructions)


def microns(value):
    return f"{value * DBU:.3f}".rstrip("0").rstrip(".")


def lef(abstract, directions):
    origin = abstract.boundary.p1

    def rect(box):
        shifted = box.moved(-origin.x, -origin.y)
        return f"RECT {microns(shifted.left)} {microns(shifted.bottom)} {microns(shifted.right)} {microns(shifted.top)} ;"

    # FOREIGN gives the boundary's lower left in the GDS cell's own coordinates, which is how KLayout places the cell
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {abstract.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {abstract.name} {microns(origin.x)} {microns(origin.y)} ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {microns(abstract.boundary.width())} BY {microns(abstract.boundary.height())} ;"]
    for port, shapes in abstract.pins.items():
        direction = directions.get(port, "INOUT")
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, box in shapes:
            lines += [f"      LAYER {metal} ;", f"        {rect(box)}"]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for metal, boxes in abstract.obstructions.items():
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {abstract.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def directions_of(schematic, cell, inputs):
    try:
        ports, _ = subckt(Path(schematic), cell)
    except (BlockNetError, OSError) as error:
        raise AbstractError(str(error)) from None
    return ports, {port: "INPUT" for port in ports if any(port == name or port.startswith(f"{name}[") for name in inputs)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.chip.abstract",
                                     description="Write the abstract LEF of a drawn block from its GDS, its pins' labels and its schematic's ports.")
    parser.add_argument("gds", type=Path, help="drawn block, such as build/array/figtox_dac_array.gds")
    parser.add_argument("--schematic", type=Path, required=True, help="schematic whose .subckt line gives the ports")
    parser.add_argument("--inputs", default="", help="ports, or buses by name, that are inputs; the others are inout")
    parser.add_argument("--edge", choices=("left", "right", "bottom", "top"), required=True, help="the edge that the pins face")
    parser.add_argument("--clearance", type=float, default=0.5, help="um kept free on each side of a pin's channel to the edge")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)

    try:
        table = rules.load()
        cell = options.gds.stem
        ports, directions = directions_of(options.schematic, cell, options.inputs.split())
        abstract = read(options.gds, cell, ports, table, options.edge, options.clearance)
    except (AbstractError, rules.RuleError, RuntimeError) as error:
        print(f"abstract: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(lef(abstract, directions))
    print(f"wrote {options.out}: {abstract.name}, {len(abstract.pins)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
