"""Whole macro measurement tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from regfile.waves import read_wave

from posts import fails, figures, run_module, write_rows, write_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "macro"
VDD = 1.8


def run_post(folder=CASES, expect=CASES / "macro_expect.csv", windows=CASES / "macro_windows.csv"):
    return run_module("macro_post", folder, VDD, MACRO_EXPECT=expect, MACRO_WINDOWS=windows)


# check known answers

def test_known_figures():
    result = run_post()
    assert figures(result) == {"errors": 3, "power_mw": pytest.approx(1.8, abs=1e-6)}
    assert "wrong function read: port B word 3 at the 45 ns edge, bits 0\n" in result.stdout
    assert "wrong function read: port A word 4 at the 55 ns edge, bits 3\n" in result.stdout
    assert "wrong function read: port B word 5 at the 65 ns edge, bits 7\n" in result.stdout


def test_power_over_half_the_window(tmp_path):
    # 0.5 mA from 40 to 60 ns and 1.5 mA from 60 to 80 ns
    low = write_rows(tmp_path / "low.csv", "name,start_ns,end_ns", ["power,40,59"])
    high = write_rows(tmp_path / "high.csv", "name,start_ns,end_ns", ["power,61,80"])
    assert figures(run_post(windows=low))["power_mw"] == pytest.approx(0.9, abs=1e-6)
    assert figures(run_post(windows=high))["power_mw"] == pytest.approx(2.7, abs=1e-6)


def test_stored_wave_uses_ngspice_sign():
    # tests/cases/make_cases.py writes the supply current as ngspice does
    wave = read_wave(CASES / "macro_wave.txt")
    assert wave.time[-1] == pytest.approx(1512e-9)
    assert np.all(wave["i(vmacro)"] <= 0)


# reject bad inputs

@pytest.mark.parametrize("rows, reason", [
    ([], "no rows"),
    (["power,40,80", "power,40,60"], "2 power windows"),
    (["power,80,40"], "ends before it starts"),
    (["sleep,200,1400"], "window 'sleep'"),
    (["power,40,1600"], "outside the data"),
])
def test_bad_windows_fail(tmp_path, rows, reason):
    fails(run_post(windows=write_rows(tmp_path / "windows.csv", "name,start_ns,end_ns", rows)), reason)


@pytest.mark.parametrize("add, reason", [
    ("wake,35,A,1,43690", "kind 'wake'"),
    ("function,35,A,1,65536", "value '65536'"),
    ("function,40,A,1,43690", "within 2 ns of 40 ns"),
])
def test_bad_expectations_fail(tmp_path, add, reason):
    lines = (CASES / "macro_expect.csv").read_text().splitlines()
    path = write_rows(tmp_path / "expect.csv", lines[0], lines[1:] + [add])
    fails(run_post(expect=path), reason)


def test_no_function_read_fails(tmp_path):
    path = write_rows(tmp_path / "expect.csv", "kind,edge_ns,port,word,value", [])
    fails(run_post(expect=path), "no rows")


def test_missing_files_fail(tmp_path):
    fails(run_post(folder=tmp_path), "macro_wave.txt: cannot read")
    fails(run_post(expect=tmp_path / "absent.csv"), "absent.csv: cannot read")
    fails(run_post(windows=tmp_path / "absent.csv"), "absent.csv: cannot read")


def test_missing_column_fails(tmp_path):
    wave = read_wave(CASES / "macro_wave.txt")
    wave.names[wave.names.index("i(vmacro)")] = "i(vother)"
    write_wave(tmp_path / "macro_wave.txt", wave)
    fails(run_post(folder=tmp_path), "no column i\\(vmacro\\)")


def test_garbled_wave_fails(tmp_path):
    shutil.copy(CASES / "macro_wave.txt", tmp_path / "macro_wave.txt")
    with open(tmp_path / "macro_wave.txt", "a") as stream:
        stream.write(" 1.6e-06 garbled\n")
    fails(run_post(folder=tmp_path), "has 2 fields")
