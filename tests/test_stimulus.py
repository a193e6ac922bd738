"""Bench stimulus and its expected reads."""
import pathlib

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


def test_macro_plan_has_both_wakes_and_bubbles():
    plan = stimulus.build_plan(seed=1, sleep_us=20.0)
    kinds = [cycle.check for cycle in plan.cycles]
    assert kinds.count("wake") == 3
    assert kinds.count("retention") == 16
    bubbles = [cycle for cycle in plan.cycles if cycle.check == "function" and not cycle.we]
    assert len(bubbles) == 2
    assert plan.edges_ns[plan.sleep_edge + 1] - plan.edges_ns[plan.sleep_edge] > 1000.0
    assert plan.edges_ns[plan.low_stop_edge + 1] - plan.edges_ns[plan.low_stop_edge] > 1000.0


def test_ready_edge_writes_are_read_back():
    plan = stimulus.build_plan(seed=1, sleep_us=20.0)
    rows = stimulus.expected_reads(plan)
    assert ("function", plan.edges_ns[3], "A", 5, 0x1234) in rows


def test_committed_files_match_the_generator(tmp_path):
    plan = stimulus.build_plan()
    prefix = tmp_path / "macro"
    stimulus.write_stimulus(plan, f"{prefix}_stim.spice")
    stimulus.write_expect(plan, f"{prefix}_expect.csv")
    stimulus.write_windows(plan, f"{prefix}_windows.csv")
    for suffix in ("_stim.spice", "_expect.csv", "_windows.csv"):
        fresh = pathlib.Path(f"{prefix}{suffix}").read_text()
        assert fresh == (ROOT / "benches" / f"macro{suffix}").read_text(), suffix
