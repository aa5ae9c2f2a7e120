# ----------------------------------------------------------------------
# test_core_study.py
# Core study tables from run folders
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from studies.core import collect   # noqa: E402

HEADROOM_LOG = """unit_b0_v           =  4.9e-01 at=  4.9e-08
unit_b1_v           =  4.8e-01 at=  4.9e-08
unit_b2_v           =  4.7e-01 at=  4.9e-08
unit_b3_v           =  4.6e-01 at=  4.9e-08
unit_fix_v          =  4.5e-01 at=  4.9e-08
tail_i_v            =  5.0e-01 at=  4.9e-08
tail_q_v            =  1.2e+00 at=  4.9e-08
gate_edge           =  9.5e-11 targ=  5.0e-08 trig=  5.0e-08
"""


def post_log(inl, dnl):
    lines = [f"inl_lsb = {value}" for value in inl] + [f"dnl_lsb = {value}" for value in dnl]
    lines += [f"core_inl_lsb = {value}" for value in inl] + [f"core_dnl_lsb = {value}" for value in dnl]
    return "\n".join(lines + ["delay_ps = 1185.2", "# corner tt: worst INL at code 8 (+0.3 LSB)"]) + "\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# ----------------------------------------------------------------------
# Sweep tables
# ----------------------------------------------------------------------
def test_sweep_row_gives_each_range_and_the_drive_runs(tmp_path):
    inl = [0.0] * 15 + [0.3]
    dnl = [-0.1] + [0.05] * 15
    write(tmp_path / "base" / "tt" / "spec" / "sweep" / "tt" / "post.log", post_log(inl, dnl))
    write(tmp_path / "base" / "tt_drive200" / "spec" / "sweep" / "tt_drive_edge_200p" / "post.log",
          post_log(dnl[::-1], inl[::-1]))
    lines = collect.sweep_table(tmp_path)
    assert lines[2] == "| base | tt | +0.000 to +0.300 | -0.100 to +0.050 | +0.000 to +0.300 | -0.100 to +0.050 | 1185.2 |"
    assert lines[3].startswith("| base | tt, 200 ps drive edges | -0.100 to +0.050 | +0.000 to +0.300 |")
    assert len(lines) == 4


@pytest.mark.parametrize("count", [15, 17])
def test_sweep_log_with_a_code_too_few_or_too_many_fails(tmp_path, count):
    path = tmp_path / "post.log"
    path.write_text(post_log([0.1] * count, [0.0] * 16))
    with pytest.raises(collect.CollectError, match=f"{count} values of inl_lsb"):
        collect.sweep_figures(path)


def test_empty_sweep_log_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("")
    with pytest.raises(collect.CollectError, match="0 values"):
        collect.sweep_figures(path)


# ----------------------------------------------------------------------
# Headroom tables
# ----------------------------------------------------------------------
@pytest.mark.parametrize("log", [HEADROOM_LOG, HEADROOM_LOG.replace("4.9e-01", "4.4e-01")],
                         ids=["lowest last", "lowest first"])
def test_headroom_row_takes_the_lowest_unit_drain(tmp_path, log):
    write(tmp_path / "base" / "headroom_ss_hot" / "spec" / "headroom" / "ss_hot_code_0.0" / "run.log", log)
    lines = collect.headroom_table(tmp_path)
    lowest = "0.440" if "4.4e-01" in log else "0.450"
    assert lines[2] == f"| base | ss_hot | 0 | {lowest} | 0.500, 1.200 | 95.0 |"


def test_headroom_log_without_a_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(HEADROOM_LOG.replace("gate_edge", "gate_edgy"))
    with pytest.raises(collect.CollectError, match="no gate_edge"):
        collect.headroom_figures(path)


# ----------------------------------------------------------------------
# Step tables
# ----------------------------------------------------------------------
def step_log(folder, variant, corner, inl, dnl):
    write(folder / variant / corner / "spec" / "sweep" / corner / "post.log", post_log(inl, dnl))


@pytest.mark.parametrize("worst_code", [0, 15], ids=["worst first", "worst last"])
def test_step_row_takes_the_largest_change_either_sign(tmp_path, worst_code):
    base = [0.1] * 16
    moved = [0.1] * 16
    moved[worst_code] = 0.1 - 0.04
    moved[7] = 0.1 + 0.01
    step_log(tmp_path, "step_5p", "tt", base, base)
    step_log(tmp_path, "step_20p", "tt", moved, base)
    lines = collect.step_table(tmp_path)
    assert lines[2:] == ["| step_20p | tt | 0.040 | 0.000 | 0.040 | 0.000 | +0.00 |"]


def test_step_row_without_its_reference_run_fails(tmp_path):
    step_log(tmp_path, "step_20p", "ss_cold", [0.1] * 16, [0.0] * 16)
    with pytest.raises(collect.CollectError, match="no run of step_5p to compare step_20p at ss_cold"):
        collect.step_table(tmp_path)


def test_step_row_with_a_garbled_log_fails(tmp_path):
    step_log(tmp_path, "step_5p", "tt", [0.1] * 16, [0.0] * 16)
    step_log(tmp_path, "step_15p", "tt", [0.1] * 15, [0.0] * 16)
    with pytest.raises(collect.CollectError, match="15 values of inl_lsb"):
        collect.step_table(tmp_path)


@pytest.mark.parametrize("steps", [[], ["--steps"]], ids=["study", "steps"])
def test_missing_runs_folder_fails(tmp_path, capsys, steps):
    assert collect.main([str(tmp_path / "nosuch"), *steps]) == 1
    assert "no such folder of runs" in capsys.readouterr().err
