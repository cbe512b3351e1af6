import re
from pathlib import Path

import pytest

from figtox.characterise import pulses, session
from figtox.characterise.corners import CharacterisationError, Corner
from figtox.characterise.liberty import LibertyError
from figtox.library import catalogue

CORNER = Corner("typ_3p3V_25C", "tt", 3.3, 25)
COMMITTED = Path(__file__).resolve().parent.parent / "lib/figtox_typ_3p3V_25C.lib"
CELL = "figtox_dff_1"
DELAY = 300e-12
NEED = 150e-12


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


def test_the_committed_bench_writes_the_waves_that_are_read():
    assert f"wrdata {pulses.WAVES} {' '.join(pulses.PROBES)}" in pulses.BENCH.read_text()


def test_a_pulse_that_ends_too_late_for_the_bench_fails():
    with pytest.raises(CharacterisationError, match="too late for the bench"):
        pulses.sources("clock_low", 2.6e-9, 3.3)


# a stand-in for the bench: a flip-flop that needs the given widths

def stand_in(needs, late=0.0, calls=None):
    """A pulse at least as wide as the need acts after DELAY, one up to `late` of the need narrower acts
    at twice DELAY, and a narrower one does not act."""
    def outcome(job, template, kind, width, corner):
        if calls is not None:
            calls.append((kind, width))
        acting = pulses.PULSES[kind][2]
        if width >= needs[kind]:
            return acting, DELAY
        if width >= needs[kind] * (1 - late):
            return acting, 2 * DELAY
        return 1 - acting, None
    return outcome


def liberty_copy(tmp_path, high=None, low=None, clear=None, original=COMMITTED):
    """The Liberty with the flip-flop's widths replaced, in ns; a string is written as it is."""
    text = original.read_text()
    pattern = re.compile(r"(min_pulse_width_high : )([^;]*)(;\s*min_pulse_width_low : )([^;]*)(;)")
    match = pattern.search(text)
    assert match and len(pattern.findall(text)) == 1
    text = text[:match.start()] + match[1] + str(match[2] if high is None else high) + match[3] \
        + str(match[4] if low is None else low) + match[5] + text[match.end():]
    if clear is not None:
        clear_pattern = re.compile(r"(pin \(RESET_B\) \{[^}]*?min_pulse_width_low : )([^;]*)(;)")
        assert len(clear_pattern.findall(text)) == 1
        text = clear_pattern.sub(lambda found: f"{found[1]}{clear}{found[3]}", text)
    path = tmp_path / "copy.lib"
    path.write_text(text)
    return path


def checked(monkeypatch, tmp_path, lib, needs, late=0.0, calls=None):
    monkeypatch.setattr(pulses, "outcome", stand_in(needs, late, calls))
    lines = []
    failed = pulses.check(lib, CORNER, tmp_path / "netlists", tmp_path / "work", "", report=lines.append)
    return failed, lines


def test_the_committed_widths_pass_on_a_flip_flop_that_needs_them(monkeypatch, tmp_path):
    needs = pulses.widths(COMMITTED, CELL)
    failed, lines = checked(monkeypatch, tmp_path, COMMITTED, needs)
    assert failed == [] and len(lines) == 6


def test_swapped_high_and_low_widths_fail(monkeypatch, tmp_path):
    needs = pulses.widths(COMMITTED, CELL)
    swapped = liberty_copy(tmp_path, high=needs["clock_low"] * 1e9, low=needs["clock_high"] * 1e9)
    assert needs["clock_low"] > needs["clock_high"] * 1.1
    failed, lines = checked(monkeypatch, tmp_path, swapped, needs)
    assert failed == ["clock_high (too wide: 0.95 x still acts)", "clock_low (too narrow: 1.05 x does not act in time)"]
    assert [line.endswith("WRONG") for line in lines] == [False, True, True, False, False, False]


def test_swapped_widths_fail_through_the_command(monkeypatch, tmp_path, capsys):
    needs = pulses.widths(COMMITTED, CELL)
    swapped = liberty_copy(tmp_path, high=needs["clock_low"] * 1e9, low=needs["clock_high"] * 1e9)
    monkeypatch.setattr(pulses, "outcome", stand_in(needs))
    assert pulses.main(["--lib", str(swapped), "--work", str(tmp_path / "work")]) == 1
    assert "wrong for clock_high (too wide" in capsys.readouterr().err


@pytest.mark.parametrize("kind, factor, passes", [
    ("clock_high", 1.001 / 1.05, True), ("clock_high", 0.999 / 1.05, False),
    ("clock_high", 0.999 / 0.95, True), ("clock_high", 1.001 / 0.95, False),
    ("clock_low", 1.001 / 1.05, True), ("clock_low", 0.999 / 1.05, False),
    ("clock_low", 0.999 / 0.95, True), ("clock_low", 1.001 / 0.95, False),
    ("clear_low", 1.001 / 1.1, True), ("clear_low", 0.999 / 1.1, False),
    ("clear_low", 0.999 / 0.5, True), ("clear_low", 1.001 / 0.5, False),
])
def test_a_width_just_past_either_end_of_its_window_fails(monkeypatch, tmp_path, kind, factor, passes):
    widths = {"clock_high": NEED * 1e9, "clock_low": NEED * 1e9, "clear_low": NEED * 1e9}
    widths[kind] *= factor
    lib = liberty_copy(tmp_path, high=widths["clock_high"], low=widths["clock_low"], clear=widths["clear_low"])
    failed, _ = checked(monkeypatch, tmp_path, lib, dict.fromkeys(pulses.PULSES, NEED))
    assert (failed == []) == passes
    assert all(item.startswith(kind) for item in failed)


def test_a_late_capture_counts_as_none(monkeypatch, tmp_path):
    needs = dict.fromkeys(pulses.PULSES, NEED)

    # 1.05 x falls in the late band, so the width is too narrow
    narrow = liberty_copy(tmp_path, high=NEED * 1e9 * 0.98 / 1.05, low=NEED * 1e9, clear=NEED * 1e9)
    failed, lines = checked(monkeypatch, tmp_path, narrow, needs, late=0.1)
    assert failed == ["clock_high (too narrow: 1.05 x does not act in time)"]
    assert "after 600.0 ps (limit 330.0 ps), WRONG" in lines[0]

    # 0.95 x of the clock widths falls in the late band and does not act, as it must not
    exact = liberty_copy(tmp_path, high=NEED * 1e9, low=NEED * 1e9, clear=NEED * 1e9)
    failed, lines = checked(monkeypatch, tmp_path, exact, needs, late=0.1)
    assert failed == []
    assert "after 600.0 ps (limit 330.0 ps), as expected" in lines[1]


def test_a_pulse_narrower_than_its_edges_is_not_simulated_and_does_not_act(monkeypatch, tmp_path):
    calls = []
    lib = liberty_copy(tmp_path, high=0.03, low=NEED * 1e9, clear=NEED * 1e9)
    failed, lines = checked(monkeypatch, tmp_path, lib, dict.fromkeys(pulses.PULSES, NEED), calls=calls)
    assert failed[0] == "clock_high (too narrow: 1.05 x does not act in time)"
    assert [width for kind, width in calls if kind == "clock_high"] == [pulses.WIDE]
    assert lines[0].endswith("is narrower than its own edges, WRONG")


def test_a_wide_pulse_that_does_not_capture_fails(monkeypatch, tmp_path):
    needs = dict.fromkeys(pulses.PULSES, 2 * pulses.WIDE)
    with pytest.raises(CharacterisationError, match="Q does not take 1 after a pulse of 1000 ps"):
        checked(monkeypatch, tmp_path, COMMITTED, needs)


@pytest.mark.parametrize("high, message", [
    ("fast", "has no min_pulse_width_high that can be read"),
    ("0", "which is no width"),
    ("-0.1", "which is no width"),
    ("nan", "which is no width"),
])
def test_a_garbled_width_fails(tmp_path, high, message):
    with pytest.raises(LibertyError, match=message):
        pulses.widths(liberty_copy(tmp_path, high=high), CELL)


def test_a_missing_width_fails(tmp_path):
    lib = tmp_path / "missing.lib"
    lib.write_text(re.sub(r"min_pulse_width_high : [^;]*;", "", COMMITTED.read_text()))
    with pytest.raises(LibertyError, match="has no min_pulse_width_high"):
        pulses.widths(lib, CELL)


# the bench's own outcome, with ngspice replaced by a written waveform

def job(tmp_path):
    return session.Job("clock_high", catalogue.CELLS[CELL], CORNER, tmp_path / "cell.spice", tmp_path / "run", ())


def simulated(monkeypatch, rows, high="1.0"):
    def simulate(job, lines):
        job.folder.mkdir(parents=True, exist_ok=True)
        if rows is not None:
            text = "time v(clk) v(q)\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows)
            (job.folder / pulses.WAVES).write_text(text)
        return f"high = {high}\n"
    monkeypatch.setattr(session, "simulate", simulate)


def test_the_outcome_is_read_from_the_clock_and_q_waves(monkeypatch, tmp_path):
    simulated(monkeypatch, [(0, 0, 0), (1e-9, 0, 0), (2e-9, 3.3, 0), (2.2e-9, 3.3, 0), (2.4e-9, 3.3, 3.3), (6e-9, 3.3, 3.3)])
    found, delay = pulses.outcome(job(tmp_path), pulses.BENCH.read_text(), "clock_high", 150e-12, CORNER)
    assert found == 1 and delay == pytest.approx(0.8e-9)


def test_no_q_crossing_after_the_clock_gives_no_delay(monkeypatch, tmp_path):
    simulated(monkeypatch, [(0, 0, 0), (1e-9, 0, 3.3), (2e-9, 3.3, 3.3), (6e-9, 3.3, 3.3)])
    assert pulses.outcome(job(tmp_path), pulses.BENCH.read_text(), "clock_high", 150e-12, CORNER) == (1, None)


def test_a_missing_wave_file_fails(monkeypatch, tmp_path):
    simulated(monkeypatch, None)
    with pytest.raises(CharacterisationError, match="ngspice wrote no"):
        pulses.outcome(job(tmp_path), pulses.BENCH.read_text(), "clock_high", 150e-12, CORNER)


def test_a_garbled_wave_file_fails(monkeypatch, tmp_path):
    simulated(monkeypatch, [(0, 0, 0), (1e-9, "x", 0)])
    with pytest.raises(CharacterisationError, match="garbled"):
        pulses.outcome(job(tmp_path), pulses.BENCH.read_text(), "clock_high", 150e-12, CORNER)


def test_a_clock_that_never_rises_fails(monkeypatch, tmp_path):
    simulated(monkeypatch, [(0, 0, 0), (6e-9, 0, 3.3)])
    with pytest.raises(CharacterisationError, match="the clock never rises"):
        pulses.outcome(job(tmp_path), pulses.BENCH.read_text(), "clock_high", 150e-12, CORNER)


@pytest.mark.parametrize("kind", ["clock_high", "clock_low"])
def test_the_bench_runs_on_the_schematic(tmp_path, kind):
    netlist = Path(__file__).resolve().parent.parent / "cells/figtox_dff_1.spice"
    ran = session.Job(kind, catalogue.CELLS[CELL], CORNER, netlist, tmp_path / "wide", CORNER.models())
    found, delay = pulses.outcome(ran, pulses.BENCH.read_text(), kind, pulses.WIDE, CORNER)
    assert found == 1 and 50e-12 < delay < 1e-9
    ran = session.Job(kind, catalogue.CELLS[CELL], CORNER, netlist, tmp_path / "narrow", CORNER.models())
    assert pulses.outcome(ran, pulses.BENCH.read_text(), kind, 40e-12, CORNER)[0] == 0
