"""Netlist hazards that ngspice does not report."""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "netlist").glob("*.spice")) \
    + sorted((ROOT / "benches").glob("*.sp*"))

# A net named like signoff's parameter vdd can be read as {vdd} in a long instance line,
# which turns it into a floating local node without any message.
PARAMETER_NET = re.compile(r"(?<![{\w(])vdd(?![}\w])", re.I)


def parameter_nets(text):
    """Lines that use vdd as a net name rather than as {vdd}."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("*") or number == 1:
            continue
        if line.lower().startswith((".param", ".control", "meas", "let", "echo")):
            continue
        if PARAMETER_NET.search(line):
            found.append(number)
    return found


def test_sources_found():
    print(f"checking {len(SOURCES)} netlists and decks")
    assert len(SOURCES) > 10


def test_no_net_is_named_like_the_supply_parameter():
    bad = [f"{path.name}:{number}" for path in SOURCES for number in parameter_nets(path.read_text())]
    assert not bad, f"nets named vdd: {bad}"


def test_the_check_sees_planted_cases():
    text = "title\nXARR A B VDD VSS array\nV1 vpwr 0 {vdd}\n.subckt x A VDD\n* VDD in a comment\n"
    assert parameter_nets(text) == [2, 4]
