import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from figtox.registers import capturebench as bench
from figtox.registers.capturebench import CaptureError
from figtox.routed import blocknet

ROOT = Path(__file__).resolve().parent.parent
SLOW = ROOT / "lib/figtox_slow_3p0V_125C.lib"
VDD = 3.3
RAMP = 0.4


def wave(tmp_path, bits, delay=2.0, delays=None, levels=None, stop=None, constant=None):
    """A wrdata file of SOUT that moves between the bits' levels in RAMP-long ramps, each centred `delay` after
    the edge that launches it, or the delay that `delays` gives for that edge; `levels` replaces a bit's level.
    It holds the corners of the ramps only, which the reader joins by straight lines."""
    delays, levels = delays or {}, levels or {}
    points, before = [(0.0, 0.0)], 0.0
    for index, bit in enumerate(bits):
        after = levels.get(index, VDD * bit)
        if after != before:
            centre = bench.edge_time(index) + delays.get(index, delay)
            points += [(centre - RAMP / 2, before), (centre + RAMP / 2, after)]
        before = after
    points.append((bench.stop_time() + 10, before))
    if constant is not None:
        points = [(0.0, constant), (bench.stop_time() + 10, constant)]
    if stop is not None:
        kept = [point for point in points if point[0] < stop]
        (start, low), (end, high) = kept[-1], points[len(kept)]
        points = kept + [(stop, low + (high - low) * (stop - start) / (end - start))]

    path = tmp_path / "capture.txt"
    path.write_text("time v(sout)\n" + "".join(f"{time * 1e-9:.9e} {volts:.6f}\n" for time, volts in points))
    return path


def inside_runs(value, count):
    """Indices of stream bits of the value whose neighbours hold the same value."""
    bits = bench.stream()
    found = [index for index in range(1, len(bits) - 1) if bits[index - 1] == bits[index] == bits[index + 1] == value]
    assert len(found) >= count
    return found[:count]


def test_word_holds_isolated_bits_and_runs_of_both_values():
    found = bench.runs(bench.WORD)
    for value in (0, 1):
        lengths = {length for bit, length in found if bit == value}
        assert 1 in lengths and max(lengths) >= 4
    assert len(bench.WORD) == bench.STAGES == 31
    assert bench.WORD[0] == 1
    assert bench.sequence(62, 5)[31:] == list(bench.WORD)


def test_clean_stream_passes(tmp_path):
    found = bench.read(wave(tmp_path, bench.stream()), VDD)
    assert found["wrong"] == []
    assert found["delays"] == pytest.approx((2.0, 2.0), abs=0.01)
    assert found["margin"] == pytest.approx(VDD / 2, abs=0.01)


def test_one_wrong_bit_is_counted_once(tmp_path):
    bits = bench.stream()
    index = inside_runs(1, 1)[0]
    bits[index] = 0
    wrong = bench.read(wave(tmp_path, bits), VDD)["wrong"]
    assert len(wrong) == 1 and wrong[0].startswith(f"bit {index},")


def test_stream_shifted_by_one_bit_fails(tmp_path):
    late = [0] + bench.stream()[:-1]
    assert len(bench.read(wave(tmp_path, late), VDD)["wrong"]) == 62
    early = bench.stream()[1:] + [0]
    assert len(bench.read(wave(tmp_path, early), VDD)["wrong"]) == 62


@pytest.mark.parametrize("volts", [0.0, VDD, VDD / 2 - 0.01])
def test_stuck_sout_fails(tmp_path, volts):
    found = bench.read(wave(tmp_path, bench.stream(), constant=volts), VDD)
    assert len(found["wrong"]) == 62 and "never crosses" in found["wrong"][0]
    assert found["delays"] is None


def test_delay_just_over_a_period_fails(tmp_path):
    assert bench.read(wave(tmp_path, bench.stream(), delay=bench.PERIOD - 0.01), VDD)["wrong"] == []
    found = bench.read(wave(tmp_path, bench.stream(), delay=bench.PERIOD + 0.01), VDD)
    assert len(found["wrong"]) == 62 and "a period or more" in found["wrong"][0]


def test_one_late_crossing_fails_every_bit(tmp_path):
    edges = [edge for edge, _ in bench.launches(bench.stream())]
    found = bench.read(wave(tmp_path, bench.stream(), delays={edges[7]: bench.PERIOD + 0.01}), VDD)
    assert len(found["wrong"]) == 62 and f"edge {edges[7]} " in found["wrong"][0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_and_fastest_delays_whichever_comes_first(tmp_path, order):
    edges = [edge for edge, _ in bench.launches(bench.stream())]
    chosen = (edges[3], edges[20])
    delays = {chosen[order[0]]: 3.1, chosen[order[1]]: 1.2}
    found = bench.read(wave(tmp_path, bench.stream(), delays=delays), VDD)
    assert found["wrong"] == []
    assert found["delays"] == pytest.approx((3.1, 1.2), abs=0.01)
    assert found["strobe"] == pytest.approx((bench.PERIOD + 3.1 + 1.2) / 2, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_whichever_comes_first(tmp_path, order):
    chosen = inside_runs(1, 2)
    levels = {chosen[order[0]]: 2.5, chosen[order[1]]: 2.2}
    assert bench.read(wave(tmp_path, bench.stream(), levels=levels), VDD)["margin"] == pytest.approx(2.2 - VDD / 2, abs=1e-3)


def test_level_just_past_vdd_over_2_is_wrong(tmp_path):
    index = inside_runs(1, 1)[0]
    assert bench.read(wave(tmp_path, bench.stream(), levels={index: VDD / 2 + 0.01}), VDD)["wrong"] == []
    wrong = bench.read(wave(tmp_path, bench.stream(), levels={index: VDD / 2 - 0.01}), VDD)["wrong"]
    assert len(wrong) == 1 and wrong[0].startswith(f"bit {index},")


def test_missing_garbled_and_short_files_fail(tmp_path):
    with pytest.raises(CaptureError, match="wrote no"):
        bench.read(tmp_path / "absent.txt", VDD)
    path = wave(tmp_path, bench.stream())
    text = path.read_text()
    path.write_text(text.replace("v(sout)", "v(sclk)"))
    with pytest.raises(CaptureError, match="columns"):
        bench.read(path, VDD)
    lines = text.splitlines()
    lines[40] = lines[40].split()[0] + " 3.x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CaptureError, match="garbled"):
        bench.read(path, VDD)
    path.write_text("")
    with pytest.raises(CaptureError):
        bench.read(path, VDD)
    with pytest.raises(CaptureError, match="before the strobe"):
        bench.read(wave(tmp_path, bench.stream(), stop=bench.edge_time(61) + 4.0), VDD)


def test_post_script_prints_the_figures(tmp_path, capsys):
    assert bench.main(["read", str(wave(tmp_path, bench.stream())), "--vdd", "3.3"]) == 0
    out = capsys.readouterr().out
    assert "sclk_to_sout_max_ns = 2.0000" in out and "sclk_to_sout_min_ns = 2.0000" in out
    assert out.strip().endswith("errors = 0")
    assert bench.main(["read", str(wave(tmp_path, bench.stream(), constant=0.0)), "--vdd", "3.3"]) == 0
    out = capsys.readouterr().out
    assert out.strip().endswith("errors = 62") and "sclk_to_sout" not in out
    assert bench.main(["read", str(tmp_path / "absent.txt"), "--vdd", "3.3"]) == 1


def test_committed_deck_is_the_generators(tmp_path):
    assert (ROOT / "benches/capture.sp").read_text() == bench.deck(), \
        "benches/capture.sp differs; run python -m figtox.registers.capturebench deck"
    deck = tmp_path / "capture.sp"
    assert bench.main(["deck", "--out", str(deck)]) == 0
    assert bench.main(["deck", "--out", str(deck), "--check"]) == 0
    deck.write_text(deck.read_text().replace("155.95n", "150.95n"))
    assert bench.main(["deck", "--out", str(deck), "--check"]) == 1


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


def test_deck_loads_the_word_and_its_complement_away_from_the_clock():
    deck = re.sub(r"\n\+\s*", " ", (ROOT / "benches/capture.sp").read_text())
    sources = {line.split()[1]: line for line in deck.splitlines() if re.match(r"v\w+ \S+ 0 p", line)}
    edges = [bench.edge_time(index) for index in range(len(bench.stream()) + 1)]
    assert source_level(sources["reset_b"], 0) == 0 and source_level(sources["reset_b"], edges[0] - 1) == 1
    assert all(source_level(sources["sclk"], edge - 0.2) == 0 and source_level(sources["sclk"], edge + 0.2) == 1 for edge in edges)

    # CAPTURE and D stand still from 1.1 ns after the edge before to 0.9 ns after each edge
    for index, edge in enumerate(edges[:-1]):
        moments = [edge - bench.PERIOD + 1.1 if index else 0, edge, edge + 0.9]
        assert {source_level(sources["capture"], at) for at in moments} == {int(index in (0, 31))}
        if index in (0, 31):
            for bit in range(bench.STAGES):
                want = bench.WORD[bit] if index == 0 else 1 - bench.WORD[bit]
                assert {source_level(sources[f"d{bit}"], at) for at in moments} == {want}

    stop = float(re.search(r"^tran \S+ (\S+)n", deck, re.M)[1])
    assert stop >= edges[61] + 1.5 * bench.PERIOD
    assert "set num_threads=1" in deck and "save v(sout)" in deck
    assert re.search(rf"(?m)^cpad sout 0 {bench.PAD:g}p$", deck) and re.search(rf"(?m)^cboard sout 0 {bench.BOARD:g}p$", deck)


def test_deck_names_every_port_of_the_register():
    ports = blocknet.read_verilog(ROOT / "block/capture/capture.v").ports
    wanted = {re.sub(r"\[(\d+)\]", r"\1", port).lower() for port in ports} | {"vdd", "vss"}
    assert sorted(bench.PORTS) == sorted(wanted) and len(bench.PORTS) == len(wanted)


def ideal_register(stages, ohms=320):
    """A register of XSPICE flip-flops and gates behind the block's ports, driving SOUT through a resistor,
    and a 0.26 pF pad in place of the kit's."""
    lines = [f".subckt figtox_capture {' '.join(bench.PORTS[:-2])} vdd vss",
             "aadc [capture reset_b sclk] [select reset_b_digital clock] bridge_in",
             "ainvert select shift inverter",
             "areset reset_b_digital clear inverter",
             "aground low pulldown",
             ".model bridge_in adc_bridge(in_low=1.0 in_high=2.0)",
             ".model bridge_out dac_bridge(out_low=0 out_high=3.3 t_rise=0.1n t_fall=0.1n)",
             ".model inverter d_inverter(rise_delay=1p fall_delay=1p)",
             ".model gate_and d_and(rise_delay=1p fall_delay=1p)",
             ".model gate_or d_or(rise_delay=1p fall_delay=1p)",
             ".model pulldown d_pulldown",
             ".model flop d_dff(clk_delay=0.3n reset_delay=0.1n)"]
    for stage in range(stages):
        shifted = "low" if stage == stages - 1 else f"stage{stage + 1}"
        lines += [f"aadc{stage} [d{stage}] [data{stage}] bridge_in",
                  f"aload{stage} [select data{stage}] loaded{stage} gate_and",
                  f"ashift{stage} [shift {shifted}] shifted{stage} gate_and",
                  f"anext{stage} [loaded{stage} shifted{stage}] next{stage} gate_or",
                  f"astage{stage} next{stage} clock low clear stage{stage} open{stage} flop"]
    lines += ["adac [stage0] [driven] bridge_out", f"rdriver driven sout {ohms}", ".ends figtox_capture"]
    return "\n".join(lines) + "\n"


def bench_errors(tmp_path, stages):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = (ROOT / "benches/capture.sp").read_text().split("\n", 1)
    (tmp_path / "capture.sp").write_text(f"{title}\n.param vdd=3.3\n{ideal_register(stages)}{body}")
    done = subprocess.run(["ngspice", "-b", "capture.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return bench.read(tmp_path / "capture.txt", 3.3)


def test_bench_passes_an_ideal_register_and_fails_a_short_one(tmp_path):
    found = bench_errors(tmp_path, bench.STAGES)
    assert found["wrong"] == [] and 0.3 < found["delays"][1] <= found["delays"][0] < bench.PERIOD

    # one stage less loads D[30] nowhere and shifts a 0 in a clock early
    assert len(bench_errors(tmp_path, bench.STAGES - 1)["wrong"]) > 0


def report(tmp_path, value, corner=bench.SLOW_CORNER, figure="sclk_to_sout_max_ns"):
    """A signoff run's report and the post script's output at one corner."""
    run = tmp_path / "signoff"
    shutil.rmtree(run, ignore_errors=True)
    folder = run / "spec" / bench.BENCH / corner
    folder.mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": "SIGNOFF PASS", "figures": {"spec.capture_errors": 0}}))
    (folder / "post.log").write_text(f"{figure} = {value}\nstrobe_margin_min_v = 1.2\nerrors = 0\n")
    return run / "report.json"


@pytest.mark.parametrize("ratio, status", [(1.49, 0), (1.51, 1), (1 / 1.49, 0), (1 / 1.51, 1)])
def test_comparison_fails_just_past_the_factor_either_way(tmp_path, ratio, status):
    liberty = max(bench.liberty_delay(SLOW).values())
    assert bench.main(["compare", str(report(tmp_path, liberty * ratio)), "--lib", str(SLOW)]) == status


def test_liberty_sum_takes_the_slower_edge():
    found = bench.liberty_delay(SLOW)
    assert set(found) == {"rise", "fall"} and found["rise"] != found["fall"]
    for simulated in (found["rise"], found["fall"]):
        assert bench.compare(simulated, found)[0] == pytest.approx(simulated / max(found.values()))


def test_comparison_fails_without_report_figure_or_cell(tmp_path, capsys):
    assert bench.main(["compare", str(tmp_path / "absent.json"), "--lib", str(SLOW)]) == 1
    assert bench.main(["compare", str(report(tmp_path, 4.0, figure="sclk_to_sout_min_ns")), "--lib", str(SLOW)]) == 1
    assert bench.main(["compare", str(report(tmp_path, 4.0, corner="typ_3p3V_25C")), "--lib", str(SLOW)]) == 1
    assert bench.main(["compare", str(report(tmp_path, "4.x")), "--lib", str(SLOW)]) == 1
    path = report(tmp_path, 4.0)
    path.write_text("{\"verdict\": ")
    assert bench.main(["compare", str(path), "--lib", str(SLOW)]) == 1
    for cell in (bench.FLOP, bench.DRIVER):
        lib = tmp_path / "slow.lib"
        lib.write_text(SLOW.read_text().replace(f"cell ({cell})", "cell (figtox_other)"))
        assert bench.main(["compare", str(report(tmp_path, 4.0)), "--lib", str(lib)]) == 1
    assert bench.main(["compare", str(report(tmp_path, 4.0)), "--lib", str(tmp_path / "absent.lib")]) == 1
    errors = capsys.readouterr().err
    assert "no signoff report" in errors and "left no" in errors and "0 lines of" in errors and "cannot read" in errors
    assert f"has no cell {bench.FLOP}" in errors and f"has no cell {bench.DRIVER}" in errors
