import argparse
import sys

from figtox.array.weights import CUMULATIVE, UNITS, WEIGHTS
from figtox.characterise.waves import WaveError, level, read_wrdata

CELLS = len(WEIGHTS)
ENABLES = [f"v(en{cell})" for cell in range(CELLS)]
COMPLEMENTS = [f"v(xdut.enb_{cell})" for cell in range(CELLS)]
CURRENTS = ["i(vout)", "i(voutb)"]
TAILS = [f"v(xdut.tail_{cell}_{unit})" for cell, count in enumerate(WEIGHTS) for unit in range(count)]

# the outputs may differ from the full scale by this share of it in any row, as the two outputs take
# every unit's current between them
CONSERVED = 1e-5


class ArrayError(Exception):
    pass


def read_table(path, label, columns, count):
    """[{column: value}] of a wrdata file whose first column is the label and the rest are the columns."""
    try:
        found = read_wrdata(path, columns, scale=label, count=count)
    except WaveError as error:
        raise ArrayError(str(error)) from None
    return [dict(zip(found, row)) for row in zip(*found.values())]


def check_enables(row, enabled, vdd, what):
    """Every enable and its complement at the rails that this set of enabled cells gives."""
    for cell in range(CELLS):
        want = int(cell in enabled)
        if level(row[ENABLES[cell]], vdd) != want:
            raise ArrayError(f"{what}: EN[{cell}] is at {row[ENABLES[cell]]:.3f} V, and it should be {'on' if want else 'off'}")
        if level(row[COMPLEMENTS[cell]], vdd) != 1 - want:
            raise ArrayError(f"{what}: ENB_{cell} is at {row[COMPLEMENTS[cell]]:.3f} V, not the complement of EN[{cell}]")


def output_currents(row, what):
    """(IOUT, IOUTB) into the array, in A. Each holding source delivers its current out of its positive
    node, so ngspice gives it as negative, and a positive one means that the array drives the output."""
    sink, other = -row["i(vout)"], -row["i(voutb)"]
    if sink < 0 or other < 0:
        raise ArrayError(f"{what}: the array drives current out of an output (IOUT {1e6 * sink:.4g} uA, IOUTB {1e6 * other:.4g} uA)")
    return sink, other


def cumulative(rows, vdd):
    """[IOUT with cells 0 to K on] for K = 0 to 14, after checking each row's enables and sign."""
    if [round(row["last_cell"]) for row in rows] != list(range(CELLS)):
        raise ArrayError(f"the rows are for last cells {[row['last_cell'] for row in rows]}, not 0 to {CELLS - 1}")
    sums, total = [], None
    for cell, row in enumerate(rows):
        what = f"cells 0 to {cell}"
        check_enables(row, set(range(cell + 1)), vdd, what)
        sink, other = output_currents(row, what)
        total = total or sink + other
        if abs(sink + other - total) > CONSERVED * total:
            raise ArrayError(f"{what}: IOUT + IOUTB is {1e6 * (sink + other):.6g} uA, and {1e6 * total:.6g} uA in the first row")
        sums.append(sink)
    return sums


def sum_errors(sums):
    """Each cumulative sum less its weight, in units of the same run's full scale over 126."""
    if len(sums) != CELLS:
        raise ArrayError(f"{len(sums)} cumulative sums, and the array has {CELLS} cells")
    scale = sums[-1]
    if scale <= 0:
        raise ArrayError("the full scale is not positive")
    return [found / (scale / UNITS) - weight for found, weight in zip(sums, CUMULATIVE)]


def worst(errors):
    """(cell, error) of the largest error in size."""
    if not errors:
        raise ArrayError("no cumulative sum to judge")
    return max(enumerate(errors), key=lambda pair: abs(pair[1]))


def tail_voltages(row):
    """{net: drain-source voltage} of every unit source, each against VSS."""
    return {name[len("v(xdut."):-1].upper(): row[name] - row["v(vss)"] for name in TAILS}


def least(voltages):
    if not voltages:
        raise ArrayError("no tail voltage to judge")
    return min(voltages.items(), key=lambda pair: pair[1])


def measure(sums_path, tails_path, vdd):
    sums = cumulative(read_table(sums_path, "last_cell", ENABLES + COMPLEMENTS + CURRENTS, CELLS), vdd)
    errors = sum_errors(sums)
    (row,) = read_table(tails_path, "last_cell", ["v(vss)"] + TAILS, 1)
    if round(row["last_cell"]) != CELLS - 1:
        raise ArrayError(f"the tail voltages are of last cell {row['last_cell']:g}, not of the full scale")
    return {"sums": sums, "errors": errors, "worst": worst(errors), "least": least(tail_voltages(row))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.array.sums", description="judge the current-cell array's cumulative sums and tail voltages")
    parser.add_argument("sums", help="the bench's array_sum.txt")
    parser.add_argument("tails", help="the bench's array_tails.txt")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        found = measure(options.sums, options.tails, options.vdd)
    except ArrayError as error:
        print(f"arraysum: {error}", file=sys.stderr)
        return 1
    for cell, (current, error) in enumerate(zip(found["sums"], found["errors"])):
        print(f"cells 0 to {cell}: {1e6 * current:.4f} uA, {CUMULATIVE[cell] + error:.4f} units against {CUMULATIVE[cell]}")
    (cell, error), (net, volts) = found["worst"], found["least"]
    print(f"largest error at cells 0 to {cell}, least tail voltage at {net}")
    print(f"full_scale_ua = {1e6 * found['sums'][-1]:.4f}")
    print(f"worst_error_lsb = {abs(error):.6g}")
    print(f"tail_vds_min_v = {volts:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
