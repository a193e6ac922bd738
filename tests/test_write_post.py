"""Write time tests."""

from pathlib import Path

import pytest

from regfile.waves import read_wave
from regfile.write_post import read_cases, write_time

from posts import fails, figures, run_module

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "write"
VDD = 1.8


def run_post(cases, folder=CASES, vdd=VDD):
    return run_module("write_post", folder, vdd, WRITE_CASES=cases)



def write_cases(path, rows):
    path.write_text("edge_ns,row,bit,expect\n" + "".join(row + "\n" for row in rows))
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
        assert result == {"write_ns": pytest.approx(2.9, abs=1e-6), "failed_writes": 0}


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
    assert figures(result) == {"write_ns": pytest.approx(10.0), "failed_writes": 2}
    assert "row 3 bit 4 to 1 after the 10 ns edge is not complete by 30.400 ns" in result.stdout
    assert "row 3 bit 12 to 0 after the 30 ns edge is not complete by 40.000 ns" in result.stdout


# reject bad inputs

@pytest.mark.parametrize("row, reason", [
    ("10,3,12,1", "v\\(q_12\\) already holds 1"),
    ("36,3,0,1", "v\\(wwl3\\) does not rise after 35 ns"),
    ("10,5,0,1", "no column v\\(wwl5\\)"),
    ("10,3,7,1", "no column v\\(q_7\\)"),
    ("10,3,0", "line 2 has 3 fields"),
    ("10,3,0,x", "expect 'x' is not an integer"),
    ("10,16,0,1", "row '16' is not an integer from 0 to 15"),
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
    (tmp_path / "write_wave.txt").write_text(text.replace("v(qb_0)", "v(qb_0) v(extra)", 1))
    result = run_post(CASES / "write_cases.csv", folder=tmp_path)
    assert result.returncode == 1
    assert "header has 11" in result.stderr
