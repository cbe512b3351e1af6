import argparse
import pathlib
import shutil
import subprocess
import sys
import tempfile

from figtox.chip.layers import RINGS
from figtox.library import rules
from figtox.routed.ringcheck import CheckError, read_report, top_cell

DECK = rules.ROOT / "rules" / "seal.drc"


def deck_settings(table):
    pairs = []
    for name in RINGS:
        number, datatype = table.layer(name)
        pairs.append(f"{name}={number}/{datatype}")
    return {"layers": ",".join(pairs)}


def run_deck(gds, report, table):
    top = top_cell(gds)
    klayout = shutil.which("klayout")
    if klayout is None:
        raise CheckError("klayout is not on PATH")
    if not DECK.is_file():
        raise CheckError(f"the deck {DECK} does not exist")
    settings = {"input": str(gds), "report": str(report), "topcell": top, **deck_settings(table)}
    command = [klayout, "-b", "-r", str(DECK)]
    for name, value in settings.items():
        command += ["-rd", f"{name}={value}"]
    report.unlink(missing_ok=True)
    run = subprocess.run(command, capture_output=True, text=True)
    report.with_suffix(".log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        lines = [line for line in (run.stderr + run.stdout).splitlines() if line.strip()]
        detail = "\n".join(lines[-5:]) or "no output"
        raise CheckError(f"{gds}: klayout exited with {run.returncode} on {DECK.name}:\n{detail}")


def count_markers(found, report):
    missing = [name for name in RINGS if name not in found]
    if missing:
        raise CheckError(f"{report}: the report lacks {', '.join(missing)}")
    return {name: len(found[name]) for name in RINGS}


def check(gds, table, report):
    """Markers of each seal layer; zero for a layer that is one closed ring."""
    gds, report = pathlib.Path(gds), pathlib.Path(report)
    run_deck(gds, report, table)
    return count_markers(read_report(report), report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.chip.sealcheck", description="Closure of the FIGTOX seal ring")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--table", type=pathlib.Path, default=rules.TABLE)
    parser.add_argument("--work", type=pathlib.Path, help="folder for the report and log, kept after the run")
    options = parser.parse_args(argv)

    with tempfile.TemporaryDirectory(prefix="sealcheck") as scratch:
        work = options.work or pathlib.Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        try:
            markers = check(options.gds, rules.load(options.table), work / f"{options.gds.stem}.lyrdb")
        except (rules.RuleError, CheckError) as error:
            print(f"sealcheck: {error}", file=sys.stderr)
            return 1

    for name in RINGS:
        print(f"{options.gds}  {name:<10} {markers[name]}")
    open_layers = [name for name in RINGS if markers[name]]
    for name in open_layers:
        print(f"sealcheck: {options.gds}: {name} is not one closed ring", file=sys.stderr)
    return 1 if open_layers else 0


if __name__ == "__main__":
    sys.exit(main())
