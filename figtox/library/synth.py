import argparse
import collections
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from figtox.characterise.liberty import LibertyError, read_liberty

TOP = "dds_accumulator"
TIMEOUT = 300
PROVEN = "Induction step proven: SUCCESS!"


class SynthError(Exception):
    pass


def yosys(script, name, work):
    """Run the script with Yosys, keeping it and its log in the work folder."""
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.ys").write_text("\n".join(script) + "\n")
    log = work / f"{name}.log"
    log.unlink(missing_ok=True)

    # each run gets its own short TMPDIR, because yosys-abc hangs when TMPDIR is long and TERM is dumb,
    # and Yosys keeps a cache of each Liberty file there that it can still take for fresh after the file was rewritten
    with tempfile.TemporaryDirectory(dir="/tmp") as scratch:
        try:
            done = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(work / f"{name}.ys")], capture_output=True,
                                  text=True, timeout=TIMEOUT, env=dict(os.environ, TMPDIR=scratch))
        except FileNotFoundError:
            raise SynthError("yosys is not installed") from None
        except subprocess.TimeoutExpired:
            raise SynthError(f"yosys {name} did not finish in {TIMEOUT} s") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0:
        tail = "\n".join((text or done.stdout + done.stderr).strip().splitlines()[-15:])
        raise SynthError(f"yosys {name} failed with exit status {done.returncode}\n{tail}")
    return text


def needed(path, what):
    if not Path(path).is_file():
        raise SynthError(f"the {what} {path} is missing")


def map_design(design, top, lib, work):
    """The design mapped onto the Liberty's cells by Yosys' standard script, written to work/top.v."""
    needed(design, "design")
    needed(lib, "Liberty file")
    netlist = work / f"{top}.v"
    netlist.unlink(missing_ok=True)
    yosys([f"read_verilog {design}",
           f"synth -top {top}",
           f"dfflibmap -liberty {lib}",
           f"abc -liberty {lib}",
           "hilomap -hicell figtox_tie_1 HI -locell figtox_tie_1 LO",
           "opt_clean",
           f"write_verilog -noattr -noexpr {netlist}"], "map", work)
    needed(netlist, "mapped netlist")
    return netlist


def instances(netlist, top, work):
    """The ports and the cells of the top module, as Yosys reads the netlist."""
    needed(netlist, "netlist")
    found = work / "cells.json"
    found.unlink(missing_ok=True)
    yosys([f"read_verilog {netlist}", f"write_json {found}"], "cells", work)
    try:
        modules = json.loads(found.read_text())["modules"]
    except (OSError, ValueError, KeyError) as error:
        raise SynthError(f"the cell list of {netlist} cannot be read: {error}") from None
    if set(modules) != {top}:
        raise SynthError(f"{netlist} must hold module {top} alone, and holds {sorted(modules) or 'none'}")
    return modules[top]["ports"], modules[top]["cells"]


def check_cells(netlist, top, lib, work):
    """Counts of each cell type, when every instance is a FIGTOX cell of the Liberty and every constant comes from a tie cell."""
    try:
        known = {name for cell in read_liberty(Path(lib)).all("cell") for name in cell.names}
    except LibertyError as error:
        raise SynthError(str(error)) from None
    ports, cells = instances(netlist, top, work)
    if not cells:
        raise SynthError(f"{netlist} holds no cells")
    foreign = sorted(f"{name} ({cell['type']})" for name, cell in cells.items()
                     if not cell["type"].startswith("figtox_") or cell["type"] not in known)
    if foreign:
        raise SynthError(f"{netlist} holds cells that are not FIGTOX cells: {', '.join(foreign)}")

    # yosys writes a constant bit as the string "0", "1", "x" or "z" and a net as a number
    tied = [port for port, item in ports.items() if any(isinstance(bit, str) for bit in item["bits"])]
    tied += [f"{name}.{pin}" for name, cell in cells.items()
             for pin, bits in cell["connections"].items() if any(isinstance(bit, str) for bit in bits)]
    if tied:
        raise SynthError(f"{netlist}: {', '.join(sorted(tied))} tied to constants, not to a tie cell")
    return collections.Counter(cell["type"] for cell in cells.values())


def model_files(folders):
    files = sorted(path for folder in folders for path in Path(folder).glob("*.v"))
    if not files:
        raise SynthError(f"no cell models in {', '.join(str(folder) for folder in folders)}")
    return files


def check_equivalent(design, netlist, top, models, work):
    """Prove with Yosys' SAT solver, by induction from the reset state, that the netlist, flattened through the
    cells' models, gives the outputs of the RTL for every input sequence."""
    needed(design, "design")
    needed(netlist, "netlist")

    # a cell without a model stops the hierarchy check in prep, so it can never be taken as a free black box
    text = yosys([f"read_verilog {design}",
                  f"prep -top {top}",
                  f"rename {top} gold",
                  "design -stash gold",
                  f"read_verilog {' '.join(str(path) for path in model_files(models))}",
                  f"read_verilog {netlist}",
                  f"prep -top {top} -flatten",
                  f"rename {top} gate",
                  "design -stash gate",
                  "design -copy-from gold -as gold gold",
                  "design -copy-from gate -as gate gate",
                  "miter -equiv -flatten -make_assert -make_outputs gold gate miter",
                  "hierarchy -top miter",
                  "async2sync",
                  "sat -tempinduct -maxsteps 16 -prove-asserts -set-init-zero -show-ports miter"], "equivalence", work)
    if PROVEN in text:
        return
    failed = re.search(r"model found for base case: FAIL!.*?(Signal Name.*?)(?:\n\s*\n|\Z)", text, re.S)
    if failed:
        raise SynthError(f"{netlist} is not equivalent to {design}, for example at\n{failed[1]}")
    raise SynthError(f"yosys gave no proof result for {netlist}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.library.synth",
                                     description="Map a design onto the library with Yosys and check the netlist.")
    parser.add_argument("--design", type=Path, default=Path(f"tests/cases/{TOP}.v"), help="the RTL")
    parser.add_argument("--top", default=TOP, help="the top module")
    parser.add_argument("--lib", type=Path, default=Path("lib/figtox_typ_3p3V_25C.lib"), help="the Liberty file to map onto")
    parser.add_argument("--models", type=Path, nargs="+", default=[Path("cells")], help="folders of the cells' Verilog models")
    parser.add_argument("--out", type=Path, default=Path("build/synth"), help="folder of the netlist, scripts and logs")
    options = parser.parse_args(argv)
    try:
        netlist = map_design(options.design, options.top, options.lib, options.out)
        counts = check_cells(netlist, options.top, options.lib, options.out)
        check_equivalent(options.design, netlist, options.top, options.models, options.out)
    except SynthError as error:
        print(f"synth: {error}", file=sys.stderr)
        return 1
    listed = ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items()))
    print(f"{netlist}: {sum(counts.values())} FIGTOX cells ({listed}), equivalent to {options.design}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
