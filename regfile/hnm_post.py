"""Hold noise margin."""

import math

import numpy as np

from regfile.waves import MeasureError, env_float, main, read_wave, run_file

FORCED_Q = "hnm_force_q.txt"
FORCED_QB = "hnm_force_qb.txt"


def rotate(q, qb):
    """Coordinates along and across the diagonal Q = QB."""
    return (q - qb) / math.sqrt(2), (q + qb) / math.sqrt(2)


def noise_margin(forced_q, forced_qb):
    """Side of the largest square inside the smaller lobe of the butterfly.

    Each argument is a pair (q, qb) of node voltages in sweep order. Turned by
    45 degrees, each curve is single valued, and the gap between them at equal
    abscissa is the diagonal of a nested square (Seevinck, List and Lohstroh,
    "Static-noise margin analysis of MOS SRAM cells", IEEE JSSC, 1987). The
    gap has one sign in each lobe. A cell that holds only one state has no
    second lobe and gives zero or less."""
    u_first, v_first = rotate(*forced_q)
    u_second, v_second = rotate(*forced_qb)

    # check single-valued curves
    if not np.all(np.diff(u_first) > 0):
        raise MeasureError("the curve with Q forced folds back across the diagonal")
    if not np.all(np.diff(u_second) < 0):
        raise MeasureError("the curve with QB forced folds back across the diagonal")
    u_second, v_second = u_second[::-1], v_second[::-1]

    # take the gap on a shared grid
    low = max(u_first[0], u_second[0])
    high = min(u_first[-1], u_second[-1])
    grid = np.union1d(u_first, u_second)
    grid = grid[(grid >= low) & (grid <= high)]
    if len(grid) < 3:
        raise MeasureError("the two curves share no range across the diagonal")
    gap = np.interp(grid, u_first, v_first) - np.interp(grid, u_second, v_second)

    # keep the smaller lobe
    return min(gap.max(), -gap.min()) / math.sqrt(2)


def read_curve(name, forced, vdd):
    wave = read_wave(run_file(name))
    q = wave["v(x1.q)"]
    qb = wave["v(x1.qb)"]
    swept = q if forced == "q" else qb

    # check the sweep covers the supply
    tolerance = 0.01 * vdd
    if swept.min() > tolerance or swept.max() < vdd - tolerance:
        raise MeasureError(f"{wave.path}: {forced.upper()} sweeps {swept.min():.3f} to {swept.max():.3f} V, "
                           f"not 0 to {vdd:.3f} V")
    return q, qb


def measure():
    vdd = env_float("SIGNOFF_VDD")
    forced_q = read_curve(FORCED_Q, "q", vdd)
    forced_qb = read_curve(FORCED_QB, "qb", vdd)
    return [("hnm_mv", noise_margin(forced_q, forced_qb) * 1e3)]


if __name__ == "__main__":
    main("hnm_post", measure)
