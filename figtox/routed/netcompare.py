import argparse
import collections
import dataclasses
import sys
from pathlib import Path

from figtox.routed.blocknet import BlockNetError, Constant, SUPPLIES, read_verilog

FILLS = ("figtox_fill_1", "figtox_fill_2")
TIES = ("figtox_tie_1",)
TIE_OUTPUTS = {"HI": 1, "LO": 0}
CLOCK_BUFFER = "figtox_buf_4"
BUFFER_INPUT = "A"
BUFFER_OUTPUT = "X"
KINDS = ("clock buffer", "tie cell", "fill")


class NetCompareError(Exception):
    pass


@dataclasses.dataclass
class Comparison:
    design: str
    compared: int
    added: collections.Counter
    differences: list


def where(net):
    if isinstance(net, Constant):
        return f"tied to {net}"
    return f"on {net}" if net else "open"


def by_name(module, path):
    found = {}
    for one in module.instances:
        if one.name in found:
            raise NetCompareError(f"{path} holds two instances named {one.name}")
        found[one.name] = one
    return found


def clock_roots(buffers, source_nets):
    """The source net at the root of the buffer chain that drives each net, or None."""
    drivers = collections.defaultdict(list)
    for one in buffers:
        if one.pins.get(BUFFER_OUTPUT):
            drivers[one.pins[BUFFER_OUTPUT]].append(one)
    roots = {}
    for net in [net for net in drivers if not isinstance(net, Constant)]:
        current, seen = net, set()
        while current is not None and current not in source_nets:
            if len(drivers.get(current, [])) != 1 or current in seen:
                current = None
                break
            seen.add(current)
            current = drivers[current][0].pins.get(BUFFER_INPUT)
        roots[net] = current
    return roots


def tie_problem(wanted, found, load, reached, source_nets, source_instances, final_instances):
    """What is wrong with the final net of a pin that the source ties to a constant, or None. The net must be
    the flow's own, driven by the HI (1) or LO (0) of one added tie cell, and reach no pin that the source
    does not tie to the same constant."""
    if found is None:
        return "open"
    if isinstance(found, Constant):
        return f"still the literal {found}, with no tie cell"
    if found in source_nets:
        return f"on the source's net {found}"
    drivers = [(name, pin) for name, pin in reached[found]
               if name not in source_instances and final_instances[name].cell in TIES and pin in TIE_OUTPUTS]
    if not drivers:
        return f"on {found}, which no added tie cell drives"
    if len(drivers) > 1:
        return f"on {found}, which {len(drivers)} tie cell outputs drive"
    tie, output = drivers[0]
    if TIE_OUTPUTS[output] != wanted.value:
        return f"on {found}, which {tie} drives from its {output} output"
    strays = [f"{name} pin {pin}" for name, pin in reached[found]
              if (name, pin) not in (load, drivers[0])
              and (name not in source_instances or source_instances[name].pins.get(pin) != wanted)]
    if strays:
        return f"on {found}, which also reaches {', '.join(strays[:3])}{' and more' if len(strays) > 3 else ''}"
    return None


def compare(source_path, final_path, clocks=(), clock_buffer=CLOCK_BUFFER):
    try:
        source = read_verilog(source_path, constants=True)
        final = read_verilog(final_path, constants=True)
    except BlockNetError as error:
        raise NetCompareError(str(error)) from error
    source_instances = by_name(source, source_path)
    final_instances = by_name(final, final_path)
    source_nets = set(source.ports) | {net for one in source.instances for net in one.pins.values()
                                       if net and not isinstance(net, Constant)}
    for clock in clocks:
        if clock not in source_nets:
            raise NetCompareError(f"the clock {clock} is not a net of {source_path}")
    differences = []

    # module and ports, with the supplies that the flow adds left out
    if final.name != source.name:
        differences.append(f"the final netlist's module is {final.name}, not {source.name}")
    final_ports = {port: direction for port, direction in final.directions.items()
                   if port not in SUPPLIES or port in source.directions}
    for port in dict.fromkeys([*source.directions, *final_ports]):
        if source.directions.get(port) != final_ports.get(port):
            differences.append(f"port {port} is {source.directions.get(port) or 'absent'} in the source "
                               f"and {final_ports.get(port) or 'absent'} in the final netlist")

    # instances that the flow added
    added, buffers = collections.Counter(), []
    for name, one in final_instances.items():
        if name in source_instances:
            continue
        if one.cell in FILLS:
            kind = "fill"
        elif one.cell in TIES:
            kind = "tie cell"
        elif one.cell == clock_buffer and clocks:
            kind = "clock buffer"
            buffers.append(one)
        else:
            differences.append(f"{name} ({one.cell}) is not in the source and is not a fill, tie cell or clock buffer")
            continue
        added[kind] += 1

        # an added cell may reach a source net only as the input of a clock tree
        for pin, net in one.pins.items():
            if isinstance(net, Constant):
                differences.append(f"{name} ({one.cell}), which the flow added, has its {pin} pin tied to {net}")
            elif pin in SUPPLIES:
                if net not in (None, pin):
                    differences.append(f"{name} ({one.cell}) has its {pin} pin on {net}")
            elif net in source_nets and not (kind == "clock buffer" and pin == BUFFER_INPUT and net in clocks):
                differences.append(f"{name} ({one.cell}), which the flow added, has its {pin} pin on the source's net {net}")
    roots = clock_roots(buffers, source_nets)
    reached = collections.defaultdict(list)
    for name, one in final_instances.items():
        for pin, net in one.pins.items():
            if net and not isinstance(net, Constant):
                reached[net].append((name, pin))

    # every source instance, pin by pin
    for name, one in source_instances.items():
        placed = final_instances.get(name)
        if placed is None:
            differences.append(f"{name} ({one.cell}) is missing from the final netlist")
            continue
        if placed.cell != one.cell:
            differences.append(f"{name} is {placed.cell} in the final netlist, not {one.cell}")
            continue
        for pin in dict.fromkeys([*one.pins, *placed.pins]):
            wanted, found = one.pins.get(pin), placed.pins.get(pin)
            if pin in SUPPLIES and pin not in one.pins:
                if found not in (None, pin):
                    differences.append(f"{name} pin {pin} is {where(found)} in the final netlist")
            elif isinstance(wanted, Constant):
                problem = tie_problem(wanted, found, (name, pin), reached, source_nets, source_instances, final_instances)
                if problem:
                    differences.append(f"{name} pin {pin} is tied to {wanted} in the source, and in the final netlist it is {problem}")
            elif found != wanted and not (wanted in clocks and found not in source_nets and roots.get(found) == wanted):
                differences.append(f"{name} pin {pin} is {where(wanted)} in the source and {where(found)} in the final netlist")
    return Comparison(source.name, len(source_instances), added, differences)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.routed.netcompare",
                                     description="Compare a routed design's final netlist with its source Verilog, instance by instance and pin by pin.")
    parser.add_argument("--source", type=Path, required=True, help="the design's Verilog, such as block/dds_frontend/dds_frontend.v")
    parser.add_argument("--final", type=Path, required=True, help="OpenROAD's final netlist, such as build/block/dds_frontend/6_final.v")
    parser.add_argument("--clock", action="append", default=[],
                        help="source net at the root of a clock tree that the flow built; may be given more than once")
    parser.add_argument("--clock-buffer", default=CLOCK_BUFFER, help="the cell of that tree")
    options = parser.parse_args(argv)
    try:
        result = compare(options.source, options.final, options.clock, options.clock_buffer)
    except NetCompareError as error:
        print(f"netcompare: {error}", file=sys.stderr)
        return 1
    for difference in result.differences:
        print(f"netcompare: {result.design}: {difference}", file=sys.stderr)
    if result.differences:
        print(f"netcompare: {result.design}: {len(result.differences)} differences between {options.source} and {options.final}",
              file=sys.stderr)
        return 1
    added = ", ".join(f"{result.added[kind]} {kind}s" for kind in KINDS)
    print(f"netcompare: {result.design}: {result.compared} instances of {options.source} match {options.final} pin by pin; "
          f"the flow added {added}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
