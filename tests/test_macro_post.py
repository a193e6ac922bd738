"""Whole macro measurement tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from regfile.macro_post import sleep_current, wake_time
from regfile.waves import read_wave

from posts import fails, figures, run_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "macro"
VDD = 1.8
KNOWN = {
    "errors": 3,
    "wake_errors": 0,
    "retention_errors": 1,
    "power_mw": 1.8,
    "sleep_ua": 5.0,
    "ready_ns": 17.0,
    "inrush_ma": 8.0,
}


def run_post(folder=CASES, expect=CASES / "macro_expect.csv", windows=CASES / "macro_windows.csv"):
    return run_module("macro_post", folder, VDD, MACRO_EXPECT=expect, MACRO_WINDOWS=windows)



def write_windows(path, rows):
    path.write_text("name,start_ns,end_ns\n" + "".join(row + "\n" for row in rows))
    return path


def write_wave(path, wave):
    with open(path, "w") as stream:
        stream.write(" " + " ".join(wave.names) + "\n")
        for row in wave.data:
            stream.write(" " + " ".join(f"{value: .9e}" for value in row) + "\n")


# check known answers

def test_known_figures():
    result = run_post()
    assert figures(result) == {name: pytest.approx(value, abs=1e-6) for name, value in KNOWN.items()}
    assert "wrong function read: port B word 3 at the 45 ns edge, bits 0\n" in result.stdout
    assert "wrong function read: port A word 4 at the 55 ns edge, bits 3\n" in result.stdout
    assert "wrong function read: port B word 5 at the 65 ns edge, bits 7\n" in result.stdout
    assert "wrong retention read: port B word 0 at the 1465 ns edge, bits 15\n" in result.stdout


def test_worst_wake_in_both_orders(tmp_path):
    rows = (CASES / "macro_windows.csv").read_text().splitlines()[1:]
    result = figures(run_post(windows=write_windows(tmp_path / "windows.csv", rows[::-1])))
    assert result["ready_ns"] == pytest.approx(17.0, abs=1e-6)
    assert result["inrush_ma"] == pytest.approx(8.0, abs=1e-6)


def test_each_wake():
    wave = read_wave(CASES / "macro_wave.txt")
    times = [wake_time(wave.time, wave["v(sleep)"], wave["v(ready)"], start, end, VDD)
             for start, end in ((0, 40e-9), (1440e-9, 1480e-9))]
    assert [time * 1e9 for time in times] == pytest.approx([13.0, 17.0], abs=1e-6)


def test_sleep_current_sign_and_scale():
    # the wave holds the source's branch current, negative while it delivers
    wave = read_wave(CASES / "macro_wave.txt")
    current = sleep_current(wave.time, -wave["i(vmacro)"], wave["v(vddp)"], 200e-9, 1400e-9)
    assert current == pytest.approx(5.0e-6, rel=1e-6)


def test_one_wake_window_only(tmp_path):
    rows = ["power,40,80", "sleep,200,1400", "wake,0,40"]
    result = figures(run_post(windows=write_windows(tmp_path / "windows.csv", rows)))
    assert result["ready_ns"] == pytest.approx(13.0, abs=1e-6)
    assert result["inrush_ma"] == pytest.approx(8.0, abs=1e-6)


# check sleep settling

def test_vddp_still_moving_fails(tmp_path):
    # VDDP falls from 0.41 to 0.30 V over the last 1 us of this window
    rows = ["power,40,80", "sleep,200,1250", "wake,0,40", "wake,1440,1480"]
    fails(run_post(windows=write_windows(tmp_path / "windows.csv", rows)), "not settled: VDDP moved 10[0-9].[0-9]+ mV")


def test_current_still_moving_fails(tmp_path):
    # 10% more current from 600 to 950 ns, with VDDP unchanged
    wave = read_wave(CASES / "macro_wave.txt")
    column = wave.names.index("i(vmacro)")
    late = (wave.time >= 600e-9) & (wave.time <= 950e-9)
    wave.data[late, column] *= 1.1
    write_wave(tmp_path / "macro_wave.txt", wave)
    fails(run_post(folder=tmp_path), "VDDP moved 2.00 mV .* current changed 1[01].[0-9]+%")


def test_short_sleep_window_fails(tmp_path):
    rows = ["power,40,80", "sleep,500,1400", "wake,0,40"]
    fails(run_post(windows=write_windows(tmp_path / "windows.csv", rows)), "shorter than 1000 ns")


# reject bad inputs

@pytest.mark.parametrize("rows, reason", [
    (["sleep,200,1400", "wake,0,40"], "0 power windows"),
    (["power,40,80", "power,40,60", "sleep,200,1400", "wake,0,40"], "2 power windows"),
    (["power,40,80", "sleep,200,1400"], "no wake window"),
    (["power,40,80", "sleep,200,1400", "wake,40,0"], "ends before it starts"),
    (["power,40,80", "sleep,200,1400", "wake,30,40"], "v\\(sleep\\) does not fall"),
    (["power,40,80", "sleep,200,1400", "wake,0,20"], "v\\(ready\\) does not rise"),
    (["power,40,80", "sleep,200,1400", "nap,0,40"], "window 'nap'"),
    (["power,40,80", "sleep,200,1600", "wake,0,40"], "outside the data"),
])
def test_bad_windows_fail(tmp_path, rows, reason):
    fails(run_post(windows=write_windows(tmp_path / "windows.csv", rows)), reason)


@pytest.mark.parametrize("drop, add, reason", [
    ("retention", None, "no row of kind retention"),
    ("wake", None, "no row of kind wake"),
    (None, "refresh,35,A,1,43690", "kind 'refresh'"),
    (None, "function,35,A,1,65536", "value '65536'"),
    (None, "function,40,A,1,43690", "within 2 ns of 40 ns"),
])
def test_bad_expectations_fail(tmp_path, drop, add, reason):
    lines = (CASES / "macro_expect.csv").read_text().splitlines()
    lines = [line for line in lines if not drop or not line.startswith(drop)]
    if add:
        lines.append(add)
    path = tmp_path / "expect.csv"
    path.write_text("\n".join(lines) + "\n")
    fails(run_post(expect=path), reason)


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


def test_stored_wave_uses_ngspice_sign():
    # tests/cases/make_cases.py writes the supply current as ngspice does
    wave = read_wave(CASES / "macro_wave.txt")
    assert wave.time[-1] == pytest.approx(1512e-9)
    assert np.all(wave["i(vmacro)"] <= 0)


def test_nanoamp_sleep_current_with_small_absolute_change_is_settled(tmp_path):
    # scale the whole current to nanoamps, then move the last 350 ns by 10% (a few nA)
    wave = read_wave(CASES / "macro_wave.txt")
    column = wave.names.index("i(vmacro)")
    wave.data[:, column] *= 1e-3
    late = (wave.time >= 600e-9) & (wave.time <= 950e-9)
    wave.data[late, column] *= 1.1
    write_wave(tmp_path / "macro_wave.txt", wave)
    result = figures(run_post(folder=tmp_path))
    print(result)
    assert result["sleep_ua"] < 0.1
