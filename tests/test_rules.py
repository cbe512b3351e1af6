import re

import pytest

from figtox.library import rules
from figtox.library.rules import RuleError


def edited(tmp_path, section, name, field, value):
    """A copy of the rule table with one field of one entry changed."""
    text = rules.TABLE.read_text()
    header = f'[{section}."{name}"]' if "." in name else f"[{section}.{name}]"
    start = text.index(header + "\n")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    block = re.sub(rf"^{field} = .*$", f"{field} = {value}", text[start:end], count=1, flags=re.M)
    path = tmp_path / "table.toml"
    path.write_text(text[:start] + block + text[end:])
    return path


def test_table_loads_and_matches_kit():
    table = rules.load()
    assert table["TGO.f"] == pytest.approx(0.86)
    assert table.layer("ThickGateOx") == (44, 0)


def test_kit_value_one_grid_step_off_fails(tmp_path):
    with pytest.raises(RuleError, match="NW.a"):
        rules.load(edited(tmp_path, "rule", "NW.a", "value", "0.625"))


def test_policy_at_least_rule_passes_and_one_step_below_fails(tmp_path):
    rules.load(edited(tmp_path, "policy", "rail.width", "value", "0.16"))
    with pytest.raises(RuleError, match="rail.width = 0.155 is less than M1.a"):
        rules.load(edited(tmp_path, "policy", "rail.width", "value", "0.155"))


def test_policy_at_greatest_rule_passes_and_one_step_above_fails(tmp_path):
    rules.load(edited(tmp_path, "policy", "tie.pitch", "value", "6.0"))
    with pytest.raises(RuleError, match="tie.pitch = 6.005 is more than LU.c1"):
        rules.load(edited(tmp_path, "policy", "tie.pitch", "value", "6.005"))


def test_rule_without_key_cites_layout_rules():
    entry = rules.load().entries["LU.c1"]
    assert entry.sense == "greatest" and "7.2.2" in entry.source


def test_seal_f_uses_the_decks_value_and_records_the_documents():
    table = rules.load()
    assert table["Seal.f"] == pytest.approx(3.0)
    assert "Layout Rules give 1.0" in table.entries["Seal.f"].source


def test_unknown_sense_fails(tmp_path):
    with pytest.raises(RuleError, match="neither least nor greatest"):
        rules.load(edited(tmp_path, "rule", "Act.a", "sense", '"most"'))


def test_layer_off_the_kit_fails(tmp_path):
    with pytest.raises(RuleError, match="ThickGateOx"):
        rules.load(edited(tmp_path, "layer", "ThickGateOx", "gds", "[44, 1]"))


def test_missing_entry_fails():
    with pytest.raises(RuleError, match="not in the rule table"):
        rules.load()["GR.moat"]


def test_rests_on_missing_rule_fails(tmp_path):
    with pytest.raises(RuleError, match="not a kit rule"):
        rules.load(edited(tmp_path, "policy", "rail.width", "rests_on", '["M9.a"]'))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(rules.TABLE.read_text()[:500] + "\n[rule.\n")
    with pytest.raises(RuleError, match="not readable"):
        rules.load(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RuleError, match="does not exist"):
        rules.load(tmp_path / "absent.toml")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(RuleError, match="no kit"):
        rules.load(pdk_root=str(tmp_path / "nokit"))


def test_off_grid_value_fails(tmp_path):
    with pytest.raises(RuleError, match="off the"):
        rules.load(edited(tmp_path, "policy", "mos.wn", "value", "1.002"))


def test_guard_ring_gap_at_its_largest_rule_passes_and_one_step_below_fails(tmp_path):
    rules.load(edited(tmp_path, "policy", "GR.gap", "value", "0.62"))
    with pytest.raises(RuleError, match="GR.gap = 0.615 is less than NW.f1"):
        rules.load(edited(tmp_path, "policy", "GR.gap", "value", "0.615"))


def test_guard_ring_pitch_at_latch_up_rule_passes_and_one_step_above_fails(tmp_path):
    rules.load(edited(tmp_path, "policy", "GR.pitch", "value", "6.0"))
    with pytest.raises(RuleError, match="GR.pitch = 6.005 is more than LU.c1"):
        rules.load(edited(tmp_path, "policy", "GR.pitch", "value", "6.005"))


def test_guard_ring_width_below_activ_width_fails(tmp_path):
    with pytest.raises(RuleError, match="GR.width = 0.145 is less than Act.a"):
        rules.load(edited(tmp_path, "policy", "GR.width", "value", "0.145"))


def test_guard_ring_entries_are_in_the_table():
    table = rules.load()
    for name in ("GR.width", "GR.gap", "GR.well", "GR.pitch", "GR.closed", "GR.isolation"):
        assert table.entries[name].kind == "policy"
    assert table.entries["GR.pitch"].sense == "greatest"


def test_area_entry_may_lie_off_the_length_grid():
    table = rules.load()
    assert table.entries["Mn.d"].area
    assert table["Mn.d"] == pytest.approx(0.144)
    assert not table.entries["Mn.a"].area


def test_area_entry_off_the_kit_fails(tmp_path):
    with pytest.raises(RuleError, match="Mn.d"):
        rules.load(edited(tmp_path, "rule", "Mn.d", "value", "0.145"))


def test_unknown_unit_fails(tmp_path):
    with pytest.raises(RuleError, match="neither um nor um2"):
        rules.load(edited(tmp_path, "rule", "Mn.d", "unit", '"mm"'))


SEAL_RULES = {
    "Seal.a": "3.505", "Seal.b": "4.895", "Seal.c": "0.165", "Seal.c1": "0.185", "Seal.c2": "0.425",
    "Seal.c3": "0.895", "Seal.d": "1.305", "Seal.e": "4.195", "Seal.k": "21.005", "Pad.d": "7.495",
}
SEAL_LAYERS = ["Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2", "Passiv",
               "EdgeSeal", "EdgeSeal.boundary"]


@pytest.mark.parametrize("name", sorted(SEAL_RULES))
def test_seal_rule_one_grid_step_off_the_kit_fails(tmp_path, name):
    with pytest.raises(RuleError, match=f"{re.escape(name)}: the table holds"):
        rules.load(edited(tmp_path, "rule", name, "value", SEAL_RULES[name]))


@pytest.mark.parametrize("name", SEAL_LAYERS)
def test_seal_layer_off_the_kit_fails(tmp_path, name):
    number, datatype = rules.load().layer(name)
    with pytest.raises(RuleError, match=f"layer {re.escape(name)}: the table holds"):
        rules.load(edited(tmp_path, "layer", name, "gds", f"[{number}, {datatype + 1}]"))


def test_seal_width_at_seal_a_passes_and_one_step_below_fails(tmp_path):
    rules.load(edited(tmp_path, "policy", "Seal.width", "value", "3.5"))
    with pytest.raises(RuleError, match="Seal.width = 3.495 is less than Seal.a"):
        rules.load(edited(tmp_path, "policy", "Seal.width", "value", "3.495"))


def test_seal_entries_are_in_the_table():
    table = rules.load()
    for name in SEAL_RULES:
        assert table.entries[name].kind == "kit"
        assert "section 6.10 Sealring" in table.entries[name].source or name == "Pad.d"
    for name in ("Seal.offset", "Seal.width", "Seal.band"):
        assert table.entries[name].kind == "policy"
    assert table.entries["Seal.band"].sense == "greatest"
    assert table.layer("EdgeSeal") == (39, 0) and table.layer("EdgeSeal.boundary") == (39, 4)
