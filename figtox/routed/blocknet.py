import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
TOKEN = re.compile(r"""
    \\(?P<escaped>\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+(?:'[bBoOdDhH][0-9a-fA-FxXzZ_]+)?)
  | (?P<mark>[()\[\]{}:;,.=])
  | (?P<blank>\s+)
  | (?P<other>.)
""", re.VERBOSE)
CONSTANT = re.compile(r"1'[bBoOdDhH]([01])")


class BlockNetError(Exception):
    pass


@dataclasses.dataclass
class Instance:
    name: str
    cell: str
    pins: dict  # pin: net


@dataclasses.dataclass(frozen=True)
class Constant:
    """A one-bit constant on a pin, which only the netlist comparison reads."""
    value: int

    def __str__(self):
        return f"1'b{self.value}"


@dataclasses.dataclass
class Module:
    name: str
    ports: list
    instances: list
    directions: dict = dataclasses.field(default_factory=dict)  # port bit: input, output or inout


def tokens(text):
    """(kind, value, line) for each token, with comments dropped."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    line = 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "blank":
            line += match[0].count("\n")
            continue
        yield kind, match[kind], line


def statements(text, source):
    """Token lists of the statements, each with the line that it starts on."""
    found, current, start = [], [], None
    for kind, value, line in tokens(text):
        if kind == "other":
            raise BlockNetError(f"{source}:{line}: unexpected {value!r}")
        if not current:
            start = line
        if (kind, value) == ("mark", ";"):
            found.append((start, current))
            current = []
        elif (kind, value) == ("name", "endmodule") and not current:
            found.append((line, [(kind, value)]))
        else:
            current.append((kind, value))
    if current:
        raise BlockNetError(f"{source}:{start}: statement not closed by ';'")
    return found


def words(part):
    return " ".join(value for _, value in part)


def identifier(part, source, line):
    """A net or port name: a plain or escaped name, with at most one bit select."""
    if len(part) == 1 and part[0][0] in ("name", "escaped"):
        return part[0][1]
    if len(part) == 4 and part[0][0] in ("name", "escaped") and part[1] == ("mark", "[") \
            and part[2][0] == "number" and part[2][1].isdigit() and part[3] == ("mark", "]"):
        return f"{part[0][1]}[{part[2][1]}]"
    raise BlockNetError(f"{source}:{line}: cannot read the net '{words(part)}'")


def constant(part, source, line):
    if len(part) == 1 and part[0][0] == "number" and (match := CONSTANT.fullmatch(part[0][1])):
        return Constant(int(match[1]))
    raise BlockNetError(f"{source}:{line}: cannot read the constant '{words(part)}'; only 1'b0 and 1'b1 are read")


def split(part, mark):
    """The part split at top-level marks, outside parentheses and braces."""
    pieces, depth, current = [], 0, []
    for token in part:
        if token in (("mark", "("), ("mark", "{")):
            depth += 1
        elif token in (("mark", ")"), ("mark", "}")):
            depth -= 1
        if depth == 0 and token == ("mark", mark):
            pieces.append(current)
            current = []
        else:
            current.append(token)
    pieces.append(current)
    return pieces


def declaration(part, source, line):
    """The names that an input, output, inout or wire declaration gives, bits expanded from msb to lsb."""
    rest = part[1:]
    bits = [None]
    if rest[:1] == [("mark", "[")]:
        if len(rest) < 5 or rest[2] != ("mark", ":") or rest[4] != ("mark", "]") \
                or not (rest[1][1].isdigit() and rest[3][1].isdigit()):
            raise BlockNetError(f"{source}:{line}: cannot read the range in '{words(part)}'")
        msb, lsb = int(rest[1][1]), int(rest[3][1])
        step = -1 if msb >= lsb else 1
        bits = list(range(msb, lsb + step, step))
        rest = rest[5:]
    names = []
    for piece in split(rest, ","):
        if len(piece) != 1 or piece[0][0] not in ("name", "escaped"):
            raise BlockNetError(f"{source}:{line}: cannot read '{words(part)}'")
        names.append((piece[0][1], bits))
    return names


def instance(part, source, line, constants=False):
    if len(part) < 4 or part[0][0] not in ("name", "escaped") or part[1][0] not in ("name", "escaped") \
            or part[2] != ("mark", "(") or part[-1] != ("mark", ")"):
        raise BlockNetError(f"{source}:{line}: cannot read '{words(part)}'")
    cell, name, pins = part[0][1], part[1][1], {}
    inner = part[3:-1]
    for piece in split(inner, ",") if inner else []:
        if len(piece) < 4 or piece[0] != ("mark", ".") or piece[1][0] not in ("name", "escaped") \
                or piece[2] != ("mark", "(") or piece[-1] != ("mark", ")"):
            raise BlockNetError(f"{source}:{line}: instance {name} connects by position or cannot be read; "
                                "only named connections (.PIN(net)) are read")
        pin, net = piece[1][1], piece[3:-1]
        if net[:1] == [("mark", "{")] and net[-1:] == [("mark", "}")]:
            # a bus pin given bit by bit, most significant bit first, read as one pin a bit
            bits = split(net[1:-1], ",")
            if not all(bits):
                raise BlockNetError(f"{source}:{line}: instance {name} leaves a bit of {pin} empty in '{words(net)}'")
            connected = {f"{pin}[{len(bits) - 1 - offset}]": bit for offset, bit in enumerate(bits)}
        else:
            connected = {pin: net}
        for bit, net in connected.items():
            if bit in pins:
                raise BlockNetError(f"{source}:{line}: instance {name} connects {bit} twice")
            if not net:
                pins[bit] = None
            elif constants and net[0][0] == "number":
                pins[bit] = constant(net, source, line)
            else:
                pins[bit] = identifier(net, source, line)
    return Instance(name, cell, pins)


def read_verilog(path, constants=False):
    """The one module of a flat structural netlist, as OpenROAD writes it, with pins on
    one-bit constants read as Constant when constants is true."""
    source = Path(path)
    if not source.is_file():
        raise BlockNetError(f"{source} is missing")
    modules, module, widths = [], None, {}
    for line, part in statements(source.read_text(), source):
        keyword = part[0][1] if part[0][0] == "name" else None
        if keyword == "module":
            if module or len(part) < 2:
                raise BlockNetError(f"{source}:{line}: cannot read '{words(part)}'")
            pieces = split(part[3:-1], ",") if len(part) > 3 else []
            if any(len(piece) != 1 for piece in pieces if piece):
                raise BlockNetError(f"{source}:{line}: cannot read the ports of '{words(part)}'")
            order = [piece[0][1] for piece in pieces if piece]
            module, widths = Module(part[1][1], order, []), {}
        elif keyword == "endmodule":
            if not module:
                raise BlockNetError(f"{source}:{line}: endmodule without module")
            missing = [port for port in module.ports if port not in widths]
            if missing:
                raise BlockNetError(f"{source}:{line}: ports {', '.join(missing)} of {module.name} are not declared")
            rank = {"input": 0, "output": 1, "inout": 2}
            order = sorted(module.ports, key=lambda port: rank[widths[port][0]])
            module.directions = {port if bit is None else f"{port}[{bit}]": widths[port][0]
                                 for port in order for bit in widths[port][1]}
            module.ports = list(module.directions)
            modules.append(module)
            module = None
        elif not module:
            raise BlockNetError(f"{source}:{line}: '{words(part)}' outside a module")
        elif keyword in ("input", "output", "inout"):
            widths |= {name: (keyword, bits) for name, bits in declaration(part, source, line)}
        elif keyword == "wire":
            declaration(part, source, line)
        elif keyword == "assign":
            raise BlockNetError(f"{source}:{line}: assign joins two nets, which the schematic cannot show; "
                                "keep the ports apart in the flow")
        else:
            module.instances.append(instance(part, source, line, constants))
    if module:
        raise BlockNetError(f"{source}: module {module.name} has no endmodule")
    if len(modules) != 1:
        raise BlockNetError(f"{source} holds {len(modules)} modules; the block's netlist must be flat")
    return modules[0]


def subckt(path, cell):
    """The port order of the cell's .subckt line, continuation lines included."""
    text = path.read_text()
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field], text
    raise BlockNetError(f"{path} has no .subckt {cell}")


def netlist(module, cells, source, ties=()):
    """The block as a SPICE subcircuit, with the subcircuits of its cells in front of it and the
    guard rings' ties inside it."""
    ports = module.ports + [net for net in SUPPLIES if net not in module.ports]
    views = {}
    for cell in sorted({one.cell for one in module.instances}):
        path = Path(cells) / f"{cell}.spice"
        if not path.is_file():
            raise BlockNetError(f"the block uses {cell}, which has no schematic {path}")
        views[cell] = subckt(path, cell)

    lines = [f"* {module.name}, written from {source}", ""]
    for cell, (_, text) in views.items():
        lines += [text.rstrip("\n"), ""]
    lines.append(f".subckt {module.name} {' '.join(ports)}")
    for one in module.instances:
        order = views[one.cell][0]
        strange = sorted(set(one.pins) - set(order))
        if strange:
            raise BlockNetError(f"instance {one.name} connects {', '.join(strange)}, which {one.cell} does not have")

        # supplies left out of the netlist are the block's rails, and any other open pin gets a net of its own
        nets = [one.pins.get(pin) or (pin if pin in SUPPLIES else f"{one.name}_{pin}") for pin in order]
        lines.append(f"X{one.name} {' '.join(nets)} {one.cell}")
    for tie in ties:
        try:
            lines.append(f"{tie['name']} {' '.join(tie['nets'])} {tie['device']} w={tie['w']:g}u l={tie['l']:g}u")
        except (KeyError, TypeError, ValueError):
            raise BlockNetError(f"cannot read the guard-ring tie {tie!r}") from None
    lines += [f".ends {module.name}", ""]
    return "\n".join(lines)


def read_ties(path):
    try:
        found = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BlockNetError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise BlockNetError(f"{path} is not readable: {error}") from None
    if not isinstance(found, list) or not found:
        raise BlockNetError(f"{path} lists no ties")
    return found


def write(source, cells, out=None, ties=None):
    """The schematic, by default beside the netlist under the module's name."""
    module = read_verilog(source)
    text = netlist(module, cells, source, read_ties(ties) if ties else ())
    out = Path(out) if out else Path(source).parent / f"{module.name}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return module, out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.routed.blocknet",
                                     description="Write the routed block's schematic from OpenROAD's final netlist and the cells' schematics.")
    parser.add_argument("--netlist", type=Path, required=True, help="final netlist, such as build/block/dds_frontend/6_final.v")
    parser.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the cells' schematics")
    parser.add_argument("--out", type=Path, help="schematic to write, by default TOP.spice beside the netlist")
    parser.add_argument("--ties", type=Path, help="JSON of the guard rings' ties from python -m figtox.routed.guardring draw")
    options = parser.parse_args(argv)
    try:
        module, out = write(options.netlist, options.cells, options.out, options.ties)
    except BlockNetError as error:
        print(f"blocknet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out} with {len(module.instances)} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
