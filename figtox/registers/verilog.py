import argparse
import sys
from pathlib import Path

FLOP = "figtox_dff_1"
SELECT = "figtox_mux2_1"
DRIVER = "figtox_buf_16"
BUFFER = "figtox_buf_4"
TIE = "figtox_tie_1"

# capture register: D[14:0] = SA[14:0], D[29:15] = SB[14:0], D[30] = SYNC, as the chip top wires them
CAPTURE_BITS = 31
ENABLE_BITS = 15

# registers a reset or select buffer drives
GROUP = 8


def groups(count, group=GROUP):
    return -(-count // group)


def capture(bits=CAPTURE_BITS):
    """CAPTURE high loads D at a rising SCLK; CAPTURE low shifts stage k + 1 into stage k, and stage 0 drives SOUT,
    so D[k] leaves SOUT after k shifts."""
    buffers = groups(bits)
    lines = [
        "module figtox_capture (SCLK, CAPTURE, RESET_B, D, SOUT);",
        "  input SCLK;",
        "  input CAPTURE;",
        "  input RESET_B;",
        f"  input [{bits - 1}:0] D;",
        "  output SOUT;",
        "",
        f"  wire [{bits - 1}:0] stage;",
        f"  wire [{bits - 1}:0] next;",
        f"  wire [{buffers - 1}:0] capture;",
        f"  wire [{buffers - 1}:0] reset_b;",
        "  wire low;",
        "",
        "  // the last stage shifts in a 0",
        f"  {TIE} tie (.HI(), .LO(low));",
        "",
        "  // one select and one reset buffer a group, because one port cannot drive every pin in time",
    ]
    for index in range(buffers):
        lines.append(f"  {BUFFER} capture_buffer{index} (.A(CAPTURE), .X(capture[{index}]));")
    for index in range(buffers):
        lines.append(f"  {BUFFER} reset_buffer{index} (.A(RESET_B), .X(reset_b[{index}]));")
    lines += ["", "  // stages, stage 0 nearest SOUT"]
    for stage in range(bits):
        shifted = "low" if stage == bits - 1 else f"stage[{stage + 1}]"
        group = stage // GROUP
        lines.append(f"  {SELECT} select{stage} (.A0({shifted}), .A1(D[{stage}]), .S(capture[{group}]), .X(next[{stage}]));")
        lines.append(f"  {FLOP} stage{stage} (.D(next[{stage}]), .CLK(SCLK), .RESET_B(reset_b[{group}]), .Q(stage[{stage}]));")
    lines += ["", "  // pad driver", f"  {DRIVER} driver (.A(stage[0]), .X(SOUT));", "endmodule", ""]
    return "\n".join(lines)


def enables(bits=ENABLE_BITS):
    """SDI enters the last stage and each rising ECLK moves stage k + 1 into stage k, so the first of
    bits shifted in lands in stage 0; stage k drives EN[k]."""
    buffers = groups(bits)
    lines = [
        "module figtox_enables (ECLK, SDI, RESET_B, EN);",
        "  input ECLK;",
        "  input SDI;",
        "  input RESET_B;",
        f"  output [{bits - 1}:0] EN;",
        "",
        f"  wire [{buffers - 1}:0] reset_b;",
        "",
        "  // one reset buffer a group",
    ]
    for index in range(buffers):
        lines.append(f"  {BUFFER} reset_buffer{index} (.A(RESET_B), .X(reset_b[{index}]));")
    lines += ["", "  // stages, SDI at the last"]
    for stage in range(bits):
        data = "SDI" if stage == bits - 1 else f"EN[{stage + 1}]"
        lines.append(f"  {FLOP} stage{stage} (.D({data}), .CLK(ECLK), .RESET_B(reset_b[{stage // GROUP}]), .Q(EN[{stage}]));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


WRITERS = {"capture": capture, "enables": enables}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.registers.verilog",
                                     description="Write the structural Verilog of the capture or the enable register.")
    parser.add_argument("register", choices=sorted(WRITERS))
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(WRITERS[options.register]())
    return 0


if __name__ == "__main__":
    sys.exit(main())
