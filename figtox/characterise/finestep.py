import argparse
import dataclasses
import math
import os
import re
import sys
import time
from pathlib import Path

from figtox.characterise import batch, midpoint, session
from figtox.characterise.corners import CharacterisationError, corners
from figtox.characterise.liberty import LibertyError, read_liberty, time_unit
from figtox.characterise.session import EDGES, THRESHOLD_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT, Job, Run, node, number
from figtox.characterise.tables import lookup
from figtox.library import catalogue

# The step is halved until a halving moves the figure by less than SETTLED. It starts at a tenth of the
# characteriser's first cap, because from that cap itself one halving often moves a slew by less than SETTLED
# while the figure is still some picoseconds off.
FIRST_CAP = 0.1 / session.STEPS
SETTLED = 0.1e-12
HALVINGS = 10

PRINTED = re.compile(r"(?m)^figure = (\S+)\s*$")


@dataclasses.dataclass(frozen=True)
class Point:
    """One entry of a Liberty table: the table's name as the midpoint check spells it, a corner, and its
    index values in ns and fF."""
    name: str
    corner: str
    slew: float
    load: float

    def __str__(self):
        return f"{self.name} {self.corner} at {self.slew:g} ns, {self.load:g} fF"


def read_points(path):
    """[Point] of the file, one a line as 'table corner slew load', # for comments."""
    if not path.exists():
        raise CharacterisationError(f"the list of entries {path} is missing")
    found = []
    for row, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if len(words) < 4:
                raise ValueError
            found.append(Point(" ".join(words[:-3]), words[-3], float(words[-2]), float(words[-1])))
        except ValueError:
            raise CharacterisationError(f"{path} line {row}: {line.strip()!r} is not 'table corner slew load'") from None
    if not found:
        raise CharacterisationError(f"{path} lists no entry")
    return found


def table_of(point):
    """(cell, midpoint Table) named by the point."""
    cell = catalogue.CELLS.get(point.name.split("/")[0])
    if cell is None or not cell.inputs or cell.register:
        raise CharacterisationError(f"{point}: no combinational cell of the library is named {point.name.split('/')[0]}")
    table = next((table for table in midpoint.tables(cell) if table.name == point.name), None)
    if table is None:
        raise CharacterisationError(f"{point}: {cell.name} has no table {point.name}")
    return cell, table


def grid_index(values, wanted, what, point):
    found = [k for k, value in enumerate(values) if math.isclose(value, wanted, rel_tol=1e-6)]
    if not found:
        raise CharacterisationError(f"{point}: {wanted:g} is no point of the {what} index {', '.join(f'{v:g}' for v in values)}")
    return found[0]


def entry(point, cell, table, libs):
    """The table's own value at the point, in seconds, from the corner's Liberty file in libs."""
    whole = read_liberty(libs / f"figtox_{point.corner}.lib")
    cell_group = whole.first("cell", cell.name)
    if cell_group is None:
        raise LibertyError(f"{point}: the Liberty file has no cell {cell.name}")
    templates = {group.names[0]: group for group in whole.all("lu_table_template")}
    group = midpoint.timing_group(cell_group, table, len(table.arc.states(cell.inputs)) > 1)
    slews, loads, rows = lookup(group, midpoint.KINDS[table.kind].format(edge=EDGES[table.edge]), templates)
    return rows[grid_index(slews, point.slew, "slew", point)][grid_index(loads, point.load, "load", point)] * time_unit(whole)


def converged(simulate_at, cap, where):
    """(figure, cap, last move) once halving the cap moves the figure by less than SETTLED."""
    previous = simulate_at(cap)
    for _ in range(HALVINGS):
        cap /= 2
        figure = simulate_at(cap)
        if abs(figure - previous) < SETTLED:
            return figure, cap, figure - previous
        previous = figure
    raise CharacterisationError(f"{where}: the figure still moves by {abs(figure - previous) * 1e12:.3g} ps "
                                f"after {HALVINGS} halvings of the step")


def measures(table, cell, corner, pin, start):
    """The deck's measure lines, which print the table's figure as 'figure = seconds'."""
    vdd, output = corner.vdd, table.arc.output
    moved = "rise" if start[cell.inputs.index(pin)] == 0 else "fall"
    edge = EDGES[table.edge]
    level = {pct: number(pct / 100 * vdd) for pct in (THRESHOLD_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT)}
    lines = [f"let initial = v({node(output)})[0]", f"let final = v({node(output)})[length(time) - 1]",
             "print initial final"]
    if table.kind == "delay":
        lines += [f"meas tran input when v({node(pin)})={level[THRESHOLD_PCT]} {moved}=1",
                  f"meas tran output when v({node(output)})={level[THRESHOLD_PCT]} {edge}=last",
                  "let figure = output - input"]
    else:
        lines += [f"meas tran lower when v({node(output)})={level[SLEW_LOWER_PCT]} {edge}=last",
                  f"meas tran upper when v({node(output)})={level[SLEW_UPPER_PCT]} {edge}=last",
                  "let figure = abs(upper - lower)"]
    return lines + ["print figure"]


def read_figure(text, table, corner, where):
    levels = dict(re.findall(r"(?m)^(initial|final) = (\S+)\s*$", text))
    found = PRINTED.findall(text)
    try:
        initial, final, figure = float(levels["initial"]), float(levels["final"]), float(found[-1])
    except (KeyError, IndexError, ValueError):
        raise CharacterisationError(f"{where}: ngspice printed no figure that can be read") from None
    if abs(initial - (1 - table.edge) * corner.vdd) > 0.1 * corner.vdd or abs(final - table.edge * corner.vdd) > 0.01 * corner.vdd:
        raise CharacterisationError(f"{where}: {table.arc.output} runs from {initial:.4g} V to {final:.4g} V, "
                                    f"not from rail to rail")
    return figure


@dataclasses.dataclass(frozen=True)
class StateRun:
    """The simulation of one side state of a point's table."""
    job: Job
    point: Point
    table: midpoint.Table

    @property
    def name(self):
        return f"{self.job.name}/{self.table.kind}/{self.point.slew:g}/{self.point.load:g}"


def simulate_state(state):
    """(figure, cap, last move) of one side state, in one ngspice process."""
    job, point, table = state.job, state.point, state.table
    cell, corner, pin = job.cell, job.corner, table.arc.pin
    run = Run(job.start, pin, point.slew * 1e-9, point.load * 1e-15)
    end = session.length(run, cell.drive)
    sources = []
    for name, level in zip(cell.inputs, run.start):
        points = [0, level * corner.vdd]
        if name == pin:
            points += [session.LEAD, level * corner.vdd, session.LEAD + session.ramp(run.slew), (1 - level) * corner.vdd]
        sources.append(f"alter @v{node(name)}[pwl] = [ {' '.join(map(number, points))} ]")
    sources += [f"alter cload_{node(name)} = {number(run.load)}" for name in cell.outputs]
    where = f"{point}, {session.condition(job.arc.side(cell.inputs, job.start)) or 'no side input'}"

    with session.Session(job, session.circuit(job, "pwl(0 0)")) as active:
        def simulate_at(cap):
            text = active.run([*sources, f"tran {number(cap / 10)} {number(end)} 0 {number(cap)}",
                               *measures(table, cell, corner, pin, run.start), "destroy all"])
            return read_figure(text, table, corner, where)

        return converged(simulate_at, end * FIRST_CAP, where)


def greatest(found):
    """The state whose figure is greatest, as a default group keeps it: (state, (figure, cap, move))."""
    return max(found.items(), key=lambda item: item[1][0])


def judge(value, simulated):
    """(error, passed) of a table value against its simulation, within the arcs check's own tolerance."""
    return value - simulated, abs(value - simulated) <= midpoint.allowed(simulated)


def check(points, libs, netlists, work, workers):
    """[(point, table value, (figure, cap, move), passed)] of every point. A default group's point is
    simulated in each side state and compared with the greatest."""
    every = {corner.name: corner for corner in corners()}
    states, wanted = {}, []
    for point in points:
        if point.corner not in every:
            raise CharacterisationError(f"{point}: no corner {point.corner}")
        corner = every[point.corner]
        cell, table = table_of(point)
        value = entry(point, cell, table, libs)
        names = []
        for side in [table.side] if table.side else list(table.arc.states(cell.inputs)):
            start = table.arc.start(cell.inputs, side, table.edge)
            folder = (work / point.corner / cell.name / f"{table.arc.name}.{EDGES[table.edge]}.{''.join(map(str, start))}"
                      / f"{table.kind}.{point.slew:g}ns.{point.load:g}ff")
            job = Job("arc", cell, corner, netlists / f"{cell.name}.spice", folder, corner.models(),
                      arc=table.arc, edge=table.edge, start=start)
            state = StateRun(job, point, table)
            states.setdefault(state.name, state)
            names.append(state.name)
        wanted.append((point, value, names))

    simulated = batch.run_all(list(states.values()), workers, simulate_state)
    found = []
    for point, value, names in wanted:
        _, best = greatest({name: simulated[name] for name in names})
        found.append((point, value, best, judge(value, best[0])[1]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.characterise.finestep",
                                     description="Simulate listed Liberty entries again with a time step that halving "
                                                 "no longer moves, and compare them with the tables.")
    parser.add_argument("--points", type=Path, default=Path("lib/finestep_points.txt"), help="entries to simulate")
    parser.add_argument("--libs", type=Path, default=Path("lib"), help="folder of the Liberty files")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--report", type=Path, default=Path("build/finestep/report.txt"))
    parser.add_argument("--work", type=Path, default=Path("build/finestep"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args(argv)

    started = time.monotonic()
    try:
        found = check(read_points(options.points), options.libs, options.netlists, options.work, options.jobs)
    except (CharacterisationError, LibertyError) as error:
        print(f"finestep: {error}", file=sys.stderr)
        return 1

    lines = []
    for point, value, (figure, cap, move), passed in found:
        error = value - figure
        lines.append(f"{'pass' if passed else 'MISS'} {point}: table {value * 1e12:.2f} ps, ngspice {figure * 1e12:.2f} ps, "
                     f"{error * 1e12:+.2f} ps ({100 * error / abs(figure):+.1f}%), step {cap * 1e12:.3g} ps, "
                     f"last halving {move * 1e12:+.3f} ps")
    options.report.parent.mkdir(parents=True, exist_ok=True)
    options.report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    misses = sum(1 for *_, passed in found if not passed)
    print(f"finestep: {len(found) - misses} of {len(found)} entries within {midpoint.RELATIVE:.0%} or "
          f"{midpoint.ABSOLUTE * 1e12:g} ps, in {time.monotonic() - started:.0f} s; report in {options.report}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
