import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from figtox import library, template
from figtox.waves import WaveError, read_wrdata

KIT = "ihp-sg13g2"
LIMITS = Path("signoff/figtox.limits.toml")
WORK = Path("build/char")

# table index, in ns and fF, closer at slow inputs and light loads where the delay bends
SLEWS = (0.02, 0.06, 0.16, 0.4, 0.8, 1.4, 2.2, 3.0)
LOADS = (1.0, 2.2, 4.5, 9.0, 20.0, 50.0, 130.0, 300.0)

# thresholds, in percent of the swing
THRESHOLD_PCT = 50
SLEW_LOWER_PCT = 20
SLEW_UPPER_PCT = 80

EDGES = ("fall", "rise")
TEMPLATES = {"delay": f"delay_{len(SLEWS)}x{len(LOADS)}", "energy": f"energy_{len(SLEWS)}x{len(LOADS)}"}
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16"
LEAD = 50e-12
STEPS = 50

# A run goes on past the input edge for SETTLE, or for the load times SETTLE_OHMS when that is longer.
# 100 kohm gives some nine time constants of the weakest pull so far (the NAND2's stacked pull-down at the
# slow corner), and a run whose output has not reached its rail by the end fails.
SETTLE = 2e-9
SETTLE_OHMS = 1e5

ERRORS = re.compile(r"^\s*error\b|\berror:|timestep too small|aborted|no convergence|singular matrix|"
                    r"could not find|unknown (model|subckt|device)|no such vector|cannot open|can't open|unable to open",
                    re.IGNORECASE)


class CharacterisationError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def models(self):
        # the sections that signoff loads, found through the sourcepath of the kit's .spiceinit
        diode = self.process if self.process in ("ss", "ff") else "tt"
        return (f".lib cornerMOSlv.lib mos_{self.process}", f".lib cornerMOShv.lib mos_{self.process}",
                f".lib cornerRES.lib res_{self.res}", f".lib cornerCAP.lib cap_{self.cap}",
                f".lib cornerHBT.lib hbt_{self.hbt}", f".lib cornerDIO.lib dio_{diode}", ".include sg13g2_bondpad.lib")

    @property
    def supplies(self):
        return {"VDD": self.vdd, "VSS": 0.0}


def corners(path=LIMITS):
    if not path.exists():
        raise CharacterisationError(f"{path} is missing, so there are no corners")
    limits = tomllib.loads(path.read_text())
    if limits.get("kit") != KIT:
        raise CharacterisationError(f"{path} names the kit {limits.get('kit')!r}, and the characteriser knows only {KIT}")
    found = []
    for entry in limits.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
        except KeyError as missing:
            raise CharacterisationError(f"{path}: a corner has no {missing.args[0]}") from None
    if not found:
        raise CharacterisationError(f"{path} has no [[corner]]")
    return found


# liberty functions

def evaluate(function, levels):
    """0 or 1. Operators bind in Liberty's order: ! and ', then ^, then & * and a space, then | and +."""
    tokens = re.findall(r"\w[\w\[\]]*|\S", function)[::-1]

    def peek():
        return tokens[-1] if tokens else ""

    def unreadable():
        return CharacterisationError(f"cannot read the function {function!r}")

    def factor():
        token = tokens.pop() if tokens else ""
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = either()
            if peek() != ")":
                raise unreadable()
            tokens.pop()
        elif token in ("0", "1"):
            value = int(token)
        elif token in levels:
            value = levels[token]
        elif re.fullmatch(r"\w[\w\[\]]*", token):
            raise CharacterisationError(f"the function {function!r} names {token}, which is no input")
        else:
            raise unreadable()
        while peek() == "'":
            tokens.pop()
            value = 1 - value
        return value

    def unequal():
        value = factor()
        while peek() == "^":
            tokens.pop()
            value ^= factor()
        return value

    def both():
        value = unequal()
        while peek() not in ("", ")", "|", "+"):
            if peek() in ("&", "*"):
                tokens.pop()
            value &= unequal()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            tokens.pop()
            value |= both()
        return value

    value = either()
    if tokens:
        raise unreadable()
    return value


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    starts: tuple  # (for a falling output, for a rising one): input vectors from which the pin's edge makes it

    @property
    def name(self):
        return f"{self.pin}-{self.output}"

    def side(self, inputs, start):
        """The levels of the other inputs in a start vector, as ((pin, level), ...)."""
        return tuple((pin, level) for pin, level in zip(inputs, start) if pin != self.pin)

    def states(self, inputs):
        """{side state: sense} of every side state that sensitises the arc, in a fixed order."""
        found = {}
        for edge in (1, 0):
            for start in self.starts[edge]:
                follows = edge != start[inputs.index(self.pin)]
                found[self.side(inputs, start)] = "positive_unate" if follows else "negative_unate"
        return dict(sorted(found.items()))

    def start(self, inputs, side, edge):
        """The start vector of the output edge in the given side state."""
        for start in self.starts[edge]:
            if self.side(inputs, start) == side:
                return start
        raise CharacterisationError(f"{self.name} has no {EDGES[edge]} output edge with {condition(side)}")


def condition(side):
    """A Liberty when expression of a side state."""
    return " & ".join(pin if level else f"!{pin}" for pin, level in side)


def arcs(cell):
    found = []
    for output, pin in itertools.product(cell.outputs, cell.inputs):
        starts, follows = ([], []), set()
        for vector in itertools.product((0, 1), repeat=len(cell.inputs)):
            before = dict(zip(cell.inputs, vector))
            after = before | {pin: 1 - before[pin]}
            old, new = (evaluate(cell.functions[output], levels) for levels in (before, after))
            if old != new:
                starts[new].append(vector)
                follows.add(new == after[pin])
        if follows:
            sense = "non_unate" if len(follows) == 2 else "positive_unate" if True in follows else "negative_unate"
            found.append(Arc(pin, output, sense, tuple(map(tuple, starts))))
    return found


# jobs

@dataclasses.dataclass(frozen=True)
class Job:
    kind: str  # arc, capacitance or leakage
    cell: library.Cell
    corner: Corner
    netlist: Path
    folder: Path
    models: tuple
    arc: Arc = None
    edge: int = 0
    start: tuple = ()
    pin: str = ""
    slews: tuple = tuple(slew * 1e-9 for slew in SLEWS)
    loads: tuple = tuple(load * 1e-15 for load in LOADS)

    @property
    def name(self):
        if self.kind == "arc":
            part = f"{self.arc.name}/{EDGES[self.edge]}/{''.join(map(str, self.start))}"
        elif self.kind == "capacitance":
            part = f"{self.pin}/capacitance"
        else:
            part = self.kind
        return f"{self.cell.name}/{self.corner.name}/{part}"


def plan(cells, corners, netlists, work=WORK):
    jobs = []
    for corner, cell in itertools.product(corners, cells):
        common = dict(cell=cell, corner=corner, netlist=netlists / f"{cell.name}.spice", models=corner.models())
        folder = work / corner.name / cell.name
        for arc, edge in itertools.product(arcs(cell), (1, 0)):
            for start in arc.starts[edge]:
                jobs.append(Job("arc", folder=folder / f"{arc.name}.{EDGES[edge]}.{''.join(map(str, start))}",
                                arc=arc, edge=edge, start=start, **common))
        jobs += [Job("capacitance", folder=folder / f"{pin}.capacitance", pin=pin, **common) for pin in cell.inputs]
        jobs.append(Job("leakage", folder=folder / "leakage", **common))
    return jobs


@dataclasses.dataclass(frozen=True)
class Run:
    start: tuple  # input levels before the edge, in the cell's input order
    pin: str
    slew: float
    load: float


def ramp(slew):
    """How long a straight input edge of this slew takes from rail to rail."""
    return slew * 100 / (SLEW_UPPER_PCT - SLEW_LOWER_PCT)


def length(run):
    return LEAD + ramp(run.slew) + max(SETTLE, SETTLE_OHMS * run.load)


def node(port):
    return re.sub(r"\W", "_", port.lower())


def number(value):
    return f"{value:.9g}"


def ports(job):
    if not job.netlist.exists():
        raise CharacterisationError(f"{job.name}: the netlist {job.netlist} is missing")
    text = re.sub(r"\n\+", " ", job.netlist.read_text())
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(job.cell.name)}\s+(.*)$", text)
    if not match:
        raise CharacterisationError(f"{job.name}: {job.netlist} has no .subckt {job.cell.name}")
    found = [word for word in match[1].split() if "=" not in word]
    spelt = {port.lower(): port for port in job.cell.ports}
    if sorted(spelt) != sorted(port.lower() for port in found):
        raise CharacterisationError(f"{job.name}: {job.netlist} has the ports {' '.join(found)}, "
                                    f"and the cell has {' '.join(job.cell.ports)}")
    return [spelt[port.lower()] for port in found]


def circuit(job, inputs, options=OPTIONS):
    """The deck's lines ahead of its control block. inputs is the form of each input source."""
    corner = job.corner
    lines = [f"* {job.name}", *job.models, ".include cell.spice", f".temp {corner.temp:g}",
             f"xcell {' '.join(map(node, ports(job)))} {job.cell.name}"]
    lines += [f"v{node(port)} {node(port)} 0 {number(volts)}" for port, volts in corner.supplies.items()]
    lines += [f"v{node(pin)} {node(pin)} 0 {inputs}" for pin in job.cell.inputs]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in job.cell.outputs]
    return lines + [f".option {options}"]


def probes(job):
    cell = job.cell
    return ([f"v({node(pin)})" for pin in cell.pins] + [f"i(v{node(port)})" for port in job.corner.supplies]
            + [f"i(v{node(pin)})" for pin in cell.inputs])


def prepare(job, lines):
    """The job's own folder, emptied first so that nothing from an earlier run is read, with the deck,
    the netlist and the kit's .spiceinit; returns ngspice's environment."""
    if "PDK_ROOT" not in os.environ:
        raise CharacterisationError("PDK_ROOT is not set")
    startup = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech/ngspice/.spiceinit"
    if not startup.exists():
        raise CharacterisationError(f"the kit's {startup} is missing")
    shutil.rmtree(job.folder, ignore_errors=True)
    job.folder.mkdir(parents=True)
    shutil.copy(startup, job.folder / ".spiceinit")
    shutil.copy(job.netlist, job.folder / "cell.spice")
    (job.folder / "deck.sp").write_text("\n".join(lines) + "\n.end\n")
    return os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}


class Session:
    """One ngspice process that takes commands step by step, so that a search whose next step depends on
    the last one loads the models once. Each step's output goes to the log and is checked as a batch run's is."""

    def __init__(self, job, lines):
        self.job, self.steps = job, 0
        environment = prepare(job, lines)
        self.log = open(job.folder / "ngspice.log", "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=job.folder, env=environment, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            self.log.close()
            raise CharacterisationError(f"{job.name}: cannot run ngspice: {error}") from None

    def run(self, commands):
        """Send the commands and wait for them to finish; returns what ngspice printed meanwhile."""
        self.steps += 1
        marker = f"figtox step {self.steps} done"
        self.process.stdin.write("\n".join(commands + ["set num_threads=1", f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CharacterisationError(f"{self.job.name}: ngspice stopped during step {self.steps}; "
                                            f"see {self.job.folder / 'ngspice.log'}")
            self.log.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        if problems := [line.strip() for line in printed if ERRORS.search(line)]:
            raise CharacterisationError(f"{self.job.name}: ngspice said {problems[0][:160]!r}; "
                                        f"see {self.job.folder / 'ngspice.log'}")
        return "".join(printed)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.log.write(self.process.stdout.read())
            status = self.process.wait()
        finally:
            self.log.close()
        if status:
            raise CharacterisationError(f"{self.job.name}: ngspice exited with status {status}")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if error is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()


def simulate(job, lines):
    """Run the deck in the job's own folder."""
    environment = prepare(job, lines)
    log = job.folder / "ngspice.log"
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=job.folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise CharacterisationError(f"{job.name}: cannot run ngspice: {error}") from None
    text = log.read_text(errors="replace")
    if done.returncode:
        raise CharacterisationError(f"{job.name}: ngspice exited with status {done.returncode}; see {log}")
    if problems := [line.strip() for line in text.split("\n") if ERRORS.search(line)]:
        raise CharacterisationError(f"{job.name}: ngspice said {problems[0][:160]!r}; see {log}")
    return text


def transients(job, runs):
    """[Wave] of each run, from one ngspice process."""
    cell, corner = job.cell, job.corner
    names = probes(job)
    lines = circuit(job, "pwl(0 0)") + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                                        "set numdgt=10", f"save {' '.join(names)}"]
    for k, run in enumerate(runs):
        for pin, level in zip(cell.inputs, run.start):
            points = [0, level * corner.vdd]
            if pin == run.pin:
                points += [LEAD, level * corner.vdd, LEAD + ramp(run.slew), (1 - level) * corner.vdd]
            lines.append(f"alter @v{node(pin)}[pwl] = [ {' '.join(map(number, points))} ]")
        lines += [f"alter cload_{node(pin)} = {number(run.load)}" for pin in cell.outputs]
        step = length(run) / STEPS
        lines += [f"tran {number(step / 10)} {number(length(run))} 0 {number(step)}",
                  f"wrdata run{k}.txt {' '.join(names)}", "destroy all"]
    simulate(job, lines + ["quit", ".endc"])
    return [read_wave(job.folder / f"run{k}.txt", names, length(run)) for k, run in enumerate(runs)]


# waveforms

@dataclasses.dataclass
class Wave:
    time: tuple
    values: dict

    def crossings(self, name, level, edge):
        """The times at which the signal passes the level, rising (edge 1) or falling (edge 0)."""
        values, found = self.values[name], []
        for k in range(len(values) - 1):
            before, after = values[k] - level, values[k + 1] - level
            if (before < 0 <= after) if edge else (before > 0 >= after):
                found.append(self.time[k] + (self.time[k + 1] - self.time[k]) * before / (before - after))
        return found

    def charge(self, name, start=None):
        """What a source delivered from the start time on, less its standing current at the end."""
        current, time, rest = self.values[name], self.time, self.values[name][-1]
        first = 0 if start is None else next((k for k, at in enumerate(time) if at >= start), len(time) - 1)
        return sum((current[k] + current[k + 1] - 2 * rest) / 2 * (time[k + 1] - time[k]) for k in range(first, len(time) - 1))


def read_wave(path, names, end=None):
    try:
        columns = read_wrdata(path, names, rising=True)
    except WaveError as error:
        raise CharacterisationError(str(error)) from None
    if end is not None and columns["time"][-1] < end * (1 - 1e-6):
        raise CharacterisationError(f"{path} stops at {columns['time'][-1]:.4g} s, short of {end:.4g} s")
    return Wave(tuple(columns.pop("time")), {name: tuple(values) for name, values in columns.items()})


def edge_timing(wave, pin, output, edge, vdd, where):
    """(delay, transition) of the output's edge, from the pin's crossing of its threshold."""
    start, end = wave.values[f"v({node(output)})"][0], wave.values[f"v({node(output)})"][-1]
    if abs(start - (1 - edge) * vdd) > 0.1 * vdd:
        raise CharacterisationError(f"{where}: {output} starts at {start:.4g} V, away from the {EDGES[1 - edge]} rail")
    if abs(end - edge * vdd) > 0.01 * vdd:
        raise CharacterisationError(f"{where}: {output} ends at {end:.4g} V and has not settled at the {EDGES[edge]} rail")
    driven = wave.values[f"v({node(pin)})"]
    moved = wave.crossings(f"v({node(pin)})", THRESHOLD_PCT / 100 * vdd, int(driven[-1] > driven[0]))
    if len(moved) != 1:
        raise CharacterisationError(f"{where}: the input {pin} crosses its threshold {len(moved)} times")
    middle, lower, upper = (wave.crossings(f"v({node(output)})", pct / 100 * vdd, edge)
                            for pct in (THRESHOLD_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT))
    if not (middle and lower and upper):
        raise CharacterisationError(f"{where}: {output} does not cross every threshold")
    return middle[-1] - moved[0], abs(upper[-1] - lower[-1])


def energy(wave, job, load):
    """From the supplies, less the CV2 of each load that it charges, shared among the outputs that switch."""
    vdd, outputs = job.corner.vdd, [wave.values[f"v({node(pin)})"] for pin in job.cell.outputs]
    drawn = sum(-volts * wave.charge(f"i(v{node(port)})") for port, volts in job.corner.supplies.items())
    switching = [values for values in outputs if (values[0] > vdd / 2) != (values[-1] > vdd / 2)]
    rising = [values for values in switching if values[-1] > values[0]]
    return (drawn - len(rising) * load * vdd ** 2) / max(1, len(switching))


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


# the three kinds of job

def measure(job, runs):
    """{run: (delay, transition, energy)} of the arc's edge in each run."""
    arc, vdd, found = job.arc, job.corner.vdd, {}
    for run, wave in zip(runs, transients(job, runs)):
        start = " ".join(f"{pin}={level}" for pin, level in zip(job.cell.inputs, run.start))
        where = f"{job.name} from {start} at {run.slew * 1e12:.4g} ps, {run.load * 1e15:.4g} fF"
        delay, transition = edge_timing(wave, arc.pin, arc.output, job.edge, vdd, where)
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


# job order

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


def longest_first(jobs, estimate=expected):
    """The jobs by estimated work, longest first, so that a worker is never left alone with a long job at the end.
    Jobs of equal estimate keep their order."""
    return sorted(jobs, key=estimate, reverse=True)


def run(job):
    return {"arc": characterise_arc, "capacitance": characterise_capacitance, "leakage": characterise_leakage}[job.kind](job)


def run_all(jobs, workers, work=run):
    """{job name: result}. The first failure stops the jobs that have not started and is raised."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(work, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            if error := future.exception():
                pool.shutdown(cancel_futures=True)
                raise error
            results[futures[future].name] = future.result()
    return results


# liberty

def figure(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def table(kind, template, rows, scale, where):
    if len(rows) != len(SLEWS) or any(len(row) != len(LOADS) for row in rows):
        raise CharacterisationError(f"{where}: the {kind} table is not {len(SLEWS)} by {len(LOADS)}")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise CharacterisationError(f"{where}: the {kind} table holds a value that is not a number")
    lines = [f"{kind} ({template}) {{", "  values ( \\"]
    lines += [f'    "{", ".join(figure(value * scale) for value in row)}"' + (", \\" if at < len(rows) - 1 else " \\")
              for at, row in enumerate(rows)]
    return lines + ["  );", "}"]


def indented(lines, depth):
    return ["  " * depth + line if line else line for line in lines]


def arc_groups(cell, arc, found):
    """The timing and internal_power groups of one arc: one of each for every side state, with its when,
    then a default pair that keeps the greatest of the states, where the arc has more than one."""
    where = f"{cell.name} {arc.name}"
    states = arc.states(cell.inputs)
    edges = [edge for edge in (1, 0) if arc.starts[edge]]
    chosen = {}
    for edge in edges:
        measured = found["arcs"].get((arc, edge), {})
        if sorted(measured) != sorted(states):
            raise CharacterisationError(f"{where}: the {EDGES[edge]} tables of some side states are missing")
        chosen[edge] = measured
    groups = [(side, sense, {edge: chosen[edge][side] for edge in edges}) for side, sense in states.items()]
    if len(groups) > 1:
        groups.append(((), arc.sense, {edge: greatest(chosen[edge].values()) for edge in edges}))

    lines = []
    for side, sense, tables in groups:
        condition_lines = [f'when : "{condition(side)}";'] if side and len(states) > 1 else []
        timing = [f'related_pin : "{arc.pin}";', *condition_lines, f"timing_sense : {sense};", "timing_type : combinational;"]
        power = [f'related_pin : "{arc.pin}";', *condition_lines]
        for edge, found_tables in tables.items():
            timing += table(f"cell_{EDGES[edge]}", TEMPLATES["delay"], found_tables["delay"], 1e9, where)
            timing += table(f"{EDGES[edge]}_transition", TEMPLATES["delay"], found_tables["transition"], 1e9, where)
            power += table(f"{EDGES[edge]}_power", TEMPLATES["energy"], found_tables["energy"], 1e15, where)
        lines += ["timing () {", *indented(timing, 1), "}", "internal_power () {", *indented(power, 1), "}"]
    return lines


def cell_group(cell, found, area):
    """found holds the cell's results: arcs {(arc, edge): {side state: tables}}, capacitance {pin: ...}
    and leakage {vector: watts}."""
    leakage = found["leakage"]
    if sorted(leakage) != sorted(itertools.product((0, 1), repeat=len(cell.inputs))):
        raise CharacterisationError(f"{cell.name}: the leakage of some input states is missing")
    lines = [f"cell ({cell.name}) {{", f"  area : {figure(area)};",
             f"  cell_leakage_power : {figure(sum(leakage.values()) / len(leakage) * 1e12)};"]
    if cell.inputs:
        for vector, watts in leakage.items():
            lines += ["  leakage_power () {", f'    when : "{condition(zip(cell.inputs, vector))}";',
                      f"    value : {figure(watts * 1e12)};", "  }"]
    lines += supplies()

    for pin in cell.inputs:
        farads = found["capacitance"].get(pin)
        if not farads:
            raise CharacterisationError(f"{cell.name}: the capacitance of {pin} is missing")
        lines += [f"  pin ({pin}) {{", "    direction : input;", "    related_power_pin : VDD;", "    related_ground_pin : VSS;",
                  f"    capacitance : {figure(max(farads.values()) * 1e15)};"]
        lines += [f"    {edge}_capacitance : {figure(farads[edge] * 1e15)};" for edge in ("rise", "fall") if edge in farads]
        lines.append("  }")

    for output in cell.outputs:
        lines += [f"  pin ({output}) {{", "    direction : output;", f'    function : "{cell.functions[output]}";',
                  "    related_power_pin : VDD;", "    related_ground_pin : VSS;", f"    max_capacitance : {figure(LOADS[-1])};"]
        for arc in (arc for arc in arcs(cell) if arc.output == output):
            lines += indented(arc_groups(cell, arc, found), 2)
        lines.append("  }")
    return lines + ["}"]


def supplies():
    lines = []
    for port, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += [f"  pg_pin ({port}) {{", f"    pg_type : {kind};", f"    voltage_name : {port};", "  }"]
    return lines


def fill_group(cell, area):
    """A fill as the kit gives its own: area and supplies, never chosen by synthesis or moved."""
    return [f"cell ({cell.name}) {{", f"  area : {figure(area)};", '  cell_footprint : "fill";', "  cell_leakage_power : 0;",
            "  dont_touch : true;", "  dont_use : true;", "  is_filler_cell : true;", *supplies(), "}"]


def liberty(corner, cells, results, site, height, fills=(), templates=(), groups=()):
    """The text of the corner's Liberty file. Units: ns, fF, V, fJ (fF V2) and pW."""
    name = f"figtox_{corner.name}"
    sections = " ".join(dict.fromkeys(model.split()[-1] for model in corner.models() if model.startswith(".lib")))
    index = [f'index_1 ("{", ".join(map(figure, SLEWS))}");', f'index_2 ("{", ".join(map(figure, LOADS))}");']
    lines = [f"library ({name}) {{", "  delay_model : table_lookup;",
             f'  comment : "ngspice, kit sections {sections}";',
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1pW";', "  capacitive_load_unit (1, ff);",
             "  nom_process : 1;", f"  nom_voltage : {figure(corner.vdd)};", f"  nom_temperature : {figure(corner.temp)};",
             f"  operating_conditions ({corner.name}) {{", "    process : 1;", f"    voltage : {figure(corner.vdd)};",
             f"    temperature : {figure(corner.temp)};", "  }", f"  default_operating_conditions : {corner.name};"]
    lines += [f"  voltage_map ({port}, {figure(volts)});" for port, volts in corner.supplies.items()]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {THRESHOLD_PCT};", f"  output_threshold_pct_{edge} : {THRESHOLD_PCT};",
                  f"  slew_lower_threshold_pct_{edge} : {SLEW_LOWER_PCT};", f"  slew_upper_threshold_pct_{edge} : {SLEW_UPPER_PCT};"]
    lines += ["  slew_derate_from_library : 1;", f"  default_max_transition : {figure(SLEWS[-1])};"]
    lines += [f"  lu_table_template ({TEMPLATES['delay']}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;", *indented(index, 2), "  }"]
    lines += [f"  power_lut_template ({TEMPLATES['energy']}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;", *indented(index, 2), "  }"]
    lines += list(templates)
    for cell in cells:
        lines += indented(cell_group(cell, results[cell.name], cell.sites * site * height), 1)
    for group in groups:
        lines += indented(group, 1)
    for cell in fills:
        lines += indented(fill_group(cell, cell.sites * site * height), 1)
    return "\n".join(lines + ["}"]) + "\n"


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.characterise",
                                     description="Characterise the library's cells in ngspice and write one Liberty file a corner.")
    parser.add_argument("--out", type=Path, default=Path("build/lib"), help="folder of the Liberty files")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"), help="folder of NAME.spice")
    parser.add_argument("--cells", nargs="+", help="cell names (default: every cell with an output)")
    parser.add_argument("--corners", nargs="+", help=f"corner names of {LIMITS} (default: all)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once (default: one a core)")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the jobs' decks and logs")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the locked limits that hold the corners")
    options = parser.parse_args(argv)

    # the flip-flop's searches import the combinational machinery, so they are imported here
    from figtox import sequential

    try:
        logic = {cell.name: cell for cell in library.LOGIC}
        registers = {cell.name: cell for cell in library.REGISTERS}
        if unknown := [name for name in options.cells or [] if name not in logic | registers]:
            raise CharacterisationError(f"no cell with outputs is named {', '.join(unknown)}")
        cells = [logic[name] for name in options.cells or logic if name in logic]
        clocked = [registers[name] for name in options.cells or registers if name in registers]
        every = {corner.name: corner for corner in corners(options.limits)}
        if unknown := [name for name in options.corners or [] if name not in every]:
            raise CharacterisationError(f"{options.limits} has no corner {', '.join(unknown)}")
        chosen = [every[name] for name in options.corners] if options.corners else list(every.values())
        if options.jobs < 1:
            raise CharacterisationError("--jobs takes one or more")

        row = template.row()
        started = time.monotonic()
        register_jobs = sequential.plan(clocked, chosen, options.netlists, options.work)
        jobs = plan(cells, chosen, options.netlists, options.work)
        clocked_names = {job.name for job in register_jobs}
        ordered = longest_first(register_jobs + jobs,
                                lambda job: (sequential.expected if job.name in clocked_names else expected)(job))
        results = run_all(ordered, options.jobs, lambda job: (sequential.run if job.name in clocked_names else run)(job))
        found, register_found = gather(jobs, results), sequential.gather(register_jobs, results)
        options.out.mkdir(parents=True, exist_ok=True)
        for corner in chosen:
            groups = [sequential.register_group(cell, register_found[corner.name][cell.name], cell.sites * row.site * row.height)
                      for cell in clocked]
            path = options.out / f"figtox_{corner.name}.lib"
            path.write_text(liberty(corner, cells, found.get(corner.name, {}), row.site, row.height, library.FILLS,
                                    sequential.templates() if clocked else (), groups))
            print(f"wrote {path}")
        print(f"{len(jobs) + len(register_jobs)} jobs on {options.jobs} workers in {time.monotonic() - started:.1f} s")
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
