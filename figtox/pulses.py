import argparse
import re
import sys
from pathlib import Path

from figtox import characterise, library
from figtox.characterise import CharacterisationError, Job, number
from figtox.liberty import LibertyError, read_liberty, time_unit

BENCH = Path(__file__).resolve().parent.parent / "benches/dff_pulse.sp"
EDGE = 20e-12 / 0.6

# a pulse 10% over the published width must act, and one of half the width must not
WORKS = 1.1
FAILS = 0.5

# (Liberty pin, attribute, level that Q takes when the pulse acts)
PULSES = {"clock_high": ("CLK", "min_pulse_width_high", 1), "clock_low": ("CLK", "min_pulse_width_low", 1),
          "clear_low": ("RESET_B", "min_pulse_width_low", 0)}


def pwl(start, pulses, vdd):
    """A PWL source from `start` (0 or 1) with full-swing edges of EDGE centred on each (time, level)."""
    points, level = [0.0, start * vdd], start
    for middle, new in pulses:
        points += [middle - EDGE / 2, level * vdd, middle + EDGE / 2, new * vdd]
        level = new
    return f"pwl({' '.join(map(number, points))})"


def sources(kind, width, vdd):
    """{placeholder: source} of the bench for one pulse of the given width, starting at 2 ns."""
    start = 2e-9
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


def widths(lib, cell):
    """{kind: seconds} of the published pulse widths."""
    whole = read_liberty(Path(lib))
    group = whole.first("cell", cell)
    if group is None:
        raise LibertyError(f"{lib} has no cell {cell}")
    found = {}
    for kind, (pin, attribute, _) in PULSES.items():
        try:
            found[kind] = float(group.first("pin", pin).attributes[attribute]) * time_unit(whole)
        except (AttributeError, KeyError, ValueError):
            raise LibertyError(f"{lib}: {cell} pin {pin} has no {attribute} that can be read") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.pulses",
                                     description="Simulate the flip-flop's published pulse widths again with a plain bench: "
                                                 "a pulse 10% wider must act and one half as wide must not.")
    parser.add_argument("--lib", type=Path, default=Path("build/lib/figtox_typ_3p3V_25C.lib"))
    parser.add_argument("--corner", default="typ_3p3V_25C")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--work", type=Path, default=Path("build/pulses"))
    options = parser.parse_args(argv)
    cell = library.CELLS["figtox_dff_1"]
    failed = []
    try:
        corner = next((corner for corner in characterise.corners() if corner.name == options.corner), None)
        if corner is None:
            raise CharacterisationError(f"no corner {options.corner}")
        if not BENCH.exists():
            raise CharacterisationError(f"the bench {BENCH} is missing")
        template = BENCH.read_text()
        for kind, width in widths(options.lib, cell.name).items():
            acting = PULSES[kind][2]
            for factor, wanted in ((WORKS, acting), (FAILS, 1 - acting)):
                job = Job(kind, cell, corner, options.netlists / f"{cell.name}.spice",
                          options.work / f"{kind}_{factor:g}", corner.models())
                found = level(characterise.simulate(job, deck(template, kind, width * factor, corner)), job.name)
                verdict = "as expected" if found == wanted else "WRONG"
                print(f"{kind}: {factor:g} x {width * 1e12:.1f} ps leaves Q {found}, {verdict}")
                if found != wanted:
                    failed.append(f"{kind} at {factor:g} x")
    except (CharacterisationError, LibertyError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"pulses: the published widths are wrong for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
