import argparse
import sys
from pathlib import Path

from figtox.characterise.waves import WaveError, level, print_errors, read_wrdata

DECK = Path("benches/enables.sp")
STAGES = 15
PORTS = ["eclk", "reset_b", "sdi"] + [f"en{stage}" for stage in range(STAGES - 1, -1, -1)] + ["vdd", "vss"]
PROBES = [f"v(en{stage})" for stage in range(STAGES)]
LOAD = "20f"

# bench timing, in ns: rising ECLK edges at FIRST_EDGE + k PERIOD, SDI changes DATA_DELAY after an edge,
# EN is read SETTLED after the edge that completes a load, RESET_B is then pulsed low from RESET_START to
# RESET_END after that edge, and EN is read again LEAD before the next edge
FIRST_EDGE = 5.0
PERIOD = 5.0
DATA_DELAY = 2.5
SETTLED = 2.0
RESET_START = 2.5
RESET_END = 3.5
LEAD = 0.5
EDGE = 0.1

# stage 0 first, so the first bit shifted in
# isolated bits make each stage switch at two edges in a row and runs make it hold across edges,
# and the complement repeats both with the values swapped
CODE = (1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0)
COMPLEMENT = tuple(1 - bit for bit in CODE)

# the edges that complete the code and the complement; RESET_B follows each, so every stage is cleared
# from 1 once, in one load or the other
LOADED = (FIRST_EDGE + (STAGES - 1) * PERIOD, FIRST_EDGE + (2 * STAGES - 1) * PERIOD)
RESETS = tuple((edge + RESET_START, edge + RESET_END) for edge in LOADED)
NAMES = ("the code", "RESET_B after the code", "the complement", "RESET_B after the complement")


class EnablesError(Exception):
    pass


def sdi_bits():
    """SDI at each edge from the first: the code, then its complement, whose last bit SDI then holds."""
    return list(CODE) + list(COMPLEMENT)


def sample_times():
    """(what the register should hold, time in ns) after the code, after RESET_B, after the complement and after
    RESET_B again."""
    cleared = (0,) * STAGES
    return [(CODE, LOADED[0] + SETTLED), (cleared, LOADED[0] + PERIOD - LEAD),
            (COMPLEMENT, LOADED[1] + SETTLED), (cleared, LOADED[1] + PERIOD - LEAD)]


def stop_time():
    return LOADED[1] + PERIOD


def wrapped(words, first, width=100, more="+"):
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = more
        line += " " + word
    return lines + [line]


def rail(bit):
    return "{vdd}" if bit else "0"


def sdi_source(bits=None):
    """The deck's PWL source of SDI. Bit k is held from DATA_DELAY after edge k - 1 to DATA_DELAY after edge k."""
    bits = sdi_bits() if bits is None else bits
    points, held = [f"pwl(0 {rail(bits[0])}"], bits[0]
    for index, bit in enumerate(bits[1:], 1):
        if bit != held:
            at = FIRST_EDGE + (index - 1) * PERIOD + DATA_DELAY
            points += [f"{at - EDGE / 2:g}n {rail(held)}", f"{at + EDGE / 2:g}n {rail(bit)}"]
            held = bit
    points[-1] += ")"
    return wrapped(points, "vsdi sdi 0")


def reset_source():
    release = FIRST_EDGE - 2.0
    points = [(release - EDGE / 2, 0), (release + EDGE / 2, 1)]
    for fall, rise in RESETS:
        points += [(fall - EDGE / 2, 1), (fall + EDGE / 2, 0), (rise - EDGE / 2, 0), (rise + EDGE / 2, 1)]
    words = ["pwl(0 0"] + [f"{at:g}n {rail(bit)}" for at, bit in points]
    words[-1] += ")"
    return wrapped(words, "vreset reset_b 0")


def deck():
    samples = sample_times()
    lines = [f"* enables: a {STAGES}-bit code and its complement shifted into the enable register at 200 MHz, each followed by a pulse on RESET_B",
             "* written by python -m figtox.registers.enablesbench deck; do not edit"]
    lines += wrapped(PORTS + ["figtox_enables"], "xdut", 80)
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0", "",
              "* the array's switch drivers"]
    lines += [f"cen{stage} en{stage} 0 {LOAD}" for stage in range(STAGES)]
    lines += ["",
              "* reset released 2 ns before the first rising edge, and pulsed low from "
              + " and from ".join(f"{fall:g} to {rise:g} ns" for fall, rise in RESETS) + ", after each load"]
    lines += reset_source()
    lines += ["",
              "* rising edges at 5 ns and every 5 ns after, each 0.1 ns long",
              "vclk eclk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 2.4n 5n)", "",
              f"* the code and then its complement, stage 0's bit first, each bit from {DATA_DELAY:g} ns after the edge before the one that takes it",
              "* " + " ".join(str(bit) for bit in CODE) + "  " + " ".join(str(bit) for bit in COMPLEMENT)]
    lines += sdi_source()
    lines += ["",
              "* Gear's method and KLU, as in the chain's bench, where trapezoidal steps stop with \"timestep too small\"",
              ".option klu method=gear", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=6",
              "save " + " ".join(PROBES),
              f"tran 10p {stop_time():g}n 0 100p",
              "* sampled at " + ", ".join(f"{at:g}" for _, at in samples) + " ns by python -m figtox.registers.enablesbench errors, "
              "run after the deck",
              "wrdata enables.txt " + " ".join(PROBES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_samples(path, times=None):
    """EN[0] to EN[14] in volts at each sample time, interpolated from the bench's wrdata file."""
    times = [at for _, at in sample_times()] if times is None else times
    try:
        columns = read_wrdata(path, PROBES)
    except WaveError as error:
        raise EnablesError(str(error)) from None

    scale, found = columns["time"], []
    for at in (time * 1e-9 for time in times):
        if at > scale[-1]:
            raise EnablesError(f"{path} ends at {scale[-1]:.4g} s, before the sample at {at:.4g} s")
        if at < scale[0]:
            raise EnablesError(f"{path} starts at {scale[0]:.4g} s, after the sample at {at:.4g} s")
        index = next(row for row, time in enumerate(scale) if time >= at)
        before = max(index - 1, 0)
        span = scale[index] - scale[before]
        share = 0 if span == 0 else (at - scale[before]) / span
        found.append([columns[probe][before] + share * (columns[probe][index] - columns[probe][before]) for probe in PROBES])
    return found


def errors(samples, vdd):
    """Stages that differ from their bit, or sit between the rails, at each sample."""
    expected = sample_times()
    if len(samples) != len(expected):
        raise EnablesError(f"{len(samples)} samples for the {len(expected)} sample times of the bench")
    wrong = []
    for name, (bits, _), volts in zip(NAMES, expected, samples):
        if len(volts) != STAGES:
            raise EnablesError(f"{len(volts)} enables sampled after {name}, and the register has {STAGES}")
        wrong += [f"stage {stage} after {name}, {bit} expected, EN[{stage}] at {found:.3f} V"
                  for stage, (bit, found) in enumerate(zip(bits, volts)) if level(found, vdd) != bit]
    return wrong


def write_deck(path, check):
    text = deck()
    if not check:
        Path(path).write_text(text)
        return 0
    if not Path(path).exists() or Path(path).read_text() != text:
        print(f"enablesbench: {path} differs from the generator; run python -m figtox.registers.enablesbench deck", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.registers.enablesbench",
                                     description="write the enable register's bench, or count the stages that it leaves wrong")
    commands = parser.add_subparsers(dest="command", required=True)
    writing = commands.add_parser("deck", help="write the deck")
    writing.add_argument("--deck", type=Path, default=DECK)
    writing.add_argument("--check", action="store_true", help="compare the committed deck with the generator, and write nothing")
    counting = commands.add_parser("errors", help="count the wrong stages in the bench's wrdata file")
    counting.add_argument("samples", help="the bench's wrdata file")
    counting.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)

    if options.command == "deck":
        try:
            return write_deck(options.deck, options.check)
        except OSError as error:
            print(f"enablesbench: {error}", file=sys.stderr)
            return 1
    try:
        wrong = errors(read_samples(options.samples), options.vdd)
    except EnablesError as error:
        print(f"enablesbench: {error}", file=sys.stderr)
        return 1
    print_errors(wrong)
    return 0


if __name__ == "__main__":
    sys.exit(main())
