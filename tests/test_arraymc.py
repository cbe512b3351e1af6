import pytest

from figtox.array import montecarlo
from figtox.array.sums import ArrayError, COMPLEMENTS, CURRENTS, ENABLES, read_table
from tests.arraycases import VDD, cell_currents, mc_file

COLUMNS = ENABLES + COMPLEMENTS + CURRENTS


def ratios(path):
    return montecarlo.ratios(*montecarlo.cell_currents(read_table(path, "cell", COLUMNS, 16), VDD))


def test_equal_units_give_ones(tmp_path):
    assert ratios(mc_file(tmp_path, cell_currents())) == pytest.approx([1.0] * 15, abs=1e-12)


def test_one_unit_high_by_hand(tmp_path):
    # cell 14 at 10.3 uA: the full scale is 1260.3 uA, a unit of it 10.00238 uA, so ratio_14 is
    # 10.3 / 10.00238 = 1.029755 and every other ratio 10 / 10.00238 = 0.999762
    found = ratios(mc_file(tmp_path, cell_currents(changes={14: 1.03})))
    assert found[14] == pytest.approx(1.029755, abs=1e-6)
    assert found[0] == pytest.approx(0.999762, abs=1e-6) and found[1] == pytest.approx(0.999762, abs=1e-6)


def test_cells_that_do_not_add_up_fail(tmp_path):
    # as the alone rows would if each operating point drew its own mismatch
    path = mc_file(tmp_path, cell_currents())
    lines = path.read_text().splitlines()
    for share, fails in ((0.9e-5, False), (1.1e-5, True)):
        words = lines[-1].split()
        words[-2] = f"{-1260e-6 * (1 + share):.10e}"
        path.write_text("\n".join([*lines[:-1], " ".join(words)]) + "\n")
        if fails:
            with pytest.raises(ArrayError, match="add up"):
                ratios(path)
        else:
            ratios(path)


def test_wrong_cell_alone_fails(tmp_path):
    path = mc_file(tmp_path, cell_currents())
    lines = path.read_text().splitlines()
    words = lines[3].split()
    words[3], words[4] = words[4], words[3]
    path.write_text("\n".join([*lines[:3], " ".join(words), *lines[4:]]) + "\n")
    with pytest.raises(ArrayError, match="cell 2 alone: EN\\[2\\]"):
        ratios(path)


def test_sign_fails(tmp_path):
    with pytest.raises(ArrayError, match="drives current out"):
        ratios(mc_file(tmp_path, [-current for current in cell_currents()]))


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    assert montecarlo.main([str(tmp_path / "array_mc.txt"), "--vdd", str(VDD)]) == 1
    path = mc_file(tmp_path, cell_currents())
    lines = path.read_text().splitlines()
    for broken in (lines[:-1], [lines[0], *lines[1:][::-1]], [*lines[:4], lines[4] + " 1.0", *lines[5:]], [lines[0].replace("cell", "step"), *lines[1:]]):
        path.write_text("\n".join(broken) + "\n")
        assert montecarlo.main([str(path), "--vdd", str(VDD)]) == 1
    assert "arraymc:" in capsys.readouterr().err


def test_main_prints_fifteen_ratios(tmp_path, capsys):
    assert montecarlo.main([str(mc_file(tmp_path, cell_currents())), "--vdd", str(VDD)]) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("ratio_")]
    assert printed == [f"ratio_{cell} = 1.0000000" for cell in range(15)]
