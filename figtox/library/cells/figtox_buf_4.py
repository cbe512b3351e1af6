from figtox.library import devices

# An input inverter of one finger, which keeps the pin at an inverter's capacitance, drives four
# output fingers, all on one diffusion per device row (Z G1 S G2 X G3 S G4 X G5 S). Z reaches the
# output gates on the middle track, so the output's drains are joined on the tracks below and
# above it and meet beyond the last gate.


def draw(canvas):
    rules, row = canvas.rules, canvas.row
    n_offset = devices.contact_offset(canvas, row.ln)
    p_offset = devices.contact_offset(canvas, row.lp)
    pitch = devices.pitches(canvas)
    step = max(pitch["n"], pitch["p"])
    gates = devices.gate_row(canvas, [step] * 4)
    first, outputs = gates[0], gates[1:]

    def between(left, right):
        return devices.between(canvas, left, right)

    # columns: Z, then supply and output in turn, supply at the far end
    inner = [between(left, right) for left, right in zip(gates, gates[1:])]
    supplies_n = inner[0::2] + [gates[-1] + n_offset]
    supplies_p = inner[0::2] + [gates[-1] + p_offset]
    drains = inner[1::2]
    z_n, z_p = first - n_offset, first - p_offset
    nmos = devices.mos(canvas, "n", gates, [z_n] + inner + supplies_n[-1:])
    pmos = devices.mos(canvas, "p", gates, [z_p] + inner + supplies_p[-1:])

    # supplies
    for column in supplies_n:
        devices.strap(canvas, column, nmos[column], 0)
    for column in supplies_p:
        devices.strap(canvas, column, pmos[column], row.height)

    # three tracks between the device rows: the A pad and X low, Z in the middle, X high
    half, half_pin = rules["M1.a"] / 2, rules["pin.width"] / 2
    low = nmos[z_n][1] + rules["M1.b"]
    pad = rules["V1.a"] + 2 * rules["V1.c1"]
    z_bottom = low + pad + rules["M1.b"]
    z_top = z_bottom + rules["M1.a"]
    high_bottom = z_top + rules["M1.b"]
    high_top = high_bottom + rules["M1.a"]
    if high_top > pmos[z_p][0] - rules["M1.b"] + 1e-9:
        raise ValueError(f"{canvas.name}: the tracks between the device rows do not fit")

    # the input pad reaches down between the contact columns to meet M1.d, which a Via1 pad alone misses
    a_middle = devices.snap(canvas, low + pad / 2)
    devices.gate(canvas, first, a_middle)
    a_height = rules.snap_up(rules["M1.d"] / rules["pin.width"])
    canvas.pin("A", first - half_pin, round(low + pad - a_height, 4), first + half_pin, low + pad)

    # Z from both drains over the input to every output gate
    z_middle = devices.snap(canvas, (z_bottom + z_top) / 2)
    devices.metal(canvas, min(z_n, z_p) - half, nmos[z_n][0], max(z_n, z_p) + half, pmos[z_p][1])
    for column in outputs:
        devices.gate(canvas, column, z_middle)
    devices.metal(canvas, z_n - half, z_bottom, outputs[-1] + half_pin, z_top)

    # X: nFET drains up to the low track, pFET drains down to the high track, joined above the last supply column
    joint = supplies_n[-1]
    for column in drains:
        canvas.pin("X", column - half, nmos[column][0], column + half, low + rules["M1.a"])
        canvas.pin("X", column - half, high_bottom, column + half, pmos[column][1])
    canvas.pin("X", drains[0] - half, low, joint + half, low + rules["M1.a"])
    canvas.pin("X", drains[0] - half, high_bottom, joint + half, high_top)
    canvas.pin("X", joint - half, low, joint + half, high_top)
