"""Wave file and crossing tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from regfile.waves import (MeasureError, crossings, edge_near, read_table, read_wave, value_at, window_mean)

ROOT = Path(__file__).resolve().parents[1]

NGSPICE_TEXT = """\
 time            v(a)            v(x1.qb)        i(V1)          
 0.00000000e+00  0.00000000e+00  1.80000000e+00  0.00000000e+00 
 1.00000000e-09  9.00000000e-01  9.00000000e-01 -1.00000000e-04 
 2.00000000e-09  1.80000000e+00  0.00000000e+00 -2.00000000e-04 
"""


def write(path, text):
    path.write_text(text)
    return path


# read wave files

def test_reads_columns_by_name(tmp_path):
    wave = read_wave(write(tmp_path / "wave.txt", NGSPICE_TEXT))
    assert wave.names == ["time", "v(a)", "v(x1.qb)", "i(v1)"]
    assert wave.time[-1] == pytest.approx(2e-9)
    assert wave["V(X1.QB)"][1] == pytest.approx(0.9)
    assert wave["i(v1)"][2] == pytest.approx(-2e-4)


def test_missing_column_fails(tmp_path):
    wave = read_wave(write(tmp_path / "wave.txt", NGSPICE_TEXT))
    with pytest.raises(MeasureError, match="no column v\\(b\\)"):
        wave["v(b)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wave(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (NGSPICE_TEXT.splitlines()[0] + "\n", "fewer than two rows"),
    ("\n".join(NGSPICE_TEXT.splitlines()[1:]) + "\n", "not a header"),
    (NGSPICE_TEXT.replace("9.00000000e-01  9.00000000e-01", "9.00000000e-01"), "line 3 has 3 fields, header has 4"),
    (NGSPICE_TEXT.replace("-1.00000000e-04", "-1.0000x000e-04"), "not a number"),
    (NGSPICE_TEXT.replace("-1.00000000e-04", "nan"), "not finite"),
    (NGSPICE_TEXT.replace(" 2.00000000e-09", " 0.50000000e-09"), "backwards"),
    (NGSPICE_TEXT.replace("v(a)", "v(x1.qb)", 1), "repeats"),
])
def test_garbled_file_fails(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        read_wave(write(tmp_path / "wave.txt", text))


# find crossings and samples

def test_crossings_interpolate_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.4, 1.0, 0.2, 0.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([1 + 0.1 / 0.6])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([2 + 0.5 / 0.8])
    assert crossings(time, value, 0.5) == pytest.approx([1 + 0.1 / 0.6, 2 + 0.5 / 0.8])
    assert len(crossings(time, value, 1.5)) == 0


def test_value_at_interpolates_inside_data_only():
    time = np.array([0.0, 1e-9, 3e-9])
    value = np.array([0.0, 1.0, 0.0])
    assert value_at(time, value, 2e-9) == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="outside the data"):
        value_at(time, value, 3.5e-9)


def test_window_mean_weights_by_time():
    # dense samples where the value is zero must not pull the mean down
    time = np.array([0.0, 0.5, 1.0, 1.5, 2.0, 10.0])
    value = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 8.0])
    assert window_mean(time, value, 0.0, 10.0) == pytest.approx(3.2)
    assert window_mean(time, value, 6.0, 10.0) == pytest.approx(6.0)
    with pytest.raises(MeasureError, match="outside the data"):
        window_mean(time, value, 5.0, 11.0)


def test_edge_near_picks_nearest_and_next():
    edges = np.array([5e-9, 15e-9, 25e-9])
    assert edge_near(edges, 14e-9) == pytest.approx((15e-9, 25e-9))
    assert edge_near(edges, 26e-9) == pytest.approx((25e-9, 35e-9))
    with pytest.raises(MeasureError, match="within 2 ns"):
        edge_near(edges, 10e-9)
    with pytest.raises(MeasureError, match="no rising crossing"):
        edge_near(np.array([]), 10e-9)


# read case tables

def test_table_reads_rows_and_rejects_bad_ones(tmp_path):
    rows = read_table(write(tmp_path / "cases.csv", "edge_ns,port\n5,A\n\n15,B\n"), ["edge_ns", "port"])
    assert [(row["edge_ns"], row["port"], row["line"]) for row in rows] == [("5", "A", 2), ("15", "B", 4)]
    with pytest.raises(MeasureError, match="lacks column bit"):
        read_table(tmp_path / "cases.csv", ["edge_ns", "bit"])
    with pytest.raises(MeasureError, match="line 2 has 3 fields"):
        read_table(write(tmp_path / "bad.csv", "edge_ns,port\n5,A,1\n"), ["edge_ns"])
    with pytest.raises(MeasureError, match="no rows"):
        read_table(write(tmp_path / "head.csv", "edge_ns,port\n"), ["edge_ns"])
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.csv", ["edge_ns"])


# run the command

def test_failure_is_one_line_and_exit_one(tmp_path):
    script = ("from regfile.waves import MeasureError, main\n"
              "def measure():\n    raise MeasureError('bad input')\n"
              "main('probe', measure)\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr == "probe: bad input\n"
    assert result.stdout == ""


def test_figure_not_finite_fails():
    script = ("from regfile.waves import main\n"
              "main('probe', lambda: [('good', 1.0), ('bad', float('nan'))])\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "bad is not finite" in result.stderr
    assert result.stdout == ""
