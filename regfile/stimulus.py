"""Macro bench stimulus."""
import argparse
import random
from dataclasses import dataclass, field

PERIOD_NS = 10.0
WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1
CHECKER = 0x5555
SLEW_NS = 0.1
LOW_STOP_US = 1.0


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

    def drawn(self, word, bit):
        """The far-corner array has rows 14 and 15 and bits 12 to 15 only."""
        return not self.far_only or word >= 14 or bit >= 12


def checkerboard(word):
    return CHECKER if word % 2 == 0 else CHECKER ^ MASK


def build_plan(seed=1, sleep_us=50.0):
    """Cold wake, checkerboard and inverse, bubbles, random traffic, two sleeps, read all."""
    rng = random.Random(seed)
    plan = Plan()
    plan.preset = [rng.getrandbits(BITS) for _ in range(WORDS)]
    cycles = plan.cycles

    # asleep for two edges, then a cold wake
    # The ready edge is the first rising edge that sees SLEEP low, because the falling
    # edge before it has already turned segment 1 on.
    cycles.append(Cycle(sleep=1))
    cycles.append(Cycle(sleep=1))
    cycles.append(Cycle(ra=3, rb=12, wa=5, we=1, d=0x1234, check="wake"))

    # checkerboard, then its inverse, with a read of the word written one cycle earlier
    for invert in (0, 1):
        for word in range(WORDS):
            value = checkerboard(word) ^ (MASK if invert else 0)
            previous = (word - 1) % WORDS if (word or invert) else 5
            cycles.append(Cycle(ra=previous, rb=word, wa=word, we=1, d=value, check="function"))

    # bubbles: WE low with WA on words that differ from the data on the bitlines
    cycles.append(Cycle(ra=15, rb=14, wa=14, we=0, d=checkerboard(15) ^ MASK, check="function"))
    cycles.append(Cycle(ra=14, rb=13, wa=13, we=0, d=rng.getrandbits(BITS), check="function"))

    # random traffic, two reads and one write a cycle
    power_first = len(cycles)
    for _ in range(10):
        cycles.append(Cycle(ra=rng.randrange(WORDS), rb=rng.randrange(WORDS),
                            wa=rng.randrange(WORDS), we=1, d=rng.getrandbits(BITS), check="function"))
    power_last = len(cycles)

    # sleep edge, no access, clock stops high after it
    plan.sleep_edge = len(cycles)
    cycles.append(Cycle(sleep=1))

    # wake: the first edge after the restart still sees SLEEP high
    cycles.append(Cycle(sleep=1))
    cycles.append(Cycle(ra=9, rb=6, wa=7, we=1, d=0xBEEF, check="wake"))

    # second sleep, CLK stopped low for 1 us, then a wake with a read and a write
    plan.low_stop_edge = len(cycles)
    cycles.append(Cycle(sleep=1))
    cycles.append(Cycle(sleep=1))
    cycles.append(Cycle(ra=7, rb=2, wa=11, we=1, d=0x0F0F, check="wake"))

    # every word on both ports
    for word in range(WORDS):
        cycles.append(Cycle(ra=word, rb=WORDS - 1 - word, check="retention"))
    cycles.append(Cycle())

    # edge times, with the two sleep gaps
    gaps_ns = {plan.sleep_edge + 1: sleep_us * 1000.0, plan.low_stop_edge + 1: LOW_STOP_US * 1000.0}
    time_ns = 0.0
    for index in range(len(cycles)):
        time_ns += PERIOD_NS + gaps_ns.get(index, 0.0)
        plan.edges_ns.append(time_ns)
    plan.end_ns = plan.edges_ns[-1] + PERIOD_NS

    edges = plan.edges_ns
    plan.windows.append(("power", edges[power_first], edges[power_last]))
    plan.windows.append(("sleep", edges[plan.sleep_edge], edges[plan.sleep_edge + 1] - PERIOD_NS))
    plan.windows.append(("wake", 1.0, edges[2] + 1.0))
    plan.windows.append(("wake", edges[plan.sleep_edge + 1] - PERIOD_NS, edges[plan.sleep_edge + 2] + 1.0))
    plan.windows.append(("wake", edges[plan.low_stop_edge + 1] - PERIOD_NS, edges[plan.low_stop_edge + 2] + 1.0))
    return plan


def set_edges(plan):
    time_ns = 0.0
    plan.edges_ns = []
    for index in range(len(plan.cycles)):
        time_ns += PERIOD_NS
        plan.edges_ns.append(time_ns)
    plan.end_ns = plan.edges_ns[-1] + PERIOD_NS
    plan.sleep_edge = len(plan.cycles) + 1


def build_read_plan():
    """Both ports on the far row with every bit discharging, and the keeper case on each port."""
    plan = Plan(far_only=True)
    plan.preset = [MASK] * 14 + [0, MASK]
    # The ready-edge read flips every output from its isolated 0, so its later RCLK is timed too.
    plan.cycles = [Cycle(sleep=1), Cycle(sleep=1),
                   Cycle(ra=15, rb=15, check="read"),
                   Cycle(ra=14, rb=15, check="read"),
                   Cycle(ra=15, rb=14, check="read"),
                   Cycle(ra=14, rb=14, check="read"),
                   Cycle(ra=15, rb=15, check="read"),
                   Cycle()]
    set_edges(plan)
    return plan


def build_write_plan():
    """Writes of the opposite data to every bit of the far row, both ways."""
    plan = Plan(far_only=True)
    plan.preset = [MASK] * 14 + [0, MASK]
    plan.cycles = [Cycle(sleep=1), Cycle(sleep=1),
                   Cycle(wa=15, we=1, d=0),
                   Cycle(wa=15, we=1, d=MASK),
                   Cycle(wa=15, we=1, d=CHECKER),
                   Cycle()]
    set_edges(plan)
    return plan


def write_cases(plan, path):
    """Every bit of each write that flips a drawn cell, at the falling edge of its cycle."""
    memory = list(plan.preset)
    lines = ["edge_ns,row,bit,expect"]
    for cycle, edge in zip(plan.cycles, plan.edges_ns):
        if cycle.we and not cycle.sleep:
            for bit in range(BITS):
                new = (cycle.d >> bit) & 1
                if plan.drawn(cycle.wa, bit) and new != (memory[cycle.wa] >> bit) & 1:
                    lines.append(f"{edge + PERIOD_NS / 2:.1f},{cycle.wa},{bit},{new}")
            memory[cycle.wa] = cycle.d
    open(path, "w").write("\n".join(lines) + "\n")


def read_cases(plan, path):
    lines = ["edge_ns,port,bit,expect"]
    for kind, edge, port, word, value in expected_reads(plan):
        for bit in range(BITS):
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


def level_pwl(values, edges_ns, vdd="{vdd}"):
    """Flop D input: each cycle's value is set half a period before the edge that launches it."""
    points = [(0.0, vdd if values[0] else 0)]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        launch = edges_ns[index - 1] - PERIOD_NS / 2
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
            points.append((edge - PERIOD_NS / 2, vdd))
            points.append((edge - PERIOD_NS / 2 + SLEW_NS, 0))
        points.append((edge - SLEW_NS / 2, 0))
        points.append((edge + SLEW_NS / 2, vdd))
        if index != plan.sleep_edge:
            fall = edge + PERIOD_NS / 2
            points.append((fall - SLEW_NS / 2, vdd))
            points.append((fall + SLEW_NS / 2, 0))
    return points


def write_stimulus(plan, path):
    cycles = plan.cycles
    lines = ["* macro bench stimulus, generated by regfile/stimulus.py, do not edit", ""]
    lines.append(f"Vclksrc clk_src 0 {pwl(clock_pwl(plan))}")
    signals = [("sleep", [c.sleep for c in cycles]), ("we", [c.we for c in cycles])]
    for name, attr in (("ra", "ra"), ("rb", "rb"), ("wa", "wa")):
        for bit in range(4):
            signals.append((f"{name}{bit}", [(getattr(c, attr) >> bit) & 1 for c in cycles]))
    for bit in range(BITS):
        signals.append((f"d{bit}", [(c.d >> bit) & 1 for c in cycles]))
    lines.append("")
    for name, values in signals:
        lines.append(f"V{name}_d {name}_d 0 {pwl(level_pwl(values, plan.edges_ns))}")
    lines.append("")
    lines.append("* array contents at power-up")
    for word, value in enumerate(plan.preset):
        for bit in range(BITS):
            if not plan.drawn(word, bit):
                continue
            cell = f"xdut.xcore.xarr.xt{word // 2}_{bit // 4}.xc{word % 2}_{bit % 4}"
            one = (value >> bit) & 1
            lines.append(f".ic v({cell}.q)={'{vdd}' if one else 0} v({cell}.qb)={0 if one else '{vdd}'}")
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
    parser.add_argument("--prefix", default="benches/macro")
    parser.add_argument("--bench", choices=["macro", "read", "write"], default="macro")
    args = parser.parse_args()
    if args.bench == "read":
        plan = build_read_plan()
        print(f"writing benches/read_stim.spice and read_cases.csv: {len(plan.cycles)} edges")
        write_stimulus(plan, "benches/read_stim.spice")
        read_cases(plan, "benches/read_cases.csv")
        return
    if args.bench == "write":
        plan = build_write_plan()
        print(f"writing benches/write_stim.spice and write_cases.csv: {len(plan.cycles)} edges")
        write_stimulus(plan, "benches/write_stim.spice")
        write_cases(plan, "benches/write_cases.csv")
        return
    plan = build_plan(args.seed, args.sleep_us)
    print(f"writing {args.prefix}_stim.spice, _expect.csv, _windows.csv: {len(plan.cycles)} edges")
    write_stimulus(plan, f"{args.prefix}_stim.spice")
    write_expect(plan, f"{args.prefix}_expect.csv")
    write_windows(plan, f"{args.prefix}_windows.csv")


if __name__ == "__main__":
    main()
