import math
import random
import shutil
from pathlib import Path

import pytest

from figtox.array import pelgrom
from figtox.array.pelgrom import PelgromError
from figtox.array.weights import SOURCE, SWITCH, WEIGHTS

ROOT = Path(__file__).resolve().parent.parent
KIT = {"delvto": 0.007, "factuo": 0.005, "dw": 0.003, "dl": 0.003}


def test_kit_parameters():
    assert pelgrom.read_mismatch(pelgrom.kit_models()) == pytest.approx(KIT)


def test_a_kit_that_applies_mismatch_otherwise_fails(tmp_path):
    for name in ("sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib"):
        shutil.copy(pelgrom.kit_models() / name, tmp_path / name)
    model = tmp_path / "sg13g2_moshv_mod_mismatch.lib"
    model.write_text(model.read_text().replace("sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_nmos_delvto_mm/sqrt(l*w*1e12)"))
    with pytest.raises(PelgromError, match="delvto"):
        pelgrom.read_mismatch(tmp_path)


def test_missing_kit_and_parameter_fail(tmp_path):
    with pytest.raises(PelgromError, match="no"):
        pelgrom.read_mismatch(tmp_path / "nokit")
    for name in ("sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib"):
        shutil.copy(pelgrom.kit_models() / name, tmp_path / name)
    table = tmp_path / "sg13g2_moshv_mismatch.lib"
    table.write_text(table.read_text().replace(".param sg13g2_hv_nmos_factuo_mm", "* .param sg13g2_hv_nmos_factuo_mm"))
    with pytest.raises(PelgromError, match="factuo"):
        pelgrom.read_mismatch(tmp_path)


def test_unit_and_ratio_by_hand():
    # 1.0/4.0 um at gm/Id = 2.277 /V: 2.277 x 7 mV / 2 = 0.797%, 0.5% / 2 = 0.25%, 3 nm / 1 um = 0.3%,
    # 3 nm / 4 um = 0.075%, in quadrature 0.8907%
    unit, parts = pelgrom.unit_sigma(1.0, 4.0, 2.277, KIT)
    assert parts == pytest.approx({"delvto": 0.0079695, "factuo": 0.0025, "dw": 0.003, "dl": 0.00075})
    assert unit == pytest.approx(0.0089065, rel=1e-4)
    # ratio_14, one unit: 0.8907% x sqrt(125 / 126) = 0.8871%; ratio_1, 13 units: x sqrt(113 / 13 / 126) = 0.2339%
    assert pelgrom.ratio_sigma(unit, 1) == pytest.approx(0.0088711, rel=1e-4)
    assert pelgrom.ratio_sigma(unit, 13) == pytest.approx(0.0023393, rel=1e-4)


def test_ratio_spread_against_random_units():
    draw = random.Random(7)
    unit, draws = 0.02, 4000
    for count in (1, 13):
        found = []
        for _ in range(draws):
            units = [1 + draw.gauss(0, unit) for _ in range(126)]
            found.append(sum(units[:count]) / (count * sum(units) / 126))
        mean = sum(found) / draws
        sigma = math.sqrt(sum((value - mean) ** 2 for value in found) / (draws - 1))
        assert sigma == pytest.approx(pelgrom.ratio_sigma(unit, count), rel=0.06)


def test_whole_array_has_no_ratio_spread():
    with pytest.raises(PelgromError):
        pelgrom.ratio_sigma(0.01, 126)


def test_locked_limits_are_three_percent_over_root_units():
    limits = pelgrom.ratio_limits(ROOT / pelgrom.LIMITS)
    assert list(limits) == list(range(15))
    assert all(limit == pytest.approx(0.03 / math.sqrt(count), abs=6e-6) for limit, count in zip(limits.values(), WEIGHTS))


def test_missing_and_garbled_limits_fail(tmp_path):
    with pytest.raises(PelgromError, match="missing"):
        pelgrom.ratio_limits(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = ")
    with pytest.raises(PelgromError, match="garbled"):
        pelgrom.ratio_limits(tmp_path / "garbled.toml")
    (tmp_path / "other.toml").write_text('[[spec]]\nname = "ringosc_divided"\nmax = 50\n')
    with pytest.raises(PelgromError, match="no row"):
        pelgrom.ratio_limits(tmp_path / "other.toml")


def test_estimates_need_every_cell():
    with pytest.raises(PelgromError):
        pelgrom.estimates(0.01, WEIGHTS, {0: 0.01})


def test_unit_at_the_typical_corner(tmp_path):
    from figtox.characterise.corners import corners

    typical = next(corner for corner in corners(ROOT / pelgrom.LIMITS) if corner.name == "typ_3p3V_25C")
    found = pelgrom.measure_unit(SOURCE["w"], SOURCE["l"], typical, SWITCH, tmp_path)
    # the reference sets 10 uA, and the unit copies it at a higher drain voltage
    assert found["current"] == pytest.approx(10e-6, rel=0.01)
    assert 1.0 < found["vgs"] < 2.0 and 1.0 < found["tail"] < 1.65
    # the nudged gate and the model's own gm agree, and a square law at this gate voltage would give
    # 2 / (vgs - vt), some 2.5 /V
    assert found["gm_id"] == pytest.approx(found["model_gm_id"], rel=0.01)
    assert 1.5 < found["gm_id"] < 4.0
