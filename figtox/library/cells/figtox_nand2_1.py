from figtox.library import devices


def draw(canvas):
    rules = canvas.rules
    middle = canvas.width / 2
    p_offset = devices.contact_offset(canvas, canvas.row.lp)
    n_offset = devices.contact_offset(canvas, canvas.row.ln)
    gate_a, gate_b = middle - p_offset, middle + p_offset

    # series nFETs, parallel pFETs sharing the output column
    output_n, ground = gate_a - n_offset, gate_b + n_offset
    supply_a, supply_b = gate_a - p_offset, gate_b + p_offset
    nmos = devices.mos(canvas, "n", [gate_a, gate_b], [output_n, ground])
    pmos = devices.mos(canvas, "p", [gate_a, gate_b], [supply_a, middle, supply_b])

    # supplies
    devices.strap(canvas, ground, nmos[ground], 0)
    devices.strap(canvas, supply_a, pmos[supply_a], canvas.row.height)
    devices.strap(canvas, supply_b, pmos[supply_b], canvas.row.height)

    # output: up from the nFET column, across under the pFETs, up the middle column
    half = rules["M1.a"] / 2
    jog_top = pmos[middle][0] - rules["M1.b"]
    jog_bottom = jog_top - rules["M1.a"]
    canvas.pin("Y", output_n - half, nmos[output_n][0], output_n + half, jog_top)
    canvas.pin("Y", output_n - half, jog_bottom, middle + half, jog_top)
    canvas.pin("Y", middle - half, jog_bottom, middle + half, pmos[middle][1])

    # inputs below the jog
    contact_y = devices.gate_contact_height(canvas, nmos[ground])
    bottom = contact_y - rules["Cnt.a"] / 2 - rules["M1.c1"]
    for name, x in (("A", gate_a), ("B", gate_b)):
        left, right = devices.gate(canvas, x, contact_y)
        canvas.pin(name, left, bottom, right, jog_bottom - rules["M1.b"])
