import re
import shutil
import subprocess
from pathlib import Path

import pytest

from figtox.padout import BOARD, PAD
from figtox.routed import blocknet
from figtox.shiftreg import bench as shiftreg_bench, chain
from figtox.shiftreg.bench import ShiftRegisterError

ROOT = Path(__file__).resolve().parent.parent
VERILOG = ROOT / "block/shiftreg/shiftreg.v"
TYPICAL = ROOT / "lib/figtox_typ_3p3V_25C.lib"


VDD = 3.3
RAMP = 0.4


def wave(tmp_path, bits, delay=2.5, delays=None, levels=None, stop=None, constant=None):
    """A wrdata file of Q, cleared until pattern bit 0 is launched, that moves between the bits' levels in
    RAMP-long ramps, each centred `delay` after the edge that launches it, or the delay that `delays` gives for
    that bit; `levels` replaces a bit's level. It holds the corners of the ramps only."""
    delays, levels = delays or {}, levels or {}
    points, before = [(0.0, 0.0)], 0.0
    for index, bit in enumerate(bits):
        after = levels.get(index, VDD * bit)
        if after != before:
            centre = shiftreg_bench.launch_edge(index) + delays.get(index, delay)
            points += [(centre - RAMP / 2, before), (centre + RAMP / 2, after)]
        before = after
    end = shiftreg_bench.launch_edge(len(bits) + 1)
    points.append((end, before))
    if constant is not None:
        points = [(0.0, constant), (end, constant)]
    if stop is not None:
        kept = [point for point in points if point[0] < stop]
        (start, low), (later, high) = kept[-1], points[len(kept)]
        points = kept + [(stop, low + (high - low) * (stop - start) / (later - start))]
    path = tmp_path / "shiftreg.txt"
    path.write_text("time v(q)\n" + "".join(f"{time * 1e-9:.9e} {volts:.6f}\n" for time, volts in points))
    return path


def read(path):
    return shiftreg_bench.read(path, VDD)


def inside_runs(value, count):
    """Indices of pattern bits of the value whose neighbours hold the same value."""
    bits = shiftreg_bench.PATTERN
    found = [index for index in range(1, len(bits) - 1) if bits[index - 1] == bits[index] == bits[index + 1] == value]
    assert len(found) >= count
    return found[:count]


def test_pattern_has_short_and_long_runs_of_both_values():
    found = shiftreg_bench.runs(shiftreg_bench.PATTERN)
    for value in (0, 1):
        lengths = {length for bit, length in found if bit == value}
        assert {1, 2} <= lengths and max(lengths) >= 4
    assert len(shiftreg_bench.PATTERN) == 80


def test_first_bit_differs_from_the_cleared_chain():
    assert shiftreg_bench.PATTERN[0] == 1


def test_first_bit_reaches_q_at_the_64th_edge():
    assert shiftreg_bench.launch_edge(0) == shiftreg_bench.FIRST_EDGE + 63 * shiftreg_bench.PERIOD == 320.0
    assert shiftreg_bench.stream()[64] == shiftreg_bench.PATTERN[0] and set(shiftreg_bench.stream()[:64]) == {0}


def test_clean_eye_passes(tmp_path):
    found = read(wave(tmp_path, shiftreg_bench.PATTERN))
    assert found["wrong"] == []
    assert found["delays"] == pytest.approx((2.5, 2.5), abs=0.01)
    assert found["strobe"] == pytest.approx((shiftreg_bench.PERIOD + 5.0) / 2, abs=0.01)
    assert found["margin"] == pytest.approx(VDD / 2, abs=0.01)


def test_eye_that_never_reaches_a_rail_passes(tmp_path):
    # Q swings between 30% and 70% of VDD, as the pad and board load leave it at 200 MHz
    levels = {index: VDD * (0.7 if bit else 0.3) for index, bit in enumerate(shiftreg_bench.PATTERN)}
    found = read(wave(tmp_path, shiftreg_bench.PATTERN, levels=levels))
    assert found["wrong"] == [] and found["margin"] == pytest.approx(0.2 * VDD, abs=0.01)


def test_one_wrong_bit_is_counted_once(tmp_path):
    bits = list(shiftreg_bench.PATTERN)
    index = inside_runs(1, 1)[0]
    bits[index] = 0
    wrong = read(wave(tmp_path, bits))["wrong"]
    assert len(wrong) == 1 and wrong[0].startswith(f"bit {index},")


@pytest.mark.parametrize("shift", ["late", "early"])
def test_stream_shifted_by_a_bit_fails(tmp_path, shift):
    bits = list(shiftreg_bench.PATTERN)
    shifted = [0] + bits[:-1] if shift == "late" else bits[1:] + [bits[-1]]
    assert len(read(wave(tmp_path, shifted))["wrong"]) > 30


@pytest.mark.parametrize("volts", [0.0, VDD, VDD / 2 - 0.01])
def test_stuck_q_fails(tmp_path, volts):
    found = read(wave(tmp_path, shiftreg_bench.PATTERN, constant=volts))
    assert len(found["wrong"]) == 80 and "Q never crosses" in found["wrong"][0]
    assert found["delays"] is None


def test_delay_just_over_a_period_fails(tmp_path):
    period = shiftreg_bench.PERIOD
    assert read(wave(tmp_path, shiftreg_bench.PATTERN, delay=period - 0.01))["wrong"] == []
    found = read(wave(tmp_path, shiftreg_bench.PATTERN, delay=period + 0.01))
    assert len(found["wrong"]) == 80 and "a period or more" in found["wrong"][0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_and_fastest_delays_whichever_comes_first(tmp_path, order):
    changes = [index for index, (before, bit) in enumerate(zip((0,) + shiftreg_bench.PATTERN, shiftreg_bench.PATTERN)) if before != bit]
    chosen = (changes[3], changes[20])
    delays = {chosen[order[0]]: 4.1, chosen[order[1]]: 1.2}
    found = read(wave(tmp_path, shiftreg_bench.PATTERN, delays=delays))
    assert found["wrong"] == [] and found["delays"] == pytest.approx((4.1, 1.2), abs=0.01)


def test_level_just_past_vdd_over_2_is_wrong(tmp_path):
    index = inside_runs(1, 1)[0]
    assert read(wave(tmp_path, shiftreg_bench.PATTERN, levels={index: VDD / 2 + 0.01}))["wrong"] == []
    wrong = read(wave(tmp_path, shiftreg_bench.PATTERN, levels={index: VDD / 2 - 0.01}))["wrong"]
    assert len(wrong) == 1 and wrong[0].startswith(f"bit {index},")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ShiftRegisterError, match="wrote no"):
        read(tmp_path / "absent.txt")
    path = wave(tmp_path, shiftreg_bench.PATTERN)
    text = path.read_text()
    path.write_text(text.replace("v(q)", "v(d)"))
    with pytest.raises(ShiftRegisterError, match="columns"):
        read(path)
    lines = text.splitlines()
    lines[5] = lines[5].split()[0] + " 3.x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ShiftRegisterError, match="garbled"):
        read(path)
    lines = text.splitlines()
    lines[5] += " 1"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ShiftRegisterError, match="garbled"):
        read(path)
    path.write_text("")
    with pytest.raises(ShiftRegisterError):
        read(path)


def test_file_that_ends_before_the_last_strobe_fails(tmp_path):
    stop = shiftreg_bench.launch_edge(79) + 4.0
    with pytest.raises(ShiftRegisterError, match="before the strobe"):
        read(wave(tmp_path, shiftreg_bench.PATTERN, stop=stop))


def test_post_script_prints_the_figures(tmp_path, capsys):
    assert shiftreg_bench.main([str(wave(tmp_path, shiftreg_bench.PATTERN)), "--vdd", "3.3"]) == 0
    out = capsys.readouterr().out
    assert "clk_to_q_max_ns = 2.5000" in out and "clk_to_q_min_ns = 2.5000" in out and "strobe_ns = 5.0000" in out
    assert out.strip().endswith("errors = 0")
    assert shiftreg_bench.main([str(wave(tmp_path, shiftreg_bench.PATTERN, constant=0.0)), "--vdd", "3.3"]) == 0
    out = capsys.readouterr().out
    assert out.strip().endswith("errors = 80") and "clk_to_q" not in out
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
    # the last bit's eye closes at most 1.5 periods after its edge
    stop = float(re.search(r"^tran \S+ (\S+)n", deck, re.M)[1])
    assert stop >= shiftreg_bench.launch_edge(len(shiftreg_bench.PATTERN) - 1) + 1.5 * shiftreg_bench.PERIOD
    assert "set num_threads=1" in deck and "save v(q)" in deck
    assert re.search(rf"(?m)^cpad q 0 {PAD:g}p$", deck) and re.search(rf"(?m)^cboard q 0 {BOARD:g}p$", deck)


def ideal_chain(stages, ohms=320):
    """A chain of XSPICE flip-flops behind the block's ports, cleared while RESET_B is low, driving Q through a
    resistor into the bench's pad and board."""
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
    lines += [f"adac [chain{stages - 1}] [driven] bridge_out", f"rdriver driven q {ohms}", ".ends figtox_shiftreg"]
    return "\n".join(lines) + "\n"


def bench_errors(tmp_path, stages):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = (ROOT / "benches/shiftreg.sp").read_text().split("\n", 1)
    (tmp_path / "shiftreg.sp").write_text(f"{title}\n.param vdd=3.3\n{ideal_chain(stages)}{body}")
    done = subprocess.run(["ngspice", "-b", "shiftreg.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return read(tmp_path / "shiftreg.txt")


def test_bench_passes_an_ideal_chain_and_fails_a_short_one(tmp_path):
    found = bench_errors(tmp_path, 64)
    assert found["wrong"] == [] and 0.3 < found["delays"][1] <= found["delays"][0] < shiftreg_bench.PERIOD

    # one stage less brings every bit out a clock early
    assert len(bench_errors(tmp_path, 63)["wrong"]) > 30


def test_committed_verilog_is_the_written_chain():
    assert VERILOG.read_text() == chain.verilog(64, 16, "figtox_buf_4")


def test_chain_runs_from_d_to_q_with_the_clock_against_it():
    module = blocknet.read_verilog(VERILOG)
    assert module.name == "figtox_shiftreg" and module.ports == ["CLK", "D", "RESET_B", "Q"]
    stages = {one.name: one for one in module.instances if one.cell == "figtox_dff_1"}
    buffers = {one.pins["X"]: one for one in module.instances if one.cell != "figtox_dff_1"}
    assert sorted(stages) == sorted(f"stage{k}" for k in range(64))
    assert stages["stage0"].pins["D"] == "D"
    driver = next(one for one in module.instances if one.pins.get("X") == "Q")
    assert driver.name == "driver" and driver.cell == "figtox_buf_16" and driver.pins["A"] == stages["stage63"].pins["Q"]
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


def test_written_chain_of_any_length_ends_in_the_pad_driver(tmp_path):
    path = tmp_path / "short.v"
    path.write_text(chain.verilog(4, 2))
    module = blocknet.read_verilog(path)
    driver = next(one for one in module.instances if one.name == "driver")
    last = next(one for one in module.instances if one.name == "stage3")
    assert driver.cell == chain.DRIVER == "figtox_buf_16" and driver.pins == {"A": last.pins["Q"], "X": "Q"}
    assert [one.name for one in module.instances if "Q" in one.pins.values()] == ["driver"]


def test_uneven_groups_are_refused():
    with pytest.raises(chain.ChainError):
        chain.verilog(64, 24)
