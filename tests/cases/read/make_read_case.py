"""Read waves for the post tests, synthetic and cut from a run."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from make_cases import VDD, clock, ramp, write_wave  # noqa: E402


def read_case():
    """Read outputs against a clock at 5, 15, 25 and 35 ns, READY raised by the 5 ns edge.

    Known access times: A0 at 5 ns 2.5 ns, B15 at 5 ns 3.0 ns (glitch, last
    crossing), A5 at 15 ns 3.2 ns, A0 at 35 ns 2.9 ns (no next edge), B0 at
    25 ns wrong at 29.5 ns.

    Known output hold: 0.29 ns, A5 dipping from 25.2 ns at the 25 ns edge. A0
    dips from 15.3 ns, 0.42 ns after its edge, and B15 leaves 0 at 5.21 ns,
    0.21 ns after the ready edge, which does not count.

    Known write bitline flips: WBL15 falls through the mid-supply 1.5 ns after the 5 ns edge
    and rises 2.9 ns after the 15 ns edge.

    Known aggressor lead: A15 reads a 1 at the 15 ns edge in 2.0 ns, RBLA15 crossing the
    mid-supply 1.2 ns after the edge, while the rising WBL15 reaches 10% of the supply 2.5 ns
    after it, so the only opposing case is 1.3 ns late."""
    end = 46.0
    signals = {
        "v(clk)": clock([5, 15, 25, 35], end),
        "v(ready)": [(0, 0)] + ramp(5.2, 5.4, 0, VDD) + [(end, VDD)],
        "v(qa0)": ([(0, 0)] + ramp(7.0, 8.0, 0, VDD) + ramp(15.3, 15.7, VDD, 1.2) + ramp(15.7, 16.1, 1.2, VDD)
                   + ramp(37.4, 38.4, VDD, 0) + [(end, 0)]),
        "v(qa5)": ([(0, 0)] + ramp(17.7, 18.7, 0, VDD) + ramp(25.2, 25.6, VDD, 1.0) + ramp(25.6, 26.0, 1.0, VDD)
                   + [(end, VDD)]),
        "v(qb0)": [(0, 0)] + ramp(30.0, 31.0, 0, VDD) + [(end, VDD)],
        "v(qb15)": [(0, 0)] + ramp(5.1, 6.2, 0, VDD) + ramp(7.8, 8.2, VDD, 0) + [(end, 0)],
        "v(xdut.xcore.wbl15)": [(0, VDD)] + ramp(6.0, 7.0, VDD, 0) + ramp(17.4, 18.4, 0, VDD) + [(end, VDD)],
        "v(qa15)": [(0, 0)] + ramp(16.5, 17.5, 0, VDD) + [(end, VDD)],
        "v(xdut.xcore.rbla15)": [(0, VDD)] + ramp(15.7, 16.7, VDD, 0) + ramp(20.0, 20.2, 0, VDD) + [(end, VDD)],
    }
    write_wave(os.path.join(HERE, "read_wave.txt"), signals)


def aggressor_case(name, rise_ns):
    """Port B reads a 1 on bit 13 at the 5 ns ready edge and at the 15 ns edge.

    RBLB13 crosses the mid-supply 1.0 ns after each edge. WBL13 rises from 0 V at the ready
    edge and reaches 10% of the supply at rise_ns. WBLB13 falls to 0.1 V and then rises at
    the 15 ns edge, reaching 10% of the supply above 0.1 V at 15.3 ns, a lead of 0.7 ns.

    Known access: 2.2 ns on the ready edge and 1.7 ns on the 15 ns edge, QB13 dipping there
    from 15.8 ns for an output hold of 0.82 ns."""
    end = 26.0
    start = rise_ns - 0.1
    signals = {
        "v(clk)": clock([5, 15], end),
        "v(ready)": [(0, 0)] + ramp(5.2, 5.4, 0, VDD) + [(end, VDD)],
        "v(qb13)": ([(0, 0)] + ramp(7.0, 7.4, 0, VDD) + ramp(15.8, 16.0, VDD, 0) + ramp(16.6, 16.8, 0, VDD)
                    + [(end, VDD)]),
        "v(xdut.xcore.rblb13)": ([(0, VDD)] + ramp(5.5, 6.5, VDD, 0) + ramp(10.0, 10.2, 0, VDD)
                                 + ramp(15.6, 16.4, VDD, 0) + ramp(20.0, 20.2, 0, VDD) + [(end, VDD)]),
        "v(xdut.xcore.wbl13)": [(0, 0)] + ramp(start, start + 1.0, 0, VDD) + ramp(15.2, 16.2, VDD, 0) + [(end, 0)],
        "v(xdut.xcore.wblb13)": ([(0, VDD)] + ramp(start + 0.2, start + 1.2, VDD, 0.1) + ramp(15.2, 15.3, 0.1, 0.28)
                                 + ramp(15.3, 16.0, 0.28, VDD) + [(end, VDD)]),
    }
    write_wave(os.path.join(HERE, name, "read_wave.txt"), signals)


def recorded_case(run_wave):
    """Port B's bit 13 up to 52 ns, cut from the read_wave.txt of a read bench run at ss_cold, -40 C."""
    names = ["time", "v(clk)", "v(ready)", "v(qb13)", "v(xdut.xcore.rblb13)", "v(xdut.xcore.wbl13)",
             "v(xdut.xcore.wblb13)"]
    with open(run_wave) as stream:
        header = stream.readline().split()
        columns = [header.index(name) for name in names]
        rows = [line.split() for line in stream if line.strip()]
    path = os.path.join(HERE, "recorded", "read_wave.txt")
    with open(path, "w") as stream:
        stream.write(" " + " ".join(names) + "\n")
        for row in rows:
            if float(row[0]) <= 52e-9:
                stream.write(" " + " ".join(row[column] for column in columns) + "\n")
    print(f"wrote {os.path.relpath(path)}")


if __name__ == "__main__":
    read_case()
    aggressor_case("late", 7.0)
    aggressor_case("leading", 5.5)
    if len(sys.argv) > 1:
        recorded_case(sys.argv[1])
