import math

import pytest

from figtox import decoder
from figtox.decoder import DecoderError


def cells(found, side):
    return [cell for cell in range(1, decoder.CELLS) if found[f"{side}{cell}"]]


def test_word_0_first_quadrant():
    found = decoder.expected(0)
    assert cells(found, "sa") == list(range(1, 15)) and cells(found, "sb") == []
    assert (found["sa0"], found["sb0"], found["sync"]) == (1, 1, 1)


def test_word_22_second_quadrant():
    # low bits 6 complemented to 9: rows 1 and 2 on, column 1 on, so cells 1 to 9
    found = decoder.expected(22)
    assert cells(found, "sb") == list(range(1, 10)) and cells(found, "sa") == list(range(1, 15))
    assert (found["sa0"], found["sb0"], found["sync"]) == (1, 1, 0)


def test_word_37_third_quadrant():
    # step 5 turns on cells 1 to 5, whose pair A the sign turns off
    found = decoder.expected(37)
    assert cells(found, "sa") == list(range(6, 15)) and cells(found, "sb") == []
    assert (found["sa0"], found["sb0"], found["sync"]) == (0, 0, 0)


def test_word_63_fourth_quadrant():
    found = decoder.expected(63)
    assert cells(found, "sa") == list(range(1, 15)) and cells(found, "sb") == []
    assert (found["sa0"], found["sb0"], found["sync"]) == (0, 0, 0)


def test_weighted_sum_is_a_sine():
    units = [decoder.output_units(word) for word in range(64)]
    assert all(units[word] + units[word + 32] == 252 for word in range(32))
    assert max(abs(units[word] - 126 - 126 * math.sin(2 * math.pi * (word + 0.5) / 64)) for word in range(64)) < 5


def test_first_sa_equation_gives_no_sine():
    # SA = !M | N | (R & C), as first planned: the negative half rises like the positive one
    def first(word):
        sign, selected = decoder.decode(word)
        pairs = [((1 - sign) | on) + ((1 - sign) & on) for on in selected]
        return decoder.WEIGHTS[0] * 2 * (1 - sign) + sum(weight * count for weight, count in zip(decoder.WEIGHTS[1:], pairs))
    assert (first(0), first(32), first(47)) == (132, 0, 120)
    assert (decoder.output_units(0), decoder.output_units(32), decoder.output_units(47)) == (132, 120, 0)


def test_out_of_range_word_fails():
    with pytest.raises(DecoderError):
        decoder.expected(64)


def samples_file(tmp_path, change=None):
    names = ["time"] + [f"v({name})" for name in decoder.OUTPUTS]
    lines = [" ".join(names)]
    for word in range(decoder.WORDS):
        found = decoder.expected(word)
        for moment in (0.1, 0.9):
            volts = [3.3 * found[name] for name in decoder.OUTPUTS]
            if change and change[0] == word:
                volts[decoder.OUTPUTS.index(change[1])] = change[2]
            lines.append(" ".join(f"{value:g}" for value in [(word + moment) * decoder.PERIOD * 1e-9] + volts))
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_right_outputs_give_no_error(tmp_path):
    assert decoder.errors(decoder.read_samples(samples_file(tmp_path), 3.3), 3.3) == []


def test_output_just_outside_its_rail_is_an_error(tmp_path):
    # 0.9 VDD counts as high, 0.2 V above 0.1 VDD does not count as low
    assert decoder.errors(decoder.read_samples(samples_file(tmp_path, (5, "sa9", 0.9 * 3.3)), 3.3), 3.3) == []
    wrong = decoder.errors(decoder.read_samples(samples_file(tmp_path, (37, "sb3", 0.53)), 3.3), 3.3)
    assert len(wrong) == 1 and "word 37 sb3" in wrong[0]


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(DecoderError, match="wrote no"):
        decoder.read_samples(tmp_path / "absent.txt", 3.3)
    path = samples_file(tmp_path)
    path.write_text(path.read_text().replace("v(sync)", "v(other)"))
    with pytest.raises(DecoderError, match="columns"):
        decoder.read_samples(path, 3.3)
    path = samples_file(tmp_path)
    path.write_text(path.read_text().replace(" 3.3 ", " 3.x ", 1))
    with pytest.raises(DecoderError, match="garbled"):
        decoder.read_samples(path, 3.3)


def test_file_that_ends_early_fails(tmp_path):
    path = samples_file(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:20]) + "\n")
    with pytest.raises(DecoderError, match="before the sample"):
        decoder.read_samples(path, 3.3)
