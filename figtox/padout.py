# the load of a pad output in pF: the board, and the analog pad's pin, whose capacitance python -m figtox.registers.padload
# finds from the kit's pad netlist (0.24 to 0.32 pF) and holds below PAD; signoff cannot place the kit's pad in a
# bench, so the pad is this capacitance there
BOARD = 10
PAD = 0.33


class EyeError(Exception):
    pass


def crossings(times, volts, threshold):
    """(time, 1 rising or 0 falling) of every crossing of the threshold, interpolated between samples."""
    found = []
    for index in range(1, len(times)):
        before, after = volts[index - 1] >= threshold, volts[index] >= threshold
        if before != after:
            share = (threshold - volts[index - 1]) / (volts[index] - volts[index - 1])
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), int(after)))
    return found


def launches(bits):
    """(edge, direction) of every change that the bits ask of the output, from a cleared register."""
    return [(index, bit) for index, (before, bit) in enumerate(zip([0] + bits, bits)) if before != bit]


def delays(found, bits, first_edge, period):
    """(edge, delay in ns) of each change that the bits ask for, from its edge to the first crossing after it in
    its direction. A crossing that no change asks for is a wrong bit, which the strobes count."""
    matched, start = [], 0
    for edge, direction in launches(bits):
        at = first_edge + edge * period
        later = next((index for index in range(start, len(found)) if found[index][0] > at and found[index][1] == direction), None)
        if later is None:
            continue
        matched.append((edge, found[later][0] - at))
        start = later + 1
    return matched


def level_at(times, volts, at, path="the wave"):
    if at > times[-1]:
        raise EyeError(f"{path} ends at {times[-1]:.4g} ns, before the strobe at {at:.4g} ns")
    index = next(index for index, time in enumerate(times) if time >= at)
    if index == 0:
        return volts[0]
    share = 0 if times[index] == times[index - 1] else (at - times[index - 1]) / (times[index] - times[index - 1])
    return volts[index - 1] + share * (volts[index] - volts[index - 1])


def judge(times, volts, vdd, bits, first_edge, period, output="SOUT", path="the wave"):
    """{wrong: [lines], delays: (slowest, fastest) or None, margin: least volts on the right side of VDD/2, or None}.
    Bit k is launched by the clock edge at first_edge + k period, times in ns, and follows a cleared register.
    Each bit is read at the centre of the eye that the slowest and fastest delays leave, against VDD/2."""
    bits = list(bits)
    threshold = vdd / 2
    every = [f"bit {index}, {want} expected, not read: {{}}" for index, want in enumerate(bits)]
    found = crossings(times, volts, threshold)
    if not found:
        return {"wrong": [line.format(f"{output} never crosses VDD/2") for line in every], "delays": None, "margin": None}
    matched = delays(found, bits, first_edge, period)
    if not matched:
        return {"wrong": [line.format("no crossing follows an edge that launches a change") for line in every],
                "delays": None, "margin": None}
    slowest, fastest = max(matched, key=lambda pair: pair[1]), min(matched, key=lambda pair: pair[1])
    if slowest[1] >= period:
        why = f"the change launched by edge {slowest[0]} crosses VDD/2 {slowest[1]:.3f} ns after it, a period or more"
        return {"wrong": [line.format(why) for line in every], "delays": (slowest[1], fastest[1]), "margin": None}

    # both delays lie within a period, so the eye from edge + slowest to the next edge + fastest is open
    strobe = (period + slowest[1] + fastest[1]) / 2
    wrong, margin = [], None
    for index, want in enumerate(bits):
        at = first_edge + index * period + strobe
        volts_there = level_at(times, volts, at, path)
        side = volts_there - threshold if want else threshold - volts_there
        margin = side if margin is None else min(margin, side)
        if side <= 0:
            wrong.append(f"bit {index}, {want} expected, {output} at {volts_there:.3f} V at {at:.2f} ns")
    return {"wrong": wrong, "delays": (slowest[1], fastest[1]), "margin": margin, "strobe": strobe}
