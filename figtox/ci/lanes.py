import argparse
import dataclasses
import sys
from pathlib import Path

FIELDS = 6


class LaneError(Exception):
    pass


@dataclasses.dataclass
class Stage:
    lane: str
    name: str
    start: float
    end: float
    processor_s: float
    status: int


@dataclasses.dataclass
class Lane:
    name: str
    stages: list

    @property
    def start(self):
        return min(stage.start for stage in self.stages)

    @property
    def end(self):
        return max(stage.end for stage in self.stages)

    @property
    def processor_s(self):
        return sum(stage.processor_s for stage in self.stages)

    @property
    def failed(self):
        return [stage.name for stage in self.stages if stage.status]


def read_stages(path):
    """Stages of the log that make's timed recipes append to, one tab-separated line each:
    lane, stage, start and end in seconds since the epoch, processor seconds, exit status."""
    path = Path(path)
    if not path.is_file():
        raise LaneError(f"no stage log {path}")
    stages = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split("\t")
        if len(fields) != FIELDS or not fields[0] or not fields[1]:
            raise LaneError(f"{path}:{number}: {FIELDS} tab-separated fields are needed, not {line!r}")
        try:
            start, end, processor = (float(value) for value in fields[2:5])
            status = int(fields[5])
        except ValueError:
            raise LaneError(f"{path}:{number}: a time or status is not a number in {line!r}") from None
        if end < start or processor < 0:
            raise LaneError(f"{path}:{number}: the stage ends before it starts or has negative processor time")
        stages.append(Stage(fields[0], fields[1], start, end, processor, status))
    if not stages:
        raise LaneError(f"{path} holds no stage")
    return stages


def lanes(stages):
    """Lanes in the order that their first stage started."""
    found = {}
    for stage in stages:
        found.setdefault(stage.lane, []).append(stage)
    return sorted((Lane(name, members) for name, members in found.items()), key=lambda lane: (lane.start, lane.name))


def table(stages):
    found = lanes(stages)
    origin = min(lane.start for lane in found)
    rows = [("lane", "stages", "from min", "to min", "wall min", "core-min", "status")]
    for lane in found:
        rows.append((lane.name, str(len(lane.stages)), f"{(lane.start - origin) / 60:.1f}", f"{(lane.end - origin) / 60:.1f}",
                     f"{(lane.end - lane.start) / 60:.1f}", f"{lane.processor_s / 60:.1f}",
                     "failed: " + " ".join(lane.failed) if lane.failed else "ok"))
    wall = max(lane.end for lane in found) - origin
    rows.append(("all", str(len(stages)), "0.0", f"{wall / 60:.1f}", f"{wall / 60:.1f}",
                 f"{sum(lane.processor_s for lane in found) / 60:.1f}", ""))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.ci.lanes",
                                     description="print each lane's wall time and processor time from make's stage log")
    parser.add_argument("log", type=Path)
    options = parser.parse_args(argv)
    try:
        print(table(read_stages(options.log)))
    except LaneError as error:
        print(f"lanes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
