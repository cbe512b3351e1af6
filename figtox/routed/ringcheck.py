import argparse
import dataclasses
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

import klayout.db as db

from figtox.library import rules

DECK = rules.ROOT / "rules" / "guard_ring.drc"
RULES = ("GR.width", "GR.gap", "GR.well", "GR.pitch", "GR.closed", "GR.isolation")
MEASURE = "measure.GR.gap"
MEASURE_SPAN = 2.0
LAYERS = {"activ": "Activ", "cont": "Cont", "psd": "pSD", "nwell": "NWell", "thickgateox": "ThickGateOx"}
VALUES = {
    "gr_width": "GR.width",
    "gr_gap": "GR.gap",
    "gr_well": "GR.well",
    "gr_pitch": "GR.pitch",
    "gr_closed": "GR.closed",
    "gr_isolation": "GR.isolation",
    "cnt_a": "Cnt.a",
}
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
EDGE = rf"\({NUMBER},{NUMBER};{NUMBER},{NUMBER}\)"
EDGE_PAIR = re.compile(rf"edge-pair: {EDGE}[/|]{EDGE}")


class CheckError(Exception):
    pass


@dataclasses.dataclass
class Result:
    gds: pathlib.Path
    report: pathlib.Path
    markers: dict
    least_gap: float = None

    @property
    def passed(self):
        return all(self.markers[rule] == 0 for rule in RULES)


def deck_settings(table):
    settings = {name: repr(table[entry]) for name, entry in VALUES.items()}
    for name, layer in LAYERS.items():
        number, datatype = table.layer(layer)
        settings[name] = f"{number}/{datatype}"
    return settings


def top_cell(gds):
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise CheckError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds}: not a readable layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{gds}: needs exactly one top cell, has {names}")
    return tops[0].name


def run_deck(gds, report, table, measure=False):
    top = top_cell(gds)
    klayout = shutil.which("klayout")
    if klayout is None:
        raise CheckError("klayout is not on PATH")
    if not DECK.is_file():
        raise CheckError(f"the deck {DECK} does not exist")
    settings = {"input": str(gds), "report": str(report), "topcell": top, **deck_settings(table)}
    if measure:
        settings.update(measure="1", measure_span=repr(MEASURE_SPAN))
    command = [klayout, "-b", "-r", str(DECK)]
    for name, value in settings.items():
        command += ["-rd", f"{name}={value}"]
    report.unlink(missing_ok=True)
    run = subprocess.run(command, capture_output=True, text=True)
    log = report.with_suffix(".log")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        lines = [line for line in (run.stderr + run.stdout).splitlines() if line.strip()]
        detail = "\n".join(lines[-5:]) or "no output"
        raise CheckError(f"{gds}: klayout exited with {run.returncode} on {DECK.name}:\n{detail}")


def read_report(report):
    """Category name to its items, each a list of value texts, for every category of a .lyrdb report."""
    report = pathlib.Path(report)
    try:
        root = ElementTree.parse(report).getroot()
    except FileNotFoundError:
        raise CheckError(f"{report}: the report was not written") from None
    except ElementTree.ParseError as error:
        raise CheckError(f"{report}: the report is not readable: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise CheckError(f"{report}: not a KLayout report database")

    found = {}
    for category in root.find("categories").findall("category"):
        name = category.findtext("name")
        if not name:
            raise CheckError(f"{report}: a category without a name")
        found[name] = []
    for item in root.find("items").findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in found:
            raise CheckError(f"{report}: an item of category {name!r}, which the report does not list")
        found[name].append([value.text or "" for value in item.iter("value")])
    return found


def count_markers(found, report):
    missing = [rule for rule in RULES if rule not in found]
    if missing:
        raise CheckError(f"{report}: the report lacks {', '.join(missing)}")
    return {rule: len(found[rule]) for rule in RULES}


def segment_distance(first, second):
    (ax, ay, bx, by), (cx, cy, dx, dy) = first, second

    def side(px, py, qx, qy, rx, ry):
        return (qx - px) * (ry - py) - (qy - py) * (rx - px)

    crossing = side(ax, ay, bx, by, cx, cy) * side(ax, ay, bx, by, dx, dy) < 0 and (
        side(cx, cy, dx, dy, ax, ay) * side(cx, cy, dx, dy, bx, by) < 0
    )
    if crossing:
        return 0.0

    def to_segment(px, py, qx, qy, rx, ry):
        length = (rx - qx) ** 2 + (ry - qy) ** 2
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - qx) * (rx - qx) + (py - qy) * (ry - qy)) / length))
        return math.hypot(px - qx - t * (rx - qx), py - qy - t * (ry - qy))

    return min(
        to_segment(ax, ay, cx, cy, dx, dy),
        to_segment(bx, by, cx, cy, dx, dy),
        to_segment(cx, cy, ax, ay, bx, by),
        to_segment(dx, dy, ax, ay, bx, by),
    )


def least_gap(found, report):
    if MEASURE not in found:
        raise CheckError(f"{report}: the report lacks {MEASURE}")
    distances = []
    for values in found[MEASURE]:
        pair = EDGE_PAIR.fullmatch(" ".join(values).strip())
        if pair is None:
            raise CheckError(f"{report}: {MEASURE} holds {values!r}, which is not one edge pair")
        numbers = [float(number) for number in pair.groups()]
        distances.append(segment_distance(numbers[:4], numbers[4:]))
    if not distances:
        raise CheckError(f"{report}: no gap below GR.gap + {MEASURE_SPAN} um was measured")
    return round(min(distances), 6)


def check(gds, table, report, measure=False):
    gds, report = pathlib.Path(gds), pathlib.Path(report)
    run_deck(gds, report, table, measure)
    found = read_report(report)
    result = Result(gds, report, count_markers(found, report))
    if measure:
        result.least_gap = least_gap(found, report)
    return result


def compare_gap(gap, expected, source):
    if abs(gap - expected) > 0.001 + 1e-9:
        raise CheckError(f"{source} has a least gap of {gap:.3f} um, not the {expected:.3f} um expected")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.routed.ringcheck", description="Guard-ring DRC of FIGTOX layouts")
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    parser.add_argument("--table", type=pathlib.Path, default=rules.TABLE)
    parser.add_argument("--work", type=pathlib.Path, help="folder for the reports and logs, kept after the run")
    parser.add_argument("--measure", action="store_true", help="also print the least gap from a ring to what it encloses")
    parser.add_argument("--expect-gap", type=float, metavar="UM", nargs="?", const=math.nan,
                        help="with --measure, fail unless every least gap is this (the table's GR.gap when no value "
                             "is given), within 1 nm")
    options = parser.parse_args(argv)
    if options.expect_gap is not None and not options.measure:
        parser.error("--expect-gap needs --measure")

    try:
        table = rules.load(options.table)
    except rules.RuleError as error:
        print(f"ringcheck: {error}", file=sys.stderr)
        return 1
    if options.expect_gap is not None and math.isnan(options.expect_gap):
        options.expect_gap = table["GR.gap"]

    with tempfile.TemporaryDirectory(prefix="ringcheck") as scratch:
        work = options.work or pathlib.Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        failed = False
        stems = [gds.stem for gds in options.gds]
        for index, gds in enumerate(options.gds):
            name = gds.stem if stems.count(gds.stem) == 1 else f"{gds.stem}-{index}"
            report = work / f"{name}.lyrdb"
            try:
                run_deck(gds, report, table, options.measure)
                found = read_report(report)
                markers = count_markers(found, report)
            except CheckError as error:
                print(f"ringcheck: {error}", file=sys.stderr)
                failed = True
                continue

            for rule in RULES:
                print(f"{gds}  {rule:<13} {markers[rule]}")
            if any(markers.values()):
                bad = ", ".join(rule for rule in RULES if markers[rule])
                where = f", see {report}" if options.work else ""
                print(f"ringcheck: {gds} has markers on {bad}{where}", file=sys.stderr)
                failed = True

            if options.measure:
                try:
                    gap = least_gap(found, report)
                except CheckError as error:
                    print(f"ringcheck: {error}", file=sys.stderr)
                    failed = True
                    continue
                print(f"{gds}  least gap {gap:.3f} um")
                if options.expect_gap is not None:
                    try:
                        compare_gap(gap, options.expect_gap, gds)
                    except CheckError as error:
                        print(f"ringcheck: {error}", file=sys.stderr)
                        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
