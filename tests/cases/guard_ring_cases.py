import gdstk

from figtox.library import rules


def nm(value):
    return round(value * 1000)


def snap(value, grid):
    return value // grid * grid


class Drawing:
    def __init__(self, table):
        self.table = table
        self.grid = nm(table.grid)
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("top")

    def box(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            assert value % self.grid == 0, f"{value} nm is off the grid"
        number, datatype = self.table.layer(layer)
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    def frame(self, layer, x0, y0, x1, y1, width, cut=None):
        """Four sides of a rectangular ring; cut opens the right side by that many nm."""
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        if cut:
            middle = snap((y0 + y1) // 2, self.grid)
            self.box(layer, x1 - width, y0, x1, middle)
            self.box(layer, x1 - width, middle + cut, x1, y1)
        else:
            self.box(layer, x1 - width, y0, x1, y1)

    def contacts(self, x0, y0, x1, y1, width, pitch, corners=True):
        """A contact row along the centre line of a ring at the given pitch.

        Without corners the row keeps half a pitch off each corner, so the pitch around a corner,
        measured along the centre line, is the pitch itself.
        """
        size = nm(self.table["Cnt.a"])
        offset = snap((width - size) // 2, self.grid)
        left, bottom = x0 + offset, y0 + offset
        right, top = x1 - width + offset, y1 - width + offset
        places = set()
        for x in self.steps(left, right, pitch, corners):
            places.update({(x, bottom), (x, top)})
        for y in self.steps(bottom, top, pitch, corners):
            places.update({(left, y), (right, y)})
        for x, y in sorted(places):
            self.box("Cont", x, y, x + size, y + size)

    def steps(self, start, end, pitch, corners):
        if corners:
            return list(range(start, end, pitch)) + [end]
        half = snap(pitch // 2, self.grid)
        inner = list(range(start + half, end - half, pitch))
        return inner + [end - half]

    def ring(self, x0, y0, x1, y1, width, pitch, plus, cut=None, corners=True):
        self.frame("Activ", x0, y0, x1, y1, width, cut)
        self.frame("Metal1", x0, y0, x1, y1, width, cut)
        self.contacts(x0, y0, x1, y1, width, pitch, corners)
        if plus:
            margin = nm(self.table["pSD.c1"])
            self.frame("pSD", x0 - margin, y0 - margin, x1 + margin, y1 + margin, width + 2 * margin, cut)

    def block(self):
        """A row of cells: thick oxide, an NWell half, n and p diffusions, a tap. Returns its extent."""
        self.box("ThickGateOx", 0, 0, 8000, 6000)
        self.box("NWell", 500, 3200, 7500, 6500)
        for x in (1000, 4000):
            self.box("Activ", x, 600, x + 2000, 1600)
            self.box("Activ", x, 4000, x + 2000, 5000)
            self.box("pSD", x - 180, 3820, x + 2180, 5180)
            for y in (950, 4350):
                self.box("Cont", x + 200, y, x + 360, y + 160)
        self.box("Activ", 7000, 2000, 8500, 2500)
        self.box("pSD", 6970, 1970, 8530, 2530)
        self.box("Metal1", 0, -200, 8000, 200)
        self.box("Metal1", 0, 5800, 8000, 6200)
        return 0, 0, 8500, 6500


def draw(
    path,
    table=None,
    gap=None,
    gap_left=None,
    gap_right=None,
    width=None,
    n_width=None,
    pitch=None,
    corner_contacts=True,
    opening=None,
    opening_width=None,
    well_width=None,
    well_space=None,
    isolation=None,
    rings=True,
):
    """Write a block with its p+ ring, NWell ring and n+ ring to path; lengths in um.

    opening is "p", "n" or "well" and cuts that ring by opening_width (one grid step by default).
    isolation places a lone p+ ring that far to the right of the NWell ring.
    """
    table = table or rules.load()
    drawing = Drawing(table)
    grid = drawing.grid

    gap = nm(table["GR.gap"] if gap is None else gap)
    left_gap = gap if gap_left is None else nm(gap_left)
    right_gap = gap if gap_right is None else nm(gap_right)
    width = nm(table["GR.width"] if width is None else width)
    n_width = nm(table["GR.width"] if n_width is None else n_width)
    pitch = nm(table["GR.pitch"]) - nm(table["Cnt.a"]) if pitch is None else nm(pitch)
    well_width = nm(table["GR.well"] if well_width is None else well_width)
    well_space = nm(table["GR.well"] if well_space is None else well_space)
    cut = nm(table.grid if opening_width is None else opening_width)
    assert opening in (None, "p", "n", "well"), opening

    x0, y0, x1, y1 = drawing.block()
    if not rings:
        drawing.library.write_gds(str(path))
        return path

    # p+ ring
    px0, py0 = x0 - left_gap - width, y0 - gap - width
    px1, py1 = x1 + right_gap + width, y1 + gap + width
    drawing.ring(px0, py0, px1, py1, width, pitch, plus=True, cut=cut if opening == "p" else None,
                 corners=corner_contacts)

    # NWell ring and its n+ ring
    wx0, wy0 = px0 - well_space - well_width, py0 - well_space - well_width
    wx1, wy1 = px1 + well_space + well_width, py1 + well_space + well_width
    drawing.frame("NWell", wx0, wy0, wx1, wy1, well_width, cut if opening == "well" else None)
    inset = snap((well_width - n_width) // 2, grid)
    nx0, ny0, nx1, ny1 = wx0 + inset, wy0 + inset, wx1 - inset, wy1 - inset
    drawing.ring(nx0, ny0, nx1, ny1, n_width, pitch, plus=False, cut=cut if opening == "n" else None,
                 corners=corner_contacts)

    # lone p+ ring of the array
    if isolation is not None:
        lx0 = wx1 + nm(isolation)
        side = 4 * pitch
        drawing.ring(lx0, wy0, lx0 + side, wy0 + side, width, pitch, plus=True)

    drawing.library.write_gds(str(path))
    return path
