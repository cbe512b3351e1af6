import dataclasses
import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

from figtox.characterise.corners import CharacterisationError, Corner, KIT
from figtox.characterise.waves import WaveError, read_wrdata
from figtox.library import catalogue
from figtox.library.catalogue import LOADS

WORK = Path("build/char")

# slew index, in ns, closer at fast inputs where the delay bends; a cell's load index is its own
SLEWS = (0.02, 0.06, 0.16, 0.4, 0.8, 1.4, 2.2, 3.0)

# thresholds, in percent of the swing
THRESHOLD_PCT = 50
SLEW_LOWER_PCT = 20
SLEW_UPPER_PCT = 80
EDGES = ("fall", "rise")
TEMPLATES = {"delay": f"delay_{len(SLEWS)}x{len(LOADS)}", "energy": f"energy_{len(SLEWS)}x{len(LOADS)}"}
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16"
LEAD = 50e-12

# A run's step is capped at its length over STEPS, which can leave a slow output edge with five steps and its
# 50% crossing some picoseconds off. Where a step inside the measured edge (from its last 20% to its last 80%
# crossing) is longer than the edge over EDGE_STEPS, the run is simulated again with its step capped at the
# edge over FINER_STEPS, until one edge length past the edge or past the input's 50% crossing, whichever is
# later. Delay and slew come from that run, and the energy and the settled output from the full one. An edge
# still that coarse after REFINEMENTS such runs fails the job.
STEPS = 50
EDGE_STEPS = 16
FINER_STEPS = 20
REFINEMENTS = 3

# A run goes on past the input edge for SETTLE, or for the load times SETTLE_OHMS when that is longer.
# 100 kohm gives some nine time constants of the weakest pull so far (the NAND2's stacked pull-down at the
# slow corner), and a run whose output has not reached its rail by the end fails. A cell of drive N
# divides SETTLE_OHMS by N, because N unit inverters in parallel pull with at most 1/N of the weakest
# pull's resistance, so that the pad driver's runs into 10 pF last 63 ns and not 1 us.
SETTLE = 2e-9
SETTLE_OHMS = 1e5
ERRORS = re.compile(r"^\s*error\b|\berror:|timestep too small|aborted|no convergence|singular matrix|"
                    r"could not find|unknown (model|subckt|device)|no such vector|cannot open|can't open|unable to open",
                    re.IGNORECASE)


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


@dataclasses.dataclass(frozen=True)
class Job:
    kind: str  # arc, capacitance or leakage
    cell: catalogue.Cell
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


@dataclasses.dataclass(frozen=True)
class Run:
    start: tuple  # input levels before the edge, in the cell's input order
    pin: str
    slew: float
    load: float


def templates(loads):
    """Names of the delay and energy templates of a load index in fF; the library's own index keeps TEMPLATES."""
    if tuple(loads) == LOADS:
        return TEMPLATES
    return {kind: f"{name}_{loads[-1]:g}ff" for kind, name in TEMPLATES.items()}


def ramp(slew):
    """How long a straight input edge of this slew takes from rail to rail."""
    return slew * 100 / (SLEW_UPPER_PCT - SLEW_LOWER_PCT)


def length(run, drive=1):
    return LEAD + ramp(run.slew) + max(SETTLE, SETTLE_OHMS / drive * run.load)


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


def transients(job, runs, caps=None, ends=None):
    """[Wave] of each run, from one ngspice process. A run lasts its length unless ends gives its end, and its
    step is capped at its length over STEPS unless caps gives the cap."""
    cell, corner = job.cell, job.corner
    names = probes(job)
    ends = ends or [length(run, cell.drive) for run in runs]
    lines = circuit(job, "pwl(0 0)") + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                                        "set numdgt=10", f"save {' '.join(names)}"]
    for k, run in enumerate(runs):
        for pin, level in zip(cell.inputs, run.start):
            points = [0, level * corner.vdd]
            if pin == run.pin:
                points += [LEAD, level * corner.vdd, LEAD + ramp(run.slew), (1 - level) * corner.vdd]
            lines.append(f"alter @v{node(pin)}[pwl] = [ {' '.join(map(number, points))} ]")
        lines += [f"alter cload_{node(pin)} = {number(run.load)}" for pin in cell.outputs]
        step = caps[k] if caps else ends[k] / STEPS
        lines += [f"tran {number(step / 10)} {number(ends[k])} 0 {number(step)}",
                  f"wrdata run{k}.txt {' '.join(names)}", "destroy all"]
    simulate(job, lines + ["quit", ".endc"])
    return [read_wave(job.folder / f"run{k}.txt", names, end) for k, end in enumerate(ends)]


def resolved(job, runs, window, simulate_runs=transients):
    """(waves, timing waves) of the runs: each run's full wave, and the wave that resolves its measured edge.

    simulate_runs(job, runs, caps, ends) runs them, with caps and ends as transients takes them, and
    window(k, wave) gives (start, end) of run k's edge and the time at which its input crosses 50%."""
    waves = simulate_runs(job, runs)
    timing, checked = list(waves), range(len(runs))
    for attempt in range(1, REFINEMENTS + 2):
        coarse = {}
        for k in checked:
            start, end, middle = window(k, timing[k])
            if timing[k].widest(start, end) > (end - start) / EDGE_STEPS:
                coarse[k] = ((end - start) / FINER_STEPS, max(end, middle) + end - start)
        if not coarse:
            break
        if attempt > REFINEMENTS:
            raise CharacterisationError(f"{job.name}: the output edge of run {min(coarse)} has a step longer than "
                                        f"a {EDGE_STEPS}th of it after {REFINEMENTS} finer runs")
        checked = list(coarse)
        finer = dataclasses.replace(job, folder=job.folder / f"finer{attempt}")
        found = simulate_runs(finer, [runs[k] for k in checked], [coarse[k][0] for k in checked], [coarse[k][1] for k in checked])
        for k, wave in zip(checked, found, strict=True):
            timing[k] = wave
    return waves, timing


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

    def widest(self, start, end):
        """The longest time step that reaches into the span from start to end."""
        return max(after - before for before, after in zip(self.time, self.time[1:]) if after > start and before < end)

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


def edge_window(wave, output, edge, vdd, where):
    """(start, end) of the output's edge, from its last 20% and 80% crossings."""
    lower, upper = (wave.crossings(f"v({node(output)})", pct / 100 * vdd, edge) for pct in (SLEW_LOWER_PCT, SLEW_UPPER_PCT))
    if not (lower and upper):
        raise CharacterisationError(f"{where}: {output} does not cross every threshold")
    return min(lower[-1], upper[-1]), max(lower[-1], upper[-1])


def settled(wave, output, edge, vdd, where):
    """Refuse a run whose output does not start near the rail it leaves or does not end at the rail it reaches."""
    start, end = wave.values[f"v({node(output)})"][0], wave.values[f"v({node(output)})"][-1]
    if abs(start - (1 - edge) * vdd) > 0.1 * vdd:
        raise CharacterisationError(f"{where}: {output} starts at {start:.4g} V, away from the {EDGES[1 - edge]} rail")
    if abs(end - edge * vdd) > 0.01 * vdd:
        raise CharacterisationError(f"{where}: {output} ends at {end:.4g} V and has not settled at the {EDGES[edge]} rail")


def edge_timing(wave, pin, output, edge, vdd, where):
    """(delay, transition) of the output's edge, from the pin's crossing of its threshold."""
    driven = wave.values[f"v({node(pin)})"]
    moved = wave.crossings(f"v({node(pin)})", THRESHOLD_PCT / 100 * vdd, int(driven[-1] > driven[0]))
    if len(moved) != 1:
        raise CharacterisationError(f"{where}: the input {pin} crosses its threshold {len(moved)} times")
    middle = wave.crossings(f"v({node(output)})", THRESHOLD_PCT / 100 * vdd, edge)
    start, end = edge_window(wave, output, edge, vdd, where)
    if not middle:
        raise CharacterisationError(f"{where}: {output} does not cross every threshold")
    return middle[-1] - moved[0], end - start


def energy(wave, job, load):
    """From the supplies, less the CV2 of each load that it charges, shared among the outputs that switch."""
    vdd, outputs = job.corner.vdd, [wave.values[f"v({node(pin)})"] for pin in job.cell.outputs]
    drawn = sum(-volts * wave.charge(f"i(v{node(port)})") for port, volts in job.corner.supplies.items())
    switching = [values for values in outputs if (values[0] > vdd / 2) != (values[-1] > vdd / 2)]
    rising = [values for values in switching if values[-1] > values[0]]
    return (drawn - len(rising) * load * vdd ** 2) / max(1, len(switching))
