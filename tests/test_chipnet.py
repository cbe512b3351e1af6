import re
from pathlib import Path

import pytest

from figtox.chip import netlist, verilog

ROOT = Path(__file__).resolve().parent.parent
CHIP = ROOT / "block/testchip/testchip.v"
RING = ".iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss(VSS)"


def check(text, tmp_path):
    path = tmp_path / "testchip.v"
    path.write_text(text)
    return netlist.check(path)


def extra_pads(text, count):
    pads = "".join(f"  sg13g2_IOPadAnalog spare{index} ({RING}, .pad(), .padres());\n" for index in range(count))
    return text.replace("\n  // structures", pads + "\n  // structures")


def test_committed_chip_is_the_writers():
    assert CHIP.read_text() == verilog.testchip()


def test_pads_follow_the_pad_table():
    found = verilog.pads()
    assert len(found) == 24
    assert len({name for name, _, _, _ in found}) == 24
    kinds = [kind for _, _, _, kind in found]
    assert (kinds.count("in"), kinds.count("out"), kinds.count("analog"), kinds.count("supply")) == (14, 3, 3, 4)


def test_chip_passes(tmp_path):
    assert check(CHIP.read_text(), tmp_path) == ([], 24)


def test_capture_and_enable_wiring():
    instances = {one.name: one for one in netlist.read_verilog(CHIP).instances}
    capture, enables, array = instances["capture"], instances["enables"], instances["array"]
    assert [capture.pins[f"D[{bit}]"] for bit in range(31)] == \
        [f"sa[{bit}]" for bit in range(15)] + [f"sb[{bit}]" for bit in range(15)] + ["sync"]
    assert [array.pins[f"EN[{bit}]"] for bit in range(15)] == [enables.pins[f"EN[{bit}]"] for bit in range(15)]
    clear = [name for name, one in instances.items() if one.pins.get("RESET_B") == "clear_b"]
    assert sorted(clear) == ["capture", "chain", "enables", "frontend", "ringosc"]


@pytest.mark.parametrize("cell, pins", [
    ("sg13g2_IOPadIn", ".pad(CLK), .p2c(clock)"),
    ("sg13g2_IOPadOut4mA", ".pad(CLK), .c2p(clock)"),
    ("sg13g2_IOPadTriOut16mA", ".pad(CLK), .c2p(clock), .c2p_en(clear_b)"),
    ("sg13g2_IOPadInOut30mA", ".pad(CLK), .c2p(clock), .c2p_en(clear_b), .p2c(sync)"),
])
def test_level_shifting_pad_fails(cell, pins, tmp_path):
    text = CHIP.read_text().replace(f"sg13g2_IOPadAnalog pad_clk ({RING}, .pad(CLK), .padres(clock));",
                                    f"{cell} pad_clk ({RING}, {pins});")
    problems, count = check(text, tmp_path)
    assert problems == [f"pad_clk is {cell}, a level-shifting pad with sg13_lv devices on vdd"]
    assert count == 24


def test_low_voltage_core_cell_fails(tmp_path):
    text = CHIP.read_text().replace("\n  // structures", "\n  sg13g2_inv_1 stray (.A(clock), .Y(), .VDD(VDD), .VSS(VSS));\n  // structures")
    problems, _ = check(text, tmp_path)
    assert problems == ["stray is sg13g2_inv_1, which is not a cell of the 3.3 V ring"]


@pytest.mark.parametrize("macro, pin", [("array", "VDD"), ("enables", "VSS"), ("frontend", "VDD")])
def test_macro_supply_on_another_net_fails(macro, pin, tmp_path):
    text = CHIP.read_text()
    start = text.index(f" {macro} (\n")
    end = text.index(");", start)
    text = text[:start] + text[start:end].replace(f".{pin}({pin})", f".{pin}(core_{pin.lower()})") + text[end:]
    problems, _ = check(text, tmp_path)
    assert len(problems) == 1
    assert problems[0].startswith(f"{macro} (") and f"has {pin} on core_{pin.lower()}, not on {pin}" in problems[0]


def test_macro_without_supply_pin_fails(tmp_path):
    text = CHIP.read_text().replace("    .OUT(OUT),\n    .VDD(VDD),\n", "    .OUT(OUT),\n")
    problems, _ = check(text, tmp_path)
    assert problems == ["ringosc (figtox_ringosc) has VDD on no net, not on VDD, the vdd of sg13g2_IOPadVdd"]


def test_vdd_pad_on_another_net_fails(tmp_path):
    text = CHIP.read_text().replace(f"sg13g2_IOPadVdd pad_vdd ({RING})",
                                    "sg13g2_IOPadVdd pad_vdd (.iovdd(IOVDD), .iovss(IOVSS), .vdd(core_vdd), .vss(VSS))")
    problems, _ = check(text, tmp_path)
    assert len(problems) == 6
    assert all("not on core_vdd, the vdd of sg13g2_IOPadVdd" in problem for problem in problems)


@pytest.mark.parametrize("first, second", [("VDD", "core_vdd"), ("core_vdd", "VDD")])
def test_two_vdd_pads_on_two_nets_fail(first, second, tmp_path):
    text = CHIP.read_text().replace(f"  sg13g2_IOPadVdd pad_vdd ({RING});\n",
                                    f"  sg13g2_IOPadVdd pad_vdd (.iovdd(IOVDD), .iovss(IOVSS), .vdd({first}), .vss(VSS));\n"
                                    f"  sg13g2_IOPadVdd pad_vdd2 (.iovdd(IOVDD), .iovss(IOVSS), .vdd({second}), .vss(VSS));\n")
    problems, count = check(text, tmp_path)
    assert problems == ["the sg13g2_IOPadVdd pads put vdd on 2 nets: VDD, core_vdd"]
    assert count == 25


def test_open_vss_pad_fails(tmp_path):
    text = CHIP.read_text().replace(f"sg13g2_IOPadVss pad_vss ({RING})",
                                    "sg13g2_IOPadVss pad_vss (.iovdd(IOVDD), .iovss(IOVSS), .vdd(VDD), .vss())")
    problems, _ = check(text, tmp_path)
    assert problems == ["an sg13g2_IOPadVss leaves its vss pin open"]


def test_no_vdd_pad_fails(tmp_path):
    text = CHIP.read_text().replace(f"  sg13g2_IOPadVdd pad_vdd ({RING});\n", "")
    problems, count = check(text, tmp_path)
    assert problems == ["no sg13g2_IOPadVdd, so the macros have no vdd net to share"]
    assert count == 23


def test_full_ring_passes(tmp_path):
    assert check(extra_pads(CHIP.read_text(), 4), tmp_path) == ([], 28)


def test_one_pad_past_the_ring_fails(tmp_path):
    assert check(extra_pads(CHIP.read_text(), 5), tmp_path) == (["29 pads do not fit the ring's 28 sites"], 29)


def test_corners_and_fillers_are_not_pads(tmp_path):
    cells = "".join(f"  sg13g2_{cell} {cell.lower()}{index} ({RING});\n"
                    for cell in ("Corner", "Filler200", "Filler10000") for index in range(4))
    text = CHIP.read_text().replace("\n  // structures", "\n" + cells + "  // structures")
    assert check(text, tmp_path) == ([], 24)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.check(tmp_path / "none.v")


@pytest.mark.parametrize("damage", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace(".EN({enable[14], enable[13]", ".EN({enable[14], , enable[13]", 1),
    lambda text: re.sub(r"\.pad\(CLK\)", ".pad(CLK", text),
    lambda text: "",
], ids=["cut", "empty bit", "unclosed", "empty"])
def test_garbled_netlist_fails(damage, tmp_path):
    path = tmp_path / "testchip.v"
    path.write_text(damage(CHIP.read_text()))
    with pytest.raises(netlist.NetlistError):
        netlist.check(path)


def test_command(tmp_path, capsys):
    assert netlist.main([str(CHIP)]) == 0
    assert "24 pads of 28 sites, 0 problems" in capsys.readouterr().out
    bad = tmp_path / "bad.v"
    bad.write_text(CHIP.read_text().replace("sg13g2_IOPadAnalog pad_d (", "sg13g2_IOPadIn pad_d ("))
    assert netlist.main([str(bad)]) == 1
    assert "refused: pad_d is sg13g2_IOPadIn" in capsys.readouterr().out
    assert netlist.main([str(tmp_path / "none.v")]) == 1
    assert "missing" in capsys.readouterr().err
