"""Sleep current sweep, the footers in figures and the cycle-level power study."""

import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from regfile.sleep_model import PARAMETERS, SleepParameters, figures
from regfile.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/sweep/model_sweep.toml"
REGFILE_CONFIG = "signoff/regfile.toml"
OUT = ROOT / "build" / "model-sweep"
DOC = ROOT / "doc" / "model-sweep.md"

# CI corners, one for each process
CORNERS = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff", "sf_hot": "sf", "fs_hot": "fs"}
OWN_POINT = {"tt": (1.8, 27), "ss_cold": (1.62, -40), "ff_hot": (1.98, 100), "sf_hot": (1.62, 100),
             "fs_hot": (1.62, 100)}
FOOTER_CORNERS = ("ff_hot", "fs_hot", "sf_hot")
STUDY_CORNERS = ("tt", "ff_hot")

# sweep grid
SUPPLIES = tuple(round(1.62 + 0.06 * step, 2) for step in range(7))
TEMPERATURES = tuple(range(-40, 101, 20))
TABLE_POINTS = ((1.62, -40), (1.8, 27), (1.62, 100), (1.98, 100))
BLOCKS = ("sleep_array_ua", "sleep_header_ua", "sleep_holders_ua", "sleep_sequencer_ua")

# whole-macro sleep bench, VDDP settled unless noted
OVERVIEW_RUN = "sleep bench, `signoff sim` at {corner} of commit e52fe33 (project overview, Results)"
FS_RUN = "sleep bench, `signoff sim` at fs_hot of the deck just before commit e52fe33 (project overview, Results)"
CROSSING_RUN = "sleep bench, `signoff sim crossings/crossings.toml sleep --corner {corner}` of commit 517cf22 (Crossing corners)"
TRANSISTOR_POINTS = (
    ("ff", 1.98, 100, 1.726, OVERVIEW_RUN.format(corner="ff_hot"), True),
    ("tt", 1.98, 100, 0.303, CROSSING_RUN.format(corner="tt_hot_highvdd"), False),
    ("ss", 1.98, 100, 0.049, CROSSING_RUN.format(corner="ss_hot_highvdd"), True),
    ("sf", 1.98, 100, 0.044, CROSSING_RUN.format(corner="sf_hot_highvdd"), False),
    ("fs", 1.98, 100, 2.575, CROSSING_RUN.format(corner="fs_hot_highvdd"), True),
    ("fs", 1.62, 100, 2.084, FS_RUN, True),
    ("sf", 1.62, 100, 0.031, OVERVIEW_RUN.format(corner="sf_hot"), True),
    ("tt", 1.8, 27, 0.006, OVERVIEW_RUN.format(corner="tt"), True),
    ("ss", 1.62, -40, 0.002, OVERVIEW_RUN.format(corner="ss_cold"), True),
)

# cold wake of the same whole-macro runs: READY time, and the charge from VDD from SLEEP
# falling to the ready edge, read off each run's waveform
TRANSISTOR_WAKE = {"tt": (10.09, 44.92), "ss_cold": (10.16, 36.89), "ff_hot": (10.07, 51.95),
                   "sf_hot": (10.12, 40.66), "fs_hot": (10.11, 39.37)}

# power study
PERIOD_S = 10e-9
ENERGIES = ("read_energy_pj", "write_energy_pj", "idle_energy_pj")
BURST_CYCLES = 10000
PAUSE_S = 1e-3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def report(text):
    print(f"model-sweep: {text}", flush=True)


# runs

def run_signoff(config, bench, corner, name):
    """One signoff sim run in a folder of its own, its printed lines logged beside it."""
    out = OUT / f"run.{name}.{corner}"
    log = OUT / f"{name}.{corner}.log"
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out.relative_to(ROOT))]
    report(" ".join(command))
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    return out, log, status


def load_parameters(corner):
    path = OUT / f"run.sleep_model.{corner}" / "spec" / "sleep_model" / corner / PARAMETERS
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error.msg})")
    data["parameters"] = SleepParameters.from_json(json.dumps(data["parameters"]))
    return data


def model_energies(log_text, source):
    """Energy per read, per write and per idle cycle as the model bench prints them."""
    found = {}
    for name in ENERGIES:
        matches = re.findall(rf"^(?:model\.)?{name}\s*=\s*({NUMBER})\s*$", log_text, re.MULTILINE)
        if len(matches) != 1:
            raise MeasureError(f"{source}: {name} printed {len(matches)} times, expected once")
        found[name] = float(matches[0])
    return found


def has_model_bench():
    with open(ROOT / REGFILE_CONFIG, "rb") as stream:
        config = tomllib.load(stream)
    return any(bench.get("name") == "model" for bench in config.get("bench", []))


# power study

def trace_energy_pj(trace, costs):
    """Energy of a trace of ('active', cycles, reads, writes), ('idle', cycles) and ('sleep', seconds)."""
    total = 0.0
    for segment in trace:
        kind = segment[0]
        if kind == "active":
            _, cycles, reads, writes = segment
            total += cycles * (costs["idle_energy_pj"] + reads * costs["read_energy_pj"]
                               + writes * costs["write_energy_pj"])
        elif kind == "idle":
            total += segment[1] * costs["idle_energy_pj"]
        elif kind == "sleep":
            total += costs["wake_energy_pj"] + costs["sleep_uw"] * segment[1] * 1e6
        else:
            raise ValueError(f"unknown trace segment {kind!r}")
    return total


def break_even_s(costs, period_s=PERIOD_S):
    """Sleep length beyond which sleeping costs less than idling with the clock running."""
    saved = costs["idle_energy_pj"] / period_s - costs["sleep_uw"] * 1e6
    if saved <= 0:
        return math.inf
    return costs["wake_energy_pj"] / saved


def study(costs):
    """A burst of two reads and one write a cycle, then a pause spent idle or asleep."""
    burst = ("active", BURST_CYCLES, 2, 1)
    idle = trace_energy_pj([burst, ("idle", round(PAUSE_S / PERIOD_S))], costs)
    asleep = trace_energy_pj([burst, ("sleep", PAUSE_S)], costs)
    length = BURST_CYCLES * PERIOD_S + PAUSE_S
    return {"idle_trace_nj": idle * 1e-3, "sleep_trace_nj": asleep * 1e-3,
            "idle_trace_uw": idle * 1e-6 / length, "sleep_trace_uw": asleep * 1e-6 / length,
            "break_even_ns": break_even_s(costs) * 1e9}


# sweep

def sweep_rows(parameters):
    rows = []
    for corner, data in parameters.items():
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                values = figures(data["parameters"], supply, temperature)
                rows.append({"corner": corner, "process": CORNERS[corner], "supply_v": supply,
                             "temperature_c": temperature, "sleep_ua": values["sleep_ua"],
                             **{block: values[block] for block in BLOCKS}})
    return rows


def transistor_rows():
    """The whole-macro points, named by the sweep's corner of the same process."""
    corner_of = {process: corner for corner, process in CORNERS.items()}
    return [{"corner": corner_of[process], "process": process, "supply_v": supply, "temperature_c": temperature,
             "sleep_ua": amps, "settled": "yes" if settled else "no", "run": run}
            for process, supply, temperature, amps, run, settled in TRANSISTOR_POINTS]


def write_csv(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value
                             for name, value in row.items()})


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    name = head.stdout.strip() or "an unknown commit"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def fit_errors(leakage, temperatures):
    errors = [abs(error) for supply, temperature, error in leakage.errors() if temperature in temperatures]
    return 100 * max(errors)


def markdown(parameters, energies, missing_energies, run_commit):
    lines = [
        "# Sleep model sweep",
        "",
        f"This page is generated by `make model-sweep` (regfile/model_sweep.py), from runs made on commit "
        f"{run_commit}. "
        "Its parameters come from the sleep model's block decks (benches/model/sleep_* and wake_header), "
        f"run at each corner by `signoff sim {CONFIG} sleep_model --corner C`, and the CSV beside it in "
        "build/model-sweep/ holds the whole grid. Every figure below is from the model unless it is marked "
        "as a transistor figure.",
        "",
        "## Sleep current",
        "",
        "The model sums the array (32 drawn tiles), the header with VDDP settled at 0 V, the holders and the "
        "sequencer with the clock stopped. Each block's current is subthreshold conduction, with its "
        "activation energy and drain-induced barrier lowering, plus band-to-band tunnelling at the drain "
        "junction, fitted to its deck at 1.62 V and 1.98 V and at -40 C, 27 C and 100 C.",
        "",
        "| corner | " + " | ".join(f"{supply} V, {temperature} C (uA)" for supply, temperature in TABLE_POINTS) + " |",
        "|---|" + "---|" * len(TABLE_POINTS),
    ]
    for corner, data in parameters.items():
        values = [figures(data["parameters"], supply, temperature)["sleep_ua"] for supply, temperature in TABLE_POINTS]
        lines.append(f"| {corner} | " + " | ".join(f"{value:.4g}" for value in values) + " |")

    # model against transistors
    lines += ["", "## Against the whole-macro sleep bench", "",
              "| process | supply (V) | temperature (C) | model (uA) | transistors (uA) | difference | transistor run |",
              "|---|---|---|---|---|---|---|"]
    by_process = {CORNERS[corner]: data for corner, data in parameters.items()}
    for process, supply, temperature, amps, run, settled in TRANSISTOR_POINTS:
        if process not in by_process:
            continue
        model = figures(by_process[process]["parameters"], supply, temperature)["sleep_ua"]
        note = "" if settled else ", VDDP still falling"
        lines.append(f"| {process} | {supply} | {temperature} | {model:.4g} | {amps:.3g} | "
                     f"{100 * (model / amps - 1):+.1f}% | {run}{note} |")
    lines += ["",
              "The transistor benches run at ngspice's default gmin of 1e-12 S, which puts about 1 pA on "
              "every reverse-biased junction, and the block decks at 1e-15 S. Where the whole macro leaks "
              "only nanoamps (tt at 27 C, ss at -40 C) that floor is most of the transistor figure. The "
              "array, header and sequencer decks of the ss_cold run, rerun by hand at the default gmin at "
              "1.62 V and -40 C, gave 0.0019 uA in all against the whole macro's 0.002 uA. The model holds "
              "VDDP at 0 V. At tt and sf at 1.98 V the whole-macro run ended with VDDP still falling through "
              "0.3 V and 0.7 V, so the model's header current there is a bound."]

    # split
    lines += ["", "## Where it flows at 1.98 V and 100 C", "",
              "| corner | array (uA) | header (uA) | holders (uA) | sequencer (uA) | total (uA) |",
              "|---|---|---|---|---|---|"]
    for corner, data in parameters.items():
        values = figures(data["parameters"], 1.98, 100)
        lines.append(f"| {corner} | " + " | ".join(f"{values[block]:.4g}" for block in BLOCKS)
                     + f" | {values['sleep_ua']:.4g} |")
    lines += ["", "The holders' gates hang on ISO, and the kit models no gate current, so they draw "
              "nothing from VDD."]

    # fit
    lines += ["", "## Fit of the block decks", "",
              "Largest error of each block's fit, at its fit points (27 C and 100 C, and -40 C) and at 60 C, "
              "which no fit uses.", "",
              "| corner | tile, 27 to 100 C | tile, -40 C | tile, 60 C | header, fit | header, 60 C | "
              "sequencer, fit | sequencer, 60 C |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, data in parameters.items():
        p = data["parameters"]
        lines.append(f"| {corner} | {fit_errors(p.tile, (27, 100)):.1f}% | {fit_errors(p.tile, (-40,)):.1f}% | "
                     f"{fit_errors(p.tile, (60,)):.1f}% | {fit_errors(p.header, (-40, 27, 100)):.1f}% | "
                     f"{fit_errors(p.header, (60,)):.1f}% | {fit_errors(p.sequencer, (-40, 27, 100)):.1f}% | "
                     f"{fit_errors(p.sequencer, (60,)):.1f}% |")

    # wake
    lines += ["", "## Wake", "",
              "From SLEEP falling to READY at a 100 MHz clock with a 4.5 ns low phase, VDDP from 0 V. The ramp "
              "is the falling edge to VDDP at 95%, which must fit in the low phase. The energy is the charge "
              "drawn from VDD from SLEEP falling until VDDP has settled, through the header and by the "
              "sequencer, with VDDP loaded by the header's own decoupling and a 12 pF estimate of the periphery.",
              "", "| corner | wake (ns) | ramp (ns) | margin (ns) | energy (pJ) | VDDP (pF) | "
              "transistor READY (ns) | transistor charge to the ready edge (pC) | model charge (pC) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, data in parameters.items():
        supply, temperature = OWN_POINT[corner]
        values = figures(data["parameters"], supply, temperature)
        ready, charge = TRANSISTOR_WAKE[corner]
        model_charge = values["wake_energy_pj"] / supply
        lines.append(f"| {corner} | {values['wake_ns']:.3f} | {values['wake_ramp_ns']:.3f} | "
                     f"{values['wake_ramp_margin_ns']:.3f} | {values['wake_energy_pj']:.1f} | "
                     f"{values['vddp_pf']:.1f} | {ready} | {charge} | {model_charge:.1f} |")
    lines += ["", "The transistor figures are the cold wake of the same whole-macro runs as the overview's "
              "sleep figures (sleep bench, `signoff sim` of commit e52fe33). Their charge includes the "
              "periphery's short-circuit current while VDDP ramps, which no block deck has. The model's charge "
              "is higher, so the 12 pF periphery estimate is too large."]

    # footers
    footer_rows = [(corner, parameters[corner]["footers"]) for corner in FOOTER_CORNERS
                   if parameters.get(corner, {}).get("footers")]
    lines += ["", "## The footers in figures", "",
              "One drawn tile awake, every cell holding a 1 and every write bitline the complement, so each "
              "read stack's data device is on. A doubly-cut stack has its access device and its footer off "
              "(an unread row as built), a singly-cut one only its access device (every footer held on). The "
              "worst read bitline has 15 unread rows. The keeper must hold a bitline that reads a 0 above the "
              "sense trip against the read row's own stack, the row that the other port reads (singly cut) "
              "and the other 14 rows. The kit's fs parameters raise the nfet thresholds (nfet_01v8_lvt by "
              "27 mV) and lower the pfets', so the stacks leak least at fs_hot, and sf_hot is given as well, where "
              "they are fast at the low supply.", "",
              "| figure | " + " | ".join(corner for corner, _ in footer_rows) + " |",
              "|---|" + "---|" * len(footer_rows)]
    labels = (("stack, doubly cut, bitline at VDD (pA)", "stack_doubly_cut_pa"),
              ("stack, singly cut, bitline at VDD (pA)", "stack_singly_cut_pa"),
              ("read row's own stack reading a 0 (pA)", "stack_read_zero_pa"),
              ("worst read bitline, 15 unread rows, footers as built (nA)", "bitline_leak_built_na"),
              ("worst read bitline, 15 unread rows, footers held on (nA)", "bitline_leak_held_na"),
              ("array awake, footers as built (uA)", "array_active_built_ua"),
              ("array awake, footers held on (uA)", "array_active_held_ua"),
              ("sense trip (V)", "sense_trip_v"),
              ("keeper current at the trip, as drawn (uA)", "keeper_ua"),
              ("keeper width as drawn (um)", "keeper_width_um"),
              ("keeper current needed, footers as built (nA)", "keeper_need_built_na"),
              ("keeper current needed, footers held on (nA)", "keeper_need_held_na"),
              ("keeper width needed, footers as built (um)", "keeper_width_built_um"),
              ("keeper width needed, footers held on (um)", "keeper_width_held_um"))
    for label, name in labels:
        lines.append(f"| {label} | " + " | ".join(f"{values[name]:.4g}" for _, values in footer_rows) + " |")
    lines += ["", "The needed widths scale the drawn keeper (L 0.6 um) by current, at the drawn length. They "
              "count leakage alone. Coupling from neighbouring bitlines that discharge, which the read bench's "
              "keeper case includes, is not in these figures."]

    # power study
    lines += ["", "## Cycle-level power study", ""]
    if missing_energies:
        lines += [f"Not made: {missing_energies}. The study's functions (`trace_energy_pj`, `break_even_s`) are "
                  "tested in tests/test_model_sweep.py."]
    else:
        lines += [f"A burst of {BURST_CYCLES:,} cycles with two reads and one write each, then {PAUSE_S * 1e3:g} ms "
                  "spent idle with the clock running or asleep with the clock stopped. Energies per read, write "
                  "and idle cycle are the model bench's (`signoff sim signoff/regfile.toml model --corner C`), "
                  "the sleep current and wake energy are this model's.", "",
                  "| corner | read (pJ) | write (pJ) | idle cycle (pJ) | sleep (uW) | wake (pJ) | break-even (ns) | "
                  "trace idle (nJ) | trace asleep (nJ) | mean power idle (uW) | mean power asleep (uW) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for corner, costs in energies.items():
            result = study(costs)
            lines.append(f"| {corner} | {costs['read_energy_pj']:.3g} | {costs['write_energy_pj']:.3g} | "
                         f"{costs['idle_energy_pj']:.3g} | {costs['sleep_uw']:.3g} | {costs['wake_energy_pj']:.4g} | "
                         f"{result['break_even_ns']:.4g} | {result['idle_trace_nj']:.4g} | "
                         f"{result['sleep_trace_nj']:.4g} | {result['idle_trace_uw']:.4g} | "
                         f"{result['sleep_trace_uw']:.4g} |")

    # cost
    lines += ["", "## Cost", "",
              "CPU time of the sleep model's block decks at each corner, one ngspice thread each.", "",
              "| corner | simulate (s) | footer study (s) |", "|---|---|---|"]
    for corner, data in parameters.items():
        footers = f"{sum(data['footers_cpu_s'].values()):.1f}" if data["footers_cpu_s"] else "not run"
        lines.append(f"| {corner} | {sum(data['parameters'].cpu_s.values()):.1f} | {footers} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in build/model-sweep instead of running them again")
    arguments = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    failed = []

    # note the commit that the runs are made on
    record = OUT / "run_commit.txt"
    if not arguments.reuse:
        record.write_text(commit() + "\n")
    run_commit = record.read_text().strip() if record.exists() else "an unrecorded commit"

    # parameters at each corner
    parameters = {}
    for corner in CORNERS:
        if not arguments.reuse:
            _, log, status = run_signoff(CONFIG, "sleep_model", corner, "sleep_model")
            if status:
                failed.append(f"sleep_model at {corner} exited with {status}, see {log.relative_to(ROOT)}")
                continue
        try:
            parameters[corner] = load_parameters(corner)
        except MeasureError as error:
            failed.append(str(error))

    # energies of the model bench
    energies, missing = {}, ""
    if not has_model_bench():
        missing = f"{REGFILE_CONFIG} has no model bench"
    for corner in STUDY_CORNERS if not missing else ():
        if corner not in parameters:
            missing = f"the sleep model did not run at {corner}"
            break
        if not arguments.reuse:
            run_signoff(REGFILE_CONFIG, "model", corner, "model")
        log = OUT / f"run.model.{corner}" / "spec" / "model" / corner / "command.log"
        try:
            found = model_energies(log.read_text(), log.relative_to(ROOT))
        except (OSError, MeasureError) as error:
            missing = f"the model bench's energies at {corner} could not be read ({error})"
            break
        supply, temperature = OWN_POINT[corner]
        values = figures(parameters[corner]["parameters"], supply, temperature)
        energies[corner] = {**found, "sleep_uw": values["sleep_uw"], "wake_energy_pj": values["wake_energy_pj"]}
    if missing:
        failed.append(f"power study not made: {missing}")

    # write the sweep and the page
    if parameters:
        rows = sweep_rows(parameters)
        write_csv(OUT / "sleep_sweep.csv", rows)
        write_csv(OUT / "sleep_transistors.csv", transistor_rows())
        page = markdown(parameters, energies, missing, run_commit)
        (OUT / "model-sweep.md").write_text(page)
        shutil.copyfile(OUT / "model-sweep.md", DOC)
        report(f"{len(rows)} sweep points in {(OUT / 'sleep_sweep.csv').relative_to(ROOT)}, page in "
               f"{DOC.relative_to(ROOT)}")
    for line in failed:
        report(f"FAILED: {line}")
    return 1 if failed or not parameters else 0


if __name__ == "__main__":
    sys.exit(main())
