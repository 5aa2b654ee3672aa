# Tests of the shared wrdata reader

import math

import numpy as np
import pytest

import waveforms


class Refused(RuntimeError):
    pass


def sine_table(path, named=True):
    """A 150 MHz sine over two periods, written as wrdata writes it."""
    t = np.linspace(0.0, 2 / 150e6, 201)
    v = 0.6 + 0.5 * np.sin(2 * math.pi * 150e6 * t)
    header = " time v(vtune)" if named else ""
    np.savetxt(path, np.column_stack([t, v]), header=header, comments="")
    return t, v


def test_named_table_reads_back_a_known_sine(tmp_path):
    t, v = sine_table(tmp_path / "sine.txt")
    table = waveforms.read_table(tmp_path / "sine.txt", Refused)
    assert list(table) == ["time", "v(vtune)"]
    np.testing.assert_array_equal(table["time"], t)
    np.testing.assert_array_equal(table["v(vtune)"], v)
    assert table["v(vtune)"].max() == pytest.approx(1.1, abs=1e-12)


def test_names_come_back_in_lower_case(tmp_path):
    path = tmp_path / "upper.txt"
    path.write_text("Time V(X1.Ct)\n\n0 1\n1e-9 2\n")
    assert waveforms.read_table(path)["v(x1.ct)"] == pytest.approx([1, 2])


def test_unnamed_rows(tmp_path):
    t, v = sine_table(tmp_path / "plain.txt", named=False)
    names, data = waveforms.read_rows(tmp_path / "plain.txt", Refused, named=False)
    assert names is None
    assert data.shape == (201, 2)
    np.testing.assert_array_equal(data[:, 0], t)
    np.testing.assert_array_equal(data[:, 1], v)


def test_missing_file_raises_the_chosen_type(tmp_path):
    with pytest.raises(Refused):
        waveforms.read_table(tmp_path / "absent.txt", Refused)
    with pytest.raises(FileNotFoundError):
        waveforms.read_table(tmp_path / "absent.txt", Refused, missing=FileNotFoundError)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "v(a) time\n0 1\n1e-9 2\n",
    "time v(a)\n0 1\n1e-9\n",
    "time v(a)\n0 1\n1e-9 x\n",
    "time v(a)\n0 1\n1e-9 \xff\n",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1e-9 nan\n",
    "time v(a)\n0 1\n1e-9 inf\n",
    "time v(a)\n1e-9 1\n0 2\n",
])
def test_bad_named_table_raises(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text, encoding="latin-1")
    with pytest.raises(Refused):
        waveforms.read_table(path, Refused)


@pytest.mark.parametrize("text", ["time out\n0 1\n1e-9 2\n", "0 1\n1e-9 2 3\n", "0 1\n", "0 1\n1e-9 -inf\n"])
def test_bad_unnamed_rows_raise(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(Refused):
        waveforms.read_rows(path, Refused, named=False)
