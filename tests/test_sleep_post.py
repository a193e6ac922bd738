"""Sleep, wake and retention measurement tests."""

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from regfile.sleep_post import cold_start, iso_up, sleep_current, wake_time
from regfile.waves import MeasureError, Wave, read_wave

from posts import fails, figures, run_module, write_rows, write_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sleep"
VDD = 1.8
KNOWN = {
    "wake_errors": 0,
    "retention_errors": 1,
    "sleep_ua": 5.0,
    "ready_ns": 10.85,
    "inrush_ma": 8.0,
    "cold_vddp_mv": 0.0,
    "sleep_lead_ns": 0.85,
}


ISOLATION = ["outputs,0,25", "wordlines,0,30", "outputs,95,1465", "wordlines,95,1470"]


def run_post(folder=CASES, expect=CASES / "sleep_expect.csv", windows=CASES / "sleep_windows.csv"):
    return run_module("sleep_post", folder, VDD, SLEEP_EXPECT=expect, SLEEP_WINDOWS=windows)


def write_windows(path, rows, isolation=ISOLATION):
    return write_rows(path, "name,start_ns,end_ns", rows + isolation)


# check known answers

def test_known_figures():
    result = run_post()
    assert figures(result) == {name: pytest.approx(value, abs=1e-6) for name, value in KNOWN.items()}
    assert "wrong retention read: port B word 0 at the 1465 ns edge, bits 15\n" in result.stdout


def test_worst_wake_in_both_orders(tmp_path):
    rows = (CASES / "sleep_windows.csv").read_text().splitlines()[1:]
    for order in (rows, rows[::-1]):
        result = figures(run_post(windows=write_windows(tmp_path / "windows.csv", order, isolation=[])))
        assert result["ready_ns"] == pytest.approx(10.85, abs=1e-6)
        assert result["inrush_ma"] == pytest.approx(8.0, abs=1e-6)


def test_each_wake():
    wave = read_wave(CASES / "sleep_wave.txt")
    times = [wake_time(wave.time, wave["v(sleep)"], wave["v(ready)"], start, end, VDD)
             for start, end in ((0, 40e-9), (1440e-9, 1480e-9))]
    assert [time * 1e9 for time in times] == pytest.approx([10.8, 10.85], abs=1e-6)


def test_sleep_current_sign_and_scale():
    # the wave holds the source's branch current, negative while it delivers
    wave = read_wave(CASES / "sleep_wave.txt")
    current = sleep_current(wave.time, -wave["i(vmacro)"], wave["v(vddp)"], 200e-9, 1400e-9)
    assert current == pytest.approx(5.0e-6, rel=1e-6)


def test_one_wake_window_only(tmp_path):
    rows = ["cold,5,15", "sleep,200,1400", "wake,0,40"]
    result = figures(run_post(windows=write_windows(tmp_path / "windows.csv", rows)))
    assert result["ready_ns"] == pytest.approx(10.8, abs=1e-6)
    assert result["inrush_ma"] == pytest.approx(8.0, abs=1e-6)


# check the cold start

def test_cold_start_level():
    # VDDP ramps from 0 V at 12 ns to 1.8 V at 16 ns, and CLK falls at 10, 20 and 1460 ns
    wave = read_wave(CASES / "sleep_wave.txt")
    clock, vddp = wave["v(clk)"], wave["v(vddp)"]
    assert cold_start(wave.time, clock, vddp, 5e-9, 15e-9, VDD) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("rows, reason", [
    (["cold,15,25", "sleep,200,1400", "wake,0,40"], "not cold: v\\(vddp\\) is 1800.0 mV at the 20.000 ns"),
    (["cold,1455,1465", "sleep,200,1400", "wake,0,40"], "not cold: v\\(vddp\\) is 1800.0 mV at the 1460.000 ns"),
    (["cold,11,14", "sleep,200,1400", "wake,0,40"], "falls 0 times in the cold window"),
    (["cold,5,25", "sleep,200,1400", "wake,0,40"], "falls 2 times in the cold window"),
])
def test_warm_or_unclear_start_fails(tmp_path, rows, reason):
    fails(run_post(windows=write_windows(tmp_path / "windows.csv", rows)), reason)


# check sleep settling

def test_vddp_still_moving_fails(tmp_path):
    # VDDP falls from 0.41 to 0.30 V over the last 1 us of this window
    rows = ["cold,5,15", "sleep,200,1250", "wake,0,40", "wake,1440,1480"]
    fails(run_post(windows=write_windows(tmp_path / "windows.csv", rows)), "not settled: VDDP moved 10[0-9].[0-9]+ mV")


def test_current_still_moving_fails(tmp_path):
    # 10% more current from 600 to 950 ns, with VDDP unchanged
    wave = read_wave(CASES / "sleep_wave.txt")
    column = wave.names.index("i(vmacro)")
    late = (wave.time >= 600e-9) & (wave.time <= 950e-9)
    wave.data[late, column] *= 1.1
    write_wave(tmp_path / "sleep_wave.txt", wave)
    fails(run_post(folder=tmp_path), "VDDP moved 2.00 mV .* current changed 1[01].[0-9]+%")


def test_short_sleep_window_fails(tmp_path):
    rows = ["cold,5,15", "sleep,500,1400", "wake,0,40"]
    fails(run_post(windows=write_windows(tmp_path / "windows.csv", rows)), "shorter than 1000 ns")


def test_nanoamp_sleep_current_with_small_absolute_change_is_settled(tmp_path):
    # scale the whole current to nanoamps, then move the last 350 ns by 10% (a few nA)
    wave = read_wave(CASES / "sleep_wave.txt")
    column = wave.names.index("i(vmacro)")
    wave.data[:, column] *= 1e-3
    late = (wave.time >= 600e-9) & (wave.time <= 950e-9)
    wave.data[late, column] *= 1.1
    write_wave(tmp_path / "sleep_wave.txt", wave)
    assert figures(run_post(folder=tmp_path))["sleep_ua"] < 0.1


# reject bad inputs

@pytest.mark.parametrize("rows, reason", [
    (["cold,5,15", "wake,0,40"], "0 sleep windows"),
    (["sleep,200,1400", "wake,0,40"], "0 cold windows"),
    (["cold,5,15", "cold,5,15", "sleep,200,1400", "wake,0,40"], "2 cold windows"),
    (["cold,5,15", "sleep,200,1400"], "no wake window"),
    (["cold,5,15", "sleep,200,1400", "wake,40,0"], "ends before it starts"),
    (["cold,5,15", "sleep,200,1400", "wake,30,40"], "v\\(sleep\\) does not fall"),
    (["cold,5,15", "sleep,200,1400", "wake,0,20"], "v\\(ready\\) does not rise"),
    (["cold,5,15", "sleep,200,1400", "power,0,40", "wake,0,40"], "window 'power'"),
    (["cold,5,15", "sleep,200,1600", "wake,0,40"], "outside the data"),
])
def test_bad_windows_fail(tmp_path, rows, reason):
    fails(run_post(windows=write_windows(tmp_path / "windows.csv", rows)), reason)


@pytest.mark.parametrize("drop, add, reason", [
    ("retention", None, "no row of kind retention"),
    ("wake", None, "no row of kind wake"),
    (None, "function,35,A,1,43690", "kind 'function'"),
    (None, "wake,35,A,1,65536", "value '65536'"),
    (None, "wake,40,A,1,43690", "within 2 ns of 40 ns"),
])
def test_bad_expectations_fail(tmp_path, drop, add, reason):
    lines = (CASES / "sleep_expect.csv").read_text().splitlines()
    lines = [line for line in lines if not drop or not line.startswith(drop)]
    if add:
        lines.append(add)
    path = tmp_path / "expect.csv"
    path.write_text("\n".join(lines) + "\n")
    fails(run_post(expect=path), reason)


def test_missing_files_fail(tmp_path):
    fails(run_post(folder=tmp_path), "sleep_wave.txt: cannot read")
    fails(run_post(expect=tmp_path / "absent.csv"), "absent.csv: cannot read")
    fails(run_post(windows=tmp_path / "absent.csv"), "absent.csv: cannot read")


def test_garbled_wave_fails(tmp_path):
    shutil.copy(CASES / "sleep_wave.txt", tmp_path / "sleep_wave.txt")
    with open(tmp_path / "sleep_wave.txt", "a") as stream:
        stream.write(" 1.6e-06 garbled\n")
    fails(run_post(folder=tmp_path), "has 2 fields")


# write wordlines and outputs while isolated

def with_times(wave, times_ns):
    """The wave with extra samples at the given times, interpolated."""
    time = np.union1d(wave.time, np.array(times_ns) * 1e-9)
    columns = [np.interp(time, wave.time, wave.data[:, index]) for index in range(1, len(wave.names))]
    return Wave(wave.path, wave.names, np.column_stack([time] + columns))


def glitch(wave, name, at_ns, level):
    """A triangle on one line, 0.4 ns wide at its foot, peaking at level."""
    wave = with_times(wave, [at_ns - 0.2, at_ns, at_ns + 0.2])
    wave.data[np.isclose(wave.time, at_ns * 1e-9, rtol=0, atol=1e-15), wave.names.index(name)] = level
    return wave


def isolation_case(tmp_path, wave):
    write_wave(tmp_path / "sleep_wave.txt", wave)
    return run_post(folder=tmp_path)


def test_isolation_windows_are_printed():
    result = run_post()
    assert "write wordlines: 16 lines low from 0.000 to 30.000 ns" in result.stdout
    # the 85 ns edge's write still holds WWL9 high at the 95 ns sleep edge
    assert ("write wordlines: 16 lines low from 95.000 to 1470.000 ns, v(xdut.xcore.wwl9) falling until "
            "95.500 ns, highest v(xdut.xcore.wwl0) at 0.0 mV") in result.stdout
    # ISO is high from the start, and rises through 0.9 V at 96 ns
    assert "outputs: 32 lines low from 0.300 to 25.000 ns" in result.stdout
    assert "outputs: 32 lines low from 96.300 to 1465.000 ns" in result.stdout


@pytest.mark.parametrize("name, at_ns", [("v(xdut.xcore.wwl12)", 1000.0), ("v(xdut.xcore.wwl0)", 12.0),
                                         ("v(xdut.xcore.wwl15)", 1469.0)])
def test_wordline_glitch_while_isolated_fails(tmp_path, name, at_ns):
    wave = glitch(read_wave(CASES / "sleep_wave.txt"), name, at_ns, 0.3)
    fails(isolation_case(tmp_path, wave), f"{re.escape(name)} reaches 0.300 V at {at_ns:.3f} ns, above 10% "
                                          "of the supply while the write wordlines must be isolated")


def test_wordline_glitch_under_a_tenth_of_the_supply_passes(tmp_path):
    wave = glitch(read_wave(CASES / "sleep_wave.txt"), "v(xdut.xcore.wwl12)", 1000.0, 0.17)
    result = isolation_case(tmp_path, wave)
    assert figures(result)["wake_errors"] == 0
    assert "highest v(xdut.xcore.wwl12) at 170.0 mV" in result.stdout


def test_wordline_glitch_awake_passes(tmp_path):
    wave = glitch(read_wave(CASES / "sleep_wave.txt"), "v(xdut.xcore.wwl12)", 60.0, VDD)
    assert figures(isolation_case(tmp_path, wave))["wake_errors"] == 0


def test_wordline_rising_before_the_write_phase_fails(tmp_path):
    # WWL5 rises from 29.8 ns, before CLK falls after the 25 ns ready edge
    wave = with_times(read_wave(CASES / "sleep_wave.txt"), [29.8, 30.0])
    column = wave.names.index("v(xdut.xcore.wwl5)")
    rising = (wave.time >= 29.8e-9) & (wave.time < 30.3e-9)
    wave.data[rising, column] = np.interp(wave.time[rising], [29.8e-9, 30.0e-9], [0, VDD])
    fails(isolation_case(tmp_path, wave), "wwl5\\) reaches 1.800 V at 30.000 ns")


def test_wordline_still_high_when_iso_is_up_fails(tmp_path):
    # WWL9 falls from 96.0 ns to 96.2 ns, after ISO's 50% point at 96 ns
    wave = with_times(read_wave(CASES / "sleep_wave.txt"), [96.0, 96.2])
    column = wave.names.index("v(xdut.xcore.wwl9)")
    falling = (wave.time > 95.2e-9) & (wave.time < 96.3e-9)
    wave.data[falling, column] = np.interp(wave.time[falling], [95.2e-9, 96.0e-9, 96.2e-9], [VDD, VDD, 0])
    fails(isolation_case(tmp_path, wave), "wwl9\\) is still above 10% of the supply when ISO is up at 96.000 ns")


def test_wordline_rising_again_after_the_last_write_fails(tmp_path):
    wave = glitch(read_wave(CASES / "sleep_wave.txt"), "v(xdut.xcore.wwl9)", 97.0, 0.3)
    fails(isolation_case(tmp_path, wave), "wwl9\\) reaches 0.300 V at 97.000 ns")


def test_highest_wordline_in_both_orders(tmp_path):
    for first, second in ((0.25, 0.3), (0.3, 0.25)):
        wave = glitch(read_wave(CASES / "sleep_wave.txt"), "v(xdut.xcore.wwl2)", 500.0, first)
        wave = glitch(wave, "v(xdut.xcore.wwl9)", 600.0, second)
        worst = "wwl2\\) reaches 0.300 V at 500.000" if first > second else "wwl9\\) reaches 0.300 V at 600.000"
        fails(isolation_case(tmp_path, wave), worst)


def test_output_high_while_isolated_fails(tmp_path):
    wave = glitch(read_wave(CASES / "sleep_wave.txt"), "v(qb9)", 700.0, 0.3)
    fails(isolation_case(tmp_path, wave), "v\\(qb9\\) reaches 0.300 V at 700.000 ns, above 10% of the supply "
                                          "while the outputs must be isolated \\(96.300 to 1465.000 ns\\)")


def test_output_high_at_power_up_fails(tmp_path):
    wave = glitch(read_wave(CASES / "sleep_wave.txt"), "v(qa4)", 20.0, 0.3)
    fails(isolation_case(tmp_path, wave), "v\\(qa4\\) reaches 0.300 V at 20.000 ns")


def test_output_falling_late_after_iso_fails(tmp_path):
    # QA2 holds its 1 until 96.25 ns and reaches 0 V at 96.45 ns, 0.2 ns later than the others
    wave = with_times(read_wave(CASES / "sleep_wave.txt"), [96.25, 96.45])
    column = wave.names.index("v(qa2)")
    wave.data[(wave.time >= 96.0e-9) & (wave.time <= 96.25e-9), column] = VDD
    fails(isolation_case(tmp_path, wave), "v\\(qa2\\) reaches 1.350 V at 96.300 ns")


def test_output_moving_before_iso_rises_passes(tmp_path):
    # QA1 holds a 0, and a pulse before ISO's rise lies in the output hold
    wave = glitch(read_wave(CASES / "sleep_wave.txt"), "v(qa1)", 95.5, VDD)
    assert figures(isolation_case(tmp_path, wave))["wake_errors"] == 0


def iso_case(rise_ns):
    time = np.arange(0.0, 120.0, 0.05)
    iso = np.where(time < 30.0, VDD, 0.0)
    iso[time >= rise_ns] = VDD
    return time * 1e-9, iso


def test_iso_up_is_its_rise_after_the_start():
    time, iso = iso_case(97.0)
    assert iso_up(time, iso, 95e-9, VDD) * 1e9 == pytest.approx(96.975, abs=1e-6)
    # high already at the window's start
    assert iso_up(time, iso, 10e-9, VDD) == pytest.approx(10e-9)


def test_iso_rising_late_fails():
    time, iso = iso_case(100.5)
    with pytest.raises(MeasureError, match="does not rise within 5 ns of 95.000 ns"):
        iso_up(time, iso, 95e-9, VDD)


def test_iso_rising_late_in_a_run_fails(tmp_path):
    wave = read_wave(CASES / "sleep_wave.txt")
    column = wave.names.index("v(xdut.iso)")
    wave.data[(wave.time > 95e-9) & (wave.time < 101e-9), column] = 0.0
    fails(isolation_case(tmp_path, wave), "v\\(xdut.iso\\) does not rise within 5 ns of 95.000 ns")


@pytest.mark.parametrize("column", ["v(xdut.iso)", "v(xdut.xcore.wwl15)", "v(qb15)"])
def test_missing_isolation_column_fails(tmp_path, column):
    wave = read_wave(CASES / "sleep_wave.txt")
    wave.names[wave.names.index(column)] = "v(other)"
    fails(isolation_case(tmp_path, wave), f"no column {re.escape(column)}")


@pytest.mark.parametrize("drop, reason", [("outputs", "no outputs window"), ("wordlines", "no wordlines window")])
def test_missing_isolation_window_fails(tmp_path, drop, reason):
    rows = ["wake,0,40", "cold,5,15", "sleep,200,1400"]
    isolation = [row for row in ISOLATION if not row.startswith(drop)]
    fails(run_post(windows=write_windows(tmp_path / "windows.csv", rows, isolation)), reason)


def test_isolation_window_past_the_data_fails(tmp_path):
    rows = ["wake,0,40", "cold,5,15", "sleep,200,1400"]
    isolation = ["outputs,0,25", "wordlines,0,30", "outputs,95,1465", "wordlines,95,1600"]
    fails(run_post(windows=write_windows(tmp_path / "windows.csv", rows, isolation)), "outside the data")
