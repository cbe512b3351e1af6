from figtox.library import devices

# XB = !(S ? A1 : A0) from two tristate inverters, X = !XB. Gate columns, left to right:
# S (the inverter to SB) | A0 L R A1 (the tristate pair) | XB (the output inverter).
# L and R are split gates: L is SB on the nFET and S on the pFET, R the reverse. SB crosses
# from L's nFET to R's pFET on a poly bridge, and S reaches the other two halves on the poly lanes.


def draw(canvas):
    rules, row = canvas.rules, canvas.row
    n_offset = devices.contact_offset(canvas, row.ln)
    p_offset = devices.contact_offset(canvas, row.lp)
    pitch = devices.pitches(canvas)
    both = max(pitch["n"], pitch["p"])
    steps = [both, pitch["series"], both, pitch["series"], both]
    g_s, g_a0, g_l, g_r, g_a1, g_x = devices.gate_row(canvas, steps)
    gates = [g_s, g_a0, g_l, g_r, g_a1, g_x]

    def between(left, right):
        return devices.between(canvas, left, right)

    # nFETs: SB S VSS A0 . L XB R . A1 VSS XB X
    sb_n, supply_left, xb, supply_right, x_n = g_s - n_offset, between(g_s, g_a0), between(g_l, g_r), between(g_a1, g_x), g_x + n_offset
    nmos = devices.mos(canvas, "n", gates, [sb_n, supply_left, xb, supply_right, x_n])

    # pFETs: SB S VDD A0 . L XB R . A1 VDD XB X
    sb_p, x_p = g_s - p_offset, g_x + p_offset
    pmos = devices.mos(canvas, "p", gates, [sb_p, supply_left, xb, supply_right, x_p])

    # supplies
    for column in (supply_left, supply_right):
        devices.strap(canvas, column, nmos[column], 0)
        devices.strap(canvas, column, pmos[column], row.height)

    # two tracks between the device rows: SB and XB low, the input pins above
    half, half_pin = rules["M1.a"] / 2, rules["pin.width"] / 2
    end = rules["Cnt.a"] / 2 + rules["M1.c1"]
    pad = rules["V1.a"] + 2 * rules["V1.c1"]
    low = nmos[xb][1] + rules["M1.b"]
    low_top = low + rules["M1.a"]
    high = low_top + rules["M1.b"]
    high_top = pmos[xb][0] - rules["M1.b"]
    if high_top - high < max(pad, rules["M1.d"] / rules["pin.width"]) - 1e-9:
        raise ValueError(f"{canvas.name}: the tracks between the device rows do not fit")
    low_y = devices.snap(canvas, (low + low_top) / 2)
    pad_y = devices.snap(canvas, high + pad / 2)

    # inputs
    for name, column in (("S", g_s), ("A0", g_a0), ("A1", g_a1)):
        devices.gate(canvas, column, pad_y)
        canvas.pin(name, column - half_pin, high, column + half_pin, high_top)

    # S on both lanes, to the pFET of L and the nFET of R
    devices.lane(canvas, "n", g_s - row.ln / 2, g_r + row.ln / 2)
    devices.lane(canvas, "p", g_s - row.lp / 2, g_l + row.lp / 2)
    for column, polarity in ((g_s, "n"), (g_s, "p"), (g_r, "n"), (g_l, "p")):
        devices.reach(canvas, column, polarity)

    # SB from its inverter's drains to the bridge
    devices.metal(canvas, min(sb_n, sb_p) - half, nmos[sb_n][0], max(sb_n, sb_p) + half, pmos[sb_p][1])
    devices.bridge(canvas, g_l, g_r)
    devices.gate_contact(canvas, g_l, low_y)
    devices.metal(canvas, sb_n - half, low, g_l + end, low_top)

    # XB from the pair's drains to the output inverter
    devices.metal(canvas, xb - half, nmos[xb][0], xb + half, pmos[xb][1])
    devices.gate(canvas, g_x, low_y)
    devices.metal(canvas, xb - half, low, g_x + end, low_top)

    # output
    canvas.pin("X", min(x_n, x_p) - half, nmos[x_n][0], max(x_n, x_p) + half, pmos[x_p][1])
