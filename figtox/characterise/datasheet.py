import argparse
import sys
from pathlib import Path

from figtox.characterise.corners import corners
from figtox.characterise.liberty import LibertyError, read_liberty, time_unit
from figtox.characterise.session import EDGES, Job, Run, arcs, edge_timing, transients
from figtox.characterise.tables import interpolate, lookup
from figtox.library import catalogue

FANOUT = 4
ROUNDS = 40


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
        wave = transients(job, [run])[0]
        delays[EDGES[edge]] = edge_timing(wave, "A", "Y", edge, corner.vdd, job.name)[0]
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.characterise.datasheet", description="print the inverter's figures from a Liberty file")
    parser.add_argument("--lib", default="lib/figtox_typ_3p3V_25C.lib")
    parser.add_argument("--simulate", metavar="CORNER", help="simulate the FO4 point again at this corner")
    parser.add_argument("--netlists", default="build/extracted")
    options = parser.parse_args(argv)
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


if __name__ == "__main__":
    sys.exit(main())
