import argparse
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

from figtox.characterise import batch, combinational, sequential, session
from figtox.characterise.corners import CharacterisationError, corners
from figtox.characterise.liberty import LibertyError, read_liberty, time_unit
from figtox.characterise.session import EDGES, Job, Run
from figtox.characterise.tables import interpolate, lookup
from figtox.library import catalogue

# the arcs check's own tolerance, applied between grid points
RELATIVE = 0.05
ABSOLUTE = 2e-12

KINDS = {"delay": "cell_{edge}", "transition": "{edge}_transition"}


@dataclasses.dataclass(frozen=True)
class Table:
    """One delay or slew table of a timing group; side is () for the default group of a several-state arc."""
    cell: str
    arc: session.Arc
    side: tuple
    edge: int
    kind: str

    @property
    def name(self):
        state = session.condition(self.side) if self.side else "default"
        return f"{self.cell}/{self.arc.name}/{state}/{KINDS[self.kind].format(edge=EDGES[self.edge])}"


def midpoints(slews, loads):
    """The middle of every square of the grid, as (slew, load)."""
    return [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def index(template):
    """(slews, loads) of a table template."""
    try:
        return [[float(value) for value in " ".join(template.attributes[key]).replace(",", " ").split()]
                for key in ("index_1", "index_2")]
    except (KeyError, ValueError):
        raise LibertyError(f"the template {template.names[0]} has no index that can be read") from None


def listed(values):
    return ", ".join(f"{value:g}" for value in values)


def own_index(grid, cell, where):
    """Refuse an index that is not the cell's own: the slew index by the cell's load index."""
    slews, loads = grid[0], grid[1]
    for found, wanted in ((slews, session.SLEWS), (loads, cell.loads)):
        if len(found) != len(wanted) or not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(found, wanted)):
            raise LibertyError(f"{where}: the index is {listed(slews)} by {listed(loads)}, "
                               f"and {cell.name}'s is {listed(session.SLEWS)} by {listed(cell.loads)}")


def cell_points(cell, templates):
    """The midpoints of the cell's own delay template, whose index must be the cell's."""
    name = session.templates(cell.loads)["delay"]
    if name not in templates:
        raise LibertyError(f"{cell.name}: the Liberty file has no template {name}")
    grid = index(templates[name])
    own_index(grid, cell, f"{cell.name}: the template {name}")
    return midpoints(*grid)


def allowed(simulated):
    return max(RELATIVE * abs(simulated), ABSOLUTE)


def judge(values, simulated):
    """(worst point, table value, simulated value, passed) over the points, the worst being the one furthest
    past its allowance. values and simulated are {point: seconds}."""
    if not simulated or sorted(values) != sorted(simulated):
        raise CharacterisationError("the table and the simulation do not cover the same midpoints")
    worst = max(simulated, key=lambda point: abs(values[point] - simulated[point]) / allowed(simulated[point]))
    return worst, values[worst], simulated[worst], abs(values[worst] - simulated[worst]) <= allowed(simulated[worst])


def timing_group(cell_group, table, several):
    """The Liberty timing group of the table: the one with its when, or the one with none."""
    pin = cell_group.first("pin", table.arc.output)
    wanted = session.condition(table.side) if table.side and several else None
    for group in pin.all("timing") if pin else []:
        if group.attributes.get("related_pin") == table.arc.pin and group.attributes.get("when") == wanted:
            return group
    raise LibertyError(f"{table.name}: the Liberty file has no such timing group")


def tables(cell):
    """Every delay and slew table of the cell, each side state's and the defaults."""
    found = []
    for arc in session.arcs(cell):
        states = arc.states(cell.inputs)
        sides = list(states) + ([()] if len(states) > 1 else [])
        for side in sides:
            for edge in (edge for edge in (1, 0) if arc.starts[edge]):
                found += [Table(cell.name, arc, side, edge, kind) for kind in KINDS]
    return found


def simulate(cell, corner, netlists, work, points, workers):
    """{(arc, side, edge): {point: (delay, transition)}} in seconds, with points in ns and fF."""
    jobs = []
    for arc in session.arcs(cell):
        for side in arc.states(cell.inputs):
            for edge in (edge for edge in (1, 0) if arc.starts[edge]):
                start = arc.start(cell.inputs, side, edge)
                folder = work / corner.name / cell.name / f"{arc.name}.{EDGES[edge]}.{''.join(map(str, start))}"
                jobs.append(Job("arc", cell, corner, netlists / f"{cell.name}.spice", folder, corner.models(),
                                arc=arc, edge=edge, start=start))

    def run(job):
        runs = [Run(job.start, job.arc.pin, slew * 1e-9, load * 1e-15) for slew, load in points]
        measured = combinational.measure(job, runs)
        return {point: measured[found][:2] for point, found in zip(points, runs)}

    found = batch.run_all(jobs, workers, run)
    return {(job.arc, job.arc.side(cell.inputs, job.start), job.edge): found[job.name] for job in jobs}


def check(cell, cell_group, templates, unit, simulated):
    """[(table, worst point, table value, simulated value, passed)], in seconds."""
    found = []
    for table in tables(cell):
        states = table.arc.states(cell.inputs)
        group = timing_group(cell_group, table, len(states) > 1)
        kind = KINDS[table.kind].format(edge=EDGES[table.edge])
        grid = lookup(group, kind, templates)
        own_index(grid, cell, table.name)
        at = 0 if table.kind == "delay" else 1
        sides = [table.side] if table.side else list(states)
        points = midpoints(grid[0], grid[1])
        measured = {point: max(simulated[table.arc, side, table.edge][point][at] for side in sides) for point in points}
        values = {point: interpolate(grid, *point) * unit for point in points}
        found.append((table, *judge(values, measured)))
    return found


@dataclasses.dataclass(frozen=True)
class RegisterTable:
    """One delay or slew table of a flip-flop's clock-to-Q or clear group."""
    cell: str
    pin: str
    timing_type: str
    job: str
    edge: int
    kind: str

    @property
    def name(self):
        return f"{self.cell}/{self.pin}/{self.timing_type}/{KINDS[self.kind].format(edge=EDGES[self.edge])}"


def register_tables(cell):
    register = cell.register
    found = []
    for job, pin, timing_type, edge in (("clock_rise", register.clock, "rising_edge", 1),
                                        ("clock_fall", register.clock, "rising_edge", 0),
                                        ("clear", register.clear, "clear", 0)):
        found += [RegisterTable(cell.name, pin, timing_type, job, edge, kind) for kind in KINDS]
    return found


def simulate_register(cell, corner, netlists, work, points, workers):
    """{job kind: {(clock, slew, load): (delay, transition, energy)}} with points in ns and fF."""
    jobs = [Job(kind, cell, corner, netlists / f"{cell.name}.spice", work / corner.name / cell.name / kind, corner.models())
            for kind in ("clock_rise", "clock_fall", "clear")]
    scaled = [(slew * 1e-9, load * 1e-15) for slew, load in points]
    found = batch.run_all(jobs, workers, lambda job: sequential.measure_delays(job, scaled))
    return {job.kind: {(clock, round(slew * 1e9, 9), round(load * 1e15, 9)): value
                       for (clock, slew, load), value in found[job.name].items()} for job in jobs}


def check_register(cell, cell_group, templates, unit, simulated):
    """[(table, worst point, table value, simulated value, passed)] of a flip-flop's delay tables."""
    found = []
    for table in register_tables(cell):
        pin = cell_group.first("pin", cell.register.output)
        group = next((timing for timing in pin.all("timing") if timing.attributes.get("related_pin") == table.pin
                      and timing.attributes.get("timing_type") == table.timing_type), None) if pin else None
        if group is None:
            raise LibertyError(f"{table.name}: the Liberty file has no such timing group")
        grid = lookup(group, KINDS[table.kind].format(edge=EDGES[table.edge]), templates)
        own_index(grid, cell, table.name)
        at = 0 if table.kind == "delay" else 1
        points = midpoints(grid[0], grid[1])
        runs = simulated[table.job]
        measured = {point: max(value[at] for (clock, slew, load), value in runs.items()
                               if (slew, load) == (round(point[0], 9), round(point[1], 9))) for point in points}
        values = {point: interpolate(grid, *point) * unit for point in points}
        found.append((table, *judge(values, measured)))
    return found


def read_misses(path):
    """The table names that are listed as missing the tolerance, one a line, # for comments."""
    if not path.exists():
        raise CharacterisationError(f"the list of known misses {path} is missing")
    return {line.split("#")[0].strip() for line in path.read_text().splitlines()} - {""}


def verdict(results, listed):
    """Problems that fail the check: a miss that is not listed, and a listed table that no longer misses."""
    names = {table.name for table, *_ in results}
    misses = {table.name for table, *rest in results if not rest[-1]}
    problems = [f"{name} misses and is not listed" for name in sorted(misses - listed)]
    problems += [f"{name} is listed as a miss and now passes" for name in sorted((listed & names) - misses)]
    problems += [f"{name} is listed and is no table of the checked cells" for name in sorted(listed - names)]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.characterise.midpoint",
                                     description="Simulate every delay and slew table at the middle of each grid square "
                                                 "and compare it with the table's interpolation.")
    parser.add_argument("--lib", type=Path, default=Path("build/lib/figtox_typ_3p3V_25C.lib"))
    parser.add_argument("--corner", default="typ_3p3V_25C")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--cells", nargs="+", help="cell names (default: every cell with an input)")
    parser.add_argument("--misses", type=Path, default=Path("lib/midpoint_misses.txt"), help="tables known to miss")
    parser.add_argument("--report", type=Path, default=Path("build/midpoint/report.txt"))
    parser.add_argument("--work", type=Path, default=Path("build/midpoint"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args(argv)

    try:
        started = time.monotonic()
        corner = next((corner for corner in corners() if corner.name == options.corner), None)
        if corner is None:
            raise CharacterisationError(f"no corner {options.corner}")
        logic = {cell.name: cell for cell in catalogue.LOGIC + catalogue.REGISTERS if cell.inputs}
        if unknown := [name for name in options.cells or [] if name not in logic]:
            raise CharacterisationError(f"no cell with inputs is named {', '.join(unknown)}")
        cells = [logic[name] for name in options.cells] if options.cells else list(logic.values())
        listed = read_misses(options.misses)
        whole = read_liberty(options.lib)
        unit = time_unit(whole)
        templates = {group.names[0]: group for group in whole.all("lu_table_template")}

        results = []
        for cell in cells:
            cell_group = whole.first("cell", cell.name)
            if cell_group is None:
                raise LibertyError(f"{options.lib} has no cell {cell.name}")
            points = cell_points(cell, templates)
            if cell.register:
                simulated = simulate_register(cell, corner, options.netlists, options.work, points, options.jobs)
                results += check_register(cell, cell_group, templates, unit, simulated)
            else:
                simulated = simulate(cell, corner, options.netlists, options.work, points, options.jobs)
                results += check(cell, cell_group, templates, unit, simulated)
        if options.cells:
            listed = {name for name in listed if name.split("/")[0] in options.cells}
    except (CharacterisationError, LibertyError) as error:
        print(f"midpoint: {error}", file=sys.stderr)
        return 1

    lines = []
    for table, point, value, measured, passed in results:
        error = value - measured
        lines.append(f"{'pass' if passed else 'MISS'} {table.name} at {point[0]:.4g} ns, {point[1]:.4g} fF: "
                     f"table {value * 1e12:.1f} ps, ngspice {measured * 1e12:.1f} ps, "
                     f"{error * 1e12:+.1f} ps ({100 * error / measured:+.1f}%)")
    options.report.parent.mkdir(parents=True, exist_ok=True)
    options.report.write_text("\n".join(lines) + "\n")
    misses = [line for line in lines if line.startswith("MISS")]
    print("\n".join(misses))
    print(f"midpoint: {len(results) - len(misses)} of {len(results)} tables within {RELATIVE:.0%} or "
          f"{ABSOLUTE * 1e12:g} ps at every midpoint, in {time.monotonic() - started:.0f} s; report in {options.report}")
    if problems := verdict(results, listed):
        print("\n".join(f"midpoint: {problem}" for problem in problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
