import argparse
import sys

from figtox.array.sums import (ArrayError, COMPLEMENTS, CONSERVED, CURRENTS, ENABLES, check_enables, output_currents,
                               read_table)
from figtox.array.weights import UNITS, WEIGHTS

CELLS = len(WEIGHTS)


def cell_currents(rows, vdd):
    """([IOUT with cell K alone] for K = 0 to 14, IOUT with all cells on), after checking each row's
    enables and sign, and that the cells alone add up to the full scale."""
    if [round(row["cell"]) for row in rows] != list(range(CELLS + 1)):
        raise ArrayError(f"the rows are for cells {[row['cell'] for row in rows]}, not 0 to {CELLS - 1} alone and then all {CELLS} ({CELLS})")
    alone = []
    for cell, row in enumerate(rows[:CELLS]):
        check_enables(row, {cell}, vdd, f"cell {cell} alone")
        alone.append(output_currents(row, f"cell {cell} alone")[0])
    check_enables(rows[CELLS], set(range(CELLS)), vdd, "all cells")
    scale = output_currents(rows[CELLS], "all cells")[0]
    # a sample whose mismatch changed between operating points would not add up
    if abs(sum(alone) - scale) > CONSERVED * scale:
        raise ArrayError(f"the cells alone add up to {1e6 * sum(alone):.6g} uA, and all cells give {1e6 * scale:.6g} uA")
    return alone, scale


def ratios(alone, scale):
    """I_K / (O_K x FS / 126) of every cell."""
    if len(alone) != CELLS or scale <= 0:
        raise ArrayError(f"{len(alone)} cell currents and a full scale of {scale:g} A")
    return [current / (weight * scale / UNITS) for current, weight in zip(alone, WEIGHTS)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.array.montecarlo", description="print each cell's share of one sample's full scale")
    parser.add_argument("currents", help="the bench's array_mc.txt")
    parser.add_argument("--vdd", type=float, required=True)
    options = parser.parse_args(argv)
    try:
        rows = read_table(options.currents, "cell", ENABLES + COMPLEMENTS + CURRENTS, CELLS + 1)
        alone, scale = cell_currents(rows, options.vdd)
        found = ratios(alone, scale)
    except ArrayError as error:
        print(f"arraymc: {error}", file=sys.stderr)
        return 1
    print(f"full scale {1e6 * scale:.4f} uA")
    for cell, ratio in enumerate(found):
        print(f"ratio_{cell} = {ratio:.7f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
