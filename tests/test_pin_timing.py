"""Pin set-up and hold tests."""

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from regfile import pin_timing
from regfile.pin_timing import (BOUNDS, MAX_STEPS, READ, READ_ROWS, SLEEP, WRITE, WRITE_BITS, RunError, Runner,
                                Search, bisect, characterise, judge, read_figures)
from regfile.waves import MeasureError, Wave

from posts import write_wave

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
STEP = 10e-12
RAMP = 50e-12
CLOCK_DELAY = 0.1
BUFFER_DELAY = 0.08


# synthetic waves

def ramp_wave(time, start, changes):
    """A level that starts at start and moves to each (time, level) with a linear ramp."""
    value = np.full_like(time, start * VDD)
    for when, level in changes:
        old = value.copy()
        share = np.clip((time - when) / RAMP + 0.5, 0, 1)
        value = old * (1 - share) + level * VDD * share
    return value


def clock_wave(time, edges_ns):
    changes = []
    for edge in edges_ns:
        changes += [((edge + CLOCK_DELAY) * 1e-9, 1), ((edge + CLOCK_DELAY + 5) * 1e-9, 0)]
    return ramp_wave(time, 0, changes[:-1])


def pin_waves(time, bench, values):
    """Each moved pin, from the opposite level of its first move, crossing BUFFER_DELAY after its source."""
    moves = {}
    for move in bench.moves:
        moves.setdefault(move.pin, []).append(move)
    waves = {}
    for pin, pin_moves in moves.items():
        pin_moves.sort(key=lambda move: move.source_ns(values))
        start = 0 if pin_moves[0].direction == "rise" else 1
        changes = [((move.source_ns(values) + BUFFER_DELAY) * 1e-9, int(move.direction == "rise"))
                   for move in pin_moves]
        waves[f"v({pin})"] = ramp_wave(time, start, changes)
    return waves


def read_case(values, rows=None):
    """A read run in which each read shows its row's word 1.5 ns after its edge.

    rows maps an edge and port to the row that the outputs show instead."""
    rows = rows or {}
    time = np.arange(0, 36e-9, STEP)
    columns = {"v(clk)": clock_wave(time, [5, 15, 25, 35]), **pin_waves(time, READ, values)}
    for port in "AB":
        reads = [read for read in READ.reads if read.port == port]
        for bit in (12, 13, 14, 15):
            shown = [rows.get((read.edge_ns, port), read.row) for read in reads]
            changes = [((read.edge_ns + 1.5) * 1e-9, (READ_ROWS[row] >> bit) & 1) for read, row in zip(reads, shown)]
            start = 1 - changes[0][1]
            columns[f"v(q{port.lower()}{bit})"] = ramp_wave(time, start, changes)
    return wave_of(time, columns)


def write_case(values, rows=None, data=None, glitch=None):
    """A write run in which each write's wordline rises in its low phase and its row takes its data.

    rows maps an edge to the row actually written (None for no write), data maps an edge to the
    word actually written, and glitch is an edge and row whose wordline reaches a third of the supply."""
    rows = rows or {}
    data = data or {}
    time = np.arange(0, 108e-9, STEP)
    edges = [5 + 10 * index for index in range(11)]
    columns = {"v(clk)": clock_wave(time, edges), **pin_waves(time, WRITE, values)}
    state = {14: 0x5, 15: 0x6}
    wordlines = {14: [], 15: []}
    cells = {(row, bit): [] for row in (14, 15) for bit in WRITE_BITS}
    start = {key: (state[key[0]] >> (key[1] - 12)) & 1 for key in cells}
    for write in WRITE.writes:
        row = rows.get(write.edge_ns, write.row)
        word = data.get(write.edge_ns, write.data)
        if glitch and glitch[0] == write.edge_ns:
            wordlines[glitch[1]] += [((write.edge_ns + 5.5) * 1e-9, 1 / 3), ((write.edge_ns + 6.5) * 1e-9, 0)]
        if row is None:
            continue
        wordlines[row] += [((write.edge_ns + 5.3) * 1e-9, 1), ((write.edge_ns + 10.3) * 1e-9, 0)]
        for bit in WRITE_BITS:
            cells[row, bit].append(((write.edge_ns + 6) * 1e-9, (word >> (bit - 12)) & 1))
    for row in (14, 15):
        columns[f"v(xcore.wwl{row})"] = ramp_wave(time, 0, wordlines[row])
    for (row, bit), changes in cells.items():
        node = f"xcore.xarr.xt7_3.xc{row % 2}_{bit % 4}"
        columns[f"v({node}_q)"] = ramp_wave(time, start[row, bit], changes)
        columns[f"v({node}_qb)"] = ramp_wave(time, 1 - start[row, bit], [(when, 1 - level) for when, level in changes])
    return wave_of(time, columns)


def wave_of(time, columns):
    names = ["time"] + list(columns)
    return Wave("synthetic", names, np.column_stack([time] + list(columns.values())))


READ_VALUES = {"setup_ns": 0.3, "hold_ns": 0.2}
WRITE_VALUES = {"d_setup_ns": 0.3, "d_hold_ns": -0.2, "wa_setup_ns": 0.4, "wa_hold_ns": 0.1,
                "we_setup_ns": 0.5, "we_hold_ns": 0.0}


def as_dict(figures):
    return dict(figures)


# judging a read run

def test_reads_pass_with_offsets_at_the_pins():
    result = as_dict(judge(read_case(READ_VALUES), READ, READ_VALUES, VDD))
    # the pins move BUFFER_DELAY after their sources and the CLK pin CLOCK_DELAY after its source
    assert result["setup_ok"] == 1 and result["hold_ok"] == 1
    assert result["setup_pin_max_ns"] == pytest.approx(0.3 + CLOCK_DELAY - BUFFER_DELAY, abs=2e-3)
    assert result["hold_pin_max_ns"] == pytest.approx(0.2 + BUFFER_DELAY - CLOCK_DELAY, abs=2e-3)


def test_old_row_at_the_setup_edge_fails_setup_only():
    result = as_dict(judge(read_case(READ_VALUES, rows={(15, "B"): 15}), READ, READ_VALUES, VDD))
    assert (result["setup_ok"], result["hold_ok"]) == (0, 1)


def test_new_row_at_the_hold_edge_fails_hold_only():
    result = as_dict(judge(read_case(READ_VALUES, rows={(25, "A"): 14}), READ, READ_VALUES, VDD))
    assert (result["setup_ok"], result["hold_ok"]) == (1, 0)


def test_wrong_control_read_is_an_error():
    with pytest.raises(MeasureError, match="control access"):
        judge(read_case(READ_VALUES, rows={(5, "A"): 15}), READ, READ_VALUES, VDD)


def test_pin_that_does_not_move_is_an_error():
    # the deck moved the pin elsewhere than the judge expects
    wave = read_case(READ_VALUES)
    with pytest.raises(MeasureError, match="v\\(ra0\\) crosses rise 0 times"):
        judge(wave, READ, {"setup_ns": 2.0, "hold_ns": 0.2}, VDD)


# judging a write run

def test_writes_pass():
    result = as_dict(judge(write_case(WRITE_VALUES), WRITE, WRITE_VALUES, VDD))
    assert all(result[f"{name}_ok"] == 1 for name, _, _ in WRITE.searches)
    assert result["we_setup_pin_max_ns"] == pytest.approx(0.5 + CLOCK_DELAY - BUFFER_DELAY, abs=2e-3)
    assert result["d_hold_pin_min_ns"] == pytest.approx(-0.2 + BUFFER_DELAY - CLOCK_DELAY, abs=2e-3)


@pytest.mark.parametrize("change, failed", [
    ({"rows": {25: 14}}, "wa_setup"),
    ({"rows": {55: 14}}, "wa_hold"),
    ({"rows": {65: None}}, "we_hold"),
    ({"rows": {85: 14}}, "we_setup"),
    ({"glitch": (75, 14)}, "we_hold"),
    ({"glitch": (45, 15)}, "wa_hold"),
    ({"data": {15: 0x5 ^ 0x2}}, "d_setup"),
    ({"data": {15: 0x5 ^ 0x8}}, "d_hold"),
    ({"data": {95: 0x5 ^ 0x1}}, "we_setup"),
])
def test_each_wrong_write_fails_its_own_search(change, failed):
    result = as_dict(judge(write_case(WRITE_VALUES, **change), WRITE, WRITE_VALUES, VDD))
    assert {name for name, _, _ in WRITE.searches if not result[f"{name}_ok"]} == {failed}


def test_wrong_row_with_address_and_enable_held_is_an_error():
    with pytest.raises(MeasureError, match="with WA and WE held"):
        judge(write_case(WRITE_VALUES, rows={15: 15}), WRITE, WRITE_VALUES, VDD)


def test_wrong_control_write_is_an_error():
    with pytest.raises(MeasureError, match="control access"):
        judge(write_case(WRITE_VALUES, data={5: 0xB}), WRITE, WRITE_VALUES, VDD)


def test_cell_between_levels_before_a_write_is_an_error():
    wave = write_case(WRITE_VALUES)
    column = wave.names.index("v(xcore.xarr.xt7_3.xc1_2_q)")
    wave.data[(wave.time > 40e-9) & (wave.time < 52e-9), column] = VDD / 2
    with pytest.raises(MeasureError, match="row 15 bit 14 is not at full levels"):
        judge(wave, WRITE, WRITE_VALUES, VDD)


def test_judge_runs_as_a_post_script(tmp_path):
    write_wave(tmp_path / "pin_read_wave.txt", read_case(READ_VALUES, rows={(15, "A"): 14}))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD), SIGNOFF_SETUP_NS="0.3",
               SIGNOFF_HOLD_NS="0.2")
    result = subprocess.run([sys.executable, "-m", "regfile.pin_timing", "judge", "read"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "setup_ok = 0" in result.stdout and "hold_ok = 1" in result.stdout
    assert "wrong read: port A row 15 at the 15 ns edge" in result.stdout

    # without its parameter the post stops with one line
    del env["SIGNOFF_HOLD_NS"]
    result = subprocess.run([sys.executable, "-m", "regfile.pin_timing", "judge", "read"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1 and " = " not in result.stdout
    assert "SIGNOFF_HOLD_NS is not set" in result.stderr


# judging a SLEEP run

SLEEP_VALUES = {"rise_setup_ns": 0.6, "rise_hold_ns": -0.3, "fall_setup_ns": 0.8, "fall_hold_ns": -0.4}
READY_DELAY = 1.2


def sleep_case(values, ready=None):
    """A SLEEP run in which READY rises or falls READY_DELAY after each edge that the sequencer acts on.

    ready gives the edges at which READY changes, in place of those of a run where every search passes."""
    time = np.arange(0, 118e-9, STEP)
    edges = [5 + 10 * index for index in range(12)]
    columns = {"v(clk)": clock_wave(time, edges), **pin_waves(time, SLEEP, values)}
    changes = ready or {15: 1, 35: 0, 55: 1, 75: 0, 95: 1, 105: 0, 115: 1}
    columns["v(ready)"] = ramp_wave(time, 0, [((edge + CLOCK_DELAY + READY_DELAY) * 1e-9, level)
                                              for edge, level in sorted(changes.items())])
    return wave_of(time, columns)


def test_sleep_searches_pass_with_offsets_at_the_pins():
    result = as_dict(judge(sleep_case(SLEEP_VALUES), SLEEP, SLEEP_VALUES, VDD))
    assert all(result[f"{name}_ok"] == 1 for name, _, _ in SLEEP.searches)
    assert result["rise_setup_pin_max_ns"] == pytest.approx(0.6 + CLOCK_DELAY - BUFFER_DELAY, abs=2e-3)
    assert result["rise_hold_pin_max_ns"] == pytest.approx(-0.3 + BUFFER_DELAY - CLOCK_DELAY, abs=2e-3)
    assert result["fall_hold_pin_max_ns"] == pytest.approx(-0.4 + BUFFER_DELAY - CLOCK_DELAY, abs=2e-3)
    # the falling set-up is taken against CLK falling, 5 ns after its rise
    assert result["fall_setup_pin_max_ns"] == pytest.approx(0.8 + CLOCK_DELAY - BUFFER_DELAY, abs=2e-3)


@pytest.mark.parametrize("ready, failed", [
    ({15: 1, 25: 0, 55: 1, 75: 0, 95: 1, 105: 0, 115: 1}, "rise_hold"),
    ({15: 1, 35: 0, 65: 1, 75: 0, 95: 1, 105: 0, 115: 1}, "fall_setup"),
    ({15: 1, 35: 0, 55: 1, 85: 0, 95: 1, 105: 0, 115: 1}, "rise_setup"),
    ({15: 1, 35: 0, 55: 1, 75: 0, 95: 1}, "fall_hold"),
])
def test_each_late_or_early_sleep_fails_its_own_search(ready, failed):
    result = as_dict(judge(sleep_case(SLEEP_VALUES, ready), SLEEP, SLEEP_VALUES, VDD))
    assert {name for name, _, _ in SLEEP.searches if not result[f"{name}_ok"]} == {failed}


def test_missing_control_wake_is_an_error():
    with pytest.raises(MeasureError, match="control access"):
        judge(sleep_case(SLEEP_VALUES, {25: 1, 35: 0, 55: 1, 75: 0, 95: 1, 105: 0}), SLEEP, SLEEP_VALUES, VDD)


def test_guaranteed_hold_comes_from_the_constraints_and_covers_the_worst():
    def rows(first, second):
        return [{"input": "SLEEP rising", "kind": "hold", "point": "ss_cold", "corner": "ss_cold, -40 C",
                 "figure_ns": first},
                {"input": "SLEEP falling", "kind": "hold", "point": "ff_hot_-40", "corner": "ff_hot, -40 C",
                 "figure_ns": second},
                {"input": "SLEEP falling", "kind": "hold", "point": "sf_hot", "corner": "sf_hot, 100 C",
                 "figure_ns": 0.5}]
    # sf_hot is not a hold corner, so its larger figure is not taken
    assert pin_timing.guaranteed_hold(rows(-0.912, -1.471), -0.90) == (-0.90, rows(-0.912, -1.471)[0])
    assert pin_timing.guaranteed_hold(rows(-1.471, -0.912), -0.90)[1]["input"] == "SLEEP falling"
    with pytest.raises(MeasureError, match="SLEEP rising needs a hold of -0.850 ns at ss_cold"):
        pin_timing.guaranteed_hold(rows(-0.85, -1.2), -0.90)


def test_constrained_hold_reads_sleeps_minimum_delay():
    text = ("set_input_delay -clock CLK -min 0.2 [get_ports RST_N]\n"
            "set_input_delay -clock CLK -min -0.90 [get_ports SLEEP]\n")
    assert pin_timing.constrained_hold(text) == pytest.approx(-0.90)
    assert pin_timing.constrained_hold(pin_timing.CONSTRAINTS.read_text()) < 0
    with pytest.raises(MeasureError, match="0 minimum input delays"):
        pin_timing.constrained_hold("set_input_delay -clock CLK -min 0.2 [get_ports RST_N]\n")
    with pytest.raises(MeasureError, match="2 minimum input delays"):
        pin_timing.constrained_hold(text + text)


def test_sleep_section_is_replaced_or_added():
    page = "# Pin set-up and hold\n\n## Method\n\nText.\n"
    added = pin_timing.with_sleep_section(page, "## SLEEP\n\nFirst.\n")
    assert added == page + "\n## SLEEP\n\nFirst.\n"
    replaced = pin_timing.with_sleep_section(added, "## SLEEP\n\nSecond.\n")
    assert replaced.count("## SLEEP") == 1 and "Second." in replaced and "First." not in replaced
    middle = pin_timing.with_sleep_section(added + "\n## Later\n\nKept.\n", "## SLEEP\n\nThird.\n")
    assert "Kept." in middle and "First." not in middle and middle.index("Third.") < middle.index("## Later")


# bisection

def threshold_runs(thresholds, log):
    """A run step whose searches pass at or above their thresholds, with the pin offset equal to the value."""
    def run_step(step, values):
        log.append(dict(values))
        figures = {}
        for name, threshold in thresholds.items():
            value = values[f"{name}_ns"]
            figures.update({f"{name}_ok": int(value >= threshold), f"{name}_pin_max_ns": value,
                            f"{name}_pin_min_ns": value - 0.01})
        return f"run{step + 1}", figures
    return run_step


def test_bisection_brackets_the_threshold():
    log = []
    searches = [Search("setup", "setup_ns", "X", *BOUNDS["setup"]), Search("hold", "hold_ns", "X", *BOUNDS["hold"])]
    bisect(searches, threshold_runs({"setup": 0.537, "hold": -0.12}, log), 6)

    # one run a step carries both searches
    assert len(log) == 6
    assert [entry["setup_ns"] for entry in log] == pytest.approx([0.4, 0.8, 0.6, 0.5, 0.55, 0.525])
    setup, hold = searches
    passed, failed = setup.result()
    assert (passed["value"], failed["value"], passed["run"]) == (pytest.approx(0.55), pytest.approx(0.525), "run5")
    passed, failed = hold.result()
    assert failed["value"] < -0.12 <= passed["value"]
    assert passed["value"] - failed["value"] == pytest.approx(1.6 / 64)


def test_search_that_never_fails_keeps_its_last_pass():
    searches = [Search("setup", "setup_ns", "X", *BOUNDS["setup"])]
    bisect(searches, threshold_runs({"setup": -5}, []), 3)
    passed, failed = searches[0].result()
    assert passed["value"] == pytest.approx(-0.2) and failed is None


def test_search_that_never_passes_has_no_figure():
    searches = [Search("setup", "setup_ns", "X", *BOUNDS["setup"])]
    bisect(searches, threshold_runs({"setup": 5}, []), 3)
    with pytest.raises(RunError, match="no point passed"):
        searches[0].result()


def test_failed_run_stops_the_search_without_a_verdict():
    log = []
    good = threshold_runs({"setup": 0.3}, log)

    def run_step(step, values):
        if step == 2:
            raise RunError("run3: signoff sim exited with 1")
        return good(step, values)

    searches = [Search("setup", "setup_ns", "X", *BOUNDS["setup"])]
    with pytest.raises(RunError, match="run3"):
        bisect(searches, run_step, 6)
    assert len(log) == 2
    assert len(searches[0].passes) + len(searches[0].fails) == 2


@pytest.mark.parametrize("figures, reason", [
    ({"setup_pin_max_ns": 0.4, "setup_pin_min_ns": 0.4}, "setup_ok was not printed"),
    ({"setup_ok": 0.5, "setup_pin_max_ns": 0.4, "setup_pin_min_ns": 0.4}, "not 0 or 1"),
    ({"setup_ok": 1, "setup_pin_min_ns": 0.4}, "setup_pin_max_ns was not printed"),
])
def test_run_without_a_clean_verdict_is_an_error(figures, reason):
    searches = [Search("setup", "setup_ns", "X", *BOUNDS["setup"])]
    with pytest.raises(RunError, match=reason):
        bisect(searches, lambda step, values: ("run1", figures), 6)
    assert not searches[0].passes and not searches[0].fails


def test_steps_are_bounded():
    searches = [Search("setup", "setup_ns", "X", *BOUNDS["setup"])]
    with pytest.raises(ValueError):
        bisect(searches, threshold_runs({"setup": 0.3}, []), MAX_STEPS + 1)


def test_figures_are_read_once_each(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("wrong read: port A\nsetup_ok = 1\nsetup_pin_max_ns = 0.5\n")
    assert read_figures(path) == {"setup_ok": 1, "setup_pin_max_ns": 0.5}
    path.write_text("setup_ok = 1\nsetup_ok = 0\n")
    with pytest.raises(RunError, match="printed twice"):
        read_figures(path)
    with pytest.raises(RunError, match="cannot read"):
        read_figures(tmp_path / "missing.log")


# runs through signoff

FAKE_SIGNOFF = """#!/bin/sh
# stands in for signoff sim: $9 is the out folder
mode=$(cat "{mode}")
out="$9"
mkdir -p "$out/spec/pin_read/tt_x"
touch "$out/spec/pin_read/tt_x/run.log"
case "$mode" in
  crash) echo "pin_read tt: ngspice: Error"; exit 1;;
  quiet) echo "pin_read tt: no line 'name = number' was printed";;
  *) printf 'setup_ok = %s\\nsetup_pin_max_ns = 0.5\\nsetup_pin_min_ns = 0.5\\nhold_ok = 1\\nhold_pin_max_ns = 0.1\\nhold_pin_min_ns = 0.1\\n' "$mode" \\
       > "$out/spec/pin_read/tt_x/post.log";;
esac
"""


@pytest.mark.parametrize("mode, reason", [("crash", "exited with 1"), ("quiet", "post.log: cannot read")])
def test_failed_signoff_run_stops_the_search(tmp_path, monkeypatch, mode, reason):
    (tmp_path / "bin").mkdir()
    (tmp_path / "mode").write_text(mode)
    fake = tmp_path / "bin" / "signoff"
    fake.write_text(FAKE_SIGNOFF.format(mode=tmp_path / "mode"))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    (tmp_path / "out" / "runs").mkdir(parents=True)

    import threading
    runner = Runner(tmp_path / "out", threading.Event())
    point = pin_timing.POINTS[-1]
    with pytest.raises(RunError, match=reason):
        characterise(READ, [point], 6, runner)
    assert len(runner.steps) == 1

    # the same fake with a verdict runs every step
    (tmp_path / "mode").write_text("1")
    runner = Runner(tmp_path / "out", threading.Event())
    results = characterise(READ, [point], 4, runner)
    assert len(runner.steps) == 4
    assert [search.result()[0]["run"] for _, search in results] == ["read.tt.4", "read.tt.4"]


# results page

def test_page_takes_the_worst_designated_corner():
    rows = []
    for group in ("RA, RB", "WA", "D", "WE"):
        for index, point in enumerate(pin_timing.POINTS):
            for kind in ("setup", "hold"):
                # ff_hot at -40 C has the largest set-up, which the datasheet must not take
                figure = {"setup": 0.1 * index + (1.0 if point.name == "ff_hot_-40" else 0), "hold": -0.01 * index}[kind]
                rows.append({"input": group, "kind": kind, "point": point.name, "corner": point.label,
                             "figure_ns": figure, "run": f"{point.name}.{kind}", "failing_pin_ns": figure - 0.03,
                             "failing_run": "x"})
    page = pin_timing.markdown(rows, 6, 60, 1800, "abc1234")
    assert "| D | 0.400 | tt, 27 C | -0.020 | ff_hot, -40 C |" in page
    assert "least margin is 20 ps, on RA, RB at ff_hot, -40 C" in page
    assert "commit abc1234" in page and "60 runs took 30.0 CPU-minutes" in page


def test_constrained_fall_window_reads_sleeps_own_maximum_delay():
    text = ("set_input_delay -clock CLK -max 2.0 $inputs\n"
            "set_input_delay -clock CLK -max 3.5 [get_ports SLEEP]\n"
            "set_input_delay -clock CLK -min -0.90 [get_ports SLEEP]\n")
    assert pin_timing.constrained_fall_window(text) == pytest.approx(3.5)
    assert 2.0 < pin_timing.constrained_fall_window(pin_timing.CONSTRAINTS.read_text()) < 4.5
    with pytest.raises(pin_timing.MeasureError):
        pin_timing.constrained_fall_window("set_input_delay -clock CLK -max 2.0 $inputs\n")
    with pytest.raises(pin_timing.MeasureError):
        pin_timing.constrained_fall_window(text + text)
