import argparse
import itertools
import sys

from figtox.characterise.waves import WaveError, print_errors, read_wrdata
from figtox.padout import EyeError, judge

STAGES = 64
BITS = 80

# bench timing, in ns: rising clock edges at FIRST_EDGE + k PERIOD, and D changes DATA_DELAY after an edge
FIRST_EDGE = 5.0
PERIOD = 5.0
DATA_DELAY = 3.5
EDGE = 0.1


class ShiftRegisterError(Exception):
    pass


def prbs7(count, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 sequence, from a fixed seed."""
    state, found = seed, []
    for _ in range(count):
        bit = (state >> 6 ^ state >> 5) & 1
        found.append(bit)
        state = (state << 1 | bit) & 0x7F
    return found


# complemented so that the first bit differs from the cleared chain
PATTERN = tuple(1 - bit for bit in prbs7(BITS))


def runs(bits):
    """(value, length) of every run of equal bits."""
    return [(value, len(list(group))) for value, group in itertools.groupby(bits)]


def stream(pattern=PATTERN, stages=STAGES):
    """Q after each number of clocks: the cleared chain, then the pattern."""
    return [0] * stages + list(pattern)


def data_source(pattern=PATTERN):
    """The deck's PWL source of D. Bit k is held from DATA_DELAY after edge k - 1 to DATA_DELAY after edge k."""
    points, level = ["0 0"], 0
    for index, bit in enumerate(pattern):
        if bit != level:
            at = FIRST_EDGE + (index - 1) * PERIOD + DATA_DELAY
            points += [f"{at - EDGE / 2:g}n {'{vdd}' if level else 0}", f"{at + EDGE / 2:g}n {'{vdd}' if bit else 0}"]
            level = bit
    return f"vdata d 0 pwl({' '.join(points)})"


def launch_edge(index, stages=STAGES):
    """Time in ns of the clock edge that brings pattern bit `index` to Q: the chain's last stage takes bit 0 at
    edge stages - 1."""
    return FIRST_EDGE + (stages - 1 + index) * PERIOD


def read_wave(path):
    """(times in ns, Q in volts) from the bench's wrdata file."""
    try:
        columns = read_wrdata(path, ["v(q)"])
    except WaveError as error:
        raise ShiftRegisterError(str(error)) from None
    return [time * 1e9 for time in columns["time"]], columns["v(q)"]


def read(path, vdd, pattern=PATTERN):
    """The pattern read at Q in its eye, as the capture bench reads SOUT: {wrong, delays, margin, strobe}."""
    times, volts = read_wave(path)
    try:
        return judge(times, volts, vdd, pattern, launch_edge(0), PERIOD, "Q", path)
    except EyeError as error:
        raise ShiftRegisterError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.shiftreg.bench", description="count the bits that leave the shift register wrong, read at Q in their eye")
    parser.add_argument("samples", help="the bench's wrdata file")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        found = read(options.samples, options.vdd)
    except ShiftRegisterError as error:
        print(f"shiftreg: {error}", file=sys.stderr)
        return 1
    if found["delays"]:
        print(f"clk_to_q_max_ns = {found['delays'][0]:.4f}")
        print(f"clk_to_q_min_ns = {found['delays'][1]:.4f}")
    if found["margin"] is not None:
        print(f"strobe_ns = {found['strobe']:.4f}")
        print(f"strobe_margin_min_v = {found['margin']:.4f}")
    print_errors(found["wrong"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
