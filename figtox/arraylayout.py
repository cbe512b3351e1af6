"""Layout of the current-cell array figtox_dac_array, drawn from the rule table.

The array is a grid of tiles, each a unit source with its own switch pair under one ThickGateOx, with a
ring of dummy tiles around the unit positions. Every tile row edge carries a substrate tie stripe under a
VSS rail. Below the tiles lie the bus field (one Metal2 line for each EN[K] and ENB_K) and one row of
figtox_inv_1 that makes ENB_K. A closed p+ ring tied to VSS encloses everything, GR.gap outside the
outermost Activ, NWell and ThickGateOx. Every port's pin reaches array.pin below the ring.

Layers: Metal1 in the tiles and rails, Metal2 for the lines along each tile row (IREF, IOUTB, IOUT), the
gate stubs and the bus field, Metal3 for the EN and ENB tracks that run down each tile column to the bus
field and for the collectors of IREF, IOUTB and IOUT at the array's sides.
"""
import argparse
import dataclasses
import sys
from pathlib import Path

import gdstk

from figtox import array as arr
from figtox import devices, guardring
from figtox import rules as rule_table
from figtox import template
from figtox.cells import figtox_inv_1
from figtox.layout import EPOCH
from figtox.library import CELLS

NAME = "figtox_dac_array"
INVERTER = "figtox_inv_1"
PIN_LAYERS = ("Metal1.pin", "Metal1.text", "prBoundary")


class LayoutError(Exception):
    pass


def snap(rules, value):
    return round(round(value / rules.grid) * rules.grid, 4)


def up(rules, value):
    return round(rules.snap_up(round(value, 6)), 4)


@dataclasses.dataclass(frozen=True)
class Tile:
    """One tile, in um from its lower left corner, where its VSS rail and tie stripe are centred."""
    width: float
    height: float
    slots: int
    source: tuple            # Activ of the unit source (x0, y0, x1, y1)
    source_gate: tuple       # its GatPoly (x0, y0, x1, y1)
    row_x: tuple             # x of the contacts of its VSS and TAIL rows
    vss_y: float
    tail_y: float
    iref_contact: tuple      # (x, y) of the contact on the source's gate
    chain: tuple             # Activ of the switch pair (x0, y0, x1, y1)
    columns: dict            # x of the chain's contact columns: IOUTB, TAIL, IOUT
    gates: dict              # x of the switches' gates: ENB, EN
    chain_y: tuple           # y of the chain's contacts
    column_span: tuple       # (y0, y1) of the columns' Metal1
    gate_y: float            # y of the switches' gate contacts
    lines: dict              # y of the Metal2 lines and stubs: IREF, IOUTB, IOUT, EN, ENB


def tile(rules, slots):
    r = rules
    track = r["array.track"]
    (wu, lu), (ws, length) = (arr.SOURCE["w"], arr.SOURCE["l"]), (arr.SWITCH["w"], arr.SWITCH["l"])
    for name, size in (("unit source", arr.SOURCE), ("switch", arr.SWITCH)):
        if size["l"] < r["Gat.a3"] - 1e-9 or size["w"] < r["Act.a"] - 1e-9:
            raise LayoutError(f"the {name} size {size['w']}/{size['l']} um is below Gat.a3 or Act.a")
    # the inverters are the library's figtox_inv_1, drawn from the row template's sizes
    drawn = ({"w": r["mos.wn"], "l": r["mos.ln"]}, {"w": r["mos.wp"], "l": r["mos.lp"]})
    if drawn != (arr.INVERTER_N, arr.INVERTER_P):
        raise LayoutError(f"figtox_inv_1 is drawn at {drawn}, not the inverter sizes {arr.INVERTER_N}, {arr.INVERTER_P}")
    half_contact, cap = r["Cnt.a"] / 2, r["Cnt.a"] / 2 + r["M1.c1"]
    via_cap = r["V1.a"] / 2 + r["V1.c1"]
    implant = r["tie.height"] / 2 + r["pSD.c1"]

    # unit source: VSS row, gate of length lu, TAIL row, from the tie stripe's pSD upwards
    ys0 = up(r, implant + r["pSD.d"])
    vss_y = round(ys0 + r["Cnt.c"] + half_contact, 4)
    g0 = up(r, max(vss_y + half_contact + r["Cnt.f"], implant + r["pSD.j1"]))
    g1 = round(g0 + lu, 4)
    tail_y = round(g1 + r["Cnt.f"] + half_contact, 4)
    ys1 = round(tail_y + half_contact + r["Cnt.c"], 4)

    # switch pair above it: IOUTB | ENB | TAIL | EN | IOUT on one diffusion, gates Gat.d clear of the source
    yc0 = up(r, max(ys1 + r["Act.b"], ys1 + r["Gat.d"] + r["Gat.c"]))
    yc1 = round(yc0 + ws, 4)
    canvas = template.Canvas("tile", 0, r)
    chain_y = tuple(devices.centres(canvas, yc0, yc1))
    span = (round(chain_y[0] - cap, 4), round(chain_y[-1] + cap, 4))
    if span[0] - (tail_y + cap) < r["M1.e"] - 1e-9:
        raise LayoutError("the switch pair's Metal1 comes within M1.e of the TAIL row")
    gate_y = up(r, max(yc1 + r["Cnt.e"] + half_contact, span[1] + r["M1.b"] + cap))

    # Metal2: IOUTB and IOUT over the chain's outer columns, the gate stubs above the gate contacts,
    # IREF beside the contact on the source's gate; a Via1 sits beside a contact, not on it
    beside = up(r, (r["Cnt.a"] + r["V1.a"]) / 2)
    wire = max(r["Mn.a"], r["V1.a"] + 2 * r["Mn.c"], r["Vn.a"] + 2 * r["Vn.c"])
    ioutb_y, iout_y = round(span[0] + via_cap, 4), round(span[1] - via_cap, 4)
    if iout_y - ioutb_y < wire + r["Mn.b"] - 1e-9:
        raise LayoutError("the IOUT and IOUTB lines do not fit over the switch pair")
    en_y = round(gate_y + beside, 4)
    enb_y = round(en_y + track, 4)
    iref_contact_y = snap(r, (g0 + g1) / 2)
    iref_y = round(iref_contact_y + beside, 4)
    if iref_contact_y - cap - (vss_y + cap) < r["M1.b"] - 1e-9 or (tail_y - cap) - (iref_y + via_cap) < r["M1.b"] - 1e-9:
        raise LayoutError("the IREF contact's Metal1 comes within M1.b of the source's rows")
    if en_y - wire / 2 - (iout_y + wire / 2) < r["Mn.b"] - 1e-9:
        raise LayoutError("the EN stub comes within Mn.b of the IOUT line")

    # the next row's rail M1.e above the ENB riser, and its pSD clear of the switches
    height = up(r, enb_y + via_cap + r["M1.e"] + r["rail.width"] / 2)
    if height - implant - yc1 < max(r["pSD.d"], r["pSD.j1"]) - 1e-9:
        raise LayoutError("the next tie stripe's pSD comes too close to the switch pair")

    # across: the source centred in the tile, the chain's TAIL column over the source's middle
    width = round(slots * track, 4)
    xs0 = snap(r, (width - wu) / 2)
    x_tail = snap(r, xs0 + wu / 2)
    step = devices.contact_offset(canvas, length)
    columns = {"IOUTB": round(x_tail - 2 * step, 4), "TAIL": x_tail, "IOUT": round(x_tail + 2 * step, 4)}
    gates = {"ENB": round(x_tail - step, 4), "EN": round(x_tail + step, 4)}
    edge = half_contact + r["Cnt.c"]
    chain = (round(columns["IOUTB"] - edge, 4), yc0, round(columns["IOUT"] + edge, 4), yc1)
    iref_x = round(xs0 - r["Cnt.e"] - half_contact, 4)
    source_gate = (round(iref_x - half_contact - r["Cnt.d"], 4), g0, round(xs0 + wu + r["Gat.c"], 4), g1)
    row_x = tuple(devices.centres(canvas, xs0, round(xs0 + wu, 4)))
    if source_gate[0] - r["M1.e"] < 0 or source_gate[2] + r["M1.e"] > width:
        raise LayoutError(f"the tile of {slots} tracks is too narrow for the unit source")
    return Tile(width, height, slots, (xs0, ys0, round(xs0 + wu, 4), ys1), source_gate, row_x, vss_y, tail_y,
                (iref_x, iref_contact_y), chain, columns, gates, chain_y, span, gate_y,
                {"IREF": iref_y, "IOUTB": ioutb_y, "IOUT": iout_y, "EN": en_y, "ENB": enb_y})


def net_name(cell, inverted):
    return f"ENB_{cell}" if inverted else f"EN[{cell}]"


@dataclasses.dataclass(frozen=True)
class Floorplan:
    placement: arr.Placement
    tile: Tile
    columns: int             # tiles across, dummies included
    rows: int                # tiles up, dummies included
    kinds: dict              # (column, row) -> ("unit", cell, index) | ("reference",) | ("dummy",)
    slots: dict              # column -> {net: slot}
    anchors: dict            # cell -> (column, slot of EN)
    dummies: int
    bus: dict                # net -> y of its bus line
    inverter_top: float      # y of the inverter row's VSS edge; the row is flipped, VDD below
    inverter_x: float        # x of the inverter row's left edge
    inverter_sites: int
    enclosed: guardring.Box
    p_inner: guardring.Box
    p_outer: guardring.Box
    pin_bottom: float
    ties: tuple              # (net, device, w, l) of every tie stripe and the ring

    def tile_origin(self, column, row):
        return round(column * self.tile.width, 4), round(row * self.tile.height, 4)

    def track_x(self, column, slot):
        return round(column * self.tile.width + (slot + 0.5) * self.tile.width / self.tile.slots, 4)

    def centre(self):
        return self.columns * self.tile.width / 2, self.rows * self.tile.height / 2

    def offsets(self):
        """Each cell's centroid offset from the array's centre, in um, from the tiles' drawn positions."""
        cx, cy = self.centre()
        found = []
        for cell, positions in enumerate(self.placement.cells):
            sx = sy = 0.0
            for dx, dy in positions:
                x, y = self.tile_origin(*self.grid(dx, dy))
                sx += x + self.tile.width / 2 - cx
                sy += y + self.tile.height / 2 - cy
            found.append((round(sx / len(positions), 6) + 0.0, round(sy / len(positions), 6) + 0.0))
        return found

    def grid(self, dx, dy):
        return dx + self.placement.columns // 2 + 1, dy + self.placement.rows // 2 + 1


def _anchor(cells_in, columns):
    """A column for each cell's inverter, where the cell has a unit, one cell to a column when possible."""
    cells = sorted({cell for found in cells_in.values() for cell in found})
    for capacity in range(1, len(cells) + 1):
        match = {}

        def assign(cell, seen):
            for column in columns:
                if cell not in cells_in[column] or column in seen:
                    continue
                seen.add(column)
                holders = [other for other, at in match.items() if at == column]
                if len(holders) < capacity:
                    match[cell] = column
                    return True
                for other in holders:
                    del match[other]
                    if assign(other, seen):
                        match[cell] = column
                        return True
                    match[other] = column
            return False

        order = sorted(cells, key=lambda cell: (sum(cell in found for found in cells_in.values()), cell))
        if all(assign(cell, set()) for cell in order):
            return match, capacity
    raise LayoutError("no column can take an inverter")


def floorplan(rules=None, weights=arr.WEIGHTS):
    r = rules or rule_table.load()
    placement = arr.check_placement(arr.place(weights), weights)
    columns, rows = placement.columns + 2, placement.rows + 2
    owner = placement.owner()

    kinds = {}
    for column in range(columns):
        for row in range(rows):
            dx, dy = column - placement.columns // 2 - 1, row - placement.rows // 2 - 1
            if (dx, dy) in owner:
                cell = owner[(dx, dy)]
                kinds[(column, row)] = ("unit", cell, placement.cells[cell].index((dx, dy)))
            elif (dx, dy) == placement.reference:
                kinds[(column, row)] = ("reference",)
            else:
                kinds[(column, row)] = ("dummy",)
    dummies = sum(kind[0] == "dummy" for kind in kinds.values())

    # the cells in each column, two tracks each; one column anchors each inverter
    cells_in = {column: sorted({kinds[(column, row)][1] for row in range(rows) if kinds[(column, row)][0] == "unit"})
                for column in range(columns)}
    slots_needed = 2 * max(len(found) for found in cells_in.values())
    match, capacity = _anchor(cells_in, range(columns))
    # the i-th inverter of a column stands under as many slots as it has sites, from slot i * span, with its
    # input and output under slots i * span + 1 and + 2; that many tracks must hold it
    span = CELLS[INVERTER].sites
    slots_needed = max(slots_needed, span * capacity + 1)
    if span < 3 or span * r["array.track"] < span * r["site.width"] - 1e-9:
        raise LayoutError(f"{span} tracks do not hold {INVERTER}")
    shape = tile(r, slots_needed)
    slots, anchors = {}, {}
    for column in range(columns):
        found = {}
        anchored = sorted(cell for cell, at in match.items() if at == column)
        for index, cell in enumerate(anchored):
            found[net_name(cell, False)], found[net_name(cell, True)] = span * index + 1, span * index + 2
            anchors[cell] = (column, span * index + 1)
        free = [slot for slot in range(slots_needed) if slot not in found.values()]
        for cell in cells_in[column]:
            for inverted in (False, True):
                if net_name(cell, inverted) not in found:
                    found[net_name(cell, inverted)] = free.pop(0)
        slots[column] = found

    # bus field below the tiles, then the inverter row, flipped so that its VDD edge faces the ring
    track, row = r["array.track"], template.row(r)
    cells = len(weights)
    bus = {}
    for cell in range(cells):
        for inverted in (False, True):
            bus[net_name(cell, inverted)] = round(-(2 * cell + inverted + 1) * track, 4)
    inverter_top = round(-(2 * cells + 1) * track, 4)
    inverter_x = shape.width
    row_width = round(placement.columns * shape.width, 4)
    sites = round(row_width / row.site)
    if abs(sites * row.site - row_width) > 1e-6:
        raise LayoutError(f"the inverter row of {row_width} um is not a whole number of sites")

    # what the p+ ring encloses: the tiles' ThickGateOx and the inverter row's NWell and oxide band
    half_tie = row.tie / 2
    x0 = min(-r["TGO.a"], inverter_x - row.well_overhang, inverter_x - row.band_overhang)
    x1 = max(columns * shape.width + r["TGO.a"], inverter_x + row_width + row.well_overhang)
    y0 = inverter_top - (row.height + half_tie + row.well_overhang)
    y1 = rows * shape.height + half_tie + r["TGO.a"]
    enclosed = guardring.Box(round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))
    p_inner = enclosed.grown(r["GR.gap"])
    p_outer = p_inner.grown(r["GR.width"])
    pin_bottom = round(p_outer.y0 - r["array.pin"], 4)

    stripe = round(columns * shape.width, 4)
    ties = [("VSS", "ptap1", stripe, row.tie)] * (rows + 1)
    ties += [("VSS", "ptap1", row_width, row.tie), ("VDD", "ntap1", row_width, row.tie),
             ("VSS", "ptap1", guardring.Rings.perimeter(p_inner, p_outer), r["GR.width"])]
    return Floorplan(placement, shape, columns, rows, kinds, slots, anchors, dummies, bus, inverter_top,
                     inverter_x, sites, enclosed, p_inner, p_outer, pin_bottom, tuple(ties))


class Drawing:
    """The top cell, with the checks of template.Canvas and the layers above Metal1."""

    def __init__(self, rules):
        self.rules = rules
        self.canvas = template.Canvas(NAME, 0, rules)
        self.cell = self.canvas.cell

    def rect(self, layer, x0, y0, x1, y1):
        r = self.rules
        self.canvas.rect(layer, snap(r, x0), snap(r, y0), snap(r, x1), snap(r, y1))

    def contact(self, x, y):
        self.canvas.contact(x, y)

    def via1(self, x, y):
        self.canvas.via(x, y)

    def via2(self, x, y):
        half = self.rules["Vn.a"] / 2
        self.rect("Via2", x - half, y - half, x + half, y + half)

    def wire(self, x0, x1, y):
        """A horizontal Metal2 piece from x0 to x1 at y, stretched about its middle to meet Mn.d."""
        r = self.rules
        half = max(r["Mn.a"], r["V1.a"] + 2 * r["Mn.c"], r["Vn.a"] + 2 * r["Vn.c"]) / 2
        least = r.snap_up(r["Mn.d"] / (2 * half))
        if x1 - x0 < least:
            middle = (x0 + x1) / 2
            x0, x1 = middle - least / 2, middle + least / 2
        self.rect("Metal2", x0, y - half, x1, y + half)

    def label(self, layer, text, x, y):
        number, datatype = self.rules.layer(layer)
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))

    def pin(self, metal, net, x0, y0, x1, y1):
        self.rect(metal, x0, y0, x1, y1)
        self.rect(f"{metal}.pin", x0, y0, x1, y1)
        self.label(f"{metal}.text", net, round((x0 + x1) / 2, 4), round((y0 + y1) / 2, 4))

    def copy(self, cell, dx, top):
        """The drawn shapes of a row-template cell, flipped about its VSS edge onto y = top and moved by dx;
        its pins, labels and boundary are left out. Returns the transform of a point."""
        skip = {self.rules.layer(name) for name in PIN_LAYERS}
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) in skip:
                continue
            points = [(snap(self.rules, x + dx), snap(self.rules, top - y)) for x, y in polygon.points]
            self.cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))
        return lambda x, y: (snap(self.rules, x + dx), snap(self.rules, top - y))


def draw_devices(drawing, geometry, x_origin, y_origin):
    r = drawing.rules
    drawing.rect("Activ", x_origin + geometry.source[0], y_origin + geometry.source[1], x_origin + geometry.source[2], y_origin + geometry.source[3])
    drawing.rect("GatPoly", x_origin + geometry.source_gate[0], y_origin + geometry.source_gate[1], x_origin + geometry.source_gate[2], y_origin + geometry.source_gate[3])
    for x in geometry.row_x:
        drawing.contact(x_origin + x, y_origin + geometry.vss_y)
        drawing.contact(x_origin + x, y_origin + geometry.tail_y)
    drawing.contact(x_origin + geometry.iref_contact[0], y_origin + geometry.iref_contact[1])
    drawing.rect("Activ", x_origin + geometry.chain[0], y_origin + geometry.chain[1], x_origin + geometry.chain[2], y_origin + geometry.chain[3])
    length = arr.SWITCH["l"]
    pad = max(length, r["Cnt.a"] + 2 * r["Cnt.d"]) / 2
    top = geometry.gate_y + r["Cnt.a"] / 2 + r["Cnt.d"]
    for x in geometry.gates.values():
        drawing.rect("GatPoly", x_origin + x - length / 2, y_origin + geometry.chain[1] - r["Gat.c"], x_origin + x + length / 2, y_origin + top)
        if pad > length / 2:
            drawing.rect("GatPoly", x_origin + x - pad, y_origin + geometry.gate_y - pad, x_origin + x + pad, y_origin + top)
        drawing.contact(x_origin + x, y_origin + geometry.gate_y)
    for x in geometry.columns.values():
        for y in geometry.chain_y:
            drawing.contact(x_origin + x, y_origin + y)


def row_span(r, geometry):
    cap = r["Cnt.a"] / 2 + r["M1.c1"]
    return round(geometry.row_x[0] - cap, 4), round(geometry.row_x[-1] + cap, 4)


def draw_unit(drawing, geometry, plan, column, x_origin, y_origin, cell, index):
    r = drawing.rules
    cap = r["Cnt.a"] / 2 + r["M1.c1"]
    via_cap = r["V1.a"] / 2 + r["V1.c1"]
    pad = (r["V1.a"] + 2 * r["V1.c"]) / 2
    x0, x1 = row_span(r, geometry)
    # VSS row down to the rail, TAIL row, and the strap up the chain's TAIL column
    drawing.rect("Metal1", x_origin + x0, y_origin, x_origin + x1, y_origin + geometry.vss_y + cap)
    drawing.rect("Metal1", x_origin + x0, y_origin + geometry.tail_y - cap, x_origin + x1, y_origin + geometry.tail_y + cap)
    half = r["M1.a"] / 2
    xt = geometry.columns["TAIL"]
    drawing.rect("Metal1", x_origin + xt - half, y_origin + geometry.tail_y, x_origin + xt + half, y_origin + geometry.column_span[1])
    drawing.label("Metal1.text", f"TAIL_{cell}_{index}", x_origin + xt, snap(r, y_origin + (geometry.tail_y + geometry.column_span[0]) / 2))
    # IOUTB and IOUT columns, each with a Via1 to its line
    for name in ("IOUTB", "IOUT"):
        x = geometry.columns[name]
        drawing.rect("Metal1", x_origin + x - pad, y_origin + geometry.column_span[0], x_origin + x + pad, y_origin + geometry.column_span[1])
        drawing.via1(x_origin + x, y_origin + geometry.lines[name])
    # gate risers to the stubs, and the stubs to the cell's tracks
    reach = max(r["V1.a"] / 2 + r["Mn.c1"], r["Vn.a"] / 2 + r["Vn.c1"])
    wire = max(r["Mn.a"], r["V1.a"] + 2 * r["Mn.c"], r["Vn.a"] + 2 * r["Vn.c"]) / 2
    for name, inverted in (("EN", False), ("ENB", True)):
        x, y = geometry.gates[name], geometry.lines[name]
        drawing.rect("Metal1", x_origin + x - pad, y_origin + geometry.gate_y - cap, x_origin + x + pad, y_origin + y + via_cap)
        drawing.via1(x_origin + x, y_origin + y)
        track = plan.track_x(column, plan.slots[column][net_name(cell, inverted)])
        drawing.wire(min(x_origin + x, track) - reach, max(x_origin + x, track) + reach, y_origin + y)
        drawing.via2(track, y_origin + y)
    # IREF contact to its line
    x, y = geometry.iref_contact
    drawing.rect("Metal1", x_origin + x - pad, y_origin + y - cap, x_origin + x + pad, y_origin + geometry.lines["IREF"] + via_cap)
    drawing.via1(x_origin + x, y_origin + geometry.lines["IREF"])


def draw_reference(drawing, geometry, x_origin, y_origin):
    """The source's drain and gate on IREF, its switch pair tied to VSS."""
    r = drawing.rules
    cap = r["Cnt.a"] / 2 + r["M1.c1"]
    via_cap = r["V1.a"] / 2 + r["V1.c1"]
    pad = (r["V1.a"] + 2 * r["V1.c"]) / 2
    x0, x1 = row_span(r, geometry)
    drawing.rect("Metal1", x_origin + x0, y_origin, x_origin + x1, y_origin + geometry.vss_y + cap)
    x, y = geometry.iref_contact
    drawing.rect("Metal1", x_origin + x - pad, y_origin + geometry.tail_y - cap, x_origin + x1, y_origin + geometry.tail_y + cap)
    drawing.rect("Metal1", x_origin + x - pad, y_origin + y - cap, x_origin + x + pad, y_origin + geometry.tail_y + cap)
    drawing.via1(x_origin + x, y_origin + geometry.lines["IREF"])
    if geometry.lines["IREF"] + via_cap > geometry.tail_y - cap:
        raise LayoutError("the reference's IREF via leaves its riser")
    drawing.rect("Metal1", x_origin + geometry.columns["IOUTB"] - cap, y_origin + geometry.column_span[0], x_origin + geometry.columns["IOUT"] + cap, y_origin + geometry.height)


def draw_dummy(drawing, geometry, x_origin, y_origin):
    """Every terminal on VSS: one Metal1 plate over the tile's devices, from rail to rail."""
    r = drawing.rules
    cap = r["Cnt.a"] / 2 + r["M1.c1"]
    x0, x1 = row_span(r, geometry)
    left = min(geometry.iref_contact[0], geometry.columns["IOUTB"], x0 + cap) - cap
    drawing.rect("Metal1", x_origin + left, y_origin, x_origin + max(x1, geometry.columns["IOUT"] + cap), y_origin + geometry.height)


def draw(rules=None, weights=arr.WEIGHTS):
    r = rules or rule_table.load()
    plan = floorplan(r, weights)
    geometry = plan.tile
    drawing = Drawing(r)
    track = r["array.track"]
    row = template.row(r)
    half_tie, half_rail = row.tie / 2, row.rail / 2
    wire = max(r["Mn.a"], r["V1.a"] + 2 * r["Mn.c"], r["Vn.a"] + 2 * r["Vn.c"]) / 2
    reach2 = r["Vn.a"] / 2 + r["Vn.c1"]
    reach3 = r["Vn.a"] / 2 + r["Mn.c1"]
    width, height = plan.columns * geometry.width, plan.rows * geometry.height

    # tiles
    for (column, row_index), kind in sorted(plan.kinds.items()):
        x_origin, y_origin = plan.tile_origin(column, row_index)
        draw_devices(drawing, geometry, x_origin, y_origin)
        if kind[0] == "unit":
            draw_unit(drawing, geometry, plan, column, x_origin, y_origin, kind[1], kind[2])
        elif kind[0] == "reference":
            draw_reference(drawing, geometry, x_origin, y_origin)
        else:
            draw_dummy(drawing, geometry, x_origin, y_origin)

    # tie stripes and VSS rails at every tile row edge, all under one ThickGateOx
    implant = half_tie + r["pSD.c1"]
    contacts = round(width / r["tie.pitch"])
    for edge in range(plan.rows + 1):
        y = edge * geometry.height
        drawing.rect("Activ", 0, y - half_tie, width, y + half_tie)
        drawing.rect("pSD", -r["pSD.c1"], y - implant, width + r["pSD.c1"], y + implant)
        for k in range(contacts):
            drawing.contact(snap(r, (k + 0.5) * r["tie.pitch"]), y)
        drawing.rect("Metal1", plan.p_outer.x0, y - half_rail, plan.p_outer.x1, y + half_rail)
    drawing.rect("ThickGateOx", -r["TGO.a"], -half_tie - r["TGO.a"], width + r["TGO.a"], height + half_tie + r["TGO.a"])

    # EN and ENB tracks down each column to the bus field; an anchored cell's pair goes on to its inverter
    inverters = {}
    for cell, (column, slot) in sorted(plan.anchors.items()):
        inverters[cell] = round(plan.track_x(column, slot) + geometry.width / geometry.slots / 2, 4)
    ends = {}
    for column, found in plan.slots.items():
        for net, slot in found.items():
            x = plan.track_x(column, slot)
            ys = [plan.tile_origin(column, row_index)[1] + geometry.lines["ENB" if net.startswith("ENB") else "EN"]
                  for row_index in range(plan.rows)
                  if plan.kinds[(column, row_index)][0] == "unit"
                  and net_name(plan.kinds[(column, row_index)][1], net.startswith("ENB")) == net]
            if not ys:
                continue
            ends[(column, net)] = (x, max(ys) + reach3)
    bus_span = {}
    for (column, net), (x, top) in ends.items():
        y = plan.bus[net]
        drawing.via2(x, y)
        bus_span.setdefault(net, []).append(x)
        ends[(column, net)] = (x, top, y - reach3)

    # inverter row: the template's base across the unit columns, a figtox_inv_1 under each anchored pair
    base = template.Canvas("inverter_row", plan.inverter_sites, r)
    base.base()
    drawing.copy(base.cell, plan.inverter_x, plan.inverter_top)
    pad = (r["V1.a"] + 2 * r["V1.c"]) / 2
    via_cap = r["V1.a"] / 2 + r["V1.c1"]
    reach = max(r["V1.a"] / 2 + r["Mn.c1"], reach2)
    for cell, middle in sorted(inverters.items()):
        inverter = template.Canvas(INVERTER, CELLS[INVERTER].sites, r)
        figtox_inv_1.draw(inverter)
        dx = round(middle - inverter.width / 2, 4)
        move = drawing.copy(inverter.cell, dx, plan.inverter_top)
        column, slot = plan.anchors[cell]
        en_x, enb_x = plan.track_x(column, slot), plan.track_x(column, slot + 1)
        # A: Via1 on its pin, a Metal2 pad to the EN track
        ax0, ay0, ax1, ay1 = inverter.pins["A"][0]
        a_x, a_y = move((ax0 + ax1) / 2, (ay0 + ay1) / 2)
        drawing.via1(a_x, a_y)
        drawing.wire(min(a_x, en_x) - reach, max(a_x, en_x) + reach, a_y)
        drawing.via2(en_x, a_y)
        # Y: a Metal1 pad wide enough for a Via1 at the top of its pFET drain, a Metal2 pad to the ENB track
        yx0, yy0, yx1, yy1 = inverter.pins["Y"][0]
        y_local = round(yy1 - via_cap, 4)
        y_x, y_y = move(yx0 + pad, y_local)
        px0, _ = move(yx0, 0)
        drawing.rect("Metal1", px0, y_y - via_cap, px0 + 2 * pad, y_y + via_cap)
        drawing.via1(y_x, y_y)
        drawing.wire(min(y_x, enb_x) - reach, max(y_x, enb_x) + reach, y_y)
        drawing.via2(enb_x, y_y)
        if abs(a_y - y_y) < 2 * wire + r["Mn.b"] - 1e-9:
            raise LayoutError(f"the Metal2 pads of inverter {cell} are too close")
        x, top, _ = ends[(column, net_name(cell, False))]
        ends[(column, net_name(cell, False))] = (x, top, plan.pin_bottom)
        x, top, _ = ends[(column, net_name(cell, True))]
        ends[(column, net_name(cell, True))] = (x, top, y_y - reach3)
        bus_span[net_name(cell, False)].append(en_x)
        bus_span[net_name(cell, True)].append(enb_x)
        drawing.pin("Metal3", net_name(cell, False), en_x - wire, plan.pin_bottom, en_x + wire, plan.pin_bottom + r["array.pin"])
    for (column, net), (x, top, bottom) in ends.items():
        drawing.rect("Metal3", x - wire, bottom, x + wire, top)
    for net, xs in bus_span.items():
        y = plan.bus[net]
        drawing.wire(min(xs) - reach2, max(xs) + reach2, y)
        if net.startswith("ENB"):
            drawing.label("Metal2.text", net, snap(r, min(xs)), y)

    # rails of the inverter row: VSS on to the ring, VDD through Via1 to its Metal2 strap and pin
    drawing.rect("Metal1", plan.p_outer.x0, plan.inverter_top - half_rail, plan.p_outer.x1, plan.inverter_top + half_rail)
    vdd_y = round(plan.inverter_top - row.height, 4)
    strap = r["array.collector"]
    vx0, vx1 = plan.inverter_x, round(plan.inverter_x + strap, 4)
    if row.site - r["V1.a"] < r["V1.b"] - 1e-9:
        raise LayoutError("Via1 on the VDD rail, one to a site, would come within V1.b")
    k = 1
    while plan.inverter_x + k * row.site + r["V1.a"] / 2 + r["Mn.c"] <= vx1 + 1e-9:
        drawing.via1(round(plan.inverter_x + k * row.site, 4), vdd_y)
        k += 1
    drawing.rect("Metal2", vx0, plan.pin_bottom, vx1, vdd_y + r["V1.a"] / 2 + r["Mn.c1"])
    drawing.pin("Metal2", "VDD", vx0, plan.pin_bottom, vx1, plan.pin_bottom + r["array.pin"])

    # lines along each row of units and the collectors at the sides
    unit_rows = range(1, plan.rows - 1)
    pitch = r["Vn.a"] + r["Vn.b"]
    # IREF and IOUTB share the left dummy column, a quarter of it from either side; IOUT has the right one
    collectors = {"IREF": snap(r, geometry.width / 4), "IOUTB": snap(r, 3 * geometry.width / 4),
                  "IOUT": snap(r, (plan.columns - 0.5) * geometry.width)}
    if geometry.width / 2 - strap < r["Mn.b"] - 1e-9 or geometry.width / 4 - strap / 2 < r["Mn.b"] / 2 - 1e-9:
        raise LayoutError(f"two collectors of {strap} um do not fit side by side over a dummy column")
    tops = {}
    for net, centre in collectors.items():
        cx0, cx1 = round(centre - strap / 2, 4), round(centre + strap / 2, 4)
        for row_index in unit_rows:
            y = plan.tile_origin(0, row_index)[1] + geometry.lines[net]
            xs = [plan.tile_origin(column, row_index)[0] + (geometry.iref_contact[0] if net == "IREF" else geometry.columns[net])
                  for column in range(plan.columns)
                  if plan.kinds[(column, row_index)][0] == "unit"
                  or (net == "IREF" and plan.kinds[(column, row_index)][0] == "reference")]
            if not xs:
                continue
            if net == "IOUT":
                drawing.rect("Metal2", min(xs) - reach, y - wire, cx1, y + wire)
            else:
                drawing.rect("Metal2", cx0, y - wire, max(xs) + reach, y + wire)
            x = cx0 + reach2
            while x + r["Vn.a"] / 2 + r["Mn.c"] <= cx1 + 1e-9:
                drawing.via2(snap(r, x), y)
                x += pitch
            tops[net] = max(tops.get(net, y), y)
        drawing.rect("Metal3", cx0, plan.pin_bottom, cx1, tops[net] + reach3)
        drawing.pin("Metal3", net, cx0, plan.pin_bottom, cx1, plan.pin_bottom + r["array.pin"])

    # the p+ ring to VSS, GR.gap outside everything
    found = guardring.enclosed_box(drawing.cell, r)
    if found != plan.enclosed:
        raise LayoutError(f"the drawn shapes reach {found}, not the {plan.enclosed} that the floorplan gives")
    activ, metal = r.layer("Activ"), r.layer("Metal1")
    drawing.cell.add(*guardring.frame(plan.p_inner, plan.p_outer, activ))
    drawing.cell.add(*guardring.frame(plan.p_inner.grown(-r["pSD.c1"]), plan.p_outer.grown(r["pSD.c1"]), r.layer("pSD")))
    drawing.cell.add(*guardring.frame(plan.p_inner, plan.p_outer, metal))
    drawing.cell.add(*guardring.contacts(r, plan.p_inner, plan.p_outer))
    drawing.pin("Metal1", "VSS", plan.p_inner.x0, plan.p_outer.y0, plan.p_inner.x0 + r["array.pin"], plan.p_inner.y0)

    (bx0, by0), (bx1, by1) = drawing.cell.bounding_box()
    drawing.rect("prBoundary", bx0, by0, bx1, by1)
    return drawing.cell, plan


def write(folder, rules=None):
    cell, plan = draw(rules)
    library = gdstk.Library(NAME, unit=1e-6, precision=1e-9)
    library.add(cell)
    path = Path(folder) / f"{NAME}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=EPOCH)
    return path, cell, plan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.arraylayout", description="draw the current-cell array's GDS")
    parser.add_argument("--out", type=Path, default=Path("build/array"))
    options = parser.parse_args(argv)
    try:
        path, cell, plan = write(options.out)
    except (LayoutError, arr.ArrayError, rule_table.RuleError, template.TemplateError, guardring.GuardRingError) as error:
        print(f"arraylayout: {error}", file=sys.stderr)
        return 1
    (x0, y0), (x1, y1) = cell.bounding_box()
    geometry = plan.tile
    print(f"wrote {path}: {plan.columns} x {plan.rows} tiles of {geometry.width} x {geometry.height} um, "
          f"{x1 - x0:.3f} x {y1 - y0:.3f} um with the ring and pins")
    for row in plan.placement.grid():
        print("  " + " ".join(f"{item:>2}" for item in row))
    for cell_index, (dx, dy) in enumerate(plan.offsets()):
        print(f"cell {cell_index:2}: {len(plan.placement.cells[cell_index]):2} units, centroid offset {dx:+.6f} {dy:+.6f} um, "
              f"inverter under column {plan.anchors[cell_index][0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
