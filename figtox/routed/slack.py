import argparse
import dataclasses
import re
import sys
from pathlib import Path

from figtox.characterise.liberty import LibertyError, read_liberty
from figtox.characterise.tables import interpolate, lookup

# the hand figure leaves out wire delays and slew degradation on wires, so it may differ from the timer's
# by this share of the data path's delay
TOLERANCE = 0.1

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"^\s*(?P<numbers>(?:{NUMBER}\s+)+)(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^)]+)\)\s*$")
STEP = re.compile(rf"^\s*(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+(?:[\^v]\s+)?(?P<what>[a-z].*?)\s*$")
TOTAL = re.compile(rf"^\s*(?P<time>{NUMBER})\s+(?P<what>data arrival time|data required time)\s*$")
SLACK = re.compile(rf"^\s*(?P<slack>{NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$")
HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type|Corner): (.*)$")
STEPS = ("clock clk (rise edge)", "clock source latency", "clock network delay (propagated)", "clock network delay (ideal)",
         "clock uncertainty", "clock reconvergence pessimism", "output external delay", "input external delay",
         "library setup time", "library recovery time", "library hold time", "library removal time")


class SlackError(Exception):
    pass


@dataclasses.dataclass
class Point:
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    time: float
    cap: float = None


@dataclasses.dataclass
class TimingPath:
    headers: dict
    arrival: list = dataclasses.field(default_factory=list)  # points and steps up to the data arrival time
    required: list = dataclasses.field(default_factory=list)
    arrival_time: float = None
    required_time: float = None
    slack: float = None


def parse(text, where="the report"):
    """Every path of an OpenSTA report_checks in full_clock_expanded form with the slew, cap and input_pins fields."""
    paths, path, side = [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"} or stripped.split() == ["Cap", "Slew", "Delay", "Time", "Description"]:
            continue
        found = HEADER.match(stripped)
        if found:
            if found[1] == "Startpoint":
                path, side = TimingPath({}), "arrival"
                paths.append(path)
            if path is None:
                raise SlackError(f"{where}, line {number}: {found[1]} before any Startpoint")
            path.headers[found[1]] = found[2]
            continue
        if path is None:
            raise SlackError(f"{where}, line {number}: cannot read {stripped!r}")
        if (found := POINT.match(line)):
            numbers = [float(value) for value in found["numbers"].split()]
            if len(numbers) not in (3, 4):
                raise SlackError(f"{where}, line {number}: a pin line with {len(numbers)} numbers")
            cap = numbers.pop(0) if len(numbers) == 4 else None
            getattr(path, side).append(Point(found["pin"], found["cell"], found["edge"], *numbers, cap=cap))
        elif (found := TOTAL.match(line)):
            if found["what"] == "data arrival time":
                if side == "arrival":
                    path.arrival_time, side = float(found["time"]), "required"
            elif side == "required" and path.required_time is None:
                path.required_time, side = float(found["time"]), "done"
        elif (found := STEP.match(line)) and found["what"] in STEPS:
            getattr(path, side).append((found["what"], float(found["delay"])))
        elif (found := SLACK.match(line)):
            path.slack = float(found["slack"])
        else:
            raise SlackError(f"{where}, line {number}: cannot read {stripped!r}")
    if not paths:
        raise SlackError(f"{where} holds no path")
    for path in paths:
        if None in (path.arrival_time, path.required_time, path.slack):
            raise SlackError(f"{where}: the path to {path.headers.get('Endpoint')} has no arrival, required time or slack")
    return paths


def worst_setup(paths):
    """The path of the least slack among those of a clock's group, which end at a setup check or an output port."""
    setup = [path for path in paths if path.headers.get("Path Group") not in ("asynchronous", "gated clock", None)
             and path.headers.get("Path Type") == "max"]
    if not setup:
        raise SlackError("the report holds no setup path")
    return min(setup, key=lambda path: path.slack)


class Library:
    def __init__(self, path):
        try:
            self.whole = read_liberty(Path(path))
        except LibertyError as error:
            raise SlackError(str(error)) from None
        self.path = path
        self.templates = {group.names[0]: group for group in self.whole.all("lu_table_template")}

    def timing(self, cell_name, output, related, types):
        cell = self.whole.first("cell", cell_name)
        if cell is None:
            raise SlackError(f"{self.path} has no cell {cell_name}")
        pin = cell.first("pin", output)
        if pin is None:
            raise SlackError(f"{self.path}: {cell_name} has no pin {output}")
        for group in pin.all("timing"):
            if (group.attributes.get("related_pin", "").strip('"') == related and "when" not in group.attributes
                    and group.attributes.get("timing_type", "combinational") in types):
                return group
        raise SlackError(f"{self.path}: {cell_name} has no {' or '.join(types)} arc from {related} to {output}")

    def register(self, name):
        cell = self.whole.first("cell", name)
        return cell is not None and cell.first("ff") is not None

    def table(self, group, kind):
        try:
            return lookup(group, kind, self.templates)
        except LibertyError as error:
            raise SlackError(str(error)) from None

    def delay(self, cell, related, output, edge, slew, load):
        group = self.timing(cell, output, related, ("combinational", "rising_edge", "falling_edge"))
        return interpolate(self.table(group, "cell_rise" if edge == "^" else "cell_fall"), slew, load)

    def setup(self, cell, data, clock, edge, data_slew, clock_slew):
        group = self.timing(cell, data, clock, ("setup_rising",))
        return interpolate(self.table(group, "rise_constraint" if edge == "^" else "fall_constraint"), data_slew, clock_slew)


def arcs(points, library, where):
    """(instance, cell, from, to, edge, Liberty delay, timer delay) for each cell on a run of points, with the
    input pin's slew and the output pin's load; the first point is a clock or data port, or a register's clock pin."""
    found, previous = [], None
    for point in points:
        instance, _, pin = point.pin.rpartition("/")
        if point.cell in ("in", "out"):
            previous = None
            continue
        if point.cap is None:
            previous = (instance, pin, point)
            continue
        if previous is None or previous[0] != instance:
            raise SlackError(f"{where}: {point.pin} has no input pin of its own instance before it")
        delay = library.delay(point.cell, previous[1], pin, point.edge, previous[2].slew, point.cap)
        found.append((instance, point.cell, previous[1], pin, point.edge, delay, point.delay))
        previous = None
    return found


def hand(path, library):
    """The path's slack summed by hand from the Liberty tables, with the timer's slews and loads."""
    where = f"the path to {path.headers['Endpoint']}"
    launch_points = [point for point in path.arrival if isinstance(point, Point)]
    steps = dict(step for step in path.arrival if not isinstance(step, Point))
    if "input external delay" in steps:
        raise SlackError(f"{where} starts at an input port, and the hand sum covers paths that start at a register")
    start = next((index for index, point in enumerate(launch_points) if library.register(point.cell)), None)
    if start is None:
        raise SlackError(f"{where} has no register's clock pin")
    clock = arcs(launch_points[:start], library, where)
    data = arcs(launch_points[start:], library, where)
    launch_edge = steps.get("clock clk (rise edge)", 0.0)
    clock_latency = sum(arc[5] for arc in clock)
    arrival = launch_edge + clock_latency + sum(arc[5] for arc in data)

    capture_points = [point for point in path.required if isinstance(point, Point)]
    capture_steps = dict(step for step in path.required if not isinstance(step, Point))
    if "clock clk (rise edge)" not in capture_steps:
        raise SlackError(f"{where} has no capture edge")
    capture = arcs(capture_points, library, where)
    required = capture_steps["clock clk (rise edge)"] + sum(arc[5] for arc in capture)
    required += capture_steps.get("clock uncertainty", 0.0) + capture_steps.get("clock reconvergence pessimism", 0.0)
    if "output external delay" in capture_steps:
        required += capture_steps["output external delay"]
        setup = None
    elif "library setup time" in capture_steps:
        end = launch_points[-1]
        clock_pin = capture_points[-1] if capture_points else None
        if clock_pin is None or not clock_pin.pin.endswith("/CLK"):
            raise SlackError(f"{where} has no capture clock pin")
        instance, _, pin = end.pin.rpartition("/")
        setup = library.setup(end.cell, pin, "CLK", end.edge, end.slew, clock_pin.slew)
        required -= setup
    else:
        raise SlackError(f"{where} ends at neither an output port nor a setup check")
    return {"clock": clock, "data": data, "capture": capture, "setup": setup, "arrival": arrival, "required": required,
            "slack": required - arrival, "data_delay": sum(arc[5] for arc in data)}


def compare(path, library, tolerance=TOLERANCE):
    """(lines, agreed) of the hand sum against the timer's slack."""
    figures = hand(path, library)
    lines = [f"path: {path.headers['Startpoint']} to {path.headers['Endpoint']} ({path.headers.get('Corner', '')})",
             f"{'instance':<24} {'cell':<18} {'arc':<12} {'edge':<5} {'Liberty ns':>10} {'timer ns':>9}"]
    for part in ("clock", "data", "capture"):
        for instance, cell, start, end, edge, delay, timer in figures[part]:
            edge_name = "rise" if edge == "^" else "fall"
            lines.append(f"{instance:<24} {cell:<18} {start + '->' + end:<12} {edge_name:<5} {delay:>10.4f} {timer:>9.4f}")
    if figures["setup"] is not None:
        lines.append(f"setup time from the Liberty: {figures['setup']:.4f} ns")
    difference = figures["slack"] - path.slack
    allowed = tolerance * figures["data_delay"]
    lines += [f"data path by hand: {figures['data_delay']:.4f} ns",
              f"slack by hand: {figures['slack']:.4f} ns, by the timer: {path.slack:.4f} ns, difference {difference:+.4f} ns "
              f"(at most {allowed:.4f} ns, {tolerance:.0%} of the data path)"]
    return lines, abs(difference) <= allowed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.routed.slack",
                                     description="Sum the worst setup path of a timing report by hand from the Liberty tables.")
    parser.add_argument("report", type=Path, help="report_checks -format full_clock_expanded -fields {slew cap input_pins}")
    parser.add_argument("--lib", type=Path, required=True, help="the Liberty file of the report's corner")
    options = parser.parse_args(argv)
    try:
        if not options.report.exists():
            raise SlackError(f"the report {options.report} is missing")
        paths = parse(options.report.read_text(), str(options.report))
        lines, agreed = compare(worst_setup(paths), Library(options.lib))
    except SlackError as error:
        print(f"slack: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if not agreed:
        print("slack: the hand sum and the timer disagree", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
