"""Routed sequencer netlist"""

import importlib.util
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("route_to_spice", ROOT / "flow" / "sequencer" / "route_to_spice.py")
route_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(route_to_spice)

BUILD = ROOT / "build" / "sequencer"
RESULTS = BUILD / "flow" / "results" / "sky130hd" / "sequencer" / "base"
PORTS = ["CLK", "RST_N", "SLEEP", "SEG1_N", "SEG2_N", "ISO", "READY"]

KIT = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND
+ VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_1 A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__diode_2 DIODE VGND VNB VPB VPWR
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

DEF = """VERSION 5.8 ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 5 ;
    - \\first$inv sky130_fd_sc_hd__inv_1 + PLACED ( 0 0 ) N ;
    - gate.nand sky130_fd_sc_hd__nand2_1 + PLACED ( 1000 0 ) N ;
    - ANTENNA_1 sky130_fd_sc_hd__diode_2 + PLACED ( 2000 0 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 3000 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 4000 0 ) N ;
END COMPONENTS
PINS 2 ;
    - IN + NET IN + DIRECTION INPUT + USE SIGNAL ;
    - OUT + NET OUT + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 3 ;
    - IN ( PIN IN ) ( \\first$inv A ) ( gate.nand B ) + USE SIGNAL
      + ROUTED met1 ( 0 0 ) ( 100 * ) ;
    - mid ( \\first$inv Y ) ( gate.nand A )
      ( ANTENNA_1 DIODE ) + USE SIGNAL
      + ROUTED met1 ( 0 0 ) ( 100 * ) ;
    - OUT ( PIN OUT ) ( gate.nand Y ) + USE SIGNAL ;
END NETS
END DESIGN
"""

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 IN
*2 mid
*3 OUT
*D_NET *1 0.00150
*CONN
*END
*D_NET *2 0.00325
*END
*D_NET *3 0.0021
*END
"""


def convert(def_text=DEF, spef_text=SPEF, ports=("IN", "OUT")):
    design, components, nets = route_to_spice.read_def(def_text)
    caps = route_to_spice.read_spef(spef_text)
    kit = route_to_spice.read_kit(KIT, "sky130_fd_sc_hd__")
    return route_to_spice.convert(design, components, nets, caps, kit, "top", list(ports))


def test_known_netlist():
    lines, left_out, devices = convert()
    assert lines == [
        ".subckt top IN OUT VDD VSS",
        "XANTENNA_1 mid VSS VSS VDD VDD sky130_fd_sc_hd__diode_2",
        "Xfirst_inv IN VSS VSS VDD VDD mid sky130_fd_sc_hd__inv_1",
        "Xgate_nand mid IN VSS VSS VDD VDD OUT sky130_fd_sc_hd__nand2_1",
        "CIN IN VSS 1.5000f",
        "COUT OUT VSS 2.1000f",
        "Cmid mid VSS 3.2500f",
        ".ends top",
    ]
    assert left_out == {"sky130_fd_sc_hd__fill_1": 1, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}
    assert devices == 7


def test_port_order_follows_argument():
    lines, _, _ = convert(ports=("OUT", "IN"))
    assert lines[0] == ".subckt top OUT IN VDD VSS"


def test_capacitance_unit_is_applied():
    lines, _, _ = convert(spef_text=SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("0.00325", "0.5"))
    assert "Cmid mid VSS 0.5000f" in lines
    lines, _, _ = convert(spef_text=SPEF.replace("0.00325", "0.00650"))
    assert "Cmid mid VSS 6.5000f" in lines


def test_kit_devices_are_counted():
    kit = route_to_spice.read_kit(KIT, "sky130_fd_sc_hd__")
    assert kit["sky130_fd_sc_hd__nand2_1"] == {"pins": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], "devices": 4}
    assert kit["sky130_fd_sc_hd__fill_1"]["devices"] == 0


@pytest.mark.parametrize("def_text, spef_text, ports, message", [
    (DEF.replace("( gate.nand Y ) ", ""), SPEF, ("IN", "OUT"), "pin Y of gate.nand"),
    (DEF.replace("( ANTENNA_1 DIODE )", "( ANTENNA_1 DIODE ) ( ghost A )"), SPEF, ("IN", "OUT"), "ghost"),
    (DEF.replace("( gate.nand B )", "( gate.nand VPWR )"), SPEF, ("IN", "OUT"), "supply pin VPWR"),
    (DEF.replace("sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__diode_9"), SPEF, ("IN", "OUT"), "not a kit cell"),
    (DEF, SPEF.replace("*D_NET *2 0.00325\n", ""), ("IN", "OUT"), "no capacitance for net mid"),
    (DEF, SPEF, ("IN", "OUT", "EXTRA"), "EXTRA have no net"),
    (DEF, SPEF, ("IN",), "not in the given order: OUT"),
    (DEF.replace("DESIGN top", "DESIGN other"), SPEF, ("IN", "OUT"), "design other"),
])
def test_bad_netlists_fail(def_text, spef_text, ports, message):
    with pytest.raises(route_to_spice.NetlistError, match=message):
        convert(def_text, spef_text, ports)


@pytest.mark.parametrize("def_text, spef_text, message", [
    (DEF.replace("COMPONENTS 5", "COMPONENTS 6"), SPEF, "declares 6"),
    (DEF.replace("END NETS", ""), SPEF, "no NETS section"),
    (DEF, SPEF.replace("*C_UNIT 1 PF\n", ""), "no capacitance unit"),
    (DEF, SPEF.replace("0.0021", "abc"), "capacitance 'abc'"),
    (DEF, SPEF.replace("*D_NET *3 0.0021", "*D_NET *2 0.0021"), "twice"),
])
def test_garbled_files_fail(def_text, spef_text, message):
    with pytest.raises(route_to_spice.NetlistError, match=message):
        convert(def_text, spef_text)


def test_main_writes_the_header(tmp_path, capsys):
    files = {"top.def": DEF, "top.spef": SPEF, "kit.spice": KIT}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    output = tmp_path / "top.spice"
    args = [str(tmp_path / name) for name in files] + [str(output), "--top", "top", "--ports", "IN,OUT"]
    assert route_to_spice.main(args) == 0
    text = output.read_text()
    assert text.startswith("* top as routed, written by flow/sequencer/route_to_spice.py")
    assert "3 cells with 7 devices" in text
    assert "left out, because their kit subcircuits hold no devices: 1 fill_1, 1 tapvpwrvgnd_1" in text

    # a missing input writes nothing
    output.unlink()
    args[1] = str(tmp_path / "absent.spef")
    assert route_to_spice.main(args) == 1
    assert not output.exists()


# the build's netlist against the routed result

def spice_cells(text):
    cells = {}
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            assert fields[1:] == ["sequencer"] + PORTS + ["VDD", "VSS"], "sequencer ports changed"
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].startswith("X"):
            assert fields[0] not in cells, f"{fields[0]} twice in the SPICE"
            cells[fields[0]] = fields[-1]
    return cells


def verilog_cells(text):
    cells = {}
    for kind, name in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\S+)\s*\(", text, re.MULTILINE):
        cells["X" + route_to_spice.spice_name(name.lstrip("\\"))] = kind
    return cells


def test_simulated_cells_are_the_routed_cells():
    paths = [BUILD / "sequencer.spice", RESULTS / "6_final.v", RESULTS / "6_final.def"]
    missing = [str(path.relative_to(ROOT)) for path in paths if not path.exists()]
    assert not missing, f"missing {', '.join(missing)}, run make netlist"
    spice_text, verilog_text, def_text = (path.read_text() for path in paths)
    simulated = spice_cells(spice_text)
    routed = verilog_cells(verilog_text)
    print(f"sequencer netlist: {len(simulated)} simulated cells, {len(routed)} routed cells in 6_final.v")
    assert routed, "6_final.v holds no kit cells"
    assert simulated == routed

    # every placed cell is simulated, or has no devices and is named in the header
    kit_path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    kit = route_to_spice.read_kit(kit_path.read_text(), "sky130_fd_sc_hd__")
    _, components, _ = route_to_spice.read_def(def_text)
    placed = {"X" + route_to_spice.spice_name(name): kind for name, kind in components.items()}
    left_out = {}
    for name, kind in placed.items():
        if name in simulated:
            assert simulated[name] == kind, f"{name} is a {kind} as routed and a {simulated[name]} as simulated"
        else:
            assert kit[kind]["devices"] == 0, f"{name} ({kind}) has devices and is not simulated"
            left_out[kind] = left_out.get(kind, 0) + 1
    assert set(simulated) <= set(placed)
    named = ", ".join(f"{count} {kind.removeprefix('sky130_fd_sc_hd__')}" for kind, count in sorted(left_out.items()))
    if left_out:
        assert f"no devices: {named}" in spice_text
    print(f"sequencer netlist: {sum(left_out.values())} placed cells without devices left out ({named})")


def test_sleep_delay_survives_the_flow():
    path = BUILD / "sequencer.spice"
    assert path.exists(), "missing build/sequencer/sequencer.spice, run make netlist"
    instances = {fields[0]: fields for fields in (line.split() for line in path.read_text().splitlines())
                 if fields and fields[0].startswith("X")}

    # follow SLEEP through the five delay cells, kit pins A VGND VNB VPB VPWR X
    node = "SLEEP"
    for stage in ("first", "second", "third", "fourth", "fifth"):
        fields = instances.get(f"Xsleep_delay_{stage}")
        assert fields, f"the {stage} SLEEP delay cell is not in the routed netlist"
        assert fields[-1] == "sky130_fd_sc_hd__clkdlybuf4s50_1"
        assert fields[1] == node, f"the {stage} SLEEP delay cell is driven by {fields[1]}, not {node}"
        node = fields[6]
    print(f"sequencer netlist: SLEEP reaches {node} through five delay cells")


def test_model_bench_lists_every_routed_cell():
    import tomllib

    path = BUILD / "sequencer.spice"
    assert path.exists(), "missing build/sequencer/sequencer.spice, run make netlist"
    kinds = set(spice_cells(path.read_text()).values())
    config = tomllib.loads((ROOT / "signoff/regfile.toml").read_text())
    listed = next(bench["cell"] for bench in config["bench"] if bench["name"] == "model")
    missing = sorted(kinds - set(listed))
    print(f"model bench: {len(kinds)} kit cell kinds in the routed sequencer, {len(missing)} not listed")
    assert not missing, f"the model bench's cell list lacks {', '.join(missing)}"
