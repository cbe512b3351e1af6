from figtox.library import devices


def draw(canvas):
    rules = canvas.rules
    middle = canvas.width / 2
    n_offset = devices.contact_offset(canvas, canvas.row.ln)
    p_offset = devices.contact_offset(canvas, canvas.row.lp)
    source_n, drain_n = middle - n_offset, middle + n_offset
    source_p, drain_p = middle - p_offset, middle + p_offset

    nmos = devices.mos(canvas, "n", [middle], [source_n, drain_n])
    pmos = devices.mos(canvas, "p", [middle], [source_p, drain_p])

    # supplies
    devices.strap(canvas, source_n, nmos[source_n], 0)
    devices.strap(canvas, source_p, pmos[source_p], canvas.row.height)

    # output joins both drains
    half = rules["M1.a"] / 2
    canvas.pin("Y", min(drain_n, drain_p) - half, nmos[drain_n][0], max(drain_n, drain_p) + half, pmos[drain_p][1])

    # input
    contact_y = devices.gate_contact_height(canvas, nmos[drain_n])
    left, right = devices.gate(canvas, middle, contact_y)
    bottom = contact_y - rules["Cnt.a"] / 2 - rules["M1.c1"]
    canvas.pin("A", left, bottom, right, pmos[drain_p][0] - rules["M1.b"])
