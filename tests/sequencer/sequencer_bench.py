"""Sequencer cocotb bench"""

import os
import random

import cocotb
from cocotb.triggers import RisingEdge, Timer

HALF_NS = 5.0
SLEEP_DELAY_NS = 0.5
CHECK_BEFORE_NS = 0.5
OUTPUTS = ("SEG1_N", "SEG2_N", "ISO", "READY")
GATED_CLOCKS = ("clock_rise", "clock_fall")
SEED = 20261220

ASLEEP, SEGMENT1, AWAKE = "asleep", "segment1", "awake"
LEVELS = {
    ASLEEP: {"SEG1_N": 1, "SEG2_N": 1, "ISO": 1, "READY": 0},
    SEGMENT1: {"SEG1_N": 0, "SEG2_N": 1, "ISO": 1, "READY": 0},
    AWAKE: {"SEG1_N": 0, "SEG2_N": 0, "ISO": 0, "READY": 1},
}


class Model:
    """Reference behaviour, one step per clock edge."""

    def __init__(self):
        self.state = ASLEEP
        self.in_reset = False

    def reset(self, asserted):
        self.in_reset = asserted
        if asserted:
            self.state = ASLEEP

    def falling_edge(self, sleep):
        if self.in_reset:
            return
        if self.state == ASLEEP and not sleep:
            self.state = SEGMENT1

    def rising_edge(self, sleep):
        if self.in_reset:
            return
        if sleep:
            self.state = ASLEEP
        elif self.state == SEGMENT1:
            self.state = AWAKE

    def outputs(self):
        return LEVELS[self.state]


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = Model()
        self.failures = 0
        self.checks = 0
        self.clock = 0
        self.sleep = 1
        self.changes = {output: 0 for output in OUTPUTS}
        self.gated_edges = {clock: 0 for clock in GATED_CLOCKS}
        self.watchers = []

    async def start(self):
        self.dut.CLK.value = 0
        self.dut.SLEEP.value = 1
        self.dut.RST_N.value = 0
        self.model.reset(True)
        await Timer(1, "ns")
        for output in OUTPUTS:
            self.watchers.append(cocotb.start_soon(self.watch(output)))
        for clock in GATED_CLOCKS:
            self.watchers.append(cocotb.start_soon(self.count_edges(clock)))
        await Timer(HALF_NS - 1, "ns")
        self.check("power-up reset")

    async def watch(self, output):
        signal = getattr(self.dut, output)
        while True:
            await signal.value_change
            self.changes[output] += 1

    async def count_edges(self, clock):
        signal = getattr(self.dut, clock)
        while True:
            await RisingEdge(signal)
            self.gated_edges[clock] += 1

    def clear_changes(self):
        for output in OUTPUTS:
            self.changes[output] = 0

    def fail(self, message):
        self.failures += 1
        self.dut._log.error("%s: %s", self.name, message)

    def check(self, where):
        expected = self.model.outputs()
        for output in OUTPUTS:
            self.checks += 1
            seen = str(getattr(self.dut, output).value)
            if seen != str(expected[output]):
                self.fail(f"{where}: {output} is {seen}, model {expected[output]} ({self.model.state})")
            if self.changes[output] > 1:
                self.fail(f"{where}: {output} changed {self.changes[output]} times")

    async def edge(self, sleep_next=None):
        """One clock edge, then SLEEP's change (rising edges only) and a check before the next edge."""
        sleep_seen = self.sleep
        self.clear_changes()
        self.clock ^= 1
        self.dut.CLK.value = self.clock
        if self.clock:
            self.model.rising_edge(sleep_seen)
        else:
            self.model.falling_edge(sleep_seen)
        await Timer(SLEEP_DELAY_NS, "ns")
        if sleep_next is not None:
            if not self.clock:
                raise RuntimeError("SLEEP may change only after a rising edge")
            self.sleep = sleep_next
            self.dut.SLEEP.value = sleep_next
        await Timer(HALF_NS - SLEEP_DELAY_NS - CHECK_BEFORE_NS, "ns")
        self.check(f"{'rising' if self.clock else 'falling'} edge at {cocotb.utils.get_sim_time('ns'):.1f} ns")
        await Timer(CHECK_BEFORE_NS, "ns")

    async def cycle(self, sleep_next=None):
        """Rising then falling edge, or falling then rising, by the present level of CLK."""
        if self.clock:
            await self.edge()
            await self.edge(sleep_next)
        else:
            await self.edge(sleep_next)
            await self.edge()

    async def rising(self, sleep_next=None):
        """Edges up to and including the next rising edge."""
        if self.clock:
            await self.edge()
        await self.edge(sleep_next)

    async def stop(self, halves, sleep_at_end=None):
        """CLK held at its level; no output may move."""
        self.clear_changes()
        for half in range(halves):
            await Timer(HALF_NS, "ns")
            for output in OUTPUTS:
                if self.changes[output]:
                    self.fail(f"{output} moved while CLK was stopped {'high' if self.clock else 'low'}")
                    self.changes[output] = 0
            self.check(f"CLK stopped, half cycle {half}")
        if sleep_at_end is not None:
            self.sleep = sleep_at_end
            self.dut.SLEEP.value = sleep_at_end
            await Timer(SLEEP_DELAY_NS, "ns")

    async def run_asleep(self, cycles):
        """CLK running with SLEEP high; no output may move and neither gated clock may rise."""
        if self.model.state != ASLEEP or not self.sleep:
            raise RuntimeError("run_asleep needs the model asleep with SLEEP high")
        for clock in GATED_CLOCKS:
            self.gated_edges[clock] = 0
        for _ in range(2 * cycles):
            await self.edge()
            for output in OUTPUTS:
                if self.changes[output]:
                    self.fail(f"{output} moved while asleep with CLK running")
        for clock in GATED_CLOCKS:
            if self.gated_edges[clock]:
                self.fail(f"{clock} rose {self.gated_edges[clock]} times in {cycles} cycles asleep")

    async def reset(self, asserted, settle_ns=2.0):
        """RST_N moved away from any clock edge."""
        self.clear_changes()
        self.dut.RST_N.value = 0 if asserted else 1
        self.model.reset(asserted)
        await Timer(settle_ns, "ns")
        self.check(f"RST_N {'asserted' if asserted else 'released'}")

    async def wake(self):
        """SLEEP falls after a rising edge, and the sequencer is ready two edges later."""
        await self.rising(sleep_next=0)
        await self.edge()
        await self.edge()
        if self.model.state != AWAKE:
            raise RuntimeError(f"wake left the model {self.model.state}")

    def finish(self):
        for watcher in self.watchers:
            watcher.cancel()
        record = os.environ.get("SEQ_BENCH_RECORD")
        if record:
            with open(record, "a") as handle:
                handle.write(f"{self.name} {self.failures} {self.checks}\n")
        self.dut._log.info("%s: %d checks, %d failures", self.name, self.checks, self.failures)
        assert self.failures == 0, f"{self.failures} failures"


async def fresh(dut, name):
    bench = Bench(dut, name)
    await bench.start()
    await bench.reset(False)
    return bench


@cocotb.test()
async def reset_with_clock_running(dut):
    bench = Bench(dut, "reset_with_clock_running")
    await bench.start()
    bench.dut.SLEEP.value = 0
    bench.sleep = 0
    for _ in range(6):
        await bench.edge()
    await bench.reset(False)
    for _ in range(4):
        await bench.edge()
    bench.finish()


@cocotb.test()
async def wake_straight_after_reset(dut):
    bench = Bench(dut, "wake_straight_after_reset")
    await bench.start()
    bench.dut.SLEEP.value = 0
    bench.sleep = 0

    # Release in the low phase, so the first edge rises
    await bench.reset(False)
    for _ in range(6):
        await bench.edge()

    # Release in the high phase, so the first edge falls
    await bench.edge()
    await bench.reset(True)
    await bench.reset(False)
    for _ in range(6):
        await bench.edge()
    bench.finish()


@cocotb.test()
async def wake_and_sleep(dut):
    bench = await fresh(dut, "wake_and_sleep")
    for awake_cycles in (1, 2, 3, 7):
        await bench.wake()
        for _ in range(awake_cycles - 1):
            await bench.cycle()
        await bench.rising(sleep_next=1)
        for _ in range(3):
            await bench.cycle()
    bench.finish()


@cocotb.test()
async def sleep_pulses(dut):
    bench = await fresh(dut, "sleep_pulses")

    # Pulse SLEEP high for one cycle while awake
    await bench.wake()
    await bench.cycle()
    for _ in range(3):
        await bench.rising(sleep_next=1)
        await bench.rising(sleep_next=0)
        for _ in range(3):
            await bench.cycle()

    # Pulse SLEEP low for one cycle while asleep
    await bench.rising(sleep_next=1)
    await bench.cycle()
    for _ in range(3):
        await bench.rising(sleep_next=0)
        await bench.rising(sleep_next=1)
        for _ in range(3):
            await bench.cycle()

    # Toggle SLEEP every cycle
    for level in (0, 1, 0, 1, 0, 1, 0, 0, 1):
        await bench.rising(sleep_next=level)
    for _ in range(3):
        await bench.cycle()
    bench.finish()


@cocotb.test()
async def clock_running_through_sleep(dut):
    bench = await fresh(dut, "clock_running_through_sleep")

    # Run CLK from reset, then wake on the second edge after SLEEP falls
    await bench.run_asleep(4)
    for asleep_cycles in (1, 2, 3, 16):
        await bench.wake()
        await bench.cycle()

        # Sleep with CLK running from the falling edge after the sleep edge
        await bench.rising(sleep_next=1)
        await bench.rising()
        await bench.run_asleep(asleep_cycles)

    # Check that both gated clocks run while awake
    await bench.wake()
    for clock in GATED_CLOCKS:
        bench.gated_edges[clock] = 0
    for _ in range(5):
        await bench.cycle()
    for clock in GATED_CLOCKS:
        if bench.gated_edges[clock] != 5:
            bench.fail(f"{clock} rose {bench.gated_edges[clock]} times in 5 cycles awake")
    bench.finish()


@cocotb.test()
async def clock_stopped_after_sleep(dut):
    bench = await fresh(dut, "clock_stopped_after_sleep")

    # Stop CLK high right after the sleep edge, then restart with a falling edge
    await bench.wake()
    await bench.cycle()
    await bench.rising(sleep_next=1)
    await bench.edge()
    await bench.edge()
    assert bench.clock == 1
    await bench.stop(40, sleep_at_end=0)
    for _ in range(6):
        await bench.edge()

    # Stop CLK low after the sleep edge, then restart with a rising edge
    await bench.rising(sleep_next=1)
    await bench.rising()
    await bench.edge()
    assert bench.clock == 0
    await bench.stop(40)
    await bench.wake()
    await bench.cycle()

    # Stop CLK high at the sleep edge and restart with SLEEP still high
    await bench.rising(sleep_next=1)
    await bench.rising()
    await bench.stop(40)
    for _ in range(4):
        await bench.edge()
    bench.finish()


@cocotb.test()
async def reset_while_awake(dut):
    bench = await fresh(dut, "reset_while_awake")
    for level in (1, 0):
        await bench.wake()
        await bench.cycle()
        if bench.clock != level:
            await bench.edge()
        await bench.reset(True)
        await bench.edge()
        await bench.reset(False)
        for _ in range(4):
            await bench.edge()
        await bench.rising(sleep_next=1)
        await bench.cycle()
    bench.finish()


@cocotb.test()
async def random_traffic(dut):
    bench = await fresh(dut, "random_traffic")
    rng = random.Random(SEED)
    for _ in range(400):
        if bench.clock == 0:
            level = bench.sleep
            if rng.random() < 0.3:
                level ^= 1
            await bench.edge(sleep_next=level)
        else:
            await bench.edge()
        if bench.model.state == ASLEEP and rng.random() < 0.05:
            await bench.stop(rng.randint(1, 6))
    bench.finish()
