import dataclasses
import itertools
import math

# units of cells 0 to 14, from the reference paper's cosine weights (W = 6, a = b = 2)
WEIGHTS = (6, 13, 13, 13, 12, 12, 10, 10, 9, 8, 7, 5, 4, 3, 1)
CUMULATIVE = tuple(itertools.accumulate(WEIGHTS))
UNITS = 126

# device sizes in um; the unit source is chosen from the kit's mismatch parameters
SOURCE = {"w": 1.0, "l": 4.0}
SWITCH = {"w": 1.0, "l": 0.45}
INVERTER_N = {"w": 1.0, "l": 0.45}
INVERTER_P = {"w": 2.0, "l": 0.40}
PORTS = [f"EN[{cell}]" for cell in range(len(WEIGHTS))] + ["IOUT", "IOUTB", "IREF", "VDD", "VSS"]

# the grid of unit positions, odd by odd, with a ring of dummy tiles around it
COLUMNS = 15
ROWS = 9


class ArrayError(Exception):
    pass


def check(weights=WEIGHTS):
    weights = tuple(weights)
    if len(weights) != len(WEIGHTS):
        raise ArrayError(f"{len(weights)} weights, not one for each of the {len(WEIGHTS)} cells")
    if not all(isinstance(weight, int) and not isinstance(weight, bool) for weight in weights):
        raise ArrayError(f"the weights {weights} are not all whole numbers")
    if sum(weights) != UNITS or any(weight < 1 for weight in weights):
        raise ArrayError(f"the weights {weights} do not give {UNITS} units")


@dataclasses.dataclass(frozen=True)
class Placement:
    """Grid positions (dx, dy), counted in tiles from the centre of the unit grid."""
    columns: int
    rows: int
    cells: tuple          # cells[K] = positions of cell K's units, in the order J
    reference: tuple      # the reference device's position
    spare: tuple          # unit positions that hold dummies

    def owner(self):
        """{position: cell} of every unit."""
        return {position: cell for cell, positions in enumerate(self.cells) for position in positions}

    def offsets(self):
        """(sum of dx, sum of dy) of each cell's units, in tiles; zero is a common centroid at the centre."""
        return [(sum(x for x, _ in positions), sum(y for _, y in positions)) for positions in self.cells]

    def grid(self):
        """Rows from the top, each a list of cell numbers, 'R' for the reference and '.' for a dummy."""
        owner = self.owner()
        half_x, half_y = self.columns // 2, self.rows // 2
        found = []
        for dy in range(half_y, -half_y - 1, -1):
            row = []
            for dx in range(-half_x, half_x + 1):
                if (dx, dy) == self.reference:
                    row.append("R")
                else:
                    row.append(str(owner[(dx, dy)]) if (dx, dy) in owner else ".")
            found.append(row)
        return found


def _positions(columns, rows):
    half_x, half_y = columns // 2, rows // 2
    return [(dx, dy) for dy in range(-half_y, half_y + 1) for dx in range(-half_x, half_x + 1)]


def _representative(position):
    """The one of a point-symmetric pair that lies in the upper half-plane."""
    dx, dy = position
    return position if dy > 0 or (dy == 0 and dx > 0) else (-dx, -dy)


def _triplet(free, chosen, half_x, half_y):
    """Three positions from three free pairs that add up to zero, as far apart as possible and from the
    positions already chosen; the pairs' other halves add up to zero too."""
    best = None
    ordered = sorted(free)
    for first, second in itertools.combinations(ordered, 2):
        for a in (first, (-first[0], -first[1])):
            for b in (second, (-second[0], -second[1])):
                c = (-a[0] - b[0], -a[1] - b[1])
                if abs(c[0]) > half_x or abs(c[1]) > half_y or c == (0, 0):
                    continue
                pair = _representative(c)
                if pair not in free or pair in (first, second):
                    continue
                points = (a, b, c)
                mirrored = points + tuple((-x, -y) for x, y in points)
                inner = min(math.dist(p, q) for p, q in itertools.combinations(points, 2))
                outer = min((math.dist(p, q) for p in mirrored for q in chosen), default=inner)
                score = (min(inner, outer), inner, tuple(sorted(points)))
                if best is None or score > best[0]:
                    best = (score, points)
    if best is None:
        raise ArrayError("no three free positions add up to the centre")
    return best[1]


def place(weights=WEIGHTS, columns=COLUMNS, rows=ROWS):
    """Common-centroid placement on an odd by odd grid.

    The cell of the least odd weight takes the centre and point-symmetric pairs. Every other cell of an odd
    weight takes a triplet of positions that add up to the centre, and two such cells share the mirror
    images of one triplet; the rest of each cell is point-symmetric pairs, dealt in turn along a serpentine
    scan in proportion to each cell's need, so that every cell is spread over the grid. The reference
    device takes the free position next to the centre."""
    check(weights)
    weights = tuple(weights)
    if columns % 2 == 0 or rows % 2 == 0:
        raise ArrayError(f"the grid of {columns} x {rows} is not odd by odd")
    half_x, half_y = columns // 2, rows // 2
    if sum(weights) + 1 > columns * rows:
        raise ArrayError(f"{columns} x {rows} positions cannot hold {sum(weights)} units and the reference")

    odd = [cell for cell, weight in enumerate(weights) if weight % 2]
    centre = min(odd, key=lambda cell: (weights[cell], -cell)) if odd else None
    tripled = sorted((cell for cell in odd if cell != centre), key=lambda cell: (-weights[cell], cell))
    for cell in tripled:
        if weights[cell] < 3:
            raise ArrayError(f"cell {cell} has one unit, and only one cell can sit at the centre")

    free = {_representative(position) for position in _positions(columns, rows) if position != (0, 0)}
    found = {cell: [] for cell in range(len(weights))}
    if centre is not None:
        found[centre].append((0, 0))

    # triplets, two cells to each and its mirror image
    chosen = [(0, 0)]
    orphans = []
    for index in range(0, len(tripled), 2):
        couple = tripled[index:index + 2]
        points = _triplet(free, chosen, half_x, half_y)
        free -= {_representative(point) for point in points}
        mirrored = tuple((-x, -y) for x, y in points)
        chosen += list(points) + list(mirrored)
        found[couple[0]] += list(points)
        if len(couple) == 2:
            found[couple[1]] += list(mirrored)
        else:
            orphans += list(mirrored)

    # pairs, dealt along a serpentine scan of the upper half-plane by a smooth weighted round robin
    need = {cell: (weights[cell] - len(found[cell])) // 2 for cell in found}
    spare_pairs = len(free) - sum(need.values())
    if spare_pairs < 0:
        raise ArrayError(f"{columns} x {rows} positions leave {-spare_pairs} pairs short")
    scan = []
    for dy in range(half_y, -1, -1):
        line = [(dx, dy) for dx in range(-half_x, half_x + 1) if (dx, dy) in free]
        scan += line if (half_y - dy) % 2 == 0 else line[::-1]
    demand = dict(need)
    demand["spare"] = spare_pairs
    total = sum(demand.values())
    credit = {key: 0 for key in demand}
    spare = list(orphans)
    for position in scan:
        for key in credit:
            credit[key] += demand[key]
        pick = max(credit, key=lambda key: (credit[key], -1 if key == "spare" else -key))
        credit[pick] -= total
        mirror = (-position[0], -position[1])
        if pick == "spare":
            spare += [position, mirror]
        else:
            found[pick] += [position, mirror]
    for cell, weight in enumerate(weights):
        if len(found[cell]) != weight:
            raise ArrayError(f"cell {cell} was given {len(found[cell])} positions for {weight} units")

    spare.sort(key=lambda position: (math.dist(position, (0, 0)), position))
    reference = spare.pop(0)
    return Placement(columns, rows, tuple(tuple(found[cell]) for cell in range(len(weights))), reference,
                     tuple(sorted(spare)))


def check_placement(placement, weights=WEIGHTS):
    """Each cell has its number of units, no position is used twice, and every centroid is the centre."""
    check(weights)
    weights = tuple(weights)
    half_x, half_y = placement.columns // 2, placement.rows // 2
    seen = {}
    for cell, positions in enumerate(placement.cells):
        if len(positions) != weights[cell]:
            raise ArrayError(f"cell {cell} has {len(positions)} units, not {weights[cell]}")
        for position in positions:
            if abs(position[0]) > half_x or abs(position[1]) > half_y:
                raise ArrayError(f"cell {cell} has a unit at {position}, outside the grid")
            if position in seen:
                raise ArrayError(f"position {position} holds a unit of cell {seen[position]} and of cell {cell}")
            seen[position] = cell
    if placement.reference in seen:
        raise ArrayError(f"the reference shares {placement.reference} with cell {seen[placement.reference]}")
    for cell, offset in enumerate(placement.offsets()):
        if offset != (0, 0):
            raise ArrayError(f"cell {cell} has its centroid {offset} tiles from the centre")
    return placement
