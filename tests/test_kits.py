# ----------------------------------------------------------------------
# test_kits.py
# Kit tables: lookups and clear errors
# ----------------------------------------------------------------------

import re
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


# ----------------------------------------------------------------------
# Kit copies with one edit
# ----------------------------------------------------------------------
KITS = ["sky130", "sg13g2"]


def kit_copy(folder, kit_name, pattern, replacement):
    """A copy of a kit table with the one match of a pattern replaced, loaded from folder."""
    text = (KIT_FOLDER / f"{kit_name}.toml").read_text()
    assert len(re.findall(pattern, text, flags=re.MULTILINE)) == 1, pattern
    folder.mkdir(exist_ok=True)
    (folder / f"{kit_name}.toml").write_text(re.sub(pattern, replacement, text, flags=re.MULTILINE))
    return load_kit(kit_name, folder=folder)


# ----------------------------------------------------------------------
# Current rating and limits
# ----------------------------------------------------------------------
RATING_KEYS = ("rated_c", "held_c", "activation_ev", "exponent")

RATING_EDITS = [
    *[(rf"^{key}\s*=[^\n]*\n", "", f"needs a numeric {key}") for key in RATING_KEYS],
    *[(rf"^({key}\s*=\s*)(\S+)", r'\1"\2"', f"needs a numeric {key}") for key in RATING_KEYS],
    (r"^(held_c\s*=\s*)\S+", r"\g<1>true", "needs a numeric held_c"),
    (r"^(activation_ev\s*=\s*)\S+", r"\g<1>nan", "needs a numeric activation_ev"),
    (r"^(exponent\s*=\s*)\S+", r"\g<1>inf", "needs a numeric exponent"),
    (r"^(held_c\s*=\s*)\S+", r"\g<1>89", "held_c >= rated_c"),
    (r"^(activation_ev\s*=\s*)\S+", r"\g<1>0", "Ea > 0"),
    (r"^(exponent\s*=\s*)\S+", r"\g<1>0", "n > 0"),
    (r"(?s)^\[current_density\](.*?)^\[current_density\.limits\]", r"[spare]\1[spare.limits]",
     "no \\[current_density\\] table"),
]
RATING_IDS = [*[f"{key} missing" for key in RATING_KEYS], *[f"{key} text" for key in RATING_KEYS],
              "held_c true", "activation_ev nan", "exponent inf", "held_c below rated_c", "activation_ev zero",
              "exponent zero", "table missing"]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("pattern, replacement, message", RATING_EDITS, ids=RATING_IDS)
def test_current_rating_of_wrong_shape_fails(tmp_path, kit_name, pattern, replacement, message):
    kit = kit_copy(tmp_path, kit_name, pattern, replacement)
    with pytest.raises(KitError, match=message):
        kit.current_rating()
    with pytest.raises(KitError, match=message):
        kit.current_limit("metal2")


@pytest.mark.parametrize("kit_name", KITS)
def test_held_at_the_rated_temperature_is_not_derated(tmp_path, kit_name):
    kit = kit_copy(tmp_path, kit_name, r"^(held_c\s*=\s*)\S+", r"\g<1>90")
    assert kit.current_rating()["factor"] == 1.0
    assert kit.current_limit("metal2") == pytest.approx(load_kit(kit_name).table["current_density"]["limits"]
                                                        ["metal2"]["value"] * 1e-3, rel=1e-12)


LIMIT_EDITS = [
    (r'(^metal2 .*?unit = )"mA/um"', r'\1"A/um"', "metal2", "current limit 'metal2' must be in mA/um or mA"),
    (r'(^via1 .*?unit = )"mA"', r'\1"A"', "via1", "current limit 'via1' must be in mA/um or mA"),
    (r'(^metal2 .*?unit = )"mA/um"', r"\g<1>1", "metal2", "current limit 'metal2' must be in mA/um or mA"),
    (r'(^metal2 .*?)unit = "mA/um", ', r"\1", "metal2", "current limit 'metal2' needs value, unit and cite"),
    (r'(^metal2 .*?value = )[\d.]+', r'\1"2.8"', "metal2", "current limit 'metal2' has no positive value"),
    (r'(^metal2 .*?value = )[\d.]+', r"\g<1>0", "metal2", "current limit 'metal2' has no positive value"),
    (r"^metal2 +=\s*\{ value[^\n]*\n", "", "metal2", "no current limit for 'metal2'"),
]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("pattern, replacement, layer, message", LIMIT_EDITS,
                         ids=["metal A/um", "cut A", "unit a number", "no unit", "text value", "zero value",
                              "no limit"])
def test_current_limit_of_wrong_shape_fails(tmp_path, kit_name, pattern, replacement, layer, message):
    kit = kit_copy(tmp_path, kit_name, pattern, replacement)
    with pytest.raises(KitError, match=message):
        kit.current_limit(layer)
    with pytest.raises(KitError, match=message):
        kit.current_limit_unit(layer)


# ----------------------------------------------------------------------
# Resistor table
# ----------------------------------------------------------------------
CITED_KEYS = ("sheet_ohm", "head_ohm_um", "length_offset_um", "width_offset_um", "head_width_offset_um")

RESISTOR_EDITS = [
    (r"^\[resistor\]$", "[resistor_spare]", "has no \\[resistor\\] table"),
    *[(rf"^{key}\s*=[^\n]*\n", "", f"\\[resistor\\] {key} needs value and cite") for key in CITED_KEYS],
    *[(rf"^({key}\s*=\s*)[^\n]*", r'\g<1>"1.0"', f"\\[resistor\\] {key} needs value and cite")
      for key in CITED_KEYS],
    *[(rf"^({key}\s*=\s*\{{ value = )([-\d.]+)", r'\1"\2"', f"\\[resistor\\] {key} has no numeric value")
      for key in CITED_KEYS],
    (r"^(sheet_ohm\s*=\s*\{ value = [\d.]+),\s*cite = [^}]*", r"\1 ",
     "\\[resistor\\] sheet_ohm needs value and cite"),
    (r"^(sheet_ohm\s*=\s*\{ value = )[\d.]+", r"\g<1>0", "\\[resistor\\] sheet_ohm must be positive"),
    (r"^(head_ohm_um\s*=\s*\{ value = )[\d.]+", r"\g<1>0", "\\[resistor\\] head_ohm_um must be positive"),
    *[(r"^(heads\s*=\s*)\d+", replacement, "heads must be a whole number of at least 1")
      for replacement in (r"\g<1>0", r"\g<1>1.5", r'\g<1>"1"', r"\g<1>true")],
    (r"^heads\s*=[^\n]*\n", "", "heads must be a whole number of at least 1"),
    (r'^(body_marks\s*=\s*\[)\["poly_resistor", ""\]', r'\1["poly_resistor"]', "body_marks must be \\[\\[layer"),
    (r'^(body_marks\s*=\s*)[^\n]*', r'\1"poly_resistor"', "body_marks must be \\[\\[layer"),
    (r'^(body_marks\s*=\s*\[)\["poly_resistor", ""\]', r'\1["poly_resist", ""]', "layer 'poly_resist' is missing"),
    (r'^(body_marks\s*=\s*\[)\["poly_resistor", ""\]', r'\1["poly_resistor", 5]', "rule '5' is missing"),
    (r"^(covers\s*=\s*\[)\[(\"\w+\"), (\"\w+\")\]", r"\1[\2, \3, \3]", "covers must be \\[\\[layer"),
    (r'^(head_space\s*=\s*)[^\n]*', r'\1"resistor_head_spac"', "rule 'resistor_head_spac' is missing"),
]
RESISTOR_IDS = ["table missing", *[f"{key} missing" for key in CITED_KEYS], *[f"{key} text" for key in CITED_KEYS],
                *[f"{key} text value" for key in CITED_KEYS], "sheet_ohm uncited", "sheet_ohm zero",
                "head_ohm_um zero", "heads zero", "heads fraction", "heads text", "heads true", "heads missing",
                "body mark of one item", "body marks text", "body mark unknown layer", "body mark rule a number",
                "cover of three items", "head space unknown rule"]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("pattern, replacement, message", RESISTOR_EDITS, ids=RESISTOR_IDS)
def test_resistor_table_of_wrong_shape_fails(tmp_path, kit_name, pattern, replacement, message):
    kit = kit_copy(tmp_path, kit_name, pattern, replacement)
    with pytest.raises(KitError, match=message):
        kit.resistor()


@pytest.mark.parametrize("kit_name, pattern, replacement", [
    ("sky130", r"(?s)^devices\s*=.*?\]\]\n", ""),
    ("sg13g2", r"^device\s*=[^\n]*\n", ""),
    ("sg13g2", r"^(device\s*=\s*)[^\n]*", r"\g<1>5"),
], ids=["sky130 devices missing", "sg13g2 device missing", "sg13g2 device a number"])
def test_resistor_without_model_fails(tmp_path, kit_name, pattern, replacement):
    kit = kit_copy(tmp_path, kit_name, pattern, replacement)
    with pytest.raises(KitError, match="\\[resistor\\] needs device or devices"):
        kit.resistor()


@pytest.mark.parametrize("replacement", ['devices = "sky130_fd_pr__res_high_po_2p85"\n', "devices = [[0.35]]\n",
                                         'devices = [["wide", "sky130_fd_pr__res_high_po_0p35"]]\n'],
                         ids=["text", "width alone", "text width"])
def test_resistor_devices_of_wrong_shape_fail(tmp_path, replacement):
    kit = kit_copy(tmp_path, "sky130", r"(?s)^devices\s*=.*?\]\]\n", replacement)
    with pytest.raises(KitError, match="\\[resistor\\] devices"):
        kit.resistor()


def test_capacitance_by_hand(sky130):
    assert sky130.capacitance_f(10.0, 10.0) == pytest.approx(2.0e-15 * 100)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^farad_per_um2 = .*$", "", "needs value and cite"),
    (r"^farad_per_um2 = \{ value = 2.0e-15", 'farad_per_um2 = { value = "2f"', "no positive value"),
    (r"^farad_per_um2 = \{ value = 2.0e-15", "farad_per_um2 = { value = 0.0", "no positive value"),
    (r"^\[capacitor\]\n", "[capacitors]\n", r"no \[capacitor\] table"),
], ids=["missing", "text", "zero", "no table"])
def test_capacitor_table_of_wrong_shape_fails(tmp_path, pattern, replacement, message):
    kit = kit_copy(tmp_path, "sky130", pattern, replacement)
    with pytest.raises(KitError, match=message):
        kit.capacitance_f(10.0, 10.0)
