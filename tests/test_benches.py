import re
import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent

# a slice of ideal gates; R3 may be given another function, and a high output may sag
SLICE = """.subckt figtox_therm2_1 a1 a2 r1 r2 r3 vdd vss
br1 r1 vss v = sag * vdd * max(u(v(a1) - vdd / 2), u(v(a2) - vdd / 2))
br2 r2 vss v = sag * vdd * u(v(a1) - vdd / 2)
br3 r3 vss v = sag * vdd * {r3}
.ends figtox_therm2_1
"""
RIGHT = "u(v(a1) - vdd / 2) * u(v(a2) - vdd / 2)"


def table1_errors(tmp_path, r3=RIGHT, sag=1.0):
    deck = (ROOT / "benches/table1.sp").read_text()
    title, body = deck.split("\n", 1)
    text = f"{title}\n.param vdd=3.3 sag={sag}\n{SLICE.format(r3=r3)}{body}"
    (tmp_path / "table1.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "table1.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^errors\s*=\s*(\S+)", done.stdout, re.M)
    assert found, done.stdout + done.stderr
    return float(found[1])


def test_right_slice_has_no_error(tmp_path):
    assert table1_errors(tmp_path) == 0


def test_wrong_function_counts_each_wrong_output(tmp_path):
    # R3 = A1 | A2 is wrong at codes 01 and 10
    assert table1_errors(tmp_path, r3="max(u(v(a1) - vdd / 2), u(v(a2) - vdd / 2))") == 2


def test_high_output_just_inside_and_just_outside_the_band(tmp_path):
    assert table1_errors(tmp_path, sag=0.901) == 0
    assert table1_errors(tmp_path, sag=0.899) == 6
