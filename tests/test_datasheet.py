import math

import pytest


from figtox.characterise import datasheet, session, tables, writer
from figtox.characterise.corners import Corner
from figtox.characterise.liberty import LibertyError
from figtox.library.catalogue import CELLS, Cell

TEMPLATE = """library (test) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("10, 30");
  }
  cell (figtox_inv_1) {
    leakage_power () { when : "!A"; value : 0.5; }
    leakage_power () { when : "A"; value : 2.0; }
    pin (A) { direction : input; rise_capacitance : RISE; fall_capacitance : FALL; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("0.1, 0.3", "0.2, 0.4"); }
        cell_fall (delay_2x2) { values ("0.05, 0.15", "0.1, 0.2"); }
        rise_transition (delay_2x2) { values ("0.1, 0.2", "0.1, 0.2"); }
        fall_transition (delay_2x2) { values ("0.1, 0.2", "0.1, 0.2"); }
      }
    }
  }
}
"""


def liberty(tmp_path, rise="5", fall="5", text=TEMPLATE):
    path = tmp_path / "test.lib"
    path.write_text(text.replace("RISE", rise).replace("FALL", fall))
    return path


def test_interpolation_is_exact_on_a_plane():
    table = ([0.1, 0.3], [10, 30], [[0.1, 0.3], [0.2, 0.4]])
    # delay = 0.5 * slew + 0.01 * load - 0.05
    assert tables.interpolate(table, 0.2, 20) == pytest.approx(0.25)
    assert tables.interpolate(table, 0.1, 30) == pytest.approx(0.3)


def test_fo4_point_worked_by_hand(tmp_path):
    found = datasheet.inverter(liberty(tmp_path))
    # load 20 fF gives a slew of 0.15 ns, so rise = 0.5 * 0.15 + 0.01 * 20 - 0.05
    assert found["load"] == pytest.approx(20)
    assert found["slew"] == pytest.approx(0.15)
    assert found["rise"] == pytest.approx(0.225)
    assert found["fall"] == pytest.approx(0.1125)
    assert found["rise"] != pytest.approx(found["fall"])


@pytest.mark.parametrize("rise, fall", [("5", "4"), ("4", "5")])
def test_greatest_input_capacitance_in_both_orders(tmp_path, rise, fall):
    assert datasheet.inverter(liberty(tmp_path, rise, fall))["capacitance"] == pytest.approx(5)


def test_leakage_states(tmp_path):
    assert datasheet.inverter(liberty(tmp_path))["leakage"] == {"!A": 0.5, "A": 2.0}


def test_missing_arc_fails(tmp_path):
    with pytest.raises(LibertyError, match="no arc"):
        datasheet.inverter(liberty(tmp_path, text=TEMPLATE.replace('related_pin : "A"', 'related_pin : "B"')))


def test_missing_capacitance_fails(tmp_path):
    with pytest.raises(LibertyError, match="no capacitance"):
        datasheet.inverter(liberty(tmp_path, "0", "0"))


def test_garbled_table_fails(tmp_path):
    with pytest.raises(LibertyError, match="does not fit"):
        datasheet.inverter(liberty(tmp_path, text=TEMPLATE.replace('"0.2, 0.4"', '"0.2"')))


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="missing"):
        datasheet.inverter(tmp_path / "absent.lib")


DRIVER = CELLS[datasheet.DRIVER]
CORNER = Corner("typ_3p3V_25C", "tt", 3.3, 25)


def rising(slew, load):
    """A delay that grows in step with the load, in seconds from ns and fF: 0.25 ps a fF, so R = 0.25 ns/pF / ln 2."""
    return (100 + 20 * slew + 0.25 * load) * 1e-12


def driver_liberty(path, board=None, cell=DRIVER, text=("", "")):
    """The driver's tables, falling 20% faster than rising, with the rising delay into the board load at the
    smallest slew replaced by `board` seconds where given."""
    rise = [[rising(slew, load) for load in cell.loads] for slew in session.SLEWS]
    fall = [[0.8 * value for value in row] for row in rise]
    if board is not None:
        rise[0][-1] = board
    arc = session.arcs(cell)[0]
    found = {"arcs": {(arc, 1): {(): {"delay": rise, "transition": rise, "energy": rise}},
                      (arc, 0): {(): {"delay": fall, "transition": fall, "energy": fall}}},
             "capacitance": {"A": {"rise": 2e-14, "fall": 2e-14}}, "leakage": {(0,): 1e-12, (1,): 1e-12}}
    path.write_text(writer.liberty(CORNER, [cell], {cell.name: found}, 0.48, 5.88).replace(*text))
    return path


# the hand figure of the rising edge: the delay at 10 fF and the fastest slew, then 0.25 ps a fF up to 10 pF
HAND = rising(0.02, 10) + 0.25e-12 * 10000


def test_driver_figures_worked_by_hand(tmp_path):
    found = datasheet.driver(driver_liberty(tmp_path / "test.lib"))
    assert found["rise"]["resistance"] == pytest.approx(0.25e-12 / 1e-15 / math.log(2))
    assert found["fall"]["resistance"] == pytest.approx(0.8 * 0.25e-12 / 1e-15 / math.log(2))
    assert found["rise"]["hand"] == pytest.approx(HAND)
    assert found["rise"]["table"] == pytest.approx(rising(0.02, 10000))
    assert datasheet.driver_misses(found) == []


@pytest.mark.parametrize("ratio, misses", [(1.51, ["rise"]), (1.49, []), (1 / 1.51, ["rise"]), (1 / 1.49, [])])
def test_a_table_just_past_the_factor_either_way_fails(tmp_path, ratio, misses):
    found = datasheet.driver(driver_liberty(tmp_path / "test.lib", board=ratio * HAND))
    assert found["rise"]["ratio"] == pytest.approx(ratio, rel=1e-5)
    assert datasheet.driver_misses(found) == misses


def test_driver_missing_cell_table_or_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="has no cell figtox_buf_16"):
        datasheet.driver(liberty(tmp_path))
    with pytest.raises(LibertyError, match="no cell_fall table"):
        datasheet.driver(driver_liberty(tmp_path / "test.lib", text=("cell_fall", "cell_fell")))
    with pytest.raises(LibertyError, match="missing"):
        datasheet.driver(tmp_path / "absent.lib")
    with pytest.raises(LibertyError, match="catalogue has no cell"):
        datasheet.driver(driver_liberty(tmp_path / "test.lib"), "figtox_nosuch_1")


def test_driver_table_on_another_index_fails(tmp_path):
    plain = Cell(DRIVER.name, DRIVER.sites, ("A",), ("X",), {"X": "A"})
    with pytest.raises(LibertyError, match="the cell's index is 10, 30"):
        datasheet.driver(driver_liberty(tmp_path / "test.lib", cell=plain))


def test_driver_delay_that_does_not_grow_fails(tmp_path):
    path = driver_liberty(tmp_path / "test.lib")
    text = path.read_text()
    row = text.index('"', text.index("cell_rise"))
    values = text[row + 1:text.index('"', row + 1)].split(", ")
    values[5] = values[4]
    path.write_text(text[:row + 1] + ", ".join(values) + text[text.index('"', row + 1):])
    with pytest.raises(LibertyError, match="rise delay does not grow"):
        datasheet.driver(path)


def test_driver_print_reads_every_corner_and_fails_on_a_missing_one(tmp_path, capsys):
    for name in ("typ_3p3V_25C", "slow_3p0V_125C", "fast_3p6V_m40C"):
        driver_liberty(tmp_path / f"figtox_{name}.lib")
    assert datasheet.print_driver(tmp_path) == 0
    assert len(capsys.readouterr().out.splitlines()) == 6

    (tmp_path / "figtox_slow_3p0V_125C.lib").unlink()
    assert datasheet.print_driver(tmp_path) == 1
    assert "figtox_slow_3p0V_125C.lib is missing" in capsys.readouterr().err

    driver_liberty(tmp_path / "figtox_slow_3p0V_125C.lib", board=2 * HAND)
    assert datasheet.print_driver(tmp_path) == 1
    assert "slow_3p0V_125C rise" in capsys.readouterr().err
