# ----------------------------------------------------------------------
# test_spice_raw.py
# Binary raw reader: vectors, cut and garbled files
# ----------------------------------------------------------------------

import numpy as np
import pytest

from nagphasecells.sizing import SizingError
from nagphasecells.sizing.spice_raw import read_raw


def write_raw(path, names, table, flags="real", points=None, cut=0):
    header = ["Title: test", "Date: none", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_vectors_come_back_by_name(tmp_path):
    table = [[0.0, 1e-9], [0.5, 2e-6], [1.0, 4e-5]]
    vectors = read_raw(write_raw(tmp_path / "a.raw", ["v(v-sweep)", "i(vsense)"], table))
    assert vectors["v(v-sweep)"].tolist() == [0.0, 0.5, 1.0]
    assert vectors["i(vsense)"].tolist() == [1e-9, 2e-6, 4e-5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        read_raw(tmp_path / "none.raw")


def test_cut_file_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["x", "y"], [[0.0, 1.0], [1.0, 2.0]], cut=8)
    with pytest.raises(SizingError, match="cut short"):
        read_raw(path)


def test_ascii_or_garbled_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: test\nNo. Variables: 2\nValues:\n0 0.0 1.0\n")
    with pytest.raises(SizingError, match="not an ngspice binary raw file"):
        read_raw(path)


def test_variable_count_that_disagrees_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["x", "y"], [[0.0, 1.0]])
    path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(SizingError, match="lists 2 variables"):
        read_raw(path)


def test_complex_plot_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["x", "y"], [[0.0, 1.0]], flags="complex")
    with pytest.raises(SizingError, match="complex"):
        read_raw(path)


def test_value_that_is_not_finite_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["x", "y"], [[0.0, float("nan")]])
    with pytest.raises(SizingError, match="not finite"):
        read_raw(path)
