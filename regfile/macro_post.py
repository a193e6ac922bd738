"""Whole macro figures."""

import os

from regfile.waves import (MeasureError, clock_edges, crossings, edge_near, env_float, field_float,
                           field_int, main, read_table, read_wave, run_file, value_at, window,
                           window_mean)

SAMPLE_DELAY = 4.5e-9
KINDS = ("function", "wake", "retention")
SLEEP_TAIL = 200e-9
SLEEP_EARLIER = 500e-9
SETTLE_SPAN = 1e-6
SETTLE_VOLTS = 5e-3
SETTLE_CHANGE = 0.03
# A change below 20 nA, 1% of the stretch limit, counts as settled however small the current.
SETTLE_FLOOR = 20e-9


def read_expect(path):
    rows = []
    for row in read_table(path, ["kind", "edge_ns", "port", "word", "value"]):
        kind = row["kind"].lower()
        if kind not in KINDS:
            raise MeasureError(f"{path}: line {row['line']}: kind {row['kind']!r} is not one of {', '.join(KINDS)}")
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
    for kind in KINDS:
        if not any(row["kind"] == kind for row in rows):
            raise MeasureError(f"{path}: no row of kind {kind}")
    return rows


def read_windows(path):
    windows = {"power": [], "sleep": [], "wake": []}
    for row in read_table(path, ["name", "start_ns", "end_ns"]):
        name = row["name"].lower()
        if name not in windows:
            raise MeasureError(f"{path}: line {row['line']}: window {row['name']!r} is not power, sleep or wake")
        start = field_float(path, row, "start_ns") * 1e-9
        end = field_float(path, row, "end_ns") * 1e-9
        if not start < end:
            raise MeasureError(f"{path}: line {row['line']}: window ends before it starts")
        windows[name].append((start, end))
    for name in ("power", "sleep"):
        if len(windows[name]) != 1:
            raise MeasureError(f"{path}: {len(windows[name])} {name} windows, expected one")
    if not windows["wake"]:
        raise MeasureError(f"{path}: no wake window")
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


def sleep_current(time, current, vddp, start, end):
    """Mean delivered current at the end of the sleep window, once it has settled."""
    if end - start < SETTLE_SPAN:
        raise MeasureError(f"sleep window is {(end - start) * 1e9:g} ns long, shorter than {SETTLE_SPAN * 1e9:g} ns")

    # check VDDP and current settled
    _, supply = window(time, vddp, end - SETTLE_SPAN, end)
    movement = float(supply.max() - supply.min())
    last = window_mean(time, current, end - SLEEP_TAIL, end)
    earlier = window_mean(time, current, end - SLEEP_EARLIER - SLEEP_TAIL, end - SLEEP_EARLIER)
    change = abs(last - earlier) / abs(last) if last else float("inf")
    if movement >= SETTLE_VOLTS or (change >= SETTLE_CHANGE and abs(last - earlier) >= SETTLE_FLOOR):
        raise MeasureError(f"sleep window not settled: VDDP moved {movement * 1e3:.2f} mV over the last "
                           f"{SETTLE_SPAN * 1e9:g} ns, current changed {change * 100:.2f}% in "
                           f"{SLEEP_EARLIER * 1e9:g} ns")
    return last


def wake_time(time, sleep, ready, start, end, vdd):
    """SLEEP falling to READY rising inside one wake window."""
    falls = crossings(time, sleep, vdd / 2, "fall")
    falls = falls[(falls >= start) & (falls <= end)]
    if len(falls) == 0:
        raise MeasureError(f"v(sleep) does not fall in the wake window from {start * 1e9:g} ns")
    rises = crossings(time, ready, vdd / 2, "rise")
    rises = rises[(rises > falls[0]) & (rises <= end)]
    if len(rises) == 0:
        raise MeasureError(f"v(ready) does not rise in the wake window from {start * 1e9:g} ns")
    return float(rises[0] - falls[0])


def measure():
    vdd = env_float("SIGNOFF_VDD")
    expect = read_expect(os.environ.get("MACRO_EXPECT") or "benches/macro_expect.csv")
    windows = read_windows(os.environ.get("MACRO_WINDOWS") or "benches/macro_windows.csv")
    wave = read_wave(run_file("macro_wave.txt"))
    time = wave.time

    # ngspice gives a source's branch current as flowing into its positive
    # node, so the current that VMACRO delivers to the macro is its negative.
    current = -wave["i(vmacro)"]

    # count wrong bits by kind
    edges = clock_edges(wave, vdd)
    errors = dict.fromkeys(KINDS, 0)
    for row in expect:
        try:
            errors[row["kind"]] += word_errors(wave, row, edges, vdd)
        except MeasureError as error:
            raise MeasureError(f"expected read on line {row['line']}: {error}")

    # average power
    start, end = windows["power"][0]
    power = vdd * window_mean(time, current, start, end)

    # take the sleep current
    start, end = windows["sleep"][0]
    asleep = sleep_current(time, current, wave["v(vddp)"], start, end)

    # find wake time and inrush
    ready = 0.0
    inrush = float("-inf")
    for start, end in windows["wake"]:
        ready = max(ready, wake_time(time, wave["v(sleep)"], wave["v(ready)"], start, end, vdd))
        inrush = max(inrush, float(window(time, current, start, end)[1].max()))

    return [
        ("errors", errors["function"]),
        ("wake_errors", errors["wake"]),
        ("retention_errors", errors["retention"]),
        ("power_mw", power * 1e3),
        ("sleep_ua", asleep * 1e6),
        ("ready_ns", ready * 1e9),
        ("inrush_ma", inrush * 1e3),
    ]


if __name__ == "__main__":
    main("macro_post", measure)
