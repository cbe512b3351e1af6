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


CHIP = ROOT / "block/testchip/testchip.v"
ARRAY_MODEL = ROOT / "tests/cases/figtox_dac_array_model.v"


def array_enables(text, order):
    """The chip with the array's enable pin k on the enable register's stage order[k]."""
    forward = "{" + ", ".join(f"enable[{bit}]" for bit in reversed(range(15))) + "}"
    chosen = "{" + ", ".join(f"enable[{order[bit]}]" for bit in reversed(range(15))) + "}"
    start = text.index("figtox_dac_array array (")
    return text[:start] + text[start:].replace(f".EN({forward})", f".EN({chosen})", 1)


def test_chip_enables_keep_their_order(tmp_path):
    assert run(CHIP.read_text(), tmp_path, name="testchip.v") == (0, [])


def test_chip_bench_walks_every_cell_and_both_resets(tmp_path):
    module = gatelevel.read_verilog(CHIP)
    bench = gatelevel.chip_bench(module)
    assert bench.count("check(-1, 15'b0);") == 2
    assert [int(found) for found in re.findall(r"check\((\d+), ", bench)] == list(range(16))
    assert bench.count("    tick;") == 16 * verilog.ENABLE_BITS
    assert "chip.array.on[k]" in bench


def test_chip_with_reversed_enables_fails(tmp_path):
    errors, wrong = run(array_enables(CHIP.read_text(), list(reversed(range(15)))), tmp_path, name="testchip.v")
    assert errors == 28
    assert "loaded cell 0, cell 14 reads 1, expected 0" in wrong
    assert not any("cell 7 reads" in line for line in wrong)


def test_chip_with_two_swapped_enables_fails(tmp_path):
    order = list(range(15))
    order[3], order[4] = 4, 3
    errors, wrong = run(array_enables(CHIP.read_text(), order), tmp_path, name="testchip.v")
    assert errors == 4
    assert sorted(wrong) == ["loaded cell 3, cell 3 reads 0, expected 1", "loaded cell 3, cell 4 reads 1, expected 0",
                             "loaded cell 4, cell 3 reads 1, expected 0", "loaded cell 4, cell 4 reads 0, expected 1"]


def test_chip_planted_fault_fails(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "block", copy / "block")
    patch = (ROOT / "tests/faults/reversed_enables.patch").read_text()
    assert patch.startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-s"], input=patch, cwd=copy, text=True, capture_output=True)
    assert done.returncode == 0, done.stderr
    errors, wrong = gatelevel.simulate(copy / "block/testchip/testchip.v", MODELS, tmp_path / "work", blocks=copy / "block")
    assert errors == 28
    assert all(line.startswith("loaded cell ") for line in wrong)


def test_chip_without_enable_reset_fails(tmp_path):
    text = CHIP.read_text()
    start = text.index("figtox_enables enables (")
    text = text[:start] + text[start:].replace(".RESET_B(clear_b)", ".RESET_B(open_reset)", 1)
    errors, wrong = run(text, tmp_path, name="testchip.v")
    assert errors == 30
    assert all(line.startswith("after RESET_B, cell ") for line in wrong)


def test_chip_with_array_off_the_supply_fails(tmp_path):
    text = CHIP.read_text()
    start = text.index("figtox_dac_array array (")
    text = text[:start] + text[start:].replace(".VDD(VDD)", ".VDD(core_vdd)", 1)
    errors, wrong = run(text, tmp_path, name="testchip.v")
    assert errors == 18 * 15
    assert all(" reads x, " in line for line in wrong)


def test_chip_without_array_model_fails(tmp_path):
    with pytest.raises(gatelevel.GateLevelError, match="no model .* for figtox_dac_array"):
        gatelevel.simulate(CHIP, MODELS, tmp_path / "work", array_model=tmp_path / "none.v")


def test_chip_with_an_array_model_of_another_name_fails(tmp_path):
    model = tmp_path / "model.v"
    model.write_text(ARRAY_MODEL.read_text().replace("module figtox_dac_array", "module figtox_dac_array_view"))
    with pytest.raises(gatelevel.GateLevelError, match="no model .* for figtox_dac_array"):
        gatelevel.simulate(CHIP, MODELS, tmp_path / "work", array_model=model)


def test_chip_without_a_cell_model_fails(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for path in MODELS.glob("figtox_*.v"):
        if path.name != "figtox_xor2_1.v":
            shutil.copy(path, models)
    with pytest.raises(gatelevel.GateLevelError, match="no model .* for figtox_xor2_1"):
        gatelevel.simulate(CHIP, models, tmp_path / "work")


def test_chip_without_a_block_fails(tmp_path):
    blocks = tmp_path / "block"
    shutil.copytree(ROOT / "block", blocks)
    shutil.rmtree(blocks / "ringosc")
    with pytest.raises(gatelevel.GateLevelError, match="no model .* for figtox_ringosc"):
        gatelevel.simulate(CHIP, MODELS, tmp_path / "work", blocks=blocks)


def test_chip_without_pad_models_fails(tmp_path, monkeypatch):
    with pytest.raises(gatelevel.GateLevelError, match="pad models .* are missing"):
        gatelevel.simulate(CHIP, MODELS, tmp_path / "work", pads=tmp_path / "sg13g2_io.v")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gatelevel.GateLevelError, match="PDK_ROOT"):
        gatelevel.simulate(CHIP, MODELS, tmp_path / "work")


def test_chip_with_a_pad_the_models_lack_fails(tmp_path):
    text = CHIP.read_text().replace("sg13g2_IOPadAnalog pad_q (", "sg13g2_IOPadAnalogue pad_q (")
    with pytest.raises(gatelevel.GateLevelError, match="no model in .* for sg13g2_IOPadAnalogue"):
        run(text, tmp_path, name="testchip.v")


def test_chip_without_enable_clock_fails(tmp_path):
    with pytest.raises(gatelevel.GateLevelError, match="no ECLK"):
        run(CHIP.read_text().replace("ECLK", "XCLK"), tmp_path, name="testchip.v")


def test_chip_without_array_fails(tmp_path):
    text = CHIP.read_text()
    start = text.index("  figtox_dac_array array (")
    text = text[:start] + text[text.index(");\n", start) + 3:]
    with pytest.raises(gatelevel.GateLevelError, match="0 instances of figtox_dac_array"):
        run(text, tmp_path, name="testchip.v")


def test_chip_command(tmp_path, capsys):
    reversed_chip = tmp_path / "reversed.v"
    reversed_chip.write_text(array_enables(CHIP.read_text(), list(reversed(range(15)))))
    assert gatelevel.main([str(reversed_chip), "--work", str(tmp_path / "work")]) == 1
    out = capsys.readouterr().out
    assert "wrong: loaded cell" in out and "28 wrong bits" in out
    assert gatelevel.main([str(CHIP), "--work", str(tmp_path / "work")]) == 0
