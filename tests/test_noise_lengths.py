# ----------------------------------------------------------------------
# test_noise_lengths.py
# SKY130 noise over lengths: run list, figures and reproduction
# ----------------------------------------------------------------------

import functools
import math
import re
import sys
from pathlib import Path

import pytest

from nagphasecells.sizes import load_sizes
from nagphasecells.sizing import SizingError, design
from nagphasecells.sizing.results import RESULTS_FOLDER, load_results

from conftest import load_script

STUDIES = Path(__file__).resolve().parent.parent / "studies"
SCRIPT = STUDIES / "noise_lengths.py"
CASES = Path(__file__).parent / "cases" / "noise_lengths"
CHANNEL = "onoise.m.xdut.msky130_fd_pr__nfet_01v8.id"
LOG_NAMES = ["gate_v", "drain_current_a", "threshold_v", "saturation_v", "gm_s", CHANNEL,
             "onoise_spectrum", "frequency"]

# 8kT gm/3 for the logged gm of 63.1903 uS and channel noise of
# 1.485001 pA/rtHz, worked out with k = 1.380649e-23 J/K
HAND_RULES = [
    # temp_c  8kT gm/3 (A^2/Hz)     power ratio
    (27.0,    6.982979705e-25,      3.158004266),
    (125.0,   9.262946426e-25,      2.380698180),
]


def load_noise_lengths():
    return load_script(SCRIPT, "noise_lengths")


@pytest.fixture(scope="module")
def lengths():
    return load_noise_lengths()


@pytest.fixture
def unit_run(lengths, monkeypatch, tmp_path):
    monkeypatch.setattr(lengths, "BUILD_FOLDER", tmp_path)
    return lengths.length_runs()[0]


def write_log(run, changes=None):
    """The unit's ngspice log with lines replaced, or dropped where the value is None."""
    text = (CASES / "unit_ngspice.txt").read_text()
    for name, value in (changes or {}).items():
        pattern = rf"^{re.escape(name)}\s*=.*\n"
        assert len(re.findall(pattern, text, re.M)) == 1
        if value is None:
            line = ""
        elif isinstance(value, str):
            line = f"{name} = {value}\n"
        else:
            line = f"{name} = {value:.9e}\n"
        text = re.sub(pattern, lambda match: line, text, flags=re.M)
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "ngspice.log").write_text(text)


def committed_unit():
    return load_results("noise", "sky130").runs[0]


def committed_figures():
    committed = committed_unit()
    rule = 8 * 1.380649e-23 * (committed.temp_c + 273.15) * committed.gm_s / 3
    return {"gm_s": committed.gm_s, "channel": committed.channel_noise_a_per_rt_hz,
            "ratio": committed.channel_noise_a_per_rt_hz ** 2 / rule}


# ----------------------------------------------------------------------
# Import
# ----------------------------------------------------------------------
def test_script_imports_as_the_other_study_scripts(monkeypatch):
    monkeypatch.setattr(sys, "path", [entry for entry in sys.path if Path(entry or ".").resolve() != STUDIES])
    monkeypatch.delitem(sys.modules, "run", raising=False)
    assert load_noise_lengths().KIT == "sky130"


# ----------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------
@pytest.mark.parametrize("temp_c, rule_a2_per_hz, ratio", HAND_RULES)
def test_clean_log_gives_the_ratio_of_channel_to_rule(lengths, unit_run, temp_c, rule_a2_per_hz, ratio):
    unit_run.temp_c = temp_c
    write_log(unit_run)
    values = lengths.figures(unit_run)
    assert values["channel"] == 1.485001e-12
    assert values["rule"] == pytest.approx(math.sqrt(rule_a2_per_hz), rel=1e-6)
    assert values["ratio"] == pytest.approx(ratio, rel=1e-6)
    assert values["overdrive_v"] == pytest.approx(0.8437436 - 0.53772, abs=1e-12)


@pytest.mark.parametrize("frequency", ["1.000000e+06", "1.000000e+08"])
def test_noise_summary_at_another_frequency_fails(lengths, unit_run, frequency):
    write_log(unit_run, {"frequency": frequency})
    with pytest.raises(SizingError, match="noise summary at"):
        lengths.figures(unit_run)


@pytest.mark.parametrize("factor", [1 + 1.01e-3, 1 - 1.01e-3])
def test_bias_current_just_past_the_tolerance_fails(lengths, unit_run, factor):
    write_log(unit_run, {"drain_current_a": unit_run.current_a * factor})
    with pytest.raises(SizingError, match="biased at"):
        lengths.figures(unit_run)


@pytest.mark.parametrize("factor", [1 + 0.99e-3, 1 - 0.99e-3])
def test_bias_current_just_inside_the_tolerance_passes(lengths, unit_run, factor):
    write_log(unit_run, {"drain_current_a": unit_run.current_a * factor})
    assert lengths.figures(unit_run)["drain_current_a"] == pytest.approx(unit_run.current_a * factor)


@pytest.mark.parametrize("saturation_v", ["0.600", "0.610"])
def test_vdsat_reaching_vds_fails(lengths, unit_run, saturation_v):
    write_log(unit_run, {"saturation_v": saturation_v})
    with pytest.raises(SizingError, match="VDSAT"):
        lengths.figures(unit_run)


def test_vdsat_just_under_vds_passes(lengths, unit_run):
    write_log(unit_run, {"saturation_v": "0.5999"})
    assert lengths.figures(unit_run)["saturation_v"] == 0.5999


@pytest.mark.parametrize("name", LOG_NAMES)
def test_missing_line_fails(lengths, unit_run, name):
    write_log(unit_run, {name: None})
    with pytest.raises(SizingError, match="0 times"):
        lengths.figures(unit_run)


def test_line_printed_twice_fails(lengths, unit_run):
    write_log(unit_run)
    log = unit_run.folder / "ngspice.log"
    log.write_text(log.read_text() + "gm_s = 6.31903E-05\n")
    with pytest.raises(SizingError, match="2 times"):
        lengths.figures(unit_run)


@pytest.mark.parametrize("value", [
    "6.31903E-05 S",
    "nan",
    "",
    "-6.31903E-05",
    "6.319.03E-05",
])
def test_garbled_value_fails(lengths, unit_run, value):
    write_log(unit_run, {"gm_s": value})
    with pytest.raises(SizingError):
        lengths.figures(unit_run)


def test_empty_log_fails(lengths, unit_run):
    unit_run.folder.mkdir(parents=True)
    (unit_run.folder / "ngspice.log").write_text("")
    with pytest.raises(SizingError):
        lengths.figures(unit_run)


def test_missing_log_fails(lengths, unit_run):
    with pytest.raises(OSError):
        lengths.figures(unit_run)


# ----------------------------------------------------------------------
# Reproduction of the committed unit
# ----------------------------------------------------------------------
@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_unit_just_inside_one_percent_gives_no_miss(lengths, unit_run, factor):
    unit = {name: value * factor for name, value in committed_figures().items()}
    misses, lines = lengths.reproduction(unit_run, unit)
    assert misses == []
    assert len(lines) == 3


@pytest.mark.parametrize("factor", [1.0101, 0.9899])
@pytest.mark.parametrize("key, figure", [("gm_s", "gm"), ("channel", "channel noise"), ("ratio", "power ratio")])
def test_unit_just_past_one_percent_gives_a_miss(lengths, unit_run, key, figure, factor):
    unit = committed_figures()
    unit[key] *= factor
    misses, _ = lengths.reproduction(unit_run, unit)
    assert len(misses) == 1
    assert misses[0].startswith(f"{figure} differs by {(factor - 1) * 100:+.3f} %")


@pytest.mark.parametrize("field, value", [("width_um", "4.0"), ("length_um", "4.0")])
def test_committed_unit_of_another_size_gives_a_miss(lengths, unit_run, monkeypatch, tmp_path, field, value):
    text = (RESULTS_FOLDER / "noise_sky130.toml").read_text()
    text, count = re.subn(rf"^{field}(\s*)= .*$", rf"{field}\g<1>= {value}", text, flags=re.M)
    assert count == 1
    (tmp_path / "noise_sky130.toml").write_text(text)
    monkeypatch.setattr(lengths, "load_results", functools.partial(load_results, folder=tmp_path))

    misses, lines = lengths.reproduction(unit_run, committed_figures())
    assert len(misses) == 1
    assert misses[0].startswith("committed unit is")
    assert lines == []


# ----------------------------------------------------------------------
# Run list
# ----------------------------------------------------------------------
def params_of(run):
    words = run.params.split()
    assert words[0] == ".param"
    return dict(word.split("=") for word in words[1:])


def test_run_list_holds_the_unit_the_lengths_and_the_pair_currents(lengths):
    runs = lengths.length_runs()
    committed = committed_unit()
    core = load_sizes("sky130")["core"]
    tt = next(corner for corner in lengths.study.locked_corners("sky130") if corner["name"] == "tt")
    unit_current = design.unit_current_a("sky130")
    pair = (float(core["pair_width_um"]), float(core["pair_length_um"]), int(core["pair_fingers"]))
    peak = core["peak_current_ua"] * 1e-6
    expected = [
        # name             size (W, L, fingers)                              current
        ("unit",           (committed.width_um, committed.length_um, 1),    unit_current),
        ("length_1um",     (1.0, 1.0, 1),                                   unit_current),
        ("length_2um",     (2.0, 2.0, 1),                                   unit_current),
        ("length_4um",     (4.0, 4.0, 1),                                   unit_current),
        ("length_8um",     (8.0, 8.0, 1),                                   unit_current),
        ("pair",           pair,                                            unit_current),
        ("pair_crossing",  pair,                                            peak / 2),
        ("pair_peak",      pair,                                            peak),
    ]
    assert [run.name for run in runs] == [name for name, _, _ in expected]

    for run, (name, size, current) in zip(runs, expected):
        assert (run.kit, run.study, run.deck) == ("sky130", "noise", "sky130_lengths.sp")
        assert (run.section, run.temp_c) == (committed.section, committed.temp_c)
        assert run.folder == lengths.BUILD_FOLDER / name
        assert run.size_um == size
        assert run.current_a == pytest.approx(current, rel=1e-12)
        params = params_of(run)
        assert params == {"device_w": f"{size[0]:g}", "device_l": f"{size[1]:g}", "device_nf": str(size[2]),
                          "drain_v": f"{tt['vdd'] / 3:.3f}", "device_current": params["device_current"]}
        assert float(params["device_current"]) == pytest.approx(current, rel=1e-5)
        assert params["drain_v"] == params_of(lengths.study.noise_runs("sky130")[0])["drain_v"]


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def refuse_ngspice(*arguments):
    raise AssertionError("ngspice was started")


def fake_simulator(lengths, monkeypatch, tmp_path, changes_of):
    monkeypatch.setattr(lengths, "BUILD_FOLDER", tmp_path / "build")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(lengths.study, "simulator_version", lambda: "ngspice-45")

    def simulate(run):
        write_log(run, {"drain_current_a": run.current_a, **changes_of(run)})
        return run

    monkeypatch.setattr(lengths.study, "simulate", simulate)


def test_main_without_pdk_root_fails(lengths, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(lengths, "BUILD_FOLDER", tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(lengths.study, "simulate", refuse_ngspice)
    monkeypatch.setattr(lengths.study, "simulator_version", refuse_ngspice)
    assert lengths.main(["-j", "2"]) == 1
    assert "noise lengths: PDK_ROOT is not set" in capsys.readouterr().err


def test_main_with_a_failed_run_fails(lengths, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(lengths, "BUILD_FOLDER", tmp_path / "build")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(lengths.study, "simulator_version", refuse_ngspice)

    def simulate(run):
        raise SizingError(f"ngspice failed in {run.folder} (exit 1)")

    monkeypatch.setattr(lengths.study, "simulate", simulate)
    assert lengths.main(["-j", "2"]) == 1
    assert "noise lengths: ngspice failed in" in capsys.readouterr().err
    assert (tmp_path / "build" / "unit" / "setup.inc").is_file()


def test_main_with_clean_logs_passes(lengths, monkeypatch, tmp_path, capsys):
    fake_simulator(lengths, monkeypatch, tmp_path, lambda run: {})
    assert lengths.main(["-j", "2"]) == 0
    output = capsys.readouterr().out
    for run in lengths.length_runs():
        assert re.search(rf"^\s*{run.name} ", output, re.M)
    assert "differs" not in output


def test_main_with_a_unit_miss_fails(lengths, monkeypatch, tmp_path, capsys):
    fake_simulator(lengths, monkeypatch, tmp_path,
                   lambda run: {"gm_s": 6.31903e-05 * 1.02} if run.name == "unit" else {})
    assert lengths.main(["-j", "2"]) == 1
    assert "gm differs by +2.000 %" in capsys.readouterr().out


def test_main_with_a_run_out_of_saturation_fails(lengths, monkeypatch, tmp_path, capsys):
    fake_simulator(lengths, monkeypatch, tmp_path,
                   lambda run: {"saturation_v": "0.600"} if run.name == "pair_peak" else {})
    assert lengths.main(["-j", "2"]) == 1
    assert "noise lengths: pair_peak: VDSAT" in capsys.readouterr().err


# ----------------------------------------------------------------------
# One real run
# ----------------------------------------------------------------------
def test_unit_run_reproduces_the_committed_study(lengths, unit_run):
    lengths.simulate(unit_run)
    values = lengths.figures(unit_run)
    misses, lines = lengths.reproduction(unit_run, values)
    assert misses == []
    assert len(lines) == 3
