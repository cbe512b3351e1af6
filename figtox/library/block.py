import argparse
import sys
from pathlib import Path

from figtox.library.catalogue import CELLS

MODULE = "figtox_library_block"
REGISTER = "figtox_dff_1"
FOLD = "figtox_xor2_1"
PASS = "figtox_buf_1"
RESET_BUFFER = "figtox_buf_4"
GROUP = 4
CLEARS = 10


class BlockError(Exception):
    pass


def tested(names=None):
    """The cells that the block holds between registers, in the catalogue's order unless a list is given."""
    if names is None:
        names = [name for name, cell in CELLS.items() if cell.outputs]
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise BlockError(f"{', '.join(unknown)} {'is' if len(unknown) == 1 else 'are'} not in the library's catalogue")
    empty = [name for name in names if not CELLS[name].outputs]
    if empty:
        raise BlockError(f"{', '.join(empty)} has no output to capture")
    for needed in (REGISTER, FOLD, PASS, RESET_BUFFER):
        if needed not in CELLS:
            raise BlockError(f"the catalogue has no {needed}, which the block is built from")
    if len(set(names)) != len(names):
        raise BlockError("a cell is listed twice")
    return [CELLS[name] for name in names]


def instance(cell, name, pins):
    joined = ", ".join(f".{pin}({net})" for pin, net in pins.items())
    return f"  {cell} {name} ({joined});"


def fold(bits, port, name):
    """(wires, lines) of a tree of XOR2 from bits to port; a lone bit passes through a buffer."""
    wires, lines, level, step = [], [], list(bits), 0
    if len(level) == 1:
        return wires, [instance(PASS, f"{name}_pass", {"A": level[0], "X": port})]
    while len(level) > 1:
        joined = []
        for index in range(0, len(level) - 1, 2):
            out = port if len(level) == 2 else f"{name}_{step}"
            if out != port:
                wires.append(out)
            lines.append(instance(FOLD, f"{name}_fold{step}", {"A": level[index], "B": level[index + 1], "X": out}))
            joined.append(out)
            step += 1
        if len(level) % 2:
            joined.append(level[-1])
        level = joined
    return wires, lines


def launched_pins(cell):
    """Inputs fed from the launch chain: every input but a register's clock and clear."""
    if cell.register:
        return [pin for pin in cell.inputs if pin not in (cell.register.clock, cell.register.clear)]
    return list(cell.inputs)


def generate(names=None):
    cells = tested(names)
    launch = sum(len(launched_pins(cell)) for cell in cells)
    outputs = [(cell, pin) for cell in cells for pin in cell.outputs]
    ports = -(-len(outputs) // GROUP)
    registers = launch + sum(1 for cell in cells if cell.register) + len(outputs)
    buffers = -(-registers // CLEARS)
    clears = iter(f"reset_b[{index // CLEARS}]" for index in range(registers))

    lines = ["// written by python -m figtox.library.block from the library's catalogue; do not edit",
             f"module {MODULE} (CLK, RESET_B, D, OUT);",
             "  input CLK;", "  input RESET_B;", "  input D;", f"  output [{ports - 1}:0] OUT;", "",
             f"  wire [{launch - 1}:0] launched;", f"  wire [{len(outputs) - 1}:0] captured;", f"  wire [{buffers - 1}:0] reset_b;"]
    lines += [f"  wire {cell.name.removeprefix('figtox_')}_{pin};" for cell, pin in outputs]
    folds = [fold([f"captured[{index}]" for index in range(port, len(outputs), ports)], f"OUT[{port}]", f"out{port}")
             for port in range(ports)]
    lines += [f"  wire {wire};" for wires, _ in folds for wire in wires]
    lines.append("")

    # one reset buffer to a group of registers, because RESET_B alone would reach the clears with too slow an edge
    lines.append("  // reset buffers")
    for index in range(buffers):
        lines.append(instance(RESET_BUFFER, f"reset_buffer{index}", {"A": "RESET_B", "X": f"reset_b[{index}]"}))
    lines.append("")

    # launch registers, chained from D so that every input can be set
    lines.append("  // launch chain")
    for index in range(launch):
        data = "D" if index == 0 else f"launched[{index - 1}]"
        lines.append(instance(REGISTER, f"launch{index}", {"D": data, "CLK": "CLK", "RESET_B": next(clears), "Q": f"launched[{index}]"}))
    lines.append("")

    # cells under test
    lines.append("  // cells under test")
    bit = 0
    for cell in cells:
        short = cell.name.removeprefix("figtox_")
        pins = {}
        if cell.register:
            pins |= {cell.register.clock: "CLK", cell.register.clear: next(clears)}
        for pin in launched_pins(cell):
            pins[pin] = f"launched[{bit}]"
            bit += 1
        pins = {pin: pins[pin] for pin in cell.inputs}
        pins |= {pin: f"{short}_{pin}" for pin in cell.outputs}
        lines.append(instance(cell.name, f"test_{short}", pins))
    lines.append("")

    # capture registers
    lines.append("  // capture registers")
    for index, (cell, pin) in enumerate(outputs):
        short = cell.name.removeprefix("figtox_")
        lines.append(instance(REGISTER, f"capture{index}", {"D": f"{short}_{pin}", "CLK": "CLK", "RESET_B": next(clears),
                                                            "Q": f"captured[{index}]"}))
    lines.append("")

    # every captured bit reaches a port through one tree
    lines.append("  // parity of each group of captured bits")
    for _, found in folds:
        lines += found
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.library.block",
                                     description="Write the routed block that holds every cell of the library between registers.")
    parser.add_argument("--out", type=Path, required=True, help="the Verilog to write, such as block/library/library.v")
    parser.add_argument("--cells", nargs="+", help="the cells to hold (default: every cell of the catalogue with an output)")
    options = parser.parse_args(argv)
    try:
        text = generate(options.cells)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
