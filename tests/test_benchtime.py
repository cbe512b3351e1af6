from pathlib import Path

import pytest

from figtox.characterise.corners import Corner
from figtox.ci import benchtime
from figtox.ci.benchtime import BenchTimeError

ROOT = Path(__file__).resolve().parent.parent
FAST = Corner("fast_3p6V_m40C", "ff", 3.6, -40, "bcs", "bcs")


def test_standalone_deck_holds_models_options_and_the_new_tran(tmp_path):
    deck = benchtime.standalone(ROOT / "benches/shiftreg.sp", tmp_path / "chain.spice", FAST,
                                ["klu"], "20p 100n 0 50p", ["save v(d)"], ["meas tran x find v(d) at=1n"]).splitlines()
    assert deck[0].startswith("* shiftreg:") and deck[0].endswith("timed at fast_3p6V_m40C")
    assert ".lib cornerMOShv.lib mos_ff" in deck and ".lib cornerRES.lib res_bcs" in deck
    assert ".temp -40" in deck and ".param vdd=3.6" in deck and ".option klu" in deck
    assert deck.index(".option klu") < deck.index(f".include {(tmp_path / 'chain.spice').resolve()}")
    at = deck.index("tran 20p 100n 0 50p")
    assert deck[at - 1] == "save v(d)" and deck[at + 1:at + 3] == ["rusage all", "meas tran x find v(d) at=1n"]
    assert sum(line.startswith("tran ") for line in deck) == 1
    assert benchtime.stop_time("\n".join(deck)) == pytest.approx(100e-9)


def test_bench_keeps_its_own_tran_when_none_is_given(tmp_path):
    deck = benchtime.standalone(ROOT / "benches/shiftreg.sp", tmp_path / "chain.spice", FAST)
    assert benchtime.stop_time(deck) == pytest.approx(725e-9)


def test_deck_without_title_or_tran_is_refused(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("xdut a b cell\n.control\ntran 1p 1n\n.endc\n")
    with pytest.raises(BenchTimeError, match="title"):
        benchtime.standalone(bench, tmp_path / "chain.spice", FAST)
    bench.write_text("* bench\nxdut a b cell\n.control\nop\n.endc\n")
    with pytest.raises(BenchTimeError, match="tran"):
        benchtime.standalone(bench, tmp_path / "chain.spice", FAST)


def test_times_with_units():
    assert benchtime.seconds("720n") == pytest.approx(720e-9)
    assert benchtime.seconds("100ps") == pytest.approx(100e-12)
    with pytest.raises(BenchTimeError):
        benchtime.seconds("ten")


def test_own_options_can_be_left_out(tmp_path):
    bench = ROOT / "benches/shiftreg.sp"
    assert ".option klu method=gear" in benchtime.standalone(bench, tmp_path / "chain.spice", FAST).splitlines()
    assert ".option klu method=gear" not in benchtime.standalone(bench, tmp_path / "chain.spice", FAST, own_options=False).splitlines()
