import itertools

import pytest

from figtox.characterise import midpoint, session, writer
from figtox.characterise.corners import CharacterisationError, Corner
from figtox.characterise.liberty import LibertyError, read_liberty
from figtox.library.catalogue import PAD_LOADS, Cell

CORNER = Corner("typ_3p3V_25C", "tt", 3.3, 25)
XOR = Cell("figtox_xor2_1", 10, ("A", "B"), ("X",), {"X": "A^B"})
PAD = Cell("figtox_buf_16", 36, ("A",), ("X",), {"X": "A"}, loads=PAD_LOADS, drive=16)
POINT, OTHER = (0.5, 10.0), (1.5, 30.0)


def plane(slew, load):
    """A delay that bilinear interpolation reproduces exactly, in seconds from ns and fF."""
    return (20 + 30 * slew + 2 * load) * 1e-12


def made_up(cell):
    arcs = {}
    for arc in session.arcs(cell):
        for edge in (0, 1):
            for start in arc.starts[edge]:
                rows = [[plane(slew, load) for load in cell.loads] for slew in session.SLEWS]
                arcs.setdefault((arc, edge), {})[arc.side(cell.inputs, start)] = {"delay": rows, "transition": rows, "energy": rows}
    return {"arcs": arcs, "capacitance": {pin: {"rise": 5e-15, "fall": 5e-15} for pin in cell.inputs},
            "leakage": {vector: 1e-12 for vector in itertools.product((0, 1), repeat=len(cell.inputs))}}


def liberty(tmp_path, text=None):
    path = tmp_path / "figtox_typ_3p3V_25C.lib"
    path.write_text(text or writer.liberty(CORNER, [XOR], {XOR.name: made_up(XOR)}, 0.48, 5.88))
    whole = read_liberty(path)
    return whole.first("cell", XOR.name), {group.names[0]: group for group in whole.all("lu_table_template")}


def simulated(scale=1.0, slower=None, cell=XOR):
    """What ngspice would give at every midpoint: the plane, with one side state slower where asked."""
    points = midpoint.midpoints(session.SLEWS, cell.loads)
    found = {}
    for arc in session.arcs(cell):
        for side in arc.states(cell.inputs):
            for edge in (0, 1):
                factor = scale * (1.2 if side == slower else 1.0)
                found[arc, side, edge] = {point: (plane(*point) * factor, plane(*point) * factor) for point in points}
    return found


def test_just_past_both_allowances_fails_and_just_inside_passes():
    assert midpoint.judge({POINT: 105.1e-12}, {POINT: 100e-12})[-1] is False
    assert midpoint.judge({POINT: 104.9e-12}, {POINT: 100e-12})[-1] is True
    assert midpoint.judge({POINT: 22.1e-12}, {POINT: 20e-12})[-1] is False
    assert midpoint.judge({POINT: 21.9e-12}, {POINT: 20e-12})[-1] is True
    assert midpoint.judge({POINT: 94.9e-12}, {POINT: 100e-12})[-1] is False


def test_worst_point_in_both_orders():
    table = {POINT: 101e-12, OTHER: 130e-12}
    assert midpoint.judge(table, {POINT: 100e-12, OTHER: 100e-12})[0] == OTHER
    assert midpoint.judge(dict(reversed(table.items())), {OTHER: 100e-12, POINT: 100e-12})[0] == OTHER


def test_points_that_differ_fail():
    with pytest.raises(CharacterisationError, match="same midpoints"):
        midpoint.judge({POINT: 1e-10}, {OTHER: 1e-10})


def test_exact_tables_pass_and_a_slow_state_is_caught_in_its_own_and_the_default_group(tmp_path):
    cell_group, templates = liberty(tmp_path)
    results = midpoint.check(XOR, cell_group, templates, 1e-9, simulated())
    assert len(results) == 2 * 3 * 2 * 2 and all(passed for *_, passed in results)

    # the state with A high is 20% slower than its tables, and the default group keeps the greater of the two
    results = midpoint.check(XOR, cell_group, templates, 1e-9, simulated(slower=(("A", 1),)))
    missed = {table.name for table, *_, passed in results if not passed}
    assert "figtox_xor2_1/B-X/A/cell_rise" in missed and "figtox_xor2_1/B-X/default/cell_rise" in missed
    assert "figtox_xor2_1/B-X/!A/cell_rise" not in missed

    results = midpoint.check(XOR, cell_group, templates, 1e-9, simulated(slower=(("A", 0),)))
    missed = {table.name for table, *_, passed in results if not passed}
    assert "figtox_xor2_1/B-X/!A/cell_fall" in missed and "figtox_xor2_1/B-X/default/cell_fall" in missed
    assert "figtox_xor2_1/B-X/A/cell_fall" not in missed


def test_garbled_table_fails(tmp_path):
    text = writer.liberty(CORNER, [XOR], {XOR.name: made_up(XOR)}, 0.48, 5.88)
    first = text.index("cell_rise")
    row = text.index('"', first)
    garbled = text[:row] + '"0.1, ' + text[row + 1:]
    cell_group, templates = liberty(tmp_path, garbled)
    with pytest.raises(LibertyError, match="does not fit its index"):
        midpoint.check(XOR, cell_group, templates, 1e-9, simulated())


def test_missing_group_fails(tmp_path):
    text = writer.liberty(CORNER, [XOR], {XOR.name: made_up(XOR)}, 0.48, 5.88)
    cell_group, templates = liberty(tmp_path, text.replace('when : "A";', 'when : "A & A";'))
    with pytest.raises(LibertyError, match="no such timing group"):
        midpoint.check(XOR, cell_group, templates, 1e-9, simulated())


def test_listed_misses_must_still_miss(tmp_path):
    cell_group, templates = liberty(tmp_path)
    results = midpoint.check(XOR, cell_group, templates, 1e-9, simulated(scale=1.3))
    names = {table.name for table, *_ in results}
    assert midpoint.verdict(results, names) == []
    assert "is not listed" in midpoint.verdict(results, names - {"figtox_xor2_1/A-X/B/cell_rise"})[0]
    passing = midpoint.check(XOR, cell_group, templates, 1e-9, simulated())
    assert "now passes" in midpoint.verdict(passing, {"figtox_xor2_1/A-X/B/cell_rise"})[0]
    assert "no table" in midpoint.verdict(passing, {"figtox_nokit_1/A-X/B/cell_rise"})[0]


def test_missing_list_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="is missing"):
        midpoint.read_misses(tmp_path / "nothing.txt")
    listed = tmp_path / "misses.txt"
    listed.write_text("# known\nfigtox_xor2_1/A-X/B/cell_rise  # slow input\n\n")
    assert midpoint.read_misses(listed) == {"figtox_xor2_1/A-X/B/cell_rise"}


def test_register_tables_are_checked_with_the_slower_clock_state(tmp_path):
    from figtox.characterise import sequential
    from figtox.library.catalogue import Register
    register = Register("Q", "D", "CLK", "RESET_B")
    cell = Cell("figtox_dff_1", 30, ("D", "CLK", "RESET_B"), ("Q",), {"Q": "IQ"}, register)
    rows = [[plane(slew, load) for load in session.LOADS] for slew in session.SLEWS]
    tables = {"delay": rows, "transition": rows, "energy": rows}
    constraint = [[1e-11] * 4] * 4
    found = {kind: constraint for kind in sequential.CONSTRAINTS}
    found |= {"clock_rise": tables, "clock_fall": tables, "clear": tables,
              "clock_power": {"rise": [1e-14] * len(session.SLEWS), "fall": [1e-14] * len(session.SLEWS)},
              "pulse": {"clock_high": 2e-10, "clock_low": 2e-10, "clear_low": 2e-10},
              "leakage_register": {(("D", 0), ("CLK", 0), ("RESET_B", 1), ("Q", 0)): 1e-11}}
    found |= {pin: {"rise": 3e-15, "fall": 3e-15} for pin in cell.inputs}
    text = writer.liberty(CORNER, [], {}, 0.48, 5.88, (), sequential.templates(),
                                [sequential.register_group(cell, found, 1.0)])
    path = tmp_path / "figtox_typ_3p3V_25C.lib"
    path.write_text(text)
    whole = read_liberty(path)
    group = whole.first("cell", cell.name)
    templates = {item.names[0]: item for item in whole.all("lu_table_template")}
    points = midpoint.midpoints(session.SLEWS, session.LOADS)

    def simulated(slower_clock=None):
        runs = {}
        for kind in ("clock_rise", "clock_fall", "clear"):
            runs[kind] = {}
            for clock in sequential.clocks(kind):
                factor = 1.2 if clock == slower_clock and kind == "clear" else 1.0
                for slew, load in points:
                    runs[kind][clock, round(slew, 9), round(load, 9)] = (plane(slew, load) * factor,) * 3
        return runs

    assert all(passed for *_, passed in midpoint.check_register(cell, group, templates, 1e-9, simulated()))
    missed = {table.name for table, *_, passed in midpoint.check_register(cell, group, templates, 1e-9, simulated(1))
              if not passed}
    assert missed == {"figtox_dff_1/RESET_B/clear/cell_fall", "figtox_dff_1/RESET_B/clear/fall_transition"}


def pad_library(tmp_path, cells, replace=("", "")):
    path = tmp_path / "figtox_typ_3p3V_25C.lib"
    path.write_text(writer.liberty(CORNER, cells, {cell.name: made_up(cell) for cell in cells}, 0.48, 5.88).replace(*replace))
    whole = read_liberty(path)
    return whole, {group.names[0]: group for group in whole.all("lu_table_template")}


def test_a_cell_with_its_own_index_is_checked_at_its_own_midpoints(tmp_path):
    whole, templates = pad_library(tmp_path, [XOR, PAD])
    assert midpoint.cell_points(XOR, templates) == midpoint.midpoints(session.SLEWS, session.LOADS)
    assert midpoint.cell_points(PAD, templates) == midpoint.midpoints(session.SLEWS, PAD_LOADS)
    results = midpoint.check(PAD, whole.first("cell", PAD.name), templates, 1e-9, simulated(cell=PAD))
    assert len(results) == 4 and all(passed for *_, passed in results)


def test_a_table_read_back_with_the_wrong_index_fails(tmp_path):
    # the pad driver's tables written on the library's own index
    plain = Cell(PAD.name, 36, ("A",), ("X",), {"X": "A"})
    whole, templates = pad_library(tmp_path, [plain])
    with pytest.raises(LibertyError, match="figtox_buf_16's is"):
        midpoint.check(PAD, whole.first("cell", PAD.name), templates, 1e-9, simulated(cell=PAD))
    with pytest.raises(LibertyError, match="no template delay_8x8_10000ff"):
        midpoint.cell_points(PAD, templates)

    # its own template, with a last load that is not the cell's
    index = 'index_2 ("10, 30, 100, 300, 1000, 2000, 5000, 10000")'
    whole, templates = pad_library(tmp_path, [PAD], (index, index.replace("10000", "9000")))
    with pytest.raises(LibertyError, match="the template delay_8x8_10000ff: the index is"):
        midpoint.cell_points(PAD, templates)
    with pytest.raises(LibertyError, match="cell_rise: the index is"):
        midpoint.check(PAD, whole.first("cell", PAD.name), templates, 1e-9, simulated(cell=PAD))
