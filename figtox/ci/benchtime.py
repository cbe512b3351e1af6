import argparse
import os
import re
import resource
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

from figtox.characterise.corners import CharacterisationError, KIT, corners
from figtox.characterise.session import ERRORS

LIMITS = Path("signoff/figtox.limits.toml")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIGURES = {
    "points": r"Transient timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
    "iterations": r"Transient iterations = (\d+)",
    "equations": r"Circuit Equations = (\d+)",
    "analysis_s": r"Transient analysis time = ([\d.eE+-]+)",
    "load_s": r"Transient load time = ([\d.eE+-]+)",
    "factor_s": r"Transient factor time = ([\d.eE+-]+)",
    "solve_s": r"Transient solve time = ([\d.eE+-]+)",
}


class BenchTimeError(Exception):
    pass


def seconds(text):
    match = re.fullmatch(r"([\d.]+(?:e[+-]?\d+)?)([fpnum]?)s?", text.lower())
    if not match:
        raise BenchTimeError(f"cannot read the time {text!r}")
    return float(match[1]) * UNITS[match[2]]


def standalone(bench, netlist, corner, options=(), tran=None, lines=(), after=(), own_options=True):
    """The bench as a deck that runs by itself: the corner's models, temperature and supply, the netlist,
    and the bench with its title line dropped. Options go in as .option lines, the bench's own being kept
    unless own_options is false. tran replaces the arguments of the bench's tran command, and lines and
    after go into the control block just ahead of it and after it."""
    body = Path(bench).read_text().splitlines()
    if not own_options:
        body = [line for line in body if not re.match(r"\.options?\s", line.lower())]
    if not body or not body[0].startswith("*"):
        raise BenchTimeError(f"{bench} has no title line")
    found = [index for index, line in enumerate(body) if re.match(r"\s*tran\s", line)]
    if len(found) != 1:
        raise BenchTimeError(f"{bench} holds {len(found)} tran commands, and one is needed")
    deck = [f"{body[0]}, timed at {corner.name}", *corner.models(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    deck += [f".option {option}" for option in options]
    deck.append(f".include {Path(netlist).resolve()}")
    deck += body[1:found[0]] + list(lines) + [f"tran {tran}" if tran else body[found[0]], "rusage all", *after] + body[found[0] + 1:]
    return "\n".join(deck) + "\n"


def stop_time(deck):
    words = next(line.split() for line in deck.splitlines() if re.match(r"\s*tran\s", line))
    if len(words) < 3:
        raise BenchTimeError(f"the tran command '{' '.join(words)}' has no stop time")
    return seconds(words[2])


def run(deck, folder, post=None, vdd=None, measures=()):
    """Runs the deck in its own emptied folder and returns its wall and processor time, its figures from
    ngspice's rusage, the lines that print the named measures, and the output of the post command."""
    startup = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech/ngspice/.spiceinit"
    if not startup.is_file():
        raise BenchTimeError(f"the kit's {startup} is missing; set PDK_ROOT")
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(startup, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"})
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / "ngspice.log").read_text(errors="replace")

    found = {"wall_s": wall, "cpu_s": after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime,
             "stop_ns": stop_time(deck) * 1e9,
             "memory_mb": after.ru_maxrss / 1024, "failed": done.returncode != 0 or bool(ERRORS.search(text))}
    for name, pattern in FIGURES.items():
        match = re.findall(pattern, text)
        found[name] = float(match[-1]) if match else None
    found["rate"] = found["stop_ns"] / wall
    found["measures"] = [line.strip() for line in text.splitlines() if line.split()[:2] in ([name, "="] for name in measures)]
    found["post"] = ""
    if post and not found["failed"]:
        command = post.format(vdd=f"{vdd:g}")
        result = subprocess.run(shlex.split(command), cwd=folder, capture_output=True, text=True)
        found["post"] = (result.stdout + result.stderr).strip()
        found["failed"] = result.returncode != 0
    return found


def summary(name, found):
    parts = [f"{name}:", f"{found['stop_ns']:g} ns in {found['wall_s']:.0f} s wall, {found['cpu_s']:.0f} s processor,",
             f"{found['rate']:.3f} ns/s, {found['memory_mb']:.0f} MB"]
    if found["points"] is not None:
        parts.append(f"{found['points']:.0f} time points, {found['iterations']:.0f} iterations,")
        parts.append(f"transient {found['analysis_s']:.0f} s: load {found['load_s']:.0f} s, factor {found['factor_s']:.0f} s, "
                     f"solve {found['solve_s']:.0f} s")
    if found["failed"]:
        parts.append("FAILED")
    return "\n".join([" ".join(parts)] + found["measures"] + ([found["post"]] if found["post"] else []))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.ci.benchtime",
                                     description="Run a bench of the specification by itself on a netlist and time it.")
    parser.add_argument("bench", type=Path)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--corner", default="typ_3p3V_25C")
    parser.add_argument("--option", action="append", default=[], help="an .option line, e.g. 'klu'; may repeat")
    parser.add_argument("--no-own-options", action="store_true", help="leave out the bench's own .option lines")
    parser.add_argument("--tran", help="arguments of the tran command in place of the bench's, e.g. '10p 150n 0 100p'")
    parser.add_argument("--line", action="append", default=[], help="a control line ahead of tran; may repeat")
    parser.add_argument("--after", action="append", default=[], help="a control line after tran, e.g. a meas; may repeat")
    parser.add_argument("--post", help="command run in the folder after the deck, {vdd} being the corner's supply")
    parser.add_argument("--work", type=Path, required=True, help="folder of the run, emptied first")
    options = parser.parse_args(argv)
    try:
        found = {corner.name: corner for corner in corners(LIMITS)}
        if options.corner not in found:
            raise BenchTimeError(f"{LIMITS} has no corner {options.corner}")
        corner = found[options.corner]
        deck = standalone(options.bench, options.netlist, corner, options.option, options.tran, options.line, options.after,
                                    not options.no_own_options)
        measures = [line.split()[2] for line in options.after if line.split()[:1] == ["meas"] and len(line.split()) > 2]
        result = run(deck, options.work, options.post, corner.vdd, measures)
    except (BenchTimeError, CharacterisationError, OSError) as error:
        print(f"benchtime: {error}", file=sys.stderr)
        return 1
    print(summary(f"{options.work} at {corner.name}", result))
    return 1 if result["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
