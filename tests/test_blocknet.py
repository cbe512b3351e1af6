from pathlib import Path

import pytest

from figtox.routed import blocknet
from figtox.routed.blocknet import BlockNetError

SCHEMATICS = Path(__file__).resolve().parent.parent / "cells"

TINY = """\
module tiny (Y,
    D,
    VDD,
    VSS);
 output Y;
 input [1:0] D;
 inout VDD;
 inout VSS;

 wire both;

 figtox_nand2_1 gate (.A(D[1]),
    .B(D[0]),
    .Y(both),
    .VDD(VDD),
    .VSS(VSS));
 figtox_inv_1 \\out[0]  (.A(both),
    .Y(Y));
 figtox_fill_1 FILLER_0_3 ();
endmodule
"""


def block(text):
    lines = text.splitlines()
    start = next(at for at, line in enumerate(lines) if line.startswith(".subckt tiny"))
    return lines[start:lines.index(".ends tiny") + 1]


def written(tmp_path, text, schematics=SCHEMATICS):
    source = tmp_path / "6_final.v"
    source.write_text(text)
    out = tmp_path / "tiny.spice"
    blocknet.write(source, schematics, out)
    return out.read_text()


def test_tiny_netlist_by_hand(tmp_path):
    text = written(tmp_path, TINY)
    assert block(text) == [
        ".subckt tiny D[1] D[0] Y VDD VSS",
        "Xgate D[1] D[0] both VDD VSS figtox_nand2_1",
        "Xout[0] both Y VDD VSS figtox_inv_1",
        "XFILLER_0_3 VDD VSS figtox_fill_1",
        ".ends tiny",
    ]
    for cell in ("figtox_nand2_1", "figtox_inv_1", "figtox_fill_1"):
        assert text.count(f".subckt {cell} ") == 1
    assert "figtox_nor2_1" not in text


def test_open_pin_gets_a_net_of_its_own(tmp_path):
    text = written(tmp_path, TINY.replace(".B(D[0]),", ".B(),"))
    assert "Xgate D[1] gate_B both VDD VSS figtox_nand2_1" in block(text)


def test_missing_cell_schematic_fails(tmp_path):
    schematics = tmp_path / "cells"
    schematics.mkdir()
    for cell in ("figtox_inv_1", "figtox_fill_1"):
        (schematics / f"{cell}.spice").write_text((SCHEMATICS / f"{cell}.spice").read_text())
    with pytest.raises(BlockNetError, match="uses figtox_nand2_1, which has no schematic"):
        written(tmp_path, TINY, schematics)


def test_garbled_line_fails(tmp_path):
    garbled = TINY.replace(" figtox_fill_1 FILLER_0_3 ();", " figtox_fill_1 FILLER_0_3 .VDD(VDD);")
    with pytest.raises(BlockNetError, match=r"6_final.v:19: cannot read 'figtox_fill_1 FILLER_0_3 \. VDD"):
        written(tmp_path, garbled)


def test_constant_fails(tmp_path):
    with pytest.raises(BlockNetError, match="6_final.v:12: cannot read the net '1'b1'"):
        written(tmp_path, TINY.replace(".B(D[0]),", ".B(1'b1),"))


def test_unknown_pin_fails(tmp_path):
    with pytest.raises(BlockNetError, match="connects X, which figtox_inv_1 does not have"):
        written(tmp_path, TINY.replace(".Y(Y));", ".X(Y));"))


def test_schematic_named_after_the_module(tmp_path):
    source = tmp_path / "6_final.v"
    source.write_text(TINY)
    module, out = blocknet.write(source, SCHEMATICS)
    assert out == tmp_path / "tiny.spice"
    assert f".subckt {module.name} D[1] D[0] Y VDD VSS" in out.read_text()


BUSES = """\
module buses (D, Y);
 input [2:0] D;
 output Y;

 figtox_macro m (.D({D[0], \\lone , D[2]}),
    .B({1'b1, D[1]}),
    .Y(Y));
endmodule
"""


def test_bus_pin_is_read_one_bit_a_pin(tmp_path):
    source = tmp_path / "buses.v"
    source.write_text(BUSES)
    module = blocknet.read_verilog(source, constants=True)
    assert module.instances[0].pins == {"D[2]": "D[0]", "D[1]": "lone", "D[0]": "D[2]",
                                        "B[1]": blocknet.Constant(1), "B[0]": "D[1]", "Y": "Y"}


@pytest.mark.parametrize("damage, message", [
    ("{D[0], , D[2]}", "leaves a bit of D empty"),
    ("{D[0], {D[1], D[2]}}", "cannot read the net"),
])
def test_garbled_bus_pin_fails(damage, message, tmp_path):
    source = tmp_path / "buses.v"
    source.write_text(BUSES.replace("{D[0], \\lone , D[2]}", damage))
    with pytest.raises(BlockNetError, match=message):
        blocknet.read_verilog(source)


def test_bus_pin_given_twice_fails(tmp_path):
    source = tmp_path / "buses.v"
    source.write_text(BUSES.replace(".Y(Y)", ".Y(Y), .D({D[1], D[1], D[1]})"))
    with pytest.raises(BlockNetError, match="connects D\\[2\\] twice"):
        blocknet.read_verilog(source, constants=True)
