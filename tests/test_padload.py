import pytest

from figtox.characterise.corners import Corner
from figtox.registers import padload
from figtox.registers.capturebench import PAD

TYP = Corner("typ_3p3V_25C", "tt", 3.3, 25)


def printed(values):
    return "\n".join(f"padload {bias:g} {farads:.6e}" for bias, farads in values)


def test_reads_every_bias():
    found = padload.read(printed([(0, 2.7e-13), (1.65, 2.5e-13), (3.3, 2.9e-13)]), TYP)
    assert found == {0.0: 2.7e-13, 1.65: 2.5e-13, 3.3: 2.9e-13}


@pytest.mark.parametrize("text, match", [
    (printed([(0, 2.7e-13), (1.65, 2.5e-13)]), "not"),
    (printed([(0, 2.7e-13), (0, 2.7e-13), (1.65, 2.5e-13), (3.3, 2.9e-13)]), "twice"),
    (printed([(0, 2.7e-13), (1.65, -2.5e-13), (3.3, 2.9e-13)]), "not positive"),
    ("padload 0 2.7e-13\npadload 1.65 x\npadload 3.3 2.9e-13", "cannot read"),
    ("", "not"),
])
def test_garbled_or_missing_output_fails(text, match):
    with pytest.raises(padload.PadLoadError, match=match):
        padload.read(text, TYP)


def test_capacitance_just_past_the_bench_pad_is_a_miss_in_either_order():
    limit = PAD * 1e-12
    inside, outside = limit, limit * 1.001
    assert padload.misses({"a": {0.0: inside, 3.3: outside}}) == [("a", 3.3, outside)]
    assert padload.misses({"a": {0.0: outside, 3.3: inside}}) == [("a", 0.0, outside)]
    assert padload.misses({"a": {0.0: inside}}) == []


def test_deck_ties_the_substrate_node():
    text = padload.deck(TYP)
    assert ".global sub!" in text and "vsubstrate sub! 0 0" in text
    assert "foreach bias 0 1.65 3.3" in text


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(padload.PadLoadError, match="missing"):
        padload.simulate(TYP, tmp_path / "work")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(padload.PadLoadError, match="PDK_ROOT"):
        padload.simulate(TYP, tmp_path / "work")


def test_pad_pin_at_mid_rail_is_the_design_reviews_figure(tmp_path):
    # the fourth design review gives 0.26 pF for the pad pin
    found = padload.simulate(TYP, tmp_path)
    assert found[1.65] == pytest.approx(0.26e-12, rel=0.1)
