from figtox.library import devices

# gate columns, left to right: KI (CLKI's inverter) | D MI MF B R (master and its reset) |
# A T SF E (inverter to B, transmission gate, slave) | NR NC (NAND2) | Q | K (CLKB's inverter).
# MI, MF, T and SF are split gates. CLKB reaches them on poly lanes beside the device rows, fed from
# the CLK inverter's drains at the right. CLKI enters at MI and crosses each storage node on a poly
# bridge, and from MF to T on the lower lane. RESET_B crosses B and C on Metal2.


def draw(canvas):
    rules, row = canvas.rules, canvas.row
    n_offset = devices.contact_offset(canvas, row.ln)
    p_offset = devices.contact_offset(canvas, row.lp)
    pitch = devices.pitches(canvas)
    broken = max(pitch["broken_n"], pitch["broken_p"])
    steps = [pitch["broken_n"], pitch["series"], pitch["n"], pitch["series"], pitch["n"], pitch["broken_p"],
             pitch["n"], pitch["n"], pitch["series"], pitch["n"], pitch["p"], pitch["broken_n"], broken]
    g_ki, g_d, g_mi, g_mf, g_b, g_r, g_a, g_t, g_sf, g_e, g_nr, g_nc, g_q, g_k = devices.gate_row(canvas, steps)

    def between(left, right):
        return devices.between(canvas, left, right)

    # nFETs: CLKI KI VSS | G D . MI A MF . B G R VSS A B T C SF . E VSS NR . NC E | VSS Q Q | CLKB K VSS
    clki_n, ground_ki = g_ki - n_offset, g_ki + n_offset
    foot_left, store_m, foot_right, ground_ra = g_d - n_offset, between(g_mi, g_mf), between(g_b, g_r), between(g_r, g_a)
    b_column, c_column, ground_en, e_n = between(g_a, g_t), between(g_t, g_sf), between(g_e, g_nr), g_nc + n_offset
    ground_q, q_n = g_q - n_offset, g_q + n_offset
    clkb_n, ground_k = g_k - n_offset, g_k + n_offset
    nmos = devices.mos(canvas, "n", [g_ki], [clki_n, ground_ki])
    nmos |= devices.mos(canvas, "n", [g_d, g_mi, g_mf, g_b, g_r, g_a, g_t, g_sf, g_e, g_nr, g_nc],
                        [foot_left, store_m, foot_right, ground_ra, b_column, c_column, ground_en, e_n])
    nmos |= devices.mos(canvas, "n", [g_q], [ground_q, q_n])
    nmos |= devices.mos(canvas, "n", [g_k], [clkb_n, ground_k])

    # pFETs: CLKI KI VDD D . MI A MF . B VDD R A' | VDD A B T C SF . E VDD NR E NC VDD Q Q | CLKB K VDD
    clki_p, supply_kd, pull_up = g_ki - p_offset, between(g_ki, g_d), g_r + p_offset
    supply_a, e_p, supply_nq, q_p = g_a - p_offset, between(g_nr, g_nc), between(g_nc, g_q), g_q + p_offset
    clkb_p, supply_k = g_k - p_offset, g_k + p_offset
    pmos = devices.mos(canvas, "p", [g_ki, g_d, g_mi, g_mf, g_b, g_r], [clki_p, supply_kd, store_m, foot_right, pull_up])
    pmos |= devices.mos(canvas, "p", [g_a, g_t, g_sf, g_e, g_nr, g_nc, g_q],
                        [supply_a, b_column, c_column, ground_en, e_p, supply_nq, q_p])
    pmos |= devices.mos(canvas, "p", [g_k], [clkb_p, supply_k])

    # supplies
    for column in (ground_ki, ground_ra, ground_en, ground_q, ground_k):
        devices.strap(canvas, column, nmos[column], 0)
    for column in (supply_kd, foot_right, supply_a, ground_en, supply_nq, supply_k):
        devices.strap(canvas, column, pmos[column], row.height)

    # CLKB lanes, fed at the right through a contact on each
    cap = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    tap_x = between(g_q, g_k)
    devices.lane(canvas, "p", g_ki - row.lp / 2, tap_x + cap)
    devices.lane(canvas, "n", g_ki - row.ln / 2, g_mi + row.ln / 2)
    devices.lane(canvas, "n", g_sf - row.ln / 2, tap_x + cap)
    for column in (g_ki, g_mf, g_t):
        devices.reach(canvas, column, "p")
    for column in (g_ki, g_mi, g_sf):
        devices.reach(canvas, column, "n")
    devices.through(canvas, g_ki)
    for polarity in ("n", "p"):
        devices.tap(canvas, polarity, tap_x)

    # CLKI on poly, across A and C and along the lower lane from MF to T
    devices.lane(canvas, "n", g_mf - row.ln / 2, g_t + row.ln / 2)
    for column in (g_mf, g_t):
        devices.reach(canvas, column, "n")
    devices.bridge(canvas, g_mf, g_mi)
    devices.bridge(canvas, g_t, g_sf)

    # three tracks between the device rows: B and C low, RESET_B in the middle, CLKI, A and E high
    half, half_pin = rules["M1.a"] / 2, rules["pin.width"] / 2
    end = rules["Cnt.a"] / 2 + rules["M1.c1"]
    via_half = rules["V1.a"] / 2 + rules["V1.c"]
    pad = rules["V1.a"] + 2 * rules["V1.c1"]
    low = nmos[store_m][1] + rules["M1.b"]
    low_top = low + rules["M1.a"]
    high_top = pmos[store_m][0] - rules["M1.b"]
    high = high_top - rules["M1.a"]
    middle = low_top + rules["M1.b"]
    middle_top = middle + pad
    if middle_top > high - rules["M1.b"] + 1e-9:
        raise ValueError(f"{canvas.name}: the tracks between the device rows do not fit")
    low_y, middle_y, high_y = (devices.snap(canvas, (bottom + top) / 2)
                               for bottom, top in ((low, low_top), (middle, middle_top), (high, high_top)))

    # CLKI from its inverter to MI, over D
    devices.metal(canvas, min(clki_n, clki_p) - half, nmos[clki_n][0], max(clki_n, clki_p) + half, pmos[clki_p][1])
    devices.gate_contact(canvas, g_mi, high_y)
    devices.metal(canvas, clki_n - half, high, g_mi + end, high_top)

    # D
    devices.gate(canvas, g_d, middle_y)
    canvas.pin("D", g_d - half_pin, low, g_d + half_pin, middle_top)

    # A from the master's drains to the reset pull-up and the inverter
    devices.metal(canvas, store_m - half, nmos[store_m][0], store_m + half, pmos[store_m][1])
    devices.strap(canvas, pull_up, pmos[pull_up], high)
    devices.gate(canvas, g_a, high_y)
    devices.metal(canvas, store_m - half, high, g_a + end, high_top)

    # B from the inverter to the master's feedback gate
    devices.metal(canvas, b_column - half, nmos[b_column][0], b_column + half, pmos[b_column][1])
    devices.gate(canvas, g_b, low_y)
    devices.metal(canvas, g_b - end, low, b_column + half, low_top)

    # G: both feet of the master's clocked inverters, joined below the nFETs
    bottom, bottom_top = devices.outer_track(canvas, "n")
    for column in (foot_left, foot_right):
        devices.strap(canvas, column, nmos[column], bottom)
    devices.metal(canvas, foot_left - half, bottom, foot_right + half, bottom_top)

    # RESET_B at the master's reset gate and at the NAND2, joined on Metal2 over B and C
    for column in (g_r, g_nr):
        devices.gate(canvas, column, middle_y)
    canvas.pin("RESET_B", g_r - half_pin, middle, g_a + via_half, middle_top)
    canvas.pin("RESET_B", g_sf - via_half, middle, g_nr + half_pin, middle_top, label=True)
    devices.jumper(canvas, g_a, g_sf, middle_y)

    # C from the slave's drains to the NAND2
    devices.metal(canvas, c_column - half, nmos[c_column][0], c_column + half, pmos[c_column][1])
    devices.gate(canvas, g_nc, low_y)
    devices.metal(canvas, c_column - half, low, g_nc + end, low_top)

    # E from the NAND2 to the slave's feedback gate and the output inverter
    for column in (g_e, g_q):
        devices.gate(canvas, column, high_y)
    devices.strap(canvas, e_p, pmos[e_p], high)
    devices.strap(canvas, e_n, nmos[e_n], high_top)
    devices.metal(canvas, g_e - end, high, g_q + end, high_top)

    # Q
    canvas.pin("Q", min(q_n, q_p) - half, nmos[q_n][0], max(q_n, q_p) + half, pmos[q_p][1])

    # CLKB: the CLK inverter's drains, out to both lane contacts
    top_bottom, top = devices.outer_track(canvas, "p")
    devices.metal(canvas, min(clkb_n, clkb_p) - half, bottom, max(clkb_n, clkb_p) + half, top)
    devices.metal(canvas, tap_x - end, bottom, clkb_n, bottom_top)
    devices.metal(canvas, tap_x - end, top_bottom, clkb_p, top)

    # CLK
    devices.gate(canvas, g_k, middle_y)
    canvas.pin("CLK", g_k - half_pin, low, g_k + half_pin, middle_top)
