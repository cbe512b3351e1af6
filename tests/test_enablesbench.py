import itertools
import re
import subprocess
from pathlib import Path

import pytest

from figtox.registers import enablesbench
from figtox.registers.enablesbench import STAGES, EnablesError

ROOT = Path(__file__).resolve().parent.parent


def register_states():
    """(time in ns from which it holds, stage 0 to 14) of a right register: cleared, shifted at every edge
    and cleared by each pulse on RESET_B."""
    bits = enablesbench.sdi_bits()
    state, found = [0] * STAGES, [(0.0, (0,) * STAGES)]
    events = [(enablesbench.FIRST_EDGE + edge * enablesbench.PERIOD, bits[edge]) for edge in range(len(bits))]
    events += [(fall, None) for fall, _ in enablesbench.RESETS]
    for at, bit in sorted(events):
        state = [0] * STAGES if bit is None else state[1:] + [bit]
        found.append((at, tuple(state)))
    return found


def wave(tmp_path, change=None, stop=None):
    """A wrdata file of a right register that settles 0.6 ns after each change. If asked, one stage holds
    other volts over the stretch that holds a time, as (stage, time in ns, volts)."""
    stop = enablesbench.stop_time() if stop is None else stop
    states = register_states()
    lines = ["time " + " ".join(enablesbench.PROBES)]
    for (start, state), (end, _) in zip(states, states[1:] + [(stop - 0.55, None)]):
        volts = [3.3 * bit for bit in state]
        if change and start <= change[1] < end:
            volts[change[0]] = change[2]
        for at in (start + 0.6 if start else 0, end + 0.55):
            if at <= stop:
                lines.append(f"{at * 1e-9:.6e} " + " ".join(f"{value:g}" for value in volts))
    path = tmp_path / "enables.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def wrong(path):
    return enablesbench.errors(enablesbench.read_samples(path), 3.3)


def test_code_and_complement_hold_runs_and_isolated_bits_of_both_values():
    for bits in (enablesbench.CODE, enablesbench.COMPLEMENT):
        runs = [(value, len(list(group))) for value, group in itertools.groupby(bits)]
        for value in (0, 1):
            lengths = {length for bit, length in runs if bit == value}
            assert 1 in lengths and max(lengths) >= 2
    assert len(enablesbench.CODE) == STAGES
    assert enablesbench.CODE != enablesbench.CODE[::-1]


def test_model_register_holds_the_code_the_complement_and_zeros_at_the_samples():
    states = register_states()
    for bits, at in enablesbench.sample_times():
        assert next(state for start, state in reversed(states) if start <= at) == tuple(bits)


def test_clean_run_gives_no_error(tmp_path):
    assert wrong(wave(tmp_path)) == []


def test_one_wrong_stage_counts_once(tmp_path):
    stage = 6
    flipped = 3.3 * (1 - enablesbench.CODE[stage])
    found = wrong(wave(tmp_path, (stage, enablesbench.sample_times()[0][1], flipped)))
    assert len(found) == 1 and found[0].startswith(f"stage {stage} after the code,")


def test_stage_left_set_after_reset_counts(tmp_path):
    stage = 14
    for (fall, _), name in zip(enablesbench.RESETS, ("the code", "the complement")):
        found = wrong(wave(tmp_path, (stage, fall + 1.0, 3.3)))
        assert found == [f"stage {stage} after RESET_B after {name}, 0 expected, EN[{stage}] at 3.300 V"]


def test_levels_just_inside_and_just_past_each_rail_band(tmp_path):
    high = enablesbench.COMPLEMENT.index(1)
    low = enablesbench.COMPLEMENT.index(0)
    start = enablesbench.sample_times()[2][1]
    assert wrong(wave(tmp_path, (high, start, 0.9 * 3.3))) == []
    assert len(wrong(wave(tmp_path, (high, start, 0.9 * 3.3 - 0.01)))) == 1
    assert wrong(wave(tmp_path, (low, start, 0.1 * 3.3))) == []
    assert len(wrong(wave(tmp_path, (low, start, 0.1 * 3.3 + 0.01)))) == 1


def test_level_between_the_rails_counts(tmp_path):
    found = wrong(wave(tmp_path, (0, enablesbench.RESETS[1][0] + 1.0, 1.65)))
    assert found == ["stage 0 after RESET_B after the complement, 0 expected, EN[0] at 1.650 V"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(EnablesError, match="wrote no"):
        enablesbench.read_samples(tmp_path / "absent.txt")


def test_garbled_files_fail(tmp_path):
    path = wave(tmp_path)
    text = path.read_text()
    path.write_text(text.replace("v(en7)", "v(en8)", 1))
    with pytest.raises(EnablesError, match="columns"):
        enablesbench.read_samples(path)
    path.write_text(text.replace(" 3.3 ", " 3.x ", 1))
    with pytest.raises(EnablesError, match="garbled"):
        enablesbench.read_samples(path)
    lines = text.splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(EnablesError, match="garbled"):
        enablesbench.read_samples(path)
    path.write_text("")
    with pytest.raises(EnablesError, match="empty"):
        enablesbench.read_samples(path)


def test_file_that_ends_early_fails(tmp_path):
    path = wave(tmp_path, stop=enablesbench.sample_times()[-1][1] - 0.1)
    with pytest.raises(EnablesError, match="before the sample"):
        enablesbench.read_samples(path)


def test_sample_count_must_match_the_bench():
    samples = [[0.0] * STAGES] * 2
    with pytest.raises(EnablesError, match="2 samples"):
        enablesbench.errors(samples, 3.3)
    with pytest.raises(EnablesError, match="14 enables"):
        enablesbench.errors([[0.0] * STAGES] * 3 + [[0.0] * 14], 3.3)


def test_post_script_exit_status(tmp_path, capsys):
    assert enablesbench.main(["errors", str(wave(tmp_path)), "--vdd", "3.3"]) == 0
    assert capsys.readouterr().out.strip().endswith("errors = 0")
    assert enablesbench.main(["errors", str(tmp_path / "absent.txt"), "--vdd", "3.3"]) == 1
    assert "errors =" not in capsys.readouterr().out


def test_committed_deck_is_the_generators(tmp_path):
    assert (ROOT / "benches/enables.sp").read_text() == enablesbench.deck(), \
        "benches/enables.sp differs; run python -m figtox.registers.enablesbench deck"
    deck = tmp_path / "enables.sp"
    assert enablesbench.main(["deck", "--deck", str(deck)]) == 0
    assert enablesbench.main(["deck", "--deck", str(deck), "--check"]) == 0
    deck.write_text(deck.read_text().replace("20f", "10f"))
    assert enablesbench.main(["deck", "--deck", str(deck), "--check"]) == 1


def source_level(text, time):
    """The level of a PWL or PULSE source at a time in ns, with {vdd} read as 1."""
    kind, values = re.fullmatch(r"v\w+ \w+ 0 (pulse|pwl)\((.*)\)", text).groups()
    numbers = [float(value[:-1]) if value.endswith("n") else float(value.replace("{vdd}", "1")) for value in values.split()]
    if kind == "pulse":
        low, high, delay, rise, fall, width, period = numbers
        phase = (time - delay) % period if time >= delay else -1
        return low if phase < rise / 2 or phase > rise + width + fall / 2 else high
    points = list(zip(numbers[::2], numbers[1::2]))
    return next(level for at, level in reversed(points) if at <= time)


def test_deck_drives_sdi_away_from_the_edges_and_pulses_reset_between_samples():
    deck = re.sub(r"\n\+\s*", " ", enablesbench.deck())
    sources = {line.split()[1]: line for line in deck.splitlines() if re.match(r"v\w+ \w+ 0 p", line)}
    bits = enablesbench.sdi_bits()
    edges = [enablesbench.FIRST_EDGE + k * enablesbench.PERIOD for k in range(len(bits) + 1)]

    assert source_level(sources["reset_b"], 0) == 0 and source_level(sources["reset_b"], edges[0] - 1.5) == 1
    assert all(source_level(sources["reset_b"], edge + moment) == 1 for edge in edges for moment in (-0.5, 0, 0.5))
    assert all(source_level(sources["eclk"], edge - 0.2) == 0 and source_level(sources["eclk"], edge + 0.2) == 1 for edge in edges)

    # SDI holds each bit from 2.4 ns before its edge to 2.4 ns after
    for edge, bit in zip(edges, bits + [bits[-1]]):
        assert all(source_level(sources["sdi"], edge + moment) == bit for moment in (-2.4, 0, 2.4))

    samples = [at for _, at in enablesbench.sample_times()]
    for (fall, rise), loaded, before, after in zip(enablesbench.RESETS, enablesbench.LOADED, samples[0::2], samples[1::2]):
        assert loaded < before < fall < rise < after < loaded + enablesbench.PERIOD
        assert source_level(sources["reset_b"], before) == 1 and source_level(sources["reset_b"], after) == 1
        assert source_level(sources["reset_b"], (fall + rise) / 2) == 0
    assert float(re.search(r"^tran \S+ (\S+)n", deck, re.M)[1]) == enablesbench.stop_time() > samples[-1]
    assert "xdut eclk reset_b sdi en14 en13" in deck and "en1 en0 vdd vss figtox_enables" in deck
    assert "set num_threads=1" in deck and ".option klu method=gear" in deck


def ideal_register(lose_reset=None):
    """15 XSPICE flip-flops behind the register's ports, cleared while RESET_B is low, one of them
    deaf to RESET_B if asked."""
    lines = [
        ".subckt figtox_enables " + " ".join(enablesbench.PORTS[:-2]) + " vdd vss",
        "aadc [sdi eclk reset_b] [data clock reset_b_digital] bridge_in",
        "areset reset_b_digital clear inverter",
        "aground low pulldown",
        ".model bridge_in adc_bridge(in_low=1.0 in_high=2.0 rise_delay=1p fall_delay=1p)",
        ".model bridge_out dac_bridge(out_low=0 out_high=3.3 t_rise=0.1n t_fall=0.1n)",
        ".model inverter d_inverter(rise_delay=1p fall_delay=1p)",
        ".model pulldown d_pulldown",
        ".model flop d_dff(clk_delay=0.3n reset_delay=0.1n)",
    ]
    for stage in range(STAGES):
        source = "data" if stage == STAGES - 1 else f"stage{stage + 1}"
        reset = "low" if stage == lose_reset else "clear"
        lines.append(f"astage{stage} {source} clock low {reset} stage{stage} open{stage} flop")
        lines.append(f"adac{stage} [stage{stage}] [en{stage}] bridge_out")
    lines.append(".ends figtox_enables")
    return "\n".join(lines) + "\n"


def bench_errors(tmp_path, lose_reset=None):
    title, body = enablesbench.deck().split("\n", 1)
    (tmp_path / "enables.sp").write_text(f"{title}\n.param vdd=3.3\n{ideal_register(lose_reset)}{body}")
    done = subprocess.run(["ngspice", "-b", "enables.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return wrong(tmp_path / "enables.txt")


def test_deck_passes_an_ideal_register(tmp_path):
    assert bench_errors(tmp_path) == []


@pytest.mark.parametrize("stage", range(STAGES))
def test_deck_sees_any_stage_that_ignores_reset(tmp_path, stage):
    name = "the code" if enablesbench.CODE[stage] else "the complement"
    found = bench_errors(tmp_path, lose_reset=stage)
    assert [line.split(",")[0] for line in found] == [f"stage {stage} after RESET_B after {name}"]


def test_post_script_runs_without_gdstk():
    probe = "import sys, figtox.registers.enablesbench; print('gdstk' in sys.modules)"
    done = subprocess.run(["python3", "-c", probe], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "False", done.stderr
