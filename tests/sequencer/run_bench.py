"""Sequencer cocotb bench on Icarus"""

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TESTS = (
    "reset_with_clock_running",
    "wake_straight_after_reset",
    "wake_and_sleep",
    "sleep_pulses",
    "clock_running_through_sleep",
    "clock_stopped_after_sleep",
    "reset_while_awake",
    "random_traffic",
)


class BenchError(Exception):
    pass


def read_record(path):
    counts = {}
    if not path.exists():
        return counts
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"garbled record line: {line!r}")
        if fields[0] in counts:
            raise BenchError(f"{fields[0]} recorded twice")
        try:
            counts[fields[0]] = int(fields[1])
        except ValueError:
            raise BenchError(f"garbled record line: {line!r}") from None
    return counts


def read_results(path):
    outcome = {}
    try:
        cases = list(ElementTree.parse(path).iter("testcase"))
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable results: {error}") from None
    for case in cases:
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    return outcome


def tally(counts, outcome):
    """Total of counted failures; a test that left no count or stopped on its own cannot be judged."""
    missing = [name for name in TESTS if name not in counts or name not in outcome]
    if missing:
        raise BenchError(f"no result from {', '.join(missing)}")
    broken = [name for name in TESTS if not outcome[name] and counts[name] == 0]
    if broken:
        raise BenchError(f"{', '.join(broken)} stopped without a counted failure")
    for name in TESTS:
        print(f"sequencer bench: {name}: {counts[name]} failures")
    return sum(counts[name] for name in TESTS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "sequencer" / "cocotb"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "sequencer.sv"))
    args = parser.parse_args()
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    record = build / "record.txt"
    results = build / "results.xml"
    for stale in (record, results):
        stale.unlink(missing_ok=True)

    # Build and run
    print(f"sequencer bench: building {args.rtl} with Icarus", flush=True)
    runner = get_runner("icarus")
    runner.build(
        sources=[Path(args.rtl).resolve()],
        hdl_toplevel="sequencer",
        build_dir=build,
        timescale=("1ns", "1ps"),
        always=True,
        log_file=build / "build.log",
    )
    print(f"sequencer bench: running {len(TESTS)} tests", flush=True)
    python_path = os.pathsep.join(filter(None, [str(HERE), os.environ.get("PYTHONPATH")]))
    runner.test(
        test_module="sequencer_bench",
        hdl_toplevel="sequencer",
        build_dir=build,
        test_dir=build,
        results_xml=str(results),
        extra_env={"SEQ_BENCH_RECORD": str(record), "PYTHONPATH": python_path},
        seed=1,
        log_file=build / "sim.log",
    )

    # Tally
    try:
        total = tally(read_record(record), read_results(results))
    except BenchError as error:
        print(f"sequencer bench: {error}; see {build / 'sim.log'}")
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"sequencer bench: could not run: {error}")
        sys.exit(1)
