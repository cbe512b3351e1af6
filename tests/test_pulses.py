import pytest

from figtox import characterise, pulses
from figtox.characterise import CharacterisationError

CORNER = characterise.Corner("typ_3p3V_25C", "tt", 3.3, 25)


def test_the_pulse_is_as_wide_as_asked_between_its_50_percent_points():
    source = pulses.sources("clock_high", 150e-12, 3.3)["clock"]
    points = [float(value) for value in source[4:-1].split()]
    rise = (points[2] + points[4]) / 2
    fall = (points[6] + points[8]) / 2
    assert fall - rise == pytest.approx(150e-12)


def test_q_level_is_read_from_the_bench():
    assert pulses.level("high = 9.99e-01\n", "test") == 1
    assert pulses.level("high = 1.2e-04\n", "test") == 0


def test_a_level_between_the_rails_a_garbled_one_and_a_missing_one_fail():
    with pytest.raises(CharacterisationError, match="between the rails"):
        pulses.level("high = 0.5\n", "test")
    with pytest.raises(CharacterisationError, match="printed high"):
        pulses.level("high = nan%\n", "test")
    with pytest.raises(CharacterisationError, match="0 values"):
        pulses.level("q_end = 3.3\n", "test")


def test_a_placeholder_without_a_value_fails():
    with pytest.raises(CharacterisationError, match="no value fills"):
        pulses.deck("* title\nvx x 0 {nothing}\n.end\n", "clock_high", 1e-10, CORNER)


def test_the_committed_bench_fills_completely():
    lines = pulses.deck(pulses.BENCH.read_text(), "clear_low", 1e-10, CORNER)
    assert lines[0].startswith("* dff_pulse") and "{" not in "\n".join(lines)
