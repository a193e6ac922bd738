"""Whole macro measurement tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from regfile.macro_post import guaranteed_lead, sleep_lead
from regfile.waves import MeasureError, read_wave

from posts import fails, figures, run_module, write_rows, write_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "macro"
VDD = 1.8


def run_post(folder=CASES, expect=CASES / "macro_expect.csv", windows=CASES / "macro_windows.csv"):
    return run_module("macro_post", folder, VDD, MACRO_EXPECT=expect, MACRO_WINDOWS=windows)


# check known answers

def test_known_figures():
    result = run_post()
    # SLEEP falls 0.8 ns and 0.85 ns before the 15 ns and 1455 ns edges
    assert figures(result) == {"errors": 3, "power_mw": pytest.approx(1.8, abs=1e-6),
                               "sleep_lead_ns": pytest.approx(0.85, abs=1e-6)}
    assert "SLEEP leads 2 rising edges of CLK at the pins, by 0.800 to 0.850 ns\n" in result.stdout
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


def test_sleep_too_early_fails(tmp_path):
    # SLEEP falls 0.95 ns before the 1455 ns edge
    wave = read_wave(CASES / "macro_wave.txt")
    column = wave.names.index("v(sleep)")
    late = wave.time > 1450e-9
    wave.data[late, column] = np.interp(wave.time[late], [1453.95e-9, 1454.15e-9], [VDD, 0])
    write_wave(tmp_path / "macro_wave.txt", wave)
    fails(run_post(folder=tmp_path), "SLEEP changes 0.95[0-9] ns before a rising edge of CLK, earlier than its "
                                     "hold of -0.90 ns allows")


def test_missing_sleep_fails(tmp_path):
    wave = read_wave(CASES / "macro_wave.txt")
    wave.names[wave.names.index("v(sleep)")] = "v(other)"
    write_wave(tmp_path / "macro_wave.txt", wave)
    fails(run_post(folder=tmp_path), "no column v\\(sleep\\)")


# SLEEP's lead over the edge that must not see it

def lead_of(sleep_changes, rises=(10.0, 20.0, 30.0, 40.0), limit=0.90e-9):
    """sleep_lead on a clock with the given rises and SLEEP toggling at the given times, in ns."""
    time = np.arange(0.0, 50.0, 0.01)
    clock = np.zeros_like(time)
    for rise in rises:
        clock[(time >= rise) & (time < rise + 5.0)] = VDD
    sleep = np.full_like(time, VDD)
    level = VDD
    for change in sleep_changes:
        level = VDD - level
        sleep[time >= change] = level
    return sleep_lead(time * 1e-9, clock, sleep, VDD, limit) * 1e9


def test_sleep_lead_is_the_largest_in_both_orders():
    assert lead_of([19.4, 29.2]) == pytest.approx(0.8, abs=0.02)
    assert lead_of([19.2, 29.4]) == pytest.approx(0.8, abs=0.02)


def test_sleep_changes_after_an_edge_do_not_count():
    # the change at 21 ns is after the 20 ns edge, and 9 ns ahead of the next
    assert lead_of([21.0, 29.5]) == pytest.approx(0.5, abs=0.02)


def test_sleep_moving_earlier_than_its_hold_fails():
    with pytest.raises(MeasureError, match="earlier than its hold of -0.90 ns"):
        lead_of([19.0, 29.5])
    # the limit is the one given
    assert lead_of([19.0, 29.5], limit=1.2e-9) == pytest.approx(1.0, abs=0.02)
    with pytest.raises(MeasureError, match="earlier than its hold of -0.40 ns"):
        lead_of([19.5, 29.6], limit=0.4e-9)


def test_sleep_never_moving_before_an_edge_fails():
    with pytest.raises(MeasureError, match="never changes in the half period"):
        lead_of([21.0, 31.0])


def test_guaranteed_lead_is_the_constrained_hold(tmp_path):
    assert guaranteed_lead() == pytest.approx(0.90e-9)
    path = tmp_path / "constraint.sdc"
    path.write_text("set_input_delay -clock CLK -min 0.2 [get_ports RST_N]\n"
                    "set_input_delay -clock CLK -min -1.25 [get_ports SLEEP]\n")
    assert guaranteed_lead(path) == pytest.approx(1.25e-9)


@pytest.mark.parametrize("text, reason", [
    ("set_input_delay -clock CLK -min 0.2 [get_ports RST_N]\n", "0 minimum input delays"),
    ("set_input_delay -clock CLK -min 0.10 [get_ports SLEEP]\n", "SLEEP's hold is 0.1 ns"),
    ("set_input_delay -clock CLK -min -0.9x [get_ports SLEEP]\n", "0 minimum input delays"),
])
def test_bad_constraints_fail(tmp_path, text, reason):
    path = tmp_path / "constraint.sdc"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        guaranteed_lead(path)


def test_missing_constraints_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        guaranteed_lead(tmp_path / "absent.sdc")
