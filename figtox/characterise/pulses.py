import argparse
import math
import re
import sys
from pathlib import Path

from figtox.characterise import session
from figtox.characterise.corners import CharacterisationError, corners
from figtox.characterise.liberty import LibertyError, read_liberty, time_unit
from figtox.characterise.sequential import PUSHOUT
from figtox.characterise.session import Job, number
from figtox.library import catalogue

BENCH = Path(__file__).resolve().parents[2] / "benches/dff_pulse.sp"
WAVES = "pulse.txt"
PROBES = ("v(clk)", "v(q)")
EDGE = 20e-12 / 0.6

# the tested pulse starts at START and must end by LATEST, since the bench reads Q at 5.9 ns
START = 2e-9
LATEST = 4.5e-9
WIDE = 1e-9

# A clock pulse 5% over the published width must capture D no later than PUSHOUT times the delay after a
# wide pulse, which is how the characteriser defines the width, and one 5% under it must not. A Liberty
# that swaps the high and low widths therefore fails once the two are some 10% apart.
CLOCK_WINDOW = (1.05, 0.95)

# The published clear width is the greater of the characteriser's widths with CLK low and with CLK high,
# and this bench holds CLK low, so a clear pulse need only act at 10% over it and fail at half of it.
CLEAR_WINDOW = (1.1, 0.5)

# (Liberty pin, attribute, level that Q takes when the pulse acts, whether it must act in time, window)
PULSES = {"clock_high": ("CLK", "min_pulse_width_high", 1, True, CLOCK_WINDOW),
          "clock_low": ("CLK", "min_pulse_width_low", 1, True, CLOCK_WINDOW),
          "clear_low": ("RESET_B", "min_pulse_width_low", 0, False, CLEAR_WINDOW)}


def pwl(start, pulses, vdd):
    """A PWL source from `start` (0 or 1) with full-swing edges of EDGE centred on each (time, level)."""
    points, level = [0.0, start * vdd], start
    for middle, new in pulses:
        points += [middle - EDGE / 2, level * vdd, middle + EDGE / 2, new * vdd]
        level = new
    return f"pwl({' '.join(map(number, points))})"


def sources(kind, width, vdd):
    """{placeholder: source} of the bench for one pulse of the given width, starting at START."""
    start = START
    if start + width > LATEST:
        raise CharacterisationError(f"a {kind} pulse of {width * 1e12:.1f} ps would end after {LATEST * 1e9:g} ns, "
                                    "too late for the bench")
    if kind == "clock_high":
        return {"reset": pwl(0, [(0.2e-9, 1)], vdd), "data": pwl(1, [], vdd),
                "clock": pwl(0, [(start, 1), (start + width, 0)], vdd)}
    if kind == "clock_low":
        return {"reset": pwl(0, [(0.2e-9, 1)], vdd), "data": pwl(0, [(1.2e-9, 1)], vdd),
                "clock": pwl(0, [(0.8e-9, 1), (start, 0), (start + width, 1)], vdd)}
    return {"reset": pwl(0, [(0.2e-9, 1), (start, 0), (start + width, 1)], vdd), "data": pwl(1, [], vdd),
            "clock": pwl(0, [(0.5e-9, 1), (1.0e-9, 0)], vdd)}


def deck(template, kind, width, corner):
    """The bench with its placeholders filled and the corner's models ahead of the circuit."""
    filled = template
    for name, value in {**sources(kind, width, corner.vdd), "width": f"{width * 1e12:.1f} ps", "vdd": number(corner.vdd)}.items():
        filled = filled.replace("{" + name + "}", value)
    if leftover := re.findall(r"\{\w+\}", filled):
        raise CharacterisationError(f"{BENCH} has placeholders that no value fills: {' '.join(leftover)}")
    title, _, body = filled.partition("\n")
    return [title, *corner.models(), ".include cell.spice", f".temp {corner.temp:g}", body.rstrip("\n").removesuffix(".end").rstrip()]


def level(text, where):
    """1 or 0 from the bench's printed share of the supply, which must lie within 10% of a rail."""
    found = re.findall(r"(?m)^high\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise CharacterisationError(f"{where}: the bench printed {len(found)} values of high, not one")
    try:
        share = float(found[0])
    except ValueError:
        raise CharacterisationError(f"{where}: the bench printed high = {found[0]!r}") from None
    if 0.1 < share < 0.9:
        raise CharacterisationError(f"{where}: Q ends at {share:.2f} of the supply, between the rails")
    return int(share >= 0.9)


def outcome(job, template, kind, width, corner):
    """(level of Q at the end, seconds from the last rising clock edge to Q's last 50% crossing towards
    that level, or None when it has none) of one run of the bench."""
    ended = level(session.simulate(job, deck(template, kind, width, corner)), job.name)
    wave = session.read_wave(job.folder / WAVES, PROBES)
    half = corner.vdd / 2
    clock = wave.crossings("v(clk)", half, 1)
    if not clock:
        raise CharacterisationError(f"{job.name}: the clock never rises in {job.folder / WAVES}")
    towards = [time for time in wave.crossings("v(q)", half, ended) if time > clock[-1]]
    return ended, towards[-1] - clock[-1] if towards else None


def widths(lib, cell):
    """{kind: seconds} of the published pulse widths."""
    whole = read_liberty(Path(lib))
    group = whole.first("cell", cell)
    if group is None:
        raise LibertyError(f"{lib} has no cell {cell}")
    found = {}
    for kind, (pin, attribute, *_) in PULSES.items():
        try:
            found[kind] = float(group.first("pin", pin).attributes[attribute]) * time_unit(whole)
        except (AttributeError, KeyError, ValueError):
            raise LibertyError(f"{lib}: {cell} pin {pin} has no {attribute} that can be read") from None
        if not (math.isfinite(found[kind]) and found[kind] > 0):
            raise LibertyError(f"{lib}: {cell} pin {pin} has {attribute} {found[kind]:g} s, which is no width")
    return found


def check(lib, corner, netlists, work, template, report=print):
    """The failures of the published widths, each simulated on its own pulse polarity; each run's line goes to report."""
    cell = catalogue.CELLS["figtox_dff_1"]
    failed = []
    for kind, width in widths(lib, cell.name).items():
        _, _, acting, timed, window = PULSES[kind]

        def trial(name, trial_width):
            job = Job(kind, cell, corner, netlists / f"{cell.name}.spice", work / name, corner.models())
            return outcome(job, template, kind, trial_width, corner)

        # the unconstrained capture, from a wide pulse
        limit = None
        if timed:
            found, delay = trial(f"{kind}_wide", WIDE)
            if found != acting or delay is None:
                raise CharacterisationError(f"{kind}: Q does not take {acting} after a pulse of {WIDE * 1e12:.0f} ps")
            limit = PUSHOUT * delay

        # a pulse narrower than its own edges never reaches the other rail, so it does not act and is not simulated
        for factor, wanted in zip(window, (True, False), strict=True):
            tried = width * factor
            if tried <= EDGE:
                acted, seen = False, "is narrower than its own edges"
            else:
                found, delay = trial(f"{kind}_{factor:g}", tried)
                in_time = limit is None or (delay is not None and delay <= limit)
                acted = found == acting and in_time
                seen = f"leaves Q {found}"
                if found == acting and limit is not None:
                    seen += f" after {delay * 1e12:.1f} ps" if delay is not None else " with no crossing after the clock edge"
                    seen += f" (limit {limit * 1e12:.1f} ps)"
            verdict = "as expected" if acted == wanted else "WRONG"
            report(f"{kind}: {factor:g} x {width * 1e12:.1f} ps {seen}, {verdict}")
            if acted != wanted:
                failed.append(f"{kind} ({'too narrow' if wanted else 'too wide'}: {factor:g} x "
                              f"{'does not act in time' if wanted else 'still acts'})")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.characterise.pulses",
                                     description="Simulate the flip-flop's published pulse widths again with a plain bench: "
                                                 "a clock pulse 5% wider must capture in time and one 5% narrower must not.")
    parser.add_argument("--lib", type=Path, default=Path("build/lib/figtox_typ_3p3V_25C.lib"))
    parser.add_argument("--corner", default="typ_3p3V_25C")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--work", type=Path, default=Path("build/pulses"))
    options = parser.parse_args(argv)
    try:
        corner = next((corner for corner in corners() if corner.name == options.corner), None)
        if corner is None:
            raise CharacterisationError(f"no corner {options.corner}")
        if not BENCH.exists():
            raise CharacterisationError(f"the bench {BENCH} is missing")
        failed = check(options.lib, corner, options.netlists, options.work, BENCH.read_text())
    except (CharacterisationError, LibertyError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"pulses: the published widths are wrong for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
