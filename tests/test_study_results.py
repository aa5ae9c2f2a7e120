# ----------------------------------------------------------------------
# test_study_results.py
# Committed study results: form, and broken files that must fail
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from nagphasecells.sizing import SizingError
from nagphasecells.sizing.results import RESULTS_FOLDER, load_results

CASES = Path(__file__).parent / "cases" / "sizing"
KITS = ("sky130", "sg13g2")


@pytest.mark.parametrize("kit", KITS)
def test_committed_mismatch_results_have_their_form(kit):
    study = load_results("mismatch", kit)
    assert study.header.pairs >= 200
    assert study.header.generator.startswith("studies/run.py")
    for device in ("nmos", "pmos"):
        temperatures = {run.temp_c for run in study.select(device=device, process="tt")}
        assert temperatures == {-40.0, 27.0, 125.0}
    for run in study.runs:
        areas = [size.area_um2 for size in run.sizes]
        for area in (1.0, 4.0, 16.0, 64.0):
            assert any(value == pytest.approx(area) for value in areas)
        assert 1e-3 < run.c1_v_um < 20e-3


@pytest.mark.parametrize("kit", KITS)
def test_every_locked_corner_has_an_nmos_run(kit):
    study = load_results("mismatch", kit)
    names = {run.corner for run in study.select(device="nmos")}
    assert {"tt", "ss_cold", "ss_hot", "ff_cold", "nfast_pslow_hot", "nslow_pfast_cold"} <= names


@pytest.mark.parametrize("kind", ["noise", "headroom"])
@pytest.mark.parametrize("kit", KITS)
def test_committed_noise_and_headroom_results_load(kit, kind):
    assert load_results(kind, kit).runs


def copy_of(tmp_path, kit="sky130", kind="mismatch"):
    name = f"{kind}_{kit}.toml"
    shutil.copy(RESULTS_FOLDER / name, tmp_path / name)
    return tmp_path / name


def test_missing_results_fail(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        load_results("mismatch", "sky130", folder=tmp_path)


def test_unknown_kit_name_fails():
    with pytest.raises(SizingError, match="nokit"):
        load_results("mismatch", "nokit")


def test_garbled_results_fail(tmp_path):
    shutil.copy(CASES / "mismatch_garbled.toml", tmp_path / "mismatch_sky130.toml")
    with pytest.raises(SizingError, match="not valid TOML"):
        load_results("mismatch", "sky130", folder=tmp_path)


def test_results_of_another_kit_fail(tmp_path):
    path = copy_of(tmp_path)
    shutil.move(path, tmp_path / "mismatch_sg13g2.toml")
    with pytest.raises(SizingError, match="for kit 'sky130'"):
        load_results("mismatch", "sg13g2", folder=tmp_path)


def test_run_without_c1_fails(tmp_path):
    path = copy_of(tmp_path)
    lines = path.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("c1_v_um"))
    path.write_text("\n".join(lines[:first] + lines[first + 1:]) + "\n")
    with pytest.raises(SizingError, match="has no 'c1_v_um'"):
        load_results("mismatch", "sky130", folder=tmp_path)


def test_negative_spread_fails(tmp_path):
    path = copy_of(tmp_path)
    text = path.read_text()
    path.write_text(text.replace("sigma_dvt_v = ", "sigma_dvt_v = -", 1))
    with pytest.raises(SizingError, match="'sigma_dvt_v' must be positive"):
        load_results("mismatch", "sky130", folder=tmp_path)


def test_text_where_a_number_belongs_fails(tmp_path):
    path = copy_of(tmp_path, kind="headroom")
    lines = path.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("load_ohm"))
    lines[index] = 'load_ohm = "2 kOhm"'
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError, match="'load_ohm' must be a finite number"):
        load_results("headroom", "sky130", folder=tmp_path)


def test_unknown_key_fails(tmp_path):
    path = copy_of(tmp_path, kind="noise")
    path.write_text(path.read_text() + "gain_db = 3.0\n")
    with pytest.raises(SizingError, match="unknown keys: gain_db"):
        load_results("noise", "sky130", folder=tmp_path)


# ----------------------------------------------------------------------
# C1 against the kits' own mismatch coefficients
# ----------------------------------------------------------------------
# Per-device threshold mismatch of the model cards, mV um: the SKY130
# continuous models' sw_mm_vth0 and the SG13G2 low-voltage MOS mismatch
# library's delvto_mm. A pair carries sqrt(2) of it.
MODEL_COEFFICIENTS_MV_UM = {
    ("sky130", "nmos"): 3.356,
    ("sky130", "pmos"): 5.856,
    ("sg13g2", "nmos"): 3.9,
    ("sg13g2", "pmos"): 2.2,
}


@pytest.mark.parametrize("kit, device", sorted(MODEL_COEFFICIENTS_MV_UM))
def test_c1_against_the_model_coefficient(kit, device):
    run = load_results("mismatch", kit).one(device=device, corner="tt")
    expected = MODEL_COEFFICIENTS_MV_UM[(kit, device)] * 2 ** 0.5
    assert abs(run.c1_v_um * 1e3 / expected - 1) <= 0.15
