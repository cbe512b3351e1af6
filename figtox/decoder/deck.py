import argparse
import random
import re
import sys
from pathlib import Path

from figtox.decoder import model as decoder_model
from figtox.decoder.model import FAULTS, OUTPUTS, WORDS, changed_outputs, describe, weaknesses

DECK = Path("benches/decoder.sp")
MODEL = Path(decoder_model.__file__)
SEED = 1
TRIES = 256
PORTS = (["clk", "reset_b"] + [f"fcw{bit}" for bit in range(5, -1, -1)] + ["sync"]
         + [f"sa{cell}" for cell in range(14, -1, -1)] + [f"sb{cell}" for cell in range(14, -1, -1)] + ["vdd", "vss"])


def tour(rng):
    """The codes of one random walk that visits every phase word once and returns to 0 at the last clock."""
    words = list(range(1, WORDS))
    rng.shuffle(words)
    walk = [0] + words + [0]
    return tuple((after - before) % WORDS for before, after in zip(walk, walk[1:]))


def weakest(schedule):
    """(outputs changed, fault) of the fault that changes the fewest sampled outputs."""
    return min((changed_outputs(schedule, fault), fault) for fault in FAULTS)


def search(seed=SEED, tries=TRIES):
    """Of a fixed number of walks from the seed, the first fit one whose weakest fault changes the most outputs."""
    rng = random.Random(seed)
    best, score = None, -1
    for _ in range(tries):
        schedule = tour(rng)
        if weaknesses(schedule):
            continue
        found = weakest(schedule)[0]
        if found > score:
            best, score = schedule, found
    if best is None:
        raise decoder_model.DecoderError(f"none of {tries} walks from seed {seed} suits the bench")
    return best


def wrapped(words, first, width=100, more="+"):
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = more
        line += " " + word
    return lines + [line]


def nanoseconds(hundredths):
    return f"{hundredths / 100:g}n"


def fcw_source(bit, schedule):
    """A PWL source that moves FCW[bit] to each clock's value 1 ns after the edge before that clock."""
    rails = ("0", "{vdd}")
    first_edge, period = round(decoder_model.FIRST_EDGE * 100), round(decoder_model.PERIOD * 100)
    points = [f"pwl(0 {rails[schedule[0] >> bit & 1]}"]
    for clock in range(1, len(schedule)):
        before, after = schedule[clock - 1] >> bit & 1, schedule[clock] >> bit & 1
        if before != after:
            middle = first_edge + (clock - 1) * period + 100
            points += [f"{nanoseconds(middle - 5)} {rails[before]}", f"{nanoseconds(middle + 5)} {rails[after]}"]
    points[-1] += ")"
    return wrapped(points, f"vfcw{bit} fcw{bit} 0")


def deck(schedule):
    last_sample = decoder_model.FIRST_EDGE + len(schedule) * decoder_model.PERIOD - decoder_model.LEAD
    lines = [f"* decoder: the DDS front end clocked {len(schedule)} times at 200 MHz after reset, "
             f"its phase visiting each of the {WORDS} words once",
             "* written by python -m figtox.decoder.deck, with the schedule of figtox/decoder/model.py; do not edit"]
    lines += wrapped(PORTS + ["figtox_dds_frontend"], "xdut", 80)
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0", "",
              "* reset released 2 ns before the first rising edge",
              "vreset reset_b 0 pwl(0 0 2.95n 0 3.05n {vdd})", "",
              "* rising edges at 5 ns and every 5 ns after, each 0.1 ns long",
              "vclk clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 2.4n 5n)", "",
              "* each clock's FCW from 1 ns after the edge before it, so that the adder has settled before the edge that adds it",
              "* the codes, clock 1 first, add up to a multiple of 64 and bring the phase back to 0"]
    # a + line after a comment would continue the source above it, and a number there is PULSE's count
    lines += wrapped([str(code) for code in schedule], "*", more="*")
    for bit in range(6):
        lines += fcw_source(bit, schedule)
    lines += ["",
              "* trapezoidal steps stall at the fast corner with \"timestep too small\", so the deck integrates by",
              "* Gear's method; KLU is the faster solver here",
              ".option klu method=gear", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=6",
              f"tran 10p {last_sample + 0.5:g}n 0 100p",
              "* sampled 0.5 ns before each rising edge by python -m figtox.decoder.model, run after the deck",
              "wrdata decoder.txt " + " ".join(f"v({name})" for name in OUTPUTS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model(schedule, text):
    """The model's source with its SCHEDULE replaced, 16 codes a line."""
    rows = [", ".join(str(code) for code in schedule[start:start + 16]) + "," for start in range(0, len(schedule), 16)]
    assignment = "SCHEDULE = (\n" + "".join(f"    {row}\n" for row in rows) + ")\n"
    found, count = re.subn(r"^SCHEDULE = \([\d,\s]*\)\n", lambda _: assignment, text, flags=re.M)
    if count != 1:
        raise decoder_model.DecoderError(f"the model holds {count} SCHEDULE assignments, and one is needed")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.decoder.deck",
                                     description="pick the decoder bench's FCW codes and write the deck and the model's schedule")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--check", action="store_true", help="compare the committed deck and schedule with the generator, and write nothing")
    options = parser.parse_args(argv)
    try:
        schedule = search()
        files = {options.deck: deck(schedule), options.model: model(schedule, options.model.read_text())}
    except (decoder_model.DecoderError, OSError) as error:
        print(f"decoderbench: {error}", file=sys.stderr)
        return 1
    if options.check:
        stale = [str(path) for path, text in files.items() if not path.exists() or path.read_text() != text]
        if stale:
            print(f"decoderbench: {', '.join(stale)} differ from the generator; run python -m figtox.decoder.deck", file=sys.stderr)
            return 1
        return 0
    for path, text in files.items():
        path.write_text(text)
    changed, fault = weakest(schedule)
    print(f"seed {SEED}, {TRIES} walks: FCW {' '.join(str(code) for code in schedule[:8])} ...")
    print(f"weakest fault: {describe(fault)}, {changed} sampled outputs changed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
