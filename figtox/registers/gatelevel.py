import argparse
import os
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

CHIP = "figtox_testchip"
ARRAY = "figtox_dac_array"
KIT = "sg13g2_"
ROOT = Path(__file__).resolve().parent.parent.parent
BLOCKS = ROOT / "block"
ARRAY_MODEL = ROOT / "tests/cases/figtox_dac_array_model.v"
KIT_PADS = "ihp-sg13g2/libs.ref/sg13g2_io/verilog/sg13g2_io.v"
MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)

# chip ports held at the rails by the bench
HIGH = ("VDD", "IOVDD")
LOW = ("VSS", "IOVSS")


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


def escaped(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def port_groups(module):
    """{port: (direction, width)} of the module's ports, in their order."""
    groups = {}
    for bit, direction in module.directions.items():
        name = bit.split("[")[0]
        _, width = groups.get(name, (direction, 0))
        groups[name] = (direction, width + 1)
    return groups


def chip_bench(module, stages=ENABLE_BITS):
    arrays = [one for one in module.instances if one.cell == ARRAY]
    if len(arrays) != 1:
        raise GateLevelError(f"{module.name} holds {len(arrays)} instances of {ARRAY}, not one")
    groups = port_groups(module)
    needed = [port for port in ("ECLK", "SDI", "RESET_B") if groups.get(port, ("",))[0] != "input"]
    needed += [port for port in HIGH + LOW if port not in groups]
    if needed:
        raise GateLevelError(f"{module.name} has no {', '.join(needed)} among its pad ports")
    cells = f"chip.{escaped(arrays[0].name)}.on"

    lines = ["`timescale 1ns/1ps", "module bench;"]
    for port, (direction, width) in groups.items():
        vector = f"[{width - 1}:0] " if width > 1 else ""
        if port in HIGH:
            lines.append(f"  supply1 {port};")
        elif port in LOW:
            lines.append(f"  supply0 {port};")
        elif direction == "input":
            # the kit's pad model joins pad and padres by two assignments, which hold an unknown
            # unless the board drives the pad harder than they do
            lines += [f"  reg {vector}{port}_level = 0;", f"  wire {vector}{port};",
                      f"  assign (supply1, supply0) {port} = {port}_level;"]
        else:
            lines.append(f"  wire {vector}{port};")
    lines += ["  integer errors = 0;", "",
              f"  {module.name} chip ({', '.join(f'.{port}({port})' for port in groups)});", "",
              "  task tick;", f"    begin #({PERIOD / 2}) ECLK_level = 1; #({PERIOD / 2}) ECLK_level = 0; end", "  endtask", "",
              f"  task check(input integer loaded, input [{stages - 1}:0] expected);",
              "    integer k;",
              f"    for (k = 0; k < {stages}; k = k + 1)",
              f"      if ({cells}[k] !== expected[k]) begin",
              "        errors = errors + 1;",
              "        if (loaded < 0)",
              f'          $display("wrong: after RESET_B, cell %0d reads %b, expected %b", k, {cells}[k], expected[k]);',
              f"        else if (loaded == {stages})",
              f'          $display("wrong: loaded every cell, cell %0d reads %b, expected %b", k, {cells}[k], expected[k]);',
              "        else",
              f'          $display("wrong: loaded cell %0d, cell %0d reads %b, expected %b", loaded, k, {cells}[k], expected[k]);',
              "      end", "  endtask", "",
              "  initial begin", "    RESET_B_level = 1;", f"    #({PERIOD / 2}) RESET_B_level = 0;",
              f"    #({PERIOD / 2}) check(-1, {stages}'b0);", "    RESET_B_level = 1;"]

    # one cell a code, then every cell, then RESET_B; the first bit shifted in lands in stage 0
    words = [[int(stage == cell) for stage in range(stages)] for cell in range(stages)] + [[1] * stages]
    for loaded, word in enumerate(words):
        for stage in range(stages):
            lines += [f"    SDI_level = 1'b{word[stage]};", "    tick;"]
        lines.append(f"    check({loaded}, {literal(word)});")
    lines += [f"    RESET_B_level = 0; #({PERIOD / 2});", f"    check(-1, {stages}'b0);", "    RESET_B_level = 1;",
              '    $display("result: %0d errors", errors);', "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def kit_pads():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GateLevelError("PDK_ROOT is not set, so the kit's pad models cannot be found")
    return Path(root) / KIT_PADS


def defined(path):
    return set(MODULE.findall(path.read_text()))


def cell_models(cells, models):
    missing = [cell for cell in cells if not (models / f"{cell}.v").is_file()]
    if missing:
        raise GateLevelError(f"no model in {models} for {', '.join(missing)}")
    return [models / f"{cell}.v" for cell in cells]


def supplied(path, name, work):
    """The block's source, with the supply ports that the chip connects and the flow leaves out of the source;
    the cells' models do not use them."""
    text = path.read_text()
    header = re.search(rf"(\bmodule\s+{name}\s*\()([^)]*)(\)\s*;)", text)
    if not header:
        raise GateLevelError(f"cannot find the header of {name} in {path}")
    ports = [port.strip() for port in header[2].split(",")]
    added = [port for port in ("VDD", "VSS") if port not in ports]
    if not added:
        return path
    copy = work / "blocks" / path.name
    copy.parent.mkdir(parents=True, exist_ok=True)
    declared = "".join(f"\n  inout {port};" for port in added)
    copy.write_text(text[:header.start()] + header[1] + ", ".join(ports + added) + header[3] + declared + text[header.end():])
    return copy


def chip_sources(module, models, blocks, array_model, pads, work):
    """The model files of the chip's pads, structures and cells."""
    cells = sorted({one.cell for one in module.instances})
    kit = [cell for cell in cells if cell.startswith(KIT)]
    if not pads.is_file():
        raise GateLevelError(f"the kit's pad models {pads} are missing")
    missing = sorted(set(kit) - defined(pads))
    if missing:
        raise GateLevelError(f"no model in {pads} for {', '.join(missing)}")
    sources = [pads]

    if ARRAY in cells:
        if not array_model.is_file() or ARRAY not in defined(array_model):
            raise GateLevelError(f"no model in {array_model} for {ARRAY}")
        sources.append(array_model)

    found = {}
    for path in sorted(Path(blocks).glob("*/*.v")):
        for name in defined(path):
            found.setdefault(name, path)
    used = set()
    for cell in cells:
        if cell.startswith(KIT) or cell == ARRAY:
            continue
        if cell not in found:
            used.add(cell)
            continue
        try:
            block = read_verilog(found[cell])
        except BlockNetError as error:
            raise GateLevelError(str(error)) from None
        sources.append(supplied(found[cell], cell, work))
        used |= {one.cell for one in block.instances}
    return sources + cell_models(sorted(used), models)


def simulate(netlist, models, work, blocks=BLOCKS, array_model=ARRAY_MODEL, pads=None):
    """(errors, wrong lines) of the netlist's bench, run by Icarus Verilog with the cells' models; the chip top's
    bench also reads the structures' source Verilog from blocks, the array's model and the kit's pad models."""
    netlist, models, work = Path(netlist), Path(models), Path(work)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise GateLevelError(f"{tool} (Icarus Verilog) is not on PATH")
    try:
        module = read_verilog(netlist)
    except BlockNetError as error:
        raise GateLevelError(str(error)) from None
    work.mkdir(parents=True, exist_ok=True)
    if module.name == CHIP:
        sources = chip_sources(module, models, blocks, Path(array_model), Path(pads) if pads else kit_pads(), work)
        text = chip_bench(module)
    elif module.name in BENCHES:
        sources = cell_models(sorted({one.cell for one in module.instances}), models)
        text = BENCHES[module.name](module)
    else:
        raise GateLevelError(f"{netlist} holds {module.name}, which has no bench here ({', '.join(sorted(BENCHES) + [CHIP])})")

    bench = work / f"{module.name}_bench.v"
    bench.write_text(text)
    program = work / f"{module.name}.vvp"
    sources = [str(bench), str(netlist)] + [str(source) for source in sources]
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
                                     description="Check the order of a serial register's bits, or of the chip's enables, in Icarus Verilog.")
    parser.add_argument("netlist", type=Path, help="a register's netlist, such as build/block/capture/6_final.v, "
                                                   "or the chip's, such as block/testchip/testchip.v")
    parser.add_argument("--models", type=Path, default=Path("cells"), help="folder of the cells' Verilog models")
    parser.add_argument("--work", type=Path, default=Path("build/gatelevel"), help="folder of the bench and program")
    parser.add_argument("--blocks", type=Path, default=BLOCKS, help="folder of the structures' source Verilog, for the chip")
    parser.add_argument("--array-model", type=Path, default=ARRAY_MODEL, help="behavioural model of the array, for the chip")
    parser.add_argument("--pads", type=Path, help="the kit's pad models, by default under PDK_ROOT")
    options = parser.parse_args(argv)
    try:
        errors, wrong = simulate(options.netlist, options.models, options.work, options.blocks, options.array_model, options.pads)
    except GateLevelError as error:
        print(f"gatelevel: {error}", file=sys.stderr)
        return 1
    for line in wrong[:8]:
        print(f"wrong: {line}")
    print(f"gatelevel: {options.netlist}: {errors} wrong bits")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
