import gdstk
import pytest

from figtox import cells, lef
from figtox.rules import load


def written(tmp_path, name, strip_labels=False):
    canvas = cells.draw(name)
    if strip_labels:
        canvas.cell.remove(*canvas.cell.labels)
    library = gdstk.Library(name)
    library.add(canvas.cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def test_xor2_pin_b_holds_its_metal2_jumper(tmp_path):
    text = lef.macro("figtox_xor2_1", written(tmp_path, "figtox_xor2_1"), load())
    pin_b = text[text.index("PIN B"):text.index("END B")]
    obstructions = text[text.index("OBS"):]
    assert "LAYER Metal2" in pin_b and "Metal2" not in obstructions


def test_inverter_has_no_metal2(tmp_path):
    text = lef.macro("figtox_inv_1", written(tmp_path, "figtox_inv_1"), load())
    assert "Metal2" not in text and "SIZE 1.44 BY 5.88" in text


def test_unlabelled_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no labelled Metal1"):
        lef.macro("figtox_inv_1", written(tmp_path, "figtox_inv_1", strip_labels=True), load())


def test_missing_cell_fails(tmp_path):
    with pytest.raises(lef.LefError, match="has no cell"):
        lef.macro("figtox_nand2_1", written(tmp_path, "figtox_inv_1").rename(tmp_path / "figtox_nand2_1.gds"), load())
