from pathlib import Path

import pytest

from figtox.library import synth
from figtox.library.synth import SynthError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
DESIGN = CASES / "dds_accumulator.v"
LIB = ROOT / "lib/figtox_typ_3p3V_25C.lib"
MODELS = [ROOT / "cells"]
TOP = synth.TOP


MAPPED = CASES / "dds_accumulator_mapped.v"

# edits of the mapped netlist, each (text, replacement)
VARIANTS = {
    "nor": [("figtox_xor2_1 _56_ (", "figtox_nor2_1 _56_ ("), (".X(K[2])", ".Y(K[2])")],
    "swapped": [(".B(PHASE[2]),\n    .X(K[2])", ".B(PHASE[1]),\n    .X(K[2])"), (".B(PHASE[1]),\n    .X(K[1])", ".B(PHASE[2]),\n    .X(K[1])")],
    "unreset": [(".Q(PHASE[5]),\n    .RESET_B(RESET_B)", ".Q(PHASE[5]),\n    .RESET_B(HIGH)")],
    "foreign": [("figtox_xor2_1 _58_ (", "sg13g2_xor2_1 _58_ ("), ("figtox_xor2_1 _57_ (", "\\$_XOR_ _57_ ("),
                (".X(K[1])", ".Y(K[1])")],
    "untied": [("  figtox_tie_1 _69_ (\n    .HI(HIGH)\n  );", "  assign HIGH = 1'h1;")],
}


def netlist(variant, folder):
    if variant == "mapped":
        return MAPPED
    text = MAPPED.read_text()
    for old, new in VARIANTS[variant]:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / f"dds_accumulator_{variant}.v"
    path.write_text(text)
    return path


def test_mapped_netlist_passes(tmp_path):
    counts = synth.check_cells(netlist("mapped", tmp_path), TOP, LIB, tmp_path)
    assert counts == {"figtox_dff_1": 6, "figtox_inv_1": 3, "figtox_nand2_1": 13, "figtox_nor2_1": 5, "figtox_tie_1": 2,
                      "figtox_xor2_1": 15}
    synth.check_equivalent(DESIGN, netlist("mapped", tmp_path), TOP, MODELS, tmp_path)


@pytest.mark.parametrize("variant", ["nor", "swapped", "unreset"])
def test_wrong_cell_swapped_pins_or_lost_reset_fail_equivalence(tmp_path, variant):
    # a NOR2 stands in for the XOR2 of K[2], the XOR2s of K[2] and K[1] have their B pins swapped,
    # or the flip-flop of PHASE[5] is never cleared
    synth.check_cells(netlist(variant, tmp_path), TOP, LIB, tmp_path)
    with pytest.raises(SynthError, match=r"not equivalent(.|\n)*in_FCW"):
        synth.check_equivalent(DESIGN, netlist(variant, tmp_path), TOP, MODELS, tmp_path)


def test_foreign_and_internal_cells_fail(tmp_path):
    with pytest.raises(SynthError, match=r"not FIGTOX cells: _57_ \(.*\$_XOR_\), _58_ \(sg13g2_xor2_1\)"):
        synth.check_cells(netlist("foreign", tmp_path), TOP, LIB, tmp_path)


def test_constant_without_tie_cell_fails(tmp_path):
    with pytest.raises(SynthError, match="HIGH tied to constants"):
        synth.check_cells(netlist("untied", tmp_path), TOP, LIB, tmp_path)


def test_missing_and_empty_netlists_fail(tmp_path):
    with pytest.raises(SynthError, match="is missing"):
        synth.check_cells(tmp_path / "absent.v", TOP, LIB, tmp_path)
    with pytest.raises(SynthError, match="is missing"):
        synth.check_equivalent(DESIGN, tmp_path / "absent.v", TOP, MODELS, tmp_path)
    empty = tmp_path / "empty.v"
    empty.write_text("")
    with pytest.raises(SynthError, match="holds none"):
        synth.check_cells(empty, TOP, LIB, tmp_path)
    empty.write_text(f"module {TOP} (W);\n  input [5:0] W;\nendmodule\n")
    with pytest.raises(SynthError, match="holds no cells"):
        synth.check_cells(empty, TOP, LIB, tmp_path)


def test_cell_without_model_fails_the_proof(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for path in MODELS[0].glob("*.v"):
        if path.name != "figtox_xor2_1.v":
            (models / path.name).write_text(path.read_text())
    with pytest.raises(SynthError, match="figtox_xor2_1' .* is not part of the design"):
        synth.check_equivalent(DESIGN, netlist("mapped", tmp_path), TOP, [models], tmp_path)


def test_failed_yosys_run_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text(DESIGN.read_text().replace("endmodule", ""))
    with pytest.raises(SynthError, match="yosys map failed"):
        synth.map_design(broken, TOP, LIB, tmp_path)
    assert not (tmp_path / f"{TOP}.v").exists()
