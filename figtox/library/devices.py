import math


def snap(canvas, value):
    grid = canvas.rules.grid
    return round(round(value / grid) * grid, 4)


def contact_offset(canvas, length):
    """Distance from a gate's centre to the centre of the contact column beside it (Cnt.f)."""
    rules = canvas.rules
    return snap(canvas, length / 2 + rules["Cnt.f"] + rules["Cnt.a"] / 2)


def pitches(canvas):
    """Least gate centre spacings with an nFET or a pFET contact column between ("n", "p"),
    across a break in the nFET or pFET diffusion ("broken_n", "broken_p"), and with no
    contact column between in either row ("series")."""
    rules, row = canvas.rules, canvas.row
    n, p = 2 * contact_offset(canvas, row.ln), 2 * contact_offset(canvas, row.lp)
    gap = rules["Act.b"] + 2 * (rules["Cnt.a"] / 2 + rules["Cnt.c"])
    series = snap(canvas, max(row.ln, row.lp) + rules["Gat.b1"])
    return {"n": n, "p": p, "broken_n": n + gap, "broken_p": p + gap, "series": series}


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
    rules = canvas.rules
    reach = rules["V1.a"] / 2 + rules["Mn.c1"]
    half = max(rules["Mn.a"], rules["V1.a"] + 2 * rules["Mn.c"]) / 2
    for x in (left, right):
        canvas.via(x, y)
    canvas.rect("Metal2", snap(canvas, left - reach), snap(canvas, y - half), snap(canvas, right + reach), snap(canvas, y + half))


def centres(canvas, y0, y1):
    """Centres of the contacts that fit on Activ from y0 to y1, as a centred column."""
    rules = canvas.rules
    size, space = rules["Cnt.a"], rules["Cnt.b"]
    count = math.floor(round((y1 - y0 - 2 * rules["Cnt.c"] - size) / (size + space), 6)) + 1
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
    rules, row = canvas.rules, canvas.row
    y0, y1 = row.nmos if polarity == "n" else row.pmos
    length = row.ln if polarity == "n" else row.lp
    half_contact = rules["Cnt.a"] / 2
    edges = [x - half_contact - rules["Cnt.c"] for x in columns] + [g - length / 2 - rules["Act.c"] for g in gates]
    ends = [x + half_contact + rules["Cnt.c"] for x in columns] + [g + length / 2 + rules["Act.c"] for g in gates]
    left, right = snap(canvas, min(edges)), snap(canvas, max(ends))
    inset = rules["Act.b"] / 2
    if left < inset - 1e-9 or right > canvas.width - inset + 1e-9:
        raise ValueError(f"{canvas.name}: {polarity}FET Activ comes within Act.b/2 of the cell edge")
    canvas.rect("Activ", left, y0, right, y1)
    for g in gates:
        canvas.rect("GatPoly", snap(canvas, g - length / 2), round(y0 - rules["Gat.c"], 4),
                    snap(canvas, g + length / 2), round(y1 + rules["Gat.c"], 4))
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
    rules = canvas.rules
    return snap(canvas, nmos_span[1] + rules["M1.b"] + rules["M1.c1"] + rules["Cnt.a"] / 2)


def gate(canvas, x, contact_y):
    """Poly joining the nFET and pFET gates at x, with a contact at contact_y; returns the pin's Metal1 span in x."""
    rules, row = canvas.rules, canvas.row
    wide = max(row.ln, rules["Cnt.a"] + 2 * rules["Cnt.d"])
    top = snap(canvas, contact_y + rules["Cnt.a"] / 2 + rules["Cnt.d"])
    canvas.rect("GatPoly", snap(canvas, x - wide / 2), row.nmos[1], snap(canvas, x + wide / 2), top)
    canvas.rect("GatPoly", snap(canvas, x - row.lp / 2), top, snap(canvas, x + row.lp / 2), row.pmos[0])
    canvas.contact(x, contact_y)
    half = rules["pin.width"] / 2
    return snap(canvas, x - half), snap(canvas, x + half)


def split_gate(canvas, x, low, high):
    """An nFET gate contacted at low and a pFET gate contacted at high, on one column but apart."""
    rules, row = canvas.rules, canvas.row
    wide = max(row.ln, rules["Cnt.a"] + 2 * rules["Cnt.d"])
    cap = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    top, bottom = snap(canvas, low + cap), snap(canvas, high - cap)
    if bottom - top < rules["Gat.b"] - 1e-9:
        raise ValueError(f"{canvas.name}: the two halves of the gate at {x} are closer than Gat.b")
    canvas.rect("GatPoly", snap(canvas, x - wide / 2), row.nmos[1], snap(canvas, x + wide / 2), top)
    canvas.rect("GatPoly", snap(canvas, x - row.lp / 2), bottom, snap(canvas, x + row.lp / 2), row.pmos[0])
    canvas.contact(x, low)
    canvas.contact(x, high)


def through(canvas, x):
    """Poly joining the nFET and pFET gates at x, with no contact."""
    row = canvas.row
    canvas.rect("GatPoly", snap(canvas, x - row.lp / 2), row.nmos[1], snap(canvas, x + row.lp / 2), row.pmos[0])


def gate_contact(canvas, x, y):
    """A contact on poly that is already drawn at x, with its enclosure."""
    rules = canvas.rules
    cap = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    canvas.rect("GatPoly", snap(canvas, x - cap), snap(canvas, y - cap), snap(canvas, x + cap), snap(canvas, y + cap))
    canvas.contact(x, y)


def bar(canvas, left, right, y):
    """Poly of least width centred at y, across every gate from the one at `left` to the one at `right`."""
    rules, row = canvas.rules, canvas.row
    half = rules["Gat.a"] / 2
    canvas.rect("GatPoly", snap(canvas, left - row.lp / 2), snap(canvas, y - half), snap(canvas, right + row.lp / 2),
                snap(canvas, y + half))


def bridge(canvas, low, high):
    """Poly from the nFET gate at `low` across the space between the device rows to the pFET gate at `high`.

    The crossing band keeps Gat.b from the end caps of the two other gate halves, which stop at Gat.c.
    """
    rules, row = canvas.rules, canvas.row
    bottom = round(row.nmos[1] + rules["Gat.c"] + rules["Gat.b"], 4)
    top = round(row.pmos[0] - rules["Gat.c"] - rules["Gat.b"], 4)
    if top - bottom < rules["Gat.a"] - 1e-9:
        raise ValueError(f"{canvas.name}: no room for a poly bridge between the device rows")
    canvas.rect("GatPoly", snap(canvas, low - row.ln / 2), row.nmos[1], snap(canvas, low + row.ln / 2), top)
    canvas.rect("GatPoly", snap(canvas, high - row.lp / 2), bottom, snap(canvas, high + row.lp / 2), row.pmos[0])
    left = min(low - row.ln / 2, high - row.lp / 2)
    right = max(low + row.ln / 2, high + row.lp / 2)
    canvas.rect("GatPoly", snap(canvas, left), bottom, snap(canvas, right), top)


def lane_span(canvas, polarity):
    """Bottom and top of the poly lane between a tie stripe and the gate ends of its device row."""
    rules, row = canvas.rules, canvas.row
    if polarity == "n":
        y0, y1 = row.tie / 2 + rules["Gat.d"], row.nmos[0] - rules["Gat.c"] - rules["Gat.b"]
    else:
        y0, y1 = row.pmos[1] + rules["Gat.c"] + rules["Gat.b"], row.height - row.tie / 2 - rules["Gat.d"]
    if y1 - y0 < rules["Gat.a"] - 1e-9:
        raise ValueError(f"{canvas.name}: no room for a poly lane beside the {polarity}FET row")
    return round(y0, 4), round(y1, 4)


def lane(canvas, polarity, x0, x1):
    """Poly along the lane from x0 to x1. Gates that are not carried on to it stay Gat.b clear of it with their end caps."""
    y0, y1 = lane_span(canvas, polarity)
    canvas.rect("GatPoly", snap(canvas, x0), y0, snap(canvas, x1), y1)


def reach(canvas, x, polarity):
    """The gate at x carried on past its end cap to the lane."""
    row = canvas.row
    half = (row.ln if polarity == "n" else row.lp) / 2
    y0, y1 = lane_span(canvas, polarity)
    if polarity == "n":
        canvas.rect("GatPoly", snap(canvas, x - half), y0, snap(canvas, x + half), row.nmos[0])
    else:
        canvas.rect("GatPoly", snap(canvas, x - half), row.pmos[1], snap(canvas, x + half), y1)


def outer_track(canvas, polarity):
    """Bottom and top of the Metal1 track between a rail and its device row, kept M1.e from the wide rail."""
    rules, row = canvas.rules, canvas.row
    if polarity == "n":
        y0 = round(row.rail / 2 + rules["M1.e"], 4)
        return y0, round(y0 + rules["M1.a"], 4)
    y1 = round(row.height - row.rail / 2 - rules["M1.e"], 4)
    return round(y1 - rules["M1.a"], 4), y1


def tap(canvas, polarity, x):
    """A contact from the lane up or down to the outer Metal1 track at x; returns the contact's centre."""
    rules, row = canvas.rules, canvas.row
    y0, y1 = outer_track(canvas, polarity)
    y = snap(canvas, (y0 + y1) / 2)
    half = rules["Cnt.a"] / 2
    device = row.nmos[0] - (y + half) if polarity == "n" else (y - half) - row.pmos[1]
    tie = (y - half) - row.tie / 2 if polarity == "n" else row.height - row.tie / 2 - (y + half)
    if min(device, tie) < rules["Cnt.e"] - 1e-9:
        raise ValueError(f"{canvas.name}: a lane contact at {x} comes within Cnt.e of Activ")
    cap = half + rules["Cnt.d"]
    low, high = lane_span(canvas, polarity)
    if y + cap < low or y - cap > high:
        raise ValueError(f"{canvas.name}: a lane contact at {x} does not reach its lane")
    gate_contact(canvas, x, y)
    return y
