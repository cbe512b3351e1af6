import math
from pathlib import Path


class WaveError(Exception):
    pass


def shown(names):
    return " ".join(names) if len(names) <= 8 else f"{' '.join(names[:4])} ... {names[-1]} ({len(names)} in all)"


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def mismatch(header, wanted):
    """Where the header first parts from the wanted columns."""
    column = next(k for k in range(max(len(header), len(wanted))) if header[k:k + 1] != wanted[k:k + 1])
    if column >= len(header):
        return f"column {column + 1}, {wanted[column]}, is missing"
    if column >= len(wanted):
        return f"column {column + 1}, {header[column]}, is one too many"
    return f"column {column + 1} is {header[column]} where {wanted[column]} should be"


def read_wrdata(path, probes, scale="time", count=None, rising=False):
    """{column: [values]} of the scale and the probes, from an ngspice wrdata file written with wr_singlescale
    and wr_vecnames, whose header must name them in order (in any case). The scale must never fall, and
    with `rising` it must rise at every row. The file must hold `count` rows, or at least two without it."""
    path = Path(path)
    wanted = [scale, *probes]
    if not path.exists():
        raise WaveError(f"ngspice wrote no {path}")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None

    # split on newlines alone, as splitlines() would also break a garbled line at a form feed
    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), 1) if line.strip()]
    if not lines:
        raise WaveError(f"{path} is empty, and it should have the columns {shown(wanted)}")
    header, lowered = [name.lower() for name in lines[0][1]], [name.lower() for name in wanted]
    if header != lowered:
        raise WaveError(f"{path} has the columns {shown(header)}, not {shown(wanted)}, as {mismatch(header, lowered)}")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(wanted):
            raise WaveError(f"{path} is garbled at line {number}, which has {counted(len(words), 'value')} where {len(wanted)} are needed")
        row = []
        for word in words:
            try:
                row.append(float(word))
            except ValueError:
                raise WaveError(f"{path} is garbled at line {number}, where {word[:40]!r} is not a number") from None
            if not math.isfinite(row[-1]):
                raise WaveError(f"{path} is garbled at line {number}, where {word} is not a finite number")
        if rows and row[0] < rows[-1][0]:
            raise WaveError(f"{path} is garbled at line {number}, where {scale} runs backwards from {rows[-1][0]:.10g} to {row[0]:.10g}")
        if rows and rising and row[0] == rows[-1][0]:
            raise WaveError(f"{path} is garbled at line {number}, where {scale} stays at {row[0]:.10g}")
        rows.append(row)

    if count is None and len(rows) < 2:
        raise WaveError(f"{path} holds {counted(len(rows), 'row')} of values, and a waveform needs at least 2")
    if count is not None and len(rows) != count:
        raise WaveError(f"{path} holds {counted(len(rows), 'row')} of values, and it should hold {count}")
    return {name: list(column) for name, column in zip(wanted, zip(*rows))}


def level(volts, vdd):
    """1 or 0 within 10% of a rail, None between."""
    if volts >= 0.9 * vdd:
        return 1
    if volts <= 0.1 * vdd:
        return 0
    return None


def print_errors(wrong, shown=8):
    """The first wrong samples and the count that signoff judges, as a bench's post script prints them."""
    for line in wrong[:shown]:
        print(f"wrong: {line}")
    print(f"errors = {len(wrong)}")
