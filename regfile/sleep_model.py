"""Sleep and wake model."""

import dataclasses
import json
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from regfile.waves import MeasureError, crossings, env_float, env_text, main, read_wave, value_at, window, window_mean

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SEQUENCER = ROOT / "build" / "sequencer" / "sequencer.spice"
COLUMN_CELL = ROOT / "cells" / "column.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

BOLTZMANN_EV = 8.617333e-5
KELVIN = 273.15

# grids of the block decks, as their control loops run them
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40, 27, 60, 100)
HOLDER_TEMPERATURES = (-40, 100)
WAKE_TEMPERATURES = (-40, 100)

# Subthreshold conduction is fitted at 27 C and 100 C, where it carries the current, and
# band-to-band tunnelling at -40 C, where it does. 60 C is a check that no fit uses.
SUBTHRESHOLD_TEMPERATURES = (27, 100)
TUNNELLING_TEMPERATURE = -40
CHECK_TEMPERATURE = 60
REFERENCE_SUPPLY = 1.98
REFERENCE_TEMPERATURE = 100

# The kit's GIDL grows about 11 times from 1.62 V to 1.98 V (tunnelling_v about 21 V) in a
# single pfet_01v8 at ff. The bound keeps the fit from spending the term on one point.
TUNNELLING_FIELD_MAX = 40.0
COLD_WEIGHT = 0.1

# macro counts
TILES = 32
ROWS = 16
READ_COLUMNS = 32
TILE_ROWS = 2
TILE_BITS = 4

# leakage windows, as fractions of each transient
EARLIER = (0.5, 0.75)
LAST = (0.75, 1.0)
SETTLE_CHANGE = 0.02
SETTLE_FLOOR = 1e-15
ASLEEP_HIGH = 0.9
ASLEEP_LOW = 0.1

# clock of the wake deck
PERIOD = 10e-9
LOW_PHASE = 4.5e-9
LAUNCH_EDGE = 2e-9
SEGMENT_EDGE = 7.5e-9
READY_EDGE = 12e-9
EDGE_TOLERANCE = 0.5e-9
RAMP_LEVEL = 0.95
COLD_VOLTS = 0.1
SETTLED_LEVEL = 0.99

FAILURES = re.compile(r"^\s*error|timestep too small|aborted|singular matrix|no such vector", re.IGNORECASE | re.MULTILINE)


def parameter(unit, source):
    return dataclasses.field(metadata={"unit": unit, "source": source})


@dataclasses.dataclass
class Leakage:
    """Subthreshold and band-to-band leakage of one block against supply and temperature.

    Subthreshold conduction scales with T squared, with exp(-activation_ev / kT) for the barrier
    and with exp(dibl * VDD / kT) for its lowering by the drain. Tunnelling at the drain junction
    (GIDL) scales with exp(-tunnelling_v / VDD) and does not depend on temperature."""

    subthreshold_a: float = parameter("A", "subthreshold current at 1.98 V and 100 C")
    activation_ev: float = parameter("eV", "barrier height over the slope factor, extrapolated to 0 K")
    dibl: float = parameter("V/V", "barrier lowering per volt of drain bias over the slope factor")
    tunnelling_a: float = parameter("A", "band-to-band tunnelling current at 1.98 V")
    tunnelling_v: float = parameter("V", "field constant of the tunnelling")
    points: list = parameter("V, C, A", "the block deck's points that the fit uses and checks")

    def subthreshold(self, supply, temperature):
        thermal = BOLTZMANN_EV * (temperature + KELVIN)
        reference = BOLTZMANN_EV * (REFERENCE_TEMPERATURE + KELVIN)
        return (self.subthreshold_a * (thermal / reference) ** 2
                * math.exp(-self.activation_ev * (1 / thermal - 1 / reference))
                * math.exp(self.dibl * (supply - REFERENCE_SUPPLY) / thermal))

    def tunnelling(self, supply):
        return self.tunnelling_a * math.exp(-self.tunnelling_v * (1 / supply - 1 / REFERENCE_SUPPLY))

    def current(self, supply, temperature):
        return self.subthreshold(supply, temperature) + self.tunnelling(supply)

    def errors(self):
        """Model against deck at every simulated point, as (supply, temperature, relative error)."""
        return [(supply, temperature, self.current(supply, temperature) / amps - 1)
                for supply, temperature, amps in self.points]


@dataclasses.dataclass
class WakePoint:
    """One wake in the wake_header deck, VDDP from 0 V."""

    supply: float = parameter("V", "supply of the run")
    temperature: float = parameter("C", "temperature of the run")
    launch_ns: float = parameter("ns", "CLK rising to SLEEP falling, from the kit flop that launches it")
    segment_ns: float = parameter("ns", "CLK falling to SEG1_N falling, through the sequencer")
    ramp_ns: float = parameter("ns", "SEG1_N falling to VDDP at 95%, segment 1 alone")
    ready_ns: float = parameter("ns", "CLK rising at the ready edge to READY rising")
    wake_ns: float = parameter("ns", "SLEEP falling to READY rising")
    header_pc: float = parameter("pC", "charge from VDD through the header from SLEEP falling until VDDP settles")
    sequencer_pc: float = parameter("pC", "charge from VDD into the sequencer over the same span")
    vddp_rise_v: float = parameter("V", "VDDP's rise over the same span")


@dataclasses.dataclass
class SleepParameters:
    tile: Leakage = parameter("A", "sleep_array deck: one drawn tile asleep, every line low, bitlines at 0 V")
    header: Leakage = parameter("A", "sleep_header deck: both segments off, ISO high, VDDP held at 0 V")
    sequencer: Leakage = parameter("A", "sleep_sequencer deck: reset, then asleep with CLK stopped low")
    holder_row_a: float = parameter("A", "sleep_holders deck: largest current from ISO into one row's drivers")
    holder_column_a: float = parameter("A", "sleep_holders deck: largest current from ISO into one read column")
    wake: list = parameter("WakePoint", "wake_header deck at 1.62 V and 1.98 V, -40 C and 100 C")
    cpu_s: dict = parameter("s", "CPU time of each deck")

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        for name in ("tile", "header", "sequencer"):
            data[name] = Leakage(**data[name])
        data["wake"] = [WakePoint(**point) for point in data["wake"]]
        return cls(**data)


def describe(kind=SleepParameters):
    """Name, unit and source of every parameter of a parameter class."""
    return [(field.name, field.metadata["unit"], field.metadata["source"]) for field in dataclasses.fields(kind)]


# leakage fit

def fit_leakage(points, iterations=200):
    """Fit a block's Leakage to its (supply, temperature, amps) points.

    Levenberg-Marquardt on the logarithm of the current, over the points at the fit
    temperatures, from a start that fits subthreshold to the warm points and tunnelling to
    the cold ones. The cold points carry a thousandth of the warm current and weigh a tenth."""
    table = {}
    for supply, temperature, amps in points:
        table[(supply, temperature)] = amps
    fitted = [(supply, temperature) for supply in SUPPLIES
              for temperature in SUBTHRESHOLD_TEMPERATURES + (TUNNELLING_TEMPERATURE,)]
    for key in fitted:
        if key not in table:
            raise MeasureError(f"no leakage point at {key[0]} V and {key[1]} C")
        if not table[key] > 0:
            raise MeasureError(f"leakage at {key[0]} V and {key[1]} C is {table[key]:.3g} A, not positive")
    if max(SUPPLIES) != REFERENCE_SUPPLY:
        raise MeasureError(f"the highest supply {max(SUPPLIES)} V is not the reference {REFERENCE_SUPPLY} V")
    supply = np.array([key[0] for key in fitted])
    thermal = BOLTZMANN_EV * (np.array([key[1] for key in fitted]) + KELVIN)
    reference = BOLTZMANN_EV * (REFERENCE_TEMPERATURE + KELVIN)
    measured = np.log([table[key] for key in fitted])
    barrier = -(1 / thermal - 1 / reference)
    lowering = (supply - REFERENCE_SUPPLY) / thermal
    field = -(1 / supply - 1 / REFERENCE_SUPPLY)
    weight = np.array([COLD_WEIGHT if key[1] == TUNNELLING_TEMPERATURE else 1.0 for key in fitted])

    def parts(p):
        subthreshold = np.exp(p[0] + 2 * np.log(thermal / reference) + p[1] * barrier + p[2] * lowering)
        tunnelling = np.exp(p[3] + p[4] * field)
        return subthreshold, tunnelling

    def residual(p):
        subthreshold, tunnelling = parts(p)
        return weight * (np.log(subthreshold + tunnelling) - measured)

    # start from subthreshold on the warm points and tunnelling at half the cold ones
    warm = np.isin([key[1] for key in fitted], SUBTHRESHOLD_TEMPERATURES)
    design = np.column_stack([np.ones(warm.sum()), barrier[warm], lowering[warm]])
    start = np.linalg.lstsq(design, measured[warm] - 2 * np.log(thermal[warm] / reference), rcond=None)[0]
    cold = {key[0]: table[key] for key in fitted if key[1] == TUNNELLING_TEMPERATURE}
    slope = math.log(cold[max(SUPPLIES)] / cold[min(SUPPLIES)]) / (1 / min(SUPPLIES) - 1 / max(SUPPLIES))
    p = np.array([*start, math.log(cold[REFERENCE_SUPPLY] / 2), min(max(slope, 0.0), TUNNELLING_FIELD_MAX)])

    # damp the Gauss-Newton steps
    damping = 1e-3
    cost = float(np.sum(residual(p) ** 2))
    for _ in range(iterations):
        subthreshold, tunnelling = parts(p)
        share = subthreshold / (subthreshold + tunnelling)
        jacobian = weight[:, None] * np.column_stack(
            [share, share * barrier, share * lowering, 1 - share, (1 - share) * field])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual(p)
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        trial = p + step
        trial[4] = min(max(trial[4], 0.0), TUNNELLING_FIELD_MAX)
        trial_cost = float(np.sum(residual(trial) ** 2))
        if trial_cost < cost:
            p, damping = trial, max(damping / 3, 1e-9)
            if cost - trial_cost < 1e-14 * max(cost, 1e-30) or trial_cost < 1e-20:
                cost = trial_cost
                break
            cost = trial_cost
        else:
            damping *= 4
            if damping > 1e9:
                break
    if not np.all(np.isfinite(p)):
        raise MeasureError("leakage fit diverged")
    return Leakage(subthreshold_a=math.exp(p[0]), activation_ev=float(p[1]), dibl=float(p[2]),
                   tunnelling_a=math.exp(p[3]), tunnelling_v=float(p[4]),
                   points=[list(point) for point in points])


# ngspice runs

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})")


def kit_netlist(names, kit_path=None):
    """Subcircuits of the named kit standard cells, from the kit's own netlist."""
    if kit_path is None:
        kit_path = Path(env_text("PDK_ROOT")) / KIT_CELLS
    text = read_text(kit_path)
    blocks = []
    for name in sorted(names):
        found = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not found:
            raise MeasureError(f"{kit_path}: no subcircuit {name}")
        blocks.append(found.group(0))
    return "\n\n".join(blocks) + "\n"


def kit_names(*texts):
    return set(name for text in texts for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))


def defined_subcircuits(text):
    return set(name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


def compose(name, includes, extra=""):
    """A block deck with the corner's header, the cells and any extra lines after its title."""
    title, _, body = read_text(DECKS / f"{name}.sp").partition("\n")
    lines = [title] + [f".include {Path(include).resolve()}" for include in includes]
    if extra:
        lines.append(extra)
    return "\n".join(lines) + "\n" + body


def run_deck(workdir, name, text):
    """Run one deck in workdir on one thread, and return the CPU seconds it took."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    failure = FAILURES.search(output)
    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {result.returncode}")
    if failure:
        line = output[failure.start():].splitlines()[0].strip()
        raise MeasureError(f"{deck}: {line}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def spiceinit(workdir):
    """Keep ngspice on one thread with the kit's dialect, unless the folder already has its own."""
    path = Path(workdir) / ".spiceinit"
    if not path.exists():
        path.write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")


# measurements

def settled_current(path, column):
    """Mean current that a source delivers over the last window, once it has settled."""
    wave = read_wave(path)
    delivered = -wave[column]
    end = float(wave.time[-1])
    last = window_mean(wave.time, delivered, LAST[0] * end, LAST[1] * end)
    earlier = window_mean(wave.time, delivered, EARLIER[0] * end, EARLIER[1] * end)
    change = abs(last - earlier)
    if change > SETTLE_FLOOR and change > SETTLE_CHANGE * abs(last):
        raise MeasureError(f"{path}: {column} not settled, {earlier:.4g} A then {last:.4g} A")
    return last


def check_asleep(path, supply):
    """Sequencer outputs at their sleep levels at the end of a leakage run."""
    wave = read_wave(path)
    for name in ("v(seg1_n)", "v(seg2_n)", "v(iso)"):
        if wave[name][-1] < ASLEEP_HIGH * supply:
            raise MeasureError(f"{path}: {name} ends at {wave[name][-1]:.3f} V, so the sequencer is not asleep")
    if wave["v(ready)"][-1] > ASLEEP_LOW * supply:
        raise MeasureError(f"{path}: v(ready) ends at {wave['v(ready)'][-1]:.3f} V, so the sequencer is not asleep")


def leakage_points(workdir, name, column, temperatures):
    return [(supply, temperature,
             settled_current(Path(workdir) / f"{name}_{temperature}_{supply}.txt", column))
            for temperature in temperatures for supply in SUPPLIES]


def nearest_edge(edges, nominal, name):
    if len(edges) == 0 or np.min(np.abs(edges - nominal)) > EDGE_TOLERANCE:
        raise MeasureError(f"no {name} edge of v(clk) within {EDGE_TOLERANCE * 1e9:g} ns of {nominal * 1e9:g} ns")
    return float(edges[np.argmin(np.abs(edges - nominal))])


def first_after(times, start, what):
    later = times[times > start]
    if len(later) == 0:
        raise MeasureError(f"{what} does not happen after {start * 1e9:.3f} ns")
    return float(later[0])


def measure_wake(path, supply, temperature):
    """Edge delays, segment 1's ramp and the charge of one wake."""
    wave = read_wave(path)
    time = wave.time
    half = supply / 2

    # find the clock edges
    rises = crossings(time, wave["v(clk)"], half, "rise")
    falls = crossings(time, wave["v(clk)"], half, "fall")
    launch = nearest_edge(rises, LAUNCH_EDGE, "rising")
    segment = nearest_edge(falls, SEGMENT_EDGE, "falling")
    ready_edge = nearest_edge(rises, READY_EDGE, "rising")

    # check the start
    vddp = wave["v(vddp)"]
    cold = value_at(time, vddp, segment)
    if cold >= COLD_VOLTS:
        raise MeasureError(f"{path}: VDDP is {cold * 1e3:.1f} mV at the falling edge, not discharged")
    early = crossings(time, wave["v(seg1_n)"], half, "fall")
    if np.any(early < segment):
        raise MeasureError(f"{path}: SEG1_N falls before the falling edge at {segment * 1e9:.3f} ns")
    early = crossings(time, wave["v(ready)"], half, "rise")
    if np.any(early < ready_edge):
        raise MeasureError(f"{path}: READY rises before the ready edge at {ready_edge * 1e9:.3f} ns")

    # time the edges
    sleep_fall = first_after(crossings(time, wave["v(sleep)"], half, "fall"), launch, "SLEEP falling")
    segment_on = first_after(crossings(time, wave["v(seg1_n)"], half, "fall"), segment, "SEG1_N falling")
    ramped = first_after(crossings(time, vddp, RAMP_LEVEL * supply, "rise"), segment_on, "VDDP reaching 95%")
    ready = first_after(crossings(time, wave["v(ready)"], half, "rise"), ready_edge, "READY rising")

    # take the charge from SLEEP falling to the end
    end = float(time[-1])
    if vddp[-1] < SETTLED_LEVEL * supply:
        raise MeasureError(f"{path}: VDDP ends at {vddp[-1]:.3f} V, below {SETTLED_LEVEL:.0%} of {supply} V")
    header = window(time, -wave["i(vpwr)"], sleep_fall, end)
    sequencer = window(time, -wave["i(vseq)"], sleep_fall, end)
    return WakePoint(
        supply=supply, temperature=temperature,
        launch_ns=(sleep_fall - launch) * 1e9,
        segment_ns=(segment_on - segment) * 1e9,
        ramp_ns=(ramped - segment_on) * 1e9,
        ready_ns=(ready - ready_edge) * 1e9,
        wake_ns=(ready - sleep_fall) * 1e9,
        header_pc=float(np.trapezoid(header[1], header[0])) * 1e12,
        sequencer_pc=float(np.trapezoid(sequencer[1], sequencer[0])) * 1e12,
        vddp_rise_v=float(vddp[-1] - value_at(time, vddp, sleep_fall)))


# block simulations

def simulate(workdir, header, netlist, vdd, temp):
    """Run the sleep and wake block decks at this corner and fit the model's parameters.

    vdd and temp are the corner's, which the header also sets. Every deck runs its own grid of
    supply and temperature, so they only name the corner in messages."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    if not SEQUENCER.exists():
        raise MeasureError(f"{SEQUENCER} is missing, run make netlist")
    cells = [header, netlist]
    cpu = {}

    # leakage of the tile, header and holders
    for name in ("sleep_array", "sleep_header", "sleep_holders"):
        cpu[name] = run_deck(workdir, name, compose(name, cells))

    # sequencer and wake, with the kit cells they use that the netlist lacks
    wake_text = read_text(DECKS / "wake_header.sp")
    missing = kit_names(read_text(SEQUENCER), wake_text) - defined_subcircuits(read_text(netlist))
    with_sequencer = cells + [SEQUENCER]
    if missing:
        kit = workdir / "sleep_kit_cells.spice"
        kit.write_text(kit_netlist(missing))
        with_sequencer.insert(2, kit)
    for name in ("sleep_sequencer", "wake_header"):
        cpu[name] = run_deck(workdir, name, compose(name, with_sequencer))

    # fit and measure
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            check_asleep(workdir / f"sleep_sequencer_{temperature}_{supply}.txt", supply)
    holders = [(settled_current(workdir / f"sleep_holders_{temperature}_{supply}.txt", "i(viso_row)"),
                settled_current(workdir / f"sleep_holders_{temperature}_{supply}.txt", "i(viso_column)"))
               for temperature in HOLDER_TEMPERATURES for supply in SUPPLIES]
    wake = [measure_wake(workdir / f"wake_header_{temperature}_{supply}.txt", supply, temperature)
            for temperature in WAKE_TEMPERATURES for supply in SUPPLIES]
    return SleepParameters(
        tile=fit_leakage(leakage_points(workdir, "sleep_array", "i(vpwr)", TEMPERATURES)),
        header=fit_leakage(leakage_points(workdir, "sleep_header", "i(vpwr)", TEMPERATURES)),
        sequencer=fit_leakage(leakage_points(workdir, "sleep_sequencer", "i(vseq)", TEMPERATURES)),
        holder_row_a=max(abs(row) for row, _ in holders),
        holder_column_a=max(abs(column) for _, column in holders),
        wake=wake, cpu_s=cpu)


# figures

def check_range(vdd, temp):
    if not min(SUPPLIES) - 1e-9 <= vdd <= max(SUPPLIES) + 1e-9:
        raise ValueError(f"{vdd} V is outside the model's {min(SUPPLIES)} to {max(SUPPLIES)} V")
    if not min(WAKE_TEMPERATURES) - 1e-9 <= temp <= max(WAKE_TEMPERATURES) + 1e-9:
        raise ValueError(f"{temp} C is outside the model's {min(WAKE_TEMPERATURES)} to {max(WAKE_TEMPERATURES)} C")


def interpolate(points, field, vdd, temp):
    """Bilinear in supply and temperature between the wake deck's four points."""
    table = {(point.supply, point.temperature): getattr(point, field) for point in points}
    low, high = min(SUPPLIES), max(SUPPLIES)
    cold, hot = min(WAKE_TEMPERATURES), max(WAKE_TEMPERATURES)
    for key in ((low, cold), (low, hot), (high, cold), (high, hot)):
        if key not in table:
            raise MeasureError(f"no wake point at {key[0]} V and {key[1]} C")
    s = (vdd - low) / (high - low)
    t = (temp - cold) / (hot - cold)
    return ((1 - s) * (1 - t) * table[(low, cold)] + (1 - s) * t * table[(low, hot)]
            + s * (1 - t) * table[(high, cold)] + s * t * table[(high, hot)])


def figures(params, vdd, temp):
    """The model's sleep and wake figures at a supply and temperature."""
    check_range(vdd, temp)
    array = TILES * params.tile.current(vdd, temp)
    header = params.header.current(vdd, temp)
    holders = ROWS * params.holder_row_a + READ_COLUMNS * params.holder_column_a
    sequencer = params.sequencer.current(vdd, temp)
    sleep = array + header + holders + sequencer

    def wake(field):
        return interpolate(params.wake, field, vdd, temp)

    ramp = wake("segment_ns") + wake("ramp_ns")
    header_pc = wake("header_pc")
    sequencer_pc = wake("sequencer_pc")
    return {
        "sleep_ua": sleep * 1e6,
        "sleep_array_ua": array * 1e6,
        "sleep_header_ua": header * 1e6,
        "sleep_holders_ua": holders * 1e6,
        "sleep_sequencer_ua": sequencer * 1e6,
        "sleep_uw": sleep * vdd * 1e6,
        "wake_ns": wake("wake_ns"),
        "wake_ramp_ns": ramp,
        "wake_ramp_margin_ns": LOW_PHASE * 1e9 - ramp,
        "wake_energy_pj": (header_pc + sequencer_pc) * vdd,
        "wake_header_pj": header_pc * vdd,
        "wake_sequencer_pj": sequencer_pc * vdd,
        "vddp_pf": header_pc / wake("vddp_rise_v"),
    }


# footers as built against footers held on

def keeper_width_um(path=COLUMN_CELL):
    """Width of the keeper device XKEEP in the read column."""
    text = read_text(path)
    found = re.search(r"^XKEEP\s.*\bW=([0-9.]+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise MeasureError(f"{path}: no keeper device XKEEP with a width")
    return float(found.group(1))


def measure_keeper(path, vdd):
    """Sense trip, and the keeper's current with the bitline there and its gate fully on."""
    wave = read_wave(path)
    bitline = wave["v(rbl)"]
    falls = crossings(wave.time, wave["v(xc1.so)"], vdd / 2, "fall")
    if len(falls) != 1:
        raise MeasureError(f"{path}: the sense output falls through VDD/2 {len(falls)} times, expected once")
    if np.any(np.diff(bitline) < 0):
        raise MeasureError(f"{path}: the bitline ramp is not monotonic")
    trip = value_at(wave.time, bitline, float(falls[0]))

    # the keeper drives its current into the ramp source
    keeper = float(np.interp(trip, bitline, wave["i(vkeep)"]))
    if not keeper > 0:
        raise MeasureError(f"{path}: keeper current at the trip is {keeper:.3g} A, not positive")
    return trip, keeper


def footer_study(workdir, header, netlist, vdd, temp):
    """Read-bitline leakage and the keeper it needs, with the footers as built and held on."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir)
    cells = [header, netlist]
    cpu = {"sleep_keeper": run_deck(workdir, "sleep_keeper", compose("sleep_keeper", cells))}
    trip, keeper = measure_keeper(workdir / "sleep_keeper.txt", vdd)
    cpu["sleep_footer"] = run_deck(workdir, "sleep_footer", compose("sleep_footer", cells, f".param trip={trip:.6g}"))

    def current(case, level, column):
        return settled_current(workdir / f"sleep_footer_{case}_{level}.txt", column)

    # per stack, from the average read bitline
    stacks = TILE_BITS * TILE_ROWS
    doubly = {level: (current("built", level, "i(vrbla)") + current("built", level, "i(vrblb)")) / (2 * stacks)
              for level in (1, 0)}
    singly = {level: (current("held", level, "i(vrbla)") + current("held", level, "i(vrblb)")) / (2 * stacks)
              for level in (1, 0)}
    zero = {level: current("zero", level, "i(vrbla)") / TILE_BITS for level in (1, 0)}

    # whole array awake
    sources = ("i(vpwr)", "i(vrbla)", "i(vrblb)", "i(vwbl)", "i(vwblb)")
    active = {case: TILES * sum(current(case, 1, column) for column in sources) for case in ("built", "held")}

    # keeper against a read of a 0, with the other port reading another row
    need_built = zero[0] + singly[0] + (ROWS - 2) * doubly[0]
    need_held = zero[0] + (ROWS - 1) * singly[0]
    width = keeper_width_um()
    return {
        "sense_trip_v": trip,
        "keeper_ua": keeper * 1e6,
        "keeper_width_um": width,
        "stack_doubly_cut_pa": doubly[1] * 1e12,
        "stack_singly_cut_pa": singly[1] * 1e12,
        "stack_read_zero_pa": zero[1] * 1e12,
        "bitline_leak_built_na": (ROWS - 1) * doubly[1] * 1e9,
        "bitline_leak_held_na": (ROWS - 1) * singly[1] * 1e9,
        "array_active_built_ua": active["built"] * 1e6,
        "array_active_held_ua": active["held"] * 1e6,
        "keeper_need_built_na": need_built * 1e9,
        "keeper_need_held_na": need_held * 1e9,
        "keeper_width_built_um": width * need_built / keeper,
        "keeper_width_held_um": width * need_held / keeper,
    }, cpu


# command bench

PARAMETERS = "sleep_parameters.json"
FOOTER_CORNERS = ("ff_hot", "fs_hot", "sf_hot")


def measure():
    folder = Path(env_text("SIGNOFF_DIR"))
    header = env_text("SIGNOFF_HEADER")
    netlist = env_text("SIGNOFF_NETLIST")
    vdd = env_float("SIGNOFF_VDD")
    temp = env_float("SIGNOFF_TEMP")

    # simulate the blocks
    print(f"sleep_model: block decks at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')} in {folder}", flush=True)
    params = simulate(folder, header, netlist, vdd, temp)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    study, study_cpu = {}, {}
    if corner in FOOTER_CORNERS:
        study, study_cpu = footer_study(folder, header, netlist, vdd, temp)
    (folder / PARAMETERS).write_text(json.dumps({
        "corner": corner, "vdd": vdd, "temp": temp,
        "parameters": json.loads(params.to_json()), "footers": study, "footers_cpu_s": study_cpu}, indent=1))
    for name, seconds in {**params.cpu_s, **study_cpu}.items():
        print(f"sleep_model: {name} took {seconds:.2f} s of CPU", flush=True)

    # print the figures at the corner
    results = list(figures(params, vdd, temp).items()) + list(study.items())
    results.append(("simulate_cpu_s", sum(params.cpu_s.values())))
    return results


if __name__ == "__main__":
    main("sleep_model", measure)
