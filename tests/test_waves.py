import subprocess
import sys
from pathlib import Path

import pytest

from figtox.characterise.waves import WaveError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
GOOD = " time v(a) v(y)\n 0.000000e+00 0.0 3.3\n 1.000000e-12 0.1 3.2\n\n 2.000000e-12 0.2 3.1\n"


def written(folder, text, name="wave.txt"):
    path = folder / name
    path.write_text(text)
    return path


def failure(path, *arguments, **options):
    with pytest.raises(WaveError) as caught:
        read_wrdata(path, *arguments, **options)
    return str(caught.value)


def test_good_file_reads_back(tmp_path):
    found = read_wrdata(written(tmp_path, GOOD), ["v(a)", "v(y)"])
    assert found == {"time": [0.0, 1e-12, 2e-12], "v(a)": [0.0, 0.1, 0.2], "v(y)": [3.3, 3.2, 3.1]}
    assert list(found) == ["time", "v(a)", "v(y)"]


def test_header_is_read_in_any_case_and_keys_follow_the_probes(tmp_path):
    found = read_wrdata(written(tmp_path, GOOD.replace("v(y)", "V(Y)").replace("time", "TIME")), ["v(a)", "v(Y)"])
    assert list(found) == ["time", "v(a)", "v(Y)"]


def test_other_scale_with_a_row_count(tmp_path):
    path = written(tmp_path, " cell i(vout)\n 0 -1e-6\n 1 -2e-6\n")
    assert read_wrdata(path, ["i(vout)"], scale="cell", count=2) == {"cell": [0.0, 1.0], "i(vout)": [-1e-6, -2e-6]}
    assert read_wrdata(written(tmp_path, " cell i(vout)\n 14 -1e-6\n"), ["i(vout)"], scale="cell", count=1)["cell"] == [14.0]


def test_missing_file_fails(tmp_path):
    assert failure(tmp_path / "absent.txt", ["v(a)"]) == f"ngspice wrote no {tmp_path / 'absent.txt'}"


def test_folder_in_place_of_the_file_fails(tmp_path):
    (tmp_path / "wave.txt").mkdir()
    assert "cannot read" in failure(tmp_path / "wave.txt", ["v(a)"])


def test_short_and_long_rows_fail(tmp_path):
    path = written(tmp_path, GOOD.replace(" 0.1 3.2\n", " 0.1\n"))
    assert failure(path, ["v(a)", "v(y)"]).endswith("is garbled at line 3, which has 2 values where 3 are needed")
    path = written(tmp_path, GOOD.replace(" 0.1 3.2\n", " 0.1 3.2 1.0\n"))
    assert failure(path, ["v(a)", "v(y)"]).endswith("is garbled at line 3, which has 4 values where 3 are needed")
    path = written(tmp_path, " time v(q)\n 0 0\n 1e-12\n")
    assert failure(path, ["v(q)"]).endswith("is garbled at line 3, which has 1 value where 2 are needed")


def test_values_that_are_not_numbers_fail(tmp_path):
    path = written(tmp_path, GOOD.replace(" 3.2\n", " 3.#\n"))
    assert failure(path, ["v(a)", "v(y)"]).endswith("is garbled at line 3, where '3.#' is not a number")
    for word in ("nan", "inf", "-inf"):
        path = written(tmp_path, GOOD.replace(" 3.2\n", f" {word}\n"))
        assert failure(path, ["v(a)", "v(y)"]).endswith(f"is garbled at line 3, where {word} is not a finite number")


def test_garbled_bytes_fail_with_a_message(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_bytes(GOOD.encode().replace(b"3.2", b"3.\xff"))
    assert "is garbled at line 3, where" in failure(path, ["v(a)", "v(y)"])


def test_header_that_does_not_match_the_probes_fails(tmp_path):
    path = written(tmp_path, GOOD)
    message = failure(path, ["v(a)", "v(b)"])
    assert message.endswith("has the columns time v(a) v(y), not time v(a) v(b), as column 3 is v(y) where v(b) should be")
    assert failure(path, ["v(y)", "v(a)"]).endswith("as column 2 is v(a) where v(y) should be")
    assert failure(path, ["v(a)", "v(y)", "v(z)"]).endswith("as column 4, v(z), is missing")
    assert failure(path, ["v(a)"]).endswith("as column 3, v(y), is one too many")
    assert failure(path, ["v(a)", "v(y)"], scale="cell").endswith("as column 1 is time where cell should be")


def test_long_header_is_shortened(tmp_path):
    probes = [f"v(s{k})" for k in range(31)]
    path = written(tmp_path, " ".join(["time", *probes[:-1], "v(other)"]) + "\n")
    message = failure(path, probes)
    assert "not time v(s0) v(s1) v(s2) ... v(s30) (32 in all), as column 32 is v(other) where v(s30) should be" in message


def test_empty_files_fail(tmp_path):
    for text in ("", "\n \n"):
        assert failure(written(tmp_path, text), ["v(a)"]).endswith("is empty, and it should have the columns time v(a)")


def test_too_few_rows_fail(tmp_path):
    header, *rows = [line for line in GOOD.splitlines() if line.strip()]
    assert failure(written(tmp_path, header + "\n"), ["v(a)", "v(y)"]).endswith("holds 0 rows of values, and a waveform needs at least 2")
    path = written(tmp_path, "\n".join([header, rows[0]]) + "\n")
    assert failure(path, ["v(a)", "v(y)"]).endswith("holds 1 row of values, and a waveform needs at least 2")
    assert read_wrdata(written(tmp_path, "\n".join([header, *rows[:2]]) + "\n"), ["v(a)", "v(y)"])["time"] == [0.0, 1e-12]


def test_row_count_other_than_asked_fails(tmp_path):
    path = written(tmp_path, GOOD)
    assert failure(path, ["v(a)", "v(y)"], count=4).endswith("holds 3 rows of values, and it should hold 4")
    assert failure(path, ["v(a)", "v(y)"], count=2).endswith("holds 3 rows of values, and it should hold 2")


def test_time_that_runs_backwards_fails(tmp_path):
    path = written(tmp_path, GOOD.replace(" 2.000000e-12 ", " 0.999999e-12 "))
    assert failure(path, ["v(a)", "v(y)"]).endswith("is garbled at line 5, where time runs backwards from 1e-12 to 9.99999e-13")
    path = written(tmp_path, GOOD.replace("time v(a) v(y)\n 0.000000e+00 0.0 3.3\n 1.000000e-12", "time v(a) v(y)\n 1.000000e-12 0.0 3.3\n 0.000000e+00"))
    assert "where time runs backwards from 1e-12 to 0" in failure(path, ["v(a)", "v(y)"])


def test_time_that_stays_fails_only_where_it_must_rise(tmp_path):
    path = written(tmp_path, GOOD.replace(" 2.000000e-12 ", " 1.000000e-12 "))
    assert read_wrdata(path, ["v(a)", "v(y)"])["time"] == [0.0, 1e-12, 1e-12]
    assert failure(path, ["v(a)", "v(y)"], rising=True).endswith("is garbled at line 5, where time stays at 1e-12")
    assert read_wrdata(written(tmp_path, GOOD), ["v(a)", "v(y)"], rising=True)["time"] == [0.0, 1e-12, 2e-12]


def test_post_scripts_load_with_the_standard_library_alone():
    # the post scripts run under the system python, which may lack gdstk and every other package
    blocker = (
        "import sys\n"
        "class Blocker:\n"
        "    def find_spec(self, name, path=None, target=None):\n"
        "        top = name.split('.')[0]\n"
        "        if top != 'figtox' and top not in sys.stdlib_module_names:\n"
        "            raise ImportError(f'{name} is not in the standard library')\n"
        "sys.meta_path.insert(0, Blocker())\n"
    )
    posts = "import figtox.characterise.waves, figtox.decoder.model, figtox.shiftreg.bench, figtox.ringosc.bench, figtox.array.sums, figtox.array.montecarlo"
    done = subprocess.run([sys.executable, "-c", blocker + posts], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run([sys.executable, "-c", blocker + "import figtox.library.layout"], cwd=ROOT, capture_output=True, text=True)
    assert "gdstk is not in the standard library" in done.stderr
