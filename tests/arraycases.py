from figtox.array.sums import COMPLEMENTS, CURRENTS, ENABLES, TAILS
from figtox.array.weights import WEIGHTS

VDD = 3.3
UNIT = 10e-6


def cell_currents(unit=UNIT, changes=None):
    """Each cell's current, all units at unit amps but for the cells that changes scales."""
    changes = changes or {}
    return [count * unit * changes.get(cell, 1.0) for cell, count in enumerate(WEIGHTS)]


def row(label, enabled, currents, vdd=VDD):
    total = sum(currents)
    sink = sum(current for cell, current in enumerate(currents) if cell in enabled)
    values = [label] + [vdd if cell in enabled else 0.0 for cell in range(len(WEIGHTS))]
    values += [0.0 if cell in enabled else vdd for cell in range(len(WEIGHTS))]
    return values + [-sink, -(total - sink)]


def write(path, label, rows, columns=ENABLES + COMPLEMENTS + CURRENTS):
    lines = [" ".join([label, *columns])] + [" ".join(f"{value:.10e}" for value in values) for values in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def sum_file(tmp_path, currents, vdd=VDD):
    rows = [row(cell, set(range(cell + 1)), currents, vdd) for cell in range(len(WEIGHTS))]
    return write(tmp_path / "array_sum.txt", "last_cell", rows)


def tails_file(tmp_path, volts=1.6, changes=None, ground=0.0):
    values = [len(WEIGHTS) - 1, ground] + [ground + (changes or {}).get(name, volts) for name in TAILS]
    return write(tmp_path / "array_tails.txt", "last_cell", [values], ["v(vss)"] + TAILS)


def mc_file(tmp_path, currents, vdd=VDD):
    rows = [row(cell, {cell}, currents, vdd) for cell in range(len(WEIGHTS))]
    rows.append(row(len(WEIGHTS), set(range(len(WEIGHTS))), currents, vdd))
    return write(tmp_path / "array_mc.txt", "cell", rows)
