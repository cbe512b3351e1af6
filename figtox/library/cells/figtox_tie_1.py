from figtox.library import devices


def draw(canvas):
    rules, row = canvas.rules, canvas.row
    middle = canvas.width / 2
    n_offset = devices.contact_offset(canvas, row.ln)
    p_offset = devices.contact_offset(canvas, row.lp)

    # the nFET holds LO down with its gate on HI, the pFET holds HI up with its gate on LO
    ground, low_drain = middle - n_offset, middle + n_offset
    high_drain, supply = middle - p_offset, middle + p_offset
    nmos = devices.mos(canvas, "n", [middle], [ground, low_drain])
    pmos = devices.mos(canvas, "p", [middle], [high_drain, supply])
    devices.strap(canvas, ground, nmos[ground], 0)
    devices.strap(canvas, supply, pmos[supply], row.height)

    # split gate: each half is contacted on its own side of the gap
    half, half_pin = rules["M1.a"] / 2, rules["pin.width"] / 2
    low_bottom = nmos[low_drain][1] + rules["M1.b"]
    low_top = low_bottom + rules["M1.a"]
    high_top = pmos[high_drain][0] - rules["M1.b"]
    high_bottom = high_top - rules["M1.a"]
    low_contact = devices.snap(canvas, (low_bottom + low_top) / 2)
    high_contact = devices.snap(canvas, (high_bottom + high_top) / 2)
    devices.split_gate(canvas, middle, low_contact, high_contact)

    # HI down the pFET's drain column to the nFET's gate, LO up the nFET's drain column to the pFET's gate
    canvas.pin("HI", high_drain - half, low_bottom, high_drain + half, pmos[high_drain][1])
    canvas.pin("HI", high_drain - half, low_bottom, middle + half_pin, low_top)
    canvas.pin("LO", low_drain - half, nmos[low_drain][0], low_drain + half, high_top)
    canvas.pin("LO", middle - half_pin, high_bottom, low_drain + half, high_top)
