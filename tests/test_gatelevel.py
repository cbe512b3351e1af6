import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from figtox.registers import gatelevel, verilog

ROOT = Path(__file__).resolve().parent.parent
CAPTURE = ROOT / "block/capture/capture.v"
ENABLES = ROOT / "block/enables/enables.v"
MODELS = ROOT / "cells"


def run(text, tmp_path, name="netlist.v", models=MODELS):
    netlist = tmp_path / name
    netlist.write_text(text)
    return gatelevel.simulate(netlist, models, tmp_path / "work")


def renamed(text, bus, width, pins):
    """The netlist with bit k of a bus moved to bit width - 1 - k on the given pins only."""
    def flip(match):
        return f".{match[1]}({bus}[{width - 1 - int(match[2])}])"
    return re.sub(rf"\.({'|'.join(pins)})\({bus}\[(\d+)\]\)", flip, text)


def test_committed_netlists_are_the_writers():
    assert CAPTURE.read_text() == verilog.capture()
    assert ENABLES.read_text() == verilog.enables()


@pytest.mark.parametrize("source", [CAPTURE, ENABLES], ids=["capture", "enables"])
def test_source_netlists_keep_their_order(source, tmp_path):
    assert run(source.read_text(), tmp_path) == (0, [])


@pytest.mark.parametrize("stages", [verilog.CAPTURE_BITS, verilog.ENABLE_BITS])
def test_codes_set_every_pair_of_stages_apart_at_both_levels(stages):
    words = gatelevel.codes(stages)
    columns = list(zip(*words))
    assert len(set(columns)) == stages
    assert all(set(column) == {0, 1} for column in columns)
    assert all(any(a != b for a, b in zip(one, other)) for one, other in itertools.combinations(columns, 2))


def test_two_swapped_capture_inputs_fail(tmp_path):
    text = CAPTURE.read_text().replace(".A1(D[3])", ".A1(D[x])").replace(".A1(D[4])", ".A1(D[3])").replace(".A1(D[x])", ".A1(D[4])")
    errors, wrong = run(text, tmp_path)
    assert errors == 4
    assert {line.split(",")[1].strip() for line in wrong} == {"bit 3 read 1", "bit 4 read 0", "bit 3 read 0", "bit 4 read 1"}


def test_planted_fault_fails(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "block", copy / "block")
    patch = (ROOT / "tests/faults/swapped_capture_inputs.patch").read_text()
    assert patch.startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-s"], input=patch, cwd=copy, text=True, capture_output=True)
    assert done.returncode == 0, done.stderr
    errors, _ = gatelevel.simulate(copy / "block/capture/capture.v", MODELS, tmp_path / "work")
    assert errors > 0


def test_reversed_capture_bus_fails(tmp_path):
    errors, _ = run(renamed(CAPTURE.read_text(), "D", verilog.CAPTURE_BITS, ["A1"]), tmp_path)
    assert errors > 0


def test_reversed_enable_bus_fails(tmp_path):
    errors, wrong = run(renamed(ENABLES.read_text(), "EN", verilog.ENABLE_BITS, ["Q", "D"]), tmp_path)
    assert errors > 0
    assert any("stage 0 " in line for line in wrong)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(gatelevel.GateLevelError, match="missing"):
        gatelevel.simulate(tmp_path / "none.v", MODELS, tmp_path / "work")


def test_missing_model_fails(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for path in MODELS.glob("figtox_*.v"):
        if path.name != "figtox_mux2_1.v":
            shutil.copy(path, models)
    with pytest.raises(gatelevel.GateLevelError, match="no model .* for figtox_mux2_1"):
        run(CAPTURE.read_text(), tmp_path, models=models)


def test_model_that_does_not_compile_fails(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    (models / "figtox_dff_1.v").write_text("module figtox_dff_1 (D, CLK, RESET_B, Q, VDD, VSS);\n  garbled;\n")
    with pytest.raises(gatelevel.GateLevelError, match="iverilog failed"):
        run(ENABLES.read_text(), tmp_path, models=models)


def test_unknown_module_fails(tmp_path):
    with pytest.raises(gatelevel.GateLevelError, match="no bench"):
        run(ENABLES.read_text().replace("module figtox_enables", "module figtox_nokit_register"), tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(gatelevel.GateLevelError, match="iverilog"):
        run(ENABLES.read_text(), tmp_path)


def test_command_exits_nonzero_on_wrong_bits(tmp_path, capsys):
    text = renamed(ENABLES.read_text(), "EN", verilog.ENABLE_BITS, ["Q", "D"])
    (tmp_path / "reversed.v").write_text(text)
    assert gatelevel.main([str(tmp_path / "reversed.v"), "--work", str(tmp_path / "work")]) == 1
    assert "wrong bits" in capsys.readouterr().out
    assert gatelevel.main([str(ENABLES), "--work", str(tmp_path / "work")]) == 0
