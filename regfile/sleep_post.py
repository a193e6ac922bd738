"""Sleep, wake and retention figures."""

import os

import numpy as np

from regfile.macro_post import (HALF_PERIOD, count_errors, delivered_current, guaranteed_lead, read_expect,
                                read_windows, sleep_lead)
from regfile.waves import (MeasureError, crossings, env_float, main, read_wave, run_file, value_at,
                           window, window_mean)

KINDS = ("wake", "retention")
SLEEP_TAIL = 200e-9
SLEEP_EARLIER = 500e-9
SETTLE_SPAN = 1e-6
SETTLE_VOLTS = 5e-3
SETTLE_CHANGE = 0.03
# A change below 20 nA, 1% of the stretch limit, counts as settled however small the current.
SETTLE_FLOOR = 20e-9
COLD_VOLTS = 0.1
ISOLATED = 0.1
# The output NOR takes a high output under 10% of the supply within 0.23 ns of ISO's 50% point
# at every corner (fs_hot, 23 fF, ISO ramping in 0.4 ns).
OUTPUT_FALL = 0.3e-9
WORDLINES = tuple(f"v(xdut.xcore.wwl{row})" for row in range(16))
OUTPUTS = tuple(f"v(q{port}{bit})" for port in "ab" for bit in range(16))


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


def cold_start(time, clock, vddp, start, end, vdd):
    """VDDP at the falling edge that turns segment 1 on, which must find it discharged."""
    falls = crossings(time, clock, vdd / 2, "fall")
    falls = falls[(falls >= start) & (falls <= end)]
    if len(falls) != 1:
        raise MeasureError(f"v(clk) falls {len(falls)} times in the cold window from {start * 1e9:g} ns, expected once")
    level = value_at(time, vddp, float(falls[0]))
    if level >= COLD_VOLTS:
        raise MeasureError(f"the cold wake is not cold: v(vddp) is {level * 1e3:.1f} mV at the "
                           f"{falls[0] * 1e9:.3f} ns falling edge, not below {COLD_VOLTS * 1e3:g} mV")
    return level


def isolated(time, wave, names, start, end, vdd, what, up=None):
    """Check that none of the named lines rises above 10% of the supply in [start, end].

    With up, a line may start the window high, as the last write's wordline does at a sleep
    edge, and counts from the first time that it is under 10%, which must be no later than up."""
    limit = ISOLATED * vdd
    peak = None
    falls = []
    for name in names:
        times, values = window(time, wave[name], start, end)
        first = 0
        if up is not None:
            low = np.nonzero(values <= limit)[0]
            if len(low) == 0 or times[low[0]] > up:
                raise MeasureError(f"{name} is still above {ISOLATED * 100:g}% of the supply when ISO is up at "
                                   f"{up * 1e9:.3f} ns")
            first = int(low[0])
            if first:
                falls.append(f"{name} falling until {times[first] * 1e9:.3f} ns")
        index = first + int(np.argmax(values[first:]))
        if peak is None or values[index] > peak[1]:
            peak = (name, float(values[index]), float(times[index]))
    name, level, when = peak
    print(f"{what}: {len(names)} lines low from {start * 1e9:.3f} to {end * 1e9:.3f} ns"
          f"{''.join(f', {fall}' for fall in falls)}, highest {name} at {level * 1e3:.1f} mV", flush=True)
    if level > limit:
        raise MeasureError(f"{name} reaches {level:.3f} V at {when * 1e9:.3f} ns, above {ISOLATED * 100:g}% of "
                           f"the supply while the {what} must be isolated ({start * 1e9:.3f} to {end * 1e9:.3f} ns)")


def iso_up(time, iso, start, vdd):
    """When ISO stands at half the supply or above, at or after start and within half a period of it."""
    if value_at(time, iso, start) >= vdd / 2:
        return start
    rises = crossings(time, iso, vdd / 2, "rise")
    rises = rises[(rises > start) & (rises <= start + HALF_PERIOD)]
    if len(rises) == 0:
        raise MeasureError(f"v(xdut.iso) does not rise within {HALF_PERIOD * 1e9:g} ns of {start * 1e9:.3f} ns")
    return float(rises[0])


def measure():
    vdd = env_float("SIGNOFF_VDD")
    expect = read_expect(os.environ.get("SLEEP_EXPECT") or "benches/sleep_expect.csv", KINDS)
    windows = read_windows(os.environ.get("SLEEP_WINDOWS") or "benches/sleep_windows.csv",
                           single=("sleep", "cold"), several=("wake", "outputs", "wordlines"))
    limit = guaranteed_lead()
    wave = read_wave(run_file("sleep_wave.txt"))
    time = wave.time
    current = delivered_current(wave)
    errors = count_errors(wave, expect, KINDS, vdd)

    # check that SLEEP moves no earlier than its hold allows
    lead = sleep_lead(time, wave["v(clk)"], wave["v(sleep)"], vdd, limit)

    # check the write wordlines and the outputs while isolated
    iso = wave["v(xdut.iso)"]
    for start, end in windows["wordlines"]:
        isolated(time, wave, WORDLINES, start, end, vdd, "write wordlines", up=iso_up(time, iso, start, vdd))
    for start, end in windows["outputs"]:
        isolated(time, wave, OUTPUTS, iso_up(time, iso, start, vdd) + OUTPUT_FALL, end, vdd, "outputs")

    # check the first wake starts cold
    start, end = windows["cold"][0]
    cold = cold_start(time, wave["v(clk)"], wave["v(vddp)"], start, end, vdd)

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
        ("wake_errors", errors["wake"]),
        ("retention_errors", errors["retention"]),
        ("sleep_ua", asleep * 1e6),
        ("ready_ns", ready * 1e9),
        ("inrush_ma", inrush * 1e3),
        ("cold_vddp_mv", cold * 1e3),
        ("sleep_lead_ns", lead * 1e9),
    ]


if __name__ == "__main__":
    main("sleep_post", measure)
