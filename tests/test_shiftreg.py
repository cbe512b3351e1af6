import re
import subprocess
from pathlib import Path

import pytest

from figtox.routed import blocknet
from figtox.shiftreg import bench as shiftreg_bench, chain
from figtox.shiftreg.bench import ShiftRegisterError

ROOT = Path(__file__).resolve().parent.parent
VERILOG = ROOT / "block/shiftreg/shiftreg.v"
TYPICAL = ROOT / "lib/figtox_typ_3p3V_25C.lib"


def wave(tmp_path, bits, change=None):
    """A wrdata file of Q after each number of clocks, settled 0.6 ns after the edge, with one
    level changed if asked."""
    lines = ["time v(q)", "0 0"]
    for count, bit in enumerate(bits):
        volts = 3.3 * bit if change is None or change[0] != count else change[1]
        start = shiftreg_bench.FIRST_EDGE + (count - 1) * shiftreg_bench.PERIOD + 0.6
        lines += [f"{start * 1e-9:g} {volts:g}", f"{(start + shiftreg_bench.PERIOD - 0.2) * 1e-9:g} {volts:g}"]
    path = tmp_path / "shiftreg.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def count(path):
    return len(shiftreg_bench.errors(shiftreg_bench.read_samples(path), 3.3))


def test_pattern_has_short_and_long_runs_of_both_values():
    found = shiftreg_bench.runs(shiftreg_bench.PATTERN)
    for value in (0, 1):
        lengths = {length for bit, length in found if bit == value}
        assert {1, 2} <= lengths and max(lengths) >= 4
    assert len(shiftreg_bench.PATTERN) == 80


def test_first_bit_differs_from_the_cleared_chain():
    assert shiftreg_bench.PATTERN[0] == 1


def test_clean_wave_gives_no_error(tmp_path):
    assert count(wave(tmp_path, shiftreg_bench.stream())) == 0


def test_flipped_bit_counts_once(tmp_path):
    bits = shiftreg_bench.stream()
    index = shiftreg_bench.STAGES + 37
    bits[index] = 1 - bits[index]
    wrong = shiftreg_bench.errors(shiftreg_bench.read_samples(wave(tmp_path, bits)), 3.3)
    assert len(wrong) == 1 and wrong[0].startswith("bit 37 ")


def test_level_between_the_rails_is_an_error(tmp_path):
    bits = shiftreg_bench.stream()
    index = shiftreg_bench.STAGES + 10
    assert count(wave(tmp_path, bits, (index, 0.9 * 3.3 if bits[index] else 0.1 * 3.3))) == 0
    assert count(wave(tmp_path, bits, (index, 1.65))) == 1


def test_one_clock_slip_counts_the_transitions(tmp_path):
    late = [0] + shiftreg_bench.stream()
    transitions = sum(a != b for a, b in zip(late[shiftreg_bench.STAGES:], late[shiftreg_bench.STAGES + 1:]))
    assert count(wave(tmp_path, late)) == transitions > 30


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ShiftRegisterError, match="wrote no"):
        shiftreg_bench.read_samples(tmp_path / "absent.txt")
    path = wave(tmp_path, shiftreg_bench.stream())
    text = path.read_text()
    path.write_text(text.replace("v(q)", "v(d)"))
    with pytest.raises(ShiftRegisterError, match="columns"):
        shiftreg_bench.read_samples(path)
    path.write_text(text.replace(" 3.3\n", " 3.x\n", 1))
    with pytest.raises(ShiftRegisterError, match="garbled"):
        shiftreg_bench.read_samples(path)
    lines = text.splitlines()
    lines[5] += " 1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ShiftRegisterError, match="garbled"):
        shiftreg_bench.read_samples(path)
    path.write_text("")
    with pytest.raises(ShiftRegisterError):
        shiftreg_bench.read_samples(path)


def test_file_that_ends_early_fails(tmp_path):
    path = wave(tmp_path, shiftreg_bench.stream()[:-1])
    with pytest.raises(ShiftRegisterError, match="before the sample"):
        shiftreg_bench.read_samples(path)


def test_post_script_exit_status(tmp_path, capsys):
    assert shiftreg_bench.main([str(wave(tmp_path, shiftreg_bench.stream())), "--vdd", "3.3"]) == 0
    assert capsys.readouterr().out.strip().endswith("errors = 0")
    assert shiftreg_bench.main([str(tmp_path / "absent.txt"), "--vdd", "3.3"]) == 1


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


def test_bench_drives_the_pattern_away_from_the_clock():
    deck = re.sub(r"\n\+\s*", " ", (ROOT / "benches/shiftreg.sp").read_text())
    sources = {line.split()[1]: line for line in deck.splitlines() if re.match(r"v\w+ \w+ 0 p", line)}
    assert sources["d"] == shiftreg_bench.data_source()
    edges = [shiftreg_bench.FIRST_EDGE + k * shiftreg_bench.PERIOD for k in range(shiftreg_bench.STAGES + shiftreg_bench.BITS)]

    # reset is released ahead of the first edge, and each edge rises from low
    assert source_level(sources["reset_b"], 0) == 0 and source_level(sources["reset_b"], edges[0] - 1) == 1
    assert all(source_level(sources["clk"], edge - 0.2) == 0 and source_level(sources["clk"], edge + 0.2) == 1 for edge in edges)

    # D holds each bit from 1.5 ns before its edge to 3.5 ns after, over stage 0's clock at every corner
    for edge, bit in zip(edges, shiftreg_bench.PATTERN):
        assert all(source_level(sources["d"], edge + moment) == bit for moment in (-1.4, 0, 1.7, 3.4))
    stop = float(re.search(r"^tran \S+ (\S+)n", deck, re.M)[1])
    assert stop >= shiftreg_bench.sample_times()[-1]
    assert "set num_threads=1" in deck


def ideal_chain(stages):
    """A chain of XSPICE flip-flops behind the block's ports, cleared while RESET_B is low."""
    lines = [
        ".subckt figtox_shiftreg clk d reset_b q vdd vss",
        "aadc [d clk reset_b] [data clock reset_b_digital] bridge_in",
        "areset reset_b_digital clear inverter",
        "aground low pulldown",
        ".model bridge_in adc_bridge(in_low=1.0 in_high=2.0)",
        ".model bridge_out dac_bridge(out_low=0 out_high=3.3 t_rise=0.1n t_fall=0.1n)",
        ".model inverter d_inverter(rise_delay=1p fall_delay=1p)",
        ".model pulldown d_pulldown",
        ".model flop d_dff(clk_delay=0.3n reset_delay=0.1n)",
    ]
    for stage in range(stages):
        lines.append(f"astage{stage} {'data' if stage == 0 else f'chain{stage - 1}'} clock low clear chain{stage} open{stage} flop")
    lines += [f"adac [chain{stages - 1}] [q] bridge_out", ".ends figtox_shiftreg"]
    return "\n".join(lines) + "\n"


def bench_errors(tmp_path, stages):
    title, body = (ROOT / "benches/shiftreg.sp").read_text().split("\n", 1)
    (tmp_path / "shiftreg.sp").write_text(f"{title}\n.param vdd=3.3\n{ideal_chain(stages)}{body}")
    done = subprocess.run(["ngspice", "-b", "shiftreg.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return len(shiftreg_bench.errors(shiftreg_bench.read_samples(tmp_path / "shiftreg.txt"), 3.3))


def test_bench_passes_an_ideal_chain_and_fails_a_short_one(tmp_path):
    assert bench_errors(tmp_path, 64) == 0

    # one stage less brings every bit out a clock early
    early = shiftreg_bench.stream() + [shiftreg_bench.PATTERN[-1]]
    transitions = sum(a != b for a, b in zip(early[shiftreg_bench.STAGES:], early[shiftreg_bench.STAGES + 1:]))
    assert bench_errors(tmp_path, 63) == transitions


def test_samples_fall_between_edges():
    assert [round(time, 3) for time in shiftreg_bench.sample_times()[:2]] == [324.5, 329.5]
    assert all((time - shiftreg_bench.FIRST_EDGE) % shiftreg_bench.PERIOD == shiftreg_bench.PERIOD - shiftreg_bench.LEAD for time in shiftreg_bench.sample_times())


def test_committed_verilog_is_the_written_chain():
    assert VERILOG.read_text() == chain.verilog(64, 16, "figtox_buf_4")


def test_chain_runs_from_d_to_q_with_the_clock_against_it():
    module = blocknet.read_verilog(VERILOG)
    assert module.name == "figtox_shiftreg" and module.ports == ["CLK", "D", "RESET_B", "Q"]
    stages = {one.name: one for one in module.instances if one.cell == "figtox_dff_1"}
    buffers = {one.pins["X"]: one for one in module.instances if one.cell != "figtox_dff_1"}
    assert sorted(stages) == sorted(f"stage{k}" for k in range(64))
    assert stages["stage0"].pins["D"] == "D" and stages["stage63"].pins["Q"] == "Q"
    for k in range(1, 64):
        assert stages[f"stage{k}"].pins["D"] == stages[f"stage{k - 1}"].pins["Q"]
    resets = {one.pins["X"]: one.pins["A"] for one in module.instances if one.name.startswith("reset_buffer")}
    assert all(resets[one.pins["RESET_B"]] == "RESET_B" for one in stages.values())
    assert len(set(resets)) == 4

    # buffers between CLK and each stage's clock
    def depth(net):
        return 0 if net == "CLK" else 1 + depth(buffers[net].pins["A"])
    depths = [depth(stages[f"stage{k}"].pins["CLK"]) for k in range(64)]
    assert depths == sorted(depths, reverse=True) and depths[-1] == 1 and len(set(depths)) == 4


def test_typical_liberty_gives_hold_and_setup_slack():
    clock, rows = chain.margins(VERILOG, TYPICAL)
    assert len(rows) == 63
    assert min(row["hold_slack"] for row in rows) > 0.2
    assert min(row["setup_slack"] for row in rows) > 4.0
    assert all(row["skew"] >= 0 for row in rows)


def test_uneven_groups_are_refused():
    with pytest.raises(chain.ChainError):
        chain.verilog(64, 24)
