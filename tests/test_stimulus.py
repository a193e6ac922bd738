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
    assert plan.end_ns == plan.edges_ns[-1] + 1.0


def test_bubbles_fall_on_words_unlike_the_bitlines():
    plan = stimulus.build_plan(seed=1)
    memory = list(plan.preset)
    bitlines = None
    checked = []
    for index, cycle in enumerate(plan.cycles):
        if not cycle.check:
            continue
        later = plan.cycles[index + 1]
        if not cycle.we and later.check and memory[cycle.wa] != bitlines and cycle.wa in (later.ra, later.rb):
            checked.append(cycle.wa)
        if cycle.we:
            memory[cycle.wa] = cycle.d
            bitlines = cycle.d
    assert checked == [14, 12]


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
    last_wake = max(index for index, kind in enumerate(kinds) if kind == "wake")
    assert kinds.index("retention") > last_wake
    assert plan.edges_ns[plan.sleep_edge + 1] - plan.edges_ns[plan.sleep_edge] > 1000.0
    assert plan.edges_ns[plan.low_stop_edge + 1] - plan.edges_ns[plan.low_stop_edge] > 1000.0
    assert plan.high_ns == 5.5


def test_sleep_plan_cold_window_holds_the_first_falling_edge():
    plan = stimulus.build_sleep_plan(seed=1)
    windows = {name: (start, end) for name, start, end in plan.windows if name != "wake"}
    start, end = windows["cold"]
    assert start < plan.edges_ns[1] + plan.high_ns < end <= plan.edges_ns[2]


def sleeps(plan):
    """Index of the first sleeping edge of each sleep, the power-up included."""
    return [index for index, cycle in enumerate(plan.cycles)
            if cycle.sleep and (index == 0 or not plan.cycles[index - 1].sleep)]


def unread_before_write(plan, first):
    """Words written after the sleep from edge first before a checked read has returned what they held."""
    read, overwritten = set(), []
    for cycle in plan.cycles[first:]:
        if cycle.check:
            read |= {cycle.ra, cycle.rb}
        if cycle.we and not cycle.sleep and cycle.wa not in read | set(overwritten):
            overwritten.append(cycle.wa)
    return overwritten, read


def test_every_word_is_read_after_each_sleep_before_its_next_write():
    plan = stimulus.build_sleep_plan(seed=1)
    assert sleeps(plan) == [0, plan.sleep_edge, plan.low_stop_edge]
    for first in sleeps(plan):
        overwritten, read = unread_before_write(plan, first)
        assert overwritten == [], (first, overwritten)
        assert read == set(range(16)), first


def test_retention_order_catches_ready_edge_writes():
    # the ready edges write words 7 and 11 and read words 9 and 6, then 7 and 2
    plan = stimulus.build_sleep_plan(seed=1)
    plan.cycles[plan.sleep_edge + 2].ra = 9
    plan.cycles[plan.low_stop_edge + 2].rb = 2
    assert unread_before_write(plan, plan.sleep_edge)[0] == [7, 11]
    assert unread_before_write(plan, plan.low_stop_edge)[0] == [11]


def test_sleep_plan_isolation_windows():
    plan = stimulus.build_sleep_plan(seed=1)
    edges = plan.edges_ns
    windows = [(name, start, end) for name, start, end in plan.windows if name in ("outputs", "wordlines")]
    # each ready edge writes, and its wordline may rise once CLK falls after it
    ready = [2, plan.sleep_edge + 2, plan.low_stop_edge + 2]
    assert windows == [("outputs", 1.0, edges[2]), ("wordlines", 1.0, edges[2] + 5.5),
                       ("outputs", edges[plan.sleep_edge], edges[ready[1]]),
                       ("wordlines", edges[plan.sleep_edge], edges[ready[1]] + 5.5),
                       ("outputs", edges[plan.low_stop_edge], edges[ready[2]]),
                       ("wordlines", edges[plan.low_stop_edge], edges[ready[2]] + 5.5)]
    assert all(plan.cycles[index].we and not plan.cycles[index - 1].we for index in ready)


def test_sleep_source_leads_come_from_the_constraints(monkeypatch):
    margins = stimulus.SLEEP_MARGIN_NS
    assert set(margins) == {"rise", "fall", "cold"}
    assert all(abs(margin) < 0.02 for margin in margins.values())
    assert stimulus.sleep_leads_ns() == {kind: pytest.approx(0.90 - margin) for kind, margin in margins.items()}
    monkeypatch.setattr(stimulus, "guaranteed_lead", lambda: 1.2e-9)
    assert stimulus.sleep_leads_ns() == {kind: pytest.approx(1.2 - margin) for kind, margin in margins.items()}


def test_sleep_source_is_centred_its_lead_before_the_edge():
    leads = {"rise": 0.8, "fall": 0.6, "cold": 0.7}
    points = stimulus.sleep_pwl([1, 1, 0, 1, 1, 0], [10.0, 20.0, 30.0, 40.0, 50.0, 60.0], leads, vdd=1.0)
    # the cold fall before the 20 ns edge, a rise before the 30 ns edge and a fall before the
    # 50 ns edge, each ramp 0.1 ns
    assert [time for time, _ in points] == pytest.approx([0.0, 19.25, 19.35, 29.15, 29.25, 49.35, 49.45])
    assert [level for _, level in points] == [1.0, 1.0, 0, 0, 1.0, 1.0, 0]
    # a plan that starts awake has no cold fall
    points = stimulus.sleep_pwl([0, 1, 0], [10.0, 20.0, 30.0], leads, vdd=1.0)
    assert [time for time, _ in points] == pytest.approx([0.0, 9.15, 9.25, 19.35, 19.45])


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


# read bench

def read_clock_phases(plan):
    """Rising and falling mid-points of the generated clock."""
    points = stimulus.clock_pwl(plan, vdd=1.0)
    rises = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if a[1] == 0 and b[1] == 1.0]
    falls = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:]) if a[1] == 1.0 and b[1] == 0]
    return rises, falls


def test_read_plan_runs_both_duty_extremes():
    plan = stimulus.build_read_plan()
    rises, falls = read_clock_phases(plan)
    ready = next(index for index, cycle in enumerate(plan.cycles) if not cycle.sleep)
    assert rises == pytest.approx([10.0 * (index + 1) for index in range(len(plan.cycles))])
    # 4.5 ns low before the ready edge, 4.5 ns high from it on
    assert rises[ready] - falls[ready - 1] == pytest.approx(4.5)
    assert [fall - rise for rise, fall in zip(rises[ready:], falls[ready:])] == pytest.approx([4.5] * (len(rises) - ready))


def test_default_plan_keeps_its_high_phase():
    plan = stimulus.Plan(high_ns=5.5)
    plan.cycles = [stimulus.Cycle(), stimulus.Cycle()]
    stimulus.set_edges(plan)
    rises, falls = read_clock_phases(plan)
    assert [fall - rise for rise, fall in zip(rises, falls)] == pytest.approx([5.5, 5.5])


def read_edge_pairs(plan, index, data_before, data):
    """Opposing cases of one read edge: read bitlines that discharge while a coupled write bitline rises."""
    from regfile.read_post import coupled_reads
    cycle = plan.cycles[index]
    pairs = []
    for bit in stimulus.READ_BITS:
        new = (data >> bit) & 1
        if new == (data_before >> bit) & 1:
            continue
        for port, read_bit, _ in coupled_reads("wbl" if new else "wblb", bit):
            row = cycle.ra if port == "A" else cycle.rb
            if (plan.preset[row] >> read_bit) & 1:
                pairs.append((port, read_bit))
    return pairs


def test_ready_edge_runs_every_stack_against_rising_write_bitlines():
    plan = stimulus.build_read_plan()
    ready = next(index for index, cycle in enumerate(plan.cycles) if not cycle.sleep)
    before, cycle = plan.cycles[ready - 1], plan.cycles[ready]
    assert before.we and cycle.we

    # both ports on one row of ones: all 32 stacks of the row discharge
    assert cycle.ra == cycle.rb and plan.preset[cycle.ra] == stimulus.MASK

    # WBL rises on every bit, into every read bitline of bits 12 to 15
    pairs = read_edge_pairs(plan, ready, before.d, cycle.d)
    assert sorted(pairs) == sorted((port, bit) for port in "AB" for bit in stimulus.READ_BITS)

    # no other data opposes more reads, or as many on more bitlines
    for data in range(0, 0x10000, 0x1000):
        other = read_edge_pairs(plan, ready, before.d, data)
        assert (len(other), len(set(other))) <= (len(pairs), len(set(pairs))), hex(data)


def test_running_edges_cover_the_keeper_row_and_repeat_the_ready_edge():
    plan = stimulus.build_read_plan()
    ready = next(index for index, cycle in enumerate(plan.cycles) if not cycle.sleep)
    reads = [cycle for cycle in plan.cycles if cycle.check]
    keeper = [row for row, value in enumerate(plan.preset) if (value >> 12) != 0xF]
    assert keeper == [14]

    # each port reads the keeper row with the other port on either row
    pairs = {(cycle.ra, cycle.rb) for cycle in reads[1:]}
    assert {(14, 14), (14, 15), (15, 14)} <= pairs

    # the last read has the ready edge's rows and data after the same data
    last = reads[-1]
    index = plan.cycles.index(last)
    assert (last.ra, last.rb, last.d) == (plan.cycles[ready].ra, plan.cycles[ready].rb, plan.cycles[ready].d)
    assert plan.cycles[index - 1].d == plan.cycles[ready - 1].d


def test_read_presets_hold_the_last_data_before_the_ready_edge():
    plan = stimulus.build_read_plan()
    lines = " ".join(stimulus.read_write_path(plan))
    assert "v(xdut.xcore.wer)=0.3 v(xdut.xcore.wern)=0" in lines
    # 0x0000 before the ready edge: every WBL low
    assert "v(xdut.xcore.wbl12)=0 v(xdut.xcore.wblb12)=0.3" in lines
    assert "v(xdut.xcore.wbl15)=0 v(xdut.xcore.wblb15)=0.3" in lines
    assert "v(xdut.xcore.dr15)=0 v(xdut.xcore.drn15)=0.3" in lines


def test_read_presets_with_write_enable_low(tmp_path):
    # the data registers hold the new data with WE low, so the bitlines keep the earlier write
    plan = stimulus.build_read_plan()
    plan.cycles[1] = stimulus.Cycle(sleep=1, we=0, d=0xF000)
    lines = " ".join(stimulus.read_write_path(plan))
    assert "v(xdut.xcore.wer)=0 v(xdut.xcore.wern)=0.3" in lines
    assert "v(xdut.xcore.dr13)=0.3 v(xdut.xcore.drn13)=0" in lines
    assert "v(xdut.xcore.wbl13)=0 v(xdut.xcore.wblb13)=0.3" in lines
    stimulus.write_flips(plan, tmp_path / "flips.csv")
    rows = (tmp_path / "flips.csv").read_text().splitlines()
    assert [row for row in rows[1:] if row.startswith("30.0,")] == ["30.0,12,1", "30.0,13,1", "30.0,14,1", "30.0,15,1"]


def test_read_presets_without_a_write_fail():
    plan = stimulus.build_read_plan()
    plan.cycles[0].we = plan.cycles[1].we = 0
    with pytest.raises(ValueError, match="no edge before the ready edge sets WE"):
        stimulus.read_write_path(plan)


def test_read_flips_follow_the_data(tmp_path):
    plan = stimulus.build_read_plan()
    stimulus.write_flips(plan, tmp_path / "flips.csv")
    rows = (tmp_path / "flips.csv").read_text().splitlines()
    assert rows[0] == "edge_ns,bit,wbl"
    ready = [row for row in rows[1:] if row.startswith("30.0,")]
    assert ready == ["30.0,12,1", "30.0,13,1", "30.0,14,1", "30.0,15,1"]
    # 0xF000 to 0x0000 flips every bit down
    assert [row for row in rows[1:] if row.startswith("40.0,")] == ["40.0,12,0", "40.0,13,0", "40.0,14,0", "40.0,15,0"]
    # the last edge, with WE low, flips nothing
    assert not [row for row in rows[1:] if row.startswith("80.0,")]


def test_committed_read_files_match_the_generator(tmp_path):
    import subprocess
    import sys
    (tmp_path / "benches").mkdir()
    result = subprocess.run([sys.executable, "-m", "regfile.stimulus", "--bench", "read"], cwd=tmp_path,
                            env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("read_stim.spice", "read_cases.csv", "read_flips.csv"):
        assert (tmp_path / "benches" / name).read_text() == (ROOT / "benches" / name).read_text(), name
