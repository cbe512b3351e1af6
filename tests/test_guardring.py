import json
import math

import gdstk
import pytest

from figtox.library import rules as rule_table
from figtox.routed import blocknet, guardring
from figtox.routed.guardring import Box, GuardRingError, Rail

DEF = """\
VERSION 5.8 ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30000 23520 ) ;
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED Metal2 440 + SHAPE STRIPE ( 5000 5660 ) ( 5000 17860 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4320 11760 ) ( 25680 11760 ) ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 4320 17640 ) ( 25680 17640 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 4320 5880 ) ( 25680 5880 ) ;
END SPECIALNETS
END DESIGN
"""


@pytest.fixture(scope="module")
def rules():
    return rule_table.load()


def drawn(rules, tmp_path, die_text=DEF):
    """A block of one Activ, NWell and ThickGateOx each, ringed from its DEF."""
    block = gdstk.Cell("tiny")
    block.add(gdstk.rectangle((4.32, 5.7), (25.68, 17.82), layer=1, datatype=0))
    block.add(gdstk.rectangle((3.805, 8.0), (26.195, 17.0), layer=31, datatype=0))
    block.add(gdstk.rectangle((4.13, 6.33), (25.87, 17.31), layer=44, datatype=0))
    library = gdstk.Library("tiny")
    library.add(block)
    library.write_gds(tmp_path / "merged.gds")
    (tmp_path / "tiny.def").write_text(die_text)
    return guardring.enclose(tmp_path / "tiny.def", tmp_path / "merged.gds", tmp_path / "ringed.gds", rules)


def shapes(path, layer):
    library = gdstk.read_gds(str(path))
    return library.top_level()[0].get_polygons(layer=layer, datatype=0)


def test_rings_sit_at_their_rules_from_the_enclosed_shapes(rules, tmp_path):
    _, rings = drawn(rules, tmp_path)
    assert rings.enclosed == Box(3.805, 5.7, 26.195, 17.82)
    assert rings.p_inner.x0 == pytest.approx(3.805 - rules["GR.gap"])
    assert rings.p_inner.y1 - rings.enclosed.y1 == pytest.approx(rules["GR.gap"])
    assert rings.p_inner.x0 - rings.p_outer.x0 == pytest.approx(rules["GR.width"])
    assert rings.p_outer.x0 - rings.well_inner.x0 == pytest.approx(rules["GR.well"])
    assert rings.well_inner.x0 - rings.well_outer.x0 >= rules["GR.well"] - 1e-9
    assert rings.well_inner.x0 - rings.n_inner.x0 >= rules["NW.e"] - 1e-9
    assert rings.n_outer.x0 - rings.well_outer.x0 >= rules["NW.e"] - 1e-9


def test_contacts_along_each_ring_stay_within_the_pitch(rules, tmp_path):
    _, rings = drawn(rules, tmp_path)
    centres = sorted({tuple(round(value, 4) for value in polygon.bounding_box()[0]) for polygon in shapes(tmp_path / "ringed.gds", 6)})
    left = sorted(y for x, y in centres if abs(x + rules["Cnt.a"] / 2 - (rings.p_inner.x0 + rings.p_outer.x0) / 2) < 1e-6)
    steps = [high - low for low, high in zip(left, left[1:])]
    assert max(steps) <= rules["GR.pitch"] + 1e-9
    assert min(steps) >= rules["Cnt.a"] + rules["Cnt.b"] - 1e-9

    # the VDD crossing opens the widest step, and no contact lies under the rail
    assert max(steps) > rules["tie.pitch"]
    assert not any(abs(y + rules["Cnt.a"] / 2 - 11.76) < 0.22 + 0.08 + rules["M1.c1"] for y in left)


def test_p_ring_metal_leaves_room_for_the_vdd_rail(rules, tmp_path):
    drawn(rules, tmp_path)
    ringed = gdstk.read_gds(str(tmp_path / "ringed.gds")).top_level()[0]
    rail = gdstk.rectangle((0, 11.54), (4.32, 11.98))
    metal = ringed.get_polygons(layer=8, datatype=0)
    touching = gdstk.boolean(metal, rail, "and")
    assert touching, "the VDD rail end is missing"

    # the rail's Metal1 runs from the n+ ring to the rows in one piece
    joined = gdstk.boolean(metal, [], "or")
    piece = [polygon for polygon in joined if all(gdstk.inside([(1.0, 11.76), (4.0, 11.76)], polygon))]
    assert len(piece) == 1


def test_rings_outside_the_die_fail(rules, tmp_path):
    narrow = DEF.replace("( 30000 23520 )", "( 29000 23520 )")
    with pytest.raises(GuardRingError, match="outside the die"):
        drawn(rules, tmp_path, narrow)


def test_def_without_rails_fails(rules, tmp_path):
    with pytest.raises(GuardRingError, match="no Metal1 followpin rails"):
        drawn(rules, tmp_path, DEF.replace("NEW Metal1 440 + SHAPE FOLLOWPIN ( 4320 11760 ) ( 25680 11760 )", ""))


def test_garbled_and_missing_def_fail(rules, tmp_path):
    (tmp_path / "garbled.def").write_text("DIEAREA ( 0 0 ) ;\n")
    with pytest.raises(GuardRingError, match="lacks UNITS"):
        guardring.read_def(tmp_path / "garbled.def")
    with pytest.raises(GuardRingError, match="does not exist"):
        guardring.read_def(tmp_path / "none.def")


def test_garbled_gds_fails(rules, tmp_path):
    (tmp_path / "tiny.def").write_text(DEF)
    (tmp_path / "merged.gds").write_bytes(b"not a layout")
    with pytest.raises(GuardRingError, match="cannot read"):
        guardring.enclose(tmp_path / "tiny.def", tmp_path / "merged.gds", tmp_path / "ringed.gds", rules)


def test_margin_holds_the_rings_and_the_rows_overhang(rules):
    stack = rules["GR.gap"] + rules["GR.width"] + rules["GR.well"] + max(rules["GR.well"], rules["GR.width"] + 2 * rules["NW.e"])
    assert guardring.stack(rules) == pytest.approx(stack)
    assert guardring.margin(rules) > stack


def test_ties_enter_the_block_schematic(rules, tmp_path):
    _, rings = drawn(rules, tmp_path)
    ties = guardring.ties(rules, rings)
    centre = (rings.p_inner.x1 - rings.p_inner.x0 + rules["GR.width"], rings.p_inner.y1 - rings.p_inner.y0 + rules["GR.width"])
    assert ties[0]["w"] == pytest.approx(2 * sum(centre))
    path = tmp_path / "ties.json"
    path.write_text(json.dumps(ties))
    module = blocknet.Module("tiny", ["VDD", "VSS"], [])
    text = blocknet.netlist(module, "cells", "tiny.v", blocknet.read_ties(path))
    assert f"XGUARD_RING_P VSS VSS ptap1 w={ties[0]['w']:g}u l=0.48u" in text
    assert "XGUARD_RING_N VDD VDD ntap1" in text


def test_garbled_ties_fail(tmp_path):
    path = tmp_path / "ties.json"
    path.write_text("[{")
    with pytest.raises(blocknet.BlockNetError, match="not readable"):
        blocknet.read_ties(path)
    path.write_text("[]")
    with pytest.raises(blocknet.BlockNetError, match="lists no ties"):
        blocknet.read_ties(path)
