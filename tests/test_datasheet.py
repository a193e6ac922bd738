"""Datasheet plot tests."""

import numpy as np
import pytest

from regfile import datasheet
from regfile.waves import MeasureError

VDD = 1.8
READ_NAMES = ["time", "v(clk)", "v(xdut.xcore.rwla14)", "v(xdut.xcore.rwla15)", "v(xdut.xcore.rbla12)",
              "v(qa12)"]


def ramp(time, start, rise, low, high):
    return low + (high - low) * np.clip((time - start) / rise, 0.0, 1.0)


def write_read_run(folder, access_ns):
    """One read run: CLK rises at 5 ns and 15 ns, row 15 reads a 1 on bit 12 of port A."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.param vdd={VDD}\n")
    time = np.linspace(0.0, 20e-9, 2001)
    clock = ramp(time, 5e-9, 0.1e-9, 0, VDD) - ramp(time, 10e-9, 0.1e-9, 0, VDD) + ramp(time, 15e-9, 0.1e-9, 0, VDD)
    wordline = ramp(time, 5.5e-9, 0.2e-9, 0, VDD) - ramp(time, 10e-9, 0.2e-9, 0, VDD)
    bitline = VDD - ramp(time, 5.7e-9, 0.5e-9, 0, VDD) + ramp(time, 10.2e-9, 0.5e-9, 0, VDD)
    output = ramp(time, 5e-9 + access_ns * 1e-9 - 0.1e-9, 0.2e-9, 0, VDD)
    columns = [time, clock, np.zeros_like(time), wordline, bitline, output]
    rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(*columns))
    (folder / "read_wave.txt").write_text(" ".join(READ_NAMES) + "\n" + rows + "\n")


def write_cases(path):
    path.write_text("edge_ns,port,bit,expect\n5.0,A,12,1\n")
    return path


# check the plot of the slowest run

def test_read_plot_takes_the_slowest_run(tmp_path, capsys):
    runs = tmp_path / "read"
    write_read_run(runs / "tt_temp_-40", 1.5)
    write_read_run(runs / "ss_cold_temp_-40", 2.5)
    png = tmp_path / "read.png"
    datasheet.read_plot(runs, write_cases(tmp_path / "cases.csv"), png)
    assert png.stat().st_size > 0
    assert "slowest read is at ss_cold, -40 C" in capsys.readouterr().out


def test_read_plot_fails_without_runs(tmp_path):
    (tmp_path / "read").mkdir()
    with pytest.raises(MeasureError):
        datasheet.read_plot(tmp_path / "read", write_cases(tmp_path / "cases.csv"), tmp_path / "read.png")


def test_read_plot_fails_on_a_wrong_read(tmp_path):
    runs = tmp_path / "read"
    write_read_run(runs / "tt_temp_-40", 1.5)
    (tmp_path / "cases.csv").write_text("edge_ns,port,bit,expect\n5.0,A,12,0\n")
    with pytest.raises(MeasureError):
        datasheet.read_plot(runs, tmp_path / "cases.csv", tmp_path / "read.png")


# check the sleep current plot's inputs

def test_sleep_plot_fails_without_the_supply(tmp_path):
    sweep = tmp_path / "sweep.csv"
    sweep.write_text("corner,process,supply_v,temperature_c,sleep_ua\ntt,tt,1.62,27,0.01\n")
    points = tmp_path / "points.csv"
    points.write_text("corner,process,supply_v,temperature_c,sleep_ua\n")
    with pytest.raises(MeasureError):
        datasheet.sleep_plot(sweep, points, tmp_path / "sleep.png", 1.98)


def test_run_supply_needs_the_parameter(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.temp 27\n")
    with pytest.raises(MeasureError):
        datasheet.run_supply(tmp_path)
