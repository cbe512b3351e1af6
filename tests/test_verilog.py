import itertools
from pathlib import Path

import pytest

from figtox.characterise import session, writer
from figtox.characterise.corners import Corner
from figtox.characterise.liberty import LibertyError
from figtox.library import catalogue, verilog
from figtox.library.catalogue import Cell

MODELS = Path(__file__).resolve().parent.parent / "cells"
NAND = catalogue.CELLS["figtox_nand2_1"]
CORNER = Corner("typ_3p3V_25C", "tt", 3.3, 25)


def made_up(cell):
    """Results with distinct entries, rising along both indexes, each arc and edge its own."""
    arcs, number = {}, 0
    for arc in session.arcs(cell):
        for edge in (0, 1):
            for start in arc.starts[edge]:
                number += 1
                rows = [[number * 1e-11 * (1 + slew + 2 * load) for load in range(len(session.LOADS))]
                        for slew in range(len(session.SLEWS))]
                tables = {"delay": rows, "transition": rows, "energy": rows}
                arcs.setdefault((arc, edge), {})[arc.side(cell.inputs, start)] = tables
    return {"arcs": arcs, "capacitance": {pin: {"rise": 5e-15, "fall": 5e-15} for pin in cell.inputs},
            "leakage": {vector: 1e-12 for vector in itertools.product((0, 1), repeat=len(cell.inputs))}}


def written(tmp_path, cell):
    path = tmp_path / "figtox_typ_3p3V_25C.lib"
    path.write_text(writer.liberty(CORNER, [cell], {cell.name: made_up(cell)}, 0.48, 5.88))
    return path


@pytest.fixture
def lib(tmp_path):
    return written(tmp_path, NAND)


def specify(text):
    return {line.split(")")[0].strip(" ("): [float(value) for value in line.split("= (")[1].rstrip(");").split(",")]
            for line in text.split("\n") if "=>" in line}


def test_specify_lies_inside_its_tables(lib, tmp_path):
    verilog.write([NAND], lib, MODELS, tmp_path / "out")
    delays = specify((tmp_path / "out" / "figtox_nand2_1.v").read_text())
    assert set(delays) == {"A => Y", "B => Y"}
    cell = verilog.read_liberty(lib).first("cell", NAND.name)
    for timing in cell.first("pin", "Y").all("timing"):
        for at, kind in enumerate(("cell_rise", "cell_fall")):
            values = [float(word) for row in timing.first(kind).attributes["values"] for word in row.split(",")]
            assert min(values) <= delays[f"{timing.attributes['related_pin']} => Y"][at] <= max(values)


def test_writing_again_changes_nothing(lib, tmp_path):
    verilog.write([NAND], lib, MODELS, tmp_path / "once")
    verilog.write([NAND], lib, tmp_path / "once", tmp_path / "twice")
    assert (tmp_path / "once" / "figtox_nand2_1.v").read_text() == (tmp_path / "twice" / "figtox_nand2_1.v").read_text()


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="is missing"):
        verilog.write([NAND], tmp_path / "nothing.lib", MODELS, tmp_path / "out")


def test_missing_arc_fails(tmp_path):
    partial = written(tmp_path, Cell(NAND.name, NAND.sites, ("A",), ("Y",), {"Y": "!A"}))
    with pytest.raises(LibertyError, match="no arc from B to Y"):
        verilog.write([NAND], partial, MODELS, tmp_path / "out")
