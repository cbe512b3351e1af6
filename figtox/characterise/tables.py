import bisect

from figtox.characterise.liberty import LibertyError


def numbers(text):
    return [float(value) for value in text.replace(",", " ").split()]


def lookup(group, kind, templates):
    """(slews, loads, rows) of a table, with the index of its template where the table states none."""
    table = group.first(kind)
    if table is None:
        raise LibertyError(f"no {kind} table")
    template = templates.get(table.names[0]) if table.names else None
    index = {key: table.attributes.get(key) or (template.attributes.get(key) if template else None) for key in ("index_1", "index_2")}
    if None in index.values() or "values" not in table.attributes:
        raise LibertyError(f"the {kind} table has no index or no values")
    slews, loads = (numbers(" ".join(index[key])) for key in ("index_1", "index_2"))
    rows = [numbers(row) for row in table.attributes["values"]]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"the {kind} table does not fit its index")
    return slews, loads, rows


def between(axis, value):
    """(k, share) with axis[k] <= value <= axis[k + 1]; past either end the nearest pair extrapolates."""
    k = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return k, (value - axis[k]) / (axis[k + 1] - axis[k])


def interpolate(table, slew, load):
    slews, loads, rows = table
    i, s = between(slews, slew)
    j, t = between(loads, load)
    low = rows[i][j] * (1 - t) + rows[i][j + 1] * t
    high = rows[i + 1][j] * (1 - t) + rows[i + 1][j + 1] * t
    return low * (1 - s) + high * s
