import dataclasses

import gdstk

from figtox.library import rules as rule_table


class TemplateError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    """Vertical positions of the row template, in um from the VSS edge."""
    site: float
    height: float
    rail: float
    tie: float
    tie_pitch: float
    band_overhang: float
    well_overhang: float
    oxide: tuple
    nmos: tuple
    pmos: tuple
    well_bottom: float
    pimplant: tuple
    tie_implant: float
    ln: float
    lp: float


def row(rules=None):
    rules = rules or rule_table.load()
    site = rules["site.width"]
    height = rules["row.track"] * rules["row.tracks"]
    tie = rules["tie.height"]

    # oxide from TGO.b past each tie stripe; devices TGO.c inside it
    oxide = (tie / 2 + rules["TGO.b"], height - tie / 2 - rules["TGO.b"])
    nmos = (oxide[0] + rules["TGO.c"], oxide[0] + rules["TGO.c"] + rules["mos.wn"])
    pmos = (oxide[1] - rules["TGO.c"] - rules["mos.wp"], oxide[1] - rules["TGO.c"])

    # NW.d1 above the nFET, NW.c1 below the pFET
    well_bottom = nmos[1] + rules["NW.d1"]
    if pmos[0] - well_bottom < rules["NW.c1"] - 1e-9:
        raise TemplateError(f"row of {height} um leaves {pmos[0] - well_bottom:.3f} um between NWell and pFET, below NW.c1")

    # between flipped rows the oxide bands face each other across a tie stripe
    if 2 * (tie / 2 + rules["TGO.b"]) < rules["TGO.e"] - 1e-9:
        raise TemplateError("oxide bands of flipped rows are closer than TGO.e")

    # pSD around the pFET gates, clear of the nFET gates and the n+ tie
    pimplant = (pmos[0] - rules["pSD.i1"], pmos[1] + rules["pSD.i1"])
    if pimplant[0] - nmos[1] < rules["pSD.j1"] - 1e-9:
        raise TemplateError("pSD of the pFET comes within pSD.j1 of the nFET gate")
    if height - tie / 2 - pimplant[1] < rules["pSD.d1"] - 1e-9:
        raise TemplateError("pSD of the pFET comes within pSD.d1 of the n+ tie")

    # a lone one-site cell meets TGO.f, abutted cells merge into one band
    overhang = rules.snap_up((rules["TGO.f"] - site) / 2)

    # NWell encloses the n+ tie by NW.e, and by NW.c1 a pFET Activ kept Act.b/2 inside the edge
    well_overhang = rules.snap_up(max(rules["NW.e"], rules["NW.c1"] - rules["Act.b"] / 2))
    return Row(site=site, height=height, rail=rules["rail.width"], tie=tie, tie_pitch=rules["tie.pitch"],
               band_overhang=overhang, well_overhang=well_overhang, oxide=oxide, nmos=nmos, pmos=pmos,
               well_bottom=well_bottom, pimplant=pimplant, tie_implant=rules["pSD.c1"], ln=rules["mos.ln"], lp=rules["mos.lp"])


class Canvas:
    """One cell on the row template; shapes are in um, pins are Metal1 rectangles with labels."""

    def __init__(self, name, sites, rules=None):
        self.rules = rules or rule_table.load()
        self.row = row(self.rules)
        self.name = name
        self.sites = sites
        self.width = round(sites * self.row.site, 6)
        self.cell = gdstk.Cell(name)
        self.pins = {}

    def rect(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if not self.rules.on_grid(value):
                raise TemplateError(f"{self.name}: {layer} edge {value} is off the grid")
        if x1 <= x0 or y1 <= y0:
            raise TemplateError(f"{self.name}: empty {layer} rectangle {x0, y0, x1, y1}")
        number, datatype = self.rules.layer(layer)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def contact(self, x, y):
        half = self.rules["Cnt.a"] / 2
        self.rect("Cont", round(x - half, 4), round(y - half, 4), round(x + half, 4), round(y + half, 4))

    def via(self, x, y):
        half = self.rules["V1.a"] / 2
        self.rect("Via1", round(x - half, 4), round(y - half, 4), round(x + half, 4), round(y + half, 4))

    def pin(self, net, x0, y0, x1, y1, label=False):
        """Metal1 of a pin; the first piece of a net is labelled, and so is any other piece that asks."""
        self.rect("Metal1", x0, y0, x1, y1)
        self.rect("Metal1.pin", x0, y0, x1, y1)
        self.pins.setdefault(net, []).append((x0, y0, x1, y1))
        if len(self.pins[net]) == 1 or label:
            number, datatype = self.rules.layer("Metal1.text")
            self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=datatype))

    def base(self):
        row, width = self.row, self.width
        half_tie, half_rail = row.tie / 2, row.rail / 2
        band = row.band_overhang
        self.rect("prBoundary", 0, 0, width, row.height)

        # tie stripes with contacts on the site grid
        for y in (0, row.height):
            self.rect("Activ", 0, round(y - half_tie, 4), width, round(y + half_tie, 4))
            for column in range(self.sites):
                self.contact(round((column + 0.5) * row.tie_pitch, 4), y)
        implant = row.tie_implant
        self.rect("pSD", -band, round(-half_tie - implant, 4), round(width + band, 4), round(half_tie + implant, 4))

        # well, oxide and pFET implant bands
        self.rect("NWell", -row.well_overhang, row.well_bottom, round(width + row.well_overhang, 4),
                  round(row.height + half_tie + row.well_overhang, 4))
        self.rect("ThickGateOx", -band, row.oxide[0], round(width + band, 4), row.oxide[1])
        self.rect("pSD", -band, row.pimplant[0], round(width + band, 4), row.pimplant[1])

        # rails
        self.pin("VSS", 0, -half_rail, width, half_rail)
        self.pin("VDD", 0, round(row.height - half_rail, 4), width, round(row.height + half_rail, 4))
