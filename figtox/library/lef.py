import argparse
import pathlib

import klayout.db as db

from figtox.library.catalogue import CELLS
from figtox.library.rules import load
from figtox.library.template import row

SITE = "FigtoxHvSite"
HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def number(value, places=3):
    return f"{value:.{places}f}".rstrip("0").rstrip(".")


def rectangles(region):
    """Rectilinear metal as rectangles, in a fixed order."""
    boxes = [polygon.bbox() for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
    return sorted((box.left, box.bottom, box.right, box.top) for box in boxes)


def read(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds} has no cell {name}")
    return layout, cell


def labels(layout, cell, rules):
    found = []
    for shape in cell.shapes(layout.layer(*rules.layer("Metal1.text"))).each():
        if shape.is_text():
            found.append((shape.text.string, shape.text.trans.disp))
    return found


def nets(layout, cell, rules):
    """{layer: ({net: Region}, unlabelled Region)} of the cell's metal.

    Metal1 is named by the labels on it, and Metal2 by the Metal1 below its Via1.
    """
    name = cell.name

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer(layer)))).merged()

    texts = labels(layout, cell, rules)
    first, rest = {}, db.Region()
    for polygon in region("Metal1").each():
        names = {text for text, point in texts if polygon.inside(db.Point(point.x, point.y))}
        if len(names) > 1:
            raise LefError(f"{name}: one piece of Metal1 carries the labels {sorted(names)}")
        if names:
            first.setdefault(names.pop(), db.Region()).insert(polygon)
        else:
            rest.insert(polygon)
    found = {"Metal1": (first, rest)}

    vias = region("Via1")
    second, rest = {}, db.Region()
    for polygon in region("Metal2").each():
        below = vias & db.Region(polygon)
        names = {net for net, metal in first.items() if not (metal & below).is_empty()}
        if len(names) > 1:
            raise LefError(f"{name}: one piece of Metal2 joins {sorted(names)}")
        if names:
            second.setdefault(names.pop(), db.Region()).insert(polygon)
        else:
            rest.insert(polygon)
    if second or not rest.is_empty():
        found["Metal2"] = (second, rest)
    return found


def antennas(layout, cell, rules):
    """{pin: (keyword, um2)}, the gate area on each input's net and the source and drain area on each output's."""
    name, spec = cell.name, CELLS[cell.name]
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(key):
        return extractor.make_layer(layout.layer(*rules.layer(key)), key)

    activ, poly, contact, metal1, via1, metal2 = (layer(key) for key in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"))
    diffusion = activ - poly
    extractor.register(diffusion, "diffusion")
    for one in (diffusion, poly, contact, metal1, via1, metal2):
        extractor.connect(one)
    for lower, upper in ((diffusion, contact), (poly, contact), (contact, metal1), (metal1, via1), (via1, metal2)):
        extractor.connect(lower, upper)
    extractor.extract_netlist()

    # pin nets from their labels
    found = {}
    for text, point in labels(layout, cell, rules):
        net = extractor.probe_net(metal1, db.Point(point.x, point.y))
        if net is not None:
            found.setdefault(text, {})[net.cluster_id] = net

    figures = {}
    for pin in spec.pins:
        pieces = list(found.get(pin, {}).values())
        if len(pieces) != 1:
            raise LefError(f"{name}: the labels of {pin} lie on {len(pieces)} nets, not one")
        if pin in spec.inputs:
            keyword, shapes = "ANTENNAGATEAREA", extractor.shapes_of_net(pieces[0], poly, True) & activ
            failure = f"input {pin} reaches no gate through Cont and GatPoly"
        else:
            keyword, shapes = "ANTENNADIFFAREA", extractor.shapes_of_net(pieces[0], diffusion, True)
            failure = f"output {pin} reaches no source or drain Activ through Cont"
        if shapes.is_empty():
            raise LefError(f"{name}: {failure}")
        figures[pin] = (keyword, shapes.area() * layout.dbu ** 2)
    return figures


def macro(name, gds, rules):
    cell = CELLS[name]
    template = row(rules)
    layout, drawn = read(gds, name)
    found, unit = nets(layout, drawn, rules), layout.dbu
    missing = [pin for pin in cell.ports if pin not in found["Metal1"][0]]
    if missing:
        raise LefError(f"{name}: no labelled Metal1 for {', '.join(missing)}")

    def boxes(region, indent):
        return [f"{indent}RECT {' '.join(number(v * unit) for v in box)} ;" for box in rectangles(region)]

    width = cell.sites * template.site
    figures = antennas(layout, drawn, rules)
    lines = [f"MACRO {name}", "  CLASS CORE SPACER ;" if not cell.outputs else "  CLASS CORE ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;", f"  SIZE {number(width)} BY {number(template.height)} ;",
             "  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for pin in cell.ports:
        direction = "INPUT" if pin in cell.inputs else "OUTPUT" if pin in cell.outputs else "INOUT"
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(pin, 'SIGNAL')} ;"]
        if pin in SUPPLIES:
            lines.append("    SHAPE ABUTMENT ;")
        if pin in figures:
            keyword, area = figures[pin]
            lines.append(f"    {keyword} {number(area, 4)} ;")
        lines.append("    PORT")
        for layer, (named, _) in found.items():
            if pin in named:
                lines += [f"      LAYER {layer} ;", *boxes(named[pin], "        ")]
        lines += ["    END", f"  END {pin}"]
    blocked = [(layer, rest) for layer, (_, rest) in found.items() if not rest.is_empty()]
    if blocked:
        lines.append("  OBS")
        for layer, rest in blocked:
            lines += [f"    LAYER {layer} ;", *boxes(rest, "      ")]
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def site(rules):
    template = row(rules)
    return (HEADER + f"SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {number(template.site)} BY {number(template.height)} ;\nEND {SITE}\n\nEND LIBRARY\n")


def main():
    parser = argparse.ArgumentParser(description="write the cells' LEF from their GDS")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    args = parser.parse_args()
    rules = load()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "figtox_site.lef").write_text(site(rules))
    for name in CELLS:
        (out / f"{name}.lef").write_text(HEADER + macro(name, pathlib.Path(args.gds) / f"{name}.gds", rules) + "\nEND LIBRARY\n")
        print(out / f"{name}.lef")


if __name__ == "__main__":
    main()
