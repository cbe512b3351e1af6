import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from figtox.registers.verilog import CAPTURE_BITS, ENABLE_BITS
from figtox.routed.blocknet import BlockNetError, read_verilog

# long enough that every model delay has settled between edges; the order of bits is checked, not timing
PERIOD = 40
RESULT = re.compile(r"^result: (\d+) errors$")
WRONG = re.compile(r"^wrong: .*$")


class GateLevelError(Exception):
    pass


def codes(stages):
    """Words that give every pair of stages different values: stage k carries k + 1 in binary, one bit a word,
    and each word's complement follows it, so every stage is also seen at both levels."""
    found = []
    for bit in range((stages).bit_length()):
        word = [(stage + 1) >> bit & 1 for stage in range(stages)]
        found += [word, [1 - value for value in word]]
    return found


def literal(word):
    """A Verilog constant whose bit k is word[k]."""
    return f"{len(word)}'b" + "".join(str(value) for value in reversed(word))


def supplies(module):
    return "".join(f", .{port}({port.lower()})" for port in ("VDD", "VSS") if port in module.ports)


def capture_bench(module, stages=CAPTURE_BITS):
    lines = ["`timescale 1ns/1ps", "module bench;",
             "  reg SCLK = 0, CAPTURE = 0, RESET_B = 0;", f"  reg [{stages - 1}:0] D = 0;", "  wire SOUT;",
             "  supply1 vdd;", "  supply0 vss;", "  integer errors = 0;", "",
             f"  {module.name} dut (.SCLK(SCLK), .CAPTURE(CAPTURE), .RESET_B(RESET_B), .D(D), .SOUT(SOUT){supplies(module)});", "",
             "  task tick;", f"    begin #({PERIOD / 2}) SCLK = 1; #({PERIOD / 2}) SCLK = 0; end", "  endtask", "",
             "  task read(input integer code, input integer stage, input expected);",
             "    if (SOUT !== expected) begin",
             "      errors = errors + 1;",
             '      $display("wrong: word %0d, bit %0d read %b, expected %b", code, stage, SOUT, expected);',
             "    end", "  endtask", "",
             "  initial begin", f"    #({PERIOD}) RESET_B = 1;"]
    for number, word in enumerate(codes(stages)):
        lines += [f"    D = {literal(word)}; CAPTURE = 1;", "    tick;", "    CAPTURE = 0;"]
        for stage in range(stages):
            lines.append(f"    read({number}, {stage}, 1'b{word[stage]});")
            if stage < stages - 1:
                lines.append("    tick;")
    lines += ['    $display("result: %0d errors", errors);', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def enables_bench(module, stages=ENABLE_BITS):
    lines = ["`timescale 1ns/1ps", "module bench;",
             "  reg ECLK = 0, SDI = 0, RESET_B = 0;", f"  wire [{stages - 1}:0] EN;",
             "  supply1 vdd;", "  supply0 vss;", "  integer errors = 0;", "",
             f"  {module.name} dut (.ECLK(ECLK), .SDI(SDI), .RESET_B(RESET_B), .EN(EN){supplies(module)});", "",
             "  task tick;", f"    begin #({PERIOD / 2}) ECLK = 1; #({PERIOD / 2}) ECLK = 0; end", "  endtask", "",
             f"  task check(input integer code, input [{stages - 1}:0] expected);",
             "    integer stage;",
             f"    for (stage = 0; stage < {stages}; stage = stage + 1)",
             "      if (EN[stage] !== expected[stage]) begin",
             "        errors = errors + 1;",
             '        $display("wrong: code %0d, stage %0d holds %b, expected %b", code, stage, EN[stage], expected[stage]);',
             "      end", "  endtask", "",
             "  initial begin", f"    #({PERIOD}) RESET_B = 1;"]
    everything = codes(stages)
    for number, word in enumerate(everything):
        # the first bit shifted in lands in stage 0
        for stage in range(stages):
            lines += [f"    SDI = 1'b{word[stage]};", "    tick;"]
        lines.append(f"    check({number}, {literal(word)});")
    lines += [f"    RESET_B = 0; #({PERIOD / 2});", f"    check({len(everything)}, {stages}'b0);", "    RESET_B = 1;",
              '    $display("result: %0d errors", errors);', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


BENCHES = {"figtox_capture": capture_bench, "figtox_enables": enables_bench}


def simulate(netlist, models, work):
    """(errors, wrong lines) of the netlist's bench, run by Icarus Verilog with the cells' models."""
    netlist, models, work = Path(netlist), Path(models), Path(work)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise GateLevelError(f"{tool} (Icarus Verilog) is not on PATH")
    try:
        module = read_verilog(netlist)
    except BlockNetError as error:
        raise GateLevelError(str(error)) from None
    if module.name not in BENCHES:
        raise GateLevelError(f"{netlist} holds {module.name}, which has no bench here ({', '.join(sorted(BENCHES))})")
    cells = sorted({one.cell for one in module.instances})
    missing = [cell for cell in cells if not (models / f"{cell}.v").is_file()]
    if missing:
        raise GateLevelError(f"no model in {models} for {', '.join(missing)}")

    work.mkdir(parents=True, exist_ok=True)
    bench = work / f"{module.name}_bench.v"
    bench.write_text(BENCHES[module.name](module))
    program = work / f"{module.name}.vvp"
    sources = [str(bench), str(netlist)] + [str(models / f"{cell}.v") for cell in cells]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "bench"] + sources, capture_output=True, text=True)
    if built.returncode:
        raise GateLevelError(f"iverilog failed on {netlist}:\n{(built.stdout + built.stderr)[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if run.returncode:
        raise GateLevelError(f"vvp failed on {netlist}:\n{(run.stdout + run.stderr)[-2000:]}")

    wrong, result = [], None
    for line in run.stdout.splitlines():
        if WRONG.match(line):
            wrong.append(line.removeprefix("wrong: "))
        elif (found := RESULT.match(line)):
            if result is not None:
                raise GateLevelError(f"the bench of {netlist} printed two results")
            result = int(found[1])
        elif line.strip() and not line.startswith(("VCD info", f"{program}:")) and "$finish" not in line:
            raise GateLevelError(f"cannot read the bench's line {line!r}")
    if result is None:
        raise GateLevelError(f"the bench of {netlist} printed no result")
    if result != len(wrong):
        raise GateLevelError(f"the bench of {netlist} counted {result} errors and printed {len(wrong)}")
    return result, wrong


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.registers.gatelevel",
                                     description="Check the order of a serial register's bits in Icarus Verilog.")
    parser.add_argument("netlist", type=Path, help="the register's netlist, such as build/block/capture/6_final.v")
    parser.add_argument("--models", type=Path, default=Path("cells"), help="folder of the cells' Verilog models")
    parser.add_argument("--work", type=Path, default=Path("build/gatelevel"), help="folder of the bench and program")
    options = parser.parse_args(argv)
    try:
        errors, wrong = simulate(options.netlist, options.models, options.work)
    except GateLevelError as error:
        print(f"gatelevel: {error}", file=sys.stderr)
        return 1
    for line in wrong[:8]:
        print(f"wrong: {line}")
    print(f"gatelevel: {options.netlist}: {errors} wrong bits")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
