import argparse
import itertools
import json
import sys
from pathlib import Path

from figtox.characterise.liberty import LibertyError, read_liberty, time_unit
from figtox.characterise.tables import interpolate, lookup
from figtox.characterise.waves import WaveError, print_errors, read_wrdata
from figtox.padout import BOARD, PAD, EyeError, judge, launches

DECK = Path("benches/capture.sp")
BENCH = "capture"
STAGES = 31
PORTS = ["capture", "reset_b", "sclk"] + [f"d{bit}" for bit in range(STAGES - 1, -1, -1)] + ["sout", "vdd", "vss"]

# bench timing, in ns: rising SCLK edges at FIRST_EDGE + k PERIOD, and CAPTURE and D move MOVE after an edge,
# as the tester moves them
FIRST_EDGE = 5.0
PERIOD = 5.0
EDGE = 0.1
MOVE = 1.0
RESET = 3.0

# second figure: the pad driver's load in the Liberty's fF, pad included, and the factor allowed either way
SLOW_CORNER = "slow_3p0V_125C"
FLOP = "figtox_dff_1"
DRIVER = "figtox_buf_16"
DRIVER_LOAD = 1000 * (BOARD + PAD)
FACTOR = 1.5


class CaptureError(Exception):
    pass


def sequence(count, seed):
    """Bits of the x^5 + x^3 + 1 sequence, from a fixed seed."""
    state, found = seed, []
    for _ in range(count):
        bit = (state >> 4 ^ state >> 2) & 1
        found.append(bit)
        state = (state << 1 | bit) & 0x1F
    return found


# one whole period of the degree-5 sequence holds isolated 1s and 0s and runs of up to five, so SOUT leaves
# the rail and a part swing alike; the seed puts a 1 in D[0], which the cleared register cannot show
WORD = tuple(sequence(STAGES, seed=5))


def runs(bits):
    """(value, length) of every run of equal bits."""
    return [(value, len(list(group))) for value, group in itertools.groupby(bits)]


def stream(word=WORD):
    """SOUT's bits after each rising SCLK edge: the word, then its complement."""
    return list(word) + [1 - bit for bit in word]


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def stop_time(word=WORD):
    return edge_time(len(stream(word)) + 1)


def wrapped(words, first, width=100, more="+"):
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = more
        line += " " + word
    return lines + [line]


def pwl(node, levels):
    """A PWL source that starts at levels[0] and moves to levels[k] MOVE after edge k - 1."""
    rails = ("0", "{vdd}")
    points = [f"0 {rails[levels[0]]}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = edge_time(index - 1) + MOVE
            points += [f"{at - EDGE / 2:g}n {rails[levels[index - 1]]}", f"{at + EDGE / 2:g}n {rails[levels[index]]}"]
    return f"v{node} {node} 0 pwl({' '.join(points)})"


def capture_levels(word=WORD):
    """CAPTURE at each edge: high at the edges that load the word and its complement."""
    return [1 if index % len(word) == 0 else 0 for index in range(len(stream(word)))]


def data_levels(bit, word=WORD):
    """D[bit] at each edge: the word's bit up to the edge that loads the complement."""
    return [word[bit] if index < len(word) else 1 - word[bit] for index in range(len(stream(word)))]


def deck(word=WORD):
    lines = [f"* capture: a {len(word)}-bit word and its complement, each loaded into figtox_capture and shifted out at SOUT at 200 MHz",
             "* written by python -m figtox.registers.capturebench deck; do not edit"]
    lines += wrapped(PORTS + ["figtox_capture"], "xdut", 80)
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0", "",
              "* SOUT on the pad pin of an analog pad, with the board's load; the pad is its pin's capacitance",
              f"cpad sout 0 {PAD:g}p",
              f"cboard sout 0 {BOARD:g}p", "",
              f"* reset released {FIRST_EDGE - RESET:g} ns before the first rising edge",
              f"vreset reset_b 0 pwl(0 0 {RESET - EDGE / 2:g}n 0 {RESET + EDGE / 2:g}n {{vdd}})", "",
              f"* rising edges at {FIRST_EDGE:g} ns and every {PERIOD:g} ns after, each {EDGE:g} ns long",
              f"vclk sclk 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:g}n {EDGE:g}n {EDGE:g}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)", "",
              f"* CAPTURE high at edges 0 and {len(word)}, and D the word, then its complement from {MOVE:g} ns after edge {len(word) - 1}",
              pwl("capture", capture_levels(word))]
    for bit in range(len(word) - 1, -1, -1):
        lines.append(pwl(f"d{bit}", data_levels(bit, word)))
    lines += ["",
              "* Gear's method and KLU, as the chain's bench, whose trapezoidal steps stall on its extracted routed netlist",
              ".option klu method=gear", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=6",
              "save v(sout)",
              f"tran 10p {stop_time(word):g}n 0 100p",
              "* read in its eye by python -m figtox.registers.capturebench read, run after the deck",
              "wrdata capture.txt v(sout)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wave(path):
    """(times in ns, SOUT in volts) from the bench's wrdata file."""
    try:
        columns = read_wrdata(path, ["v(sout)"])
    except WaveError as error:
        raise CaptureError(str(error)) from None
    return [time * 1e9 for time in columns["time"]], columns["v(sout)"]


def read(path, vdd, bits=None):
    times, volts = read_wave(path)
    try:
        return judge(times, volts, vdd, stream() if bits is None else bits, FIRST_EDGE, PERIOD, "SOUT", path)
    except EyeError as error:
        raise CaptureError(str(error)) from None


def liberty_delay(lib):
    """{edge: ns} of SCLK to SOUT from the Liberty: the flip-flop's CLK to Q into the driver's input, then the
    driver's A to X into DRIVER_LOAD at the slew that Q makes. The clock's slew is the table's smallest, as the
    clock tree's buffers give sharp edges."""
    try:
        whole = read_liberty(Path(lib))
        templates = {group.names[0]: group for group in whole.all("lu_table_template")}
        unit = time_unit(whole) * 1e9
        flop, driver = (whole.first("cell", name) for name in (FLOP, DRIVER))
        for name, cell in ((FLOP, flop), (DRIVER, driver)):
            if cell is None:
                raise CaptureError(f"{lib} has no cell {name}")
        driver_input = driver.first("pin", "A")
        if driver_input is None or "capacitance" not in driver_input.attributes:
            raise CaptureError(f"{lib}: {DRIVER} has no input capacitance at A")
        load = float(driver_input.attributes["capacitance"])
        clock_to_q, through = arc(flop, "CLK", "Q", lib), arc(driver, "A", "X", lib)
        found = {}
        for edge in ("rise", "fall"):
            delay = lookup(clock_to_q, f"cell_{edge}", templates)
            slew = delay[0][0]
            q_delay = interpolate(delay, slew, load)
            q_slew = interpolate(lookup(clock_to_q, f"{edge}_transition", templates), slew, load)
            found[edge] = (q_delay + interpolate(lookup(through, f"cell_{edge}", templates), q_slew, DRIVER_LOAD)) * unit
        return found
    except LibertyError as error:
        raise CaptureError(str(error)) from None


def arc(cell, related, output, lib):
    pin = cell.first("pin", output)
    group = next((timing for timing in pin.all("timing") if timing.attributes.get("related_pin") == related
                  and "when" not in timing.attributes), None) if pin else None
    if group is None:
        raise CaptureError(f"{lib}: {cell.names[0]} has no arc from {related} to {output}")
    return group


def reported(path, corner=SLOW_CORNER, figure="sclk_to_sout_max_ns"):
    """The figure that the bench's post script printed at the corner in the signoff run of the report. signoff
    keeps a bench's own figures out of report.json, and leaves each run's output in spec/BENCH/CORNER/post.log."""
    path = Path(path)
    try:
        json.loads(path.read_text())
    except FileNotFoundError:
        raise CaptureError(f"there is no signoff report {path}") from None
    except (OSError, ValueError) as error:
        raise CaptureError(f"cannot read the signoff report {path}: {error}") from None
    log = path.parent / "spec" / BENCH / corner / "post.log"
    if not log.is_file():
        raise CaptureError(f"the run of {path} left no {log}")
    found = []
    for line in log.read_text(errors="replace").splitlines():
        name, _, value = line.partition("=")
        if name.strip() == figure:
            try:
                found.append(float(value))
            except ValueError:
                raise CaptureError(f"{log}: cannot read {line.strip()!r}") from None
    if len(found) != 1:
        raise CaptureError(f"{log} holds {len(found)} lines of {figure}, and one is needed")
    return found[0]


def compare(simulated, liberty):
    """(ratio of the simulated slowest delay to the Liberty's slowest edge, within FACTOR either way)."""
    expected = max(liberty.values())
    if expected <= 0 or simulated <= 0:
        raise CaptureError(f"the delays must be positive, and they are {simulated:g} ns simulated and {expected:g} ns from the Liberty")
    ratio = simulated / expected
    return ratio, 1 / FACTOR <= ratio <= FACTOR


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.registers.capturebench",
                                     description="the capture register's bench: write the deck, read SOUT, or compare its delay with the Liberty")
    commands = parser.add_subparsers(dest="command", required=True)
    written = commands.add_parser("deck", help="write the bench's deck")
    written.add_argument("--out", type=Path, default=DECK)
    written.add_argument("--check", action="store_true", help="compare the committed deck with the generator, and write nothing")
    reading = commands.add_parser("read", help="count the bits that leave SOUT wrong, read in their eye")
    reading.add_argument("samples", help="the bench's wrdata file")
    reading.add_argument("--vdd", type=float, required=True)
    compared = commands.add_parser("compare", help="the slowest SCLK to SOUT at the slow corner against the Liberty's sum")
    compared.add_argument("report", help="the signoff run's report.json")
    compared.add_argument("--lib", default=f"lib/figtox_{SLOW_CORNER}.lib")
    compared.add_argument("--corner", default=SLOW_CORNER)
    options = parser.parse_args(argv)

    try:
        if options.command == "deck":
            text = deck()
            if options.check:
                if not options.out.exists() or options.out.read_text() != text:
                    raise CaptureError(f"{options.out} differs from the generator; run python -m figtox.registers.capturebench deck")
                return 0
            options.out.write_text(text)
            return 0

        if options.command == "read":
            found = read(options.samples, options.vdd)
            if found["delays"]:
                print(f"sclk_to_sout_max_ns = {found['delays'][0]:.4f}")
                print(f"sclk_to_sout_min_ns = {found['delays'][1]:.4f}")
            if found["margin"] is not None:
                print(f"strobe_ns = {found['strobe']:.4f}")
                print(f"strobe_margin_min_v = {found['margin']:.4f}")
            print_errors(found["wrong"])
            return 0

        simulated = reported(options.report, options.corner)
        liberty = liberty_delay(options.lib)
        ratio, within = compare(simulated, liberty)
        print(f"{options.corner}: slowest SCLK to SOUT {simulated:.3f} ns simulated, {max(liberty.values()):.3f} ns from the Liberty "
              f"(rise {liberty['rise']:.3f}, fall {liberty['fall']:.3f}), ratio {ratio:.3f}")
        if not within:
            print(f"capturebench: the simulated delay is {ratio:.3f} times the Liberty's, beyond {FACTOR} either way", file=sys.stderr)
            return 1
        return 0
    except (CaptureError, OSError) as error:
        print(f"capturebench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
