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


# check that every subcircuit resolves

KIT_PREFIXES = ("sky130_fd_pr__", "sky130_fd_sc_hd__")


def listed_cells():
    text = (ROOT / "signoff" / "regfile.toml").read_text()
    found = re.search(r"cells\s*=\s*\[(.*?)\]", text, re.S)
    return re.findall(r'"(\w+)"', found.group(1))


def defined_subckts(text):
    return {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ")}


def used_subckts(text):
    """Subcircuit names of X lines, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    used = set()
    for line in joined.splitlines():
        if line[:1] in ("x", "X"):
            names = [field for field in line.split() if "=" not in field]
            used.add(names[-1].lower())
    return used


def unresolved(paths, known):
    missing = []
    for path in paths:
        for name in sorted(used_subckts(path.read_text()) - known):
            if not name.startswith(KIT_PREFIXES):
                missing.append(f"{path.name}: {name}")
    return missing


def test_every_listed_cell_defines_its_own_name():
    cells = listed_cells()
    print(f"checking {len(cells)} listed cells")
    for cell in cells:
        assert cell.lower() in defined_subckts((ROOT / "cells" / f"{cell}.spice").read_text()), cell


def test_every_subcircuit_resolves():
    known = {"sequencer"}
    for cell in listed_cells():
        known |= defined_subckts((ROOT / "cells" / f"{cell}.spice").read_text())
    netlists = sorted((ROOT / "netlist").glob("*.spice"))
    for path in netlists:
        known |= defined_subckts(path.read_text())
    cells = [ROOT / "cells" / f"{cell}.spice" for cell in listed_cells()]
    missing = unresolved(cells + netlists, known)
    assert not missing, f"unknown subcircuits: {missing}"


def test_the_resolution_check_sees_an_unknown_name(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\nX1 A B\n+ VP VN inv_2\nX2 A B VP VN nokit_inv\nX3 A B VP VN sky130_fd_pr__nfet_01v8 W=1 L=0.15\n")
    assert unresolved([deck], {"inv_2"}) == ["deck.spice: nokit_inv"]
