"""Sleep model tests."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from regfile import sleep_model
from regfile.sleep_model import (Leakage, SleepParameters, WakePoint, compose, defined_subcircuits, figures,
                                 fit_leakage, keeper_width_um, kit_netlist, measure_keeper, measure_wake, run_deck,
                                 settled_current)
from regfile.waves import MeasureError, Wave

from posts import write_wave

ROOT = Path(__file__).resolve().parents[1]
KNOWN = Leakage(subthreshold_a=50e-9, activation_ev=0.45, dibl=0.03, tunnelling_a=20e-12, tunnelling_v=20.0, points=[])


def grid(model, temperatures=sleep_model.TEMPERATURES):
    return [(supply, temperature, model.current(supply, temperature))
            for temperature in temperatures for supply in sleep_model.SUPPLIES]


def params(wake=None):
    flat = Leakage(1e-9, 0.5, 0.0, 0.0, 0.0, [])
    if wake is None:
        wake = [WakePoint(supply, temperature, 0.2, 0.4, 2.0, 0.4, 10.2, 50.0, 0.2, supply)
                for temperature in sleep_model.WAKE_TEMPERATURES for supply in sleep_model.SUPPLIES]
    return SleepParameters(tile=flat, header=flat, sequencer=flat, holder_row_a=1e-12, holder_column_a=2e-12,
                           wake=wake, cpu_s={})


# leakage equations

def test_leakage_at_the_reference_point():
    assert KNOWN.current(1.98, 100) == pytest.approx(50e-9 + 20e-12, rel=1e-12)


def test_leakage_temperature_and_supply():
    thermal = sleep_model.BOLTZMANN_EV * (27 + sleep_model.KELVIN)
    reference = sleep_model.BOLTZMANN_EV * (100 + sleep_model.KELVIN)
    expected = 50e-9 * (thermal / reference) ** 2 * math.exp(-0.45 * (1 / thermal - 1 / reference))
    assert KNOWN.subthreshold(1.98, 27) == pytest.approx(expected, rel=1e-12)
    # barrier lowering by 0.36 V of supply
    assert KNOWN.subthreshold(1.62, 100) / KNOWN.subthreshold(1.98, 100) == pytest.approx(
        math.exp(-0.03 * 0.36 / reference), rel=1e-12)
    # tunnelling falls about 9 times from 1.98 V to 1.62 V and ignores temperature
    assert KNOWN.tunnelling(1.62) == pytest.approx(20e-12 * math.exp(-20 * (1 / 1.62 - 1 / 1.98)), rel=1e-12)
    assert KNOWN.current(1.62, -40) - KNOWN.subthreshold(1.62, -40) == pytest.approx(KNOWN.tunnelling(1.62))


def test_leakage_grows_with_supply_and_heat():
    assert KNOWN.current(1.98, 100) > KNOWN.current(1.62, 100) > KNOWN.current(1.62, 27)


def test_fit_recovers_known_parameters():
    model = fit_leakage(grid(KNOWN))
    assert model.subthreshold_a == pytest.approx(KNOWN.subthreshold_a, rel=1e-6)
    assert model.activation_ev == pytest.approx(KNOWN.activation_ev, rel=1e-6)
    assert model.dibl == pytest.approx(KNOWN.dibl, rel=1e-5)
    assert model.tunnelling_a == pytest.approx(KNOWN.tunnelling_a, rel=1e-5)
    assert model.tunnelling_v == pytest.approx(KNOWN.tunnelling_v, rel=1e-5)
    assert max(abs(error) for *_, error in model.errors()) < 1e-6


def test_fit_in_either_order_of_points():
    points = grid(KNOWN)
    assert fit_leakage(points[::-1]).activation_ev == pytest.approx(fit_leakage(points).activation_ev, rel=1e-9)


def test_fit_without_tunnelling():
    plain = Leakage(30e-9, 0.7, 0.024, 0.0, 0.0, [])
    model = fit_leakage(grid(plain))
    assert model.current(1.8, 60) == pytest.approx(plain.current(1.8, 60), rel=1e-3)
    assert model.tunnelling(1.98) < 1e-3 * plain.current(1.98, -40)


def test_fit_needs_every_fit_point():
    points = [point for point in grid(KNOWN) if point[1] != -40]
    with pytest.raises(MeasureError, match="no leakage point at 1.62 V and -40 C"):
        fit_leakage(points)


def test_fit_refuses_a_current_that_is_not_positive():
    points = [(supply, temperature, -amps if temperature == 27 and supply == 1.62 else amps)
              for supply, temperature, amps in grid(KNOWN)]
    with pytest.raises(MeasureError, match="not positive"):
        fit_leakage(points)


# leakage windows

def leakage_wave(path, level, drift=0.0, column="i(vpwr)"):
    time = np.linspace(0, 20e-6, 201)
    current = -(level + drift * time / 20e-6)
    write_wave(path, Wave(path, ["time", column], np.column_stack([time, current])))
    return path


def test_settled_current_sign_and_scale(tmp_path):
    # the source's branch current is negative while it delivers
    assert settled_current(leakage_wave(tmp_path / "a.txt", 52e-9), "i(vpwr)") == pytest.approx(52e-9, rel=1e-9)


def test_settled_current_refuses_a_drift(tmp_path):
    with pytest.raises(MeasureError, match="not settled"):
        settled_current(leakage_wave(tmp_path / "a.txt", 52e-9, drift=20e-9), "i(vpwr)")


def test_settled_current_ignores_a_drift_below_the_floor(tmp_path):
    path = leakage_wave(tmp_path / "a.txt", 1e-16, drift=1e-16)
    assert settled_current(path, "i(vpwr)") == pytest.approx(1.875e-16, rel=1e-6)


def test_settled_current_needs_its_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        settled_current(tmp_path / "missing.txt", "i(vpwr)")
    with pytest.raises(MeasureError, match="no column i\\(vseq\\)"):
        settled_current(leakage_wave(tmp_path / "a.txt", 1e-9), "i(vseq)")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time i(vpwr)\n 0 1e-9\n 1e-6 not\n")
    with pytest.raises(MeasureError, match="not a number"):
        settled_current(garbled, "i(vpwr)")


# wake

def edge(time, at, low, high, width=0.1e-9):
    return low + (high - low) * np.clip((time - at) / width + 0.5, 0, 1)


def wake_wave(path, vdd=1.8, cold=0.0, ready_at=12.4e-9, header_ua=5000.0):
    time = np.linspace(0, 15e-9, 15001)
    clock = (edge(time, 0.5e-9, 0, vdd) - edge(time, 1.0e-9, 0, vdd) + edge(time, 2e-9, 0, vdd)
             - edge(time, 7.5e-9, 0, vdd) + edge(time, 12e-9, 0, vdd))
    sleep = vdd - edge(time, 2.2e-9, 0, vdd)
    segment = vdd - edge(time, 7.9e-9, 0, vdd)
    # VDDP rises linearly from the SEG1_N fall to VDD in 2.5 ns, so 95% takes 2.375 ns
    vddp = cold + (vdd - cold) * np.clip((time - 7.9e-9) / 2.5e-9, 0, 1)
    ready = edge(time, ready_at, 0, vdd)
    # 5 mA through the header for 10 ns after SLEEP falls is 50 pC
    header = -np.where((time > 2.2e-9) & (time < 12.2e-9), header_ua * 1e-6, 0.0)
    sequencer = -np.where((time > 2.2e-9) & (time < 3.2e-9), 100e-6, 0.0)
    data = np.column_stack([time, clock, sleep, segment, vddp, ready, header, sequencer])
    names = ["time", "v(clk)", "v(sleep)", "v(seg1_n)", "v(vddp)", "v(ready)", "i(vpwr)", "i(vseq)"]
    write_wave(path, Wave(path, names, data))
    return path


def test_wake_known_answer(tmp_path):
    point = measure_wake(wake_wave(tmp_path / "w.txt"), 1.8, 27)
    assert point.launch_ns == pytest.approx(0.2, abs=2e-3)
    assert point.segment_ns == pytest.approx(0.4, abs=2e-3)
    assert point.ramp_ns == pytest.approx(2.375, abs=2e-3)
    assert point.ready_ns == pytest.approx(0.4, abs=2e-3)
    assert point.wake_ns == pytest.approx(10.2, abs=2e-3)
    assert point.header_pc == pytest.approx(50.0, rel=2e-3)
    assert point.sequencer_pc == pytest.approx(0.1, rel=2e-2)
    assert point.vddp_rise_v == pytest.approx(1.8, abs=1e-6)


def test_wake_refuses_a_warm_start(tmp_path):
    with pytest.raises(MeasureError, match="not discharged"):
        measure_wake(wake_wave(tmp_path / "w.txt", cold=0.2), 1.8, 27)


def test_wake_refuses_a_missing_ready(tmp_path):
    with pytest.raises(MeasureError, match="READY rising does not happen"):
        measure_wake(wake_wave(tmp_path / "w.txt", ready_at=20e-9), 1.8, 27)


def test_wake_refuses_an_early_ready(tmp_path):
    with pytest.raises(MeasureError, match="before the ready edge"):
        measure_wake(wake_wave(tmp_path / "w.txt", ready_at=11e-9), 1.8, 27)


# figures

def test_figures_add_the_blocks():
    values = figures(params(), 1.98, 100)
    assert values["sleep_array_ua"] == pytest.approx(32e-3, rel=1e-9)
    assert values["sleep_header_ua"] == pytest.approx(1e-3, rel=1e-9)
    assert values["sleep_holders_ua"] == pytest.approx((16 * 1e-12 + 32 * 2e-12) * 1e6, rel=1e-9)
    parts = sum(values[name] for name in ("sleep_array_ua", "sleep_header_ua", "sleep_holders_ua", "sleep_sequencer_ua"))
    assert values["sleep_ua"] == pytest.approx(parts, rel=1e-12)
    assert values["sleep_uw"] == pytest.approx(values["sleep_ua"] * 1.98, rel=1e-12)


def test_figures_of_the_wake():
    values = figures(params(), 1.62, -40)
    assert values["wake_ns"] == pytest.approx(10.2)
    assert values["wake_ramp_ns"] == pytest.approx(2.4)
    assert values["wake_ramp_margin_ns"] == pytest.approx(2.1)
    assert values["wake_energy_pj"] == pytest.approx(50.2 * 1.62)
    assert values["vddp_pf"] == pytest.approx(50.0 / 1.62)


def test_wake_interpolates_between_corners():
    wake = [WakePoint(supply, temperature, 0.2, 0.4, 2.0, 0.4, 10.0 + (supply == 1.98) + 2 * (temperature == 100),
                      50.0, 0.2, supply)
            for temperature in sleep_model.WAKE_TEMPERATURES for supply in sleep_model.SUPPLIES]
    assert figures(params(wake), 1.98, -40)["wake_ns"] == pytest.approx(11.0)
    assert figures(params(wake), 1.62, 100)["wake_ns"] == pytest.approx(12.0)
    assert figures(params(wake), 1.8, 30)["wake_ns"] == pytest.approx(11.5)


def test_figures_stay_in_the_range():
    with pytest.raises(ValueError, match="outside"):
        figures(params(), 2.2, 27)
    with pytest.raises(ValueError, match="outside"):
        figures(params(), 1.8, 125)


def test_parameters_round_trip():
    original = params()
    original.tile = fit_leakage(grid(KNOWN))
    copy = SleepParameters.from_json(original.to_json())
    assert copy.tile.current(1.7, 50) == pytest.approx(original.tile.current(1.7, 50), rel=1e-12)
    assert copy.wake[3].wake_ns == original.wake[3].wake_ns


# decks and netlists

def test_decks_run_the_model_grids():
    for name, temperatures in (("sleep_array", sleep_model.TEMPERATURES), ("sleep_header", sleep_model.TEMPERATURES),
                               ("sleep_sequencer", sleep_model.TEMPERATURES),
                               ("sleep_holders", sleep_model.HOLDER_TEMPERATURES),
                               ("wake_header", sleep_model.WAKE_TEMPERATURES)):
        text = (sleep_model.DECKS / f"{name}.sp").read_text()
        assert re.search(r"^\s*foreach temperature (.*)$", text, re.MULTILINE).group(1).split() == \
            [str(temperature) for temperature in temperatures], name
        assert re.search(r"^\s*foreach supply (.*)$", text, re.MULTILINE).group(1).split() == \
            [str(supply) for supply in sleep_model.SUPPLIES], name
        assert f"wrdata {name}_{{$temperature}}_{{$supply}}.txt" in text, name


def test_wake_deck_edges_match_the_model():
    text = (sleep_model.DECKS / "wake_header.sp").read_text()
    for at in (sleep_model.LAUNCH_EDGE, sleep_model.SEGMENT_EDGE, sleep_model.READY_EDGE):
        assert f"{(at - 0.05e-9) * 1e9:.2f}n" in text


def test_compose_puts_the_cells_after_the_title(tmp_path):
    text = compose("sleep_header", [tmp_path / "header.spice", tmp_path / "cells.spice"])
    lines = text.splitlines()
    assert lines[0] == "sleep model: power header asleep"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"


def test_keeper_width_from_the_column():
    assert keeper_width_um() == pytest.approx(0.42)


def test_keeper_width_needs_the_device(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text("* column\nXPRE RBL PCH_N VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15\n")
    with pytest.raises(MeasureError, match="no keeper device"):
        keeper_width_um(path)


def test_kit_netlist_takes_only_the_named_cells(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 a\n.ends\n\n"
                   ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nX0 b\n.ends\n")
    text = kit_netlist({"sky130_fd_sc_hd__buf_1"}, kit)
    assert defined_subcircuits(text) == {"sky130_fd_sc_hd__buf_1"}
    with pytest.raises(MeasureError, match="no subcircuit sky130_fd_sc_hd__nand2_1"):
        kit_netlist({"sky130_fd_sc_hd__nand2_1"}, kit)


def keeper_wave(path, vdd=1.8, trip=0.9):
    time = np.linspace(0, 82e-9, 8201)
    bitline = vdd * np.clip((time - 2e-9) / 80e-9, 0, 1)
    sense = vdd * np.clip(0.5 - (bitline - trip) / 0.02, 0, 1)
    keeper = 20e-6 * (vdd - bitline) / vdd
    write_wave(path, Wave(path, ["time", "v(rbl)", "v(xc1.so)", "i(vkeep)"], np.column_stack([time, bitline, sense, keeper])))
    return path


def test_keeper_known_answer(tmp_path):
    trip, keeper = measure_keeper(keeper_wave(tmp_path / "k.txt"), 1.8)
    assert trip == pytest.approx(0.9, abs=1e-3)
    assert keeper == pytest.approx(10e-6, rel=1e-3)


# failed runs

ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@ngspice
def test_a_failed_deck_raises(tmp_path):
    text = "bad deck\nV1 a 0 1\nR1 a 0 1k\nX1 a b nosuch\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="bad.sp"):
        run_deck(tmp_path, "bad", text)


@ngspice
def test_a_failed_measure_raises(tmp_path):
    # ngspice runs, but the vector that the measure writes does not exist
    text = ("no vector\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\nset wr_vecnames\n"
            "wrdata out.txt v(nothere)\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="no such vector"):
        run_deck(tmp_path, "novector", text)


@ngspice
def test_a_missing_output_raises(tmp_path):
    text = "quiet\nV1 a 0 1\nR1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n"
    run_deck(tmp_path, "quiet", text)
    with pytest.raises(MeasureError, match="cannot read"):
        settled_current(tmp_path / "quiet_27_1.8.txt", "i(v1)")
