import re

import gdstk
import pytest

from figtox.library import cells, lef
from figtox.library.rules import load


def written(tmp_path, name, strip_labels=False, strip_layer=None):
    canvas = cells.draw(name)
    if strip_labels:
        canvas.cell.remove(*canvas.cell.labels)
    if strip_layer:
        number, datatype = canvas.rules.layer(strip_layer)
        canvas.cell.remove(*[shape for shape in canvas.cell.polygons if (shape.layer, shape.datatype) == (number, datatype)])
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


def test_dff_reset_pin_holds_its_metal2_and_four_gates(tmp_path):
    rules = load()
    text = lef.macro("figtox_dff_1", written(tmp_path, "figtox_dff_1"), rules)
    pin = text[text.index("PIN RESET_B"):text.index("END RESET_B")]
    assert "LAYER Metal2" in pin and "Metal2" not in text[text.index("OBS"):]
    gates = rules["mos.wn"] * rules["mos.ln"] + rules["mos.wp"] * rules["mos.lp"]
    assert antenna(text, "RESET_B", "ANTENNAGATEAREA") == pytest.approx(2 * gates)


def test_inverter_has_no_metal2(tmp_path):
    text = lef.macro("figtox_inv_1", written(tmp_path, "figtox_inv_1"), load())
    assert "Metal2" not in text and "SIZE 1.44 BY 5.88" in text


def test_unlabelled_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no labelled Metal1"):
        lef.macro("figtox_inv_1", written(tmp_path, "figtox_inv_1", strip_labels=True), load())


def test_missing_cell_fails(tmp_path):
    with pytest.raises(lef.LefError, match="has no cell"):
        lef.macro("figtox_nand2_1", written(tmp_path, "figtox_inv_1").rename(tmp_path / "figtox_nand2_1.gds"), load())


def antenna(text, pin, keyword):
    block = text[text.index(f"PIN {pin}\n"):text.index(f"END {pin}\n")]
    return float(re.search(rf"{keyword} (\S+) ;", block)[1])


def test_inverter_input_carries_both_gates(tmp_path):
    rules = load()
    text = lef.macro("figtox_inv_1", written(tmp_path, "figtox_inv_1"), rules)
    gates = rules["mos.wn"] * rules["mos.ln"] + rules["mos.wp"] * rules["mos.lp"]
    assert antenna(text, "A", "ANTENNAGATEAREA") == pytest.approx(gates)
    assert text.count("ANTENNA") == 2


def test_inverter_output_carries_both_drains(tmp_path):
    rules = load()
    text = lef.macro("figtox_inv_1", written(tmp_path, "figtox_inv_1"), rules)

    # each drain runs Cnt.f from the gate to its contacts, Cnt.a across them and Cnt.c past them
    column = rules["Cnt.f"] + rules["Cnt.a"] + rules["Cnt.c"]
    drains = column * rules["mos.wn"] + column * rules["mos.wp"]
    assert antenna(text, "Y", "ANTENNADIFFAREA") == pytest.approx(drains) and drains > 0


def test_xor2_pin_b_counts_the_gate_beyond_its_metal2(tmp_path):
    rules = load()
    text = lef.macro("figtox_xor2_1", written(tmp_path, "figtox_xor2_1"), rules)
    gates = rules["mos.wn"] * rules["mos.ln"] + rules["mos.wp"] * rules["mos.lp"]
    assert antenna(text, "B", "ANTENNAGATEAREA") == pytest.approx(2 * gates)


def test_input_without_poly_fails(tmp_path):
    with pytest.raises(lef.LefError, match="figtox_inv_1: input A reaches no gate"):
        lef.macro("figtox_inv_1", written(tmp_path, "figtox_inv_1", strip_layer="GatPoly"), load())


def test_mux2_select_counts_the_gates_on_its_lanes(tmp_path):
    rules = load()
    text = lef.macro("figtox_mux2_1", written(tmp_path, "figtox_mux2_1"), rules)
    gates = rules["mos.wn"] * rules["mos.ln"] + rules["mos.wp"] * rules["mos.lp"]
    assert antenna(text, "S", "ANTENNAGATEAREA") == pytest.approx(2 * gates)
    assert antenna(text, "A0", "ANTENNAGATEAREA") == pytest.approx(gates)
    assert "Metal2" not in text
