import dataclasses
import itertools
import math
import re


from figtox.characterise import combinational, session, writer
from figtox.characterise.corners import CharacterisationError
from figtox.characterise.session import Job, LOADS, SLEWS, evaluate, node, number, ramp
from figtox.characterise.writer import figure, indented, table

# constraint index, in ns, four points of the delay index
CONSTRAINT_SLEWS = (0.02, 0.16, 0.8, 3.0)
CONSTRAINT_LOAD = 4.5e-15
PULSE_SLEW = 0.02e-9

# a constrained capture must give the right Q no more than 10% later than an unconstrained one
PUSHOUT = 1.1

# searches start 100 ps wide around the neighbouring point's result, widen by doubling, and end at 0.1 ps
BRACKET = 100e-12
RESOLUTION = 0.1e-12
WIDENINGS = 10

# a searched point takes about ten runs, to order the jobs by
SEARCH_RUNS = 10

# A search compares runs of one deck with each other, so it runs at ngspice's default reltol, which
# takes a third less time than the tables' tighter one.
SEARCH_OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16"

# timeline: reset released at RELEASE, a capture pulse that sets Q high, then the pins take their levels
# for the test once Q has settled, and the test starts GAP later; all set-up edges are fast
RELEASE = 0.2e-9
CAPTURE = (0.5e-9, 1.0e-9)
SETTLED = 0.3e-9
SETTLED_OHMS = 3e4
GAP = 0.5e-9
AMPLE = 2e-9
CLOCK_HIGH = 2e-9

# The operating point of the leakage states gets more Newton steps before ngspice turns to gmin stepping,
# which would lose the .nodeset levels and with them the state (seen at the fast corner).
LEAKAGE_OPTIONS = f"{session.OPTIONS} itl1=1000"

CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal")


class SearchError(CharacterisationError):
    pass


# bracketed search

def search(evaluate_batch, centres, bracket=BRACKET, resolution=RESOLUTION, widenings=WIDENINGS, where="search"):
    """{point: least passing value} for each point, where a greater value never passes less.

    evaluate_batch takes {(point, end): value} and returns {(point, end): figure}, so one simulation
    serves every point of a step. A trial passes when its figure is 0 or less. math.inf stands for a
    failure, and -math.inf for a pass, that has no figure. Both ends of each bracket are simulated first.
    A bracket whose ends agree is widened, to double its width on the side that needs it, and a point
    that has no pass and no failure after the last widening fails the search. The end that a widened
    bracket keeps from the last one is not simulated again.
    """
    brackets = {point: [centre - bracket / 2, centre + bracket / 2] for point, centre in centres.items()}
    unsettled = set(brackets)
    known = {}
    for _ in range(widenings + 1):
        ends = {(point, end): brackets[point][end] for point in sorted(unsettled) for end in (0, 1)}
        trials = {key: value for key, value in ends.items() if (key[0], value) not in known}
        known |= {(key[0], trials[key]): found for key, found in evaluated(evaluate_batch, trials, where).items()}
        passed = {key: known[key[0], value] <= 0 for key, value in ends.items()}
        for point in sorted(unsettled):
            low, high = brackets[point]
            if passed[point, 0] and not passed[point, 1]:
                raise SearchError(f"{where} at {point}: {low * 1e12:.4g} ps passes and {high * 1e12:.4g} ps fails")
            if passed[point, 1] and not passed[point, 0]:
                unsettled.discard(point)
            elif passed[point, 0]:
                brackets[point] = [low - 2 * (high - low), low]
            else:
                brackets[point] = [high, high + 2 * (high - low)]
        if not unsettled:
            break
    if unsettled:
        point = sorted(unsettled)[0]
        low, high = brackets[point]
        raise SearchError(f"{where} at {point}: no pass and failure at the ends of the bracket after {widenings} "
                          f"widenings, the last from {low * 1e12:.4g} to {high * 1e12:.4g} ps")

    # regula falsi with the Illinois step: the figure of an end that stays twice running is halved, and a
    # bracket that four steps have not narrowed to a quarter is bisected, which bounds a badly bent figure
    figures = {point: [known[point, low], known[point, high]] for point, (low, high) in brackets.items()}
    widths = {point: [high - low] for point, (low, high) in brackets.items()}
    moved = {}
    while True:
        trials = {}
        for point, (low, high) in brackets.items():
            if high - low > resolution:
                slow = len(widths[point]) > 4 and high - low > widths[point][-5] / 4
                trials[point, 0] = (low + high) / 2 if slow else estimate(low, high, *figures[point], resolution)
        if not trials:
            return {point: high for point, (low, high) in brackets.items()}
        found = evaluated(evaluate_batch, trials, where)
        for (point, _), value in trials.items():
            end = 1 if found[point, 0] <= 0 else 0
            brackets[point][end] = value
            widths[point].append(brackets[point][1] - brackets[point][0])
            figures[point][end] = found[point, 0]
            if moved.get(point) == end:
                figures[point][1 - end] /= 2
            moved[point] = end


def evaluated(evaluate_batch, trials, where):
    found = evaluate_batch(trials)
    if sorted(found) != sorted(trials):
        raise SearchError(f"{where}: the trials came back as {sorted(found)}, not {sorted(trials)}")
    if garbled := sorted(key for key, result in found.items() if type(result) is not float or math.isnan(result)):
        key = garbled[0]
        raise SearchError(f"{where} at {key[0]}: the trial at {trials[key] * 1e12:.4g} ps gives {found[key]!r}, not a number")
    return found


def estimate(low, high, failing, passing, resolution):
    """The next trial: where the line through the figures of the ends crosses 0, kept half the resolution
    inside the bracket so that a good estimate closes it in two steps, or the middle when an end has
    no figure."""
    if not math.isfinite(failing) or not math.isfinite(passing):
        return (low + high) / 2
    crossing = high - passing * (high - low) / (passing - failing)
    return min(max(crossing, low + resolution / 2), high - resolution / 2)


# stimuli

@dataclasses.dataclass(frozen=True)
class Stimulus:
    """Start levels, edges as (pin, time of the 50% crossing, slew, level), a load, an end, and the time
    at which the set-up has given every pin its level for the test."""
    start: tuple
    edges: tuple
    load: float
    end: float
    levels: float


def pwl(stimulus, pin, vdd):
    level = dict(stimulus.start)[pin]
    points = [0.0, level * vdd]
    for _, middle, slew, new in sorted(edge for edge in stimulus.edges if edge[0] == pin):
        half = ramp(slew) / 2
        if middle - half <= points[-2]:
            raise CharacterisationError(f"two edges of {pin} overlap near {middle * 1e12:.4g} ps")
        points += [middle - half, level * vdd, middle + half, new * vdd]
        level = new
    return points


def commands(job, stimuli, tag, caps=None):
    cell, corner = job.cell, job.corner
    names = session.probes(job)
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10", f"save {' '.join(names)}"]
    for k, stimulus in enumerate(stimuli):
        for pin in cell.inputs:
            lines.append(f"alter @v{node(pin)}[pwl] = [ {' '.join(map(number, pwl(stimulus, pin, corner.vdd)))} ]")
        lines += [f"alter cload_{node(pin)} = {number(stimulus.load)}" for pin in cell.outputs]
        step = caps[k] if caps else stimulus.end / session.STEPS
        lines += [f"tran {number(step / 10)} {number(stimulus.end)} 0 {number(step)}",
                  f"wrdata {tag}{k}.txt {' '.join(names)}", "destroy all"]
    return lines


def waves(job, stimuli, tag):
    names = session.probes(job)
    return [session.read_wave(job.folder / f"{tag}{k}.txt", names, stimulus.end) for k, stimulus in enumerate(stimuli)]


def transients(job, stimuli, options=session.OPTIONS, caps=None):
    """[Wave] of each stimulus, from one ngspice process, with the step capped at the stimulus' length over
    STEPS or at its entry in caps."""
    lines = session.circuit(job, "pwl(0 0)", options)
    session.simulate(job, lines + [".control", *commands(job, stimuli, "run", caps), "quit", ".endc"])
    return waves(job, stimuli, "run")


def shortened(job, stimuli, caps=None, ends=None):
    """transients of the stimuli, each ending at its entry in ends where they are given."""
    if ends:
        stimuli = [dataclasses.replace(stimulus, end=end) for stimulus, end in zip(stimuli, ends, strict=True)]
    return transients(job, stimuli, caps=caps)


def start_session(job, options=session.OPTIONS):
    """An ngspice process holding the job's circuit, for searches whose steps depend on each other."""
    return session.Session(job, session.circuit(job, "pwl(0 0)", options))


def stepped(active, job, stimuli):
    """[Wave] of each stimulus, from the session's next step."""
    tag = f"step{active.steps + 1}_run"
    active.run(commands(job, stimuli, tag))
    return waves(job, stimuli, tag)


def prepared(register, before, data, clock=0, cleared=False, load=CONSTRAINT_LOAD):
    """(start levels, set-up edges, levels time) that leave Q at `before`, D at `data` and CLK at `clock`
    by the levels time plus GAP, with RESET_B held low throughout when `cleared`. A clock edge of the
    set-up comes ahead of the data edge, so it captures Q's own level."""
    fast = SLEWS[0] * 1e-9
    levels = CAPTURE[1] + max(SETTLED, SETTLED_OHMS * load)
    start = {register.data: before, register.clock: 0, register.clear: 0}
    edges = [] if cleared else [(register.clear, RELEASE, fast, 1)]
    if before:
        edges += [(register.clock, CAPTURE[0], fast, 1), (register.clock, CAPTURE[1], fast, 0)]
    if clock:
        edges.append((register.clock, levels, fast, 1))
    if data != before:
        edges.append((register.data, levels + (GAP / 2 if clock else 0), fast, data))
    return start, edges, levels


def timed(start, edges, levels, tested, load):
    """The stimulus with the tested edges (pin, offset, slew, level) placed after the set-up,
    offsets being counted from the reference edge that each run measures from."""
    earliest = min(offset - ramp(slew) / 2 for _, offset, slew, _ in tested)
    latest = max(offset + ramp(slew) / 2 for _, offset, slew, _ in tested)
    reference = levels + GAP - earliest
    placed = [(pin, reference + offset, slew, level) for pin, offset, slew, level in tested]
    stimulus = Stimulus(tuple(sorted(start.items())), tuple(edges + placed), load, reference + latest + settle(load), levels)
    return stimulus, reference


def settle(load):
    return max(session.SETTLE, session.SETTLE_OHMS * load)


# what a run shows

def reached(wave, pin, level, vdd, after):
    """When the pin last crossed 50% towards `level` after the given time, or None when it does not end
    within 10% of that rail or crosses back after that."""
    name = f"v({node(pin)})"
    if abs(wave.values[name][-1] - level * vdd) > 0.1 * vdd:
        return None
    towards = [time for time in wave.crossings(name, vdd / 2, level) if time > after]
    away = [time for time in wave.crossings(name, vdd / 2, 1 - level) if time > after]
    if not towards or away and max(away) > max(towards):
        return None
    return towards[-1]


def last_crossing(wave, pin, volts, level, after):
    found = [time for time in wave.crossings(f"v({node(pin)})", volts, level) if time > after]
    return found[-1] if found else None


def stayed(wave, pin, level, vdd, after):
    """The pin never crossed 50% away from `level` after the given time, and ends within 10% of it."""
    name = f"v({node(pin)})"
    return not [time for time in wave.crossings(name, vdd / 2, 1 - level) if time > after] \
        and abs(wave.values[name][-1] - level * vdd) <= 0.1 * vdd


# constraint runs

def constraint_run(register, kind, value, constrained_slew, clock_slew, load=CONSTRAINT_LOAD):
    """(stimulus, reference time, level Q must take or keep, whether Q must keep it) of one trial.

    value is the constraint: setup and recovery place the constrained edge that long before the
    clock edge, hold and removal that long after it."""
    captures = {"setup_rise": (0, 0, register.data, 1, -1, 1), "setup_fall": (1, 1, register.data, 0, -1, 0),
                "hold_rise": (1, 0, register.data, 1, 1, 0), "hold_fall": (0, 1, register.data, 0, 1, 1),
                "recovery": (0, 1, register.clear, 1, -1, 1), "removal": (0, 1, register.clear, 1, 1, 0)}
    before, data, pin, level, sign, wanted = captures[kind]
    start, edges, levels = prepared(register, before, data, cleared=kind in ("recovery", "removal"), load=load)
    tested = [(register.clock, 0.0, clock_slew, 1), (pin, sign * value, constrained_slew, level)]
    stimulus, reference = timed(start, edges, levels, tested, load)
    return stimulus, reference, wanted, kind == "removal"


def capture_figure(delay, unconstrained):
    """The search's figure of a capture with the given clock-to-Q, 0 or less passing.

    The push-out, delay / unconstrained - 1, bends sharply up towards the skew at which capture fails,
    and its reciprocal grows almost in proportion to the skew near the limit. Dividing by the push-out
    plus half the allowed one straightens the bend as the reciprocal would and still gives a figure to a
    capture a little faster than the unconstrained one, as many of hold are; of the offsets tried from
    0 to the allowed push-out, half took the fewest runs. A capture faster by more than that passes with
    no figure."""
    pushout, allowed = delay / unconstrained - 1, PUSHOUT - 1
    if pushout <= -allowed / 2:
        return -math.inf
    return (pushout - allowed) / (pushout + allowed / 2)


def judge(wave, stimulus, register, vdd, reference, wanted, keeps, unconstrained):
    """The figure of a constraint trial. A capture that gives the wrong Q or none fails with no figure,
    and a removal trial, whose Q only glitches, has none either way."""
    if keeps:
        return -math.inf if stayed(wave, register.output, wanted, vdd, stimulus.levels) else math.inf
    at = reached(wave, register.output, wanted, vdd, stimulus.levels)
    return math.inf if at is None else capture_figure(at - reference, unconstrained)


def capture_delays(active, job, register, clock_slews):
    """{(Q level, clock slew): unconstrained clock-to-Q delay} at the constraint load."""
    stimuli, keys = [], []
    for level, slew in itertools.product((0, 1), clock_slews):
        start, edges, levels = prepared(register, 1 - level, level)
        stimulus, reference = timed(start, edges, levels, [(register.clock, 0.0, slew, 1)], CONSTRAINT_LOAD)
        stimuli.append(stimulus)
        keys.append((level, slew, reference, stimulus.levels))
    found = {}
    for (level, slew, reference, levels), wave in zip(keys, stepped(active, job, stimuli), strict=True):
        at = reached(wave, register.output, level, job.corner.vdd, levels)
        if at is None:
            raise CharacterisationError(f"{job.name}: Q does not take {level} at a clock edge with ample set-up")
        found[level, slew] = at - reference
    return found


def constraint_trials(active, job, slews):
    """The batch evaluation of the job's constraint trials in an open session, for search, with points
    (row, column) into the slews of the constrained pin and of the clock."""
    register, kind = job.cell.register, job.kind
    reference_delays = capture_delays(active, job, register, slews)

    def evaluate_batch(trials):
        order = sorted(trials)
        runs = [constraint_run(register, kind, trials[key], slews[key[0][0]], slews[key[0][1]]) for key in order]
        found = {}
        for key, (stimulus, reference, level, keeps), wave in zip(order, runs, stepped(active, job, [run[0] for run in runs]),
                                                                  strict=True):
            unconstrained = reference_delays[level, slews[key[0][1]]]
            found[key] = judge(wave, stimulus, register, job.corner.vdd, reference, level, keeps, unconstrained)
        return found

    return evaluate_batch


def characterise_constraint(job):
    """[[seconds]] of the constrained pin's slew (rows) against the clock's slew (columns)."""
    slews = [slew * 1e-9 for slew in CONSTRAINT_SLEWS]
    wanted = constraint_run(job.cell.register, job.kind, 0.0, slews[0], slews[0])[2]
    with start_session(job, SEARCH_OPTIONS) as active:
        evaluate_batch = constraint_trials(active, job, slews)

        # each row starts from the row above, point by point
        rows, centres = [], {column: 0.0 for column in range(len(slews))}
        for row in range(len(slews)):
            found = search(evaluate_batch, {(row, column): centre for column, centre in centres.items()},
                           where=f"{job.name} (Q {wanted})")
            rows.append([found[row, column] for column in range(len(slews))])
            centres = dict(enumerate(rows[-1]))
    return rows


def pulse_run(register, kind, width, clock=0):
    """(stimulus, reference time, level, whether Q must reach it) of one trial of a pulse of the given width."""
    fast = PULSE_SLEW
    if kind == "clock_high":
        start, edges, levels = prepared(register, 0, 1)
        tested = [(register.clock, 0.0, fast, 1), (register.clock, width, fast, 0)]
        stimulus, reference = timed(start, edges, levels, tested, CONSTRAINT_LOAD)
        return stimulus, reference, 1
    if kind == "clock_low":
        start, edges, levels = prepared(register, 0, 1, clock=1)
        tested = [(register.clock, -width, fast, 0), (register.clock, 0.0, fast, 1)]
        stimulus, reference = timed(start, edges, levels, tested, CONSTRAINT_LOAD)
        return stimulus, reference, 1
    start, edges, levels = prepared(register, 1, 1, clock=clock)
    tested = [(register.clear, 0.0, fast, 0), (register.clear, width, fast, 1)]
    stimulus, reference = timed(start, edges, levels, tested, CONSTRAINT_LOAD)
    return stimulus, reference, 0


def characterise_pulse(job):
    """{kind: least width} of the clock's high and low pulses and the clear pulse, in seconds."""
    register, vdd = job.cell.register, job.corner.vdd
    variants = [("clock_high", 0), ("clock_low", 0), ("clear_low", 0), ("clear_low", 1)]
    narrowest = ramp(PULSE_SLEW)
    with start_session(job, SEARCH_OPTIONS) as active:

        # the unconstrained delay of each capture, from a wide pulse
        runs = [pulse_run(register, kind, AMPLE, clock) for kind, clock in variants[:2]]
        delays = {}
        for (kind, _), (stimulus, reference, level), wave in zip(variants, runs, stepped(active, job, [run[0] for run in runs])):
            at = reached(wave, register.output, level, vdd, stimulus.levels)
            if at is None:
                raise CharacterisationError(f"{job.name}: Q does not take {level} after a wide {kind} pulse")
            delays[kind] = at - reference

        # a pulse narrower than its own edges never reaches the other rail, so it fails unsimulated
        def evaluate_batch(trials):
            order = [key for key in sorted(trials) if trials[key] > narrowest]
            runs = [pulse_run(register, variants[key[0][0]][0], trials[key], variants[key[0][0]][1]) for key in order]
            waves = stepped(active, job, [run[0] for run in runs]) if runs else []
            found = {key: math.inf for key in trials}
            for key, (stimulus, reference, level), wave in zip(order, runs, waves, strict=True):
                kind = variants[key[0][0]][0]
                at = reached(wave, register.output, level, vdd, stimulus.levels)
                if kind == "clear_low":
                    found[key] = math.inf if at is None else -math.inf
                elif at is not None:
                    found[key] = capture_figure(at - reference, delays[kind])
            return found

        found = search(evaluate_batch, {(k,): 2 * BRACKET for k in range(len(variants))}, where=job.name)
    return {"clock_high": found[0,], "clock_low": found[1,], "clear_low": max(found[2,], found[3,])}


# delay and energy tables

def delay_run(register, kind, slew, load, clock=0):
    """(stimulus, reference, input pin, Q edge) of a clock-to-Q or a clear run."""
    if kind == "clear":
        start, edges, levels = prepared(register, 1, 1, clock=clock, load=load)
        stimulus, reference = timed(start, edges, levels, [(register.clear, 0.0, slew, 0)], load)
        return stimulus, reference, register.clear, 0
    level = 1 if kind == "clock_rise" else 0
    start, edges, levels = prepared(register, 1 - level, level, load=load)
    stimulus, reference = timed(start, edges, levels, [(register.clock, 0.0, slew, 1)], load)
    return stimulus, reference, register.clock, level


def windowed_energy(wave, job, start, load, charged):
    """From the supplies after `start`, less the standing current at the end and the load's CV2 when it charged."""
    vdd = job.corner.vdd
    drawn = sum(-volts * wave.charge(f"i(v{node(port)})", start) for port, volts in job.corner.supplies.items())
    return drawn - (load * vdd ** 2 if charged else 0.0)


def clocks(kind):
    """The clock levels of the side states: the clear is measured with CLK low and high."""
    return (0, 1) if kind == "clear" else (0,)


def measure_delays(job, points):
    """{(clock, slew, load): (delay, transition, energy)} of the job's edge at each (slew, load) point."""
    register, vdd = job.cell.register, job.corner.vdd
    keys = [(clock, slew, load) for clock in clocks(job.kind) for slew, load in points]
    runs = [delay_run(register, job.kind, slew, load, clock) for clock, slew, load in keys]

    def where(key):
        return f"{job.name} with CLK {key[0]} at {key[1] * 1e12:.4g} ps, {key[2] * 1e15:.4g} fF"

    def edge(wave, k):
        stimulus, _, _, level = runs[k]
        lower, upper = (last_crossing(wave, register.output, pct / 100 * vdd, level, stimulus.levels)
                        for pct in (session.SLEW_LOWER_PCT, session.SLEW_UPPER_PCT))
        if lower is None or upper is None:
            raise CharacterisationError(f"{where(keys[k])}: the edges cannot be measured")
        return min(lower, upper), max(lower, upper)

    waves, timing = session.resolved(job, [run[0] for run in runs],
                                     lambda k, wave: (*edge(wave, k), runs[k][1]), shortened)
    found = {}
    for k, (key, (stimulus, reference, pin, level), wave, fine) in enumerate(zip(keys, runs, waves, timing, strict=True)):
        at = reached(fine, register.output, level, vdd, stimulus.levels)
        if at is None or reached(wave, register.output, level, vdd, stimulus.levels) is None:
            raise CharacterisationError(f"{where(key)}: Q does not settle at {level}")
        moved = [time for time in fine.crossings(f"v({node(pin)})", vdd / 2, 1 if pin == register.clock else 0)
                 if time > stimulus.levels]
        if len(moved) != 1:
            raise CharacterisationError(f"{where(key)}: the edges cannot be measured")
        lower, upper = edge(fine, k)
        start = moved[0] - ramp(key[1]) / 2 - session.LEAD
        found[key] = (at - moved[0], upper - lower, windowed_energy(wave, job, start, key[2], level == 1))
    return found


def characterise_delay(job):
    """Tables of delay, transition and energy over the delay index: the clock edge that makes Q rise
    or fall, or the clear, whose table keeps the greater of CLK low and CLK high."""
    found = measure_delays(job, list(itertools.product(job.slews, job.loads)))
    tables = []
    for clock in clocks(job.kind):
        tables.append({kind: [[found[clock, slew, load][at] for load in job.loads] for slew in job.slews]
                       for at, kind in enumerate(("delay", "transition", "energy"))})
    return combinational.greatest(tables)


def characterise_clock_power(job):
    """{"rise": [joules], "fall": [joules]} of the clock pin over the slew index, with Q still, the greater of
    Q low and Q high."""
    register, found = job.cell.register, {"rise": [], "fall": []}
    runs = []
    for level, slew in itertools.product((0, 1), job.slews):
        start, edges, levels = prepared(register, level, level)
        tested = [(register.clock, 0.0, slew, 1), (register.clock, CLOCK_HIGH + ramp(slew), slew, 0)]
        runs.append(timed(start, edges, levels, tested, CONSTRAINT_LOAD) + (level, slew))
    waves = transients(job, [run[0] for run in runs])
    energies = {}
    for (stimulus, reference, level, slew), wave in zip(runs, waves, strict=True):
        if not stayed(wave, register.output, level, job.corner.vdd, stimulus.levels):
            raise CharacterisationError(f"{job.name}: Q moved at a clock edge with D equal to Q")
        rise_start = reference - ramp(slew) / 2 - session.LEAD
        fall_start = reference + CLOCK_HIGH + ramp(slew) / 2 - session.LEAD
        total = windowed_energy(wave, job, rise_start, 0, False)
        falling = windowed_energy(wave, job, fall_start, 0, False)
        energies[level, slew] = (total - falling, falling)
    for slew in job.slews:
        found["rise"].append(max(energies[level, slew][0] for level in (0, 1)))
        found["fall"].append(max(energies[level, slew][1] for level in (0, 1)))
    return found


def states(register, cell):
    """Input and Q levels of every state the flip-flop can hold, as {pin: level}."""
    found = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs) + 1):
        state = dict(zip(cell.inputs + (register.output,), levels))
        if state[register.clear] or not state[register.output]:
            found.append(state)
    return found


def characterise_leakage(job):
    """{state as ((pin, level), ...): watts}. One copy of the cell stands for each state, with its own
    sources, and .nodeset puts its storage nets on the levels of that state, so one operating point
    gives them all."""
    cell, corner, register = job.cell, job.corner, job.cell.register
    held = states(register, cell)
    order = session.ports(job)
    lines = [f"* {job.name}", *job.models, ".include cell.spice", f".temp {corner.temp:g}"]
    for k, state in enumerate(held):
        lines.append(f"xcell{k} {' '.join(f'{node(port)}{k}' for port in order)} {cell.name}")
        lines += [f"v{node(port)}{k} {node(port)}{k} 0 {number(volts)}" for port, volts in corner.supplies.items()]
        lines += [f"v{node(pin)}{k} {node(pin)}{k} 0 {number(state[pin] * corner.vdd)}" for pin in cell.inputs]
        lines.append(f"cload{k} {node(register.output)}{k} 0 {number(CONSTRAINT_LOAD)}")
        levels = " ".join(f"v(xcell{k}.{net})={number(evaluate(expression, state) * corner.vdd)}"
                          for net, expression in register.storage)
        lines.append(f".nodeset {levels}")
    lines += [f".option {LEAKAGE_OPTIONS}", ".control", "set num_threads=1", "set numdgt=10", "op"]
    for k in range(len(held)):
        lines.append(f"print v({node(register.output)}{k})")
        lines += [f"print i(v{node(port)}{k})" for port in corner.supplies]
    text = session.simulate(job, lines + ["quit", ".endc"])

    printed = {key.lower(): value for key, value in re.findall(r"(?m)^(\S+) = (\S+)\s*$", text)}
    found = {}
    for k, state in enumerate(held):
        try:
            volts = float(printed[f"v({node(register.output)}{k})"])
            watts = -sum(level * float(printed[f"i(v{node(port)}{k})"]) for port, level in corner.supplies.items())
        except (KeyError, ValueError):
            raise CharacterisationError(f"{job.name}: ngspice printed no result for state {k}; "
                                        f"see {job.folder / 'ngspice.log'}") from None
        if abs(volts - state[register.output] * corner.vdd) > 0.1 * corner.vdd:
            raise CharacterisationError(f"{job.name}: in the state {session.condition(state.items())} "
                                        f"the operating point has Q at {volts:.3g} V")
        found[tuple(state.items())] = watts
    return found


# jobs

KINDS = ("clock_rise", "clock_fall", "clear", "clock_power", "pulse", "leakage_register") + CONSTRAINTS


def plan(cells, corners, netlists, work=session.WORK):
    jobs = []
    for corner, cell in itertools.product(corners, cells):
        if tuple(cell.loads) != LOADS:
            raise CharacterisationError(f"{cell.name}: a register's tables keep the library's load index")
        common = dict(cell=cell, corner=corner, netlist=netlists / f"{cell.name}.spice", models=corner.models())
        folder = work / corner.name / cell.name
        jobs += [Job(kind, folder=folder / kind, **common) for kind in KINDS]
        jobs += [Job("capacitance", folder=folder / f"{pin}.capacitance", pin=pin, **common) for pin in cell.inputs]
    return jobs


def expected(job):
    """The job's simulation work in transistor-runs, as combinational.expected counts it, with each run counted
    twice for the set-up ahead of its test."""
    trials = SEARCH_RUNS
    grid = len(SLEWS) * len(LOADS)
    runs = {"clock_rise": grid, "clock_fall": grid, "clear": 2 * grid, "clock_power": 2 * len(SLEWS), "pulse": 4 * trials}
    runs |= {kind: len(CONSTRAINT_SLEWS) ** 2 * trials + 2 * len(CONSTRAINT_SLEWS) for kind in CONSTRAINTS}
    if job.kind not in runs:
        return combinational.expected(job)
    return 2 * combinational.devices(job.netlist) * runs[job.kind]


def run(job):
    if job.kind in CONSTRAINTS:
        return characterise_constraint(job)
    return {"clock_rise": characterise_delay, "clock_fall": characterise_delay, "clear": characterise_delay,
            "clock_power": characterise_clock_power, "pulse": characterise_pulse,
            "leakage_register": characterise_leakage, "capacitance": combinational.characterise_capacitance}[job.kind](job)


def gather(jobs, results):
    """{corner name: {cell name: {job kind or pin: result}}}."""
    found = {}
    for job in jobs:
        key = job.pin if job.kind == "capacitance" else job.kind
        found.setdefault(job.corner.name, {}).setdefault(job.cell.name, {})[key] = results[job.name]
    return found


# liberty

CONSTRAINT_TEMPLATE = f"constraint_{len(CONSTRAINT_SLEWS)}x{len(CONSTRAINT_SLEWS)}"
PASSIVE_TEMPLATE = f"passive_{len(SLEWS)}"


def templates():
    index = ", ".join(map(figure, CONSTRAINT_SLEWS))
    return [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{", "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;", f'    index_1 ("{index}");', f'    index_2 ("{index}");', "  }",
            f"  power_lut_template ({PASSIVE_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
            f'    index_1 ("{", ".join(map(figure, SLEWS))}");', "  }"]


def constraint_table(kind, rows, where):
    size = len(CONSTRAINT_SLEWS)
    if len(rows) != size or any(len(row) != size for row in rows):
        raise CharacterisationError(f"{where}: the {kind} table is not {size} by {size}")
    lines = [f"{kind} ({CONSTRAINT_TEMPLATE}) {{", "  values ( \\"]
    lines += [f'    "{", ".join(figure(value * 1e9) for value in row)}"' + (", \\" if at < size - 1 else " \\")
              for at, row in enumerate(rows)]
    return lines + ["  );", "}"]


def passive(kind, values):
    return [f"{kind} ({PASSIVE_TEMPLATE}) {{", f'  values ("{", ".join(figure(value * 1e15) for value in values)}");', "}"]


def register_group(cell, found, area):
    """The Liberty cell group of a flip-flop from its results."""
    register = cell.register
    needed = set(KINDS) | set(cell.inputs)
    if missing := sorted(needed - set(found)):
        raise CharacterisationError(f"{cell.name}: results are missing for {', '.join(missing)}")
    leakage = found["leakage_register"]
    lines = [f"cell ({cell.name}) {{", f"  area : {figure(area)};",
             f"  cell_leakage_power : {figure(sum(leakage.values()) / len(leakage) * 1e12)};"]
    for state, watts in leakage.items():
        condition = session.condition(state)
        lines += ["  leakage_power () {", f'    when : "{condition}";', f"    value : {figure(watts * 1e12)};", "  }"]
    lines += writer.supplies()
    lines += ["  ff (IQ, IQN) {", f'    next_state : "{register.data}";', f'    clocked_on : "{register.clock}";',
              f'    clear : "!{register.clear}";', "  }"]

    def capacitance(pin):
        farads = found[pin]
        return [f"    capacitance : {figure(max(farads.values()) * 1e15)};",
                *[f"    {edge}_capacitance : {figure(farads[edge] * 1e15)};" for edge in ("rise", "fall") if edge in farads]]

    def constraint(kind, edges, timing_type):
        groups = ["    timing () {", f'      related_pin : "{register.clock}";', f"      timing_type : {timing_type};"]
        for edge, name in edges:
            groups += indented(constraint_table(f"{edge}_constraint", found[name], f"{cell.name} {name}"), 3)
        return groups + ["    }"]

    pulses = found["pulse"]
    power = found["clock_power"]
    lines += [f"  pin ({register.clock}) {{", "    direction : input;", "    clock : true;", "    related_power_pin : VDD;",
              "    related_ground_pin : VSS;", *capacitance(register.clock),
              f"    min_pulse_width_high : {figure(pulses['clock_high'] * 1e9)};",
              f"    min_pulse_width_low : {figure(pulses['clock_low'] * 1e9)};",
              "    internal_power () {", *indented(passive("rise_power", power["rise"]) + passive("fall_power", power["fall"]), 3),
              "    }", "  }"]
    lines += [f"  pin ({register.data}) {{", "    direction : input;", '    nextstate_type : "data";',
              "    related_power_pin : VDD;", "    related_ground_pin : VSS;", *capacitance(register.data),
              *constraint("setup", [("rise", "setup_rise"), ("fall", "setup_fall")], "setup_rising"),
              *constraint("hold", [("rise", "hold_rise"), ("fall", "hold_fall")], "hold_rising"), "  }"]
    lines += [f"  pin ({register.clear}) {{", "    direction : input;", "    related_power_pin : VDD;",
              "    related_ground_pin : VSS;", *capacitance(register.clear),
              f"    min_pulse_width_low : {figure(pulses['clear_low'] * 1e9)};",
              *constraint("recovery", [("rise", "recovery")], "recovery_rising"),
              *constraint("removal", [("rise", "removal")], "removal_rising"), "  }"]

    where = f"{cell.name} {register.output}"
    rising = found["clock_rise"]
    falling = found["clock_fall"]
    clear = found["clear"]
    delay = session.TEMPLATES["delay"]
    energy = session.TEMPLATES["energy"]
    clocked = (table("cell_rise", delay, rising["delay"], 1e9, where) + table("rise_transition", delay, rising["transition"], 1e9, where)
               + table("cell_fall", delay, falling["delay"], 1e9, where) + table("fall_transition", delay, falling["transition"], 1e9, where))
    clocked_power = table("rise_power", energy, rising["energy"], 1e15, where) + table("fall_power", energy, falling["energy"], 1e15, where)
    cleared = table("cell_fall", delay, clear["delay"], 1e9, where) + table("fall_transition", delay, clear["transition"], 1e9, where)
    lines += [f"  pin ({register.output}) {{", "    direction : output;", '    function : "IQ";', "    related_power_pin : VDD;",
              "    related_ground_pin : VSS;", f"    max_capacitance : {figure(LOADS[-1])};",
              "    timing () {", f'      related_pin : "{register.clock}";', "      timing_sense : non_unate;",
              "      timing_type : rising_edge;", *indented(clocked, 3), "    }",
              "    timing () {", f'      related_pin : "{register.clear}";', "      timing_sense : positive_unate;",
              "      timing_type : clear;", *indented(cleared, 3), "    }",
              "    internal_power () {", f'      related_pin : "{register.clock}";', *indented(clocked_power, 3), "    }",
              "    internal_power () {", f'      related_pin : "{register.clear}";',
              *indented(table("fall_power", energy, clear["energy"], 1e15, where), 3), "    }", "  }"]
    return lines + ["}"]
