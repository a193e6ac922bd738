"""Synthetic write waves with two rows written back to back."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from make_cases import VDD, clock, ramp, write_wave  # noqa: E402


def write_case():
    """Writes of row 3 with the wordline rising at 10.4 and 30.4 ns, after row 2's write.

    Known write times: bit 0 to 1 at 10 ns 2.0 ns (QB later), bit 9 to 0 at
    10 ns 1.45 ns, bit 0 to 0 at 30 ns 2.9 ns (Q later), bit 9 to 1 at 30 ns
    1.0 ns. Bit 4 flips only after the second wordline rise and bit 12 never
    flips.

    Known write hold: row 2's wordline falls through 0.18 V at 5.33 and
    25.33 ns. Bit 0's WBL leaves 1.8 V by 0.18 V at 5.44 ns (0.11 ns) and
    rises at 25.24 ns (-0.09 ns). Bit 9's WBL rises at 5.54 ns (0.21 ns)."""
    end = 40.0
    signals = {
        "v(clk)": clock([5, 25], end),
        "v(wwl2)": ([(0, 0)] + ramp(0.3, 0.5, 0, VDD) + ramp(5.15, 5.35, VDD, 0)
                    + ramp(20.3, 20.5, 0, VDD) + ramp(25.15, 25.35, VDD, 0) + [(end, 0)]),
        "v(wwl3)": ([(0, 0)] + ramp(10.3, 10.5, 0, VDD) + ramp(14.5, 14.7, VDD, 0)
                    + ramp(30.3, 30.5, 0, VDD) + ramp(34.5, 34.7, VDD, 0) + [(end, 0)]),
        "v(wbl0)": [(0, VDD)] + ramp(5.4, 5.8, VDD, 0) + ramp(25.2, 25.6, 0, VDD) + [(end, VDD)],
        "v(wblb0)": [(0, 0)] + ramp(5.6, 6.0, 0, VDD) + ramp(25.5, 25.9, VDD, 0) + [(end, 0)],
        "v(wbl9)": [(0, 0)] + ramp(5.5, 5.9, 0, VDD) + [(end, VDD)],
        "v(wblb9)": [(0, VDD)] + ramp(5.7, 6.1, VDD, 0) + [(end, 0)],
        "v(q3_0)": [(0, 0)] + ramp(10.5, 11.5, 0, VDD) + ramp(30.6, 33.6, VDD, 0) + [(end, 0)],
        "v(qb3_0)": [(0, VDD)] + ramp(10.6, 12.6, VDD, 0) + ramp(30.6, 31.6, 0, VDD) + [(end, VDD)],
        "v(q3_4)": [(0, 0)] + ramp(30.5, 31.5, 0, VDD) + [(end, VDD)],
        "v(qb3_4)": [(0, VDD)] + ramp(30.5, 31.5, VDD, 0) + [(end, 0)],
        "v(q3_9)": [(0, VDD)] + ramp(10.4, 11.4, VDD, 0) + ramp(30.5, 31.5, 0, VDD) + [(end, VDD)],
        "v(qb3_9)": [(0, 0)] + ramp(10.5, 12.0, 0, VDD) + ramp(30.5, 31.5, VDD, 0) + [(end, 0)],
        "v(q3_12)": [(0, VDD), (end, VDD)],
        "v(qb3_12)": [(0, 0), (end, 0)],
    }
    write_wave(os.path.join(HERE, "write_wave.txt"), signals)


if __name__ == "__main__":
    write_case()
