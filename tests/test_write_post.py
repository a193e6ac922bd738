"""Write time tests."""

from pathlib import Path

import pytest

from regfile.waves import MeasureError, clock_edges, read_wave
from regfile.write_post import read_cases, write_hold, write_time

from posts import fails, figures, run_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "write"
VDD = 1.8


def run_post(cases, folder=CASES, vdd=VDD):
    return run_module("write_post", folder, vdd, WRITE_CASES=cases)



def write_cases(path, rows):
    path.write_text("edge_ns,row,bit,expect,previous_row\n" + "".join(row + "\n" for row in rows))
    return path


# check known answers

def test_each_case():
    wave = read_wave(CASES / "write_wave.txt")
    results = [write_time(wave, case, VDD) for case in read_cases(CASES / "write_cases.csv")]
    # QB finishes last in the first write, Q in the third
    assert [delay * 1e9 for delay, _ in results] == pytest.approx([2.0, 1.45, 2.9, 1.0], abs=1e-6)
    assert not any(failed for _, failed in results)


def test_worst_in_both_orders(tmp_path):
    rows = (CASES / "write_cases.csv").read_text().splitlines()[1:]
    for order in (rows, rows[::-1]):
        result = figures(run_post(write_cases(tmp_path / "cases.csv", order)))
        assert result == {"write_ns": pytest.approx(2.9, abs=1e-6), "failed_writes": 0,
                          "write_hold_ns": pytest.approx(0.11, abs=1e-6)}


def test_levels_follow_the_supply():
    # at 1.62 V the wordline crosses 0.81 V at 10.39 ns and QB falls through 0.162 V at 12.42 ns
    wave = read_wave(CASES / "write_wave.txt")
    case = read_cases(CASES / "write_cases.csv")[0]
    delay, failed = write_time(wave, case, 1.62)
    assert not failed
    assert delay * 1e9 == pytest.approx(2.03, abs=1e-6)


def test_late_and_missing_flips_fail():
    # bit 4 flips only after the next wordline rise, bit 12 never flips
    result = run_post(CASES / "write_cases_failed.csv")
    assert figures(result) == {"write_ns": pytest.approx(10.0), "failed_writes": 2,
                               "write_hold_ns": pytest.approx(0.11, abs=1e-6)}
    assert "row 3 bit 4 to 1 after the 10 ns edge is not complete by 30.400 ns" in result.stdout
    assert "row 3 bit 12 to 0 after the 30 ns edge is not complete by 40.000 ns" in result.stdout


def test_write_hold_known_answers():
    # bit 0 moves 0.11 ns and bit 9 0.21 ns after row 2's wordline falls, and bit 0 moves
    # 0.09 ns before it at the 25 ns edge
    wave = read_wave(CASES / "write_wave.txt")
    edges = clock_edges(wave, VDD)
    case = {"edge": 10e-9, "row": 3, "bit": 0, "expect": 1, "previous": 2}
    assert write_hold(wave, case, edges, VDD) * 1e9 == pytest.approx(0.11, abs=1e-6)
    assert write_hold(wave, dict(case, bit=9), edges, VDD) * 1e9 == pytest.approx(0.21, abs=1e-6)
    assert write_hold(wave, dict(case, edge=30e-9), edges, VDD) * 1e9 == pytest.approx(-0.09, abs=1e-6)


def test_write_hold_needs_the_previous_wordline_high():
    wave = read_wave(CASES / "write_wave.txt")
    case = {"edge": 10e-9, "row": 2, "bit": 0, "expect": 1, "previous": 3}
    with pytest.raises(MeasureError, match="v\\(wwl3\\) is not high at the 5.000 ns edge"):
        write_hold(wave, case, clock_edges(wave, VDD), VDD)


def test_write_hold_worst_in_both_orders(tmp_path):
    rows = ["10,3,9,0,2", "30,3,0,0,2", "10,3,0,1,2"]
    for order in (rows, rows[::-1]):
        result = figures(run_post(write_cases(tmp_path / "cases.csv", order)))
        assert result["write_hold_ns"] == pytest.approx(-0.09, abs=1e-6)


# reject bad inputs

@pytest.mark.parametrize("row, reason", [
    ("10,3,12,1,", "v\\(q3_12\\) already holds 1"),
    ("36,3,0,1,", "v\\(wwl3\\) does not rise after 35 ns"),
    ("10,5,0,1,", "no column v\\(wwl5\\)"),
    ("10,3,7,1,", "no column v\\(q3_7\\)"),
    ("10,3,0,1", "line 2 has 4 fields"),
    ("10,3,0,x,", "expect 'x' is not an integer"),
    ("10,16,0,1,", "row '16' is not an integer from 0 to 15"),
    ("10,3,0,1,", "no case has a previous_row"),
    ("10,3,0,1,3", "previous_row is the row itself"),
    ("10,3,0,1,x", "previous_row 'x' is not an integer"),
    ("10,3,0,1,5", "no column v\\(wwl5\\)"),
    ("10,3,4,1,2", "no column v\\(wbl4\\)"),
    ("3,3,0,1,2", "no rising edge of v\\(clk\\) before 3 ns"),
])
def test_bad_case_fails(tmp_path, row, reason):
    result = run_post(write_cases(tmp_path / "cases.csv", [row]))
    fails(result, reason)


def test_missing_files_fail(tmp_path):
    result = run_post(tmp_path / "absent.csv")
    assert result.returncode == 1 and "absent.csv: cannot read" in result.stderr
    result = run_post(CASES / "write_cases.csv", folder=tmp_path)
    assert result.returncode == 1 and "write_wave.txt: cannot read" in result.stderr


def test_garbled_wave_fails(tmp_path):
    text = (CASES / "write_wave.txt").read_text()
    (tmp_path / "write_wave.txt").write_text(text.replace("v(qb3_0)", "v(qb3_0) v(extra)", 1))
    result = run_post(CASES / "write_cases.csv", folder=tmp_path)
    assert result.returncode == 1
    assert "header has 17" in result.stderr
