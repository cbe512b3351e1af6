from pathlib import Path

import pytest

from figtox.characterise import combinational, finestep, session
from figtox.characterise.corners import CharacterisationError, LIMITS, corners
from figtox.characterise.liberty import LibertyError
from figtox.library import catalogue

from tests.test_midpoint import XOR, made_up, plane
from figtox.characterise import writer

ROOT = Path(__file__).resolve().parent.parent
NOR = "figtox_nor2_1/B-Y/!A/cell_fall"


def points(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    return finestep.read_points(path)


def test_a_list_is_read_with_spaces_in_the_state():
    found = finestep.read_points(ROOT / "lib/finestep_points.txt")
    assert finestep.Point(NOR, "typ_3p3V_25C", 3.0, 20.0) in found


def test_a_state_of_several_pins_keeps_its_spaces(tmp_path):
    found = points(tmp_path, "# comment\n\nfigtox_cellctl_1/M-SB/!C & !N & R/cell_rise fast_3p6V_m40C 0.8 4.5  # note\n")
    assert found == [finestep.Point("figtox_cellctl_1/M-SB/!C & !N & R/cell_rise", "fast_3p6V_m40C", 0.8, 4.5)]


@pytest.mark.parametrize("text", [f"{NOR} typ_3p3V_25C 3.0\n", f"{NOR} typ_3p3V_25C 3.0 2O\n", "typ_3p3V_25C 3.0 20\n"])
def test_a_garbled_line_fails(tmp_path, text):
    with pytest.raises(CharacterisationError, match="line 1"):
        points(tmp_path, text)


def test_a_missing_or_empty_list_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="missing"):
        finestep.read_points(tmp_path / "none.txt")
    with pytest.raises(CharacterisationError, match="no entry"):
        points(tmp_path, "# only a comment\n")


@pytest.mark.parametrize("name", ["nokit_nor2_1/B-Y/!A/cell_fall", "figtox_nor2_1/B-Y/A/cell_fall",
                                  "figtox_dff_1/CLK-Q/default/cell_rise", "figtox_nor2_1/B-Y/!A/cell_fell"])
def test_a_table_that_is_not_in_the_library_fails(name):
    with pytest.raises(CharacterisationError):
        finestep.table_of(finestep.Point(name, "typ_3p3V_25C", 3.0, 20.0))


def liberty(tmp_path):
    path = tmp_path / "figtox_typ_3p3V_25C.lib"
    path.write_text(writer.liberty(corners(ROOT / LIMITS)[0], [XOR], {XOR.name: made_up(XOR)}, 0.48, 5.88))
    return tmp_path


def test_the_table_entry_is_read_at_its_grid_point(tmp_path):
    point = finestep.Point("figtox_xor2_1/B-X/A/cell_fall", "typ_3p3V_25C", 0.8, 9.0)
    cell, table = finestep.table_of(point)
    assert finestep.entry(point, cell, table, liberty(tmp_path)) == pytest.approx(plane(0.8, 9.0), rel=1e-5)


def test_a_point_between_grid_points_or_a_missing_file_fails(tmp_path):
    between = finestep.Point("figtox_xor2_1/B-X/A/cell_fall", "typ_3p3V_25C", 0.9, 9.0)
    cell, table = finestep.table_of(between)
    with pytest.raises(CharacterisationError, match="no point of the slew index"):
        finestep.entry(between, cell, table, liberty(tmp_path))
    elsewhere = finestep.Point("figtox_xor2_1/B-X/A/cell_fall", "fast_3p6V_m40C", 0.8, 9.0)
    with pytest.raises(LibertyError, match="missing"):
        finestep.entry(elsewhere, cell, table, tmp_path)


def test_halving_stops_once_it_moves_the_figure_by_less_than_the_limit():
    caps = []

    def figures(values):
        def simulate_at(cap):
            caps.append(cap)
            return values[len(caps) - 1]
        return simulate_at

    assert finestep.converged(figures([10e-12, 12e-12, 12.099e-12, 0]), 8e-12, "test") == pytest.approx((12.099e-12, 2e-12, 0.099e-12))
    caps.clear()
    found = finestep.converged(figures([10e-12, 12e-12, 12.101e-12, 12.15e-12]), 8e-12, "test")
    assert found[0] == pytest.approx(12.15e-12) and len(caps) == 4


def test_a_figure_that_never_settles_fails():
    with pytest.raises(CharacterisationError, match="after 10 halvings"):
        finestep.converged(lambda cap: cap * 1000, 1e-10, "test")


def test_just_past_either_allowance_fails():
    assert finestep.judge(105.1e-12, 100e-12)[1] is False
    assert finestep.judge(104.9e-12, 100e-12)[1] is True
    assert finestep.judge(94.9e-12, 100e-12)[1] is False
    assert finestep.judge(-33.2e-12, -30.4e-12)[1] is False
    assert finestep.judge(-32.3e-12, -30.4e-12)[1] is True


def test_the_default_group_takes_the_greatest_state_in_both_orders():
    found = {"a": (70e-12, 1e-12, 0.0), "b": (80e-12, 1e-12, 0.0)}
    assert finestep.greatest(found)[0] == "b"
    assert finestep.greatest(dict(reversed(found.items())))[0] == "b"


def test_printed_figures_are_read_and_garbled_or_unsettled_ones_fail():
    cell, table = finestep.table_of(finestep.Point(NOR, "typ_3p3V_25C", 3.0, 20.0))
    corner = corners(ROOT / LIMITS)[0]
    good = "initial = 3.3e+00\nfinal = 1.0e-03\nfigure = 7.3e-11\n"
    assert finestep.read_figure(good, table, corner, "test") == pytest.approx(7.3e-11)
    for text in ("initial = 3.3e+00\nfinal = 1.0e-03\nfigure = 7.3e-1#\n", "initial = 3.3e+00\nfigure = 7.3e-11\n",
                 "initial = 3.3e+00\nfinal = 0.2e+00\nfigure = 7.3e-11\n"):
        with pytest.raises(CharacterisationError):
            finestep.read_figure(text, table, corner, "test")


def test_the_slow_nor2_entry_converges_and_agrees_with_the_characterisers_bench(tmp_path):
    netlist = ROOT / "build/extracted/figtox_nor2_1.spice"
    assert netlist.exists(), "the NOR2's extracted netlist is missing, and make extract writes it"
    point = finestep.Point(NOR, "typ_3p3V_25C", 3.0, 20.0)
    cell, table = finestep.table_of(point)
    corner = {corner.name: corner for corner in corners(ROOT / LIMITS)}[point.corner]
    start = table.arc.start(cell.inputs, table.side, table.edge)
    job = session.Job("arc", cell, corner, netlist, tmp_path / "finestep", corner.models(), arc=table.arc, edge=table.edge, start=start)
    figure, cap, move = finestep.simulate_state(finestep.StateRun(job, point, table))
    assert abs(move) < finestep.SETTLED and cap < session.length(session.Run(start, "B", 3e-9, 20e-15)) / session.STEPS

    # the table entry that the coarse step gave fails, and the characteriser's resolved run lands within 0.5 ps
    assert finestep.judge(68.57e-12, figure)[1] is False
    run = session.Run(start, "B", 3e-9, 20e-15)
    measured = combinational.measure(session.Job("arc", cell, corner, netlist, tmp_path / "characteriser", corner.models(),
                                                 arc=table.arc, edge=table.edge, start=start), [run])[run][0]
    assert measured == pytest.approx(figure, abs=0.5e-12)
