import argparse
import re
import sys
from pathlib import Path

from figtox.routed.blocknet import BlockNetError, read_verilog

# pad.tcl's rows sit 140 um inside the 1.2 mm die, so each side holds seven 80 um pads between 180 um corners
SITES = 28

KIT = "sg13g2_"
PAD = re.compile(r"sg13g2_IOPad\w+")
LEVEL_SHIFTING = re.compile(r"sg13g2_IOPad(In|Out\d+mA|TriOut\d+mA|InOut\d+mA)")
RING_CELLS = re.compile(r"sg13g2_(IOPadAnalog|IOPadVdd|IOPadVss|IOPadIOVdd|IOPadIOVss|Corner|Filler\d+)")

# supply pad, its core-side pin, the macros' pin that must share its net
SUPPLIES = [("sg13g2_IOPadVdd", "vdd", "VDD"), ("sg13g2_IOPadVss", "vss", "VSS")]


class NetlistError(Exception):
    pass


def supply_net(module, cell, pin):
    """The one net on the core-side pin of the supply pads of this cell, and the problems found on the way."""
    nets = {one.pins.get(pin) for one in module.instances if one.cell == cell}
    if not nets:
        return None, [f"no {cell}, so the macros have no {pin} net to share"]
    if None in nets:
        return None, [f"an {cell} leaves its {pin} pin open"]
    if len(nets) > 1:
        return None, [f"the {cell} pads put {pin} on {len(nets)} nets: {', '.join(sorted(nets))}"]
    return nets.pop(), []


def check(path):
    """(problems, pads) of the chip's netlist."""
    try:
        module = read_verilog(path)
    except BlockNetError as error:
        raise NetlistError(str(error)) from None
    if not module.instances:
        raise NetlistError(f"{path}: {module.name} has no instances")

    problems = []
    for one in module.instances:
        if LEVEL_SHIFTING.fullmatch(one.cell):
            problems.append(f"{one.name} is {one.cell}, a level-shifting pad with sg13_lv devices on vdd")
        elif one.cell.startswith(KIT) and not RING_CELLS.fullmatch(one.cell):
            problems.append(f"{one.name} is {one.cell}, which is not a cell of the 3.3 V ring")

    macros = [one for one in module.instances if not one.cell.startswith(KIT)]
    for cell, pin, macro_pin in SUPPLIES:
        net, found = supply_net(module, cell, pin)
        problems += found
        if net is None:
            continue
        for one in macros:
            if one.pins.get(macro_pin) != net:
                problems.append(f"{one.name} ({one.cell}) has {macro_pin} on {one.pins.get(macro_pin) or 'no net'}, "
                                f"not on {net}, the {pin} of {cell}")

    count = sum(1 for one in module.instances if PAD.fullmatch(one.cell))
    if count > SITES:
        problems.append(f"{count} pads do not fit the ring's {SITES} sites")
    return problems, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.chip.netlist",
                                     description="Check the chip's netlist: ring cells, the macros' supplies and the pad count.")
    parser.add_argument("netlist", type=Path, help="the chip's netlist, such as block/testchip/testchip.v")
    options = parser.parse_args(argv)
    try:
        problems, count = check(options.netlist)
    except NetlistError as error:
        print(f"chip netlist: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"refused: {problem}")
    print(f"chip netlist: {options.netlist}: {count} pads of {SITES} sites, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
