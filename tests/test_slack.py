import dataclasses
from pathlib import Path

import pytest

from figtox.routed import slack

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SLOW = ROOT / "lib/figtox_slow_3p0V_125C.lib"


def read(name):
    return slack.parse((CASES / name).read_text(), name)


@pytest.fixture(scope="module")
def library():
    return slack.Library(SLOW)


def test_output_port_path_agrees(library):
    path = slack.worst_setup(read("slack_output.rpt"))
    assert path.headers["Endpoint"].startswith("OUT[0]")
    lines, agreed = slack.compare(path, library)
    assert agreed
    figures = slack.hand(path, library)
    assert [arc[2:4] for arc in figures["data"]] == [("CLK", "Q"), ("A", "X"), ("A", "X")]
    assert figures["setup"] is None


def test_register_path_uses_the_setup_table(library):
    path = slack.worst_setup(read("slack_register.rpt"))
    figures = slack.hand(path, library)
    assert figures["setup"] == pytest.approx(0.1811, abs=0.005)
    assert figures["slack"] == pytest.approx(path.slack, abs=0.01)


def test_worst_setup_skips_recovery_and_takes_the_least_in_either_order():
    paths = read("slack_output.rpt")
    assert [path.headers["Path Group"] for path in paths] == ["asynchronous", "clk"]
    assert slack.worst_setup(paths).headers["Path Group"] == "clk"
    register = read("slack_register.rpt")[0]
    output = paths[1]
    assert register.slack > output.slack
    assert slack.worst_setup([register, output]) is output
    assert slack.worst_setup([output, register]) is output


def test_difference_just_past_the_limit_fails(library):
    path = slack.worst_setup(read("slack_output.rpt"))
    figures = slack.hand(path, library)
    allowed = slack.TOLERANCE * figures["data_delay"]
    for sign in (1, -1):
        inside = dataclasses.replace(path, slack=figures["slack"] + sign * (allowed - 0.001))
        outside = dataclasses.replace(path, slack=figures["slack"] + sign * (allowed + 0.001))
        assert slack.compare(inside, library)[1]
        assert not slack.compare(outside, library)[1]


def test_doubled_cell_delay_is_caught(library, tmp_path):
    text = (CASES / "slack_output.rpt").read_text()
    lib = tmp_path / "doubled.lib"
    whole = SLOW.read_text()
    start = whole.index("cell (figtox_xor2_1)")
    end = whole.index("cell (", start + 10)
    part = whole[start:end]
    doubled = []
    for line in part.splitlines():
        if line.strip().startswith('"') and "values" not in line:
            numbers = line.strip().rstrip("\\").strip().rstrip(",").strip('"').split(",")
            line = line.replace(line.strip().split('"')[1], ", ".join(f"{2 * float(value):g}" for value in numbers))
        doubled.append(line)
    lib.write_text(whole[:start] + "\n".join(doubled) + "\n" + whole[end:])
    path = slack.worst_setup(slack.parse(text))
    assert not slack.compare(path, slack.Library(lib))[1]


def test_input_port_start_fails(library):
    path = read("slack_port.rpt")[0]
    with pytest.raises(slack.SlackError, match="starts at an input port"):
        slack.hand(path, library)


def test_garbled_line_fails():
    text = (CASES / "slack_output.rpt").read_text().replace("clock uncertainty", "clock jitter", 1)
    with pytest.raises(slack.SlackError, match="cannot read"):
        slack.parse(text)


def test_truncated_report_fails():
    text = (CASES / "slack_output.rpt").read_text()
    with pytest.raises(slack.SlackError, match="no arrival, required time or slack"):
        slack.parse(text[:text.rindex("slack (MET)") - 20])
    with pytest.raises(slack.SlackError, match="holds no path"):
        slack.parse("")


def test_missing_cell_in_the_liberty_fails(tmp_path):
    whole = SLOW.read_text().replace("cell (figtox_xor2_1)", "cell (figtox_nokit_1)")
    (tmp_path / "other.lib").write_text(whole)
    path = slack.worst_setup(read("slack_output.rpt"))
    with pytest.raises(slack.SlackError, match="no cell figtox_xor2_1"):
        slack.hand(path, slack.Library(tmp_path / "other.lib"))


def test_command_fails_on_missing_files(tmp_path, capsys):
    assert slack.main([str(tmp_path / "none.rpt"), "--lib", str(SLOW)]) == 1
    assert slack.main([str(CASES / "slack_output.rpt"), "--lib", str(tmp_path / "none.lib")]) == 1
    assert slack.main([str(CASES / "slack_output.rpt"), "--lib", str(SLOW)]) == 0
    assert "slack by hand" in capsys.readouterr().out
