import argparse
import itertools
import sys

from figtox.characterise.waves import WaveError, level, print_errors, read_wrdata

STAGES = 64
BITS = 80

# bench timing, in ns: rising clock edges at FIRST_EDGE + k PERIOD, D changes DATA_DELAY after an edge,
# and Q is sampled LEAD before an edge
FIRST_EDGE = 5.0
PERIOD = 5.0
DATA_DELAY = 3.5
LEAD = 0.5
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


def sample_times(pattern=PATTERN, stages=STAGES):
    """Times in ns at which each pattern bit is read at Q."""
    return [FIRST_EDGE + (stages + index) * PERIOD - LEAD for index in range(len(pattern))]


def read_samples(path, times=None):
    """Q in volts at the sample times, interpolated from the bench's wrdata file."""
    times = sample_times() if times is None else times
    try:
        rows = list(zip(*read_wrdata(path, ["v(q)"]).values()))
    except WaveError as error:
        raise ShiftRegisterError(str(error)) from None

    found, index = [], 0
    for at in (time * 1e-9 for time in times):
        if at > rows[-1][0]:
            raise ShiftRegisterError(f"{path} ends at {rows[-1][0]:.4g} s, before the sample at {at:.4g} s")
        while rows[index][0] < at:
            index += 1
        before, after = rows[max(index - 1, 0)], rows[index]
        share = 0 if after[0] == before[0] else (at - before[0]) / (after[0] - before[0])
        found.append(before[1] + share * (after[1] - before[1]))
    return found


def errors(volts, vdd, pattern=PATTERN):
    """Bits that leave the chain wrong, or between the rails, each with its index."""
    if len(volts) != len(pattern):
        raise ShiftRegisterError(f"{len(volts)} samples for the {len(pattern)} bits of the pattern")
    return [f"bit {index} of the pattern, {want} expected, Q at {found:.3f} V"
            for index, (want, found) in enumerate(zip(pattern, volts)) if level(found, vdd) != want]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.shiftreg.bench", description="count the bits that leave the shift register wrong")
    parser.add_argument("samples", help="the bench's wrdata file")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        wrong = errors(read_samples(options.samples), options.vdd)
    except ShiftRegisterError as error:
        print(f"shiftreg: {error}", file=sys.stderr)
        return 1
    print_errors(wrong)
    return 0


if __name__ == "__main__":
    sys.exit(main())
