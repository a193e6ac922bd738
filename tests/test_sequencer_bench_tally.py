"""Failure count of the sequencer cocotb bench"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_bench", ROOT / "tests" / "sequencer" / "run_bench.py")
run_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_bench)

RESULTS = """<testsuites><testsuite name="sequencer_bench">
<testcase name="{passing}" />
<testcase name="{failing}"><failure message="2 failures" /></testcase>
</testsuite></testsuites>"""


def all_tests(count=0):
    return {name: count for name in run_bench.TESTS}, {name: True for name in run_bench.TESTS}


def test_counts_add_up():
    counts, outcome = all_tests()
    counts[run_bench.TESTS[0]] = 2
    counts[run_bench.TESTS[-1]] = 5
    outcome[run_bench.TESTS[0]] = outcome[run_bench.TESTS[-1]] = False
    assert run_bench.tally(counts, outcome) == 7


def test_missing_test_fails():
    counts, outcome = all_tests()
    del counts[run_bench.TESTS[2]]
    with pytest.raises(run_bench.BenchError, match="no result"):
        run_bench.tally(counts, outcome)


def test_failed_test_without_count_fails():
    counts, outcome = all_tests()
    outcome[run_bench.TESTS[1]] = False
    with pytest.raises(run_bench.BenchError, match="without a counted failure"):
        run_bench.tally(counts, outcome)


def test_record_and_results_are_read(tmp_path):
    record = tmp_path / "record.txt"
    record.write_text("wake_and_sleep 0 268\nsleep_pulses 3 380\n")
    assert run_bench.read_record(record) == {"wake_and_sleep": 0, "sleep_pulses": 3}
    results = tmp_path / "results.xml"
    results.write_text(RESULTS.format(passing="wake_and_sleep", failing="sleep_pulses"))
    assert run_bench.read_results(results) == {"wake_and_sleep": True, "sleep_pulses": False}


@pytest.mark.parametrize("text", ["wake_and_sleep 0\n", "wake_and_sleep x 1\n", "a 0 1\na 1 1\n"])
def test_garbled_record_fails(tmp_path, text):
    record = tmp_path / "record.txt"
    record.write_text(text)
    with pytest.raises(run_bench.BenchError):
        run_bench.read_record(record)


def test_unreadable_results_fail(tmp_path):
    broken = tmp_path / "results.xml"
    broken.write_text("<testsuites><testcase")
    with pytest.raises(run_bench.BenchError):
        run_bench.read_results(broken)
    with pytest.raises(run_bench.BenchError):
        run_bench.read_results(tmp_path / "absent.xml")
