import concurrent.futures
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import gdstk
import pytest

from figtox.library import rules
from figtox.routed import ringcheck
from figtox.routed.ringcheck import CheckError
from tests.cases import guard_ring_cases


def below(table, name):
    return round(table[name] - table.grid, 6)


def above(table, name):
    return round(table[name] + table.grid, 6)


def cases(table):
    """Name to the drawing's parameters and whether the gap is measured."""
    return {
        "nominal": ({}, True),
        "gap_below": ({"gap": below(table, "GR.gap")}, False),
        "p_opening": ({"opening": "p"}, False),
        "n_opening": ({"opening": "n"}, False),
        "well_opening": ({"opening": "well"}, False),
        "pitch_at": ({"pitch": table["GR.pitch"]}, False),
        "pitch_past": ({"pitch": above(table, "GR.pitch")}, False),
        "pitch_at_corners": ({"pitch": table["GR.pitch"], "corner_contacts": False}, False),
        "narrow_ring": ({"width": below(table, "GR.width")}, False),
        "narrow_n_ring": ({"n_width": below(table, "GR.width")}, False),
        "narrow_well": ({"well_width": below(table, "GR.well")}, False),
        "ring_space_below": ({"well_space": below(table, "GR.well")}, False),
        "isolation_at": ({"isolation": table["GR.isolation"]}, False),
        "isolation_below": ({"isolation": below(table, "GR.isolation")}, False),
        "no_rings": ({"rings": False}, False),
        "left_narrower": ({"gap": 1.5, "gap_left": 1.1, "gap_right": 1.2}, True),
        "right_narrower": ({"gap": 1.5, "gap_left": 1.2, "gap_right": 1.1}, True),
    }


def command_line(*arguments):
    environment = {**os.environ, "PYTHONPATH": str(rules.ROOT)}
    return subprocess.run(
        [sys.executable, "-m", "figtox.routed.ringcheck", *map(str, arguments)],
        capture_output=True, text=True, env=environment, cwd=rules.ROOT,
    )


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def runs(table, tmp_path_factory):
    """Every deck run of this file, several klayout processes at a time since each spends seconds starting."""
    folder = tmp_path_factory.mktemp("rings")
    drawn = {name: guard_ring_cases.draw(folder / f"{name}.gds", table, **parameters)
             for name, (parameters, _) in cases(table).items()}
    empty = gdstk.Library()
    empty.new_cell("top")
    empty.write_gds(str(folder / "empty.gds"))
    drawn["empty"] = folder / "empty.gds"

    def check(name, measure):
        try:
            return ringcheck.check(drawn[name], table, folder / f"{name}.lyrdb", measure)
        except CheckError as error:
            return error

    def without_gap():
        settings = {"input": drawn["nominal"], "report": folder / "without_gap.lyrdb", **ringcheck.deck_settings(table)}
        del settings["gr_gap"]
        command = ["klayout", "-b", "-r", ringcheck.DECK]
        for name, value in settings.items():
            command += ["-rd", f"{name}={value}"]
        return subprocess.run(list(map(str, command)), capture_output=True, text=True)

    jobs = {name: (check, name, measure) for name, (_, measure) in cases(table).items()}
    jobs["empty"] = (check, "empty", False)
    jobs["without_gap"] = (without_gap,)
    jobs["command_pass"] = (command_line, drawn["nominal"], "--measure", "--expect-gap", table["GR.gap"], "--work", folder / "command")
    jobs["command_other_gap"] = (command_line, drawn["left_narrower"], "--measure", "--expect-gap", table["GR.gap"])
    jobs["command_fail"] = (command_line, drawn["gap_below"])
    jobs["command_table_gap"] = (command_line, drawn["nominal"], "--measure", "--expect-gap")
    jobs["command_table_gap_other"] = (command_line, drawn["left_narrower"], "--measure", "--expect-gap")
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(2, min(6, os.cpu_count() or 2))) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
    return {name: future.result() for name, future in futures.items()} | {"folder": folder, "drawn": drawn}


def failing(runs, name):
    result = runs[name]
    if isinstance(result, Exception):
        raise result
    return {rule for rule, count in result.markers.items() if count}


def test_nominal_case_passes_at_the_least_gap(runs, table):
    assert failing(runs, "nominal") == set()
    assert runs["nominal"].least_gap == pytest.approx(table["GR.gap"])


def test_gap_one_step_below_fails_gap(runs):
    assert failing(runs, "gap_below") == {"GR.gap"}


def test_opening_in_p_ring_fails_closed(runs):
    assert failing(runs, "p_opening") == {"GR.closed"}


def test_opening_in_n_ring_fails_closed(runs):
    assert failing(runs, "n_opening") == {"GR.closed"}


def test_opening_in_nwell_ring_fails_closed(runs):
    assert failing(runs, "well_opening") == {"GR.closed"}


def test_pitch_at_rule_passes_and_one_step_past_fails(runs):
    assert failing(runs, "pitch_at") == set()
    assert failing(runs, "pitch_past") == {"GR.pitch"}


@pytest.mark.xfail(strict=True, reason="the grown contacts cover the ring's full width, so with no contact at a "
                   "corner the outer corner stays bare unless the contacts on both sides are within "
                   "GR.pitch / 2 - GR.width / 2 of the centre line's corner")
def test_pitch_at_rule_around_a_corner_passes(runs):
    assert failing(runs, "pitch_at_corners") == set()


@pytest.mark.parametrize("name", ["narrow_ring", "narrow_n_ring"])
def test_ring_one_step_narrow_fails_width(runs, name):
    assert failing(runs, name) == {"GR.width"}


def test_nwell_ring_one_step_narrow_fails_well(runs):
    assert failing(runs, "narrow_well") == {"GR.well"}


def test_ring_to_ring_space_one_step_below_fails_well(runs):
    assert failing(runs, "ring_space_below") == {"GR.well"}


def test_isolation_at_rule_passes_and_one_step_below_fails(runs):
    assert failing(runs, "isolation_at") == set()
    assert failing(runs, "isolation_below") == {"GR.isolation"}


def test_layout_without_rings_fails_closed(runs):
    assert failing(runs, "no_rings") == {"GR.closed"}
    assert failing(runs, "empty") == {"GR.closed"}


@pytest.mark.parametrize("name", ["left_narrower", "right_narrower"])
def test_measure_gives_the_least_gap_on_either_side(runs, name):
    assert failing(runs, name) == set()
    assert runs[name].least_gap == pytest.approx(1.1)


def test_measure_without_gap_fails(runs, table):
    found = ringcheck.read_report(runs["no_rings"].report)
    found[ringcheck.MEASURE] = []
    with pytest.raises(CheckError, match="no gap"):
        ringcheck.least_gap(found, "no_rings.lyrdb")


def test_deck_raises_on_missing_variable(runs):
    run = runs["without_gap"]
    assert run.returncode != 0
    assert "gr_gap" in run.stdout + run.stderr


def test_command_line_passes_nominal_and_prints_the_gap(runs):
    run = runs["command_pass"]
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split()[1] for line in lines[:6]] == list(ringcheck.RULES)
    assert all(line.split()[-1] == "0" for line in lines[:6])
    assert lines[6].endswith("least gap 1.000 um")
    assert (runs["folder"] / "command" / "nominal.lyrdb").is_file()


def test_command_line_fails_on_a_marker(runs):
    run = runs["command_fail"]
    assert run.returncode == 1
    assert len(run.stdout.splitlines()) == 6
    assert "gap_below.gds has markers on GR.gap" in run.stderr


def test_missing_table_fails(runs, tmp_path, capsys):
    assert ringcheck.main([str(runs["drawn"]["nominal"]), "--table", str(tmp_path / "absent.toml")]) == 1
    assert "absent.toml does not exist" in capsys.readouterr().err


def test_garbled_table_fails(runs, tmp_path, capsys):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[policy.\"GR.gap\"\nvalue = = 1.0\n")
    assert ringcheck.main([str(runs["drawn"]["nominal"]), "--table", str(garbled)]) == 1
    assert "garbled.toml is not readable" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    assert ringcheck.main([str(tmp_path / "absent.gds")]) == 1
    assert "absent.gds: no such GDS file" in capsys.readouterr().err


def test_garbled_gds_fails(runs, tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(runs["drawn"]["nominal"].read_bytes()[:700])
    assert ringcheck.main([str(garbled)]) == 1
    assert "garbled.gds: not a readable layout" in capsys.readouterr().err


def test_two_top_cells_fail(tmp_path, capsys):
    library = gdstk.Library()
    library.new_cell("first")
    library.new_cell("second")
    library.write_gds(str(tmp_path / "two.gds"))
    assert ringcheck.main([str(tmp_path / "two.gds")]) == 1
    assert "exactly one top cell, has first, second" in capsys.readouterr().err


def test_klayout_absent_fails(runs, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert ringcheck.main([str(runs["drawn"]["nominal"])]) == 1
    assert "klayout is not on PATH" in capsys.readouterr().err


@pytest.mark.parametrize("script, message", [
    ("echo broken deck >&2; exit 3", "klayout exited with 3"),
    ("exit 0", "the report was not written"),
])
def test_klayout_failure_fails(runs, tmp_path, monkeypatch, capsys, script, message):
    fake = tmp_path / "klayout"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    assert ringcheck.main([str(runs["drawn"]["nominal"])]) == 1
    assert message in capsys.readouterr().err


def test_report_missing_a_category_fails(runs, tmp_path):
    tree = ElementTree.parse(runs["nominal"].report)
    categories = tree.getroot().find("categories")
    for category in categories.findall("category"):
        if category.findtext("name") == "GR.pitch":
            categories.remove(category)
    cut = tmp_path / "cut.lyrdb"
    tree.write(cut)
    found = ringcheck.read_report(cut)
    with pytest.raises(CheckError, match="lacks GR.pitch"):
        ringcheck.count_markers(found, cut)


def test_unreadable_report_fails(tmp_path):
    broken = tmp_path / "broken.lyrdb"
    broken.write_text("<report-database><categories>")
    with pytest.raises(CheckError, match="broken.lyrdb: the report is not readable"):
        ringcheck.read_report(broken)


def test_command_line_fails_when_the_gap_is_not_the_expected_one(runs):
    run = runs["command_other_gap"]
    assert run.returncode == 1
    assert "least gap of 1.100 um, not the 1.000 um expected" in run.stderr


def test_command_line_takes_the_expected_gap_from_the_table(runs):
    assert runs["command_table_gap"].returncode == 0
    run = runs["command_table_gap_other"]
    assert run.returncode == 1
    assert "least gap of 1.100 um, not the 1.000 um expected" in run.stderr


@pytest.mark.parametrize("gap, expected", [(1.0, 1.001), (1.001, 1.0)])
def test_gap_within_one_nanometre_passes(gap, expected):
    ringcheck.compare_gap(gap, expected, "block.gds")


@pytest.mark.parametrize("gap, expected", [(1.0, 1.002), (1.002, 1.0)])
def test_gap_two_nanometres_off_fails(gap, expected):
    with pytest.raises(CheckError, match="not the"):
        ringcheck.compare_gap(gap, expected, "block.gds")
