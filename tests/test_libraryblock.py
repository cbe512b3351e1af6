import re
from pathlib import Path

import pytest

from figtox.characterise.liberty import read_liberty
from figtox.library import block
from figtox.library.catalogue import CELLS
from figtox.routed import blocknet

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib/figtox_typ_3p3V_25C.lib"


def liberty_cells():
    """{cell: has an output pin} of the typical Liberty."""
    whole = read_liberty(LIB)
    return {cell.names[0]: any(pin.attributes.get("direction") == "output" for pin in cell.all("pin"))
            for cell in whole.all("cell")}


def instantiated(text):
    return {match[1] for match in re.finditer(r"^\s+(figtox_\w+)\s+\w+\s+\(", text, re.M)}


def test_committed_design_is_the_generators():
    assert (ROOT / "block/library/library.v").read_text() == block.generate(), \
        "block/library/library.v differs; run python -m figtox.library.block --out block/library/library.v"


def test_every_liberty_cell_with_an_output_is_held():
    cells = liberty_cells()
    text = block.generate()
    used = instantiated(text)
    assert {name for name, output in cells.items() if output} <= used
    assert not {name for name, output in cells.items() if not output} & used, "fills are left to the flow"
    assert used <= set(cells)


def test_each_cell_sits_between_registers(tmp_path):
    (tmp_path / "library.v").write_text(block.generate())
    module = blocknet.read_verilog(tmp_path / "library.v")
    outputs = {one.name: CELLS[one.cell].outputs for one in module.instances}
    drivers = {net: one for one in module.instances for pin, net in one.pins.items() if pin in outputs[one.name]}
    tested = [one for one in module.instances if one.name.startswith("test_")]
    assert {one.cell for one in tested} == {name for name, cell in CELLS.items() if cell.outputs}
    for one in tested:
        for pin, net in one.pins.items():
            if pin in outputs[one.name]:
                readers = [other for other in module.instances if net in other.pins.values() and other is not one]
                assert readers and all(other.cell == block.REGISTER and other.pins["D"] == net for other in readers), one.name
            elif not (CELLS[one.cell].register and pin in ("CLK", "RESET_B")):
                assert drivers[net].cell == block.REGISTER and drivers[net].name.startswith("launch"), one.name


def test_a_new_cell_lands_by_being_listed():
    short = block.generate(["figtox_inv_1", "figtox_dff_1"])
    tested = set(re.findall(r"^\s+(figtox_\w+) test_", short, re.M))
    assert tested == {"figtox_inv_1", "figtox_dff_1"}
    assert instantiated(short) == tested | {"figtox_xor2_1", "figtox_buf_4"}


def test_unknown_cell_fails(capsys, tmp_path):
    with pytest.raises(block.BlockError, match="figtox_nokit_1 is not in the library's catalogue"):
        block.generate(["figtox_inv_1", "figtox_nokit_1"])
    assert block.main(["--out", str(tmp_path / "library.v"), "--cells", "figtox_inv_1", "figtox_nokit_1"]) == 1
    assert not (tmp_path / "library.v").exists()
    assert "figtox_nokit_1" in capsys.readouterr().err


def test_cell_without_output_or_listed_twice_fails():
    with pytest.raises(block.BlockError, match="no output"):
        block.generate(["figtox_inv_1", "figtox_fill_1"])
    with pytest.raises(block.BlockError, match="twice"):
        block.generate(["figtox_inv_1", "figtox_inv_1"])
