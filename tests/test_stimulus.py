"""Bench stimulus and its expected reads."""
import pathlib

import pytest

from regfile import stimulus

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_read_returns_the_word_before_the_same_cycle_write():
    plan = stimulus.Plan(preset=[0] * 16)
    plan.cycles = [stimulus.Cycle(ra=3, rb=3, wa=3, we=1, d=0xABCD, check="function"),
                   stimulus.Cycle(ra=3, rb=4, check="function")]
    stimulus.set_edges(plan)
    rows = stimulus.expected_reads(plan)
    print(rows)
    assert rows[0][4] == 0 and rows[1][4] == 0
    assert rows[2][4] == 0xABCD and rows[3][4] == 0


def test_write_enable_low_writes_nothing():
    plan = stimulus.Plan(preset=[0x1111] * 16)
    plan.cycles = [stimulus.Cycle(wa=2, we=0, d=0xFFFF), stimulus.Cycle(ra=2, rb=2, check="function")]
    stimulus.set_edges(plan)
    assert [row[4] for row in stimulus.expected_reads(plan)] == [0x1111, 0x1111]


def test_macro_plan_has_the_checkerboard_and_bubbles():
    plan = stimulus.build_plan(seed=1)
    writes = [cycle for cycle in plan.cycles if cycle.we and cycle.d in (0x5555, 0xAAAA)]
    assert len(writes) == 32
    assert sorted({cycle.wa for cycle in writes}) == list(range(16))
    bubbles = [cycle for cycle in plan.cycles if cycle.check == "function" and not cycle.we]
    assert len(bubbles) == 3
    assert [name for name, _, _ in plan.windows] == ["power"]
    assert plan.high_ns == 4.5


def test_macro_clock_has_a_short_high_phase():
    plan = stimulus.build_plan(seed=1)
    points = stimulus.clock_pwl(plan, vdd=1.0)
    rise = plan.edges_ns[5]
    falls = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 1.0 and after == 0]
    fall = min(time for time in falls if time > rise) + stimulus.SLEW_NS / 2
    assert fall - rise == 4.5


def test_sleep_plan_has_three_wakes_and_reads_every_word_on_both_ports():
    plan = stimulus.build_sleep_plan(seed=1, sleep_us=20.0)
    kinds = [cycle.check for cycle in plan.cycles]
    assert kinds.count("wake") == 3
    retention = [cycle for cycle in plan.cycles if cycle.check == "retention"]
    assert sorted(cycle.ra for cycle in retention) == list(range(16))
    assert sorted(cycle.rb for cycle in retention) == list(range(16))
    assert plan.edges_ns[plan.sleep_edge + 1] - plan.edges_ns[plan.sleep_edge] > 1000.0
    assert plan.edges_ns[plan.low_stop_edge + 1] - plan.edges_ns[plan.low_stop_edge] > 1000.0
    assert plan.high_ns == 5.5


def test_sleep_plan_cold_window_holds_the_first_falling_edge():
    plan = stimulus.build_sleep_plan(seed=1)
    windows = {name: (start, end) for name, start, end in plan.windows if name != "wake"}
    start, end = windows["cold"]
    assert start < plan.edges_ns[1] + plan.high_ns < end <= plan.edges_ns[2]


def test_buffer_inputs_change_after_the_edge():
    points = stimulus.level_pwl([0, 1, 1, 0], [10.0, 20.0, 30.0, 40.0], vdd=1.0, after_ns=0.05)
    assert [time for time, _ in points] == pytest.approx([0.0, 10.05, 10.15, 30.05, 30.15])
    assert [level for _, level in points] == [0, 0, 1.0, 1.0, 0]
    points = stimulus.level_pwl([0, 1], [10.0, 20.0], vdd=1.0)
    assert [time for time, _ in points] == pytest.approx([0.0, 4.9, 5.0])


def test_ready_edge_writes_are_read_back():
    plan = stimulus.build_sleep_plan(seed=1, sleep_us=20.0)
    rows = stimulus.expected_reads(plan)
    assert any(row[0] == "retention" and row[3] == 5 and row[4] == 0x1234 for row in rows)
    assert any(row[0] == "retention" and row[3] == 7 and row[4] == 0xBEEF for row in rows)


@pytest.mark.parametrize("bench", ["macro", "sleep"])
def test_committed_files_match_the_generator(tmp_path, bench):
    plan = stimulus.build_plan() if bench == "macro" else stimulus.build_sleep_plan()
    prefix = tmp_path / bench
    stimulus.write_stimulus(plan, f"{prefix}_stim.spice")
    stimulus.write_expect(plan, f"{prefix}_expect.csv")
    stimulus.write_windows(plan, f"{prefix}_windows.csv")
    for suffix in ("_stim.spice", "_expect.csv", "_windows.csv"):
        fresh = pathlib.Path(f"{prefix}{suffix}").read_text()
        assert fresh == (ROOT / "benches" / f"{bench}{suffix}").read_text(), suffix
