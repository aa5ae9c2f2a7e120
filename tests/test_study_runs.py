# ----------------------------------------------------------------------
# test_study_runs.py
# Study runs repeat exactly with their seed
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from nagphasecells.sizing.spice_raw import read_raw

from conftest import load_script

RUNNER = Path(__file__).resolve().parent.parent / "studies" / "run.py"


@pytest.fixture(scope="module")
def runner():
    return load_script(RUNNER, "study_runner")


def smallest_pmos_run(runner, seed):
    run = next(run for run in runner.mismatch_runs("sg13g2")
               if run.device == "pmos" and run.temp_c == 27 and run.size_um[:2] == (1.0, 1.0))
    run.seed = seed
    return run


def simulate_in(runner, monkeypatch, folder, seed):
    monkeypatch.setattr(runner, "BUILD_FOLDER", folder)
    run = smallest_pmos_run(runner, seed)
    assert runner.prepare(run)
    runner.simulate(run)
    vectors = read_raw(run.folder / "mismatch.raw")
    return np.array([vectors[name] for name in sorted(vectors) if "vsense" in name])


def test_same_seed_draws_the_same_pairs_and_another_does_not(runner, monkeypatch, tmp_path):
    first = simulate_in(runner, monkeypatch, tmp_path / "first", 4242)
    again = simulate_in(runner, monkeypatch, tmp_path / "again", 4242)
    other = simulate_in(runner, monkeypatch, tmp_path / "other", 4243)
    assert first.shape == (600, first.shape[1])
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_finished_run_with_the_same_inputs_is_kept(runner, monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "BUILD_FOLDER", tmp_path)
    run = smallest_pmos_run(runner, 4242)
    assert runner.prepare(run)
    (run.folder / "finished").write_text("")
    assert not runner.prepare(run)
    run.temp_c = 28
    assert runner.prepare(run)
