from figtox.library import devices

# R1 = !NOR(A1, A2), R2 = A1 through two inverters, R3 = !NAND(A1, A2).
# Gate columns, left to right: G1 (R1's inverter) | A2 A1 (NOR2) A1 A2 (NAND2) | G3 (R3's inverter) | Z G2.
# The four NOR2 and NAND2 gates share one space between the outputs, and A1 reaches the
# third inverter's gate on Metal2.


def draw(canvas):
    rules, row = canvas.rules, canvas.row
    n_offset = devices.contact_offset(canvas, row.ln)
    p_offset = devices.contact_offset(canvas, row.lp)
    pitch = devices.pitches(canvas)
    steps = [pitch["broken_p"], pitch["n"], pitch["n"], pitch["p"], pitch["broken_n"], pitch["broken_n"], pitch["n"]]
    g1, nor_a2, nor_a1, nand_a1, nand_a2, g3, gz, g2 = devices.gate_row(canvas, steps)

    def between(left, right):
        return devices.between(canvas, left, right)

    # nFETs: R1 G1 VSS A2 X A1 VSS A1 . A2 Y | VSS G3 R3 | Z GZ VSS G2 R2
    r1_n, x_n, y_n = g1 - n_offset, between(nor_a2, nor_a1), nand_a2 + n_offset
    nmos = devices.mos(canvas, "n", [g1, nor_a2, nor_a1, nand_a1, nand_a2],
                       [r1_n, between(g1, nor_a2), x_n, between(nor_a1, nand_a1), y_n])
    r3_n = g3 + n_offset
    nmos |= devices.mos(canvas, "n", [g3], [g3 - n_offset, r3_n])
    z_n, r2_n = gz - n_offset, g2 + n_offset
    nmos |= devices.mos(canvas, "n", [gz, g2], [z_n, between(gz, g2), r2_n])

    # pFETs: R1 G1 VDD | X A2 . A1 VDD A1 Y A2 VDD G3 R3 | Z GZ VDD G2 R2
    r1_p, x_p, y_p = g1 - p_offset, nor_a2 - p_offset, between(nand_a1, nand_a2)
    pmos = devices.mos(canvas, "p", [g1], [r1_p, g1 + p_offset])
    r3_p = g3 + p_offset
    pmos |= devices.mos(canvas, "p", [nor_a2, nor_a1, nand_a1, nand_a2, g3],
                        [x_p, between(nor_a1, nand_a1), y_p, between(nand_a2, g3), r3_p])
    z_p, r2_p = gz - p_offset, g2 + p_offset
    pmos |= devices.mos(canvas, "p", [gz, g2], [z_p, between(gz, g2), r2_p])

    # supplies
    for column in (between(g1, nor_a2), between(nor_a1, nand_a1), g3 - n_offset, between(gz, g2)):
        devices.strap(canvas, column, nmos[column], 0)
    for column in (g1 + p_offset, between(nor_a1, nand_a1), between(nand_a2, g3), between(gz, g2)):
        devices.strap(canvas, column, pmos[column], row.height)

    # outputs run the height of the device rows
    half, half_pin = rules["M1.a"] / 2, rules["pin.width"] / 2
    for name, (n, p) in (("R1", (r1_n, r1_p)), ("R3", (r3_n, r3_p)), ("R2", (r2_n, r2_p))):
        canvas.pin(name, min(n, p) - half, nmos[n][0], max(n, p) + half, pmos[p][1])
    devices.metal(canvas, min(z_n, z_p) - half, nmos[z_n][0], max(z_n, z_p) + half, pmos[z_p][1])

    # three tracks between the device rows: A1 pads, A2, then Y and Z
    low = nmos[x_n][1] + rules["M1.b"]
    pad = rules["V1.a"] + 2 * rules["V1.c1"]
    low_top = low + pad
    middle_bottom = low_top + rules["M1.b"]
    middle_top = middle_bottom + rules["M1.a"]
    high_bottom = middle_top + rules["M1.b"]
    high_top = high_bottom + rules["M1.a"]
    if high_top > pmos[y_p][0] - rules["M1.b"] + 1e-9:
        raise ValueError(f"{canvas.name}: the tracks between the device rows do not fit")
    low_y = devices.snap(canvas, (low + low_top) / 2)
    middle_y = devices.snap(canvas, (middle_bottom + middle_top) / 2)
    high_y = devices.snap(canvas, (high_bottom + high_top) / 2)

    # X: up from the nFETs, across under A2 to the pFET column and G1
    devices.gate(canvas, g1, low_y)
    devices.strap(canvas, x_n, nmos[x_n], low)
    devices.strap(canvas, x_p, pmos[x_p], low)
    devices.metal(canvas, g1 - half_pin, low, x_n + half, low + rules["M1.a"])
    devices.metal(canvas, g1 - half_pin, low, g1 + half_pin, low_top)

    # A1 on the inner pair, A2 around it
    for column in (nor_a1, nand_a1):
        devices.gate(canvas, column, low_y)
    canvas.pin("A1", nor_a1 - half_pin, low, nand_a1 + half_pin, low_top)
    for column in (nor_a2, nand_a2):
        devices.gate(canvas, column, middle_y)
    canvas.pin("A2", nor_a2 - half_pin, middle_bottom, nand_a2 + half_pin, middle_top)

    # Y: down from the pFETs, across above A2 to the last NAND2 column, on to G3
    devices.strap(canvas, y_p, pmos[y_p], high_bottom)
    devices.metal(canvas, y_p - half, high_bottom, y_n + half, high_top)
    devices.strap(canvas, y_n, nmos[y_n], high_top)
    devices.gate(canvas, g3, middle_y)
    devices.metal(canvas, y_n - half, middle_bottom, g3 + half_pin, middle_top)

    # Z to G2, above GZ's pad
    devices.gate(canvas, g2, high_y)
    devices.metal(canvas, min(z_n, z_p) - half, high_bottom, g2 + half_pin, high_top)
    devices.gate(canvas, gz, low_y)
    canvas.pin("A1", gz - half_pin, low, gz + half_pin, middle_top, label=True)

    # A1 on Metal2 to GZ
    devices.jumper(canvas, nand_a1, gz, low_y)
