import argparse
import math
import sys
from pathlib import Path

from figtox.characterise.corners import CharacterisationError, corners
from figtox.characterise.liberty import LibertyError, read_liberty, time_unit
from figtox.characterise.combinational import measure
from figtox.characterise.session import EDGES, Job, Run, arcs
from figtox.characterise.tables import interpolate, lookup
from figtox.library import catalogue

FANOUT = 4
ROUNDS = 40

# the pad driver's figures, with loads in fF
DRIVER = "figtox_buf_16"
BOARD = 10000.0
FACTOR = 1.5

# The output resistance is read between 1 and 2 pF, far above the output's own drain capacitance and where
# the output's edge is several times slower than the Z edge that drives it, so that the delay grows in
# step with the load. Both points lie five times or more below BOARD, so the hand figure there is an
# extrapolation that the table's own point can test.
SLOPE = (1000.0, 2000.0)


def fo4(cell, pin, output, templates):
    """Delays and slew of the cell driving FANOUT copies of its own input, at the slew it makes itself."""
    attributes = cell.first("pin", pin).attributes
    capacitance = max(float(attributes.get(key, 0)) for key in ("capacitance", "rise_capacitance", "fall_capacitance"))
    if capacitance <= 0:
        raise LibertyError(f"{pin} has no capacitance")
    timing = next((group for group in cell.first("pin", output).all("timing")
                   if group.attributes.get("related_pin") == pin and "when" not in group.attributes), None)
    if timing is None:
        raise LibertyError(f"no arc from {pin} to {output}")
    tables = {kind: lookup(timing, kind, templates) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    load, slew = FANOUT * capacitance, tables["rise_transition"][0][0]
    for _ in range(ROUNDS):
        slew = (interpolate(tables["rise_transition"], slew, load) + interpolate(tables["fall_transition"], slew, load)) / 2
    return {"load": load, "slew": slew, "capacitance": capacitance,
            "rise": interpolate(tables["cell_rise"], slew, load), "fall": interpolate(tables["cell_fall"], slew, load)}


def inverter(lib, name="figtox_inv_1"):
    whole = read_liberty(Path(lib))
    cell = whole.first("cell", name)
    if cell is None:
        raise LibertyError(f"{lib} has no cell {name}")
    templates = {group.names[0]: group for group in whole.all("lu_table_template")}
    found = fo4(cell, "A", "Y", templates)
    found["unit"] = time_unit(whole)
    found["leakage"] = {group.attributes.get("when"): float(group.attributes["value"]) for group in cell.all("leakage_power")}
    return found


def driver(lib, name=DRIVER):
    """{edge: figures} of the pad driver from its delay tables at the smallest input slew: the output
    resistance R from the slope between the SLOPE loads (the slope is ln 2 R), the hand figure of the
    delay into BOARD (the delay at the smallest load plus ln 2 R C) and the table's own delay there."""
    cell = catalogue.CELLS.get(name)
    if cell is None or not cell.inputs or not cell.outputs:
        raise LibertyError(f"the catalogue has no cell {name} with an input and an output")
    missing = [load for load in SLOPE + (BOARD,) if load not in cell.loads]
    if missing:
        raise LibertyError(f"{name}'s load index has no point at {', '.join(f'{load:g}' for load in missing)} fF")
    whole = read_liberty(Path(lib))
    group = whole.first("cell", name)
    if group is None:
        raise LibertyError(f"{lib} has no cell {name}")
    pin, output = cell.inputs[0], cell.outputs[0]
    found_pin = group.first("pin", output)
    timing = next((timing for timing in found_pin.all("timing")
                   if timing.attributes.get("related_pin") == pin and "when" not in timing.attributes), None) if found_pin else None
    if timing is None:
        raise LibertyError(f"{name}: no arc from {pin} to {output}")
    templates = {template.names[0]: template for template in whole.all("lu_table_template")}
    unit = time_unit(whole)

    found = {}
    for edge in ("rise", "fall"):
        slews, loads, rows = lookup(timing, f"cell_{edge}", templates)
        if len(loads) != len(cell.loads) or not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(loads, cell.loads)):
            raise LibertyError(f"{name}: the cell_{edge} table's loads are {', '.join(f'{load:g}' for load in loads)}, "
                               f"and the cell's index is {', '.join(f'{load:g}' for load in cell.loads)}")
        fastest = [value * unit for value in rows[slews.index(min(slews))]]
        low, high = (fastest[cell.loads.index(load)] for load in SLOPE)
        resistance = (high - low) / ((SLOPE[1] - SLOPE[0]) * 1e-15) / math.log(2)
        if resistance <= 0:
            raise LibertyError(f"{name}: the {edge} delay does not grow from {SLOPE[0]:g} to {SLOPE[1]:g} fF")
        hand = fastest[0] + math.log(2) * resistance * BOARD * 1e-15
        table = fastest[cell.loads.index(BOARD)]
        found[edge] = {"resistance": resistance, "hand": hand, "table": table, "ratio": table / hand}
    return found


def driver_misses(found):
    """The edges whose table delay into BOARD lies more than FACTOR away from the hand figure, either way."""
    return [edge for edge, figures in found.items() if not 1 / FACTOR <= figures["ratio"] <= FACTOR]


def simulated(found, corner_name, netlists):
    """The same point simulated again in ngspice, through the characteriser's own bench."""
    corner = next(corner for corner in corners() if corner.name == corner_name)
    cell = catalogue.CELLS["figtox_inv_1"]
    arc = arcs(cell)[0]
    delays = {}
    for edge in (1, 0):
        job = Job("arc", cell, corner, Path(netlists) / f"{cell.name}.spice", Path("build/char/datasheet") / EDGES[edge],
                               corner.models(), arc=arc, edge=edge)
        slew, load = found["slew"] * found["unit"], found["load"] * 1e-15
        run = Run(arc.starts[edge][0], "A", slew, load)
        delays[EDGES[edge]] = measure(job, [run])[run][0]
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.characterise.datasheet", description="print the inverter's figures from a Liberty file")
    parser.add_argument("--lib", default="lib/figtox_typ_3p3V_25C.lib")
    parser.add_argument("--simulate", metavar="CORNER", help="simulate the FO4 point again at this corner")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--driver", metavar="FOLDER",
                        help=f"print {DRIVER}'s output resistance and delay into {BOARD / 1000:g} pF from each corner's "
                             f"Liberty file in this folder instead, and fail where the hand figure is off by more than {FACTOR}")
    options = parser.parse_args(argv)
    if options.driver:
        return print_driver(Path(options.driver))
    try:
        found = inverter(options.lib)
    except LibertyError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    scale = found["unit"] * 1e12
    print(f"input capacitance = {found['capacitance']:.3f} fF")
    print(f"fo4 load = {found['load']:.3f} fF, slew = {found['slew'] * scale:.1f} ps")
    print(f"fo4 rise = {found['rise'] * scale:.1f} ps, fall = {found['fall'] * scale:.1f} ps")
    for state, watts in found["leakage"].items():
        print(f"leakage {state} = {watts:.3f} pW")
    if options.simulate:
        for edge, seconds in simulated(found, options.simulate, options.netlists).items():
            print(f"fo4 {edge} simulated = {seconds * 1e12:.1f} ps, table {found[edge] * scale:.1f} ps")
    return 0


def print_driver(folder):
    failed = False
    try:
        for corner in corners():
            found = driver(folder / f"figtox_{corner.name}.lib")
            for edge, figures in found.items():
                print(f"{corner.name} {edge}: R = {figures['resistance']:.0f} ohm, delay into {BOARD / 1000:g} pF "
                      f"{figures['table'] * 1e9:.3f} ns, hand figure {figures['hand'] * 1e9:.3f} ns, ratio {figures['ratio']:.3f}")
            for edge in driver_misses(found):
                print(f"datasheet: {corner.name} {edge}: the table is {found[edge]['ratio']:.3f} times the hand figure, "
                      f"beyond {FACTOR}", file=sys.stderr)
                failed = True
    except (CharacterisationError, LibertyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
