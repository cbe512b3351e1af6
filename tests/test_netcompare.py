from pathlib import Path

import pytest

from figtox import netcompare
from figtox.netcompare import NetCompareError

CASES = Path(__file__).resolve().parent / "cases"
SOURCE = CASES / "dds_frontend_source.v"
FINAL = CASES / "dds_frontend_final.v"

COMPLEMENT2 = """ figtox_xor2_1 complement2 (.A(W[2]),
    .B(W[4]),
    .X(K[2]),
    .VDD(VDD),
    .VSS(VSS));
"""


def edited(tmp_path, old, new):
    text = FINAL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "6_final.v"
    path.write_text(text.replace(old, new))
    return path


def differences(final, clocks=("CLK",)):
    return netcompare.compare(SOURCE, final, clocks).differences


def test_unchanged_copy_passes(tmp_path):
    final = tmp_path / "6_final.v"
    final.write_text(FINAL.read_text())
    result = netcompare.compare(SOURCE, final, ["CLK"])
    assert result.differences == []
    assert result.compared == 60
    assert result.added == {"fill": 314, "clock buffer": 3}


def test_clock_tree_needs_its_root():
    found = differences(FINAL, clocks=())
    assert "clkbuf_0_CLK (figtox_buf_4) is not in the source and is not a fill, tie cell or clock buffer" in found
    assert "phase0 pin CLK is on CLK in the source and on clknet_1_1__leaf_CLK in the final netlist" in found


def test_swapped_pins_fail(tmp_path):
    final = edited(tmp_path, COMPLEMENT2, COMPLEMENT2.replace(".A(W[2])", ".A(W[4])").replace(".B(W[4])", ".B(W[2])"))
    assert differences(final) == [
        "complement2 pin A is on W[2] in the source and on W[4] in the final netlist",
        "complement2 pin B is on W[4] in the source and on W[2] in the final netlist",
    ]


def test_open_pin_fails(tmp_path):
    final = edited(tmp_path, COMPLEMENT2, COMPLEMENT2.replace(".B(W[4])", ".B()"))
    assert differences(final) == ["complement2 pin B is on W[4] in the source and open in the final netlist"]


def test_missing_instance_fails(tmp_path):
    final = edited(tmp_path, COMPLEMENT2, "")
    assert differences(final) == ["complement2 (figtox_xor2_1) is missing from the final netlist"]


def test_extra_logic_instance_fails(tmp_path):
    final = edited(tmp_path, COMPLEMENT2, COMPLEMENT2 + COMPLEMENT2.replace("complement2", "extra").replace(".X(K[2])", ".X(spare)"))
    assert differences(final) == [
        "extra (figtox_xor2_1) is not in the source and is not a fill, tie cell or clock buffer",
    ]


def test_clock_buffer_on_a_data_net_fails(tmp_path):
    buffer = " figtox_buf_4 clkbuf_0_CLK (.A(CLK),\n"
    final = edited(tmp_path, buffer, buffer.replace(".A(CLK)", ".A(RESET_B)"))
    found = differences(final)
    assert "clkbuf_0_CLK (figtox_buf_4), which the flow added, has its A pin on the source's net RESET_B" in found
    assert "phase0 pin CLK is on CLK in the source and on clknet_1_1__leaf_CLK in the final netlist" in found


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetCompareError, match="6_final.v is missing"):
        netcompare.compare(SOURCE, tmp_path / "6_final.v", ["CLK"])


def test_garbled_file_fails(tmp_path):
    final = edited(tmp_path, COMPLEMENT2, COMPLEMENT2.replace(".B(W[4]),", ".B(W[4]"))
    with pytest.raises(NetCompareError, match="cannot read"):
        netcompare.compare(SOURCE, final, ["CLK"])


def test_command_prints_one_line(capsys):
    assert netcompare.main(["--source", str(SOURCE), "--final", str(FINAL), "--clock", "CLK"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert "figtox_dds_frontend: 60 instances" in lines[0]
