import argparse
import sys
from pathlib import Path

from figtox.array.weights import WEIGHTS

BENCHES = Path("benches")
CELLS = len(WEIGHTS)
REFERENCE = "10u"
OUTPUT_VOLTS = 1.65

ENABLES = [f"v(en{cell})" for cell in range(CELLS)]
COMPLEMENTS = [f"v(xdut.enb_{cell})" for cell in range(CELLS)]
CURRENTS = ["i(vout)", "i(voutb)"]
TAILS = [f"v(xdut.tail_{cell}_{unit})" for cell, count in enumerate(WEIGHTS) for unit in range(count)]


def wrapped(words, first, width=100):
    """A control line continued with + lines, since one line of 126 probes is hard to read."""
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def circuit(enables=None):
    lines = ["xdut " + " ".join(f"en{cell}" for cell in range(CELLS)) + " iout ioutb iref vdd vss figtox_dac_array",
             "vsupply vdd 0 {vdd}",
             "vground vss 0 0",
             "",
             f"* {REFERENCE}A into the reference's drain, and both outputs held at {OUTPUT_VOLTS} V",
             f"ireference vdd iref {REFERENCE}",
             f"vout iout 0 {OUTPUT_VOLTS}",
             f"voutb ioutb 0 {OUTPUT_VOLTS}",
             ""]
    if enables:
        return lines + enables + ["", ".option klu"]
    lines += ["* every enable starts low", *(f"ven{cell} en{cell} 0 0" for cell in range(CELLS))]
    lines += ["",
              "* the control block sees no .param, so the supply reaches the enables as a vector",
              ".csparam supply={vdd}",
              "",
              ".option klu"]
    return lines


def control_start():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]


def switch(cell, on):
    return f"alter ven{cell} dc = " + ("$&const.supply" if on else "0")


def write(path, label, value, first):
    """An operating point and one row of its enables and output currents, under the label's column."""
    lines = ["op", f"let {label} = {value}", f"setscale {label}"]
    lines += wrapped(ENABLES + COMPLEMENTS + CURRENTS, f"wrdata {path}")
    if first:
        lines += ["set appendwrite", "unset wr_vecnames"]
    return lines


def array_sum():
    lines = ["* array_sum: the current-cell array with cells 0 to K enabled, for K = 0 to 14",
             "* written by python -m figtox.array.deck, from the weights of figtox/array.py; do not edit"]
    lines += circuit()
    lines += ["", *control_start()]
    for cell in range(CELLS):
        lines += [f"* cells 0 to {cell}", switch(cell, True), *write("array_sum.txt", "last_cell", cell, cell == 0)]
    lines += ["* the unit sources at full scale, each drain against VSS",
              "unset appendwrite", "set wr_vecnames"]
    lines += wrapped(["v(vss)"] + TAILS, "wrdata array_tails.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def array_mc():
    lines = ["* array_mc: one mismatch sample of the current-cell array, each cell alone and then all 15",
             "* written by python -m figtox.array.deck, from the weights of figtox/array.py; do not edit"]
    selection = [f"* code K enables cell K alone for K = 0 to {CELLS - 1}, and code {CELLS} every cell",
                 "vcode code 0 0"]
    selection += [f"ben{cell} en{cell} 0 v = (abs(v(code) - {cell}) < 0.5 || v(code) > {CELLS - 0.5}) ? {{vdd}} : 0"
                  for cell in range(CELLS)]
    lines += circuit(selection)
    lines += ["", *control_start()]

    # a dc sweep starts each code from the last one's solution, where separate operating points
    # would each start from zero
    lines += [f"dc vcode 0 {CELLS} 1", "let cell = v(code)", "setscale cell"]
    lines += wrapped(ENABLES + COMPLEMENTS + CURRENTS, "wrdata array_mc.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


DECKS = {"array_sum.sp": array_sum, "array_mc.sp": array_mc}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.array.deck", description="write the current-cell array's benches")
    parser.add_argument("--out", type=Path, default=BENCHES)
    parser.add_argument("--check", action="store_true", help="compare the committed benches with the generator, and write nothing")
    options = parser.parse_args(argv)
    stale = []
    for name, make in DECKS.items():
        path = options.out / name
        if options.check:
            if not path.exists() or path.read_text() != make():
                stale.append(str(path))
        else:
            path.write_text(make())
    if stale:
        print(f"arraybench: {', '.join(stale)} differ from the generator; run python -m figtox.array.deck", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
