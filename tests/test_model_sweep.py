"""Sleep sweep and power study tests."""

import math

import pytest

from regfile import model_sweep
from regfile.model_sweep import break_even_s, markdown, model_energies, study, sweep_rows, trace_energy_pj
from regfile.sleep_model import Leakage, SleepParameters, WakePoint
from regfile.waves import MeasureError

COSTS = {"read_energy_pj": 2.0, "write_energy_pj": 3.0, "idle_energy_pj": 5.0, "sleep_uw": 4.0,
         "wake_energy_pj": 100.0}


# trace energy

def test_trace_known_answer():
    trace = [("active", 10, 2, 1), ("idle", 4), ("sleep", 1e-6)]
    # 10 x (5 + 4 + 3) + 4 x 5 + 100 + 4 uW for 1 us
    assert trace_energy_pj(trace, COSTS) == pytest.approx(120 + 20 + 100 + 4.0, rel=1e-12)


def test_trace_reads_and_writes_are_not_swapped():
    assert trace_energy_pj([("active", 1, 1, 0)], COSTS) == pytest.approx(7.0)
    assert trace_energy_pj([("active", 1, 0, 1)], COSTS) == pytest.approx(8.0)


def test_trace_refuses_an_unknown_segment():
    with pytest.raises(ValueError, match="unknown trace segment 'nap'"):
        trace_energy_pj([("nap", 3)], COSTS)


def test_break_even_known_answer():
    # idling costs 5 pJ / 10 ns = 500 uW, sleeping 4 uW, so 100 pJ pays back in 100 pJ / 496 uW
    assert break_even_s(COSTS) == pytest.approx(100e-12 / 496e-6, rel=1e-12)


def test_break_even_sleeps_and_idles_cost_the_same_there():
    length = break_even_s(COSTS)
    asleep = trace_energy_pj([("sleep", length)], COSTS)
    idle = length / model_sweep.PERIOD_S * COSTS["idle_energy_pj"]
    assert asleep == pytest.approx(idle, rel=1e-9)


def test_break_even_never_when_sleep_costs_more():
    costs = dict(COSTS, sleep_uw=600.0)
    assert break_even_s(costs) == math.inf


def test_study_sleeping_saves_over_a_long_pause():
    result = study(COSTS)
    assert result["sleep_trace_nj"] < result["idle_trace_nj"]
    assert result["break_even_ns"] == pytest.approx(break_even_s(COSTS) * 1e9)


# model bench output

LOG = """model bench at tt, 1.8 V, 27 C
read_ns = 1.61
read_energy_pj = 1.25
write_energy_pj = 2.5
idle_energy_pj = 7.75
"""


def test_energies_from_the_model_bench():
    assert model_energies(LOG, "log") == {"read_energy_pj": 1.25, "write_energy_pj": 2.5, "idle_energy_pj": 7.75}


def test_energies_with_the_bench_prefix():
    text = LOG.replace("read_energy_pj", "model.read_energy_pj")
    assert model_energies(text, "log")["read_energy_pj"] == 1.25


def test_energies_missing_or_garbled():
    with pytest.raises(MeasureError, match="write_energy_pj printed 0 times"):
        model_energies(LOG.replace("write_energy_pj = 2.5\n", ""), "log")
    with pytest.raises(MeasureError, match="idle_energy_pj printed 0 times"):
        model_energies(LOG.replace("7.75", "seven"), "log")
    with pytest.raises(MeasureError, match="read_energy_pj printed 2 times"):
        model_energies(LOG + "read_energy_pj = 1.3\n", "log")


# sweep

def flat_parameters():
    points = [[supply, temperature, 1e-9] for temperature in (-40, 27, 60, 100) for supply in (1.62, 1.98)]
    flat = Leakage(1e-9, 0.5, 0.0, 0.0, 0.0, points)
    wake = [WakePoint(supply, temperature, 0.2, 0.4, 2.0, 0.4, 10.2, 50.0, 0.2, supply)
            for temperature in (-40, 100) for supply in (1.62, 1.98)]
    return SleepParameters(flat, flat, flat, 0.0, 0.0, wake, {"sleep_array": 1.0})


def test_sweep_covers_the_grid():
    parameters = flat_parameters()
    rows = sweep_rows({"tt": {"parameters": parameters}, "ff_hot": {"parameters": parameters}})
    assert len(rows) == 2 * len(model_sweep.SUPPLIES) * len(model_sweep.TEMPERATURES)
    assert {row["supply_v"] for row in rows} == set(model_sweep.SUPPLIES)
    assert min(model_sweep.SUPPLIES) == 1.62 and max(model_sweep.SUPPLIES) == 1.98
    assert min(model_sweep.TEMPERATURES) == -40 and max(model_sweep.TEMPERATURES) == 100
    assert rows[0]["process"] == "tt"


def test_page_says_what_was_not_made():
    data = {"parameters": flat_parameters(), "footers": {}, "footers_cpu_s": {}}
    page = markdown({"tt": data, "ff_hot": data}, {}, "the model bench did not run", "abc1234")
    assert "from runs made on commit abc1234" in page
    assert "Not made: the model bench did not run." in page
    assert "| ff_hot | 12.2 | not run |" not in page
    assert "| ff_hot | 1.0 | not run |" in page
