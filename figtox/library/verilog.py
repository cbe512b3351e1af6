import argparse
import math
import re
import sys
from pathlib import Path

from figtox.characterise import session
from figtox.characterise.liberty import LibertyError, PREFIXES, read_liberty, time_unit
from figtox.library import catalogue


def middle(group, kind):
    """The table's entry at the middle of each index, which always lies inside the table's range."""
    found = group.first(kind)
    if not found or "values" not in found.attributes:
        return None
    rows = [[float(value) for value in row.replace(",", " ").split()] for row in found.attributes["values"]]
    if not rows or not all(rows):
        raise LibertyError(f"a {kind} table holds no values")
    row = rows[len(rows) // 2]
    return row[len(row) // 2]


def timescale(text, name):
    """(unit, precision) in seconds, from the model's `timescale."""
    match = re.search(r"`timescale\s+(\d+)\s*([munpf]?)s\s*/\s*(\d+)\s*([munpf]?)s", text)
    if not match:
        raise LibertyError(f"the model of {name} states no `timescale")
    return int(match[1]) * PREFIXES[match[2]], int(match[3]) * PREFIXES[match[4]]


def paths(cell, group, seconds, unit, precision):
    """The specify lines of the cell: one (pin => output) = (rise, fall) for each arc."""
    places = max(0, round(math.log10(unit / precision)))
    lines = []
    for arc in session.arcs(cell):
        pin = group.first("pin", arc.output)
        timing = next((timing for timing in pin.all("timing") if arc.pin in timing.attributes.get("related_pin", "").split()
                       and "when" not in timing.attributes), None) if pin else None
        if not timing:
            raise LibertyError(f"{cell.name}: the Liberty file has no arc from {arc.pin} to {arc.output} without a when")
        delays = [middle(timing, f"cell_{edge}") for edge in ("rise", "fall")]
        if None in delays:
            raise LibertyError(f"{cell.name}: the arc from {arc.pin} to {arc.output} has no cell_rise or no cell_fall")
        rise, fall = (f"{delay * seconds / unit:.{places}f}" for delay in delays)
        lines.append(f"({arc.pin} => {arc.output}) = ({rise}, {fall});")
    return lines


def checks(cell, group, seconds, unit, precision):
    """The specify lines of a flip-flop: its two paths and its timing checks, from the middle of each table."""
    register = cell.register
    places = max(0, round(math.log10(unit / precision)))

    def value(number):
        return f"{number * seconds / unit:.{places}f}"

    def timing(pin, timing_type):
        found = group.first("pin", pin)
        for candidate in found.all("timing") if found else []:
            if candidate.attributes.get("timing_type") == timing_type:
                return candidate
        raise LibertyError(f"{cell.name}: the Liberty file has no {timing_type} group on {pin}")

    def constraint(pin, timing_type):
        found = [middle(timing(pin, timing_type), f"{edge}_constraint") for edge in ("rise", "fall")]
        if found == [None, None]:
            raise LibertyError(f"{cell.name}: the {timing_type} group on {pin} has no table")
        return max(number for number in found if number is not None)

    def attribute(pin, name):
        found = group.first("pin", pin)
        try:
            return float(found.attributes[name])
        except (AttributeError, KeyError, ValueError):
            raise LibertyError(f"{cell.name}: pin {pin} has no {name} that can be read") from None

    clocked = timing(register.output, "rising_edge")
    rise, fall = (middle(clocked, f"cell_{edge}") for edge in ("rise", "fall"))
    cleared = middle(timing(register.output, "clear"), "cell_fall")
    if None in (rise, fall, cleared):
        raise LibertyError(f"{cell.name}: a delay table of {register.output} is missing")
    clock, data, clear, output = register.clock, register.data, register.clear, register.output
    return [f"(posedge {clock} => ({output} +: {data})) = ({value(rise)}, {value(fall)});",
            f"(negedge {clear} => ({output} +: 1'b0)) = ({value(cleared)}, {value(cleared)});",
            f"$setuphold(posedge {clock}, {data}, {value(constraint(data, 'setup_rising'))}, "
            f"{value(constraint(data, 'hold_rising'))});",
            f"$recrem(posedge {clear}, posedge {clock}, {value(constraint(clear, 'recovery_rising'))}, "
            f"{value(constraint(clear, 'removal_rising'))});",
            f"$width(posedge {clock}, {value(attribute(clock, 'min_pulse_width_high'))});",
            f"$width(negedge {clock}, {value(attribute(clock, 'min_pulse_width_low'))});",
            f"$width(negedge {clear}, {value(attribute(clear, 'min_pulse_width_low'))});"]


def rewrite(cell, text, group, seconds):
    """The model with its specify block written anew from the Liberty cell group."""
    blocks = list(re.finditer(r"(?ms)^([ \t]*)specify[ \t]*\n.*?^[ \t]*endspecify\b", text))
    if len(blocks) != 1:
        raise LibertyError(f"the model of {cell.name} has {len(blocks)} specify blocks, and needs exactly one")
    block = blocks[0]
    indent = block[1]
    written = checks if cell.register else paths
    lines = [f"{indent}specify", *(f"{indent}  {line}" for line in written(cell, group, seconds, *timescale(text, cell.name))),
             f"{indent}endspecify"]
    return text[:block.start()] + "\n".join(lines) + text[block.end():]


def write(cells, lib, models, out):
    whole = read_liberty(lib)
    seconds = time_unit(whole)
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        source = models / f"{cell.name}.v"
        if not source.exists():
            raise LibertyError(f"the model {source} is missing")
        text = source.read_text()
        if cell.outputs:
            group = whole.first("cell", cell.name)
            if not group:
                raise LibertyError(f"{lib} has no cell {cell.name}")
            text = rewrite(cell, text, group, seconds)
        (out / source.name).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.library.verilog",
                                     description="Write the cells' Verilog models with specify delays from the typical Liberty file.")
    parser.add_argument("--lib", type=Path, default=Path("build/lib/figtox_typ_3p3V_25C.lib"), help="the typical Liberty file")
    parser.add_argument("--out", type=Path, default=Path("build/verilog"), help="folder of the written models")
    parser.add_argument("--models", type=Path, default=Path("cells"), help="folder of the hand-written models")
    options = parser.parse_args(argv)
    try:
        write(list(catalogue.CELLS.values()), options.lib, options.models, options.out)
    except LibertyError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(catalogue.CELLS)} models to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
