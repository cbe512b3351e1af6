import os
import subprocess
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from figtox.chip import abstract, merge, schematic
from figtox.chip.abstract import AbstractError
from figtox.chip.schematic import SchematicError
from figtox.library import rules

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def table():
    return rules.load()


def drawn(tmp_path, table, labels=(("A", "Metal2"), ("VSS", "Metal1"))):
    """A 20 x 10 um block with its lower left at -2, -1 and its pins along the bottom edge."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("tiny")

    def add(name, x0, y0, x1, y1):
        number, datatype = table.layer(name)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    add("prBoundary", -2, -1, 18, 9)
    add("Metal1", 0, 4, 10, 5)
    add("Metal2", 2, -1, 3, 3)
    add("Metal2.pin", 2, -1, 3, 0)
    add("Metal1", 6, -0.5, 7, 2)
    add("Metal1.pin", 6, -0.5, 7, 0)
    places = {"A": (2.5, -0.5), "VSS": (6.5, -0.25)}
    for text, metal in labels:
        number, datatype = table.layer(f"{metal}.text")
        cell.add(gdstk.Label(text, places[text], layer=number, texttype=datatype))
    path = tmp_path / "tiny.gds"
    library.write_gds(path)
    return path


def test_abstract_has_pins_a_foreign_offset_and_a_channel(tmp_path, table):
    found = abstract.read(drawn(tmp_path, table), "tiny", ["A", "VSS"], table, "bottom", 0.5)
    text = abstract.lef(found, {"A": "INPUT"})
    assert "FOREIGN tiny -2 -1 ;" in text
    assert "SIZE 20 BY 10 ;" in text
    pin = text[text.index("PIN A"):text.index("END A")]
    assert "DIRECTION INPUT ;" in pin and "LAYER Metal2 ;" in pin and "RECT 4 0 5 1 ;" in pin

    # the channel over pin A stays open on every layer up to the pin's top, and the rest of the block is obstructed
    for metal in abstract.ROUTING:
        boxes = found.obstructions[metal]
        assert not any(box.left < 3000 and box.right > 2000 and box.bottom < 0 for box in boxes)
        assert any(box.contains(db.Point(10000, 8000)) for box in boxes)


def test_abstract_without_a_port_label_fails(tmp_path, table):
    with pytest.raises(AbstractError, match="no labelled pin shape for VSS"):
        abstract.read(drawn(tmp_path, table, labels=(("A", "Metal2"),)), "tiny", ["A", "VSS"], table, "bottom", 0.5)


def test_abstract_of_a_label_off_its_metal_fails(tmp_path, table):
    with pytest.raises(AbstractError, match="no labelled pin shape for A"):
        abstract.read(drawn(tmp_path, table, labels=(("A", "Metal3"), ("VSS", "Metal1"))), "tiny", ["A", "VSS"], table, "bottom", 0.5)


def test_abstract_of_a_missing_or_other_layout_fails(tmp_path, table):
    with pytest.raises(AbstractError, match="missing"):
        abstract.read(tmp_path / "none.gds", "tiny", ["A"], table, "bottom", 0.5)
    with pytest.raises(AbstractError, match="not other"):
        abstract.read(drawn(tmp_path, table), "other", ["A"], table, "bottom", 0.5)


NETLIST = """\
module chip (PAD,
    VDD,
    VSS);
 inout PAD;
 inout VDD;
 inout VSS;

 wire core;

 kit_pad pad_a (.pad(PAD),
    .core(core),
    .vss(VSS));
 bondpad_70x70 IO_BOND_pad_a (.pad(PAD));
 block inside (.A(core),
    .VDD(VDD),
    .VSS(VSS));
endmodule
"""

KIT = """\
.SUBCKT kit_pad pad core vss
*.PININFO pad:B core:B vss:B
RR0 pad core 587 $SUB=sub! $[res_rppd] m=1 l=2u w=1u
+ b=0
XR1 vss sub! / ptap1 r=22.5 w=4.9u l=4.9u
.ENDS
"""

BLOCK = """\
.subckt block A VDD VSS
XM1 A VDD VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends block
"""


def chip(tmp_path, netlist=NETLIST, kit=KIT, block=BLOCK):
    paths = []
    for name, text in (("chip.v", netlist), ("kit.cdl", kit), ("block.spice", block)):
        (tmp_path / name).write_text(text)
        paths.append(tmp_path / name)
    return schematic.write(paths[0], paths[1:], tmp_path / "chip.spice")


def test_schematic_holds_the_pads_and_blocks_with_sub_global(tmp_path):
    module, ordered, out = chip(tmp_path)
    text = out.read_text()
    assert ordered == ["kit_pad", "block"]
    assert ".GLOBAL sub!" in text
    assert "Xpad_a PAD core VSS kit_pad" in text
    assert "Xinside core VDD VSS block" in text
    assert "IO_BOND" not in text
    assert "RR0 pad core 587 $SUB=sub! $[rppd] m=1 l=2u w=1u b=0" in text


def test_schematic_of_nets_that_differ_only_in_case_fails(tmp_path):
    with pytest.raises(SchematicError, match="CORE and core"):
        chip(tmp_path, netlist=NETLIST.replace(".A(core)", ".A(CORE)"))


def test_schematic_without_a_subcircuit_fails(tmp_path):
    with pytest.raises(SchematicError, match="uses block, which no schematic defines"):
        chip(tmp_path, block="")


def test_schematic_of_a_pin_that_the_cell_lacks_fails(tmp_path):
    with pytest.raises(SchematicError, match="connects B, which block does not have"):
        chip(tmp_path, netlist=NETLIST.replace(".A(core),", ".A(core),\n    .B(core),"))


def test_schematic_of_a_bond_pad_with_another_pin_fails(tmp_path):
    with pytest.raises(SchematicError, match="not only its pad"):
        chip(tmp_path, netlist=NETLIST.replace("IO_BOND_pad_a (.pad(PAD));", "IO_BOND_pad_a (.pad(PAD), .vss(VSS));"))


def test_schematic_of_two_different_views_fails(tmp_path):
    with pytest.raises(SchematicError, match="differs"):
        chip(tmp_path, kit=KIT + BLOCK.replace("w=1u", "w=2u"))


def test_schematic_of_an_unclosed_or_missing_file_fails(tmp_path):
    with pytest.raises(SchematicError, match="has no .ends"):
        chip(tmp_path, block=BLOCK.replace(".ends block\n", ""))
    with pytest.raises(SchematicError, match="missing"):
        schematic.write(tmp_path / "none.v", [], tmp_path / "chip.spice")


def test_merge_reads_the_placed_masters(tmp_path):
    path = tmp_path / "chip.def"
    path.write_text("COMPONENTS 2 ;\n    - a figtox_x + FIXED ( 0 0 ) N ;\n    - b sg13g2_Corner + FIXED ( 0 0 ) N ;\nEND COMPONENTS\n")
    assert merge.masters(path) == {"figtox_x", "sg13g2_Corner"}


def test_merge_of_a_missing_file_fails(tmp_path):
    with pytest.raises(merge.MergeError, match="missing"):
        merge.merge(tmp_path / "none.def", [], [], tmp_path / "seal.gds", tmp_path / "out.gds")


SIDES = ("NORTH", "EAST", "SOUTH", "WEST")


def count(tmp_path, pads, sides, die=1200):
    """Run the chip's pad count on a netlist of that many supply pads, with IO_SIDE_PINS as given."""
    kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref"
    netlist = tmp_path / "pads.v"
    netlist.write_text("module pads ();\n" + "".join(f" sg13g2_IOPadVdd p{at} ();\n" for at in range(pads)) + "endmodule\n")
    script = tmp_path / "count.tcl"
    script.write_text(f"read_lef {kit}/sg13g2_stdcell/lef/sg13g2_tech.lef\nread_lef {kit}/sg13g2_io/lef/sg13g2_io.lef\n"
                      f"read_verilog {netlist}\nlink_design pads\nsource {ROOT}/block/testchip/padcount.tcl\n"
                      f"count_pads {die} 140 180 80\n")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("IO_")}
    environment |= {f"IO_{side}_PINS": " ".join(f"p{at}" for at in names) for side, names in sides.items()}
    done = subprocess.run(["openroad", "-exit", "-no_init", str(script)], env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def spread(pads, per_side=7):
    return {side: list(range(start, min(pads, start + per_side))) for side, start in zip(SIDES, range(0, 4 * per_side, per_side))}


def test_pad_count_of_a_full_ring_passes(tmp_path):
    status, text = count(tmp_path, 28, spread(28))
    assert status == 0, text
    assert "pads: 28 of 28 sites" in text


def test_pad_count_one_past_the_ring_fails(tmp_path):
    status, text = count(tmp_path, 29, spread(28))
    assert status != 0 and "the chip has 29 pads, but the ring has 28 sites" in text


def test_pad_count_one_past_a_side_fails(tmp_path):
    sides = spread(22)
    sides["SOUTH"] = [*sides["SOUTH"], 21]
    sides["WEST"] = sides["WEST"][:-1]
    status, text = count(tmp_path, 22, sides)
    assert status != 0 and "the south side lists 8 pads, but holds 7" in text


def test_pad_count_on_a_die_one_um_short_fails(tmp_path):
    status, text = count(tmp_path, 7, spread(7), die=1199)
    assert status != 0 and "the north side lists 7 pads, but holds 6" in text


def test_pad_count_of_an_unlisted_a_doubled_or_an_unknown_pad_fails(tmp_path):
    sides = spread(5)
    sides["NORTH"] = sides["NORTH"][:-1]
    status, text = count(tmp_path, 5, sides)
    assert status != 0 and "no side lists p4" in text

    sides = spread(5)
    sides["EAST"] = [0]
    status, text = count(tmp_path, 5, sides)
    assert status != 0 and "p0 is listed twice" in text

    sides = spread(5)
    sides["EAST"] = [9]
    status, text = count(tmp_path, 5, sides)
    assert status != 0 and "p9 is listed, but the chip has no pad of that name" in text


def test_pad_count_without_a_side_fails(tmp_path):
    sides = spread(5)
    del sides["WEST"]
    status, text = count(tmp_path, 5, sides)
    assert status != 0 and "IO_WEST_PINS is not set" in text
