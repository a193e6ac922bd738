"""Write time and write hold."""

import os

import numpy as np

from regfile.waves import (MeasureError, clock_edges, crossings, env_float, field_float, field_int, main,
                           read_table, read_wave, run_file, value_at)

FAILED_WRITE = 10e-9
HOLD_SHARE = 0.1


def read_cases(path):
    cases = []
    for row in read_table(path, ["edge_ns", "row", "bit", "expect", "previous_row"]):
        previous = None
        if row["previous_row"]:
            previous = field_int(path, row, "previous_row", 0, 15)
            if previous == field_int(path, row, "row", 0, 15):
                raise MeasureError(f"{path}: line {row['line']}: previous_row is the row itself")
        cases.append({
            "line": row["line"],
            "edge": field_float(path, row, "edge_ns") * 1e-9,
            "row": field_int(path, row, "row", 0, 15),
            "bit": field_int(path, row, "bit", 0, 15),
            "expect": field_int(path, row, "expect", 0, 1),
            "previous": previous,
        })
    return cases


def arrival(time, value, start, level, rising):
    """First time from start on at which the node is past level, or None."""
    now = np.interp(start, time, value)
    if (now >= level) if rising else (now <= level):
        return start
    times = crossings(time, value, level, "rise" if rising else "fall")
    times = times[times > start]
    return float(times[0]) if len(times) else None


def write_time(wave, case, vdd):
    """Write time of one case in seconds, and whether the write failed."""
    time = wave.time
    wordline = wave[f"v(wwl{case['row']})"]
    q = wave[f"v(q{case['row']}_{case['bit']})"]
    qb = wave[f"v(qb{case['row']}_{case['bit']})"]

    # find this and the next wordline rise
    rises = crossings(time, wordline, vdd / 2, "rise")
    rises = rises[rises > case["edge"] - 1e-9]
    if len(rises) == 0:
        raise MeasureError(f"v(wwl{case['row']}) does not rise after {case['edge'] * 1e9 - 1:g} ns")
    start = float(rises[0])
    deadline = float(rises[1]) if len(rises) > 1 else float(time[-1])

    # wait for both nodes to reach their rails
    # A cell that already holds the new data at the wordline rise measures no
    # write and would read 0 ns, so such a case is an error in the case file.
    high, low = 0.9 * vdd, 0.1 * vdd
    held = np.interp(start, time, q)
    if (held >= high) if case["expect"] else (held <= low):
        raise MeasureError(f"v(q{case['row']}_{case['bit']}) already holds {case['expect']} when v(wwl{case['row']}) "
                           f"rises at {start * 1e9:.3f} ns")
    if case["expect"]:
        q_done = arrival(time, q, start, high, True)
        qb_done = arrival(time, qb, start, low, False)
    else:
        q_done = arrival(time, q, start, low, False)
        qb_done = arrival(time, qb, start, high, True)
    if q_done is None or qb_done is None or max(q_done, qb_done) > deadline:
        print(f"failed write: row {case['row']} bit {case['bit']} to {case['expect']} after the "
              f"{case['edge'] * 1e9:g} ns edge is not complete by {deadline * 1e9:.3f} ns", flush=True)
        return FAILED_WRITE, True
    return max(q_done, qb_done) - start, False


def write_hold(wave, case, edges, vdd):
    """Time from the previous row's wordline falling through 10% of the supply to the
    first 10% movement of either write bitline of the bit, after the edge that ends it."""
    time = wave.time
    row = case["previous"]
    wordline = wave[f"v(wwl{row})"]
    pair = [wave[f"v(wbl{case['bit']})"], wave[f"v(wblb{case['bit']})"]]

    # find the edge between the two writes
    before = edges[edges < case["edge"]]
    if len(before) == 0:
        raise MeasureError(f"no rising edge of v(clk) before {case['edge'] * 1e9:g} ns")
    edge = float(before[-1])
    if value_at(time, wordline, edge) < vdd / 2:
        raise MeasureError(f"v(wwl{row}) is not high at the {edge * 1e9:.3f} ns edge")

    # find the wordline fall
    falls = crossings(time, wordline, HOLD_SHARE * vdd, "fall")
    falls = falls[falls > edge]
    if len(falls) == 0:
        raise MeasureError(f"v(wwl{row}) does not fall after the {edge * 1e9:.3f} ns edge")

    # find the first bitline movement
    moves = []
    for line in pair:
        level = value_at(time, line, edge)
        for target, direction in ((level - HOLD_SHARE * vdd, "fall"), (level + HOLD_SHARE * vdd, "rise")):
            times = crossings(time, line, target, direction)
            moves += list(times[times > edge][:1])
    if not moves:
        raise MeasureError(f"bit {case['bit']}'s write bitlines do not move after the {edge * 1e9:.3f} ns edge")
    return min(moves) - float(falls[0])


def measure():
    vdd = env_float("SIGNOFF_VDD")
    cases = read_cases(os.environ.get("WRITE_CASES") or "benches/write_cases.csv")
    wave = read_wave(run_file("write_wave.txt"))
    edges = clock_edges(wave, vdd)

    worst = 0.0
    failed = 0
    for case in cases:
        try:
            delay, failure = write_time(wave, case, vdd)
        except MeasureError as error:
            raise MeasureError(f"case on line {case['line']}: {error}")
        worst = max(worst, delay)
        failed += failure

    # time the wordline fall against the next data
    print("timing write hold", flush=True)
    holds = []
    for case in cases:
        if case["previous"] is None:
            continue
        try:
            holds.append(write_hold(wave, case, edges, vdd))
        except MeasureError as error:
            raise MeasureError(f"case on line {case['line']}: {error}")
    if not holds:
        raise MeasureError("no case has a previous_row, so write hold is not measured")
    return [("write_ns", worst * 1e9), ("failed_writes", failed), ("write_hold_ns", min(holds) * 1e9)]


if __name__ == "__main__":
    main("write_post", measure)
