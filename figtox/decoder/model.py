import argparse
import sys

from figtox.characterise.waves import WaveError, level, print_errors, read_wrdata

CELLS = 15
WORDS = 64

# unit sources of cells 0 to 14, from section III of the reference paper
WEIGHTS = (6, 13, 13, 13, 12, 12, 10, 10, 9, 8, 7, 5, 4, 3, 1)

# frequency control words of the bench, one for each clock after reset, written by python -m figtox.decoder.deck
SCHEDULE = (
    3, 12, 22, 37, 53, 37, 34, 40, 12, 40, 37, 37, 1, 36, 43, 29,
    44, 34, 63, 45, 43, 26, 61, 56, 46, 19, 41, 21, 45, 29, 51, 44,
    39, 19, 14, 11, 35, 61, 53, 12, 39, 19, 33, 29, 63, 63, 17, 43,
    63, 49, 43, 28, 5, 28, 1, 13, 1, 18, 30, 63, 45, 26, 50, 22,
)

# bench timing, in ns: rising clock edges at FIRST_EDGE + k PERIOD, outputs sampled LEAD before each
FIRST_EDGE = 5.0
PERIOD = 5.0
LEAD = 0.5
OUTPUTS = [f"sa{k}" for k in range(CELLS)] + [f"sb{k}" for k in range(CELLS)] + ["sync"]


class DecoderError(Exception):
    pass


def decode(word):
    """(sign, [cell 1 to 14 selected]) of a 6-bit phase word, from the thermometer codes of its halves."""
    if not 0 <= word < WORDS:
        raise DecoderError(f"phase word {word} is not 6 bits")
    sign, quadrant = word >> 5 & 1, word >> 4 & 1
    step = (word & 15) ^ (15 if quadrant else 0)
    rows = [1] + [int(step >> 2 >= j) for j in (1, 2, 3)] + [0]
    columns = [1] + [int(step & 3 >= j) for j in (1, 2, 3)]
    return sign, [rows[cell // 4 + 1] | (rows[cell // 4] & columns[cell % 4]) for cell in range(1, CELLS)]


def expected(word):
    """{output: 0 or 1} of the front end: with the sign low every pair A is on and pair B follows
    the decoder, with it high every pair B is off and pair A is the decoder's complement."""
    sign, selected = decode(word)
    found = {"sa0": 1 - sign, "sb0": 1 - sign}
    for cell, on in enumerate(selected, 1):
        found[f"sa{cell}"] = 1 - (sign & on)
        found[f"sb{cell}"] = (1 - sign) & on
    found["sync"] = int(word & 31 == 0)
    return found


def output_units(word):
    """The array's output in unit sources, with each switch pair that is on steering its cell's weight."""
    found = expected(word)
    return sum(weight * (found[f"sa{cell}"] + found[f"sb{cell}"]) for cell, weight in enumerate(WEIGHTS))


def phases(schedule):
    """The phase word before each rising edge after reset, and after the last edge.
    The register starts at 0, and each edge adds that clock's frequency control word modulo 64."""
    word, found = 0, [0]
    for code in schedule:
        if not 0 <= code < WORDS:
            raise DecoderError(f"frequency control word {code} is not 6 bits")
        word = (word + code) % WORDS
        found.append(word)
    return found


def bit_values(schedule):
    """(value at each clock) of every FCW bit, bit 0 first."""
    if not all(0 <= code < WORDS for code in schedule):
        raise DecoderError(f"the codes {list(schedule)} are not all 6 bits")
    return [tuple(code >> bit & 1 for code in schedule) for bit in range(6)]


def weak_bits(schedule):
    """FCW bits that keep one value at every clock, and pairs of bits that carry the same values.
    A schedule with either can pass a block whose adder drops or swaps those bits."""
    found = bit_values(schedule)
    constant = [bit for bit, values in enumerate(found) if len(set(values)) < 2]
    shared = [(low, high) for high in range(6) for low in range(high) if found[low] == found[high]]
    return constant, shared


# faults of the FCW inputs as the adder sees them
FAULTS = ([("stuck", bit, value) for bit in range(6) for value in (0, 1)]
          + [(kind, low, high) for kind in ("swapped", "and", "or") for high in range(6) for low in range(high)])


def describe(fault):
    kind, first, second = fault
    if kind == "stuck":
        return f"FCW[{first}] stuck at {second}"
    if kind == "swapped":
        return f"FCW[{first}] and FCW[{second}] swapped"
    return f"FCW[{first}] and FCW[{second}] shorted as wired-{kind.upper()}"


def faulty(code, fault):
    """The code that the adder adds when the fault is in its FCW inputs."""
    kind, first, second = fault
    if kind == "stuck":
        return code & ~(1 << first) | second << first
    low, high = code >> first & 1, code >> second & 1
    if kind == "swapped":
        low, high = high, low
    else:
        low = high = (low & high) if kind == "and" else (low | high)
    return code & ~(1 << first | 1 << second) | low << first | high << second


LEVELS = [tuple(expected(word)[name] for name in OUTPUTS) for word in range(WORDS)]

# outputs that differ between two phase words
DISTANCE = [[sum(left != right for left, right in zip(LEVELS[first], LEVELS[second])) for second in range(WORDS)]
            for first in range(WORDS)]


def changed_outputs(schedule, fault):
    """Sampled outputs of the model that the fault changes, over every sample of the schedule.
    The decoder gives several words the same outputs, so a faulty phase walk can go unseen."""
    right, wrong = phases(schedule), phases([faulty(code, fault) for code in schedule])
    return sum(DISTANCE[good][bad] for good, bad in zip(right, wrong))


def weaknesses(schedule):
    """What makes a schedule unfit for the bench: words missed or visited twice in the 64 clocks,
    constant or shared FCW bits, and faults of the FCW inputs that no sampled output shows."""
    found = []
    words = phases(schedule)
    if len(schedule) != WORDS or sorted(words[:-1]) != list(range(WORDS)):
        found.append(f"the {len(schedule)} clocks do not visit each of the {WORDS} words once")
    constant, shared = weak_bits(schedule)
    found += [f"FCW[{bit}] is constant" for bit in constant]
    found += [f"FCW[{low}] and FCW[{high}] carry the same values" for low, high in shared]
    found += [f"{describe(fault)} changes no output" for fault in FAULTS if changed_outputs(schedule, fault) == 0]
    return found


def read_samples(path, vdd):
    """[{output: volts}] before each rising clock edge, from the bench's wrdata file."""
    try:
        columns = read_wrdata(path, [f"v({name})" for name in OUTPUTS])
    except WaveError as error:
        raise DecoderError(str(error)) from None
    rows, times = list(zip(*columns.values())), columns["time"]
    samples = []
    for edge in range(len(SCHEDULE) + 1):
        at = (FIRST_EDGE + edge * PERIOD - LEAD) * 1e-9
        if at > times[-1]:
            raise DecoderError(f"{path} ends at {times[-1]:.4g} s, before the sample after {edge} clocks")
        index = next(k for k, time in enumerate(times) if time >= at)
        before, after = rows[max(index - 1, 0)], rows[index]
        share = 0 if after[0] == before[0] else (at - before[0]) / (after[0] - before[0])
        samples.append({name: before[k + 1] + share * (after[k + 1] - before[k + 1]) for k, name in enumerate(OUTPUTS)})
    return samples


def errors(samples, vdd):
    """Outputs that are not within 10% of the rail that the reference model gives, and the first of them."""
    words = phases(SCHEDULE)
    if len(samples) != len(words):
        raise DecoderError(f"{len(samples)} samples for the {len(words)} phase words of the schedule")
    wrong = []
    for edge, (word, found) in enumerate(zip(words, samples)):
        for name, want in expected(word).items():
            if level(found[name], vdd) != want:
                wrong.append(f"after {edge} clocks word {word} {name} at {found[name]:.3f} V")
    return wrong


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.decoder.model", description="count the decoder bench's wrong outputs")
    parser.add_argument("samples", help="the bench's wrdata file")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        wrong = errors(read_samples(options.samples, options.vdd), options.vdd)
    except DecoderError as error:
        print(f"decoder: {error}", file=sys.stderr)
        return 1
    print_errors(wrong)
    return 0


if __name__ == "__main__":
    sys.exit(main())
