import argparse
import os
import re
import sys
from pathlib import Path

from figtox.routed.blocknet import BlockNetError, read_verilog

KIT_CDL = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
STRUCTURES = ("build/block/dds_frontend/figtox_dds_frontend.spice", "build/block/ringosc/figtox_ringosc.spice",
              "build/block/shiftreg/figtox_shiftreg.spice", "build/block/capture/figtox_capture.spice",
              "build/block/enables/figtox_enables.spice", "cells/figtox_dac_array.spice")

# the kit's CDL names the rppd resistor by its CDL model, which signoff reads as an ideal element
RENAMED = {"$[res_rppd]": "$[rppd]"}

# bond pads are metal on the pad's net, with no devices to compare
WIRES = {"bondpad_70x70": ("pad",)}


class SchematicError(Exception):
    pass


def subcircuits(path):
    """name: (ports, text) of every subcircuit in a SPICE or CDL file, continuation lines joined to their line."""
    source = Path(path)
    if not source.is_file():
        raise SchematicError(f"{source} is missing")
    found, current = {}, None
    for line in re.sub(r"\n\+", " ", source.read_text()).splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            if current:
                raise SchematicError(f"{source}: .subckt {fields[1]} opens inside {current[0]}")
            if len(fields) < 2:
                raise SchematicError(f"{source}: a .subckt line without a name")
            current = (fields[1], [field for field in fields[2:] if "=" not in field], [line])
        elif current:
            current[2].append(" ".join(RENAMED.get(field, field) for field in fields) if any(field in RENAMED for field in fields) else line)
            if keyword == ".ends":
                name, ports, lines = current
                found[name] = (ports, "\n".join(lines))
                current = None
    if current:
        raise SchematicError(f"{source}: .subckt {current[0]} has no .ends")
    return found


def called(text):
    """The subcircuits that the X lines of a subcircuit call, in the SPICE and the CDL way."""
    names = set()
    for line in text.splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        words = [field for field in fields[1:] if "=" not in field and not field.startswith("$")]
        if "/" in words:
            names.add(words[words.index("/") + 1])
        elif words:
            names.add(words[-1])
    return names


def library(paths):
    """Every subcircuit of the files; a name given twice must be given the same way."""
    found = {}
    for path in paths:
        for name, view in subcircuits(path).items():
            if name in found and found[name][1].split() != view[1].split():
                raise SchematicError(f"{name} in {path} differs from the {name} read before it")
            found.setdefault(name, view)
    return found


def write(netlist, paths, out):
    try:
        module = read_verilog(netlist)
    except BlockNetError as error:
        raise SchematicError(str(error)) from None
    views = library(paths)

    lines = [f".subckt {module.name} {' '.join(module.ports)}"]
    needed = []
    for one in module.instances:
        if one.cell in WIRES:
            if set(one.pins) != set(WIRES[one.cell]) or None in one.pins.values():
                raise SchematicError(f"{one.name} of {one.cell} connects {', '.join(sorted(one.pins))}, not only its pad")
            continue
        if one.cell not in views:
            raise SchematicError(f"the chip uses {one.cell}, which no schematic defines")
        order = views[one.cell][0]
        strange = sorted(set(one.pins) - set(order))
        if strange:
            raise SchematicError(f"instance {one.name} connects {', '.join(strange)}, which {one.cell} does not have")
        nets = [one.pins.get(pin) or f"{one.name}_{pin}" for pin in order]
        lines.append(f"X{one.name} {' '.join(nets)} {one.cell}")
        needed.append(one.cell)
    lines.append(f".ends {module.name}")

    # SPICE ignores case, so two nets that differ only in case would be one
    spellings = {}
    for net in module.ports + [net for one in module.instances for net in one.pins.values() if net]:
        spellings.setdefault(net.lower(), set()).add(net)
    clashes = sorted(" and ".join(sorted(names)) for names in spellings.values() if len(names) > 1)
    if clashes:
        raise SchematicError(f"nets differ only in case, which SPICE reads as one: {'; '.join(clashes)}")

    # every subcircuit that an instance reaches, callees first
    ordered, seen = [], set()

    def visit(name, path):
        if name in seen or name not in views:
            return
        if name in path:
            raise SchematicError(f"{name} calls itself through {' '.join(path)}")
        for callee in sorted(called(views[name][1])):
            visit(callee, path + (name,))
        seen.add(name)
        ordered.append(name)

    for name in needed:
        visit(name, ())

    # the kit's pad cells tie their devices to sub!, which must be one net of the chip
    text = [f"* {module.name}, written from {netlist}", "", ".GLOBAL sub!", ""]
    for name in ordered:
        text += [views[name][1], ""]
    text += lines + [""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return module, ordered, out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.chip.schematic",
                                     description="Write the chip's schematic from its routed netlist, the structures' schematics and the kit's CDL of the pad cells.")
    parser.add_argument("--netlist", type=Path, required=True, help="routed netlist with pads, such as build/chip/6_final.v")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--kit", type=Path, default=KIT_CDL, help="the kit's CDL of the pad cells")
    parser.add_argument("schematics", nargs="*", type=Path, help="the structures' schematics, by default the routed blocks' and the array's")
    options = parser.parse_args(argv)
    paths = [*(options.schematics or map(Path, STRUCTURES)), options.kit]
    try:
        module, ordered, out = write(options.netlist, paths, options.out)
    except SchematicError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out} with {len(module.instances)} instances and {len(ordered)} subcircuits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
