"""Read access time and output hold."""

import os

from regfile.waves import (MeasureError, clock_edges, crossings, edge_near, env_float, field_float,
                           field_int, main, read_table, read_wave, run_file, value_at)

SAMPLE_DELAY = 4.5e-9
HOLD_SHARE = 0.1
FLIP_SHARE = 0.1

# write to read bitline coupling in the extracted tile, fF for each tile of the column
WBL_COUPLING_FF = {"B": 0.801, "A": 0.272}
WBLB_COUPLING_FF = 0.195
# WBLB of an even bit into RBLA of the odd bit beside it
WBLB_NEIGHBOUR_FF = 0.951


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


def write_name(bit):
    return f"v(xdut.xcore.wbl{bit})"


def read_flips(path):
    flips = []
    for row in read_table(path, ["edge_ns", "bit", "wbl"]):
        flips.append({
            "line": row["line"],
            "edge": field_float(path, row, "edge_ns") * 1e-9,
            "bit": field_int(path, row, "bit", 0, 15),
            "wbl": field_int(path, row, "wbl", 0, 1),
        })
    return flips


def read_line(port, bit):
    return f"v(xdut.xcore.rbl{port.lower()}{bit})"


def write_line(kind, bit):
    return f"v(xdut.xcore.{kind}{bit})"


def coupled_reads(kind, bit):
    """Read bitlines that a write bitline couples into, as (port, bit, fF a tile)."""
    if kind == "wbl":
        return [(port, bit, farads) for port, farads in WBL_COUPLING_FF.items()]
    reads = [("B", bit, WBLB_COUPLING_FF)]
    if bit % 2 == 0:
        reads.append(("A", bit + 1, WBLB_NEIGHBOUR_FF))
    return reads


def opposing_cases(cases, flips, edges):
    """Every read that discharges its bitline while a write bitline coupled into it rises.

    Each is a (case, flip, rising write bitline, fF a tile) tuple, in the order of the flips."""
    pairs = []
    for flip in flips:
        kind = "wbl" if flip["wbl"] else "wblb"
        edge = edge_near(edges, flip["edge"])[0]
        for port, bit, farads in coupled_reads(kind, flip["bit"]):
            for case in cases:
                if (case["expect"] and case["port"] == port and case["bit"] == bit
                        and edge_near(edges, case["edge"])[0] == edge):
                    pairs.append((case, flip, kind, farads))
    return pairs


def aggressor_lead(wave, case, flip, kind, edges, vdd):
    """Falling mid-supply crossing of the read bitline less the 10% point of the rising write bitline.

    The 10% point is the write bitline's first rise of 10% of the supply above its level at the edge."""
    time = wave.time
    edge, following = edge_near(edges, case["edge"])
    read = wave[read_line(case["port"], case["bit"])]
    write = wave[write_line(kind, flip["bit"])]

    # read bitline through the mid-supply
    falls = crossings(time, read, vdd / 2, "fall")
    falls = falls[(falls > edge) & (falls < following)]
    if not len(falls):
        raise MeasureError(f"RBL{case['port']} of bit {case['bit']} does not fall through the mid-supply "
                           f"after the {case['edge'] * 1e9:g} ns edge")

    # write bitline's first move
    start = value_at(time, write, edge)
    rises = crossings(time, write, start + FLIP_SHARE * vdd, "rise")
    rises = rises[(rises > edge) & (rises < following)]
    if not len(rises):
        raise MeasureError(f"{kind.upper()} of bit {flip['bit']} does not rise after the {flip['edge'] * 1e9:g} ns edge")
    return float(falls[0] - rises[0])


def check_flip(wave, flip, edges, vdd):
    """A write bitline that the stimulus flips on a read edge must cross the mid-supply in that cycle.

    The reads' coupling cases rest on these flips, so one that fails voids the run."""
    edge, following = edge_near(edges, flip["edge"])
    level = wave[write_name(flip["bit"])]
    direction = "rise" if flip["wbl"] else "fall"
    before = int(value_at(wave.time, level, edge) > vdd / 2)
    times = crossings(wave.time, level, vdd / 2, direction)
    times = times[(times > edge) & (times < following)]
    if before == flip["wbl"] or not len(times):
        raise MeasureError(f"WBL of bit {flip['bit']} does not {direction} after the {flip['edge'] * 1e9:g} ns edge")
    return float(times[0] - edge)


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


def ready_edge(wave, edges, vdd):
    """The rising edge of CLK that raised READY.

    READY can glitch while the supplies come up, so only a rise after the first
    clock edge counts."""
    if len(edges) == 0:
        raise MeasureError("v(clk) has no rising crossing")
    rises = crossings(wave.time, wave["v(ready)"], vdd / 2, "rise")
    rises = rises[rises > edges[0]]
    if len(rises) == 0:
        raise MeasureError("v(ready) never rises after the first clock edge")
    return float(edges[edges < rises[0]][-1])


def output_hold(wave, names, edges, ready, vdd):
    """Least time from a rising edge after the ready edge to an output moving 10% of the supply.

    Each output's level at the edge is its previous level. An edge at which no
    output moves before the next edge gives no time."""
    time = wave.time
    least = None
    later = [float(edge) for edge in edges if edge > ready]
    for name in names:
        output = wave[name]
        for index, edge in enumerate(later):
            end = later[index + 1] if index + 1 < len(later) else float(time[-1])
            level = value_at(time, output, edge)
            for target, direction in ((level - HOLD_SHARE * vdd, "fall"), (level + HOLD_SHARE * vdd, "rise")):
                times = crossings(time, output, target, direction)
                times = times[(times > edge) & (times <= end)]
                if len(times) and (least is None or times[0] - edge < least):
                    least = float(times[0] - edge)
    if least is None:
        raise MeasureError(f"no output moves after the ready edge at {ready * 1e9:.3f} ns")
    return least


def measure():
    vdd = env_float("SIGNOFF_VDD")
    cases = read_cases(os.environ.get("READ_CASES") or "benches/read_cases.csv")
    flips = read_flips(os.environ.get("READ_FLIPS") or "benches/read_flips.csv")
    wave = read_wave(run_file("read_wave.txt"))
    edges = clock_edges(wave, vdd)

    # check the write bitlines' flips
    for flip in flips:
        try:
            check_flip(wave, flip, edges, vdd)
        except MeasureError as error:
            raise MeasureError(f"flip on line {flip['line']}: {error}")
    print(f"{len(flips)} write bitline flips as planned", flush=True)

    # time every case, on the ready edge and on the running edges
    ready = ready_edge(wave, edges, vdd)
    worst = {"ready": None, "running": None}
    wrong_bits = 0
    for case in cases:
        try:
            edge = edge_near(edges, case["edge"])[0]
            if edge < ready:
                raise MeasureError(f"the {case['edge'] * 1e9:g} ns edge comes before the ready edge "
                                   f"at {ready * 1e9:.3f} ns")
            delay, wrong = access(wave, case, edges, vdd)
        except MeasureError as error:
            raise MeasureError(f"case on line {case['line']}: {error}")
        kind = "ready" if edge == ready else "running"
        worst[kind] = delay if worst[kind] is None else max(worst[kind], delay)
        wrong_bits += wrong
    for kind, delay in worst.items():
        if delay is None:
            raise MeasureError(f"no case reads on the {kind} edge" + ("s" if kind == "running" else ""))
    if worst["running"] <= 0:
        raise MeasureError("no output moves on the running edges")
    print(f"access {worst['ready'] * 1e9:.3f} ns on the ready edge, "
          f"{worst['running'] * 1e9:.3f} ns on the running edges", flush=True)

    # time each opposing write bitline against its read
    pairs = opposing_cases(cases, flips, edges)
    if not pairs:
        raise MeasureError("no read bitline discharges against a rising write bitline")
    leads = []
    for case, flip, kind, farads in pairs:
        try:
            lead = aggressor_lead(wave, case, flip, kind, edges, vdd)
        except MeasureError as error:
            raise MeasureError(f"case on line {case['line']}, flip on line {flip['line']}: {error}")
        leads.append(lead)
        print(f"{case['edge'] * 1e9:g} ns edge: {kind.upper()}{flip['bit']} rises into "
              f"RBL{case['port']}{case['bit']} ({farads:.3f} fF a tile), lead {lead * 1e9:.3f} ns"
              + ("" if lead > 0 else ", late"), flush=True)
    late_flips = sum(lead <= 0 for lead in leads)

    # find the earliest output movement
    print("timing output hold", flush=True)
    names = sorted({output_name(case["port"], case["bit"]) for case in cases})
    hold = output_hold(wave, names, edges, ready, vdd)
    return [("access_ns", max(worst.values()) * 1e9), ("wrong_bits", wrong_bits), ("output_hold_ns", hold * 1e9),
            ("ready_access_ns", worst["ready"] * 1e9), ("running_access_ns", worst["running"] * 1e9),
            ("ready_ratio", worst["ready"] / worst["running"]),
            ("aggressor_lead_ns", min(leads) * 1e9), ("late_flips", late_flips)]


if __name__ == "__main__":
    main("read_post", measure)
