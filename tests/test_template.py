import pytest

from figtox.library import rules, template
from tests.test_rules import edited


def test_row_of_fourteen_tracks():
    row = template.row()
    assert row.height == pytest.approx(5.88)
    assert row.band_overhang == pytest.approx(0.19)
    assert row.site + 2 * row.band_overhang == pytest.approx(rules.load()["TGO.f"])


def test_stack_fits_between_the_ties():
    row, table = template.row(), rules.load()
    assert row.pmos[0] - row.well_bottom >= table["NW.c1"] - 1e-9
    assert row.oxide[0] - row.tie / 2 >= table["TGO.b"] - 1e-9
    assert row.height - row.tie / 2 - row.oxide[1] >= table["TGO.b"] - 1e-9


def test_row_one_track_short_fails(tmp_path):
    table = rules.load(edited(tmp_path, "policy", "row.tracks", "value", "13"))
    with pytest.raises(template.TemplateError, match="NW.c1"):
        template.row(table)


def test_off_grid_shape_fails():
    canvas = template.Canvas("figtox_inv_1", 3)
    with pytest.raises(template.TemplateError, match="off the grid"):
        canvas.rect("Metal1", 0, 0, 0.1234, 1)
