import argparse
import dataclasses
import sys
from pathlib import Path

import gdstk


from figtox.array.weights import (ArrayError, INVERTER_N, INVERTER_P, Placement, SOURCE, SWITCH, WEIGHTS,
                                  check_placement, place)
from figtox.library import devices, rules as rule_table, template
from figtox.library.catalogue import CELLS
from figtox.library.cells import figtox_inv_1
from figtox.library.layout import EPOCH
from figtox.routed import guardring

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
    track = rules["array.track"]
    source_width, source_length = SOURCE["w"], SOURCE["l"]
    switch_width, switch_length = SWITCH["w"], SWITCH["l"]
    for name, size in (("unit source", SOURCE), ("switch", SWITCH)):
        if size["l"] < rules["Gat.a3"] - 1e-9 or size["w"] < rules["Act.a"] - 1e-9:
            raise LayoutError(f"the {name} size {size['w']}/{size['l']} um is below Gat.a3 or Act.a")
    # the inverters are the library's figtox_inv_1, drawn from the row template's sizes
    drawn = ({"w": rules["mos.wn"], "l": rules["mos.ln"]}, {"w": rules["mos.wp"], "l": rules["mos.lp"]})
    if drawn != (INVERTER_N, INVERTER_P):
        raise LayoutError(f"figtox_inv_1 is drawn at {drawn}, not the inverter sizes {INVERTER_N}, {INVERTER_P}")
    half_contact, cap = rules["Cnt.a"] / 2, rules["Cnt.a"] / 2 + rules["M1.c1"]
    via_cap = rules["V1.a"] / 2 + rules["V1.c1"]
    implant = rules["tie.height"] / 2 + rules["pSD.c1"]

    # unit source: VSS row, gate, TAIL row, from the tie stripe's pSD upwards
    source_bottom = up(rules, implant + rules["pSD.d"])
    vss_y = round(source_bottom + rules["Cnt.c"] + half_contact, 4)
    gate_bottom = up(rules, max(vss_y + half_contact + rules["Cnt.f"], implant + rules["pSD.j1"]))
    gate_top = round(gate_bottom + source_length, 4)
    tail_y = round(gate_top + rules["Cnt.f"] + half_contact, 4)
    source_top = round(tail_y + half_contact + rules["Cnt.c"], 4)

    # switch pair above it: IOUTB | ENB | TAIL | EN | IOUT on one diffusion, gates Gat.d clear of the source
    switch_bottom = up(rules, max(source_top + rules["Act.b"], source_top + rules["Gat.d"] + rules["Gat.c"]))
    switch_top = round(switch_bottom + switch_width, 4)
    canvas = template.Canvas("tile", 0, rules)
    chain_y = tuple(devices.centres(canvas, switch_bottom, switch_top))
    column_span = (round(chain_y[0] - cap, 4), round(chain_y[-1] + cap, 4))
    if column_span[0] - (tail_y + cap) < rules["M1.e"] - 1e-9:
        raise LayoutError("the switch pair's Metal1 comes within M1.e of the TAIL row")
    gate_y = up(rules, max(switch_top + rules["Cnt.e"] + half_contact, column_span[1] + rules["M1.b"] + cap))

    # Metal2: IOUTB and IOUT over the chain's outer columns, the gate stubs above the gate contacts,
    # IREF beside the contact on the source's gate; a Via1 sits beside a contact, not on it
    beside = up(rules, (rules["Cnt.a"] + rules["V1.a"]) / 2)
    wire = max(rules["Mn.a"], rules["V1.a"] + 2 * rules["Mn.c"], rules["Vn.a"] + 2 * rules["Vn.c"])
    ioutb_y, iout_y = round(column_span[0] + via_cap, 4), round(column_span[1] - via_cap, 4)
    if iout_y - ioutb_y < wire + rules["Mn.b"] - 1e-9:
        raise LayoutError("the IOUT and IOUTB lines do not fit over the switch pair")
    en_y = round(gate_y + beside, 4)
    enb_y = round(en_y + track, 4)
    iref_contact_y = snap(rules, (gate_bottom + gate_top) / 2)
    iref_y = round(iref_contact_y + beside, 4)
    if iref_contact_y - cap - (vss_y + cap) < rules["M1.b"] - 1e-9 or (tail_y - cap) - (iref_y + via_cap) < rules["M1.b"] - 1e-9:
        raise LayoutError("the IREF contact's Metal1 comes within M1.b of the source's rows")
    if en_y - wire / 2 - (iout_y + wire / 2) < rules["Mn.b"] - 1e-9:
        raise LayoutError("the EN stub comes within Mn.b of the IOUT line")

    # the next row's rail M1.e above the ENB riser, and its pSD clear of the switches
    height = up(rules, enb_y + via_cap + rules["M1.e"] + rules["rail.width"] / 2)
    if height - implant - switch_top < max(rules["pSD.d"], rules["pSD.j1"]) - 1e-9:
        raise LayoutError("the next tie stripe's pSD comes too close to the switch pair")

    # across: the source centred in the tile, the chain's TAIL column over the source's middle
    width = round(slots * track, 4)
    source_left = snap(rules, (width - source_width) / 2)
    tail_x = snap(rules, source_left + source_width / 2)
    step = devices.contact_offset(canvas, switch_length)
    columns = {"IOUTB": round(tail_x - 2 * step, 4), "TAIL": tail_x, "IOUT": round(tail_x + 2 * step, 4)}
    gates = {"ENB": round(tail_x - step, 4), "EN": round(tail_x + step, 4)}
    edge = half_contact + rules["Cnt.c"]
    chain = (round(columns["IOUTB"] - edge, 4), switch_bottom, round(columns["IOUT"] + edge, 4), switch_top)
    iref_x = round(source_left - rules["Cnt.e"] - half_contact, 4)
    source_right = round(source_left + source_width, 4)
    source_gate = (round(iref_x - half_contact - rules["Cnt.d"], 4), gate_bottom,
                   round(source_left + source_width + rules["Gat.c"], 4), gate_top)
    row_x = tuple(devices.centres(canvas, source_left, source_right))
    if source_gate[0] - rules["M1.e"] < 0 or source_gate[2] + rules["M1.e"] > width:
        raise LayoutError(f"the tile of {slots} tracks is too narrow for the unit source")
    return Tile(width, height, slots, (source_left, source_bottom, source_right, source_top), source_gate, row_x,
                vss_y, tail_y, (iref_x, iref_contact_y), chain, columns, gates, chain_y, column_span, gate_y,
                {"IREF": iref_y, "IOUTB": ioutb_y, "IOUT": iout_y, "EN": en_y, "ENB": enb_y})


def net_name(cell, inverted):
    return f"ENB_{cell}" if inverted else f"EN[{cell}]"


@dataclasses.dataclass(frozen=True)
class Floorplan:
    placement: Placement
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
        centre_x, centre_y = self.centre()
        found = []
        for cell, positions in enumerate(self.placement.cells):
            sum_x = sum_y = 0.0
            for dx, dy in positions:
                x, y = self.tile_origin(*self.grid(dx, dy))
                sum_x += x + self.tile.width / 2 - centre_x
                sum_y += y + self.tile.height / 2 - centre_y
            found.append((round(sum_x / len(positions), 6) + 0.0, round(sum_y / len(positions), 6) + 0.0))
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


def floorplan(rules=None, weights=WEIGHTS):
    rules = rules or rule_table.load()
    placement = check_placement(place(weights), weights)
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
    if span < 3 or span * rules["array.track"] < span * rules["site.width"] - 1e-9:
        raise LayoutError(f"{span} tracks do not hold {INVERTER}")
    shape = tile(rules, slots_needed)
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
    track, row = rules["array.track"], template.row(rules)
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
    left = min(-rules["TGO.a"], inverter_x - row.well_overhang, inverter_x - row.band_overhang)
    right = max(columns * shape.width + rules["TGO.a"], inverter_x + row_width + row.well_overhang)
    bottom = inverter_top - (row.height + half_tie + row.well_overhang)
    top = rows * shape.height + half_tie + rules["TGO.a"]
    enclosed = guardring.Box(round(left, 4), round(bottom, 4), round(right, 4), round(top, 4))
    p_inner = enclosed.grown(rules["GR.gap"])
    p_outer = p_inner.grown(rules["GR.width"])
    pin_bottom = round(p_outer.y0 - rules["array.pin"], 4)

    stripe = round(columns * shape.width, 4)
    ties = [("VSS", "ptap1", stripe, row.tie)] * (rows + 1)
    ties += [("VSS", "ptap1", row_width, row.tie), ("VDD", "ntap1", row_width, row.tie),
             ("VSS", "ptap1", guardring.Rings.perimeter(p_inner, p_outer), rules["GR.width"])]
    return Floorplan(placement, shape, columns, rows, kinds, slots, anchors, dummies, bus, inverter_top,
                     inverter_x, sites, enclosed, p_inner, p_outer, pin_bottom, tuple(ties))


class Drawing:
    """The top cell, with the checks of template.Canvas and the layers above Metal1."""

    def __init__(self, rules):
        self.rules = rules
        self.canvas = template.Canvas(NAME, 0, rules)
        self.cell = self.canvas.cell

    def rect(self, layer, x0, y0, x1, y1):
        rules = self.rules
        self.canvas.rect(layer, snap(rules, x0), snap(rules, y0), snap(rules, x1), snap(rules, y1))

    def contact(self, x, y):
        self.canvas.contact(x, y)

    def via1(self, x, y):
        self.canvas.via(x, y)

    def via2(self, x, y):
        half = self.rules["Vn.a"] / 2
        self.rect("Via2", x - half, y - half, x + half, y + half)

    def wire(self, x0, x1, y):
        """A horizontal Metal2 piece from x0 to x1 at y, stretched about its middle to meet Mn.d."""
        rules = self.rules
        half = max(rules["Mn.a"], rules["V1.a"] + 2 * rules["Mn.c"], rules["Vn.a"] + 2 * rules["Vn.c"]) / 2
        least = rules.snap_up(rules["Mn.d"] / (2 * half))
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
    rules = drawing.rules
    drawing.rect("Activ", x_origin + geometry.source[0], y_origin + geometry.source[1], x_origin + geometry.source[2], y_origin + geometry.source[3])
    drawing.rect("GatPoly", x_origin + geometry.source_gate[0], y_origin + geometry.source_gate[1], x_origin + geometry.source_gate[2], y_origin + geometry.source_gate[3])
    for x in geometry.row_x:
        drawing.contact(x_origin + x, y_origin + geometry.vss_y)
        drawing.contact(x_origin + x, y_origin + geometry.tail_y)
    drawing.contact(x_origin + geometry.iref_contact[0], y_origin + geometry.iref_contact[1])
    drawing.rect("Activ", x_origin + geometry.chain[0], y_origin + geometry.chain[1], x_origin + geometry.chain[2], y_origin + geometry.chain[3])
    length = SWITCH["l"]
    pad = max(length, rules["Cnt.a"] + 2 * rules["Cnt.d"]) / 2
    top = geometry.gate_y + rules["Cnt.a"] / 2 + rules["Cnt.d"]
    for x in geometry.gates.values():
        drawing.rect("GatPoly", x_origin + x - length / 2, y_origin + geometry.chain[1] - rules["Gat.c"], x_origin + x + length / 2, y_origin + top)
        if pad > length / 2:
            drawing.rect("GatPoly", x_origin + x - pad, y_origin + geometry.gate_y - pad, x_origin + x + pad, y_origin + top)
        drawing.contact(x_origin + x, y_origin + geometry.gate_y)
    for x in geometry.columns.values():
        for y in geometry.chain_y:
            drawing.contact(x_origin + x, y_origin + y)


def row_span(rules, geometry):
    cap = rules["Cnt.a"] / 2 + rules["M1.c1"]
    return round(geometry.row_x[0] - cap, 4), round(geometry.row_x[-1] + cap, 4)


def draw_unit(drawing, geometry, plan, column, x_origin, y_origin, cell, index):
    rules = drawing.rules
    cap = rules["Cnt.a"] / 2 + rules["M1.c1"]
    via_cap = rules["V1.a"] / 2 + rules["V1.c1"]
    pad = (rules["V1.a"] + 2 * rules["V1.c"]) / 2
    row_left, row_right = row_span(rules, geometry)
    # VSS row down to the rail, TAIL row, and the strap up the chain's TAIL column
    drawing.rect("Metal1", x_origin + row_left, y_origin, x_origin + row_right, y_origin + geometry.vss_y + cap)
    drawing.rect("Metal1", x_origin + row_left, y_origin + geometry.tail_y - cap, x_origin + row_right, y_origin + geometry.tail_y + cap)
    half = rules["M1.a"] / 2
    tail_x = geometry.columns["TAIL"]
    drawing.rect("Metal1", x_origin + tail_x - half, y_origin + geometry.tail_y, x_origin + tail_x + half, y_origin + geometry.column_span[1])
    drawing.label("Metal1.text", f"TAIL_{cell}_{index}", x_origin + tail_x, snap(rules, y_origin + (geometry.tail_y + geometry.column_span[0]) / 2))
    # IOUTB and IOUT columns, each with a Via1 to its line
    for name in ("IOUTB", "IOUT"):
        x = geometry.columns[name]
        drawing.rect("Metal1", x_origin + x - pad, y_origin + geometry.column_span[0], x_origin + x + pad, y_origin + geometry.column_span[1])
        drawing.via1(x_origin + x, y_origin + geometry.lines[name])
    # gate risers to the stubs, and the stubs to the cell's tracks
    reach = max(rules["V1.a"] / 2 + rules["Mn.c1"], rules["Vn.a"] / 2 + rules["Vn.c1"])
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
    rules = drawing.rules
    cap = rules["Cnt.a"] / 2 + rules["M1.c1"]
    via_cap = rules["V1.a"] / 2 + rules["V1.c1"]
    pad = (rules["V1.a"] + 2 * rules["V1.c"]) / 2
    row_left, row_right = row_span(rules, geometry)
    drawing.rect("Metal1", x_origin + row_left, y_origin, x_origin + row_right, y_origin + geometry.vss_y + cap)
    x, y = geometry.iref_contact
    drawing.rect("Metal1", x_origin + x - pad, y_origin + geometry.tail_y - cap, x_origin + row_right, y_origin + geometry.tail_y + cap)
    drawing.rect("Metal1", x_origin + x - pad, y_origin + y - cap, x_origin + x + pad, y_origin + geometry.tail_y + cap)
    drawing.via1(x_origin + x, y_origin + geometry.lines["IREF"])
    if geometry.lines["IREF"] + via_cap > geometry.tail_y - cap:
        raise LayoutError("the reference's IREF via leaves its riser")
    drawing.rect("Metal1", x_origin + geometry.columns["IOUTB"] - cap, y_origin + geometry.column_span[0], x_origin + geometry.columns["IOUT"] + cap, y_origin + geometry.height)


def draw_dummy(drawing, geometry, x_origin, y_origin):
    """Every terminal on VSS: one Metal1 plate over the tile's devices, from rail to rail."""
    rules = drawing.rules
    cap = rules["Cnt.a"] / 2 + rules["M1.c1"]
    row_left, row_right = row_span(rules, geometry)
    left = min(geometry.iref_contact[0], geometry.columns["IOUTB"], row_left + cap) - cap
    drawing.rect("Metal1", x_origin + left, y_origin, x_origin + max(row_right, geometry.columns["IOUT"] + cap), y_origin + geometry.height)


def draw(rules=None, weights=WEIGHTS):
    rules = rules or rule_table.load()
    plan = floorplan(rules, weights)
    geometry = plan.tile
    drawing = Drawing(rules)
    row = template.row(rules)
    half_tie, half_rail = row.tie / 2, row.rail / 2
    half_wire = max(rules["Mn.a"], rules["V1.a"] + 2 * rules["Mn.c"], rules["Vn.a"] + 2 * rules["Vn.c"]) / 2
    metal2_reach = rules["Vn.a"] / 2 + rules["Vn.c1"]
    metal3_reach = rules["Vn.a"] / 2 + rules["Mn.c1"]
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
    implant = half_tie + rules["pSD.c1"]
    contacts = round(width / rules["tie.pitch"])
    for edge in range(plan.rows + 1):
        y = edge * geometry.height
        drawing.rect("Activ", 0, y - half_tie, width, y + half_tie)
        drawing.rect("pSD", -rules["pSD.c1"], y - implant, width + rules["pSD.c1"], y + implant)
        for k in range(contacts):
            drawing.contact(snap(rules, (k + 0.5) * rules["tie.pitch"]), y)
        drawing.rect("Metal1", plan.p_outer.x0, y - half_rail, plan.p_outer.x1, y + half_rail)
    drawing.rect("ThickGateOx", -rules["TGO.a"], -half_tie - rules["TGO.a"], width + rules["TGO.a"], height + half_tie + rules["TGO.a"])

    # EN and ENB tracks down each column to the bus field; an anchored cell's pair goes on to its inverter
    inverters = {}
    for cell, (column, slot) in sorted(plan.anchors.items()):
        inverters[cell] = round(plan.track_x(column, slot) + geometry.width / geometry.slots / 2, 4)
    ends = {}
    for column, found in plan.slots.items():
        for net, slot in found.items():
            x = plan.track_x(column, slot)
            stubs = [plan.tile_origin(column, row_index)[1] + geometry.lines["ENB" if net.startswith("ENB") else "EN"]
                  for row_index in range(plan.rows)
                  if plan.kinds[(column, row_index)][0] == "unit"
                  and net_name(plan.kinds[(column, row_index)][1], net.startswith("ENB")) == net]
            if not stubs:
                continue
            ends[(column, net)] = (x, max(stubs) + metal3_reach)
    bus_span = {}
    for (column, net), (x, top) in ends.items():
        y = plan.bus[net]
        drawing.via2(x, y)
        bus_span.setdefault(net, []).append(x)
        ends[(column, net)] = (x, top, y - metal3_reach)

    # inverter row: the template's base across the unit columns, a figtox_inv_1 under each anchored pair
    base = template.Canvas("inverter_row", plan.inverter_sites, rules)
    base.base()
    drawing.copy(base.cell, plan.inverter_x, plan.inverter_top)
    pad = (rules["V1.a"] + 2 * rules["V1.c"]) / 2
    via_cap = rules["V1.a"] / 2 + rules["V1.c1"]
    reach = max(rules["V1.a"] / 2 + rules["Mn.c1"], metal2_reach)
    for cell, middle in sorted(inverters.items()):
        inverter = template.Canvas(INVERTER, CELLS[INVERTER].sites, rules)
        figtox_inv_1.draw(inverter)
        inverter_left = round(middle - inverter.width / 2, 4)
        move = drawing.copy(inverter.cell, inverter_left, plan.inverter_top)
        column, slot = plan.anchors[cell]
        en_x, enb_x = plan.track_x(column, slot), plan.track_x(column, slot + 1)
        # A: Via1 on its pin, a Metal2 pad to the EN track
        a_left, a_bottom, a_right, a_top = inverter.pins["A"][0]
        a_x, a_y = move((a_left + a_right) / 2, (a_bottom + a_top) / 2)
        drawing.via1(a_x, a_y)
        drawing.wire(min(a_x, en_x) - reach, max(a_x, en_x) + reach, a_y)
        drawing.via2(en_x, a_y)
        # Y: a Metal1 pad wide enough for a Via1 at the top of its pFET drain, a Metal2 pad to the ENB track
        y_left, _, _, y_top = inverter.pins["Y"][0]
        y_x, y_y = move(y_left + pad, round(y_top - via_cap, 4))
        pad_left, _ = move(y_left, 0)
        drawing.rect("Metal1", pad_left, y_y - via_cap, pad_left + 2 * pad, y_y + via_cap)
        drawing.via1(y_x, y_y)
        drawing.wire(min(y_x, enb_x) - reach, max(y_x, enb_x) + reach, y_y)
        drawing.via2(enb_x, y_y)
        if abs(a_y - y_y) < 2 * half_wire + rules["Mn.b"] - 1e-9:
            raise LayoutError(f"the Metal2 pads of inverter {cell} are too close")
        x, top, _ = ends[(column, net_name(cell, False))]
        ends[(column, net_name(cell, False))] = (x, top, plan.pin_bottom)
        x, top, _ = ends[(column, net_name(cell, True))]
        ends[(column, net_name(cell, True))] = (x, top, y_y - metal3_reach)
        bus_span[net_name(cell, False)].append(en_x)
        bus_span[net_name(cell, True)].append(enb_x)
        drawing.pin("Metal3", net_name(cell, False), en_x - half_wire, plan.pin_bottom, en_x + half_wire, plan.pin_bottom + rules["array.pin"])
    for (column, net), (x, top, bottom) in ends.items():
        drawing.rect("Metal3", x - half_wire, bottom, x + half_wire, top)
    for net, stops in bus_span.items():
        y = plan.bus[net]
        drawing.wire(min(stops) - metal2_reach, max(stops) + metal2_reach, y)
        if net.startswith("ENB"):
            drawing.label("Metal2.text", net, snap(rules, min(stops)), y)

    # rails of the inverter row: VSS on to the ring, VDD through Via1 to its Metal2 strap and pin
    drawing.rect("Metal1", plan.p_outer.x0, plan.inverter_top - half_rail, plan.p_outer.x1, plan.inverter_top + half_rail)
    vdd_y = round(plan.inverter_top - row.height, 4)
    strap = rules["array.collector"]
    strap_left, strap_right = plan.inverter_x, round(plan.inverter_x + strap, 4)
    if row.site - rules["V1.a"] < rules["V1.b"] - 1e-9:
        raise LayoutError("Via1 on the VDD rail, one to a site, would come within V1.b")
    k = 1
    while plan.inverter_x + k * row.site + rules["V1.a"] / 2 + rules["Mn.c"] <= strap_right + 1e-9:
        drawing.via1(round(plan.inverter_x + k * row.site, 4), vdd_y)
        k += 1
    drawing.rect("Metal2", strap_left, plan.pin_bottom, strap_right, vdd_y + rules["V1.a"] / 2 + rules["Mn.c1"])
    drawing.pin("Metal2", "VDD", strap_left, plan.pin_bottom, strap_right, plan.pin_bottom + rules["array.pin"])

    # lines along each row of units and the collectors at the sides
    unit_rows = range(1, plan.rows - 1)
    pitch = rules["Vn.a"] + rules["Vn.b"]
    # IREF and IOUTB share the left dummy column, a quarter of it from either side; IOUT has the right one
    collectors = {"IREF": snap(rules, geometry.width / 4), "IOUTB": snap(rules, 3 * geometry.width / 4),
                  "IOUT": snap(rules, (plan.columns - 0.5) * geometry.width)}
    if geometry.width / 2 - strap < rules["Mn.b"] - 1e-9 or geometry.width / 4 - strap / 2 < rules["Mn.b"] / 2 - 1e-9:
        raise LayoutError(f"two collectors of {strap} um do not fit side by side over a dummy column")
    tops = {}
    for net, centre in collectors.items():
        collector_left, collector_right = round(centre - strap / 2, 4), round(centre + strap / 2, 4)
        for row_index in unit_rows:
            y = plan.tile_origin(0, row_index)[1] + geometry.lines[net]
            stops = [plan.tile_origin(column, row_index)[0] + (geometry.iref_contact[0] if net == "IREF" else geometry.columns[net])
                  for column in range(plan.columns)
                  if plan.kinds[(column, row_index)][0] == "unit"
                  or (net == "IREF" and plan.kinds[(column, row_index)][0] == "reference")]
            if not stops:
                continue
            if net == "IOUT":
                drawing.rect("Metal2", min(stops) - reach, y - half_wire, collector_right, y + half_wire)
            else:
                drawing.rect("Metal2", collector_left, y - half_wire, max(stops) + reach, y + half_wire)
            x = collector_left + metal2_reach
            while x + rules["Vn.a"] / 2 + rules["Mn.c"] <= collector_right + 1e-9:
                drawing.via2(snap(rules, x), y)
                x += pitch
            tops[net] = max(tops.get(net, y), y)
        drawing.rect("Metal3", collector_left, plan.pin_bottom, collector_right, tops[net] + metal3_reach)
        drawing.pin("Metal3", net, collector_left, plan.pin_bottom, collector_right, plan.pin_bottom + rules["array.pin"])

    # the p+ ring to VSS, GR.gap outside everything
    found = guardring.enclosed_box(drawing.cell, rules)
    if found != plan.enclosed:
        raise LayoutError(f"the drawn shapes reach {found}, not the {plan.enclosed} that the floorplan gives")
    activ, metal = rules.layer("Activ"), rules.layer("Metal1")
    drawing.cell.add(*guardring.frame(plan.p_inner, plan.p_outer, activ))
    drawing.cell.add(*guardring.frame(plan.p_inner.grown(-rules["pSD.c1"]), plan.p_outer.grown(rules["pSD.c1"]), rules.layer("pSD")))
    drawing.cell.add(*guardring.frame(plan.p_inner, plan.p_outer, metal))
    drawing.cell.add(*guardring.contacts(rules, plan.p_inner, plan.p_outer))
    drawing.pin("Metal1", "VSS", plan.p_inner.x0, plan.p_outer.y0, plan.p_inner.x0 + rules["array.pin"], plan.p_inner.y0)

    lower, upper = drawing.cell.bounding_box()
    drawing.rect("prBoundary", *lower, *upper)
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
    parser = argparse.ArgumentParser(prog="python -m figtox.array.layout", description="draw the current-cell array's GDS")
    parser.add_argument("--out", type=Path, default=Path("build/array"))
    options = parser.parse_args(argv)
    try:
        path, cell, plan = write(options.out)
    except (LayoutError, ArrayError, rule_table.RuleError, template.TemplateError, guardring.GuardRingError) as error:
        print(f"arraylayout: {error}", file=sys.stderr)
        return 1
    (left, bottom), (right, top) = cell.bounding_box()
    geometry = plan.tile
    print(f"wrote {path}: {plan.columns} x {plan.rows} tiles of {geometry.width} x {geometry.height} um, "
          f"{right - left:.3f} x {top - bottom:.3f} um with the ring and pins")
    for row in plan.placement.grid():
        print("  " + " ".join(f"{item:>2}" for item in row))
    for cell_index, (dx, dy) in enumerate(plan.offsets()):
        print(f"cell {cell_index:2}: {len(plan.placement.cells[cell_index]):2} units, centroid offset {dx:+.6f} {dy:+.6f} um, "
              f"inverter under column {plan.anchors[cell_index][0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
