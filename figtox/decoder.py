import argparse
import sys
from pathlib import Path

CELLS = 15
WORDS = 64

# unit sources of cells 0 to 14, from section III of the reference paper
WEIGHTS = (6, 13, 13, 13, 12, 12, 10, 10, 9, 8, 7, 5, 4, 3, 1)

# bench timing, in ns: one word a period, outputs sampled late in the period
PERIOD = 5.0
SAMPLE = 0.8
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


def level(volts, vdd):
    """1 or 0 within 10% of a rail, None between."""
    if volts >= 0.9 * vdd:
        return 1
    if volts <= 0.1 * vdd:
        return 0
    return None


def read_samples(path, vdd):
    """[{output: volts}] of each word, sampled late in its period from the bench's wrdata file."""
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
    for word in range(WORDS):
        at = (word + SAMPLE) * PERIOD * 1e-9
        if at > times[-1]:
            raise DecoderError(f"{path} ends at {times[-1]:.4g} s, before the sample of word {word}")
        index = next(k for k, time in enumerate(times) if time >= at)
        before, after = rows[max(index - 1, 0)], rows[index]
        share = 0 if after[0] == before[0] else (at - before[0]) / (after[0] - before[0])
        samples.append({name: before[k + 1] + share * (after[k + 1] - before[k + 1]) for k, name in enumerate(OUTPUTS)})
    return samples


def errors(samples, vdd):
    """Outputs that are not within 10% of the rail that the reference model gives, and the first of them."""
    wrong = []
    for word, found in enumerate(samples):
        for name, want in expected(word).items():
            if level(found[name], vdd) != want:
                wrong.append(f"word {word} {name} at {found[name]:.3f} V")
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
