from figtox.library import devices

# X = !((A & B) | N) with N = !(A | B). Gate columns, left to right: the NOR's B and A,
# then the AOI's N, A and B. The AOI's pull-up runs VDD, N, P2, then A and B in parallel to X,
# so that both diffusions are unbroken. B's two gates sit on either side of the output, so
# they are joined on Metal2.


def draw(canvas):
    rules, row = canvas.rules, canvas.row
    n_offset = devices.contact_offset(canvas, row.ln)
    p_offset = devices.contact_offset(canvas, row.lp)
    pitch = devices.pitches(canvas)
    gates = devices.gate_row(canvas, [pitch["n"], pitch["n"], pitch["n"], pitch["p"]])
    nor_b, nor_a, aoi_n, aoi_a, aoi_b = gates

    def between(left, right):
        return devices.between(canvas, left, right)

    # nFETs: VSS B N A VSS N X A . B VSS
    ground_left, node_n, ground_middle = nor_b - n_offset, between(nor_b, nor_a), between(nor_a, aoi_n)
    output_n, ground_right = between(aoi_n, aoi_a), aoi_b + n_offset
    nmos = devices.mos(canvas, "n", gates, [ground_left, node_n, ground_middle, output_n, ground_right])

    # pFETs: N B . A VDD N P2 A X B P2, the output column kept under the P2 jumper
    strip_top = devices.contacts_top(canvas, "p")
    jumper_bottom = strip_top - rules["M1.a"]
    node_p, supply, inner, output_p, outer = nor_b - p_offset, ground_middle, output_n, between(aoi_a, aoi_b), aoi_b + p_offset
    pmos = devices.mos(canvas, "p", gates, [node_p, supply, inner, output_p, outer],
                       tops={output_p: jumper_bottom - rules["M1.b"] - rules["M1.c1"] + rules["Cnt.c"]})

    # supplies
    for x in (ground_left, ground_middle, ground_right):
        devices.strap(canvas, x, nmos[x], 0)
    devices.strap(canvas, supply, pmos[supply], row.height)

    # p2 jumper above the output column
    half = rules["M1.a"] / 2
    devices.strap(canvas, inner, pmos[inner], strip_top)
    devices.strap(canvas, outer, pmos[outer], strip_top)
    devices.metal(canvas, inner - half, jumper_bottom, outer + half, strip_top)

    # three tracks between the device rows: B pads and the output, A, then N
    low = nmos[node_n][1] + rules["M1.b"]
    pad = rules["V1.a"] + 2 * rules["V1.c1"]
    a_bottom = low + rules["M1.a"] + rules["M1.b"]
    a_top = a_bottom + pad
    n_bottom = a_top + rules["M1.b"]
    n_top = n_bottom + rules["M1.a"]
    if n_top > pmos[node_p][0] - rules["M1.b"] + 1e-9:
        raise ValueError(f"{canvas.name}: the tracks between the device rows do not fit")

    # output
    canvas.pin("X", output_n - half, nmos[output_n][0], output_n + half, low + rules["M1.a"])
    canvas.pin("X", output_n - half, low, output_p + half, low + rules["M1.a"])
    canvas.pin("X", output_p - half, low, output_p + half, pmos[output_p][1])

    # A joins the NOR's and the AOI's gates
    a_middle = devices.snap(canvas, (a_bottom + a_top) / 2)
    half_pin = rules["pin.width"] / 2
    for x in (nor_a, aoi_a):
        devices.gate(canvas, x, a_middle)
    canvas.pin("A", nor_a - half_pin, a_bottom, aoi_a + half_pin, a_top)

    # N from both columns to the AOI's gate
    n_middle = devices.snap(canvas, (n_bottom + n_top) / 2)
    devices.gate(canvas, aoi_n, n_middle)
    devices.strap(canvas, node_n, nmos[node_n], n_top)
    devices.strap(canvas, node_p, pmos[node_p], n_bottom)
    devices.metal(canvas, node_p - half, n_bottom, aoi_n + half_pin, n_top)

    # B pads joined on Metal2
    b_middle = devices.snap(canvas, low + pad / 2)
    for x in (nor_b, aoi_b):
        devices.gate(canvas, x, b_middle)
        canvas.pin("B", x - half_pin, low, x + half_pin, a_top, label=True)
    devices.jumper(canvas, nor_b, aoi_b, b_middle)
