from figtox.library import devices

# NB = !((R & C) | N) from an AOI21, ON = !NB, SA = !(M & ON) and SB = !(M | NB).
# Gate columns, left to right: N R C | I (the inverter, on NB) | O M (NAND2) | M B (NOR2, B on NB).
# NB reaches the NOR2's gate on Metal2, above the other stages.


def draw(canvas):
    rules, row = canvas.rules, canvas.row
    n_offset = devices.contact_offset(canvas, row.ln)
    p_offset = devices.contact_offset(canvas, row.lp)
    pitch = devices.pitches(canvas)
    steps = [pitch["n"], pitch["p"], pitch["broken_p"], pitch["broken_n"], pitch["p"], pitch["broken_n"], pitch["n"]]
    g_n, g_r, g_c, g_i, g_o, g_ma, g_mb, g_b = devices.gate_row(canvas, steps)

    def between(left, right):
        return devices.between(canvas, left, right)

    # nFETs: VSS N NB R . C VSS I ON | VSS O . M SA | VSS M SB B VSS
    nb_n, ground_ci = between(g_n, g_r), between(g_c, g_i)
    nmos = devices.mos(canvas, "n", [g_n, g_r, g_c, g_i], [g_n - n_offset, nb_n, ground_ci, g_i + n_offset])
    nmos |= devices.mos(canvas, "n", [g_o, g_ma], [g_o - n_offset, g_ma + n_offset])
    sb_n = between(g_mb, g_b)
    nmos |= devices.mos(canvas, "n", [g_mb, g_b], [g_mb - n_offset, sb_n, g_b + n_offset])

    # pFETs: VDD N P R NB C P | VDD I ON | VDD O SA M VDD M . B SB
    strip_top = devices.contacts_top(canvas, "p")
    jumper_bottom = strip_top - rules["M1.a"]
    p_left, nb_p, p_right = between(g_n, g_r), between(g_r, g_c), g_c + p_offset
    pmos = devices.mos(canvas, "p", [g_n, g_r, g_c], [g_n - p_offset, p_left, nb_p, p_right],
                       tops={nb_p: jumper_bottom - rules["M1.b"] - rules["M1.c1"] + rules["Cnt.c"]})
    pmos |= devices.mos(canvas, "p", [g_i], [g_i - p_offset, g_i + p_offset])
    sa_p, supply_m = between(g_o, g_ma), between(g_ma, g_mb)
    pmos |= devices.mos(canvas, "p", [g_o, g_ma, g_mb, g_b], [g_o - p_offset, sa_p, supply_m, g_b + p_offset])

    # supplies
    for column in (g_n - n_offset, ground_ci, g_o - n_offset, g_mb - n_offset, g_b + n_offset):
        devices.strap(canvas, column, nmos[column], 0)
    for column in (g_n - p_offset, g_i - p_offset, g_o - p_offset, supply_m):
        devices.strap(canvas, column, pmos[column], row.height)

    # the AOI21's pull-up node, joined above its output column
    half, half_pin = rules["M1.a"] / 2, rules["pin.width"] / 2
    for column in (p_left, p_right):
        devices.strap(canvas, column, pmos[column], strip_top)
    devices.metal(canvas, p_left - half, jumper_bottom, p_right + half, strip_top)

    # three tracks between the device rows: outputs low, inputs in the middle, NB high
    low = nmos[nb_n][1] + rules["M1.b"]
    low_top = low + rules["M1.a"]
    pad = rules["V1.a"] + 2 * rules["V1.c1"]
    middle_bottom = low_top + rules["M1.b"]
    middle_top = middle_bottom + pad
    high_bottom = middle_top + rules["M1.b"]
    high_top = high_bottom + rules["M1.a"]
    if high_top > pmos[nb_p][0] - rules["M1.b"] + 1e-9:
        raise ValueError(f"{canvas.name}: the tracks between the device rows do not fit")
    middle_y = devices.snap(canvas, (middle_bottom + middle_top) / 2)
    via_bottom = high_top - pad
    via_y = devices.snap(canvas, (via_bottom + high_top) / 2)

    # inputs N, R, C
    for name, column in (("N", g_n), ("R", g_r), ("C", g_c)):
        devices.gate(canvas, column, middle_y)
        canvas.pin(name, column - half_pin, low, column + half_pin, middle_top)

    # NB: both columns, across to the inverter's gate
    devices.strap(canvas, nb_n, nmos[nb_n], high_top)
    devices.strap(canvas, nb_p, pmos[nb_p], high_bottom)
    devices.metal(canvas, nb_n - half, high_bottom, g_i + half_pin, high_top)
    devices.gate(canvas, g_i, via_y)
    devices.metal(canvas, g_i - half_pin, via_bottom, g_i + half_pin, high_top)

    # ON: the inverter's output to the NAND2's gate
    on_n, on_p = g_i + n_offset, g_i + p_offset
    devices.metal(canvas, min(on_n, on_p) - half, nmos[on_n][0], max(on_n, on_p) + half, pmos[on_p][1])
    devices.gate(canvas, g_o, middle_y)
    devices.metal(canvas, on_n - half, middle_bottom, g_o + half_pin, middle_top)

    # SA down from the pFETs and across to the NAND2's last column
    sa_n = g_ma + n_offset
    canvas.pin("SA", sa_p - half, low, sa_p + half, pmos[sa_p][1])
    canvas.pin("SA", sa_p - half, low, sa_n + half, low_top)
    canvas.pin("SA", sa_n - half, nmos[sa_n][0], sa_n + half, low_top)

    # M joins both stages
    for column in (g_ma, g_mb):
        devices.gate(canvas, column, middle_y)
    canvas.pin("M", g_ma - half_pin, middle_bottom, g_mb + half_pin, middle_top)

    # SB up from the nFETs and across to the NOR2's last pFET column
    sb_p = g_b + p_offset
    canvas.pin("SB", sb_n - half, nmos[sb_n][0], sb_n + half, low_top)
    canvas.pin("SB", sb_n - half, low, sb_p + half, low_top)
    canvas.pin("SB", sb_p - half, low, sb_p + half, pmos[sb_p][1])

    # NB on Metal2 to the NOR2's second gate
    devices.gate(canvas, g_b, via_y)
    devices.metal(canvas, g_b - half_pin, middle_bottom, g_b + half_pin, high_top)
    devices.jumper(canvas, g_i, g_b, via_y)
