import dataclasses

import klayout.db as db
import pytest

from figtox.chip import seal
from figtox.chip.layers import CUTS, RINGS, WIDE
from figtox.chip.seal import SealError
from figtox.library import rules


def nm(value):
    return round(value * 1000)


def changed(table, **values):
    """A copy of the table with some values replaced; names take _ for the dot."""
    entries = dict(table.entries)
    for name, value in values.items():
        name = name.replace("_", ".")
        entries[name] = dataclasses.replace(entries[name], value=value)
    return rules.Rules(entries, table.layers, table.grid)


@pytest.fixture(scope="module")
def table():
    return rules.load()


@pytest.fixture(scope="module")
def layout(table, tmp_path_factory):
    """The 1200 um ring as KLayout reads it: layer name to its merged region."""
    path = tmp_path_factory.mktemp("seal") / "seal_ring.gds"
    assert seal.main(["--size", "1200", "--out", str(path)]) == 0
    read = db.Layout()
    read.read(str(path))
    top = read.top_cell()
    assert top.name == "figtox_seal_ring"
    names = (*RINGS, "EdgeSeal.boundary")
    return {name: db.Region(top.begin_shapes_rec(read.layer(*table.layer(name)))).merged() for name in names}


def test_rings_sit_where_the_rules_put_them(table):
    plan = seal.plan(table, 1200)
    edge = nm(table["Seal.offset"] + table["Seal.e"] + table["Seal.f"])
    assert edge == 32200
    assert plan.rings["Passiv"] == (25000, 4200)
    assert all(plan.rings[name] == (edge, 4200) for name in WIDE)
    assert plan.rings["Cont"] == (edge + 2020, 160)
    assert plan.rings["Via1"] == (edge + 2005, 190)
    assert plan.rings["TopVia1"] == (edge + 1890, 420)
    assert plan.rings["TopVia2"] == (edge + 1650, 900)
    assert (plan.leg, plan.step) == (21000, 4200)


def test_corner_legs_reach_seal_k_in_whole_steps(table):
    plan = seal.plan(changed(table, Seal_width=4.0), 1200)
    assert (plan.leg, plan.step) == (24000, 4000)


def test_every_layer_is_one_polygon_with_one_hole(layout):
    for name in RINGS:
        assert [polygon.holes() for polygon in layout[name].each()] == [1], name
    assert layout["EdgeSeal.boundary"].bbox() == db.Box(0, 0, 1200000, 1200000)


def test_wide_rings_share_both_edges(layout):
    for name in WIDE:
        assert (layout[name] ^ layout["EdgeSeal"]).is_empty(), name


def test_ring_widths_hold_in_the_corner_steps(layout, table):
    for name in WIDE:
        assert layout[name].width_check(nm(table["Seal.width"])).is_empty(), name
    assert layout["Passiv"].width_check(nm(table["Seal.e"])).is_empty()
    for name, rule in CUTS.items():
        width = nm(table[rule])
        assert layout[name].width_check(width).is_empty(), name
        assert layout[name].sized(-width // 2).is_empty(), name


def test_cuts_are_enclosed_by_seal_d_and_passiv_is_seal_f_away(layout, table):
    for name in CUTS:
        assert layout["Activ"].enclosing_check(layout[name], nm(table["Seal.d"])).is_empty(), name
    assert layout["Passiv"].separation_check(layout["EdgeSeal"], nm(table["Seal.f"])).is_empty()
    assert layout["Passiv"].separation_check(layout["EdgeSeal"], nm(table["Seal.f"]) + 5).count() > 0


def test_corners_are_stepped_without_diagonal_edges(layout, table):
    inset = nm(table["Seal.offset"] + table["Seal.e"] + table["Seal.f"])
    leg = 21000
    edges = layout["EdgeSeal"].edges()
    assert all(edge.dx() == 0 or edge.dy() == 0 for edge in edges.each())
    assert not layout["EdgeSeal"].interacting(db.Region(db.Box(inset, inset, inset + 10, inset + 10))).count()
    assert layout["EdgeSeal"].interacting(db.Region(db.Box(inset, inset + leg, inset + 10, inset + leg + 10))).count()
    assert layout["EdgeSeal"].interacting(db.Region(db.Box(inset + leg, inset, inset + leg + 10, inset + 10))).count()


def test_via_margin_at_seal_d_passes_and_one_step_short_fails(table):
    seal.plan(changed(table, Seal_width=3.5), 1200)
    with pytest.raises(SealError, match="TopVia2 ring"):
        seal.plan(changed(table, Seal_width=3.5, Seal_d=1.305), 1200)


def test_ring_and_pad_space_at_the_band_passes_and_one_step_past_fails(table):
    seal.plan(changed(table, Seal_band=43.9), 1200)
    with pytest.raises(SealError, match="Seal.band"):
        seal.plan(changed(table, Seal_band=43.895), 1200)


def test_smallest_die_passes_and_one_step_smaller_fails(table):
    seal.plan(table, 114.8)
    with pytest.raises(SealError, match="too small"):
        seal.plan(table, 114.795)


@pytest.mark.parametrize("size", [1200.001, 0, -5])
def test_die_off_the_grid_or_not_positive_fails(table, size):
    with pytest.raises(SealError, match="not a positive length"):
        seal.plan(table, size)


def test_command_line_fails_on_a_missing_table(tmp_path, capsys):
    assert seal.main(["--size", "1200", "--out", str(tmp_path / "ring.gds"), "--table", str(tmp_path / "absent.toml")]) == 1
    assert "absent.toml does not exist" in capsys.readouterr().err
    assert not (tmp_path / "ring.gds").exists()
