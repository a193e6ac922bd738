"""Read access time."""

import os

from regfile.waves import (MeasureError, clock_edges, crossings, edge_near, env_float, field_float,
                           field_int, main, read_table, read_wave, run_file, value_at)

SAMPLE_DELAY = 4.5e-9


def output_name(port, bit):
    return f"v(q{port.lower()}{bit})"


def read_cases(path):
    cases = []
    for row in read_table(path, ["edge_ns", "port", "bit", "expect"]):
        port = row["port"].upper()
        if port not in ("A", "B"):
            raise MeasureError(f"{path}: line {row['line']}: port {row['port']!r} is not A or B")
        cases.append({
            "line": row["line"],
            "edge": field_float(path, row, "edge_ns") * 1e-9,
            "port": port,
            "bit": field_int(path, row, "bit", 0, 15),
            "expect": field_int(path, row, "expect", 0, 1),
        })
    return cases


def access(wave, case, edges, vdd):
    """Access time of one case in seconds, and whether the output was wrong."""
    time = wave.time
    output = wave[output_name(case["port"], case["bit"])]
    edge, following = edge_near(edges, case["edge"])

    # check both samples
    wrong = []
    for when in (edge + SAMPLE_DELAY, following):
        level = int(value_at(time, output, when) > vdd / 2)
        if level != case["expect"]:
            wrong.append((when, level))
    if wrong:
        when, level = wrong[0]
        print(f"wrong read: port {case['port']} bit {case['bit']} at the {case['edge'] * 1e9:g} ns edge "
              f"reads {level} at {when * 1e9:.3f} ns, expected {case['expect']}", flush=True)
        return following - edge, True

    # find the last output crossing
    times = crossings(time, output, vdd / 2)
    times = times[(times > edge) & (times < following)]
    return (times[-1] - edge if len(times) else 0.0), False


def measure():
    vdd = env_float("SIGNOFF_VDD")
    cases = read_cases(os.environ.get("READ_CASES") or "benches/read_cases.csv")
    wave = read_wave(run_file("read_wave.txt"))
    edges = clock_edges(wave, vdd)

    worst = 0.0
    wrong_bits = 0
    for case in cases:
        try:
            delay, wrong = access(wave, case, edges, vdd)
        except MeasureError as error:
            raise MeasureError(f"case on line {case['line']}: {error}")
        worst = max(worst, delay)
        wrong_bits += wrong
    return [("access_ns", worst * 1e9), ("wrong_bits", wrong_bits)]


if __name__ == "__main__":
    main("read_post", measure)
