import subprocess

import pytest

from figtox.ci import lanes
from figtox.ci.lanes import LaneError

ROOT = lanes.Path(__file__).resolve().parent.parent


def write(path, *lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_lanes_sum_their_stages_and_keep_their_start_order(tmp_path):
    log = write(tmp_path / "stages.tsv",
                "shiftreg\troute\t1000\t1060\t50\t0",
                "figtox\tunit tests\t990\t1020\t45\t0",
                "shiftreg\tsignoff\t1060\t2800\t5400.5\t0")
    found = lanes.lanes(lanes.read_stages(log))
    assert [lane.name for lane in found] == ["figtox", "shiftreg"]
    assert found[1].start == 1000 and found[1].end == 2800 and found[1].processor_s == pytest.approx(5450.5)
    text = lanes.table(lanes.read_stages(log)).splitlines()
    assert text[1].split() == ["figtox", "1", "0.0", "0.5", "0.5", "0.8", "ok"]
    assert text[2].split() == ["shiftreg", "2", "0.2", "30.2", "30.0", "90.8", "ok"]
    assert text[3].split() == ["all", "3", "0.0", "30.2", "30.2", "91.6"]


def test_order_follows_the_start_whichever_lane_is_logged_first(tmp_path):
    log = write(tmp_path / "stages.tsv", "b\tx\t5\t6\t1\t0", "a\ty\t7\t8\t1\t0")
    assert [lane.name for lane in lanes.lanes(lanes.read_stages(log))] == ["b", "a"]
    log = write(tmp_path / "stages.tsv", "a\ty\t7\t8\t1\t0", "b\tx\t5\t6\t1\t0")
    assert [lane.name for lane in lanes.lanes(lanes.read_stages(log))] == ["b", "a"]


def test_a_failed_stage_is_named(tmp_path):
    log = write(tmp_path / "stages.tsv", "dds_frontend\tsignoff dds_frontend\t0\t10\t20\t2")
    assert "failed: signoff dds_frontend" in lanes.table(lanes.read_stages(log))


@pytest.mark.parametrize("line, words", [
    ("figtox\tlib\t1\t2\t3", "6 tab-separated fields"),
    ("figtox\tlib\t1\tlate\t3\t0", "not a number"),
    ("figtox\tlib\t1\t2\t3\tok", "not a number"),
    ("figtox\tlib\t5\t2\t3\t0", "ends before it starts"),
    ("\tlib\t1\t2\t3\t0", "6 tab-separated fields"),
])
def test_garbled_line_fails(tmp_path, line, words):
    log = write(tmp_path / "stages.tsv", "figtox\tunit tests\t1\t2\t3\t0", line)
    with pytest.raises(LaneError, match=words):
        lanes.read_stages(log)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(LaneError, match="no stage log"):
        lanes.read_stages(tmp_path / "stages.tsv")
    with pytest.raises(LaneError, match="holds no stage"):
        lanes.read_stages(write(tmp_path / "stages.tsv", ""))
    assert lanes.main([str(tmp_path / "missing.tsv")]) == 1


BUSY = "BUSY = python3 -c \"import time; end = time.process_time() + 1; [0 for _ in iter(lambda: time.process_time() < end, False)]\""


def make_probe(log, recipe):
    return subprocess.run(["make", "--no-print-directory", "-f", "Makefile", f"--eval={BUSY}", f"--eval=probe: ; @{recipe}",
                           f"STAGE_LOG={log}", "probe"], cwd=ROOT, capture_output=True, text=True)


def test_makefile_logs_a_busy_stage_with_its_processor_time(tmp_path):
    # one second of processor time in a child of the recipe's shell, and a second of sleep that takes none
    log = tmp_path / "stages.tsv"
    done = make_probe(log, "$(call timed,$(BUSY) && sleep 1,probe stage,probe)")
    assert done.returncode == 0, done.stderr
    assert "stage probe stage:" in done.stdout
    (stage,) = lanes.read_stages(log)
    assert stage.lane == "probe" and stage.name == "probe stage" and stage.status == 0
    assert stage.end - stage.start > 1.9
    assert 0.9 < stage.processor_s < 1.6


def test_makefile_logs_a_failed_stage_and_fails(tmp_path):
    log = tmp_path / "stages.tsv"
    done = make_probe(log, "$(call timed,false,probe stage,probe)")
    assert done.returncode != 0
    (stage,) = lanes.read_stages(log)
    assert stage.status == 1
