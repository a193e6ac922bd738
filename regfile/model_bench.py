"""Model bench: block decks, the model's figures and the read bench's transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from regfile import read_post, sleep_model
from regfile.model import Model, ModelError, error_pct, parameters
from regfile.waves import (MeasureError, clock_edges, crossings, env_float, env_text, read_wave, value_at,
                           window, window_mean)

ROOT = Path(__file__).resolve().parents[1]
BLOCK_DECKS = ROOT / "benches" / "model"
READ_DECK = ROOT / "benches" / "read.sp"
DEFAULT_READ_CASES = ROOT / "benches" / "read_cases.csv"
DEFAULT_READ_FLIPS = ROOT / "benches" / "read_flips.csv"

# lines of an ngspice log that void its run
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such vector|unable to open|too (few|many) parameters for subcircuit|unknown subckt|"
                   r"could not find a valid modelname|no simulations run|measure.*failed", re.I)

# The column deck reads rows 14, 15, 15 and 14, and row 15 holds ones.
COLUMN_READS = (0, 1, 1, 0)
COLUMN_BITS = (12, 13, 14)
COLUMN_WRITES = 2
WRITE_COLUMNS = 4


class RunError(Exception):
    pass


# decks and runs

def compose(deck_text, header, netlist):
    """A deck with the corner's models and the bench's cells after its title line."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise RunError("a deck must begin with a title line")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"


def read_bench_deck(deck_text, header, netlist, vectors, wave_name):
    """The read bench's deck with its own control block replaced by one that saves the given vectors."""
    lines = deck_text.splitlines()
    body, inside = [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            body.append(line)
    if inside:
        raise RunError("the read deck's control block has no .endc")
    if not any(line.strip().lower().startswith(".tran") for line in body):
        raise RunError("the read deck has no .tran")
    control = [".control", "save " + " ".join(vectors), "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {wave_name} " + " ".join(vectors), ".endc", ".end"]
    return compose("\n".join([lines[0], *body, *control]), header, netlist)


def check_log(name, text, status):
    """Fail on a non-zero exit or on any line that voids the run."""
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise RunError(f"{name}: ngspice says: {bad[0][:160]}")
    if status != 0:
        raise RunError(f"{name}: ngspice exited with {status}")


def run_deck(name, text, folder):
    """Run one deck with ngspice in the run folder. Returns its CPU seconds and peak memory in MB."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as stream:
        child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        # Reap the child here, for its own CPU time and peak memory, and tell Popen so.
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    check_log(name, log.read_text(errors="replace"), child.returncode)
    return usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024


def wave_of(folder, name, stop):
    """A deck's wave file, which must reach the end of its transient."""
    wave = read_wave(folder / name)
    if wave.time[-1] < stop * 0.999:
        raise MeasureError(f"{name} ends at {wave.time[-1] * 1e9:.3g} ns, before {stop * 1e9:.3g} ns")
    return wave


def transient_stop(deck_text):
    """TSTOP of the deck's .tran, in seconds, where it is a plain number."""
    match = re.search(r"(?im)^\.tran\s+\S+\s+([\d.]+)(n|p|u)?\b", deck_text)
    if not match:
        raise RunError("the deck's .tran has no plain stop time")
    return float(match[1]) * {"n": 1e-9, "p": 1e-12, "u": 1e-6, None: 1}[match[2]]


# shared measures

def rise_after(wave, name, level, start, end):
    """First rising crossing of a vector in (start, end)."""
    times = crossings(wave.time, wave[name], level, "rise")
    times = times[(times > start) & (times < end)]
    if not len(times):
        raise MeasureError(f"{name} does not rise through {level:.3g} V between {start * 1e9:.4g} and {end * 1e9:.4g} ns")
    return float(times[0])


def charge(wave, name, start, end):
    """Charge that a source delivers over [start, end]. ngspice gives a source's current into its positive node."""
    return -window_mean(wave.time, wave[name], start, end) * (end - start)


def ramp_spans(level, vdd):
    """Index slices of the falling and the rising ramp of a forced bitline.

    A ramp runs from the last sample at the supply before the lowest point to the first one after it."""
    bottom = int(np.argmin(level))
    high = np.nonzero(level >= vdd - 1e-6)[0]
    before, after = high[high < bottom], high[high > bottom]
    if not len(before) or not len(after) or level[bottom] > vdd * 0.5:
        raise MeasureError("a forced bitline has no ramp from the supply down and back")
    return slice(before[-1], bottom + 1), slice(bottom, after[0] + 1)


def forced_ramps(wave, voltage, current, vdd):
    """Both ramps of a forced bitline, each as (level, delivered current, time)."""
    level, delivered = wave[voltage], -wave[current]
    return [(level[span], delivered[span], wave.time[span]) for span in ramp_spans(level, vdd)]


def crossing_level(level, sense):
    """Bitline level where the sense output first crosses the bitline."""
    difference = sense - level
    index = np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    if not len(index):
        raise MeasureError("the sense output never crosses the bitline on a ramp")
    k = index[0]
    fraction = difference[k] / (difference[k] - difference[k + 1])
    return float(level[k] + fraction * (level[k + 1] - level[k]))


def sense_trip(wave, voltage, sense, vdd):
    """Mean of the crossing levels on the falling and the rising ramp, so the sense's lag cancels."""
    level = wave[voltage]
    return float(np.mean([crossing_level(level[span], wave[sense][span]) for span in ramp_spans(level, vdd)]))


def turn_on(wave, current, start, settled):
    """Centre of the rise of a stack's current between start and its settled value.

    A step of the settled current at this instant draws the same charge from the bitline by the
    time it has settled, so the bitline's discharge can be timed from it."""
    times, delivered = window(wave.time, -wave[current], start, settled)
    before = delivered[0]
    final = float(np.mean(delivered[times >= settled - 0.2e-9]))
    if final - before <= 0:
        raise MeasureError(f"{current} does not rise after {start * 1e9:.4g} ns")
    drift = abs(delivered[-1] - value_at(times, delivered, settled - 0.5e-9))
    if drift > 0.02 * (final - before):
        raise MeasureError(f"{current} has not settled by {settled * 1e9:.4g} ns")
    return settled - np.trapezoid((delivered - before) / (final - before), times)


def stack_current(down, up, trip, vdd, points=41):
    """A stack's current over the swing as the bitline falls, on a grid from the trip to the supply.

    The falling ramp is the read's own case, with the keeper on until the sense output flips. Its
    source also charges the bitline's few fF, which the mean of the two ramps' difference over the
    top fifth of the swing gives back, where the keeper is on in both."""
    grid = np.linspace(trip, vdd, points)
    falling = np.interp(grid, down[0][::-1], down[1][::-1])
    rising = np.interp(grid, up[0], up[1])
    top = grid >= vdd - 0.2 * (vdd - trip)
    current = falling + 0.5 * float(np.mean(rising[top] - falling[top]))
    if np.any(current <= 0):
        raise MeasureError(f"the stack current is not positive at {grid[np.argmax(current <= 0)]:.3g} V")
    return grid, current


def harmonic_current(grid, current):
    """The constant current that discharges the swing in the same time."""
    return (grid[-1] - grid[0]) / np.trapezoid(1 / current, grid)


def swing_charge(down, up, trip, vdd):
    """Capacitance over the swing from the charges that both ramps deliver above the trip.

    A static current adds the same charge to both ramps, and the bitline's own charge enters with
    opposite signs, so their difference is twice the swing's charge."""
    charges = []
    for level, delivered, time in (down, up):
        above = level >= trip
        if above.sum() < 3:
            raise MeasureError("a ramp has too few samples above the trip")
        times, currents = window(time, delivered, *_span(time, level, trip))
        charges.append(np.trapezoid(currents, times))
    return (charges[1] - charges[0]) / (2 * (vdd - trip))


def _span(time, level, trip):
    """Start and end times of the part of one ramp that lies above the trip."""
    cross = crossings(time, level, trip)
    if len(cross) != 1:
        raise MeasureError(f"a ramp crosses the trip {len(cross)} times")
    return (time[0], float(cross[0])) if level[0] > level[-1] else (float(cross[0]), time[-1])


# block measures

def measure_clock(wave, vdd):
    """Clock paths at the ready edge and on a running clock, an idle cycle, and an address change."""
    edges = clock_edges(wave, vdd)
    ready = read_post.ready_edge(wave, edges, vdd)
    later = edges[edges > ready]
    if len(later) < 3:
        raise MeasureError(f"the clock deck needs three edges after the ready edge, it has {len(later)}")
    running, change, end = (float(edge) for edge in later[:3])

    # clock paths to RCLK
    clock_ready = rise_after(wave, "v(rclk)", vdd / 2, ready, running) - ready
    clock_running = rise_after(wave, "v(rclk)", vdd / 2, running, change) - running

    # idle cycle and address change
    idle = charge(wave, "i(vmacro)", running, change)
    changed = charge(wave, "i(vmacro)", change, end) * (change - running) / (end - change)
    address = (changed - idle) / 2
    if address <= 0:
        raise MeasureError("the address change added no energy to the clock deck")
    return {"clock_ready_ns": clock_ready * 1e9, "clock_running_ns": clock_running * 1e9,
            "clock_idle_pj": idle * vdd * 1e12, "address_fj": address * vdd * 1e15}


def measure_row(wave, vdd):
    """Wordline rise, sense trip and stack current, and the row drivers' energies."""
    edges = clock_edges(wave, vdd)
    if len(edges) < 4:
        raise MeasureError(f"the row deck needs four clock edges, it has {len(edges)}")
    first, read, write, last = (float(edge) for edge in edges[:4])

    # wordlines of both ports, to the stacks turning on
    rclk = rise_after(wave, "v(rclk)", vdd / 2, first, read)
    values = {}
    for port in "ab":
        rise_after(wave, f"v(rwl{port}15)", vdd / 2, rclk, read)
        level = wave[f"v(rbl{port}15)"]
        settled = float(wave.time[ramp_spans(level, vdd)[0].start])
        values[f"wordline_{port}_ns"] = (turn_on(wave, f"i(vbl{port})", rclk, settled) - rclk) * 1e9

    # sense trip and stack current on the forced bitlines
    trip = float(np.mean([sense_trip(wave, f"v(rbl{port}15)", f"v(xc{port}15.so)", vdd) for port in "ab"]))
    for port in "ab":
        down, up = forced_ramps(wave, f"v(rbl{port}15)", f"i(vbl{port})", vdd)
        grid, current = stack_current(down, up, trip, vdd)
        values[f"stack_{port}_ua"] = harmonic_current(grid, current) * 1e6
    values["trip_v"] = trip

    # port A alone in the second cycle, a write wordline in the third
    rise_after(wave, "v(rwla15)", vdd / 2, read, write)
    if len(crossings(wave.time, wave["v(rwlb15)"], vdd / 2, "rise")) != 1:
        raise MeasureError("RWLB15 rises in another cycle than the first")
    rise_after(wave, "v(wwl15)", vdd / 2, write, last)

    # row driver energies over the idle drivers' current
    quiet = last + 1.5e-9
    idle = -window_mean(wave.time, wave["i(vrow)"], quiet, wave.time[-1])
    spans = {"wordline_fj": (read - 1e-9, write - 1e-9), "write_wordline_fj": (write + 1e-9, last + 1e-9)}
    for name, (start, end) in spans.items():
        values[name] = (charge(wave, "i(vrow)", start, end) - idle * (end - start)) * vdd * 1e15
    return values


def output_delay(wave, bitline, output, trip, edge, vdd):
    """Bitline falling through the sense trip to the output's last rise through half the supply."""
    end = edge + 5e-9
    trips = crossings(wave.time, wave[bitline], trip, "fall")
    trips = trips[(trips > edge) & (trips < end)]
    if not len(trips):
        raise MeasureError(f"{bitline} does not fall through the trip after the {edge * 1e9:.3g} ns edge")
    rises = crossings(wave.time, wave[output], vdd / 2, "rise")
    rises = rises[(rises > trips[0]) & (rises < end)]
    if not len(rises):
        raise MeasureError(f"{output} does not rise after its bitline trips at {trips[0] * 1e9:.4g} ns")
    return rises[-1] - trips[0]


def measure_column(wave, vdd, trip):
    """Bitline capacitance, the output stage, and the read and write columns' energies."""
    values = {}

    # capacitance of the forced bitlines
    for port in "ab":
        down, up = forced_ramps(wave, f"v(rbl{port}15)", f"i(vf{port})", vdd)
        values[f"bitline_{port}_ff"] = swing_charge(down, up, trip, vdd) * 1e15

    # reads from the output latch clock, writes from the write enable
    edges = crossings(wave.time, wave["v(oclk)"], vdd / 2, "rise")
    if len(edges) != len(COLUMN_READS):
        raise MeasureError(f"the column deck has {len(edges)} read edges, not {len(COLUMN_READS)}")
    enable = (rise_after(wave, "v(wen)", vdd / 2, wave.time[0], edges[0]),
              float(crossings(wave.time, wave["v(wen)"], vdd / 2, "fall")[-1]))
    writes = crossings(wave.time, wave["v(wwl13)"], vdd / 2, "rise")
    if len(writes) != COLUMN_WRITES or not enable[0] < writes[0] < writes[-1] < enable[1]:
        raise MeasureError(f"the column deck raises the write wordline {len(writes)} times while WE is set, "
                           f"not {COLUMN_WRITES}")

    # check every output, and time the sense, latch and driver on the reads of ones
    for port in "ab":
        worst = 0.0
        for bit in COLUMN_BITS:
            output, bitline = f"v(q{port}{bit})", f"v(rbl{port}{bit})"
            for edge, expect in zip(edges, COLUMN_READS):
                level = int(value_at(wave.time, wave[output], edge + 4.5e-9) > vdd / 2)
                if level != expect:
                    raise MeasureError(f"{output} reads {level} after the {edge * 1e9:.3g} ns edge, expected {expect}")
                if expect:
                    worst = max(worst, output_delay(wave, bitline, output, trip, edge, vdd))
        values[f"output_{port}_ns"] = worst * 1e9

    # quiet currents after the last read, to take out of each block's charge
    quiet = edges[-1] + 6.5e-9
    end = float(wave.time[-1])
    if end - quiet < 2e-9:
        raise MeasureError("the column deck ends before a quiet span after its last read")
    idle = {name: -window_mean(wave.time, wave[name], quiet, end) for name in ("i(vcol)", "i(vwd)", "i(vpwr)")}

    # read columns over the four reads
    start, stop = edges[0] - 1e-9, edges[-1] + 9e-9
    reads = charge(wave, "i(vcol)", start, stop) - idle["i(vcol)"] * (stop - start)
    columns = 2 * len(COLUMN_BITS)
    values["column_read_fj"] = reads * vdd / columns / len(COLUMN_READS) * 1e15

    # write columns over both writes
    # The data register sees the clock in every cycle, so what the writes add is its charge less
    # that of as many read cycles, where its data stay put.
    cell = wave["v(xt6_3.xc1_3_q)"]
    if not (value_at(wave.time, cell, enable[0]) > vdd / 2 > value_at(wave.time, cell, writes[1])):
        raise MeasureError("the written cell of row 13 did not flip from 1 to 0 in the first write")
    start, stop = enable[0] - 1e-9, enable[1] + 0.5e-9
    shift = COLUMN_WRITES * (edges[1] - edges[0])
    if stop + shift > end:
        raise MeasureError("the column deck ends before as many read cycles as writes")
    drivers = sum(charge(wave, name, start, stop) - idle[name] * (stop - start) for name in ("i(vwd)", "i(vpwr)"))
    register = charge(wave, "i(vreg)", start, stop) - charge(wave, "i(vreg)", start + shift, stop + shift)
    values["column_write_fj"] = (drivers / WRITE_COLUMNS + register) * vdd / COLUMN_WRITES * 1e15
    return values


# the read bench

def read_vectors(cases, flips):
    """What the read bench's measure needs, and the nodes of the read path for the stage times."""
    outputs = sorted({read_post.output_name(case["port"], case["bit"]) for case in cases})
    writes = sorted({read_post.write_line(kind, flip["bit"]) for flip in flips for kind in ("wbl", "wblb")})
    path = ["v(xdut.xcore.rclk)", *(f"v(xdut.xcore.rbl{port}{bit})" for port in "ab" for bit in range(12, 16))]
    return ["v(clk)", "v(ready)", *outputs, *writes, *path]


def transistor_stages(wave, vdd, trip, cases):
    """Stages of the read on the ready edge, for the output that settles last of those reading a 1.

    The row's part runs from RCLK to the bitline at the sense trip, because the transistors give
    no stack current at which to split it as the model does."""
    edges = clock_edges(wave, vdd)
    ready = read_post.ready_edge(wave, edges, vdd)
    following = edges[edges > ready]
    end = float(following[0]) if len(following) else ready + 10e-9
    rclk = rise_after(wave, "v(xdut.xcore.rclk)", vdd / 2, ready, end)
    # take the ready edge's reads of a 1 from the cases, whose edges are nominal
    ones = {(case["port"].lower(), case["bit"]) for case in cases
            if case["expect"] and abs(case["edge"] - ready) < 2e-9}
    worst = None
    for port in "ab":
        for bit in range(12, 16):
            output = f"v(q{port}{bit})"
            if output not in wave.names or (port, bit) not in ones:
                continue
            trips = crossings(wave.time, wave[f"v(xdut.xcore.rbl{port}{bit})"], trip, "fall")
            trips = trips[(trips > rclk) & (trips < end)]
            settles = crossings(wave.time, wave[output], vdd / 2)
            settles = settles[(settles > ready) & (settles < end)]
            if not len(trips) or not len(settles):
                raise MeasureError(f"port {port.upper()} bit {bit} does not read a 1 at the ready edge")
            stages = (rclk - ready, trips[0] - rclk, settles[-1] - trips[0])
            if worst is None or sum(stages) > sum(worst):
                worst = stages
    if worst is None:
        raise MeasureError("the read deck saves no output of bits 12 to 15 that reads a 1 at the ready edge")
    names = ("transistor_clock_ns", "transistor_row_ns", "transistor_output_ns")
    return {name: stage * 1e9 for name, stage in zip(names, worst)}


# bench

def report(text):
    print(text, flush=True)


def run_block(name, folder, header, netlist):
    """Run one block deck and return its wave."""
    text = (BLOCK_DECKS / f"{name}.sp").read_text()
    report(f"running the {name} deck")
    seconds, megabytes = run_deck(f"model_{name}", compose(text, header, netlist), folder)
    report(f"{name} deck: {seconds:.1f} s of CPU, {megabytes:.0f} MB at most")
    return wave_of(folder, f"{name}_wave.txt", transient_stop(text))


def run_blocks(folder, header, netlist, vdd):
    """Run the block decks and measure the model's parameters."""
    values = {"supply_v": vdd}
    values |= measure_clock(run_block("clock", folder, header, netlist), vdd)
    values |= measure_row(run_block("row", folder, header, netlist), vdd)
    values |= measure_column(run_block("column", folder, header, netlist), vdd, values["trip_v"])
    return values


def run_transistors(folder, header, netlist, vdd, trip):
    """The read bench's circuit at this corner, measured by the read bench's own definition."""
    cases = read_post.read_cases(os.environ.get("READ_CASES") or DEFAULT_READ_CASES)
    flips = read_post.read_flips(os.environ.get("READ_FLIPS") or DEFAULT_READ_FLIPS)
    text = READ_DECK.read_text()
    report("running the read bench's deck")
    vectors = read_vectors(cases, flips)
    seconds, megabytes = run_deck("model_read", read_bench_deck(text, header, netlist, vectors, "read_wave.txt"), folder)
    report(f"read deck: {seconds:.1f} s of CPU, {megabytes:.0f} MB at most")
    figures = dict(read_post.measure())
    if figures["wrong_bits"]:
        raise MeasureError(f"the read bench's circuit read {figures['wrong_bits']} wrong bits")
    stages = transistor_stages(read_wave(folder / "read_wave.txt"), vdd, trip, cases)
    return figures["access_ns"], stages


def measure():
    folder = Path(env_text("SIGNOFF_DIR"))
    header, netlist = env_text("SIGNOFF_HEADER"), env_text("SIGNOFF_NETLIST")
    vdd = env_float("SIGNOFF_VDD")
    report(f"model bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
           f"{vdd:g} V, {env_float('SIGNOFF_TEMP'):g} C")

    values = run_blocks(folder, header, netlist, vdd)
    model = Model.from_values(values)
    transistor, stages = run_transistors(folder, header, netlist, vdd, model.trip_v)

    figures = [(name, values[name]) for name, _, _ in parameters()]
    figures += model.figures()
    figures += [("transistor_read_ns", transistor), *stages.items(),
                ("read_error_pct", error_pct(model.read_ns(), transistor))]

    # sleep and wake, from the sleep model's own block decks, which run last
    figures += sleep_model.measure()
    return figures


def main():
    try:
        figures = measure()
    except (MeasureError, ModelError, RunError) as error:
        sys.stdout.flush()
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, number in figures:
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
