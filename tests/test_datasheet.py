import pytest


from figtox.characterise import datasheet, tables
from figtox.characterise.liberty import LibertyError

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
