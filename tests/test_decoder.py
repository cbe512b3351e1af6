import math
import re
from pathlib import Path

import pytest

from figtox.decoder import model as decoder_model
from figtox.decoder.model import DecoderError

ROOT = Path(__file__).resolve().parent.parent


def cells(found, side):
    return [cell for cell in range(1, decoder_model.CELLS) if found[f"{side}{cell}"]]


def test_word_0_first_quadrant():
    found = decoder_model.expected(0)
    assert cells(found, "sa") == list(range(1, 15)) and cells(found, "sb") == []
    assert (found["sa0"], found["sb0"], found["sync"]) == (1, 1, 1)


def test_word_22_second_quadrant():
    # low bits 6 complemented to 9: rows 1 and 2 on, column 1 on, so cells 1 to 9
    found = decoder_model.expected(22)
    assert cells(found, "sb") == list(range(1, 10)) and cells(found, "sa") == list(range(1, 15))
    assert (found["sa0"], found["sb0"], found["sync"]) == (1, 1, 0)


def test_word_37_third_quadrant():
    # step 5 turns on cells 1 to 5, whose pair A the sign turns off
    found = decoder_model.expected(37)
    assert cells(found, "sa") == list(range(6, 15)) and cells(found, "sb") == []
    assert (found["sa0"], found["sb0"], found["sync"]) == (0, 0, 0)


def test_word_63_fourth_quadrant():
    found = decoder_model.expected(63)
    assert cells(found, "sa") == list(range(1, 15)) and cells(found, "sb") == []
    assert (found["sa0"], found["sb0"], found["sync"]) == (0, 0, 0)


def test_weighted_sum_is_a_sine():
    units = [decoder_model.output_units(word) for word in range(64)]
    assert all(units[word] + units[word + 32] == 252 for word in range(32))
    assert max(abs(units[word] - 126 - 126 * math.sin(2 * math.pi * (word + 0.5) / 64)) for word in range(64)) < 5


def test_first_sa_equation_gives_no_sine():
    # SA = !M | N | (R & C), as first planned: the negative half rises like the positive one
    def first(word):
        sign, selected = decoder_model.decode(word)
        pairs = [((1 - sign) | on) + ((1 - sign) & on) for on in selected]
        return decoder_model.WEIGHTS[0] * 2 * (1 - sign) + sum(weight * count for weight, count in zip(decoder_model.WEIGHTS[1:], pairs))
    assert (first(0), first(32), first(47)) == (132, 0, 120)
    assert (decoder_model.output_units(0), decoder_model.output_units(32), decoder_model.output_units(47)) == (132, 120, 0)


def test_out_of_range_word_fails():
    with pytest.raises(DecoderError):
        decoder_model.expected(64)


def test_phase_adds_the_code_at_each_edge_and_wraps():
    assert decoder_model.phases([21, 21, 38]) == [0, 21, 42, 16]
    assert decoder_model.phases([63, 1]) == [0, 63, 0]


def test_64_clocks_visit_every_phase_word_once_and_close_the_cycle():
    words = decoder_model.phases(decoder_model.SCHEDULE)
    assert len(decoder_model.SCHEDULE) == 64 and len(words) == 65
    assert sorted(words[:64]) == sorted(words[1:]) == list(range(64)) and words[64] == 0


def test_schedule_gives_every_fcw_bit_its_own_values():
    found = decoder_model.bit_values(decoder_model.SCHEDULE)
    assert all(set(values) == {0, 1} for values in found) and len(set(found)) == 6
    assert decoder_model.weak_bits(decoder_model.SCHEDULE) == ([], [])
    assert decoder_model.weaknesses(decoder_model.SCHEDULE) == []


def test_weak_schedules_are_found():
    # FCW = 1 alone holds every bit, and 21 then 42 gives bits of one parity one code
    assert decoder_model.weak_bits([1])[0] == [0, 1, 2, 3, 4, 5]
    assert (1, 3) in decoder_model.weak_bits([21, 42])[1]
    assert decoder_model.weak_bits([21, 38, 57]) == ([], [(0, 4)])
    assert decoder_model.weak_bits([21, 38, 60]) == ([2], [])


def test_faults_change_the_code_the_adder_sees():
    assert len(decoder_model.FAULTS) == 12 + 3 * 15
    assert decoder_model.faulty(21, ("stuck", 0, 0)) == 20 and decoder_model.faulty(21, ("stuck", 1, 1)) == 23
    assert decoder_model.faulty(1, ("swapped", 0, 5)) == 32 and decoder_model.faulty(33, ("swapped", 0, 5)) == 33
    assert decoder_model.faulty(1, ("and", 0, 2)) == 0 and decoder_model.faulty(5, ("and", 0, 2)) == 5
    assert decoder_model.faulty(1, ("or", 0, 2)) == 5 and decoder_model.faulty(0, ("or", 0, 2)) == 0
    assert decoder_model.describe(("or", 1, 4)) == "FCW[1] and FCW[4] shorted as wired-OR"


def test_every_input_fault_changes_a_sampled_output():
    changed = {fault: decoder_model.changed_outputs(decoder_model.SCHEDULE, fault) for fault in decoder_model.FAULTS}
    assert min(changed.values()) > 0, [decoder_model.describe(fault) for fault, count in changed.items() if count == 0]


def test_weaknesses_are_reported():
    # FCW = 1 visits every word once but leaves every bit constant, so a stuck FCW[5] goes unseen
    found = decoder_model.weaknesses((1,) * 64)
    assert "FCW[5] is constant" in found and "FCW[5] stuck at 0 changes no output" in found

    # FCW[4] copied from FCW[0] hides a swap or a short of the two
    copied = [code & ~16 | (code & 1) << 4 for code in decoder_model.SCHEDULE]
    found = decoder_model.weaknesses(copied)
    assert "FCW[0] and FCW[4] carry the same values" in found
    assert "FCW[0] and FCW[4] swapped changes no output" in found
    assert "FCW[0] and FCW[4] shorted as wired-AND changes no output" in found

    assert decoder_model.weaknesses((21,) * 64 + (38,) * 16)[0] == "the 80 clocks do not visit each of the 64 words once"


def test_code_beyond_6_bits_fails():
    with pytest.raises(DecoderError):
        decoder_model.phases([21, 64])
    with pytest.raises(DecoderError):
        decoder_model.bit_values([21, -1])


def source_level(source, time):
    """The level of a PULSE or PWL source at a time in ns, with {vdd} read as 1."""
    match = re.fullmatch(r"v\w+ \w+ 0 (pulse|pwl)\((.*)\)", source)
    assert match, f"cannot read the source {source[:60]}"
    kind, values = match.groups()
    numbers = [float(value[:-1]) if value.endswith("n") else float(value.replace("{vdd}", "1")) for value in values.split()]
    if kind == "pulse":
        low, high, delay, rise, fall, width, period = numbers
        phase = (time - delay) % period if time >= delay else -1
        return low if phase < rise / 2 or phase > rise + width + fall / 2 else high
    points = list(zip(numbers[::2], numbers[1::2]))
    return next(level for at, level in reversed(points) if at <= time)


def statements(deck):
    """The deck's lines as SPICE reads them: comments dropped, and each + line joined to the line above."""
    found = []
    for line in deck.splitlines():
        if line.startswith("+"):
            found[-1] += line[1:]
        elif line and not line.startswith("*"):
            found.append(line)
    return found


def test_bench_follows_the_schedule():
    deck = (ROOT / "benches/decoder.sp").read_text()
    sources = {line.split()[1]: line for line in statements(deck) if re.match(r"v\w+ \w+ 0 p", line)}
    edges = [decoder_model.FIRST_EDGE + k * decoder_model.PERIOD for k in range(len(decoder_model.SCHEDULE))]

    # reset is released ahead of the first edge, and each edge rises from low
    assert source_level(sources["reset_b"], 0) == 0 and source_level(sources["reset_b"], edges[0] - 1) == 1
    assert all(source_level(sources["clk"], edge - 0.2) == 0 and source_level(sources["clk"], edge + 0.2) == 1 for edge in edges)
    assert source_level(sources["clk"], edges[0] - decoder_model.PERIOD + 0.2) == 0

    # FCW holds each clock's code from 1 ns before its edge to 0.5 ns after, and moves only 1 ns after an edge
    for edge, code in zip(edges, decoder_model.SCHEDULE):
        for moment in (edge - 1, edge + 0.5):
            assert sum(int(source_level(sources[f"fcw{bit}"], moment)) << bit for bit in range(6)) == code
    for bit in range(6):
        moments = [float(value[:-1]) for value in re.findall(r"[\d.]+n", sources[f"fcw{bit}"])]
        assert all(round((moment - decoder_model.FIRST_EDGE) % decoder_model.PERIOD, 6) in (0.95, 1.05) for moment in moments)
    stop = float(re.search(r"^tran \S+ (\S+)n", deck, re.M)[1])
    assert edges[-1] + decoder_model.PERIOD - decoder_model.LEAD <= stop <= edges[-1] + decoder_model.PERIOD


def samples_file(tmp_path, change=None):
    """A wrdata file of a working block, two points a period, with one value changed if asked."""
    names = ["time"] + [f"v({name})" for name in decoder_model.OUTPUTS]
    lines = [" ".join(names)]
    for edge, word in enumerate(decoder_model.phases(decoder_model.SCHEDULE)):
        found = decoder_model.expected(word)
        for moment in (0.8, 0.02):
            volts = [3.3 * found[name] for name in decoder_model.OUTPUTS]
            if change and change[0] == edge:
                volts[decoder_model.OUTPUTS.index(change[1])] = change[2]
            lines.append(" ".join(f"{value:g}" for value in [(decoder_model.FIRST_EDGE + (edge - moment) * decoder_model.PERIOD) * 1e-9] + volts))
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_right_outputs_give_no_error(tmp_path):
    assert decoder_model.errors(decoder_model.read_samples(samples_file(tmp_path), 3.3), 3.3) == []


def test_output_just_outside_its_rail_is_an_error(tmp_path):
    # 0.9 VDD counts as high, 0.2 V above 0.1 VDD does not count as low
    words = decoder_model.phases(decoder_model.SCHEDULE)
    assert decoder_model.errors(decoder_model.read_samples(samples_file(tmp_path, (words.index(5), "sa9", 0.9 * 3.3)), 3.3), 3.3) == []
    wrong = decoder_model.errors(decoder_model.read_samples(samples_file(tmp_path, (words.index(37), "sb3", 0.53)), 3.3), 3.3)
    assert len(wrong) == 1 and "word 37 sb3" in wrong[0]


def test_last_sample_is_compared(tmp_path):
    # after clock 64 the phase is back at 0, where SYNC is high
    wrong = decoder_model.errors(decoder_model.read_samples(samples_file(tmp_path, (64, "sync", 0.0)), 3.3), 3.3)
    assert wrong == ["after 64 clocks word 0 sync at 0.000 V"]


def test_too_few_samples_fail(tmp_path):
    samples = decoder_model.read_samples(samples_file(tmp_path), 3.3)
    with pytest.raises(DecoderError, match="samples"):
        decoder_model.errors(samples[:-1], 3.3)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(DecoderError, match="wrote no"):
        decoder_model.read_samples(tmp_path / "absent.txt", 3.3)
    path = samples_file(tmp_path)
    path.write_text(path.read_text().replace("v(sync)", "v(other)"))
    with pytest.raises(DecoderError, match="columns"):
        decoder_model.read_samples(path, 3.3)
    path = samples_file(tmp_path)
    path.write_text(path.read_text().replace(" 3.3 ", " 3.x ", 1))
    with pytest.raises(DecoderError, match="garbled"):
        decoder_model.read_samples(path, 3.3)


def test_file_that_ends_early_fails(tmp_path):
    path = samples_file(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:20]) + "\n")
    with pytest.raises(DecoderError, match="before the sample"):
        decoder_model.read_samples(path, 3.3)
