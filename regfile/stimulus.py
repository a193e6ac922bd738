"""Macro bench stimulus."""
import argparse
import random
from dataclasses import dataclass, field

from regfile.macro_post import guaranteed_lead

PERIOD_NS = 10.0
WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
CHECKER = 0x5555
SLEW_NS = 0.1
LOW_STOP_US = 1.0
RANDOM_CYCLES = 10
# The whole-macro runs stop 1 ns after their last edge, where the last reads are sampled.
TAIL_NS = 1.0

# The macro bench runs a 45% high phase, which shortens the read and output latch window,
# and the sleep bench a 45% low phase, which shortens segment 1's ramp before the ready edge.
HIGH_SHORT_NS = 4.5
HIGH_LONG_NS = 5.5

# The whole-macro benches drive their inputs from kit buffers, whose input starts to move
# at the top of the clock's rising ramp, so the outputs change about as late as a kit
# flop's would. The read and write benches keep the flops for the hold race.
BUFFER_LAUNCH_NS = 0.05

# SLEEP moves as early as its hold at the pin allows, before the edge that must not see it.
# Its source drives a copy of the clock's path, and each change is centred the hold ahead of
# the source clock's edge, less a margin. On a short deck of the clock buffer, the SLEEP path
# and the routed sequencer at the five corners, a rise reached the pin at most 1.6 ps further
# ahead than its source (ff_hot) and a fall at least 3.5 ps less far (sf_hot). At the cold
# wake the clock tree is unpowered and loads CLK less, and a fall lost 10 to 21 ps, so the
# cold wake's source leads by more than the hold. The whole-macro runs at tt came within 5 ps
# of the short deck, so every margin carries 8 ps more to keep each lead under the hold.
SLEEP_MARGIN_NS = {"rise": 0.016, "fall": 0.011, "cold": 0.003}

# ngspice writes no sample at 0 ns under uic, so windows from the run's start open at 1 ns,
# before reset is released at 7 ns.
RUN_START_NS = 1.0


@dataclass
class Cycle:
    """Inputs sampled at one rising edge, and what the pipeline checks."""
    ra: int = 0
    rb: int = 0
    wa: int = 0
    we: int = 0
    d: int = 0
    sleep: int = 0
    check: str = ""  # kind of the reads sampled at this edge, "" for none


@dataclass
class Plan:
    cycles: list = field(default_factory=list)
    edges_ns: list = field(default_factory=list)
    preset: list = field(default_factory=list)
    windows: list = field(default_factory=list)
    sleep_edge: int = 0
    low_stop_edge: int = -1
    end_ns: float = 0.0
    far_only: bool = False
    high_ns: float = PERIOD_NS / 2
    launch_ns: float = None
    highs_ns: dict = field(default_factory=dict)  # high phase after an edge, by its index, where not high_ns

    def drawn(self, word, bit):
        """The far-corner array has rows 14 and 15 and bits 12 to 15 only."""
        return not self.far_only or word >= 14 or bit >= 12


def checkerboard(word):
    return CHECKER if word % 2 == 0 else CHECKER ^ MASK


def start_plan(seed, high_ns, check):
    """A whole-macro plan from power-up: a random array, two edges asleep, then the ready edge.

    The ready edge is the first rising edge that sees SLEEP low, because the falling edge
    before it has already turned segment 1 on. It carries two reads and a write, and port B
    reads the word being written, which returns its power-up value."""
    rng = random.Random(seed)
    plan = Plan(high_ns=high_ns, launch_ns=BUFFER_LAUNCH_NS)
    plan.preset = [rng.getrandbits(BITS) for _ in range(WORDS)]
    plan.cycles += [Cycle(sleep=1), Cycle(sleep=1), Cycle(ra=3, rb=5, wa=5, we=1, d=0x1234, check=check)]
    return plan, rng


def build_plan(seed=1):
    """Ready edge, checkerboard and inverse, bubbles, random traffic, with a short high phase."""
    plan, rng = start_plan(seed, HIGH_SHORT_NS, "function")
    cycles = plan.cycles

    # checkerboard, then its inverse, with a read of the word written one cycle earlier
    for invert in (0, 1):
        for word in range(WORDS):
            value = checkerboard(word) ^ (MASK if invert else 0)
            previous = (word - 1) % WORDS if (word or invert) else 5
            cycles.append(Cycle(ra=previous, rb=word, wa=word, we=1, d=value, check="function"))

    # bubbles: WE low with WA on words that differ from the data on the bitlines
    # The bitlines keep word 15's inverse, which word 13 holds too, so the second bubble takes
    # word 12. Each bubbled word is read in the cycle after its bubble.
    bitlines = checkerboard(15) ^ MASK
    cycles.append(Cycle(ra=15, rb=14, wa=14, we=0, d=rng.getrandbits(BITS), check="function"))
    cycles.append(Cycle(ra=14, rb=13, wa=12, we=0, d=rng.getrandbits(BITS), check="function"))
    for bubble in cycles[-2:]:
        if checkerboard(bubble.wa) ^ MASK == bitlines:
            raise ValueError(f"bubble on word {bubble.wa} holds the bitlines' data")

    # random traffic, two reads and one write a cycle, the first read checking the last bubble
    power_first = len(cycles)
    for _ in range(RANDOM_CYCLES):
        cycles.append(Cycle(ra=rng.randrange(WORDS), rb=rng.randrange(WORDS),
                            wa=rng.randrange(WORDS), we=1, d=rng.getrandbits(BITS), check="function"))
    cycles[power_first].ra = 12
    power_last = len(cycles)

    # read back the last two writes
    cycles.append(Cycle(ra=cycles[-1].wa, rb=cycles[-2].wa, check="function"))
    cycles.append(Cycle())

    set_edges(plan, tail_ns=TAIL_NS)
    plan.windows.append(("power", plan.edges_ns[power_first], plan.edges_ns[power_last]))
    return plan


def build_sleep_plan(seed=1, sleep_us=50.0):
    """Cold wake, sleep with CLK stopped high, wake, sleep with CLK stopped low, wake, read all."""
    plan, _ = start_plan(seed, HIGH_LONG_NS, "wake")
    cycles = plan.cycles

    # sleep edge, no access, clock stops high after it
    plan.sleep_edge = len(cycles)
    cycles.append(Cycle(sleep=1))

    # wake: the first edge after the restart still sees SLEEP high
    # A read returns the word as it was before the same cycle's write, so each ready edge reads
    # the word that it writes, and no word is written before its retained value is read.
    cycles.append(Cycle(sleep=1))
    cycles.append(Cycle(ra=7, rb=6, wa=7, we=1, d=0xBEEF, check="wake"))

    # second sleep, CLK stopped low for 1 us, then a wake with a read and a write
    plan.low_stop_edge = len(cycles)
    cycles.append(Cycle(sleep=1))
    cycles.append(Cycle(sleep=1))
    cycles.append(Cycle(ra=7, rb=11, wa=11, we=1, d=0x0F0F, check="wake"))

    # read every word on both ports, after both sleeps
    for word in range(WORDS):
        cycles.append(Cycle(ra=word, rb=(word + WORDS // 2) % WORDS, check="retention"))
    cycles.append(Cycle())

    # edge times, with the two sleep gaps
    gaps_ns = {plan.sleep_edge + 1: sleep_us * 1000.0, plan.low_stop_edge + 1: LOW_STOP_US * 1000.0}
    time_ns = 0.0
    for index in range(len(cycles)):
        time_ns += PERIOD_NS + gaps_ns.get(index, 0.0)
        plan.edges_ns.append(time_ns)
    plan.end_ns = plan.edges_ns[-1] + TAIL_NS

    # The cold window holds the falling edge that turns segment 1 on for the first wake.
    edges = plan.edges_ns
    plan.windows.append(("sleep", edges[plan.sleep_edge], edges[plan.sleep_edge + 1] - PERIOD_NS))
    plan.windows.append(("cold", edges[1], edges[2]))
    # Each wake window ends half a period after its ready edge, because READY comes through
    # the sequencer's clock gate and flop, up to 1 ns after the edge at ss_cold.
    ready_after = PERIOD_NS / 2
    plan.windows.append(("wake", RUN_START_NS, edges[2] + ready_after))
    plan.windows.append(("wake", edges[plan.sleep_edge + 1] - PERIOD_NS, edges[plan.sleep_edge + 2] + ready_after))
    plan.windows.append(("wake", edges[plan.low_stop_edge + 1] - PERIOD_NS, edges[plan.low_stop_edge + 2] + ready_after))

    # isolation from the run's start and from each sleep edge
    # The outputs must stay low until the ready edge, and the write wordlines until the first
    # write after it raises its wordline in its low phase.
    for asleep in (None, plan.sleep_edge, plan.low_stop_edge):
        start = RUN_START_NS if asleep is None else edges[asleep]
        ready = next(index for index in range(asleep or 0, len(cycles)) if not cycles[index].sleep)
        write = next(index for index in range(ready, len(cycles)) if cycles[index].we)
        plan.windows.append(("outputs", start, edges[ready]))
        plan.windows.append(("wordlines", start, edges[write] + plan.high_ns))
    return plan


def set_edges(plan, tail_ns=PERIOD_NS):
    time_ns = 0.0
    plan.edges_ns = []
    for index in range(len(plan.cycles)):
        time_ns += PERIOD_NS
        plan.edges_ns.append(time_ns)
    plan.end_ns = plan.edges_ns[-1] + tail_ns
    plan.sleep_edge = len(plan.cycles) + 1


def build_read_plan():
    """Both ports on the far rows, the keeper case on each port, at the worse of both duty cycles."""
    plan = Plan(far_only=True, high_ns=HIGH_SHORT_NS)
    # Row 15 is all ones, so a read of it on both ports runs all 32 stacks of the row. Row 14
    # holds 0s on bits 12 to 15 for the keeper case, and its other bits discharge.
    plan.preset = [MASK] * 14 + [READ_KEEPER_ROW, MASK]

    # Every read edge flips the write bitlines of bits 12 to 15 the same way. WBL of a bit
    # couples into its own RBLB and RBLA, and WBLB of an even bit more strongly into the RBLA
    # of the odd bit beside it. On the ready edge WBL rises on every bit into all 8 discharging
    # bitlines, more opposed reads than any other data gives, though RBLA of each odd bit also
    # sees its neighbour's larger falling WBLB. WBL rises when port B reads row 15 and falls
    # when it reads row 14, so it falls into port B's held-high bitlines. The last read
    # repeats the ready edge's rows and flips.
    # The write registers' slow outputs move every write bitline after the read bitlines have
    # crossed the mid-supply, on the ready edge as on the others.
    # The sleep edges carry the data and WE that the write registers and bitline latches are
    # preset to. The bench has no write predecode, so no row is written.
    plan.cycles = [Cycle(sleep=1, we=1, d=0x0000), Cycle(sleep=1, we=1, d=0x0000),
                   Cycle(ra=15, rb=15, we=1, d=READ_DATA, check="read"),
                   Cycle(ra=14, rb=14, we=1, d=0x0000, check="read"),
                   Cycle(ra=14, rb=15, we=1, d=READ_DATA, check="read"),
                   Cycle(ra=15, rb=14, we=1, d=0x0000, check="read"),
                   Cycle(ra=15, rb=15, we=1, d=READ_DATA, check="read"),
                   Cycle(d=READ_DATA)]

    # The low phase before the ready edge is 45% of the period, which leaves segment 1 the
    # least time to raise VDDP, and every high phase after it is 45%, which shortens the read.
    ready = next(index for index, cycle in enumerate(plan.cycles) if not cycle.sleep)
    plan.highs_ns = {ready - 1: HIGH_LONG_NS}
    set_edges(plan)
    return plan


def build_write_plan():
    """Rows 14 and 15 written in turn, each write of the opposite data, on bits 12 to 15."""
    plan = Plan(far_only=True)
    # Bits 12 and 13 are written with 1s from tie cells, and bits 14 and 15 carry the data.
    plan.preset = [MASK] * 14 + [0x8000, 0x7000]
    plan.cycles = [Cycle(sleep=1), Cycle(sleep=1),
                   Cycle(wa=14, we=1, d=0x7000),
                   Cycle(wa=15, we=1, d=0xB000),
                   Cycle(wa=14, we=1, d=0xB000),
                   Cycle(wa=15, we=1, d=0x7000),
                   Cycle()]
    set_edges(plan)
    return plan


READ_BITS = range(12, 16)
READ_DATA = 0xF000
READ_KEEPER_ROW = 0x0FFF
WRITE_BITS = range(12, 16)


def read_cell(word, bit, node):
    """A storage node of a cell in the tile, whose extraction names it by the cell and node."""
    return f"xdut.xcore.xarr.xt{word // 2}_{bit // 4}.xc{word % 2}_{bit % 4}_{node}"


def write_cell(word, bit, node):
    """Rows 14 and 15 are the far tile, and bits 14 and 15 have a bit cell in every other row."""
    if word >= 14:
        return read_cell(word, bit, node)
    return f"xdut.xcore.xarr.xc{word}_{bit}.{node}"


def read_write_path(plan, bits=READ_BITS, high=0.3):
    """Presets of the read bench's WE and data registers and bitline latches.

    The registers hold the WE and data of the last edge before the ready edge, and the bitlines
    the data of the last of those edges with WE set. VDDP starts at 0 V, so a high node starts
    at 0.3 V, under any junction's turn-on, and tips its latch as VDDP ramps."""
    ready = next(index for index, cycle in enumerate(plan.cycles) if not cycle.sleep)
    last = plan.cycles[ready - 1]
    written = last_write(plan, ready)
    core = "xdut.xcore"

    def pair(true, false, one):
        return f"v({true})={high if one else 0} v({false})={0 if one else high}"

    lines = [f".ic {pair(f'{core}.xfwe.s', f'{core}.xfwe.sb', last.we)} {pair(f'{core}.wer', f'{core}.wern', last.we)}",
             f".ic {pair(f'{core}.wen', f'{core}.wen_n', last.we)}"]
    for bit in bits:
        one = (last.d >> bit) & 1
        lines.append(f".ic {pair(f'{core}.xfd{bit}.s', f'{core}.xfd{bit}.sb', one)} "
                     f"{pair(f'{core}.dr{bit}', f'{core}.drn{bit}', one)}")
        # data 1 pulls WBLB low
        lines.append(f".ic {pair(f'{core}.wbl{bit}', f'{core}.wblb{bit}', (written.d >> bit) & 1)}")
    return lines


def last_write(plan, ready):
    """The last edge before the ready edge with WE set, whose data the write bitlines hold."""
    writes = [cycle for cycle in plan.cycles[:ready] if cycle.we]
    if not writes:
        raise ValueError("no edge before the ready edge sets WE, so the write bitlines have no data")
    return writes[-1]


def write_flips(plan, path, bits=READ_BITS):
    """Each write bitline flip on a read edge, as the level that WBL must reach."""
    registered = last_write(plan, next(index for index, cycle in enumerate(plan.cycles) if not cycle.sleep))
    lines = ["edge_ns,bit,wbl"]
    for cycle, edge in zip(plan.cycles, plan.edges_ns):
        if cycle.sleep:
            continue
        if cycle.check and cycle.we:
            for bit in bits:
                new = (cycle.d >> bit) & 1
                if new != (registered.d >> bit) & 1:
                    lines.append(f"{edge:.1f},{bit},{new}")
        if cycle.we:
            registered = cycle
    open(path, "w").write("\n".join(lines) + "\n")


def bench_stimulus(plan, path, sources, ties, cell, drawn, presets=()):
    """Clock, the named flop inputs and the preset cells of a reduced bench.

    sources maps a flop input to its value in each cycle, and ties maps an input
    that a tie cell holds to a function of the cycle, which gives None where the
    input does not matter, and its tied level."""
    for name, (value_of, level) in ties.items():
        for index, cycle in enumerate(plan.cycles):
            if value_of(cycle) not in (None, level):
                raise ValueError(f"cycle {index}: {name} is tied to {level} in the bench")
    lines = [f"* {path.split('/')[-1].split('.')[0]}, generated by regfile/stimulus.py, do not edit", ""]
    lines.append(f"Vclksrc clk_src 0 {pwl(clock_pwl(plan))}")
    lines.append("")
    for name, values in sources.items():
        lines.append(f"V{name}_d {name}_d 0 {pwl(level_pwl(values, plan.edges_ns))}")
    lines.append("")
    lines.append("* array contents at power-up")
    for word, value in enumerate(plan.preset):
        for bit in range(BITS):
            if not drawn(word, bit):
                continue
            one = (value >> bit) & 1
            lines.append(f".ic v({cell(word, bit, 'q')})={'{vdd}' if one else 0} "
                         f"v({cell(word, bit, 'qb')})={0 if one else '{vdd}'}")
    lines.append("")
    if presets:
        lines.append("* write path at power-up")
        lines += [*presets, ""]
    lines.append(f".param tstop={plan.end_ns:.1f}n")
    open(path, "w").write("\n".join(lines) + "\n")


def write_cases(plan, path, bits=range(BITS)):
    """Every bit of each write that flips a drawn cell, at the falling edge of its cycle.

    previous_row names the row written in the cycle before, where that write put
    the opposite value on the same bit, and is empty elsewhere."""
    memory = list(plan.preset)
    lines = ["edge_ns,row,bit,expect,previous_row"]
    last = None
    for cycle, edge in zip(plan.cycles, plan.edges_ns):
        if cycle.we and not cycle.sleep:
            for bit in bits:
                new = (cycle.d >> bit) & 1
                if plan.drawn(cycle.wa, bit) and new != (memory[cycle.wa] >> bit) & 1:
                    previous = ""
                    if last is not None and last.wa != cycle.wa and (last.d >> bit) & 1 != new:
                        previous = str(last.wa)
                    lines.append(f"{edge + PERIOD_NS / 2:.1f},{cycle.wa},{bit},{new},{previous}")
            memory[cycle.wa] = cycle.d
        last = cycle if cycle.we and not cycle.sleep else None
    open(path, "w").write("\n".join(lines) + "\n")


def read_cases(plan, path, bits=range(BITS)):
    lines = ["edge_ns,port,bit,expect"]
    for kind, edge, port, word, value in expected_reads(plan):
        for bit in bits:
            lines.append(f"{edge:.1f},{port},{bit},{(value >> bit) & 1}")
    open(path, "w").write("\n".join(lines) + "\n")


def expected_reads(plan):
    """Reads return the word before this cycle's write."""
    memory = list(plan.preset)
    rows = []
    for cycle, edge in zip(plan.cycles, plan.edges_ns):
        if cycle.check:
            rows.append((cycle.check, edge, "A", cycle.ra, memory[cycle.ra]))
            rows.append((cycle.check, edge, "B", cycle.rb, memory[cycle.rb]))
        if cycle.we and not cycle.sleep:
            memory[cycle.wa] = cycle.d
    return rows


def pwl(points):
    body = " ".join(f"{t:.3f}n {v}" for t, v in points)
    return f"PWL({body})"


def level_pwl(values, edges_ns, vdd="{vdd}", after_ns=None):
    """Input levels, each cycle's value set half a period before the edge that launches it.

    With after_ns, the value instead starts to change after_ns past that edge, or before it
    where after_ns is negative, for an input that a buffer drives in place of a flop."""
    points = [(0.0, vdd if values[0] else 0)]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        if after_ns is None:
            launch = edges_ns[index - 1] - PERIOD_NS / 2
        else:
            launch = edges_ns[index - 1] + after_ns + SLEW_NS
        level = vdd if values[index] else 0
        old = vdd if values[index - 1] else 0
        points.append((launch - SLEW_NS, old))
        points.append((launch, level))
    return points


def clock_pwl(plan, vdd="{vdd}"):
    """100 MHz, held high after the first sleep edge and low after the second until each restart."""
    points = [(0.0, 0)]
    edges = plan.edges_ns
    for index, edge in enumerate(edges):
        if index == plan.sleep_edge + 1:
            restart = edge - (PERIOD_NS - plan.high_ns)
            points.append((restart, vdd))
            points.append((restart + SLEW_NS, 0))
        points.append((edge - SLEW_NS / 2, 0))
        points.append((edge + SLEW_NS / 2, vdd))
        if index != plan.sleep_edge:
            fall = edge + plan.highs_ns.get(index, plan.high_ns)
            points.append((fall - SLEW_NS / 2, vdd))
            points.append((fall + SLEW_NS / 2, 0))
    return points


def sleep_leads_ns():
    """Lead of SLEEP's source over the source clock's edge, rising and falling."""
    hold_lead = guaranteed_lead() * 1e9
    return {direction: round(hold_lead - margin, 3) for direction, margin in SLEEP_MARGIN_NS.items()}


def sleep_pwl(values, edges_ns, leads_ns, vdd="{vdd}"):
    """SLEEP's source, each change centred its lead ahead of the last edge that must still see the old level.

    The first fall of a plan that starts asleep is the cold wake's."""
    points = [(0.0, vdd if values[0] else 0)]
    cold = bool(values[0])
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        kind = "rise" if values[index] else "cold" if cold else "fall"
        cold = False
        middle = edges_ns[index - 1] - leads_ns[kind]
        points.append((middle - SLEW_NS / 2, 0 if values[index] else vdd))
        points.append((middle + SLEW_NS / 2, vdd if values[index] else 0))
    return points


def write_stimulus(plan, path):
    cycles = plan.cycles
    lines = ["* bench stimulus, generated by regfile/stimulus.py, do not edit", ""]
    lines.append(f"Vclksrc clk_src 0 {pwl(clock_pwl(plan))}")
    signals = [("sleep", [c.sleep for c in cycles]), ("we", [c.we for c in cycles])]
    for name, attr in (("ra", "ra"), ("rb", "rb"), ("wa", "wa")):
        for bit in range(4):
            signals.append((f"{name}{bit}", [(getattr(c, attr) >> bit) & 1 for c in cycles]))
    for bit in range(BITS):
        signals.append((f"d{bit}", [(c.d >> bit) & 1 for c in cycles]))
    lines.append("")
    for name, values in signals:
        if name == "sleep":
            points = sleep_pwl(values, plan.edges_ns, sleep_leads_ns())
        else:
            points = level_pwl(values, plan.edges_ns, after_ns=plan.launch_ns)
        lines.append(f"V{name}_d {name}_d 0 {pwl(points)}")
    lines.append("")
    lines.append("* array contents at power-up")
    for word, value in enumerate(plan.preset):
        for bit in range(BITS):
            if not plan.drawn(word, bit):
                continue
            one = (value >> bit) & 1
            q, qb = read_cell(word, bit, "q"), read_cell(word, bit, "qb")
            lines.append(f".ic v({q})={'{vdd}' if one else 0} v({qb})={0 if one else '{vdd}'}")
    lines.append("")
    lines.append(f".param tstop={plan.end_ns:.1f}n")
    open(path, "w").write("\n".join(lines) + "\n")


def write_expect(plan, path):
    lines = ["kind,edge_ns,port,word,value"]
    for kind, edge, port, word, value in expected_reads(plan):
        lines.append(f"{kind},{edge:.1f},{port},{word},{value}")
    open(path, "w").write("\n".join(lines) + "\n")


def write_windows(plan, path):
    lines = ["name,start_ns,end_ns"]
    for name, start, end in plan.windows:
        lines.append(f"{name},{start:.1f},{end:.1f}")
    open(path, "w").write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--sleep-us", type=float, default=50.0)
    parser.add_argument("--bench", choices=["macro", "sleep", "read", "write"], default="macro")
    args = parser.parse_args()
    if args.bench == "read":
        plan = build_read_plan()
        print(f"writing benches/read_stim.spice, read_cases.csv and read_flips.csv: {len(plan.cycles)} edges")
        sources = {"sleep": [c.sleep for c in plan.cycles], "ra0": [c.ra & 1 for c in plan.cycles],
                   "rb0": [c.rb & 1 for c in plan.cycles], "we": [c.we for c in plan.cycles]}
        for bit in READ_BITS:
            sources[f"d{bit}"] = [(c.d >> bit) & 1 for c in plan.cycles]
        ties = {"ra": (lambda c: c.ra >> 1 if c.check else None, 7),
                "rb": (lambda c: c.rb >> 1 if c.check else None, 7)}
        bench_stimulus(plan, "benches/read_stim.spice", sources, ties, read_cell, plan.drawn,
                       read_write_path(plan))
        read_cases(plan, "benches/read_cases.csv", READ_BITS)
        write_flips(plan, "benches/read_flips.csv", READ_BITS)
        return
    if args.bench == "write":
        plan = build_write_plan()
        print(f"writing benches/write_stim.spice and write_cases.csv: {len(plan.cycles)} edges")
        # ISO comes from a flop one cycle behind the sleep level, so it falls just after the
        # first edge that sees SLEEP low, as the sequencer drops it on the ready edge.
        sources = {"iso": [1] + [c.sleep for c in plan.cycles[:-1]], "we": [c.we for c in plan.cycles],
                   "wa0": [c.wa & 1 for c in plan.cycles], "d14": [(c.d >> 14) & 1 for c in plan.cycles],
                   "d15": [(c.d >> 15) & 1 for c in plan.cycles]}
        ties = {"wa": (lambda c: c.wa >> 1 if c.we else None, 7),
                "d12": (lambda c: (c.d >> 12) & 3 if c.we else None, 3)}
        drawn = lambda word, bit: (word >= 14 and bit >= 12) or bit >= 14
        bench_stimulus(plan, "benches/write_stim.spice", sources, ties, write_cell, drawn)
        write_cases(plan, "benches/write_cases.csv", WRITE_BITS)
        return
    if args.bench == "sleep":
        plan = build_sleep_plan(args.seed, args.sleep_us)
    else:
        plan = build_plan(args.seed)
    prefix = f"benches/{args.bench}"
    print(f"writing {prefix}_stim.spice, _expect.csv, _windows.csv: {len(plan.cycles)} edges, {plan.end_ns:g} ns")
    write_stimulus(plan, f"{prefix}_stim.spice")
    write_expect(plan, f"{prefix}_expect.csv")
    write_windows(plan, f"{prefix}_windows.csv")


if __name__ == "__main__":
    main()
