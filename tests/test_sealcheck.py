import concurrent.futures
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import gdstk
import pytest

from figtox.chip import sealcheck
from figtox.chip.layers import RINGS
from figtox.library import rules
from figtox.routed.ringcheck import CheckError
from tests.cases import seal_ring_cases

FAULT_OPENING = 1.0


def cases():
    """Name to the drawing's parameters."""
    found = {"closed": {}, "closed_large": {"size": 1200.0}}
    found |= {f"open_{name}": {"opening": name} for name in RINGS}
    found |= {f"corner_{name}": {"opening": name, "where": "corner"} for name in ("Metal1", "Cont", "TopVia2", "Passiv")}
    found["open_metal1_fault"] = {"opening": "Metal1", "opening_width": FAULT_OPENING}
    found |= {extra: {"extra": extra} for extra in seal_ring_cases.EXTRAS}
    found["missing_via3"] = {"missing": "Via3"}
    return found


def command_line(*arguments):
    environment = {**os.environ, "PYTHONPATH": str(rules.ROOT)}
    return subprocess.run(
        [sys.executable, "-m", "figtox.chip.sealcheck", *map(str, arguments)],
        capture_output=True, text=True, env=environment, cwd=rules.ROOT,
    )


def deck_without(drawn, report, table, name, value=None):
    """The deck run by hand with one -rd variable left out, or set to value."""
    settings = {"input": drawn, "report": report, **sealcheck.deck_settings(table)}
    if value is None:
        del settings[name]
    else:
        settings[name] = value
    command = ["klayout", "-b", "-r", sealcheck.DECK]
    for key, setting in settings.items():
        command += ["-rd", f"{key}={setting}"]
    return subprocess.run(list(map(str, command)), capture_output=True, text=True)


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def runs(table, tmp_path_factory):
    """Every deck run of this file, several klayout processes at a time since each spends a second starting."""
    folder = tmp_path_factory.mktemp("seal")
    drawn = {name: seal_ring_cases.draw(folder / f"{name}.gds", table, **parameters)
             for name, parameters in cases().items()}
    empty = gdstk.Library()
    empty.new_cell("top")
    empty.write_gds(str(folder / "empty.gds"))
    drawn["empty"] = folder / "empty.gds"

    def check(name):
        try:
            return sealcheck.check(drawn[name], table, folder / f"{name}.lyrdb")
        except CheckError as error:
            return error

    jobs = {name: (check, name) for name in drawn}
    jobs["without_layers"] = (deck_without, drawn["closed"], folder / "without.lyrdb", table, "layers")
    jobs["garbled_layers"] = (deck_without, drawn["closed"], folder / "garbled.lyrdb", table, "layers", "Metal1=8")
    jobs["command_pass"] = (command_line, drawn["closed_large"], "--work", folder / "command")
    jobs["command_fault"] = (command_line, drawn["open_metal1_fault"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(2, min(6, os.cpu_count() or 2))) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
    return {name: future.result() for name, future in futures.items()} | {"folder": folder, "drawn": drawn}


def failing(runs, name):
    result = runs[name]
    if isinstance(result, Exception):
        raise result
    return {layer for layer, count in result.items() if count}


@pytest.mark.parametrize("name", ["closed", "closed_large"])
def test_closed_ring_passes(runs, name):
    assert failing(runs, name) == set()


@pytest.mark.parametrize("layer", RINGS)
def test_opening_of_one_grid_step_fails_its_layer(runs, layer):
    assert failing(runs, f"open_{layer}") == {layer}


@pytest.mark.parametrize("layer", ["Metal1", "Cont", "TopVia2", "Passiv"])
def test_opening_through_the_corner_steps_fails_its_layer(runs, layer):
    assert failing(runs, f"corner_{layer}") == {layer}


def test_opening_of_the_fault_fails_metal1(runs):
    assert failing(runs, "open_metal1_fault") == {"Metal1"}


@pytest.mark.parametrize("extra", seal_ring_cases.EXTRAS)
def test_a_second_shape_or_other_hole_count_fails(runs, extra):
    assert failing(runs, extra) == {"Metal1"}


def test_missing_layer_fails(runs):
    assert failing(runs, "missing_via3") == {"Via3"}


def test_empty_layout_fails_every_layer(runs):
    assert failing(runs, "empty") == set(RINGS)


@pytest.mark.parametrize("name, message", [
    ("without_layers", "-rd layers=... is missing"),
    ("garbled_layers", 'holds "Metal1=8", not NAME=layer/datatype'),
])
def test_deck_raises_on_missing_or_garbled_layers(runs, name, message):
    run = runs[name]
    assert run.returncode != 0
    assert message in run.stdout + run.stderr


def test_command_line_passes_the_closed_ring(runs):
    run = runs["command_pass"]
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split()[1] for line in lines] == list(RINGS)
    assert all(line.split()[-1] == "0" for line in lines)
    assert (runs["folder"] / "command" / "closed_large.lyrdb").is_file()


def test_command_line_fails_on_the_fault(runs):
    run = runs["command_fault"]
    assert run.returncode == 1
    assert len(run.stdout.splitlines()) == len(RINGS)
    assert "open_metal1_fault.gds: Metal1 is not one closed ring" in run.stderr
    assert run.stderr.count("is not one closed ring") == 1


def test_missing_gds_fails(tmp_path, capsys):
    assert sealcheck.main([str(tmp_path / "absent.gds")]) == 1
    assert "absent.gds: no such GDS file" in capsys.readouterr().err


@pytest.mark.parametrize("length", [0, 700])
def test_unreadable_gds_fails(runs, tmp_path, capsys, length):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(runs["drawn"]["closed"].read_bytes()[:length])
    assert sealcheck.main([str(garbled)]) == 1
    assert "garbled.gds: not a readable layout" in capsys.readouterr().err


def test_two_top_cells_fail(tmp_path, capsys):
    library = gdstk.Library()
    library.new_cell("first")
    library.new_cell("second")
    library.write_gds(str(tmp_path / "two.gds"))
    assert sealcheck.main([str(tmp_path / "two.gds")]) == 1
    assert "exactly one top cell, has first, second" in capsys.readouterr().err


def test_missing_table_fails(runs, tmp_path, capsys):
    assert sealcheck.main([str(runs["drawn"]["closed"]), "--table", str(tmp_path / "absent.toml")]) == 1
    assert "absent.toml does not exist" in capsys.readouterr().err


def test_table_without_a_seal_layer_fails(runs, tmp_path, capsys):
    text = rules.TABLE.read_text().replace('[layer.TopVia2]\nsource = "TopVia2.drawing"\ngds = [133, 0]\n', "")
    (tmp_path / "table.toml").write_text(text)
    assert sealcheck.main([str(runs["drawn"]["closed"]), "--table", str(tmp_path / "table.toml")]) == 1
    assert "layer TopVia2 is not in the rule table" in capsys.readouterr().err


def test_klayout_absent_fails(runs, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert sealcheck.main([str(runs["drawn"]["closed"])]) == 1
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
    assert sealcheck.main([str(runs["drawn"]["closed"])]) == 1
    assert message in capsys.readouterr().err


def test_report_missing_a_category_fails(runs, tmp_path):
    tree = ElementTree.parse(runs["folder"] / "closed.lyrdb")
    categories = tree.getroot().find("categories")
    for category in categories.findall("category"):
        if category.findtext("name") == "Via2":
            categories.remove(category)
    cut = tmp_path / "cut.lyrdb"
    tree.write(cut)
    with pytest.raises(CheckError, match="lacks Via2"):
        sealcheck.count_markers(sealcheck.read_report(cut), cut)


def test_sealcheck_imports_no_gdstk():
    probe = "import sys, figtox.chip.sealcheck; print('gdstk' in sys.modules)"
    run = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, cwd=rules.ROOT)
    assert run.stdout.strip() == "False", run.stderr
