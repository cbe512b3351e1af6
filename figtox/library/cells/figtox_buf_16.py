from figtox.library import devices

# An input inverter of four fingers drives sixteen output fingers, all on one diffusion per device row
# (S G Z G S G Z G S, then G X G S eight times over, from the shared supply column). The input
# gates are joined by a poly bar under the Z track, and Z reaches the output gates on that track, so
# the output's drains are joined on the tracks below and above it and meet beyond the last gate.

INPUTS = 4
OUTPUTS = 16


def draw(canvas):
    rules, row = canvas.rules, canvas.row
    n_offset = devices.contact_offset(canvas, row.ln)
    p_offset = devices.contact_offset(canvas, row.lp)
    pitch = devices.pitches(canvas)
    step = max(pitch["n"], pitch["p"])
    gates = devices.gate_row(canvas, [step] * (INPUTS + OUTPUTS - 1))
    inputs, outputs = gates[:INPUTS], gates[INPUTS:]

    # columns: supply and Z in turn over the input stage, then supply and output in turn, supply at both ends
    inner = [devices.between(canvas, left, right) for left, right in zip(gates, gates[1:])]
    ends_n = [gates[0] - n_offset, gates[-1] + n_offset]
    ends_p = [gates[0] - p_offset, gates[-1] + p_offset]
    supplies_n = ends_n[:1] + inner[1::2] + ends_n[1:]
    supplies_p = ends_p[:1] + inner[1::2] + ends_p[1:]
    z_columns = inner[0:INPUTS:2]
    drains = inner[INPUTS::2]
    nmos = devices.mos(canvas, "n", gates, ends_n[:1] + inner + ends_n[1:])
    pmos = devices.mos(canvas, "p", gates, ends_p[:1] + inner + ends_p[1:])

    # supplies
    for column in supplies_n:
        devices.strap(canvas, column, nmos[column], 0)
    for column in supplies_p:
        devices.strap(canvas, column, pmos[column], row.height)

    # three tracks between the device rows: the A pad and X low, Z in the middle, X high
    half, half_pin = rules["M1.a"] / 2, rules["pin.width"] / 2
    low = nmos[drains[0]][1] + rules["M1.b"]
    pad = rules["V1.a"] + 2 * rules["V1.c1"]
    z_bottom = low + pad + rules["M1.b"]
    z_top = z_bottom + rules["M1.a"]
    high_bottom = z_top + rules["M1.b"]
    high_top = high_bottom + rules["M1.a"]
    if high_top > pmos[drains[0]][0] - rules["M1.b"] + 1e-9:
        raise ValueError(f"{canvas.name}: the tracks between the device rows do not fit")

    # the input pad reaches down between the contact columns to meet M1.d, which a Via1 pad alone misses
    a_middle = devices.snap(canvas, low + pad / 2)
    devices.gate(canvas, inputs[0], a_middle)
    a_height = rules.snap_up(rules["M1.d"] / rules["pin.width"])
    canvas.pin("A", inputs[0] - half_pin, round(low + pad - a_height, 4), inputs[0] + half_pin, low + pad)

    # the other input gates, joined to the first by a poly bar under the Z track
    z_middle = devices.snap(canvas, (z_bottom + z_top) / 2)
    for column in inputs[1:]:
        devices.through(canvas, column)
    devices.bar(canvas, inputs[0], inputs[-1], z_middle)

    # Z from both drains of each input column to every output gate
    for column in z_columns:
        devices.metal(canvas, column - half, nmos[column][0], column + half, pmos[column][1])
    for column in outputs:
        devices.gate(canvas, column, z_middle)
    devices.metal(canvas, z_columns[0] - half, z_bottom, outputs[-1] + half_pin, z_top)

    # X: nFET drains up to the low track, pFET drains down to the high track, joined above the last supply column
    joint = supplies_n[-1]
    for column in drains:
        canvas.pin("X", column - half, nmos[column][0], column + half, low + rules["M1.a"])
        canvas.pin("X", column - half, high_bottom, column + half, pmos[column][1])
    canvas.pin("X", drains[0] - half, low, joint + half, low + rules["M1.a"])
    canvas.pin("X", drains[0] - half, high_bottom, joint + half, high_top)
    canvas.pin("X", joint - half, low, joint + half, high_top)
