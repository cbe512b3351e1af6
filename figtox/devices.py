import math


def snap(canvas, value):
    grid = canvas.rules.grid
    return round(round(value / grid) * grid, 4)


def contact_offset(canvas, length):
    """Distance from a gate's centre to the centre of the contact column beside it (Cnt.f)."""
    r = canvas.rules
    return snap(canvas, length / 2 + r["Cnt.f"] + r["Cnt.a"] / 2)


def pitches(canvas):
    """Least gate centre spacings with an nFET or a pFET contact column between ("n", "p"),
    and across a break in the nFET or pFET diffusion ("broken_n", "broken_p")."""
    r = canvas.rules
    n, p = 2 * contact_offset(canvas, canvas.row.ln), 2 * contact_offset(canvas, canvas.row.lp)
    gap = r["Act.b"] + 2 * (r["Cnt.a"] / 2 + r["Cnt.c"])
    return {"n": n, "p": p, "broken_n": n + gap, "broken_p": p + gap}


def gate_row(canvas, steps):
    """Gate centres at the given spacings, centred in the cell."""
    gates = [snap(canvas, (canvas.width - sum(steps)) / 2)]
    for step in steps:
        gates.append(snap(canvas, gates[-1] + step))
    return gates


def between(canvas, left, right):
    return snap(canvas, (left + right) / 2)


def jumper(canvas, left, right, y):
    """Via1 at both ends, joined on Metal2."""
    r = canvas.rules
    reach = r["V1.a"] / 2 + r["Mn.c1"]
    half = max(r["Mn.a"], r["V1.a"] + 2 * r["Mn.c"]) / 2
    for x in (left, right):
        canvas.via(x, y)
    canvas.rect("Metal2", snap(canvas, left - reach), snap(canvas, y - half), snap(canvas, right + reach), snap(canvas, y + half))


def centres(canvas, y0, y1):
    """Centres of the contacts that fit on Activ from y0 to y1, as a centred column."""
    r = canvas.rules
    size, space = r["Cnt.a"], r["Cnt.b"]
    count = math.floor(round((y1 - y0 - 2 * r["Cnt.c"] - size) / (size + space), 6)) + 1
    first = snap(canvas, y0 + (y1 - y0 - (count * size + (count - 1) * space)) / 2 + size / 2)
    return [round(first + index * (size + space), 4) for index in range(count)]


def contacts(canvas, x, y0, y1):
    """A column of contacts on Activ from y0 to y1; returns the Metal1 span that covers it."""
    found = centres(canvas, y0, y1)
    for y in found:
        canvas.contact(x, y)
    cap = canvas.rules["Cnt.a"] / 2 + canvas.rules["M1.c1"]
    return round(found[0] - cap, 4), round(found[-1] + cap, 4)


def contacts_top(canvas, polarity):
    """Top of the Metal1 over a full contact column of either device."""
    y0, y1 = canvas.row.nmos if polarity == "n" else canvas.row.pmos
    return round(centres(canvas, y0, y1)[-1] + canvas.rules["Cnt.a"] / 2 + canvas.rules["M1.c1"], 4)


def mos(canvas, polarity, gates, columns, tops=None):
    """Activ with gates at the given centres and contact columns at the given x.

    The Activ runs Act.c past the outer gates where no column stands there, and
    Cnt.c past the outer columns. A column named in tops keeps its contacts below
    that height. Returns {x: (y0, y1)} of the columns' Metal1.
    """
    r, row = canvas.rules, canvas.row
    y0, y1 = row.nmos if polarity == "n" else row.pmos
    length = row.ln if polarity == "n" else row.lp
    half_contact = r["Cnt.a"] / 2
    edges = [x - half_contact - r["Cnt.c"] for x in columns] + [g - length / 2 - r["Act.c"] for g in gates]
    ends = [x + half_contact + r["Cnt.c"] for x in columns] + [g + length / 2 + r["Act.c"] for g in gates]
    left, right = snap(canvas, min(edges)), snap(canvas, max(ends))
    inset = r["Act.b"] / 2
    if left < inset - 1e-9 or right > canvas.width - inset + 1e-9:
        raise ValueError(f"{canvas.name}: {polarity}FET Activ comes within Act.b/2 of the cell edge")
    canvas.rect("Activ", left, y0, right, y1)
    for g in gates:
        canvas.rect("GatPoly", snap(canvas, g - length / 2), round(y0 - r["Gat.c"], 4),
                    snap(canvas, g + length / 2), round(y1 + r["Gat.c"], 4))
    tops = tops or {}
    return {x: contacts(canvas, x, y0, min(y1, tops.get(x, y1))) for x in columns}


def metal(canvas, x0, y0, x1, y1):
    canvas.rect("Metal1", snap(canvas, x0), snap(canvas, y0), snap(canvas, x1), snap(canvas, y1))


def strap(canvas, x, span, to):
    """Metal1 over a contact column, stretched to the height `to` (a rail edge or a pin)."""
    half = canvas.rules["M1.a"] / 2
    metal(canvas, x - half, min(span[0], to), x + half, max(span[1], to))


def gate_contact_height(canvas, nmos_span):
    """Centre of a poly contact, M1.b above the nFET columns' Metal1."""
    r = canvas.rules
    return snap(canvas, nmos_span[1] + r["M1.b"] + r["M1.c1"] + r["Cnt.a"] / 2)


def gate(canvas, x, contact_y):
    """Poly joining the nFET and pFET gates at x, with a contact at contact_y; returns the pin's Metal1 span in x."""
    r, row = canvas.rules, canvas.row
    wide = max(row.ln, r["Cnt.a"] + 2 * r["Cnt.d"])
    top = snap(canvas, contact_y + r["Cnt.a"] / 2 + r["Cnt.d"])
    canvas.rect("GatPoly", snap(canvas, x - wide / 2), row.nmos[1], snap(canvas, x + wide / 2), top)
    canvas.rect("GatPoly", snap(canvas, x - row.lp / 2), top, snap(canvas, x + row.lp / 2), row.pmos[0])
    canvas.contact(x, contact_y)
    half = r["pin.width"] / 2
    return snap(canvas, x - half), snap(canvas, x + half)


def split_gate(canvas, x, low, high):
    """An nFET gate contacted at low and a pFET gate contacted at high, on one column but apart."""
    r, row = canvas.rules, canvas.row
    wide = max(row.ln, r["Cnt.a"] + 2 * r["Cnt.d"])
    cap = r["Cnt.a"] / 2 + r["Cnt.d"]
    top, bottom = snap(canvas, low + cap), snap(canvas, high - cap)
    if bottom - top < r["Gat.b"] - 1e-9:
        raise ValueError(f"{canvas.name}: the two halves of the gate at {x} are closer than Gat.b")
    canvas.rect("GatPoly", snap(canvas, x - wide / 2), row.nmos[1], snap(canvas, x + wide / 2), top)
    canvas.rect("GatPoly", snap(canvas, x - row.lp / 2), bottom, snap(canvas, x + row.lp / 2), row.pmos[0])
    canvas.contact(x, low)
    canvas.contact(x, high)
