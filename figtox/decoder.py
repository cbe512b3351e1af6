import argparse
import sys
from pathlib import Path

from figtox.levels import level

CELLS = 15
WORDS = 64

# unit sources of cells 0 to 14, from section III of the reference paper
WEIGHTS = (6, 13, 13, 13, 12, 12, 10, 10, 9, 8, 7, 5, 4, 3, 1)

# frequency control words of the bench, one for each clock after reset
SCHEDULE = (21,) * 64 + (38,) * 16 + (56,) * 16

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


def segments(schedule):
    """The codes of the schedule in the order that they are applied, each once."""
    return [code for k, code in enumerate(schedule) if k == 0 or code != schedule[k - 1]]


def bit_codes(codes):
    """(value in each segment) of every FCW bit, bit 0 first."""
    if not all(0 <= code < WORDS for code in codes):
        raise DecoderError(f"the codes {codes} are not all 6 bits")
    return [tuple(code >> bit & 1 for code in codes) for bit in range(6)]


def weak_bits(codes):
    """FCW bits that keep one value in every segment, and pairs of bits with the same code.
    A schedule with either can pass a block whose adder drops or swaps those bits."""
    found = bit_codes(codes)
    constant = [bit for bit, code in enumerate(found) if len(set(code)) < 2]
    shared = [(low, high) for high in range(6) for low in range(high) if found[low] == found[high]]
    return constant, shared


def read_samples(path, vdd):
    """[{output: volts}] before each rising clock edge, from the bench's wrdata file."""
    path = Path(path)
    if not path.exists():
        raise DecoderError(f"the bench wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = [name.lower() for name in lines[0]] if lines else []
    wanted = ["time"] + [f"v({name})" for name in OUTPUTS]
    if header != wanted:
        raise DecoderError(f"{path} has the columns {' '.join(header[:6])} ..., not time and the {len(OUTPUTS)} outputs")
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError as error:
        raise DecoderError(f"{path} is garbled: {error}") from None
    if any(len(row) != len(wanted) for row in rows) or len(rows) < 2:
        raise DecoderError(f"{path} is garbled: a row has the wrong number of values")
    times = [row[0] for row in rows]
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
    parser = argparse.ArgumentParser(prog="python -m figtox.decoder", description="count the decoder bench's wrong outputs")
    parser.add_argument("samples", help="the bench's wrdata file")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        wrong = errors(read_samples(options.samples, options.vdd), options.vdd)
    except DecoderError as error:
        print(f"decoder: {error}", file=sys.stderr)
        return 1
    for line in wrong[:8]:
        print(f"wrong: {line}")
    print(f"errors = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
