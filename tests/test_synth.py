from pathlib import Path

import pytest

from figtox import synth
from figtox.synth import SynthError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
DESIGN = CASES / "dds_complement_sync.v"
LIB = ROOT / "lib/figtox_typ_3p3V_25C.lib"
MODELS = [ROOT / "cells"]
TOP = synth.TOP


MAPPED = CASES / "dds_complement_sync_mapped.v"

# edits of the mapped netlist, each (text, replacement)
VARIANTS = {
    "nor": [("figtox_xor2_1 _07_ (", "figtox_nor2_1 _07_ ("), (".X(K[2])", ".Y(K[2])")],
    "swapped": [(".B(W[3]),\n    .X(K[3])", ".B(W[2]),\n    .X(K[3])"), (".B(W[2]),\n    .X(K[2])", ".B(W[3]),\n    .X(K[2])")],
    "foreign": [("figtox_xor2_1 _06_ (", "sg13g2_xor2_1 _06_ ("), ("figtox_xor2_1 _10_ (", "\\$_XOR_ _10_ ("),
                (".X(K[0])", ".Y(K[0])")],
    "untied": [("  figtox_tie_1 _11_ (\n    .HI(HIGH)\n  );", "  assign HIGH = 1'h1;")],
}


def netlist(variant, folder):
    if variant == "mapped":
        return MAPPED
    text = MAPPED.read_text()
    for old, new in VARIANTS[variant]:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / f"dds_complement_sync_{variant}.v"
    path.write_text(text)
    return path


def test_mapped_netlist_passes(tmp_path):
    counts = synth.check_cells(netlist("mapped", tmp_path), TOP, LIB, tmp_path)
    assert counts == {"figtox_xor2_1": 4, "figtox_nor2_1": 3, "figtox_nand2_1": 1, "figtox_tie_1": 2}
    synth.check_equivalent(DESIGN, netlist("mapped", tmp_path), TOP, MODELS, tmp_path)


@pytest.mark.parametrize("variant", ["nor", "swapped"])
def test_wrong_cell_or_swapped_pins_fail_equivalence(tmp_path, variant):
    # the NOR2 stands in for the XOR2 of K[2], or the XOR2s of K[2] and K[3] have their B pins swapped
    synth.check_cells(netlist(variant, tmp_path), TOP, LIB, tmp_path)
    with pytest.raises(SynthError, match=r"not equivalent(.|\n)*in_W"):
        synth.check_equivalent(DESIGN, netlist(variant, tmp_path), TOP, MODELS, tmp_path)


def test_foreign_and_internal_cells_fail(tmp_path):
    with pytest.raises(SynthError, match=r"not FIGTOX cells: _06_ \(sg13g2_xor2_1\), _10_ \(.*\$_XOR_\)"):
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
