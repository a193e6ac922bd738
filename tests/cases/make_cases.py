"""Synthetic wave files for the measurement tests."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
NS = 1e-9


def ramp(start, end, low, high):
    """Two breakpoints of a linear ramp."""
    return [(start, low), (end, high)]


def clock(rises, end, ramp_ns=0.1, period_ns=10.0, highs=None):
    """A clock whose rising 50% crossings fall exactly on the given times.

    highs gives the high phase of some edges, where it is not half the period."""
    points = [(0.0, 0.0)]
    half = ramp_ns / 2
    for rise in rises:
        high = (highs or {}).get(rise, period_ns / 2)
        points += [(rise - half, 0.0), (rise + half, VDD), (rise + high - half, VDD),
                   (rise + high + half, 0.0)]
    return points + [(end, 0.0)]


def bus(bits, value_of, changes, end):
    """Sixteen outputs from a list of (time, word, ramp) changes, with per-bit overrides.

    value_of(bit, time) may return a level that replaces the word's bit."""
    signals = {}
    for bit in range(bits):
        points = [(0.0, 0.0)]
        for time, word, width in changes:
            level = VDD * ((word >> bit) & 1)
            points += [(time - width / 2, points[-1][1]), (time + width / 2, level)]
        signals[bit] = value_of(bit, points + [(end, points[-1][1])])
    return signals


def write_wave(path, signals, extra_times=()):
    """Sample piecewise-linear signals on the union of their breakpoints and write them as wrdata does."""
    times = set(extra_times)
    for points in signals.values():
        times.update(time for time, _ in points)
    times = np.array(sorted(times))
    columns = [times * NS]
    for name, points in signals.items():
        point_times = np.array([time for time, _ in points])
        values = np.array([value for _, value in points])
        if name.startswith("i("):
            values = values * 1e-3
        columns.append(np.interp(times, point_times, values))
    names = ["time"] + list(signals)
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<13} " for name in names).rstrip() + "\n")
        for row in np.array(columns).T:
            stream.write(" " + " ".join(f"{value: .6e}" for value in row) + "\n")
    print(f"wrote {os.path.relpath(path)} ({len(times)} rows)")


def macro_case():
    """A cold wake, reads, a power window, 1.3 us of sleep, a second wake and reads.

    VDDP is 0 V at the 10 ns falling edge, which starts the first wake.

    Known figures: power 1.8 mW (0.5 mA then 1.5 mA, sampled densely in the
    first half), sleep 5.0 uA, ready 10.8 ns and 10.85 ns, inrush 8 mA (a 12 mA
    spike at 85 ns lies outside every wake window), three function errors
    (B0 at 45 ns wrong at both samples, A3 at 55 ns late, B7 at 65 ns glitch
    at the next edge), no wake error, one retention error (B15 at 1465 ns), and SLEEP
    falling 0.8 ns and 0.85 ns before the 15 ns and 1455 ns edges.

    ISO is high from the start to 26 ns and from 96 ns to 1466 ns, and every output falls
    at 96.15 ns, 0.15 ns after ISO's 50% point. The writes of the 25 ns and 1465 ns edges raise
    WWL5 and WWL7 in their low phases, and those of the 35 ns and 85 ns edges WWL3 and WWL9,
    which falls from 95.3 ns to 95.5 ns, after the 95 ns edge."""
    end = 1512.0
    rises = [5 + 10 * k for k in range(10)] + [1455 + 10 * k for k in range(6)]
    checkerboard, inverse = 0xAAAA, 0x5555

    def port_a(bit, points):
        if bit == 3:
            # delay bit 3 after the 55 ns edge
            points = [(t + 5 if 55 < t < 57 else t, v) for t, v in points]
        return points

    def port_b(bit, points):
        if bit == 0:
            # hold bit 0 low from 46 to 58 ns
            points = sorted(points + [(45.9, VDD), (46.1, 0), (57.9, 0), (58.1, VDD)])
        if bit == 7:
            # glitch bit 7 across the 75 ns edge
            points = sorted(points + [(73.9, 0), (74.1, VDD), (75.9, VDD), (76.1, 0)])
        if bit == 15:
            # hold bit 15 high until 1474 ns
            points = sorted(points + [(1465.9, 0), (1466.1, VDD), (1473.9, VDD), (1474.1, 0)])
        return points

    port_a_changes = [(26, checkerboard, 0.2), (56, inverse, 0.2), (96.15, 0, 0.2), (1466, checkerboard, 0.2)]
    port_b_changes = [(26, inverse, 0.2), (96.15, 0, 0.2), (1466, inverse, 0.2)]
    signals = {
        "v(clk)": clock(rises, end),
        "v(sleep)": [(0, VDD)] + ramp(14.1, 14.3, VDD, 0) + ramp(99.9, 100.1, 0, VDD)
                    + ramp(1454.05, 1454.25, VDD, 0) + [(end, 0)],
        "v(ready)": [(0, 0)] + ramp(24.9, 25.1, 0, VDD) + ramp(104.9, 105.1, VDD, 0)
                    + ramp(1464.9, 1465.1, 0, VDD) + [(end, VDD)],
        "v(vddp)": [(0, 0)] + ramp(12, 16, 0, VDD) + [(105, VDD), (200, 0.5), (300, 0.31), (400, 0.302),
                                                       (1400, 0.300), (1448, 0.300)]
                   + ramp(1448.5, 1452, 0.300, VDD) + [(end, VDD)],
        "v(xdut.iso)": [(0, VDD)] + ramp(25.9, 26.1, VDD, 0) + ramp(95.9, 96.1, 0, VDD)
                       + ramp(1465.9, 1466.1, VDD, 0) + [(end, 0)],
    }
    pulses = {5: (30.1, 34.9), 3: (40.1, 44.9), 9: (90.1, 95.3), 7: (1470.1, 1474.9)}
    for row in range(16):
        points = [(0, 0)]
        if row in pulses:
            rise, fall = pulses[row]
            points += ramp(rise, rise + 0.2, 0, VDD) + ramp(fall, fall + 0.2, VDD, 0)
        signals[f"v(xdut.xcore.wwl{row})"] = points + [(end, 0)]
    for bit, points in bus(16, port_a, port_a_changes, end).items():
        signals[f"v(qa{bit})"] = points
    for bit, points in bus(16, port_b, port_b_changes, end).items():
        signals[f"v(qb{bit})"] = points

    # write the supply current in mA, negative as ngspice gives it
    delivered = ([(0, 0.001), (12, 0.001), (13, 8.0), (16, 0.5), (59.9, 0.5), (60.1, 1.5), (80, 1.5),
                  (80.1, 0.5), (84.9, 0.5), (85, 12.0), (85.1, 0.5), (100, 0.5), (200, 0.05),
                  (300, 0.006), (600, 0.00505), (900, 0.00505), (1100, 0.005), (1448, 0.005),
                  (1449, 6.0), (1452, 0.5), (end, 0.5)])
    signals["i(vmacro)"] = [(time, -current) for time, current in delivered]

    # The macro and sleep benches share one wave, each with its own expected reads and windows.
    dense = np.arange(40.0, 60.0, 1.0)
    for bench in ("macro", "sleep"):
        os.makedirs(os.path.join(HERE, bench), exist_ok=True)
        write_wave(os.path.join(HERE, bench, f"{bench}_wave.txt"), signals, dense)


if __name__ == "__main__":
    macro_case()
