"""Behavioural model of the register file."""

import dataclasses
import math
from dataclasses import dataclass, field

BITS = 16
WORDS = 16
PORTS = ("A", "B")
PERIOD_NS = 10.0

# A random address changes each predecode pair with a probability of 3/4.
PAIR_CHANGE = 0.75


class ModelError(Exception):
    pass


def parameter(unit, source):
    return field(metadata={"unit": unit, "source": source})


@dataclass(frozen=True)
class Model:
    """Read access and energy of the register file, from the block decks under benches/model."""

    # supply
    supply_v: float = parameter("V", "the corner's supply, the level of VDDP and of the precharged read bitlines")

    # read access
    clock_running_ns: float = parameter("ns", "clock deck: CLK pin to RCLK at half the supply, on a running clock")
    clock_ready_ns: float = parameter("ns", "clock deck: CLK pin to RCLK at the ready edge, where segment 1 has already opened the read clock")
    wordline_a_ns: float = parameter("ns", "row deck: RCLK at half the supply to the centre of the rise of a port A "
                                           "stack's current, as RWLA rises on the drawn row with all 32 stacks on")
    wordline_b_ns: float = parameter("ns", "row deck: the same for port B")
    bitline_a_ff: float = parameter("fF", "column deck: charge that RBLA of the far column takes between the sense trip and "
                                          "the precharge level, over that swing")
    bitline_b_ff: float = parameter("fF", "column deck: the same for RBLB")
    trip_v: float = parameter("V", "row deck: bitline level at which the sense output crosses the bitline, mean of a falling "
                                   "and a rising ramp")
    stack_a_ua: float = parameter("uA", "row deck: current that a port A stack draws from its bitline with all 32 stacks of "
                                        "the row on the four footers, less its keeper's, harmonic mean over the swing")
    stack_b_ua: float = parameter("uA", "row deck: the same for port B")
    output_a_ns: float = parameter("ns", "column deck: RBLA at the sense trip to QA at half the supply into 20 fF, worst "
                                         "of three bits read after a 0 and after a 1")
    output_b_ns: float = parameter("ns", "column deck: the same for port B")

    # energy
    clock_idle_pj: float = parameter("pJ", "clock deck: supply energy of an idle cycle of the clock tree and its loads, the "
                                           "sequencer, the header, the address latches, the read predecode and two rows' drivers")
    address_fj: float = parameter("fJ", "clock deck: supply energy that a read port's address adds when both of its "
                                        "predecode pairs change")
    wordline_fj: float = parameter("fJ", "row deck: supply energy of the row drivers for one port's read wordline and the "
                                         "row's footer enable")
    write_wordline_fj: float = parameter("fJ", "row deck: supply energy of the row drivers for a write wordline")
    column_read_fj: float = parameter("fJ", "column deck: supply energy of a read column over a read, mean of the four pairs "
                                            "of consecutive outputs")
    column_write_fj: float = parameter("fJ", "column deck: supply energy of a data register, its write driver and its cell over "
                                             "a write, mean of a write that flips the register, the write bitlines and the "
                                             "cell and one that flips none of them")

    @classmethod
    def from_values(cls, values):
        """The model from measured parameters, every one of them and no other."""
        names = [item.name for item in dataclasses.fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"parameter {missing[0]} has no value")
        unknown = [name for name in values if name not in names]
        if unknown:
            raise ModelError(f"{unknown[0]} is not a parameter of the model")
        return cls(**values)

    def __post_init__(self):
        for name, value in dataclasses.asdict(self).items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} is {value!r}, not a finite number")

    # read access

    def swing_v(self):
        """Bitline swing from the precharge level to the sense trip."""
        swing = self.supply_v - self.trip_v
        if swing <= 0:
            raise ModelError(f"the sense trip of {self.trip_v:g} V is not below the supply of {self.supply_v:g} V")
        return swing

    def clock_ns(self):
        """The later of the two clock paths, which sets the worst read."""
        return max(self.clock_running_ns, self.clock_ready_ns)

    def wordline_ns(self, port):
        return {"A": self.wordline_a_ns, "B": self.wordline_b_ns}[port]

    def bitline_ns(self, port):
        """C_bl * dV_trip / I_stack, where fF * V / uA is ns."""
        capacitance_ff, stack_ua = {"A": (self.bitline_a_ff, self.stack_a_ua), "B": (self.bitline_b_ff, self.stack_b_ua)}[port]
        if stack_ua <= 0:
            raise ModelError(f"the port {port} stack current is {stack_ua:g} uA")
        return capacitance_ff * self.swing_v() / stack_ua

    def output_ns(self, port):
        return {"A": self.output_a_ns, "B": self.output_b_ns}[port]

    def read_port_ns(self, port):
        """t_read = t_clock + t_wordline + C_bl * dV_trip / I_stack + t_output."""
        return self.clock_ns() + self.wordline_ns(port) + self.bitline_ns(port) + self.output_ns(port)

    def worst_port(self):
        return max(PORTS, key=self.read_port_ns)

    def read_ns(self):
        """Read access on both ports at once, so the later port."""
        return self.read_port_ns(self.worst_port())

    def stages(self):
        """The four stages of the worst port's read."""
        port = self.worst_port()
        return {"clock_ns": self.clock_ns(), "wordline_ns": self.wordline_ns(port),
                "bitline_ns": self.bitline_ns(port), "output_ns": self.output_ns(port)}

    # energy

    def idle_energy_pj(self):
        """A cycle with the clock running, WE low and no read wordline.

        The clock deck holds every block that the clock moves. The leakage of the array, the
        columns and the other 14 rows' drivers is not in it."""
        return self.clock_idle_pj

    def read_energy_pj(self):
        """What a read on both ports, each of a random word of random data, adds to an idle cycle."""
        port = BITS * self.column_read_fj + self.wordline_fj + PAIR_CHANGE * self.address_fj
        return len(PORTS) * port * 1e-3

    def write_energy_pj(self):
        """What a write of random data adds to an idle cycle."""
        return (BITS * self.column_write_fj + self.write_wordline_fj) * 1e-3

    def cycle_energy_pj(self, reads=1, writes=1):
        """A cycle's energy, as the power bench's cycles of a read on both ports and a write."""
        return self.idle_energy_pj() + reads * self.read_energy_pj() + writes * self.write_energy_pj()

    def power_mw(self, reads=1, writes=1):
        """Power at 100 MHz, in pJ / ns = mW."""
        return self.cycle_energy_pj(reads, writes) / PERIOD_NS

    def figures(self):
        """The model's figures, in the order that the bench prints them."""
        return [("read_ns", self.read_ns()), *self.stages().items(),
                ("read_energy_pj", self.read_energy_pj()), ("write_energy_pj", self.write_energy_pj()),
                ("idle_energy_pj", self.idle_energy_pj()), ("cycle_energy_pj", self.cycle_energy_pj()),
                ("power_mw", self.power_mw())]


def parameters():
    """Name, unit and source of every parameter, in the order of the model."""
    return [(item.name, item.metadata["unit"], item.metadata["source"]) for item in dataclasses.fields(Model)]


def error_pct(model_ns, transistor_ns):
    """|model - transistor| / transistor * 100."""
    if not transistor_ns > 0:
        raise ModelError(f"the transistor read access of {transistor_ns:g} ns is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100
