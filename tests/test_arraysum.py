import os
import shutil
import subprocess
from pathlib import Path

import pytest

from figtox.array import sums
from figtox.array.sums import ArrayError
from figtox.array.weights import SOURCE, SWITCH
from tests.arraycases import VDD, cell_currents, sum_file, tails_file

ROOT = Path(__file__).resolve().parent.parent


def test_equal_units_give_the_weights(tmp_path):
    found = sums.measure(sum_file(tmp_path, cell_currents()), tails_file(tmp_path), VDD)
    assert found["sums"][-1] == pytest.approx(1260e-6)
    assert found["sums"][3] == pytest.approx(450e-6)
    assert abs(found["worst"][1]) < 1e-9
    assert found["least"][1] == pytest.approx(1.6)


def test_one_cell_high_by_hand(tmp_path):
    # cell 1 at 10.1 uA a unit: cells 0 to K hold 10 CUMULATIVE[K] + 1.3 uA for K >= 1, the full scale is
    # 1261.3 uA, so cells 0 and 1 give 191.3 x 126 / 1261.3 = 19.11029 units, the largest error
    found = sums.measure(sum_file(tmp_path, cell_currents(changes={1: 1.01})), tails_file(tmp_path), VDD)
    assert found["worst"] == (1, pytest.approx(0.11029, abs=1e-5))
    assert found["errors"][0] == pytest.approx(60 * 126 / 1261.3 - 6, abs=1e-6)


def test_worst_error_in_both_orders():
    assert sums.worst([0.1, -0.3, 0.2]) == (1, -0.3)
    assert sums.worst([-0.2, 0.3, 0.1]) == (1, 0.3)
    assert sums.worst([0.3, -0.1]) == (0, 0.3)
    assert sums.worst([0.1, -0.3]) == (1, -0.3)


def test_least_tail_in_both_orders(tmp_path):
    low_first = sums.measure(sum_file(tmp_path, cell_currents()), tails_file(tmp_path, changes={"v(xdut.tail_0_0)": 0.79, "v(xdut.tail_14_0)": 0.81}), VDD)
    assert low_first["least"] == ("TAIL_0_0", pytest.approx(0.79))
    low_last = sums.measure(sum_file(tmp_path, cell_currents()), tails_file(tmp_path, changes={"v(xdut.tail_0_0)": 0.81, "v(xdut.tail_14_0)": 0.79}), VDD)
    assert low_last["least"] == ("TAIL_14_0", pytest.approx(0.79))


def test_tail_against_a_raised_ground(tmp_path):
    found = sums.measure(sum_file(tmp_path, cell_currents()), tails_file(tmp_path, volts=1.6, ground=0.05), VDD)
    assert found["least"][1] == pytest.approx(1.6)


def test_sources_the_wrong_way_round_fail(tmp_path):
    path = sum_file(tmp_path, [-current for current in cell_currents()])
    with pytest.raises(ArrayError, match="drives current out"):
        sums.measure(path, tails_file(tmp_path), VDD)


def test_enable_just_inside_and_just_outside_the_rail_band(tmp_path):
    path = sum_file(tmp_path, cell_currents())
    text = path.read_text().splitlines()
    good = text[:2] + [text[2].replace("3.3000000000e+00", "2.9700000000e+00", 1)] + text[3:]
    path.write_text("\n".join(good) + "\n")
    sums.measure(path, tails_file(tmp_path), VDD)
    bad = text[:2] + [text[2].replace("3.3000000000e+00", "2.9690000000e+00", 1)] + text[3:]
    path.write_text("\n".join(bad) + "\n")
    with pytest.raises(ArrayError, match="EN\\[0\\] is at 2.969 V"):
        sums.measure(path, tails_file(tmp_path), VDD)


def test_a_cell_enabled_early_fails(tmp_path):
    path = sum_file(tmp_path, cell_currents())
    lines = path.read_text().splitlines()
    words = lines[1].split()
    words[3] = "3.3e+00"
    path.write_text("\n".join([lines[0], " ".join(words), *lines[2:]]) + "\n")
    with pytest.raises(ArrayError, match="cells 0 to 0: EN\\[2\\]"):
        sums.measure(path, tails_file(tmp_path), VDD)


def test_outputs_that_do_not_add_up_fail(tmp_path):
    currents = cell_currents()
    path = sum_file(tmp_path, currents)
    lines = path.read_text().splitlines()
    for share, fails in ((0.9e-5, False), (1.1e-5, True)):
        words = lines[5].split()
        words[-1] = f"{float(words[-1]) - share * 1260e-6:.10e}"
        path.write_text("\n".join([*lines[:5], " ".join(words), *lines[6:]]) + "\n")
        if fails:
            with pytest.raises(ArrayError, match="IOUT \\+ IOUTB"):
                sums.measure(path, tails_file(tmp_path), VDD)
        else:
            sums.measure(path, tails_file(tmp_path), VDD)


def test_missing_files_fail(tmp_path):
    with pytest.raises(ArrayError, match="wrote no"):
        sums.measure(tmp_path / "array_sum.txt", tails_file(tmp_path), VDD)
    with pytest.raises(ArrayError, match="wrote no"):
        sums.measure(sum_file(tmp_path, cell_currents()), tmp_path / "nothing.txt", VDD)


def test_garbled_files_fail(tmp_path):
    path = sum_file(tmp_path, cell_currents())
    lines = path.read_text().splitlines()
    for broken in ([*lines[:3], lines[3].replace("e-", "x-", 1), *lines[4:]], lines[:-1], [lines[0].replace("i(vout)", "i(vouta)"), *lines[1:]], []):
        path.write_text("\n".join(broken) + "\n")
        with pytest.raises(ArrayError):
            sums.measure(path, tails_file(tmp_path), VDD)


def test_tails_of_another_step_fail(tmp_path):
    path = tails_file(tmp_path)
    path.write_text(path.read_text().replace("\n1.4000000000e+01", "\n1.3000000000e+01"))
    with pytest.raises(ArrayError, match="not of the full scale"):
        sums.measure(sum_file(tmp_path, cell_currents()), path, VDD)


def test_main_prints_the_figures(tmp_path, capsys):
    assert sums.main([str(sum_file(tmp_path, cell_currents())), str(tails_file(tmp_path)), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "full_scale_ua = 1260.0000" in printed and "tail_vds_min_v = 1.60000" in printed
    assert sums.main([str(tmp_path / "none.txt"), str(tails_file(tmp_path)), "--vdd", str(VDD)]) == 1


def test_bench_against_one_unit(tmp_path):
    # the typical corner on the schematic, against one unit simulated beside the reference:
    # cells 0 to 3 hold 45 units, the full scale 126, each within 0.01% of 45 and 126 units
    from figtox.array import deck as array_deck, pelgrom
    from figtox.characterise.corners import corners

    typical = next(corner for corner in corners(ROOT / pelgrom.LIMITS) if corner.name == "typ_3p3V_25C")
    unit = pelgrom.measure_unit(SOURCE["w"], SOURCE["l"], typical, SWITCH, tmp_path / "unit")
    shutil.copy(ROOT / "cells/figtox_dac_array.spice", tmp_path / "array.spice")
    title, body = array_deck.array_sum().split("\n", 1)
    (tmp_path / "bench.sp").write_text("\n".join([title, *typical.models(), f".temp {typical.temp:g}", f".param vdd={typical.vdd:g}", ".include array.spice", body]))
    shutil.copy(pelgrom.kit_models().parent / ".spiceinit", tmp_path)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, env=os.environ | {"PDK": "ihp-sg13g2"})
    assert done.returncode == 0 and not [line for line in done.stdout.splitlines() if pelgrom.ERRORS.search(line)], done.stdout[-2000:]
    found = sums.measure(tmp_path / "array_sum.txt", tmp_path / "array_tails.txt", typical.vdd)
    assert found["sums"][3] == pytest.approx(45 * unit["current"], rel=1e-4)
    assert found["sums"][-1] == pytest.approx(126 * unit["current"], rel=1e-4)
    assert found["sums"][-1] == pytest.approx(1260e-6, rel=0.01)
    assert found["least"][1] == pytest.approx(unit["tail"], abs=1e-3)
