from figtox.library import devices

# two inverters on one diffusion per device row, sharing the supply column: Z G1 S G2 X


def draw(canvas):
    rules, row = canvas.rules, canvas.row
    n_offset = devices.contact_offset(canvas, row.ln)
    p_offset = devices.contact_offset(canvas, row.lp)
    pitch = devices.pitches(canvas)
    first, second = devices.gate_row(canvas, [max(pitch["n"], pitch["p"])])
    supply = devices.between(canvas, first, second)

    z_n, z_p = first - n_offset, first - p_offset
    x_n, x_p = second + n_offset, second + p_offset
    nmos = devices.mos(canvas, "n", [first, second], [z_n, supply, x_n])
    pmos = devices.mos(canvas, "p", [first, second], [z_p, supply, x_p])

    # supplies
    devices.strap(canvas, supply, nmos[supply], 0)
    devices.strap(canvas, supply, pmos[supply], row.height)

    # output joins both drains
    half, half_pin = rules["M1.a"] / 2, rules["pin.width"] / 2
    canvas.pin("X", min(x_n, x_p) - half, nmos[x_n][0], max(x_n, x_p) + half, pmos[x_p][1])

    # two tracks between the device rows: the A pad low, Z above it
    low = nmos[supply][1] + rules["M1.b"]
    pad = rules["V1.a"] + 2 * rules["V1.c1"]
    z_bottom = low + pad + rules["M1.b"]
    z_top = z_bottom + rules["M1.a"]
    if z_top > pmos[supply][0] - rules["M1.b"] + 1e-9:
        raise ValueError(f"{canvas.name}: the tracks between the device rows do not fit")

    # the input pad reaches down between the contact columns to meet M1.d, which a Via1 pad alone misses
    a_middle = devices.snap(canvas, low + pad / 2)
    devices.gate(canvas, first, a_middle)
    a_height = rules.snap_up(rules["M1.d"] / rules["pin.width"])
    canvas.pin("A", first - half_pin, round(low + pad - a_height, 4), first + half_pin, low + pad)

    # Z from both drains over the input to the second gate
    z_middle = devices.snap(canvas, (z_bottom + z_top) / 2)
    devices.metal(canvas, min(z_n, z_p) - half, nmos[z_n][0], max(z_n, z_p) + half, pmos[z_p][1])
    devices.gate(canvas, second, z_middle)
    devices.metal(canvas, z_n - half, z_bottom, second + half_pin, z_top)
