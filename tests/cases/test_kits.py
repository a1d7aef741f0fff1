import json
import os
import re
from pathlib import Path

import pytest

from wheelwright_cells.design import gmid
from wheelwright_cells.kits import KitError, get_kit, load_kit, parse_kit

TABLE = Path(__file__).parents[2] / "src/wheelwright_cells/kits/sg13g2.toml"


def test_sg13g2_record(kit):
    assert kit.device("nmos") == "sg13_lv_nmos"
    assert kit.device("pmos") == "sg13_lv_pmos"
    assert kit.device("mim") == "cap_cmim"
    assert kit.device("resistor") == "rhigh"
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.layer("Metal1.text") == (8, 25)
    assert kit.rule("Gat.a1") == 130
    assert kit.area_rule("M1.d") == 90000
    assert kit.area_rule("Mim.g") == 75000 * 75000
    assert kit.grid_nm == 5


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_unknown_rule(kit):
    with pytest.raises(KitError, match="no rule"):
        kit.rule("Gat.zz")


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's rule deck cannot be read")
    return Path(root)


def test_deck_lookup_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        kit_root()


def test_model_lookup_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid.SweepError, match="PDK_ROOT is not set"):
        gmid.kit_folder()


def maximal_values(deck_folder):
    """Values that only the maximal deck states, such as M2.c1, from its output texts."""
    text = (deck_folder / "sg13g2_maximal.drc").read_text()
    return {name: float(value) for name, value in re.findall(r'output\("([\w.]+)", "[^"]*= ([0-9.]+)"\)', text)}


def test_rules_equal_the_kit_deck(kit):
    # The deck's own table of values, read where the kit lies; a missing kit fails.
    deck = kit_root() / kit.pdk / kit.rule_deck
    values = json.loads(deck.read_text())["drc_rules"]
    maximal = maximal_values(deck.parent)
    for name, nanometres in kit.rules_nm.items():
        key = name.replace(".", "_")
        stated = values[key] if key in values else maximal[name]
        assert round(stated * 1000) == nanometres, name
    for name, square_nm in kit.area_rules_nm2.items():
        assert round(values[name.replace(".", "_")] * 1e6) == square_nm, name


def test_model_ranges_equal_the_model_header(kit):
    # Every "Valid range for model" block of the file must state the same upper end.
    assert kit.model_ranges
    for name, bound in kit.model_ranges.items():
        text = (kit_root() / kit.pdk / bound.file).read_text()
        pattern = rf"^\*\s+(?:Valid range for model:\s+)?{re.escape(bound.parameter)} = \([0-9.]+ - ([0-9.]+)\)um"
        stated = re.findall(pattern, text, re.M)
        assert stated, name
        assert {round(float(value) * 1000) for value in stated} == {bound.max_nm}, name


def test_missing_table(tmp_path):
    with pytest.raises(KitError, match="cannot be read"):
        load_kit(tmp_path / "absent.toml")


GAT_A1 = '"Gat.a1" = 0.13'
MOS_WIDTH = "mos_width = { max = 10.0,"

GARBLED = {
    "not toml": (lambda t: t + "[rules\n", "not a readable kit table"),
    "no rules": (lambda t: t.split("[rules]")[0], "lacks rules"),
    "rule as text": (lambda t: t.replace(GAT_A1, '"Gat.a1" = "0.13"'), "not a number"),
    "rule off grid": (lambda t: t.replace(GAT_A1, '"Gat.a1" = 0.132'), "off the"),
    "negative rule": (lambda t: t.replace(GAT_A1, '"Gat.a1" = -0.13'), "must be positive"),
    "layer too short": (lambda t: t.replace("Activ = [1, 0]", "Activ = [1]"), "Activ"),
    "range off grid": (lambda t: t.replace(MOS_WIDTH, "mos_width = { max = 10.002,"), "off the"),
    "range as text": (lambda t: t.replace(MOS_WIDTH, 'mos_width = { max = "10",'), "not a number"),
    "range without parameter": (lambda t: t.replace(', parameter = "W"', ""), "max, file and parameter"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_table(case):
    change, message = GARBLED[case]
    text = change(TABLE.read_text())
    assert text != TABLE.read_text()
    with pytest.raises(KitError, match=message):
        parse_kit(text, case)


def test_clean_table_parses():
    assert parse_kit(TABLE.read_text(), "copy").rule("Cnt.b") == 180


def test_mos_width_range(kit):
    widest = kit.model_range("mos_width")
    assert widest.max_nm == 10000
    assert widest.source == "sg13g2_moslv_parm.lib W"
    with pytest.raises(KitError, match="no model range"):
        kit.model_range("mos_height")
