import argparse
import sys
from pathlib import Path

from figtox.registers.verilog import ENABLE_BITS

CHIP = "figtox_testchip"
ANALOG_PAD = "sg13g2_IOPadAnalog"
RING = {"iovdd": "IOVDD", "iovss": "IOVSS", "vdd": "VDD", "vss": "VSS"}
FCW_BITS = 6
PHASE_BITS = 15

# pad port, core net on padres
# a core net never differs from its port only in case, because the chip's schematic is SPICE, which ignores case
INPUTS = [("CLK", "clock"), ("RESET_B", "clear_b")] \
    + [(f"FCW[{bit}]", f"frequency_word[{bit}]") for bit in reversed(range(FCW_BITS))] \
    + [("SCLK", "capture_clock"), ("CAPTURE", "capture_load"), ("ECLK", "enable_clock"), ("SDI", "enable_data"),
       ("EN", "ring_enable"), ("D", "chain_data")]
OUTPUTS = ["SOUT", "OUT", "Q"]
ARRAY_PINS = ["IREF", "IOUT", "IOUTB"]
SUPPLY_PADS = [("VDD", "sg13g2_IOPadVdd"), ("VSS", "sg13g2_IOPadVss"),
               ("IOVDD", "sg13g2_IOPadIOVdd"), ("IOVSS", "sg13g2_IOPadIOVss")]

# module ports in the order of the pad table
PORTS = ["CLK", "RESET_B", "FCW", "SCLK", "CAPTURE", "ECLK", "SDI", "SOUT", "EN", "OUT", "D", "Q",
         "IREF", "IOUT", "IOUTB", "VDD", "VSS", "IOVDD", "IOVSS"]


def instance_name(port):
    return "pad_" + port.lower().replace("[", "").replace("]", "")


def pads():
    """(instance, cell, port, kind) of every pad, in the order of the Verilog."""
    found = [(instance_name(port), ANALOG_PAD, port, "in") for port, _ in INPUTS]
    found += [(instance_name(port), ANALOG_PAD, port, "out") for port in OUTPUTS]
    found += [(instance_name(port), ANALOG_PAD, port, "analog") for port in ARRAY_PINS]
    found += [(instance_name(port), cell, port, "supply") for port, cell in SUPPLY_PADS]
    return found


def bus(name, width):
    """A bus pin's nets, most significant bit first."""
    return "{" + ", ".join(f"{name}[{bit}]" for bit in reversed(range(width))) + "}"


def connect(pins):
    return ", ".join(f".{pin}({net})" for pin, net in pins)


def ring():
    return connect(RING.items())


def testchip():
    supplies = [("VDD", "VDD"), ("VSS", "VSS")]
    captured = "{sync, " + bus("sb", PHASE_BITS)[1:-1] + ", " + bus("sa", PHASE_BITS)[1:-1] + "}"
    lines = [
        "// written by python -m figtox.chip.verilog; do not edit",
        f"module {CHIP} ({', '.join(PORTS)});",
        "  input CLK;",
        "  input RESET_B;",
        f"  input [{FCW_BITS - 1}:0] FCW;",
        "  input SCLK;",
        "  input CAPTURE;",
        "  input ECLK;",
        "  input SDI;",
        "  input EN;",
        "  input D;",
        "  output SOUT;",
        "  output OUT;",
        "  output Q;",
    ]
    lines += [f"  inout {port};" for port in ARRAY_PINS + [port for port, _ in SUPPLY_PADS]]
    lines += [
        "",
        "  wire clock;",
        "  wire clear_b;",
        f"  wire [{FCW_BITS - 1}:0] frequency_word;",
        "  wire capture_clock;",
        "  wire capture_load;",
        "  wire enable_clock;",
        "  wire enable_data;",
        "  wire ring_enable;",
        "  wire chain_data;",
        f"  wire [{PHASE_BITS - 1}:0] sa;",
        f"  wire [{PHASE_BITS - 1}:0] sb;",
        "  wire sync;",
        f"  wire [{ENABLE_BITS - 1}:0] enable;",
        "",
        "  // inputs, each through the pad's secondary protection",
    ]
    for port, net in INPUTS:
        lines.append(f"  {ANALOG_PAD} {instance_name(port)} ({ring()}, .pad({port}), .padres({net}));")
    lines += ["", "  // outputs, driven on the pad pin"]
    for port in OUTPUTS:
        lines.append(f"  {ANALOG_PAD} {instance_name(port)} ({ring()}, .pad({port}), .padres());")
    lines += ["", "  // array pins on the pad pin, because the 587 ohm of padres would drop about 0.7 V at full scale"]
    for port in ARRAY_PINS:
        lines.append(f"  {ANALOG_PAD} {instance_name(port)} ({ring()}, .pad({port}), .padres());")
    lines += ["", "  // supplies, the whole ring at 3.3 V"]
    for port, cell in SUPPLY_PADS:
        lines.append(f"  {cell} {instance_name(port)} ({ring()});")

    structures = [
        ("figtox_dds_frontend", "frontend", [("CLK", "clock"), ("RESET_B", "clear_b"), ("FCW", bus("frequency_word", FCW_BITS)),
                                             ("SYNC", "sync"), ("SA", bus("sa", PHASE_BITS)), ("SB", bus("sb", PHASE_BITS))]),
        ("figtox_ringosc", "ringosc", [("EN", "ring_enable"), ("RESET_B", "clear_b"), ("OUT", "OUT")]),
        ("figtox_shiftreg", "chain", [("CLK", "clock"), ("D", "chain_data"), ("RESET_B", "clear_b"), ("Q", "Q")]),
        ("figtox_capture", "capture", [("SCLK", "capture_clock"), ("CAPTURE", "capture_load"), ("RESET_B", "clear_b"),
                                       ("D", captured), ("SOUT", "SOUT")]),
        ("figtox_enables", "enables", [("ECLK", "enable_clock"), ("SDI", "enable_data"), ("RESET_B", "clear_b"),
                                       ("EN", bus("enable", ENABLE_BITS))]),
        ("figtox_dac_array", "array", [("EN", bus("enable", ENABLE_BITS)), ("IOUT", "IOUT"), ("IOUTB", "IOUTB"), ("IREF", "IREF")]),
    ]
    lines += ["", "  // structures"]
    for cell, name, pins in structures:
        lines.append(f"  {cell} {name} (")
        lines.append(",\n".join(f"    .{pin}({net})" for pin, net in pins + supplies))
        lines.append("  );")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.chip.verilog",
                                     description="Write the test chip's Verilog: its pads and its structures.")
    parser.add_argument("--out", type=Path, default=Path("block/testchip/testchip.v"))
    options = parser.parse_args(argv)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(testchip())
    print(f"wrote {options.out} with {len(pads())} pads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
