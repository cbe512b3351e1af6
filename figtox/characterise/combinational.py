import itertools
import re

from figtox.characterise.corners import CharacterisationError
from figtox.characterise.session import (EDGES, LEAD, Job, Run, WORK, arcs, circuit, edge_timing, edge_window, energy,
                                         node, number, ramp, resolved, settled, simulate, transients)


def plan(cells, corners, netlists, work=WORK):
    jobs = []
    for corner, cell in itertools.product(corners, cells):
        common = dict(cell=cell, corner=corner, netlist=netlists / f"{cell.name}.spice", models=corner.models(),
                      loads=tuple(load * 1e-15 for load in cell.loads))
        folder = work / corner.name / cell.name
        for arc, edge in itertools.product(arcs(cell), (1, 0)):
            for start in arc.starts[edge]:
                jobs.append(Job("arc", folder=folder / f"{arc.name}.{EDGES[edge]}.{''.join(map(str, start))}",
                                arc=arc, edge=edge, start=start, **common))
        jobs += [Job("capacitance", folder=folder / f"{pin}.capacitance", pin=pin, **common) for pin in cell.inputs]
        jobs.append(Job("leakage", folder=folder / "leakage", **common))
    return jobs


def greatest(states):
    """Tables that keep, entry by entry, the greatest value of each kind over the side states, each kind on its own."""
    found = {}
    for tables in states:
        for kind, rows in tables.items():
            if kind not in found:
                found[kind] = [list(row) for row in rows]
            else:
                found[kind] = [[max(old, new) for old, new in zip(before, row)] for before, row in zip(found[kind], rows)]
    return found


def greatest_capacitance(measured):
    """{"rise": farads, "fall": farads}, the greatest of each input edge, from [(input edge, farads)]."""
    found = {}
    for edge, farads in measured:
        found[EDGES[edge]] = max(found.get(EDGES[edge], farads), farads)
    return found


def measure(job, runs):
    """{run: (delay, transition, energy)} of the arc's edge in each run."""
    arc, vdd, found = job.arc, job.corner.vdd, {}

    def where(run):
        start = " ".join(f"{pin}={level}" for pin, level in zip(job.cell.inputs, run.start))
        return f"{job.name} from {start} at {run.slew * 1e12:.4g} ps, {run.load * 1e15:.4g} fF"

    def window(k, wave):
        return *edge_window(wave, arc.output, job.edge, vdd, where(runs[k])), LEAD + ramp(runs[k].slew) / 2

    waves, timing = resolved(job, runs, window)
    for run, wave, fine in zip(runs, waves, timing, strict=True):
        settled(wave, arc.output, job.edge, vdd, where(run))
        delay, transition = edge_timing(fine, arc.pin, arc.output, job.edge, vdd, where(run))
        found[run] = (delay, transition, energy(wave, job, run.load))
    return found


def characterise_arc(job):
    runs = [Run(job.start, job.arc.pin, slew, load) for slew in job.slews for load in job.loads]
    measured = measure(job, runs)
    tables = {"delay": [], "transition": [], "energy": []}
    for slew in job.slews:
        found = [measured[Run(job.start, job.arc.pin, slew, load)] for load in job.loads]
        for at, kind in enumerate(tables):
            tables[kind].append([entry[at] for entry in found])
    return tables


def characterise_capacitance(job):
    others = [pin for pin in job.cell.inputs if pin != job.pin]
    runs = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        for level in (0, 1):
            start = dict(zip(others, levels)) | {job.pin: level}
            runs.append(Run(tuple(start[pin] for pin in job.cell.inputs), job.pin, job.slews[0], job.loads[0]))
    waves = transients(job, runs)
    at = job.cell.inputs.index(job.pin)
    return greatest_capacitance([(1 - run.start[at], abs(wave.charge(f"i(v{node(job.pin)})")) / job.corner.vdd)
                                 for run, wave in zip(runs, waves)])


def characterise_leakage(job):
    cell, corner = job.cell, job.corner
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    lines = circuit(job, "dc 0") + [".control", "set num_threads=1", "set numdgt=10"]
    for k, vector in enumerate(vectors):
        lines += [f"alter v{node(pin)} dc = {number(level * corner.vdd)}" for pin, level in zip(cell.inputs, vector)]
        lines.append("op")
        for port in corner.supplies:
            lines += [f"let state{k}_{node(port)} = i(v{node(port)})", f"print state{k}_{node(port)}"]
        lines.append("destroy all")
    text = simulate(job, lines + ["quit", ".endc"])

    printed = dict(re.findall(r"(?m)^(state\d+_\w+) = (\S+)\s*$", text))
    found = {}
    for k, vector in enumerate(vectors):
        watts = 0.0
        for port, volts in corner.supplies.items():
            key = f"state{k}_{node(port)}"
            try:
                amperes = float(printed[key])
            except (KeyError, ValueError):
                raise CharacterisationError(f"{job.name}: ngspice printed no current of {port} in state {k}; "
                                            f"see {job.folder / 'ngspice.log'}") from None
            watts -= volts * amperes
        found[vector] = watts
    return found


def devices(netlist):
    """Transistors of the netlist, counted from its X and M lines; none when the file is missing, which the job
    itself will report."""
    if not netlist.exists():
        return 0
    return len(re.findall(r"(?im)^\s*[xm]\S*\s", netlist.read_text()))


def expected(job):
    """The job's simulation work in transistor-runs, to order jobs by."""
    if job.kind == "arc":
        runs = len(job.slews) * len(job.loads)
    elif job.kind == "capacitance":
        runs = 2 ** len(job.cell.inputs)
    else:
        runs = 1
    return devices(job.netlist) * runs


def run(job):
    return {"arc": characterise_arc, "capacitance": characterise_capacitance, "leakage": characterise_leakage}[job.kind](job)


def gather(jobs, results):
    """{corner name: {cell name: found}}, in the form that cell_group reads."""
    found = {}
    for job in jobs:
        cell = found.setdefault(job.corner.name, {}).setdefault(job.cell.name, {"arcs": {}, "capacitance": {}, "leakage": {}})
        if job.kind == "arc":
            side = job.arc.side(job.cell.inputs, job.start)
            cell["arcs"].setdefault((job.arc, job.edge), {})[side] = results[job.name]
        elif job.kind == "capacitance":
            cell["capacitance"][job.pin] = results[job.name]
        else:
            cell["leakage"] = results[job.name]
    return found
