# ----------------------------------------------------------------------
# test_kits.py
# Kit tables: lookups and clear errors
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from nagphasecells.kits import KIT_FOLDER, KitError, load_kit

CASES = Path(__file__).parent / "cases" / "kits"


def test_rules_are_nm_and_cited(sky130):
    assert sky130.rule("contact_size") == 170
    assert sky130.rule("contact_gate_space") == 55
    assert sky130.grid_nm == 5
    for key in sky130.table["rules"]:
        assert sky130.cite(key).startswith("SKY130 design rules")


def test_unknown_kit_is_a_clear_error():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_missing_rule_key_is_a_clear_error(tmp_path):
    lines = (KIT_FOLDER / "sky130.toml").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("contact_space ")]
    assert len(kept) == len(lines) - 1
    (tmp_path / "sky130.toml").write_text("\n".join(kept) + "\n")
    kit = load_kit("sky130", folder=tmp_path)
    assert kit.rule("contact_size") == 170
    with pytest.raises(KitError, match="rule 'contact_space' is missing"):
        kit.rule("contact_space")


def test_unknown_rule_and_layer_keys(sky130):
    with pytest.raises(KitError, match="rule 'poly_to_nothing' is missing"):
        sky130.rule("poly_to_nothing")
    with pytest.raises(KitError, match="layer 'met9' is missing"):
        sky130.layer("met9")


def test_garbled_kit_table_fails(tmp_path):
    shutil.copy(CASES / "garbled.toml", tmp_path / "garbled.toml")
    with pytest.raises(KitError, match="not valid TOML"):
        load_kit("garbled", folder=tmp_path)


def test_rule_without_citation_fails(tmp_path):
    shutil.copy(CASES / "uncited.toml", tmp_path / "uncited.toml")
    kit = load_kit("uncited", folder=tmp_path)
    with pytest.raises(KitError, match="needs both value and cite"):
        kit.rule("poly_width")


def test_rule_off_the_nm_grid_fails(tmp_path):
    shutil.copy(CASES / "uncited.toml", tmp_path / "uncited.toml")
    kit = load_kit("uncited", folder=tmp_path)
    with pytest.raises(KitError, match="not a whole number of nm"):
        kit.rule("diff_width")


def test_mos_and_tap_kinds_come_from_the_table(sky130):
    pmos = sky130.mos_kind("pmos")
    assert (pmos.implant, pmos.well, pmos.well_enclosure) == ("psdm", "nwell", 180)
    assert sky130.mos_kind("nmos").well is None
    assert sky130.tap_kind("well").implant == "nsdm"
    assert sky130.tap_metal() == "metal1"
    with pytest.raises(KitError, match="kind 'nokit_fet' is missing from \\[mos\\]"):
        sky130.mos_kind("nokit_fet")


def test_well_kind_without_its_enclosure_rule_fails(tmp_path):
    text = (KIT_FOLDER / "sky130.toml").read_text()
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith('well_enclosure = "nwell_pdiff_enclosure"')]
    assert len(kept) == len(lines) - 1
    (tmp_path / "sky130.toml").write_text("\n".join(kept) + "\n")
    kit = load_kit("sky130", folder=tmp_path)
    with pytest.raises(KitError, match="has a well but no well_enclosure rule"):
        kit.mos_kind("pmos")
