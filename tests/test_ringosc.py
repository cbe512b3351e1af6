import re
from pathlib import Path

import pytest

from figtox.padout import BOARD, PAD
from figtox.ringosc import bench as ringosc_bench
from figtox.ringosc.bench import RingError
from figtox.routed import blocknet

ROOT = Path(__file__).resolve().parent.parent

# divided_mhz of the bench at the typical corner on the schematic, from the run that doc/ringosc.rst names
SIMULATED_TYPICAL_MHZ = 19.464

# divided_mhz on the extracted routed ring at the slow corner, from the run that doc/ringosc.rst names
ROUTED_SLOW_MHZ = 11.686

VDD = 3.3
EDGE = 0.2e-9


def bench_times():
    """(EN's rise, the run's stop) in seconds, from benches/ringosc.sp."""
    text = (ROOT / "benches/ringosc.sp").read_text()
    enable = re.search(r"^ven en 0 pwl\(0 0 ([\d.]+)n 0 ([\d.]+)n \{vdd\}\)", text, re.M)
    stop = re.search(r"^tran \S+ ([\d.]+)n ", text, re.M)
    assert enable and stop, "benches/ringosc.sp has no EN ramp or tran line of the expected form"
    return (float(enable[1]) + float(enable[2])) / 2 * 1e-9, float(stop[1]) * 1e-9


ENABLE_AT, STOP = bench_times()


def ramp(time, start, vdd=VDD):
    return vdd * min(max((time - start) / EDGE, 0), 1)


def square(time, first, period, vdd=VDD):
    """Low until the first rising edge, then a square wave whose edges cross VDD / 2 at first + k period / 2."""
    if time < first - EDGE / 2:
        return 0.0
    phase = (time - first + EDGE / 2) % period
    return vdd * min(phase / EDGE, 1, max((period / 2 + EDGE - phase) / EDGE, 0))


def wave_file(tmp_path, out, enable=lambda time: ramp(time, ENABLE_AT), step=0.037e-9, stop=STOP):
    lines = [" ".join(ringosc_bench.COLUMNS)]
    for k in range(int(stop / step) + 1):
        time = k * step
        lines.append(f"{time:.6e} {enable(time):.6e} {out(time):.6e}")
    path = tmp_path / "ringosc.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_square_wave_gives_its_frequency_back(tmp_path):
    for megahertz in (12.8, 19.5, 26.3):
        period = 1e-6 / megahertz
        path = wave_file(tmp_path, lambda time: square(time, ENABLE_AT + 0.55 * period, period))
        found = ringosc_bench.measure(*ringosc_bench.read_wave(path), VDD)
        assert found["divided_mhz"] == pytest.approx(megahertz, rel=1e-3)
        assert found["en_low_edges"] == 0 and found["periods"] >= 2


def test_bench_runs_long_enough_for_a_ring_30_percent_slower_than_the_slow_corner(tmp_path):
    # the divider's output first rises half a divided period after EN, once the ring has run 8 periods
    megahertz = 0.7 * ROUTED_SLOW_MHZ
    period = 1e-6 / megahertz
    path = wave_file(tmp_path, lambda time: square(time, ENABLE_AT + 0.5 * period, period))
    found = ringosc_bench.measure(*ringosc_bench.read_wave(path), VDD)
    assert found["divided_mhz"] == pytest.approx(megahertz, rel=1e-3)
    slower = 1e-6 / (0.5 * ROUTED_SLOW_MHZ)
    path = wave_file(tmp_path, lambda time: square(time, ENABLE_AT + 0.5 * slower, slower))
    with pytest.raises(RingError, match="rises 2 times"):
        ringosc_bench.measure(*ringosc_bench.read_wave(path), VDD)


def test_two_rising_edges_are_too_few(tmp_path):
    period = 1e-6 / 12.8
    path = wave_file(tmp_path, lambda time: square(time, ENABLE_AT + 0.55 * period, period), stop=ENABLE_AT + 1.9 * period)
    with pytest.raises(RingError, match="rises 2 times"):
        ringosc_bench.measure(*ringosc_bench.read_wave(path), VDD)


def test_swing_short_of_a_rail_is_no_edge(tmp_path):
    period = 1e-6 / 19.5

    def out(time):
        # a pulse to 0.85 VDD before the wave starts crosses VDD / 2 but reaches no rail band
        return 0.85 * VDD if 20e-9 < time < 21e-9 else square(time, ENABLE_AT + 0.55 * period, period)
    found = ringosc_bench.measure(*ringosc_bench.read_wave(wave_file(tmp_path, out)), VDD)
    assert found["en_low_edges"] == 0


def test_wave_that_toggles_while_en_is_low_is_reported(tmp_path, capsys):
    # edges at 5, 15, 25, 35 and 45 ns come before EN rises
    path = wave_file(tmp_path, lambda time: square(time, 5e-9, 20e-9))
    found = ringosc_bench.measure(*ringosc_bench.read_wave(path), VDD)
    assert found["en_low_edges"] == 5 and found["divided_mhz"] == pytest.approx(50, rel=1e-3)
    assert ringosc_bench.main([str(path), "--vdd", str(VDD)]) == 1
    printed = capsys.readouterr()
    assert "en_low_edges = 5" in printed.out and "while EN is low" in printed.err


def test_clean_wave_prints_the_figures(tmp_path, capsys):
    period = 1e-6 / 19.5
    path = wave_file(tmp_path, lambda time: square(time, ENABLE_AT + 0.55 * period, period))
    assert ringosc_bench.main([str(path), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "en_low_edges = 0" in printed
    assert float(re.search(r"^divided_mhz = (\S+)$", printed, re.M)[1]) == pytest.approx(19.5, rel=1e-3)


def test_en_that_never_rises_fails(tmp_path):
    period = 1e-6 / 19.5
    path = wave_file(tmp_path, lambda time: square(time, ENABLE_AT + 0.55 * period, period), enable=lambda time: 0.0)
    with pytest.raises(RingError, match="EN never rises"):
        ringosc_bench.measure(*ringosc_bench.read_wave(path), VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(RingError, match="wrote no"):
        ringosc_bench.read_wave(tmp_path / "absent.txt")
    period = 1e-6 / 19.5
    path = wave_file(tmp_path, lambda time: square(time, ENABLE_AT + 0.55 * period, period))
    lines = path.read_text().splitlines()

    def garbled(changed, why):
        path.write_text("\n".join(changed) + "\n")
        with pytest.raises(RingError, match=why):
            ringosc_bench.read_wave(path)
    garbled([lines[0].replace("v(out)", "v(other)")] + lines[1:], "columns")
    garbled(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "garbled")
    garbled(lines[:5] + [lines[5] + " 1.0"] + lines[6:], "garbled")
    garbled(lines[:2], "holds 1 row of values")
    garbled([], "columns")
    garbled(lines[:10] + [lines[11], lines[10]] + lines[12:], "backwards")


HAND_LIBERTY = """library (test) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("1, 30");
  }
  cell (figtox_inv_1) {
    pin (A) { direction : input; capacitance : 5; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("0.01, 0.3", "0.01, 0.3"); }
        cell_fall (delay_2x2) { values ("0.008, 0.24", "0.008, 0.24"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
    }
  }
  cell (figtox_nand2_1) {
    pin (A) { direction : input; capacitance : 4; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { values ("0.07, 0.07", "0.07, 0.07"); }
        cell_fall (delay_2x2) { values ("0.06, 0.06", "0.06, 0.06"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
    }
  }
  cell (figtox_dff_1) {
    pin (CLK) { direction : input; clock : true; capacitance : 6; }
  }
}
"""


def test_estimate_worked_by_hand(tmp_path):
    # inverter delays of 0.01 and 0.008 ns per fF: 29 stages at 5 fF, stage30 at 4 + 6 fF, and the NAND2's 0.13 ns
    path = tmp_path / "hand.lib"
    path.write_text(HAND_LIBERTY)
    found = ringosc_bench.estimate(path)
    assert (found["stage_load"], found["tap_load"]) == (5, 10)
    assert found["period"] == pytest.approx(29 * 0.09 + 0.18 + 0.13)
    assert found["divided_mhz"] == pytest.approx(1e3 / (16 * 2.92))


def test_estimate_from_the_typical_liberty_agrees_with_the_bench():
    # a factor of 1.5 either way passes, and a missed factor of 2 in the estimate does not
    estimated = ringosc_bench.estimate(ROOT / "lib/figtox_typ_3p3V_25C.lib")["divided_mhz"]
    assert 1 / 1.5 < estimated / SIMULATED_TYPICAL_MHZ < 1.5


def ring_module():
    return blocknet.read_verilog(ROOT / "block/ringosc/ringosc.v")


def test_deck_ports_follow_the_verilog():
    deck = (ROOT / "benches/ringosc.sp").read_text()
    fields = next(line.split() for line in deck.splitlines() if line.startswith("xdut "))
    assert fields[-1] == "figtox_ringosc"
    assert [name.upper() for name in fields[1:-1]] == ring_module().ports + ["VDD", "VSS"]


def test_deck_loads_out_with_the_pad_and_the_board():
    deck = (ROOT / "benches/ringosc.sp").read_text()
    assert re.search(rf"(?m)^cpad out 0 {PAD:g}p$", deck) and re.search(rf"(?m)^cboard out 0 {BOARD:g}p$", deck)


def test_ring_has_31_inversions_and_an_enable():
    instances = {one.name: one for one in ring_module().instances}
    enable = instances["enable"]
    assert enable.cell == "figtox_nand2_1" and enable.pins["B"] == "EN"
    net, inversions = enable.pins["Y"], 1
    while net != enable.pins["A"]:
        following = [one for one in instances.values() if one.cell == "figtox_inv_1" and one.pins["A"] == net]
        assert len(following) == 1, f"{net} drives {len(following)} ring stages"
        net, inversions = following[0].pins["Y"], inversions + 1
    assert inversions == 31


def test_divider_toggles_and_ripples_to_the_driver():
    instances = {one.name: one for one in ring_module().instances}
    clock = instances["enable"].pins["A"]
    for k in range(4):
        stage, toggle = instances[f"divide{k}"], instances[f"toggle{k}"]
        assert stage.cell == "figtox_dff_1" and toggle.cell == "figtox_inv_1"
        assert toggle.pins["A"] == stage.pins["Q"] and stage.pins["D"] == toggle.pins["Y"]
        assert stage.pins["CLK"] == clock and stage.pins["RESET_B"] == "RESET_B"
        clock = toggle.pins["Y"]
    driver = instances["driver"]
    assert driver.cell == "figtox_buf_16" and driver.pins == {"A": instances["divide3"].pins["Q"], "X": "OUT"}
