import argparse
import itertools
import sys
from pathlib import Path

# units of cells 0 to 14, from the reference paper's cosine weights (W = 6, a = b = 2)
WEIGHTS = (6, 13, 13, 13, 12, 12, 10, 10, 9, 8, 7, 5, 4, 3, 1)
CUMULATIVE = tuple(itertools.accumulate(WEIGHTS))
UNITS = 126

# device sizes in um; the unit source is chosen from the kit's mismatch parameters
SOURCE = {"w": 1.0, "l": 4.0}
SWITCH = {"w": 1.0, "l": 0.45}
INVERTER_N = {"w": 1.0, "l": 0.45}
INVERTER_P = {"w": 2.0, "l": 0.40}

PORTS = [f"EN[{cell}]" for cell in range(len(WEIGHTS))] + ["IOUT", "IOUTB", "IREF", "VDD", "VSS"]


class ArrayError(Exception):
    pass


def check(weights=WEIGHTS):
    if sum(weights) != UNITS or any(weight < 1 for weight in weights):
        raise ArrayError(f"the weights {weights} do not give {UNITS} units")


def device(name, drain, gate, source, body, kind, size):
    return f"{name} {drain} {gate} {source} {body} {kind} w={size['w']:.2f}u l={size['l']:.2f}u ng=1 m=1"


def core_lines(weights=WEIGHTS):
    """The reference, every unit's source and switch pair, and each cell's inverter; the net names
    TAIL_K_J and ENB_K are the ones that the layout labels and the benches probe."""
    check(weights)
    lines = [device("XREF", "IREF", "IREF", "VSS", "VSS", "sg13_hv_nmos", SOURCE)]
    for cell, count in enumerate(weights):
        for unit in range(count):
            tail = f"TAIL_{cell}_{unit}"
            lines += [
                device(f"XSOURCE_{cell}_{unit}", tail, "IREF", "VSS", "VSS", "sg13_hv_nmos", SOURCE),
                device(f"XSWITCHA_{cell}_{unit}", "IOUT", f"EN[{cell}]", tail, "VSS", "sg13_hv_nmos", SWITCH),
                device(f"XSWITCHB_{cell}_{unit}", "IOUTB", f"ENB_{cell}", tail, "VSS", "sg13_hv_nmos", SWITCH),
            ]
        lines += [
            device(f"XINVN_{cell}", f"ENB_{cell}", f"EN[{cell}]", "VSS", "VSS", "sg13_hv_nmos", INVERTER_N),
            device(f"XINVP_{cell}", f"ENB_{cell}", f"EN[{cell}]", "VDD", "VDD", "sg13_hv_pmos", INVERTER_P),
        ]
    return lines
