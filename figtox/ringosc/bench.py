import argparse
import sys
from pathlib import Path

from figtox.characterise.liberty import LibertyError, read_liberty, time_unit
from figtox.characterise.tables import interpolate, lookup
from figtox.characterise.waves import WaveError, level, read_wrdata

DIVISION = 16
STAGES = 30
RISING_EDGES = 3
COLUMNS = ["time", "v(en)", "v(out)"]


class RingError(Exception):
    pass


def read_wave(path):
    """(times, EN, OUT) from the bench's wrdata file."""
    try:
        return tuple(read_wrdata(path, COLUMNS[1:]).values())
    except WaveError as error:
        raise RingError(str(error)) from None


def edges(times, volts, vdd):
    """(time, rising) of every full swing from one rail band to the other, timed where it crosses VDD / 2."""
    found, last, start = [], None, 0
    for k, value in enumerate(volts):
        now = level(value, vdd)
        if now is None:
            continue
        if last is not None and now != last:
            rising = now == 1
            for j in range(k, start, -1):
                before, after = volts[j - 1], volts[j]
                if (before < vdd / 2 <= after) if rising else (before > vdd / 2 >= after):
                    share = (vdd / 2 - before) / (after - before)
                    found.append((times[j - 1] + share * (times[j] - times[j - 1]), rising))
                    break
        last, start = now, k
    return found


def measure(times, enable, out, vdd):
    """Edges of OUT while EN is low, and the divided frequency over the whole periods after EN rises."""
    starts = [time for time, rising in edges(times, enable, vdd) if rising]
    if not starts:
        raise RingError("EN never rises")
    swings = edges(times, out, vdd)
    idle = [time for time, _ in swings if time < starts[0]]
    rising = [time for time, up in swings if up and time >= starts[0]]
    if len(rising) < RISING_EDGES:
        raise RingError(f"OUT rises {len(rising)} times after EN rises, and {RISING_EDGES} are needed")
    period = (rising[-1] - rising[0]) / (len(rising) - 1)
    return {"en_low_edges": len(idle), "periods": len(rising) - 1, "divided_mhz": 1e-6 / period}


def capacitance(cell, pin):
    found = float(cell.first("pin", pin).attributes.get("capacitance", 0))
    if found <= 0:
        raise LibertyError(f"{cell.names[0]} pin {pin} has no capacitance")
    return found


def estimate(lib, laps=8):
    """The ring's period from the Liberty tables, walked edge by edge around the loop until the slews settle.
    Every stage drives the next one's input, and the last also drives the first flip-flop's clock."""
    whole = read_liberty(Path(lib))
    templates = {group.names[0]: group for group in whole.all("lu_table_template")}
    cells = {}
    for name in ("figtox_inv_1", "figtox_nand2_1", "figtox_dff_1"):
        cells[name] = whole.first("cell", name)
        if cells[name] is None:
            raise LibertyError(f"{lib} has no cell {name}")

    def arc(name):
        timing = next((group for group in cells[name].first("pin", "Y").all("timing")
                       if group.attributes.get("related_pin") == "A" and "when" not in group.attributes), None)
        if timing is None:
            raise LibertyError(f"{name} has no arc from A to Y")
        return {kind: lookup(timing, kind, templates) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}

    inverter, nand = arc("figtox_inv_1"), arc("figtox_nand2_1")
    stage_load = capacitance(cells["figtox_inv_1"], "A")
    tap_load = capacitance(cells["figtox_nand2_1"], "A") + capacitance(cells["figtox_dff_1"], "CLK")
    ring = [("enable", nand, stage_load)]
    ring += [(f"stage{k}", inverter, stage_load) for k in range(1, STAGES)]
    ring.append((f"stage{STAGES}", inverter, tap_load))

    # an odd ring turns every edge over once a lap, so a period is two laps
    slew, rising, delays = inverter["rise_transition"][0][0], True, {}
    for _ in range(2 * laps):
        for name, tables, load in ring:
            edge = "rise" if rising else "fall"
            delays[name, edge] = interpolate(tables[f"cell_{edge}"], slew, load), slew
            slew = interpolate(tables[f"{edge}_transition"], slew, load)
            rising = not rising
    period = sum(delay for delay, _ in delays.values())
    unit = time_unit(whole)
    return {"unit": unit, "stage_load": stage_load, "tap_load": tap_load, "delays": delays,
            "period": period, "divided_mhz": 1e-6 / (DIVISION * period * unit)}


def show_estimate(lib):
    found = estimate(lib)
    scale = found["unit"] * 1e12
    delays = {name: [found["delays"][name, edge] for edge in ("rise", "fall")] for name, _ in found["delays"]}
    print(f"stage load = {found['stage_load']:.2f} fF, stage{STAGES} load = {found['tap_load']:.2f} fF")
    for name in ("enable", "stage1", f"stage{STAGES}"):
        (rise, rise_slew), (fall, fall_slew) = delays[name]
        print(f"{name}: rise {rise * scale:.1f} ps (input slew {rise_slew * scale:.1f} ps), "
              f"fall {fall * scale:.1f} ps (input slew {fall_slew * scale:.1f} ps), sum {(rise + fall) * scale:.1f} ps")
    middle = [sum(delay for delay, _ in delays[f"stage{k}"]) * scale for k in range(2, STAGES)]
    print(f"stage2 to stage{STAGES - 1}: {len(middle)} stages of {min(middle):.1f} to {max(middle):.1f} ps, sum {sum(middle):.1f} ps")
    print(f"ring_period_ps = {found['period'] * scale:.1f}")
    print(f"estimated_mhz = {found['divided_mhz']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.ringosc.bench",
                                     description="time the ring oscillator bench's divided output, or estimate it from a Liberty file")
    parser.add_argument("wave", nargs="?", help="the bench's wrdata file")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--estimate", metavar="LIB", help="print the hand estimate from this Liberty file instead")
    options = parser.parse_args(argv)
    if options.estimate:
        try:
            show_estimate(options.estimate)
        except LibertyError as error:
            print(f"ringosc: {error}", file=sys.stderr)
            return 1
        return 0
    if options.wave is None or options.vdd is None:
        parser.error("give the wrdata file and --vdd, or --estimate")
    try:
        found = measure(*read_wave(options.wave), options.vdd)
    except RingError as error:
        print(f"ringosc: {error}", file=sys.stderr)
        return 1
    print(f"en_low_edges = {found['en_low_edges']}")
    print(f"periods = {found['periods']}")
    print(f"divided_mhz = {found['divided_mhz']:.4f}")
    if found["en_low_edges"]:
        print(f"ringosc: OUT has {found['en_low_edges']} edges while EN is low, so the ring runs without it", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
