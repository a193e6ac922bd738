"""Set-up and hold at the pins."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from regfile.waves import MeasureError, clock_edges, crossings, edge_near, env_float, read_wave, run_file, value_at
from regfile.waves import main as post_main

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/sweep/pin_timing.toml"
OUT = ROOT / "build" / "pin-timing"
DOC = ROOT / "doc" / "pin-timing.md"
COMMAND = "make pin-timing"

MAX_STEPS = 7
STEPS = 6

SAMPLE_NS = 4.5
FULL = 0.9
QUIET = 0.1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    pass


# what each deck does

@dataclass(frozen=True)
class Move:
    """One change of a pin under test: its source's 50% point lies sign * param from a source clock edge.

    The edge is a rising one unless clock is "fall"."""
    pin: str
    direction: str
    edge_ns: float
    param: str
    sign: int
    search: str
    clock: str = "rise"

    def source_ns(self, values):
        return self.edge_ns + self.sign * values[self.param]


@dataclass(frozen=True)
class Read:
    edge_ns: float
    port: str
    row: int
    role: str


@dataclass(frozen=True)
class Write:
    """A write of data to row, or no write when row is None, and the bits each search judges.

    With held set, WA and WE are far from this edge, so a wrong or missing write means the
    bench is broken rather than that a search point failed."""
    edge_ns: float
    row: object
    data: int
    checks: dict
    held: bool = False


@dataclass(frozen=True)
class Level:
    """READY high or low a time after the CLK pin's rising edge, as a search needs it."""
    edge_ns: float
    after_ns: float
    high: bool
    search: str


@dataclass(frozen=True)
class Bench:
    name: str
    wave: str
    searches: tuple
    moves: tuple
    reads: tuple = ()
    writes: tuple = ()
    levels: tuple = ()
    bounds: dict = None
    steps: int = None
    hold_points: tuple = None


READ_ROWS = {14: 0x5FFF, 15: 0xAFFF}
READ_BITS = (12, 13, 14, 15)
WRITE_ROWS = (14, 15)
WRITE_BITS = (12, 13, 14, 15)

READ = Bench(
    name="read", wave="pin_read_wave.txt",
    searches=(("setup", "setup_ns", "RA, RB"), ("hold", "hold_ns", "RA, RB")),
    moves=(Move("ra0", "rise", 15, "setup_ns", -1, "setup"), Move("rb0", "fall", 15, "setup_ns", -1, "setup"),
           Move("ra0", "fall", 25, "hold_ns", 1, "hold"), Move("rb0", "rise", 25, "hold_ns", 1, "hold")),
    reads=(Read(5, "A", 14, "control"), Read(5, "B", 15, "control"),
           Read(15, "A", 15, "setup"), Read(15, "B", 14, "setup"),
           Read(25, "A", 15, "hold"), Read(25, "B", 14, "hold")))

ALL = WRITE_BITS
WRITE = Bench(
    name="write", wave="pin_write_wave.txt",
    searches=(("d_setup", "d_setup_ns", "D"), ("d_hold", "d_hold_ns", "D"),
              ("wa_setup", "wa_setup_ns", "WA"), ("wa_hold", "wa_hold_ns", "WA"),
              ("we_setup", "we_setup_ns", "WE"), ("we_hold", "we_hold_ns", "WE")),
    moves=(Move("d12", "rise", 15, "d_setup_ns", -1, "d_setup"), Move("d13", "fall", 15, "d_setup_ns", -1, "d_setup"),
           Move("d14", "fall", 15, "d_hold_ns", 1, "d_hold"), Move("d15", "rise", 15, "d_hold_ns", 1, "d_hold"),
           Move("wa0", "rise", 25, "wa_setup_ns", -1, "wa_setup"), Move("wa0", "fall", 35, "wa_setup_ns", -1, "wa_setup"),
           Move("wa0", "rise", 45, "wa_hold_ns", 1, "wa_hold"), Move("wa0", "fall", 55, "wa_hold_ns", 1, "wa_hold"),
           Move("we", "fall", 65, "we_hold_ns", 1, "we_hold"), Move("we", "rise", 75, "we_hold_ns", 1, "we_hold"),
           Move("we", "fall", 85, "we_setup_ns", -1, "we_setup"), Move("we", "rise", 95, "we_setup_ns", -1, "we_setup")),
    writes=(Write(5, 14, 0xA, {"control": ALL}, held=True),
            Write(15, 14, 0x5, {"d_setup": (12, 13), "d_hold": (14, 15)}, held=True),
            Write(25, 15, 0x9, {"wa_setup": ALL}),
            Write(35, 14, 0xA, {"wa_setup": ALL}),
            Write(45, 14, 0x5, {"wa_hold": ALL}),
            Write(55, 15, 0x6, {"wa_hold": ALL}),
            Write(65, 14, 0xA, {"we_hold": ALL}),
            Write(75, None, 0x5, {"we_hold": ALL}),
            Write(85, None, 0x5, {"we_setup": ALL}),
            Write(95, 14, 0x5, {"we_setup": ALL})))


@dataclass(frozen=True)
class Point:
    name: str
    corner: str
    temp: object
    label: str


POINTS = (Point("ss_cold", "ss_cold", None, "ss_cold, -40 C"),
          Point("sf_hot", "sf_hot", None, "sf_hot, 100 C"),
          Point("ff_hot_-40", "ff_hot", -40, "ff_hot, -40 C"),
          Point("ff_hot_100", "ff_hot", None, "ff_hot, 100 C"),
          Point("tt", "tt", None, "tt, 27 C"))
SETUP_POINTS = ("ss_cold", "sf_hot", "tt")
HOLD_POINTS = ("ff_hot_-40", "ff_hot_100", "tt")
SLEEP_HOLD_POINTS = HOLD_POINTS + ("ss_cold",)
SLEEP_GROUPS = ("SLEEP rising", "SLEEP falling")


# Bounds are source offsets in ns. The latches and the registers' masters close within about
# 0.15 ns of the CLK pin and the design aims at a hold of 0 ns, so both windows hold the edge,
# and set-up reaches further out for the slow input stages. Each is 1.6 ns wide, so six steps
# leave 25 ps.
BOUNDS = {"setup": (-0.4, 1.2), "hold": (-0.8, 0.8)}

# SLEEP reaches the sequencer's flops through a delay of about a nanosecond at ss_cold, so its
# windows are 4.8 ns wide, and seven steps leave 37.5 ps.
SLEEP_BOUNDS = {"setup": (-0.8, 4.0), "hold": (-3.2, 1.6)}
SLEEP_AFTER_NS = 4.5
CONSTRAINTS = ROOT / "flow" / "sequencer" / "constraint.sdc"

SLEEP = Bench(
    name="sleep", wave="pin_sleep_wave.txt",
    searches=(("rise_setup", "rise_setup_ns", "SLEEP rising"), ("rise_hold", "rise_hold_ns", "SLEEP rising"),
              ("fall_setup", "fall_setup_ns", "SLEEP falling"), ("fall_hold", "fall_hold_ns", "SLEEP falling")),
    moves=(Move("sleep", "rise", 25, "rise_hold_ns", 1, "rise_hold"),
           Move("sleep", "fall", 50, "fall_setup_ns", -1, "fall_setup", clock="fall"),
           Move("sleep", "rise", 75, "rise_setup_ns", -1, "rise_setup"),
           Move("sleep", "fall", 105, "fall_hold_ns", 1, "fall_hold")),
    levels=(Level(5, SLEEP_AFTER_NS, False, "control"), Level(15, SLEEP_AFTER_NS, True, "control"),
            Level(25, SLEEP_AFTER_NS, True, "rise_hold"), Level(35, SLEEP_AFTER_NS, False, "rise_hold"),
            Level(45, SLEEP_AFTER_NS, False, "fall_setup"), Level(55, SLEEP_AFTER_NS, True, "fall_setup"),
            Level(65, SLEEP_AFTER_NS, True, "rise_setup"), Level(75, SLEEP_AFTER_NS, False, "rise_setup"),
            Level(95, SLEEP_AFTER_NS, True, "fall_hold"), Level(105, SLEEP_AFTER_NS, False, "fall_hold")),
    bounds=SLEEP_BOUNDS, steps=7, hold_points=SLEEP_HOLD_POINTS)

BENCHES = {bench.name: bench for bench in (READ, WRITE, SLEEP)}


# judging a run

def bit_of(word, bit, base=0):
    return (word >> (bit - base)) & 1


def pin_edges(wave, bench, vdd):
    """CLK pin edges of the deck, matched to the source clock's edges, falling ones where a move names them."""
    edges = clock_edges(wave, vdd)
    nominal = sorted({read.edge_ns for read in bench.reads} | {write.edge_ns for write in bench.writes}
                     | {level.edge_ns for level in bench.levels}
                     | {move.edge_ns for move in bench.moves if move.clock == "rise"})
    matched = {edge: edge_near(edges, edge * 1e-9)[0] for edge in nominal}
    falls = crossings(wave.time, wave["v(clk)"], vdd / 2, "fall")
    for move in bench.moves:
        if move.clock != "fall":
            continue
        near = falls[np.abs(falls - move.edge_ns * 1e-9) < 2e-9]
        if len(near) != 1:
            raise MeasureError(f"v(clk) falls {len(near)} times within 2 ns of {move.edge_ns:g} ns, expected once")
        matched[move.edge_ns] = float(near[0])
    return matched, edges


def next_edge(edges, edge):
    later = edges[edges > edge + 1e-9]
    if len(later) == 0:
        raise MeasureError(f"no rising edge of v(clk) after {edge * 1e9:.3f} ns")
    return float(later[0])


def pin_offsets(wave, bench, values, edges, vdd):
    """Offset of each move at the pins, positive when the pin moves on the safe side of the CLK pin's edge."""
    offsets = {}
    for move in bench.moves:
        source = move.source_ns(values) * 1e-9
        times = crossings(wave.time, wave[f"v({move.pin})"], vdd / 2, move.direction)
        times = times[(times > source - 0.5e-9) & (times < source + 1.5e-9)]
        if len(times) != 1:
            raise MeasureError(f"v({move.pin}) crosses {move.direction} {len(times)} times near its source "
                               f"at {source * 1e9:.3f} ns, expected once")
        offset = move.sign * (float(times[0]) - edges[move.edge_ns])
        offsets.setdefault(move.search, []).append(offset)
    return offsets


def judge_reads(wave, bench, edges, all_edges, vdd):
    """Whether every read of each role gives the right word on every bit, at the access limit and at the next edge."""
    right = {}
    for read in bench.reads:
        edge = edges[read.edge_ns]
        wrong = []
        for when in (edge + SAMPLE_NS * 1e-9, next_edge(all_edges, edge)):
            for bit in READ_BITS:
                level = int(value_at(wave.time, wave[f"v(q{read.port.lower()}{bit})"], when) > vdd / 2)
                if level != bit_of(READ_ROWS[read.row], bit):
                    wrong.append(f"bit {bit} at {when * 1e9:.3f} ns")
        if wrong:
            print(f"wrong read: port {read.port} row {read.row} at the {read.edge_ns:g} ns edge, " + ", ".join(wrong),
                  flush=True)
        right[read.role] = right.get(read.role, True) and not wrong
    return right


def cell_state(wave, row, bit, when, vdd):
    """1 or 0 for a cell at full levels, None for one that is not."""
    tile = f"xcore.xarr.xt7_3.xc{row % 2}_{bit % 4}"
    q = value_at(wave.time, wave[f"v({tile}_q)"], when)
    qb = value_at(wave.time, wave[f"v({tile}_qb)"], when)
    if q >= FULL * vdd and qb <= QUIET * vdd:
        return 1
    if q <= QUIET * vdd and qb >= FULL * vdd:
        return 0
    return None


def judge_write(wave, write, edges, all_edges, vdd):
    """Verdict of each search that this write judges."""
    edge = edges[write.edge_ns]
    following = next_edge(all_edges, edge)
    before, after = edge + 4e-9, following + 1.5e-9
    inside = (wave.time > edge + 2e-9) & (wave.time < following + 2e-9)
    if not inside.any():
        raise MeasureError(f"no samples between the {write.edge_ns:g} ns edge and the next one")
    peaks = {row: float(np.max(wave[f"v(xcore.wwl{row})"][inside])) for row in WRITE_ROWS}

    # states before and after
    pre, post = {}, {}
    for row in WRITE_ROWS:
        for bit in WRITE_BITS:
            pre[row, bit] = cell_state(wave, row, bit, before, vdd)
            if pre[row, bit] is None:
                raise MeasureError(f"row {row} bit {bit} is not at full levels at {before * 1e9:.3f} ns, "
                                   f"before the {write.edge_ns:g} ns write")
            post[row, bit] = cell_state(wave, row, bit, after, vdd)

    # right row and no other
    problems = []
    for row in WRITE_ROWS:
        if row == write.row:
            if peaks[row] < FULL * vdd:
                problems.append(f"WWL{row} peaks at {peaks[row]:.3f} V")
            continue
        if peaks[row] >= QUIET * vdd:
            problems.append(f"WWL{row} rises to {peaks[row]:.3f} V")
        changed = [bit for bit in WRITE_BITS if post[row, bit] != pre[row, bit]]
        if changed:
            problems.append(f"row {row} bits {changed} changed")
    if problems and write.held:
        raise MeasureError(f"the {write.edge_ns:g} ns write, with WA and WE held, went wrong: " + ", ".join(problems))

    # right data
    verdicts = {}
    messages = list(problems)
    for search, bits in write.checks.items():
        wrong = []
        if write.row is not None:
            wrong = [bit for bit in bits if post[write.row, bit] != bit_of(write.data, bit, 12)]
        if wrong:
            messages.append(f"row {write.row} bits {wrong} wrong for {search}")
        verdicts[search] = not problems and not wrong
    if messages:
        print(f"wrong write at the {write.edge_ns:g} ns edge: " + ", ".join(messages), flush=True)
    return verdicts


def judge_levels(wave, bench, edges, vdd):
    """Whether READY is at the level that each search needs at each of its sample times."""
    right = {}
    for level in bench.levels:
        when = edges[level.edge_ns] + level.after_ns * 1e-9
        value = value_at(wave.time, wave["v(ready)"], when)
        ok = value >= FULL * vdd if level.high else value <= QUIET * vdd
        if not ok:
            print(f"READY at {value:.3f} V {level.after_ns:g} ns after the {level.edge_ns:g} ns edge, expected "
                  f"{'high' if level.high else 'low'} for {level.search}", flush=True)
        right[level.search] = right.get(level.search, True) and ok
    return right


def judge(wave, bench, values, vdd):
    """Figures of one run: each search's verdict and its pin offsets."""
    edges, all_edges = pin_edges(wave, bench, vdd)
    offsets = pin_offsets(wave, bench, values, edges, vdd)
    if bench.levels:
        verdicts = judge_levels(wave, bench, edges, vdd)
    elif bench.reads:
        verdicts = judge_reads(wave, bench, edges, all_edges, vdd)
    else:
        verdicts = {}
        for write in bench.writes:
            for search, ok in judge_write(wave, write, edges, all_edges, vdd).items():
                verdicts[search] = verdicts.get(search, True) and ok
    if not verdicts.pop("control", False):
        raise MeasureError("the control access at the first edge went wrong, so the bench is broken")

    figures = []
    for search, _, _ in bench.searches:
        if search not in verdicts or search not in offsets:
            raise MeasureError(f"search {search} has no judged access or no pin move")
        figures += [(f"{search}_ok", int(verdicts[search])),
                    (f"{search}_pin_max_ns", max(offsets[search]) * 1e9),
                    (f"{search}_pin_min_ns", min(offsets[search]) * 1e9)]
    return figures


def parameter_values(bench):
    values = {}
    for _, param, _ in bench.searches:
        values[param] = env_float(f"SIGNOFF_{param.upper()}")
    return values


def post(bench_name):
    bench = BENCHES[bench_name]

    def measure():
        vdd = env_float("SIGNOFF_VDD")
        wave = read_wave(run_file(bench.wave))
        return judge(wave, bench, parameter_values(bench), vdd)

    post_main(f"pin_timing {bench_name}", measure)


# searching

@dataclass
class Search:
    """Bisection of one source offset, passing above the threshold and failing below it."""
    name: str
    param: str
    group: str
    low: float
    high: float
    passes: list = field(default_factory=list)
    fails: list = field(default_factory=list)

    def midpoint(self):
        return round((self.low + self.high) / 2, 6)

    def record(self, value, ok, run, pin_max, pin_min):
        if not self.low < value < self.high:
            raise ValueError(f"{self.name}: {value} is outside ({self.low}, {self.high})")
        entry = {"value": value, "run": run, "pin_max": pin_max, "pin_min": pin_min}
        if ok:
            self.high = value
            self.passes.append(entry)
        else:
            self.low = value
            self.fails.append(entry)

    def result(self):
        """The last passing point, which bisection leaves as the smallest, and the failing one below it."""
        if not self.passes:
            raise RunError(f"{self.name}: no point passed between {self.low:g} and {self.high:g} ns at the source")
        passed = self.passes[-1]
        failed = self.fails[-1] if self.fails else None
        return passed, failed


def bisect(searches, run_step, steps):
    """Run steps in lockstep over searches that share each run.

    run_step takes {param: value} and returns {figure: number}, and raises RunError when the
    run could not be simulated or measured, which stops every search that shares it."""
    if not 1 <= steps <= MAX_STEPS:
        raise ValueError(f"steps must be from 1 to {MAX_STEPS}")
    for step in range(steps):
        values = {search.param: search.midpoint() for search in searches}
        run, figures = run_step(step, values)
        for search in searches:
            names = [f"{search.name}_ok", f"{search.name}_pin_max_ns", f"{search.name}_pin_min_ns"]
            missing = [name for name in names if name not in figures]
            if missing:
                raise RunError(f"{run}: {missing[0]} was not printed")
            ok = figures[names[0]]
            if ok not in (0, 1):
                raise RunError(f"{run}: {names[0]} is {ok}, not 0 or 1")
            search.record(values[search.param], bool(ok), run, figures[names[1]], figures[names[2]])
    return searches


def read_figures(path):
    """Figures printed as 'name = number', each exactly once."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})")
    found = {}
    for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.MULTILINE):
        if name in found:
            raise RunError(f"{path}: {name} printed twice")
        found[name] = float(value)
    return found


# running

def report(text):
    sys.stdout.write(f"pin-timing: {text}\n")
    sys.stdout.flush()


class Runner:
    def __init__(self, out, stop):
        self.out = out
        self.stop = stop
        self.lock = threading.Lock()
        self.steps = []

    def sim(self, bench, point, step, values):
        if self.stop.is_set():
            raise RunError("stopped after an error elsewhere")
        name = f"{bench.name}.{point.name}.{step + 1}"
        folder = self.out / "runs" / name
        log = self.out / "runs" / f"{name}.log"
        command = ["signoff", "sim", CONFIG, f"pin_{bench.name}", "--corner", point.corner, "-j", "1",
                   "--out", os.path.relpath(folder, ROOT)]
        for param, value in values.items():
            command += ["--at", f"{param}={value:.4f}"]
        if point.temp is not None:
            command += ["--at", f"temp={point.temp}"]
        report(f"{name}: " + " ".join(f"{param}={value:.4f}" for param, value in values.items()))

        # run and time it
        with open(log, "w") as stream:
            process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        entry = {"bench": bench.name, "point": point.name, "step": step + 1, "run": name, "cpu_s": cpu, **values}
        with self.lock:
            self.steps.append(entry)
        if process.returncode != 0:
            raise RunError(f"{name}: signoff sim exited with {process.returncode}, see {os.path.relpath(log, ROOT)}")

        # find the figures
        runs = sorted((folder / "spec" / f"pin_{bench.name}").glob("*/run.log"))
        if len(runs) != 1:
            raise RunError(f"{name}: {len(runs)} run folders, expected one")
        figures = read_figures(runs[0].parent / "post.log")
        if not figures:
            raise RunError(f"{name}: no figures, see {os.path.relpath(runs[0].parent, ROOT)}")
        with self.lock:
            entry.update(figures)
        verdicts = ", ".join(f"{search} {'pass' if figures.get(search + '_ok') else 'fail'}"
                             for search, _, _ in bench.searches)
        report(f"{name}: {verdicts} ({cpu:.0f} s CPU)")
        return name, figures


def characterise(bench, points, steps, runner):
    bounds = bench.bounds or BOUNDS
    results = []
    for point in points:
        searches = [Search(name, param, group, *bounds[name.split("_")[-1]]) for name, param, group in bench.searches]
        bisect(searches, lambda step, values: runner.sim(bench, point, step, values), bench.steps or steps)
        results += [(point, search) for search in searches]
    return results


# results

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    name = head.stdout.strip() or "an unknown commit"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def result_rows(results):
    rows = []
    for point, search in results:
        passed, failed = search.result()
        kind = search.name.split("_")[-1]
        rows.append({"input": search.group, "kind": kind, "point": point.name, "corner": point.label,
                     "figure_ns": passed["pin_max"], "run": passed["run"], "source_ns": passed["value"],
                     "failing_source_ns": failed["value"] if failed else "",
                     "failing_pin_ns": failed["pin_min"] if failed else "",
                     "failing_run": failed["run"] if failed else "",
                     "designated": point.name in (SETUP_POINTS if kind == "setup" else hold_points(search.group))})
    return rows


def hold_points(group):
    return SLEEP_HOLD_POINTS if group in SLEEP_GROUPS else HOLD_POINTS


def write_csv(path, rows, names=None):
    names = names or list(rows[0])
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=names, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})


def fmt(value):
    return f"{value:.3f}"


def worst(rows, group, kind, points):
    return max((row for row in rows if row["input"] == group and row["kind"] == kind and row["point"] in points),
               key=lambda row: row["figure_ns"])


def hold_sentence(rows, groups):
    holds = [worst(rows, group, "hold", HOLD_POINTS) for group in groups]
    positive = [row["input"] for row in holds if row["figure_ns"] > 0]
    if positive:
        return (f"{', '.join(positive)} need a positive hold time, so the aim of 0 ns at ff_hot is not met "
                "for them.")
    least = max(holds, key=lambda row: row["figure_ns"])
    return (f"Every hold time is negative, so the aim of 0 ns at ff_hot is met. The least margin is "
            f"{-least['figure_ns'] * 1000:.0f} ps, on {least['input']} at {least['corner']}.")


def corner_rows(groups, by_key):
    """Table rows of every corner's set-up and hold, with the runs behind them."""
    rows = []
    for group in groups:
        for point in POINTS:
            setup = by_key[group, "setup", point.name]
            hold = by_key[group, "hold", point.name]
            failing = ", ".join(fmt(row["failing_pin_ns"]) if row["failing_run"] else "none"
                                for row in (setup, hold))
            rows.append(f"| {group} | {point.label} | {fmt(setup['figure_ns'])} | {setup['run']} | "
                        f"{fmt(hold['figure_ns'])} | {hold['run']} | {failing} |")
    return rows


def markdown(rows, steps, runs, cpu_s, run_commit, jobs=2):
    groups = ("RA, RB", "WA", "D", "WE")
    by_key = {(row["input"], row["kind"], row["point"]): row for row in rows}
    step_ns = max(high - low for low, high in BOUNDS.values()) / 2 ** steps
    lines = [
        "# Pin set-up and hold",
        "",
        "The macro samples every input at the rising edge of CLK. The read addresses pass through latches that "
        "close at the edge, and the write address, data and enable are loaded into edge-triggered registers. "
        "You must hold each input steady from its set-up time before the CLK pin's 50% rising crossing until its "
        "hold time after it. Both times are measured between 50% crossings at the pins. A negative hold time "
        "means that the input may already change that long before the edge.",
        "",
        f"This page is generated by `{COMMAND}` (regfile/pin_timing.py) from runs made on commit {run_commit}. "
        "Each run is kept in build/pin-timing/runs under the name given beside its figure, and "
        "build/pin-timing/steps.csv and results.csv hold every step and every result.",
        "",
        "## Datasheet figures",
        "",
        "The set-up time of each input is the worst of ss_cold, sf_hot and tt, and its hold time the worst of "
        "ff_hot at -40 C and at 100 C and tt.",
        "",
        "| input | set-up (ns) | corner | hold (ns) | corner |",
        "|---|---|---|---|---|",
    ]
    for group in groups:
        setup = worst(rows, group, "setup", SETUP_POINTS)
        hold = worst(rows, group, "hold", HOLD_POINTS)
        lines.append(f"| {group} | {fmt(setup['figure_ns'])} | {setup['corner']} | "
                     f"{fmt(hold['figure_ns'])} | {hold['corner']} |")
    lines += [
        "",
        hold_sentence(rows, groups),
        "",
        "The figures hold for the drive of doc/pin-timing.md, a kit clkbuf_8 on CLK beside 54 fF of flop clock "
        "pins and a kit buf_1 on each input. With sharper edges at the pins the write inputs need more set-up than "
        "the table gives, and a write address that changed somewhat more than this set-up before the edge has been "
        "written to the wrong word at ss_cold, -40 C.",
        "",
        "## Every corner",
        "",
        "Each run searches set-up and hold together, so every corner has both figures, including those that "
        "the datasheet does not take. The run named beside a figure is the last step that passed. The last "
        "column gives the pin offsets of the last steps that failed, set-up first.",
        "",
        "| input | corner | set-up (ns) | run | hold (ns) | run | failed at (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += corner_rows(groups, by_key)
    lines += [
        "",
        "## Method",
        "",
        "Two decks are run by `signoff sim " + CONFIG + "` at one corner each step, so the kit's models and "
        "the extracted tile come from signoff. The read deck (benches/pin_setup_read.sp) holds the reduced "
        "read core and the header, and the write deck (benches/pin_setup_write.sp) the reduced write core and "
        "the header. A kit clkbuf_8 drives the CLK pin and a kit buf_1 drives every input, each from a source "
        "with 0.1 ns edges. A deck parameter moves the source of the input under test, and the offset is then "
        "measured at the pins, so the buffers' delays are not part of a figure.",
        "",
        "In one read run RA0 rises and RB0 falls a set-up offset before one edge, and both move back a hold "
        "offset after a later edge. Rows 14 and 15 hold words that differ on every bit read, so a read of the "
        "wrong row, or of both, shows on some bit. A read passes when all four bits of each port are right "
        "4.5 ns after the CLK pin's edge and still right at the next edge.",
        "",
        "One write run has an edge of its own for the data (D12 and D13 for set-up, D14 and D15 for hold, one "
        "of each pair rising and the other falling), for WA0 rising and falling in set-up and in hold, and for "
        "WE rising and falling in set-up and in hold. A write passes when the write wordline of its row reaches "
        "90% of the supply, the other row's stays under 10%, the written row holds the new word at full levels "
        "after the wordline falls, and the other row keeps its word. A cycle that must not write passes when "
        "neither wordline reaches 10% and both rows keep their words.",
        "",
        f"Each search is a bisection of {steps} steps between source offsets of {BOUNDS['setup'][0]:g} and "
        f"{BOUNDS['setup'][1]:g} ns for set-up and of {BOUNDS['hold'][0]:g} and {BOUNDS['hold'][1]:g} ns for "
        f"hold, which leaves {step_ns * 1000:.0f} ps between the last pass and the last fail at the source. "
        "The figure is the pin offset of the last passing run, the largest of the pins that moved for that "
        "search. The first edge of each deck, at which every input is held, must give the right access, and a "
        "run that fails to simulate or to measure stops the search with an error, never counting as a pass or "
        "a fail.",
        "",
        "Only address bit 0 of each port and data bits 12 to 15 are moved. The other bits have the same latch "
        "or register and predecode but are not simulated here. SLEEP has a section of its own below. The runs "
        "have no mismatch.",
        "",
        f"The {runs} runs took {cpu_s / 60:.1f} CPU-minutes in all, at most {jobs} at once.",
    ]
    return "\n".join(lines) + "\n"


def constrained_hold(text):
    """SLEEP's minimum input delay in the flow's constraints, which is the hold the datasheet gives."""
    found = re.findall(r"set_input_delay\s+-clock\s+CLK\s+-min\s+(-?[0-9.]+)\s+\[get_ports\s+SLEEP\]", text)
    if len(found) != 1:
        raise MeasureError(f"the constraints give SLEEP {len(found)} minimum input delays, not one")
    return float(found[0])


def constrained_fall_window(text):
    """SLEEP's maximum input delay in the flow's constraints, the latest fall after CLK rises that timing checks."""
    found = re.findall(r"set_input_delay\s+-clock\s+CLK\s+-max\s+(-?[0-9.]+)\s+\[get_ports\s+SLEEP\]", text)
    if len(found) != 1:
        raise MeasureError(f"the constraints give SLEEP {len(found)} maximum input delays of its own, not one")
    return float(found[0])


def guaranteed_hold(rows, guarantee):
    """The worst SLEEP hold over its hold corners and both edges, which must not exceed the guarantee."""
    worst_row = max((row for row in rows if row["kind"] == "hold" and row["point"] in SLEEP_HOLD_POINTS),
                    key=lambda row: row["figure_ns"])
    if worst_row["figure_ns"] > guarantee:
        raise MeasureError(f"{worst_row['input']} needs a hold of {worst_row['figure_ns']:.3f} ns at "
                           f"{worst_row['corner']}, beyond the {guarantee:.2f} ns that the constraints give")
    return guarantee, worst_row


def sleep_markdown(rows, runs, cpu_s, run_commit):
    by_key = {(row["input"], row["kind"], row["point"]): row for row in rows}
    constraints = CONSTRAINTS.read_text()
    hold, worst_row = guaranteed_hold(rows, constrained_hold(constraints))
    fall_window = constrained_fall_window(constraints)
    fall_setup = worst(rows, "SLEEP falling", "setup", SETUP_POINTS)
    step_ns = max(high - low for low, high in SLEEP_BOUNDS.values()) / 2 ** SLEEP.steps
    lines = [
        "## SLEEP",
        "",
        "The sequencer takes SLEEP through five kit delay cells (sky130_fd_sc_hd__clkdlybuf4s50_1) ahead of its "
        "rising-edge clock gate and flops, so a SLEEP launched by a flop on CLK reaches them only after the "
        "edge that launched it. A rising SLEEP is taken at the first rising edge whose set-up it meets. A "
        "falling SLEEP goes straight to the falling-edge clock gate and flop, which turn segment 1 on, so its "
        "set-up is timed against CLK falling, and READY then rises at the next rising edge.",
        "",
        f"These figures come from runs made on commit {run_commit}, on the routed sequencer that `make netlist` "
        "writes. Each run is kept in build/pin-timing/runs under the name given beside its figure, and "
        "build/pin-timing/steps.sleep.csv and results.sleep.csv hold every step and every result.",
        "",
        "| edge | set-up (ns) | against | corner | hold (ns) | corner |",
        "|---|---|---|---|---|---|",
    ]
    for group, against in (("SLEEP rising", "CLK rising"), ("SLEEP falling", "CLK falling")):
        setup = worst(rows, group, "setup", SETUP_POINTS)
        group_hold = worst(rows, group, "hold", SLEEP_HOLD_POINTS)
        lines.append(f"| {group} | {fmt(setup['figure_ns'])} | {against} | {setup['corner']} | "
                     f"{fmt(group_hold['figure_ns'])} | {group_hold['corner']} |")
    lines += [
        "",
        "Set-up is the worst of ss_cold, sf_hot and tt, and hold the worst of ff_hot at -40 C and at 100 C, tt "
        f"and ss_cold. The hold that the datasheet guarantees for both edges of SLEEP is {hold:.2f} ns, SLEEP's "
        f"minimum input delay in the flow's constraints (flow/sequencer/constraint.sdc), and the worst hold "
        f"measured is {fmt(worst_row['figure_ns'])} ns ({worst_row['input']} at {worst_row['corner']}). A falling SLEEP "
        f"must reach the pin {fmt(fall_setup['figure_ns'])} ns before CLK falls ({fall_setup['corner']}), so with "
        f"a 4.5 ns high phase it still wakes the macro in simulation when it falls {4.5 - fall_setup['figure_ns']:.3f} ns "
        f"after CLK rises. The datasheet guarantees a fall up to {fall_window:.2f} ns after CLK rises, SLEEP's maximum "
        "input delay in the constraints, which the flow times at the slow corner with a 4.5 ns high phase.",
        "",
        "| edge | corner | set-up (ns) | run | hold (ns) | run | failed at (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += corner_rows(SLEEP_GROUPS, by_key)
    lines += [
        "",
        "The deck (benches/pin_setup_sleep.sp) holds the routed sequencer with its routed net capacitance, the "
        "header and the clock tree, which is the rest of the macro's load on the CLK pin. A kit clkbuf_8 drives "
        "the CLK pin with the clock pins of a pipeline beside it, and a kit buf_1 drives SLEEP from a source with "
        "0.1 ns edges. One run moves SLEEP once for each search: rising after an edge that must not see it "
        "(rising hold), falling before the falling edge that must wake the macro (falling set-up), rising before "
        "an edge that must see it (rising set-up), and falling after an edge that must still see it high "
        f"(falling hold). Each search passes when READY is above 90% or below 10% of the supply, as the search "
        f"needs, {SLEEP_AFTER_NS:g} ns after each edge it judges. The wake at the first edge, with SLEEP held, "
        "must raise READY, or the run stops with an error.",
        "",
        f"Each search is a bisection of {SLEEP.steps} steps between source offsets of {SLEEP_BOUNDS['setup'][0]:g} "
        f"and {SLEEP_BOUNDS['setup'][1]:g} ns for set-up and of {SLEEP_BOUNDS['hold'][0]:g} and "
        f"{SLEEP_BOUNDS['hold'][1]:g} ns for hold, which leaves {step_ns * 1000:.1f} ps between the last pass and "
        f"the last fail at the source. The {runs} runs took {cpu_s / 60:.1f} CPU-minutes in all.",
    ]
    return "\n".join(lines) + "\n"


def with_sleep_section(page, section):
    """The page with its SLEEP section replaced, or added at the end."""
    found = re.search(r"^## SLEEP\n.*?(?=^## |\Z)", page, re.MULTILINE | re.DOTALL)
    if found:
        return page[:found.start()] + section + ("\n" + page[found.end():] if page[found.end():] else "")
    return page.rstrip("\n") + "\n\n" + section


def characterise_all(benches, points, steps, out, jobs):
    # clear the last runs of these benches, so every run named in their results is from this one
    (out / "runs").mkdir(parents=True, exist_ok=True)
    for bench in benches:
        for old in (out / "runs").glob(f"{bench.name}.*"):
            if old.is_dir():
                shutil.rmtree(old)
            else:
                old.unlink()
    stop = threading.Event()
    runner = Runner(out, stop)
    units = [(bench, point) for bench in benches for point in points]
    outcomes = {}
    lock = threading.Lock()

    # Each corner's bisection is serial, and at most jobs of them run side by side.
    def work():
        while True:
            with lock:
                if not units:
                    return
                bench, point = units.pop(0)
            try:
                outcome = characterise(bench, [point], steps, runner)
            except Exception as error:
                stop.set()
                outcome = error
            with lock:
                outcomes[bench.name, point.name] = outcome

    threads = [threading.Thread(target=work) for _ in range(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    # keep the results in bench and corner order
    ordered = {}
    for bench in benches:
        for point in points:
            outcome = outcomes[bench.name, point.name]
            if isinstance(outcome, Exception):
                ordered[f"{bench.name} at {point.name}"] = outcome
            else:
                ordered.setdefault(bench.name, []).extend(outcome)
    return runner.steps, ordered


def run(args):
    points = [point for point in POINTS if not args.points or point.name in args.points]
    unknown = set(args.points or []) - {point.name for point in POINTS}
    if unknown:
        report(f"unknown points: {', '.join(sorted(unknown))}")
        return 2
    names = args.benches or list(BENCHES)
    unknown = set(names) - set(BENCHES)
    if unknown:
        report(f"unknown benches: {', '.join(sorted(unknown))}")
        return 2
    benches = [BENCHES[name] for name in BENCHES if name in names]
    run_commit = commit()
    out = Path(args.out).resolve() if args.out else OUT
    steps, outcomes = characterise_all(benches, points, args.steps, out, args.jobs)
    cpu_s = sum(step["cpu_s"] for step in steps)
    whole = len(benches) == len(BENCHES)
    suffix = "" if whole else "." + "_".join(bench.name for bench in benches)
    if steps:
        first = ["bench", "point", "step", "run", "cpu_s"]
        columns = first + sorted({name for step in steps for name in step} - set(first))
        write_csv(out / f"steps{suffix}.csv", steps, columns)
    report(f"{len(steps)} runs, {cpu_s / 60:.1f} CPU-minutes")

    errors = [f"{name}: {outcome}" for name, outcome in outcomes.items() if isinstance(outcome, Exception)]
    results = [entry for outcome in outcomes.values() if not isinstance(outcome, Exception) for entry in outcome]
    try:
        rows = result_rows(results)
    except RunError as error:
        errors.append(str(error))
        rows = []
    if errors:
        for error in errors:
            report(f"error: {error}")
        return 1
    write_csv(out / f"results{suffix}.csv", rows)
    for row in rows:
        report(f"{row['input']} {row['kind']} at {row['point']}: {row['figure_ns']:.3f} ns ({row['run']})")
    if len(points) != len(POINTS) or out != OUT:
        report("not every corner was run into build/pin-timing, so doc/pin-timing.md is left as it was")
        return 0
    sleep_rows = [row for row in rows if row["input"] in SLEEP_GROUPS]
    sleep_steps = [step for step in steps if step["bench"] == SLEEP.name]
    sleep_cpu = sum(step["cpu_s"] for step in sleep_steps)
    if whole:
        other = [row for row in rows if row["input"] not in SLEEP_GROUPS]
        page = markdown(other, args.steps, len(steps) - len(sleep_steps), cpu_s - sleep_cpu, run_commit, args.jobs)
    elif [bench.name for bench in benches] == [SLEEP.name]:
        page = DOC.read_text()
    else:
        report("only some benches were run, so doc/pin-timing.md is left as it was")
        return 0
    DOC.write_text(with_sleep_section(page, sleep_markdown(sleep_rows, len(sleep_steps), sleep_cpu, run_commit)))
    report(f"wrote {os.path.relpath(DOC, ROOT)}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    judge_parser = commands.add_parser("judge", help="judge one run of a deck, as its post script")
    judge_parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--points", nargs="*")
    parser.add_argument("--benches", nargs="*", help="decks to search, every one by default")
    parser.add_argument("--jobs", type=int, default=2, help="corners searched side by side, one ngspice run each")
    parser.add_argument("--out", help="folder for the runs and CSV files, in place of build/pin-timing")
    args = parser.parse_args()
    if args.command == "judge":
        post(args.bench)
        return 0
    if not 1 <= args.steps <= MAX_STEPS:
        parser.error(f"--steps must be from 1 to {MAX_STEPS}")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    return run(args)


if __name__ == "__main__":
    sys.exit(main())
