import re
from pathlib import Path

import pytest

from figtox.routed import netcompare
from figtox.routed.netcompare import NetCompareError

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


# the source ties complementor B pins to constants, and the final netlist drives them as OpenROAD's insert_tiecells does
TIED = {1: "1'b0", 2: "1'b1", 3: "1'b1"}
TIE_NETS = {1: "zero_", 2: "one_", 3: "one_"}
INSERTED = """ figtox_tie_1 TIE_ONE_one_ (.HI(one_),
    .VDD(VDD),
    .VSS(VSS));
 figtox_tie_1 TIE_ZERO_zero_ (.LO(zero_),
    .VDD(VDD),
    .VSS(VSS));
"""


def copied(original, path, edits):
    text = original.read_text()
    for old, new in edits:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path.write_text(text)
    return path


def tied_source(tmp_path, tied=TIED):
    return copied(SOURCE, tmp_path / "source.v",
                  [(f"complement{bit} (.A(W[{bit}]), .B(W[4])", f"complement{bit} (.A(W[{bit}]), .B({value})")
                   for bit, value in tied.items()])


def tied_final(tmp_path, nets=TIE_NETS, ties=INSERTED):
    edits = [(f"complement{bit} (.A(W[{bit}]),\n    .B(W[4]),", f"complement{bit} (.A(W[{bit}]),\n    .B({net}),")
             for bit, net in nets.items()]
    return copied(FINAL, tmp_path / "6_final.v", edits + [(" figtox_tie_1 constants (", ties + " figtox_tie_1 constants (")])


def tie_differences(tmp_path, nets=TIE_NETS, ties=INSERTED):
    return netcompare.compare(tied_source(tmp_path), tied_final(tmp_path, nets, ties), ["CLK"]).differences


def test_constants_on_their_own_ties_pass(tmp_path):
    result = netcompare.compare(tied_source(tmp_path), tied_final(tmp_path), ["CLK"])
    assert result.differences == []
    assert result.added == {"fill": 314, "clock buffer": 3, "tie cell": 2}


def test_one_tie_cell_for_both_constants_passes(tmp_path):
    ties = " figtox_tie_1 TIE_BOTH (.HI(one_),\n    .LO(zero_));\n"
    assert tie_differences(tmp_path, ties=ties) == []


def test_tie_outputs_of_the_wrong_polarity_fail(tmp_path):
    ties = INSERTED.replace(".HI(one_)", ".LO(one_)").replace(".LO(zero_)", ".HI(zero_)")
    assert tie_differences(tmp_path, ties=ties) == [
        "complement1 pin B is tied to 1'b0 in the source, and in the final netlist it is on zero_, which TIE_ZERO_zero_ drives from its HI output",
        "complement2 pin B is tied to 1'b1 in the source, and in the final netlist it is on one_, which TIE_ONE_one_ drives from its LO output",
        "complement3 pin B is tied to 1'b1 in the source, and in the final netlist it is on one_, which TIE_ONE_one_ drives from its LO output",
    ]


def test_pin_on_the_other_constant_fails(tmp_path):
    assert tie_differences(tmp_path, nets={1: "zero_", 2: "zero_", 3: "one_"}) == [
        "complement1 pin B is tied to 1'b0 in the source, and in the final netlist it is on zero_, which also reaches complement2 pin B",
        "complement2 pin B is tied to 1'b1 in the source, and in the final netlist it is on zero_, which TIE_ZERO_zero_ drives from its LO output",
    ]


@pytest.mark.parametrize("net, problem", [
    ("1'b1", "still the literal 1'b1, with no tie cell"),
    ("1'b0", "still the literal 1'b0, with no tie cell"),
    ("W[4]", "on the source's net W[4]"),
    ("high", "on the source's net high"),
    ("spare", "on spare, which no added tie cell drives"),
    ("", "open"),
])
def test_constant_without_its_own_tie_fails(tmp_path, net, problem):
    assert tie_differences(tmp_path, nets={1: "zero_", 2: net, 3: "one_"}) == [
        f"complement2 pin B is tied to 1'b1 in the source, and in the final netlist it is {problem}",
    ]


def test_constants_without_tie_insertion_fail(tmp_path):
    assert tie_differences(tmp_path, ties="") == [
        f"complement{bit} pin B is tied to {TIED[bit]} in the source, and in the final netlist it is on {net}, which no added tie cell drives"
        for bit, net in TIE_NETS.items()
    ]


def test_two_ties_on_one_net_fail(tmp_path):
    ties = INSERTED + " figtox_tie_1 TIE_ONE_again (.HI(one_));\n"
    assert tie_differences(tmp_path, ties=ties) == [
        f"complement{bit} pin B is tied to 1'b1 in the source, and in the final netlist it is on one_, which 2 tie cell outputs drive"
        for bit in (2, 3)
    ]


def test_tie_net_that_reaches_another_pin_fails(tmp_path):
    assert tie_differences(tmp_path, nets={**TIE_NETS, 0: "one_"}) == [
        "complement0 pin B is on W[4] in the source and on one_ in the final netlist",
        "complement2 pin B is tied to 1'b1 in the source, and in the final netlist it is on one_, which also reaches complement0 pin B",
        "complement3 pin B is tied to 1'b1 in the source, and in the final netlist it is on one_, which also reaches complement0 pin B",
    ]


def test_literal_where_the_source_has_a_net_fails(tmp_path):
    final = edited(tmp_path, COMPLEMENT2, COMPLEMENT2.replace(".B(W[4])", ".B(1'b1)"))
    assert differences(final) == ["complement2 pin B is on W[4] in the source and tied to 1'b1 in the final netlist"]


def test_added_cell_on_a_literal_fails(tmp_path):
    ties = INSERTED.replace(".HI(one_),", ".HI(one_),\n    .LO(1'b0),")
    assert tie_differences(tmp_path, ties=ties) == [
        "TIE_ONE_one_ (figtox_tie_1), which the flow added, has its LO pin tied to 1'b0",
    ]


@pytest.mark.parametrize("constant", ["1'b2", "1'bx", "1'bz", "2'b01", "1'h2", "0", "1"])
def test_garbled_constant_in_the_source_fails(tmp_path, constant):
    with pytest.raises(NetCompareError, match=re.escape(f"source.v:71: cannot read the constant '{constant}'")):
        netcompare.compare(tied_source(tmp_path, {2: constant}), FINAL, ["CLK"])


def test_unfinished_constant_in_the_source_fails(tmp_path):
    with pytest.raises(NetCompareError, match="source.v:71: unexpected \"'\""):
        netcompare.compare(tied_source(tmp_path, {2: "1'b"}), FINAL, ["CLK"])


def test_garbled_constant_in_the_final_netlist_fails(tmp_path):
    with pytest.raises(NetCompareError, match=re.escape("6_final.v:721: cannot read the constant '1'bx'")):
        netcompare.compare(tied_source(tmp_path), tied_final(tmp_path, {**TIE_NETS, 2: "1'bx"}), ["CLK"])
