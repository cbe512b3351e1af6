import json
import math

import pytest

from figtox.array import pelgrom, report as array_report
from figtox.array.report import ReportError
from figtox.array.weights import WEIGHTS

KIT = {"delvto": 0.007, "factuo": 0.005, "dw": 0.003, "dl": 0.003}
SOURCE = {"w": 1.0, "l": 4.0}
LIMITS = {cell: round(0.03 / math.sqrt(count), 5) for cell, count in enumerate(WEIGHTS)}


def report(sigmas, schematic=False, drop=None):
    """A report.json as signoff writes it, with these sigmas of the ratio rows (None for no figure)."""
    items, figures = [], {}
    for cell, sigma in enumerate(sigmas):
        name = f"array_ratio_{cell}"
        if sigma is None:
            items.append({"name": name, "status": "fail", "text": "1 of 1 runs gave no value: all 200 samples at typ_3p3V_25C gave the same"})
            continue
        text = f"{sigma:.7g} (at most {LIMITS[cell]:.7g}) at typ_3p3V_25C, sigma of 200 samples"
        if schematic:
            items += [{"name": name, "status": "fail", "text": "figtox_dac_array has no layout yet; met on the schematic"},
                      {"name": f"{name}/schematic", "status": "pass", "text": text}]
        else:
            items.append({"name": name, "status": "pass", "text": text})
        figures[f"spec.{name}" + ".schematic" * schematic] = sigma
    items = [item for item in items if item["name"] != drop]
    return {"version": "1.6c", "name": "structures", "top": None, "verdict": "OPEN", "release": False, "not_run": [],
            "figures": figures, "checks": {"spec": {"status": "open", "items": items, "figures": {}, "notes": []}},
            "inputs": {"benches/array_mc.sp": "ab" * 32, "benches/ringosc.sp": "cd" * 32}}


def render(data, gm_id=2.277):
    return array_report.render(data, SOURCE, gm_id, KIT, LIMITS)


def written(tmp_path, data):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return array_report.ratio_rows(array_report.read_report(path))


def test_rows_on_the_extracted_and_the_schematic_netlist(tmp_path):
    rows = written(tmp_path, report([0.003] * 15))
    assert [row["netlist"] for row in rows] == ["extracted"] * 15 and rows[0]["samples"] == 200
    rows = written(tmp_path, report([0.003] * 15, schematic=True))
    assert [row["netlist"] for row in rows] == ["schematic"] * 15 and rows[0]["samples"] == 200


def test_greatest_share_of_the_limit_in_both_orders(tmp_path):
    # 0.006 of ratio_0 (limit 0.01225) is 0.490, 0.004 of ratio_1 (0.00832) is 0.481
    first = [0.006, 0.004] + [0.001] * 13
    second = [0.004, 0.006 * 0.00832 / 0.01225 * 1.02] + [0.001] * 13
    assert array_report.greatest(written(tmp_path, report(first)), LIMITS)["cell"] == 0
    assert array_report.greatest(written(tmp_path, report(second)), LIMITS)["cell"] == 1


def test_estimate_of_one_ratio_by_hand():
    # unit sigma 0.8907% (tests/test_pelgrom.py), so ratio_4 of 12 units is 0.8907% x sqrt(114 / 12 / 126) = 0.8907% x 0.27459 = 0.24456%
    text, missing = render(report([0.003] * 15))
    line = text.split("* - ratio_4\n")[1].splitlines()
    assert [cell.strip("- ") for cell in line[:5]] == ["12", "0.00300", "0.00866", "0.00245", "0.346"]
    assert pelgrom.ratio_sigma(pelgrom.unit_sigma(1.0, 4.0, 2.277, KIT)[0], 12) == pytest.approx(0.0024456, rel=1e-4)
    assert not missing


def test_page_names_the_run():
    text, _ = render(report([0.003] * 15))
    assert "structures, verdict OPEN, signoff 1.6c" in text and "benches/array_mc.sp abababababab" in text
    assert "ringosc" not in text and "200 mismatch samples" in text and "extracted netlist" in text


def test_no_spread_is_said_plainly():
    text, missing = render(report([0.003] * 14 + [None]))
    assert missing
    assert "The kit's mismatch statistics did not reach this run for ratio_14" in text and "gave the same" in text
    text, missing = render(report([0.0] * 15))
    assert missing and "did not reach this run for ratio_0, ratio_1" in text


def test_missing_and_garbled_reports_fail(tmp_path):
    path = tmp_path / "report.json"
    with pytest.raises(ReportError, match="there is no"):
        array_report.read_report(path)
    path.write_text('{"name": "structures", "verdict": ')
    with pytest.raises(ReportError, match="garbled"):
        array_report.read_report(path)
    whole = report([0.003] * 15)
    for key in ("checks", "figures", "verdict"):
        path.write_text(json.dumps({name: value for name, value in whole.items() if name != key}))
        with pytest.raises(ReportError, match=key):
            array_report.read_report(path)
    path.write_text(json.dumps(whole | {"checks": {"lvs": {"items": []}}}))
    with pytest.raises(ReportError, match="no spec check"):
        array_report.read_report(path)
    path.write_text(json.dumps(whole | {"figures": whole["figures"] | {"spec.array_ratio_3": "0.003"}}))
    with pytest.raises(ReportError, match="not a number"):
        array_report.ratio_rows(array_report.read_report(path))
    with pytest.raises(ReportError, match="no item array_ratio_7"):
        written(tmp_path, report([0.003] * 15, drop="array_ratio_7"))


def test_main_writes_the_page_and_fails_without_spread(tmp_path):
    path, out = tmp_path / "report.json", tmp_path / "array.rst"
    path.write_text(json.dumps(report([0.003] * 15)))
    assert array_report.main([str(path), "--out", str(out), "--gm-id", "2.277"]) == 0
    assert "ratio_14" in out.read_text()
    path.write_text(json.dumps(report([None] * 15)))
    assert array_report.main([str(path), "--out", str(out), "--gm-id", "2.277"]) == 1
    assert "did not reach this run" in out.read_text()
    assert array_report.main([str(tmp_path / "none.json"), "--out", str(out), "--gm-id", "2.277"]) == 1
