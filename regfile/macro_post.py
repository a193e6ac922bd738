"""Whole macro figures."""

import os
from pathlib import Path

from regfile.pin_timing import CONSTRAINTS, constrained_hold
from regfile.waves import (MeasureError, clock_edges, crossings, edge_near, env_float, field_float, field_int,
                           main, read_table, read_wave, run_file, value_at, window_mean)

SAMPLE_DELAY = 4.5e-9
KINDS = ("function",)
HALF_PERIOD = 5e-9


def read_expect(path, kinds=KINDS):
    rows = []
    for row in read_table(path, ["kind", "edge_ns", "port", "word", "value"]):
        kind = row["kind"].lower()
        if kind not in kinds:
            raise MeasureError(f"{path}: line {row['line']}: kind {row['kind']!r} is not one of {', '.join(kinds)}")
        port = row["port"].upper()
        if port not in ("A", "B"):
            raise MeasureError(f"{path}: line {row['line']}: port {row['port']!r} is not A or B")
        rows.append({
            "line": row["line"],
            "kind": kind,
            "edge": field_float(path, row, "edge_ns") * 1e-9,
            "port": port,
            "word": field_int(path, row, "word", 0, 15),
            "value": field_int(path, row, "value", 0, 0xFFFF),
        })
    for kind in kinds:
        if not any(row["kind"] == kind for row in rows):
            raise MeasureError(f"{path}: no row of kind {kind}")
    return rows


def read_windows(path, single=("power",), several=()):
    """Windows by name: each of single exactly once, each of several at least once."""
    windows = {name: [] for name in single + several}
    for row in read_table(path, ["name", "start_ns", "end_ns"]):
        name = row["name"].lower()
        if name not in windows:
            raise MeasureError(f"{path}: line {row['line']}: window {row['name']!r} is not one of {', '.join(windows)}")
        start = field_float(path, row, "start_ns") * 1e-9
        end = field_float(path, row, "end_ns") * 1e-9
        if not start < end:
            raise MeasureError(f"{path}: line {row['line']}: window ends before it starts")
        windows[name].append((start, end))
    for name in single:
        if len(windows[name]) != 1:
            raise MeasureError(f"{path}: {len(windows[name])} {name} windows, expected one")
    for name in several:
        if not windows[name]:
            raise MeasureError(f"{path}: no {name} window")
    return windows


def word_errors(wave, row, edges, vdd):
    """Number of bits of one read that are wrong at either sample."""
    time = wave.time
    edge, following = edge_near(edges, row["edge"])
    wrong = []
    for bit in range(16):
        output = wave[f"v(q{row['port'].lower()}{bit})"]
        expect = (row["value"] >> bit) & 1
        levels = [int(value_at(time, output, when) > vdd / 2) for when in (edge + SAMPLE_DELAY, following)]
        if any(level != expect for level in levels):
            wrong.append(bit)
    if wrong:
        print(f"wrong {row['kind']} read: port {row['port']} word {row['word']} at the {row['edge'] * 1e9:g} ns edge, "
              f"bits {' '.join(str(bit) for bit in wrong)}", flush=True)
    return len(wrong)


def count_errors(wave, expect, kinds, vdd):
    """Wrong bits of every expected read, by kind."""
    edges = clock_edges(wave, vdd)
    errors = dict.fromkeys(kinds, 0)
    for row in expect:
        try:
            errors[row["kind"]] += word_errors(wave, row, edges, vdd)
        except MeasureError as error:
            raise MeasureError(f"expected read on line {row['line']}: {error}")
    return errors


def delivered_current(wave):
    """Current that VMACRO delivers to the macro.

    ngspice gives a source's branch current as flowing into its positive node, so the
    delivered current is its negative."""
    return -wave["i(vmacro)"]


def guaranteed_lead(path=CONSTRAINTS):
    """How far ahead of a rising edge of CLK SLEEP may move, from its hold in the flow's constraints."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    hold = constrained_hold(text)
    if hold >= 0:
        raise MeasureError(f"{path}: SLEEP's hold is {hold:g} ns, and the benches move SLEEP before the edge")
    return -hold * 1e-9


def sleep_lead(time, clock, sleep, vdd, limit):
    """Largest lead of a SLEEP change at the pin over the rising edge of CLK that follows it.

    Only changes in the half period before an edge count, because the benches move SLEEP just
    ahead of the edge that must not see it. Changes before the first edge are the power-up."""
    rises = crossings(time, clock, vdd / 2, "rise")
    if len(rises) == 0:
        raise MeasureError("v(clk) has no rising crossing")
    changes = crossings(time, sleep, vdd / 2)
    leads = []
    for change in changes[changes > rises[0]]:
        later = rises[rises > change]
        if len(later) and later[0] - change < HALF_PERIOD:
            leads.append(float(later[0] - change))
    if not leads:
        raise MeasureError("SLEEP never changes in the half period before a rising edge of CLK")
    lead = max(leads)
    print(f"SLEEP leads {len(leads)} rising edges of CLK at the pins, by {min(leads) * 1e9:.3f} to "
          f"{lead * 1e9:.3f} ns", flush=True)
    if lead > limit:
        raise MeasureError(f"SLEEP changes {lead * 1e9:.3f} ns before a rising edge of CLK, earlier than "
                           f"its hold of -{limit * 1e9:.2f} ns allows")
    return lead


def measure():
    vdd = env_float("SIGNOFF_VDD")
    limit = guaranteed_lead()
    expect = read_expect(os.environ.get("MACRO_EXPECT") or "benches/macro_expect.csv")
    windows = read_windows(os.environ.get("MACRO_WINDOWS") or "benches/macro_windows.csv")
    wave = read_wave(run_file("macro_wave.txt"))
    errors = count_errors(wave, expect, KINDS, vdd)

    # check that SLEEP moves no earlier than its hold allows
    lead = sleep_lead(wave.time, wave["v(clk)"], wave["v(sleep)"], vdd, limit)

    # average power
    start, end = windows["power"][0]
    power = vdd * window_mean(wave.time, delivered_current(wave), start, end)

    return [("errors", errors["function"]), ("power_mw", power * 1e3), ("sleep_lead_ns", lead * 1e9)]


if __name__ == "__main__":
    main("macro_post", measure)
