# ----------------------------------------------------------------------
# test_current_density.py
# Strap and via currents on drawn straps and built cells
# ----------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from nagphasecells.checks import CheckError, current_density
from nagphasecells.kits import KIT_FOLDER, load_kit

CASES = Path(__file__).parent / "cases" / "current_density"
ROOT  = Path(__file__).resolve().parent.parent

CELL   = "straps"
LENGTH = 10000
CUT    = 150
PITCH  = 320


# ----------------------------------------------------------------------
# Tables and drawing
# ----------------------------------------------------------------------
def strap(layer, box, current_ua, net="supply"):
    return (f'[[strap]]\nnet        = "{net}"\nlayer      = "{layer}"\n'
            f"box_nm     = {list(box)}\ncurrent_ua = {current_ua!r}\n")


def via(layer, cuts, current_ua, net="supply"):
    return (f'[[via]]\nnet        = "{net}"\nlayer      = "{layer}"\n'
            f"cuts_nm    = {[list(cut) for cut in cuts]}\ncurrent_ua = {current_ua!r}\n")


def table_text(entries, cell=CELL, kit_name="sky130"):
    return f'cell = "{cell}"\nkit  = "{kit_name}"\n\n' + "\n".join(entries)


def strap_box(width, y=0):
    return (0, y, LENGTH, y + width)


def cut_row(count):
    return [(k * PITCH, 0, k * PITCH + CUT, CUT) for k in range(count)]


def at_limit_ua(kit, layer, size):
    """The current in uA that a strap width in um, or a cut count, carries just at the limit."""
    return size * kit.current_limit(layer) * 1e6


def cell_of(kit, shapes, name=CELL):
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    cell = layout.create_cell(name)
    for key, boxes in shapes.items():
        index = layout.layer(*kit.layer(key))
        for box in boxes:
            cell.shapes(index).insert(db.Box(*box))
    return layout, cell


def check(tmp_path, kit, shapes, entries):
    path = tmp_path / f"{CELL}.toml"
    path.write_text(table_text(entries, kit_name=kit.name))
    table = current_density.load_table(path, CELL, kit)
    layout, cell = cell_of(kit, shapes)
    return current_density.check_cell(table, layout, cell, kit)


def build_folder(tmp_path, kit, cells):
    """A build folder with a GDS and a strap table for each cell given as (shapes, entries)."""
    (tmp_path / "gds").mkdir(exist_ok=True)
    (tmp_path / "straps").mkdir(exist_ok=True)
    for name, (shapes, entries) in cells.items():
        layout, _ = cell_of(kit, shapes, name)
        layout.write(str(tmp_path / "gds" / f"{name}.gds"))
        (tmp_path / "straps" / f"{name}.toml").write_text(table_text(entries, cell=name, kit_name=kit.name))
    return tmp_path


def clean_cell():
    return {"metal2": [strap_box(280)]}, [strap("metal2", strap_box(280), 20)]


# ----------------------------------------------------------------------
# Straps and vias
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("width, passes", [(280, True), (275, False)], ids=["at the limit", "one step narrower"])
def test_strap_width_at_the_limit(tmp_path, kit_name, width, passes):
    kit = load_kit(kit_name)
    current_ua = at_limit_ua(kit, "metal2", 0.28)
    faults, worst = check(tmp_path, kit, {"metal2": [strap_box(width)]},
                          [strap("metal2", strap_box(width), current_ua)])
    if passes:
        assert faults == []
        assert worst.margin == pytest.approx(1.0, rel=1e-9)
    else:
        assert len(faults) == 1
        assert faults[0].startswith(f"{CELL}: supply strap on metal2, 0.275 um wide at")
        assert "over the" in faults[0]
        assert worst.margin < 1.0


@pytest.mark.parametrize("count, passes", [(3, True), (2, False)], ids=["at the limit", "one cut fewer"])
def test_via_cuts_at_the_limit(tmp_path, sky130, count, passes):
    current_ua = at_limit_ua(sky130, "via1", 3)
    faults, worst = check(tmp_path, sky130, {"via1": cut_row(count)}, [via("via1", cut_row(count), current_ua)])
    assert worst.kind == "via" and worst.size == count
    if passes:
        assert faults == []
    else:
        assert len(faults) == 1
        assert faults[0].startswith(f"{CELL}: supply via group on via1, 2 cuts from")
        assert "over the" in faults[0]


@pytest.mark.parametrize("order", [1, -1], ids=["worse first", "worse last"])
def test_worse_strap_is_reported_in_either_order(tmp_path, sky130, order):
    narrow, wide = strap_box(280), strap_box(560, y=2000)
    entries = [strap("metal2", narrow, 100, net="narrow"), strap("metal2", wide, 100, net="wide")][::order]
    faults, worst = check(tmp_path, sky130, {"metal2": [narrow, wide]}, entries)
    assert faults == []
    assert worst.net == "narrow"
    assert worst.size == pytest.approx(0.28)
    assert worst.margin == pytest.approx(worst.allowed_a / 100e-6)


def test_straps_without_current_are_not_worst(tmp_path, sky130):
    faults, worst = check(tmp_path, sky130, {"metal2": [strap_box(280)]}, [strap("metal2", strap_box(280), 0)])
    assert faults == [] and worst is None


@pytest.mark.parametrize("drawn", [{}, {"metal2": [strap_box(275)]}, {"metal3": [strap_box(280)]}],
                         ids=["not drawn", "drawn narrower", "drawn on another layer"])
def test_strap_missing_from_layout_fails(tmp_path, sky130, drawn):
    faults, _ = check(tmp_path, sky130, drawn, [strap("metal2", strap_box(280), 0)])
    assert len(faults) == 1 and faults[0].endswith(": strap not in the layout")


def test_cut_missing_from_layout_fails(tmp_path, sky130):
    faults, _ = check(tmp_path, sky130, {"via1": cut_row(2)}, [via("via1", cut_row(3), 10)])
    assert len(faults) == 1
    assert "1 of 3 cuts not in the layout, first at (0.640, 0.000; 0.790, 0.150) um" in faults[0]


def test_allowed_current_by_hand(tmp_path, sky130):
    boltzmann_ev = 8.617333262e-5
    factor = math.exp(-(0.9 / (2 * boltzmann_ev)) * (1 / 363.15 - 1 / 398.15))
    allowed_a = 0.28 * 2.8e-3 * factor
    assert allowed_a == pytest.approx(0.2215e-3, abs=0.00005e-3)

    _, worst = check(tmp_path, sky130, {"metal2": [strap_box(280)]}, [strap("metal2", strap_box(280), 20)])
    assert worst.allowed_a == pytest.approx(allowed_a, rel=1e-6)
    assert worst.current_a == pytest.approx(20e-6)


# ----------------------------------------------------------------------
# Tables that cannot be trusted
# ----------------------------------------------------------------------
GOOD = strap("metal2", strap_box(280), 20)


@pytest.mark.parametrize("text, message", [
    (table_text([GOOD.replace("[0, 0, 10000, 280]", "[0, 0, 0, 280]")]), "has no area"),
    (table_text([GOOD.replace("[0, 0, 10000, 280]", "[10000, 0, 0, 280]")]), "has no area"),
    (table_text([GOOD.replace("[0, 0, 10000, 280]", "[0, 0, 10000]")]), "4 integers"),
    (table_text([GOOD.replace("[0, 0, 10000, 280]", "[0.0, 0, 10000, 280]")]), "4 integers"),
    (table_text([GOOD.replace("[0, 0, 10000, 280]", '"0 0 10000 280"')]), "4 integers"),
    (table_text([GOOD.replace("current_ua = 20", 'current_ua = "20"')]), "current_ua must be"),
    (table_text([GOOD.replace("current_ua = 20", "current_ua = true")]), "current_ua must be"),
    (table_text([GOOD.replace("current_ua = 20", "current_ua = -20")]), "current_ua must be"),
    (table_text([GOOD.replace("current_ua = 20", "current_ua = nan")]), "current_ua must be"),
    (table_text([GOOD.replace("current_ua = 20", "current_ua = inf")]), "current_ua must be"),
    (table_text([GOOD.replace('net        = "supply"', "net        = 7")]), "net must be"),
    (table_text([GOOD.replace("current_ua = 20\n", "")]), "must hold just"),
    (table_text([GOOD + "width_nm = 280\n"]), "must hold just"),
    (table_text([via("via1", cut_row(1), 10).replace("[[0, 0, 150, 150]]", "[]")]), "one cut or more"),
    (table_text([via("via1", cut_row(1) * 2, 10)]), "listed twice"),
    (table_text([GOOD], cell="weight_dac"), "names cell 'weight_dac', not its own cell 'straps'"),
    (table_text([GOOD], kit_name="sg13g2"), "names kit 'sg13g2', not its own kit 'sky130'"),
    (table_text([GOOD]).replace('cell = "straps"\n', ""), "needs cell"),
    (table_text([GOOD]) + "\n[extra]\nvalue = 1\n", "unknown key extra"),
    ('cell = "straps"\nkit  = "sky130"\nstrap = 3\n', "list of"),
    (table_text([]), "lists no strap and no via"),
    (table_text([GOOD.replace("metal2", "metal9")]), "straps: strap on metal9: .*missing from \\[layers\\]"),
    (table_text([strap("via1", strap_box(280), 20)]), "needs a limit in mA/um"),
    (table_text([via("metal2", cut_row(1), 20)]), "needs a limit in mA"),
], ids=["zero area", "turned box", "three numbers", "float corner", "text box", "text current", "true current",
        "negative current", "nan current", "infinite current", "number net", "missing field", "extra field",
        "no cuts", "cut twice", "other cell", "other kit", "no cell", "unknown key", "strap not a table",
        "empty table", "unknown layer", "strap on a cut", "via on a metal"])
def test_table_of_wrong_shape_fails(tmp_path, sky130, text, message):
    path = tmp_path / f"{CELL}.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        current_density.load_table(path, CELL, sky130)


def test_garbled_table_fails(tmp_path, sky130):
    with pytest.raises(CheckError, match="not valid TOML"):
        current_density.load_table(CASES / "garbled.toml", "weight_dac", sky130)

    folder = build_folder(tmp_path, sky130, {CELL: clean_cell()})
    shutil.copy(CASES / "garbled.toml", folder / "straps" / f"{CELL}.toml")
    with pytest.raises(CheckError, match="not valid TOML"):
        current_density.check_kit("sky130", folder)


def test_missing_table_fails(tmp_path, sky130):
    with pytest.raises(CheckError, match="no strap table"):
        current_density.load_table(tmp_path / f"{CELL}.toml", CELL, sky130)

    folder = build_folder(tmp_path, sky130, {CELL: clean_cell()})
    (folder / "straps" / f"{CELL}.toml").unlink()
    faults, _ = current_density.check_kit("sky130", folder)
    assert len(faults) == 1 and faults[0].startswith(f"{CELL}: built in") and "no strap table" in faults[0]


def test_layer_without_limit_fails(tmp_path, sky130):
    text = (KIT_FOLDER / "sky130.toml").read_text()
    cut = re.sub(r"^metal3 += \{ value.*\n", "", text, flags=re.MULTILINE)
    assert cut != text
    (tmp_path / "sky130.toml").write_text(cut)
    kit = load_kit("sky130", folder=tmp_path)
    path = tmp_path / f"{CELL}.toml"
    path.write_text(table_text([strap("metal3", strap_box(330), 20)]))
    with pytest.raises(CheckError, match=f"{CELL}: strap on metal3: .*no current limit for 'metal3'"):
        current_density.load_table(path, CELL, kit)


# ----------------------------------------------------------------------
# Kit tables that cannot be trusted
# ----------------------------------------------------------------------
RATING_KEYS = ("rated_c", "held_c", "activation_ev", "exponent")

KIT_EDITS = [
    *[(rf"^{key}\s*=[^\n]*\n", "", f"needs a numeric {key}") for key in RATING_KEYS],
    *[(rf"^({key}\s*=\s*)(\S+)", r'\1"\2"', f"needs a numeric {key}") for key in RATING_KEYS],
    (r"^(held_c\s*=\s*)\S+", r"\g<1>89", "held_c >= rated_c"),
    (r'(^metal2 .*?unit = )"mA/um"', r'\1"A/um"', "current limit 'metal2' must be in mA/um or mA"),
    (r'(^via1 .*?unit = )"mA"', r'\1"A"', "current limit 'via1' must be in mA/um or mA"),
    (r'(^metal2 .*?)unit = "mA/um", ', r"\1", "current limit 'metal2' needs value, unit and cite"),
    (r'(^metal2 .*?unit = )"mA/um"', r'\1"mA"', "the kit limits metal2 in mA, but a strap needs a limit in mA/um"),
    (r'(^via1 .*?unit = )"mA"', r'\1"mA/um"', "the kit limits via1 in mA/um, but a via needs a limit in mA"),
]
KIT_IDS = [*[f"{key} missing" for key in RATING_KEYS], *[f"{key} text" for key in RATING_KEYS],
           "held_c below rated_c", "metal A/um", "cut A", "no unit", "metal in mA", "cut in mA/um"]


def kit_copy(folder, kit_name, pattern, replacement):
    """A copy of a kit table with the one match of a pattern replaced, loaded from folder."""
    text = (KIT_FOLDER / f"{kit_name}.toml").read_text()
    assert len(re.findall(pattern, text, flags=re.MULTILINE)) == 1, pattern
    folder.mkdir(exist_ok=True)
    (folder / f"{kit_name}.toml").write_text(re.sub(pattern, replacement, text, flags=re.MULTILINE))
    return load_kit(kit_name, folder=folder)


def strap_and_via():
    return ({"metal2": [strap_box(280)], "via1": cut_row(2)},
            [strap("metal2", strap_box(280), 20), via("via1", cut_row(2), 20)])


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
@pytest.mark.parametrize("pattern, replacement, message", KIT_EDITS, ids=KIT_IDS)
def test_kit_of_wrong_shape_fails(tmp_path, monkeypatch, capsys, kit_name, pattern, replacement, message):
    kit = kit_copy(tmp_path / "kit", kit_name, pattern, replacement)
    folder = build_folder(tmp_path, kit, {CELL: strap_and_via()})

    # The check loads its kit by name from kits/, so it is handed the copy instead.
    monkeypatch.setattr(current_density, "checked_kit", lambda name: load_kit(name, folder=tmp_path / "kit"))
    with pytest.raises(CheckError, match=re.escape(message)):
        current_density.check_kit(kit_name, folder)
    assert current_density.command(kit_name, folder) == 1
    err = capsys.readouterr().err
    assert err.startswith("check-current-density: ") and message in err


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_kit_copy_of_the_same_values_passes(tmp_path, monkeypatch, kit_name):
    kit = kit_copy(tmp_path / "kit", kit_name, r"^(held_c\s*=\s*)\S+", r"\g<1>125")
    folder = build_folder(tmp_path, kit, {CELL: strap_and_via()})
    monkeypatch.setattr(current_density, "checked_kit", lambda name: load_kit(name, folder=tmp_path / "kit"))
    faults, worst = current_density.check_kit(kit_name, folder)
    assert faults == [] and worst[CELL].margin > 1
    assert current_density.command(kit_name, folder) == 0


# ----------------------------------------------------------------------
# Build folders
# ----------------------------------------------------------------------
def test_clean_folder_passes(tmp_path, sky130):
    folder = build_folder(tmp_path, sky130, {CELL: clean_cell()})
    faults, worst = current_density.check_kit("sky130", folder)
    assert faults == []
    assert list(worst) == [CELL] and worst[CELL].margin > 1


def test_missing_gds_fails(tmp_path, sky130):
    folder = build_folder(tmp_path, sky130, {CELL: clean_cell(), "spare": clean_cell()})
    (folder / "gds" / "spare.gds").unlink()
    faults, _ = current_density.check_kit("sky130", folder)
    assert len(faults) == 1 and faults[0].startswith("spare: strap table") and "but no GDS" in faults[0]


def test_empty_build_folder_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    with pytest.raises(CheckError, match="no GDS in"):
        current_density.check_kit("sky130", tmp_path)
    with pytest.raises(CheckError, match="no GDS folder"):
        current_density.check_kit("sky130", tmp_path / "absent")


@pytest.mark.parametrize("source, message", [
    (CASES / "garbled_gds.txt", "not a GDS stream"),
    (b"\x00\x06\x00\x02\x02\x58cut short", "cannot read"),
], ids=["text", "cut short"])
def test_garbled_gds_fails(tmp_path, sky130, source, message):
    folder = build_folder(tmp_path, sky130, {CELL: clean_cell()})
    target = folder / "gds" / f"{CELL}.gds"
    if isinstance(source, Path):
        shutil.copy(source, target)
    else:
        target.write_bytes(source)
    with pytest.raises(CheckError, match=message):
        current_density.check_kit("sky130", folder)


def test_unknown_kit_fails(tmp_path, sky130):
    folder = build_folder(tmp_path, sky130, {CELL: clean_cell()})
    with pytest.raises(CheckError, match="unknown kit 'nokit'"):
        current_density.check_kit("nokit", folder)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def test_command_names_the_failing_cell(tmp_path, sky130, capsys):
    current_ua = at_limit_ua(sky130, "metal2", 0.28)
    folder = build_folder(tmp_path, sky130, {CELL: ({"metal2": [strap_box(275)]},
                                                    [strap("metal2", strap_box(275), current_ua)])})
    assert current_density.command("sky130", folder) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"check-current-density: {CELL}: supply strap on metal2, 0.275 um wide")
    assert err.count("\n") == 1


def test_command_passes_clean_folder(tmp_path, sky130, capsys):
    folder = build_folder(tmp_path, sky130, {CELL: clean_cell()})
    assert current_density.command("sky130", folder) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    lines = captured.out.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith(f"check-current-density: sky130: {CELL}: 1 strap, 0 via groups, least margin")
    assert "held at 125 C" in lines[1] and "90 C" in lines[1] and "Black's equation" in lines[1]


def test_command_fails_when_check_cannot_run(tmp_path, capsys):
    assert current_density.command("sky130", tmp_path / "absent") == 1
    assert "check-current-density: no GDS folder" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_built_cells_hold_their_currents(kit_name):
    folder = ROOT / "build" / kit_name
    if not (folder / "gds").is_dir() or not (folder / "straps").is_dir():
        pytest.fail(f"{folder} has no gds and straps folders: run 'make build' first")
    faults, worst = current_density.check_kit(kit_name)
    assert faults == []
    built = {path.stem for path in (folder / "gds").glob("*.gds")}
    assert built and set(worst) == built
    for name, least in worst.items():
        assert least is not None, f"{name}: no strap or via carries current"
        assert least.margin >= 1, name
