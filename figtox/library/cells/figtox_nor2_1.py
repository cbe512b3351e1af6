from figtox.library import devices


def draw(canvas):
    rules = canvas.rules
    middle = canvas.width / 2
    n_offset = devices.contact_offset(canvas, canvas.row.ln)
    p_offset = devices.contact_offset(canvas, canvas.row.lp)
    gate_a, gate_b = middle - n_offset, middle + n_offset

    # parallel nFETs sharing the output column, series pFETs
    ground_a, ground_b = gate_a - n_offset, gate_b + n_offset
    supply, output_p = gate_a - p_offset, gate_b + p_offset
    nmos = devices.mos(canvas, "n", [gate_a, gate_b], [ground_a, middle, ground_b])
    pmos = devices.mos(canvas, "p", [gate_a, gate_b], [supply, output_p])

    # supplies
    devices.strap(canvas, ground_a, nmos[ground_a], 0)
    devices.strap(canvas, ground_b, nmos[ground_b], 0)
    devices.strap(canvas, supply, pmos[supply], canvas.row.height)

    # output: up the middle nFET column, across above the nFETs, up the pFET column
    half = rules["M1.a"] / 2
    jog_bottom = nmos[middle][1] + rules["M1.b"]
    jog_top = jog_bottom + rules["M1.a"]
    canvas.pin("Y", middle - half, nmos[middle][0], middle + half, jog_top)
    canvas.pin("Y", middle - half, jog_bottom, output_p + half, jog_top)
    canvas.pin("Y", output_p - half, jog_bottom, output_p + half, pmos[output_p][1])

    # inputs above the jog
    bottom = jog_top + rules["M1.b"]
    contact_y = devices.snap(canvas, bottom + rules["M1.c1"] + rules["Cnt.a"] / 2)
    for name, x in (("A", gate_a), ("B", gate_b)):
        left, right = devices.gate(canvas, x, contact_y)
        canvas.pin(name, left, bottom, right, pmos[supply][0] - rules["M1.b"])
