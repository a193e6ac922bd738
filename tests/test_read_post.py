"""Read access tests."""

from pathlib import Path

import pytest

from regfile.read_post import (access, aggressor_lead, check_flip, coupled_reads, opposing_cases, output_hold,
                               read_cases, read_flips, ready_edge)
from regfile.waves import MeasureError, clock_edges, read_wave

from posts import fails, figures, run_module, write_wave

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "read"
VDD = 1.8


def run_post(cases, folder=CASES, vdd=VDD, flips=CASES / "read_flips.csv"):
    return run_module("read_post", folder, vdd, READ_CASES=cases, READ_FLIPS=flips)



def write_cases(path, rows):
    path.write_text("edge_ns,port,bit,expect\n" + "".join(row + "\n" for row in rows))
    return path


# check known answers

def test_each_case():
    wave = read_wave(CASES / "read_wave.txt")
    edges = clock_edges(wave, VDD)
    results = [access(wave, case, edges, VDD) for case in read_cases(CASES / "read_cases.csv")]
    # A0 rises, B15 glitches and settles at 8 ns, A5 and A15 rise, A0 falls with no edge after it
    assert [delay * 1e9 for delay, _ in results] == pytest.approx([2.5, 3.0, 3.2, 2.0, 2.9], abs=1e-6)
    assert not any(wrong for _, wrong in results)


def test_write_flips():
    # WBL15 falls 1.5 ns after the 5 ns edge and rises 2.9 ns after the 15 ns edge
    wave = read_wave(CASES / "read_wave.txt")
    edges = clock_edges(wave, VDD)
    times = [check_flip(wave, flip, edges, VDD) * 1e9 for flip in read_flips(CASES / "read_flips.csv")]
    assert times == pytest.approx([1.5, 2.9], abs=1e-6)


@pytest.mark.parametrize("row, reason", [
    ("5,15,1", "flip on line 2: WBL of bit 15 does not rise after the 5 ns edge"),
    ("15,15,0", "WBL of bit 15 does not fall after the 15 ns edge"),
    ("25,15,1", "WBL of bit 15 does not rise after the 25 ns edge"),
    ("5,14,0", "no column v\\(xdut.xcore.wbl14\\)"),
    ("5,16,0", "bit '16' is not an integer from 0 to 15"),
    ("5,15,2", "wbl '2' is not an integer from 0 to 1"),
    ("5,15", "line 2 has 2 fields"),
])
def test_bad_flip_fails(tmp_path, row, reason):
    flips = tmp_path / "flips.csv"
    flips.write_text(f"edge_ns,bit,wbl\n{row}\n")
    fails(run_post(CASES / "read_cases.csv", flips=flips), reason)


def test_worst_in_both_orders(tmp_path):
    # 3.0 ns on the 5 ns ready edge, 3.2 ns on the running edges
    rows = (CASES / "read_cases.csv").read_text().splitlines()[1:]
    for order in (rows, rows[::-1]):
        result = figures(run_post(write_cases(tmp_path / "cases.csv", order)))
        assert result == {"access_ns": pytest.approx(3.2, abs=1e-6), "wrong_bits": 0,
                          "output_hold_ns": pytest.approx(0.29, abs=1e-6),
                          "ready_access_ns": pytest.approx(3.0, abs=1e-6),
                          "running_access_ns": pytest.approx(3.2, abs=1e-6),
                          "ready_ratio": pytest.approx(0.9375, abs=1e-6),
                          "aggressor_lead_ns": pytest.approx(-1.3, abs=1e-6), "late_flips": 1}


def test_ready_edge_slower_than_running(tmp_path):
    # without A5, the ready edge's 3.0 ns leads the running 2.9 ns of A0
    rows = ["5,A,0,1", "5,B,15,0", "15,A,15,1", "35,A,0,0"]
    for order in (rows, rows[::-1]):
        result = figures(run_post(write_cases(tmp_path / "cases.csv", order)))
        assert result["ready_access_ns"] == pytest.approx(3.0, abs=1e-6)
        assert result["running_access_ns"] == pytest.approx(2.9, abs=1e-6)
        assert result["ready_ratio"] == pytest.approx(3.0 / 2.9, abs=1e-5)
        assert result["access_ns"] == pytest.approx(3.0, abs=1e-6)


def test_wrong_output_costs_a_period():
    result = run_post(CASES / "read_cases_wrong.csv")
    assert figures(result) == {"access_ns": pytest.approx(10.0, abs=1e-6), "wrong_bits": 1,
                               "output_hold_ns": pytest.approx(0.29, abs=1e-6),
                               "ready_access_ns": pytest.approx(2.5, abs=1e-6),
                               "running_access_ns": pytest.approx(10.0, abs=1e-6),
                               "ready_ratio": pytest.approx(0.25, abs=1e-6),
                               "aggressor_lead_ns": pytest.approx(-1.3, abs=1e-6), "late_flips": 1}
    assert "port B bit 0 at the 25 ns edge" in result.stdout


def test_value_at_next_edge_is_checked(tmp_path):
    # B15 reads 0 at 9.5 ns and 15 ns but 1 in between, so expecting 1 fails at both
    # The 5 ns flip is left out, because its WBLB15 would oppose B15 and the wave has no RBLB15.
    flips = tmp_path / "flips.csv"
    flips.write_text("edge_ns,bit,wbl\n15,15,1\n")
    result = run_post(write_cases(tmp_path / "cases.csv", ["5,B,15,1", "5,A,0,1", "15,A,15,1"]), flips=flips)
    assert figures(result)["wrong_bits"] == 1


@pytest.mark.parametrize("rows, reason", [
    (["5,A,0,1", "5,B,15,0"], "no case reads on the running edges"),
    (["15,A,5,1", "15,A,15,1"], "no case reads on the ready edge"),
])
def test_missing_edge_kind_fails(tmp_path, rows, reason):
    fails(run_post(write_cases(tmp_path / "cases.csv", rows)), reason)


def test_case_before_the_ready_edge_fails(tmp_path):
    cases = write_cases(tmp_path / "cases.csv", ["20,B,13,0", "30,B,13,1", "40,B,13,0"])
    result = run_post(cases, folder=CASES / "recorded", vdd=1.62, flips=CASES / "recorded" / "read_flips.csv")
    fails(result, "case on line 2: the 20 ns edge comes before the ready edge at 30.2")


# time the write aggressors

def test_coupling_map():
    assert coupled_reads("wbl", 13) == [("B", 13, 0.801), ("A", 13, 0.272)]
    assert coupled_reads("wblb", 12) == [("B", 12, 0.195), ("A", 13, 0.951)]
    assert coupled_reads("wblb", 15) == [("B", 15, 0.195)]


def test_opposing_cases_discharge_against_a_rising_line():
    # WBLB15 rises at 5 ns into B15, which reads 0; WBL15 rises at 15 ns into A15, which reads 1
    wave = read_wave(CASES / "read_wave.txt")
    edges = clock_edges(wave, VDD)
    pairs = opposing_cases(read_cases(CASES / "read_cases.csv"), read_flips(CASES / "read_flips.csv"), edges)
    assert [(case["port"], case["bit"], case["edge"] * 1e9, kind, farads) for case, _, kind, farads in pairs] == [
        ("A", 15, pytest.approx(15.0), "wbl", 0.272)]


def test_lead_from_the_level_at_the_edge():
    # WBLB13 rises from 0.1 V, not 0 V, at the 15 ns edge and reaches 0.28 V at 15.3 ns
    wave = read_wave(CASES / "late" / "read_wave.txt")
    edges = clock_edges(wave, VDD)
    cases = read_cases(CASES / "late" / "read_cases.csv")
    flips = read_flips(CASES / "late" / "read_flips.csv")
    leads = [aggressor_lead(wave, case, flip, kind, edges, VDD) * 1e9
             for case, flip, kind, _ in opposing_cases(cases, flips, edges)]
    assert leads == pytest.approx([-1.0, 0.7], abs=1e-6)


@pytest.mark.parametrize("folder, lead, late", [("late", -1.0, 1), ("leading", 0.5, 0)])
def test_late_flips(tmp_path, folder, lead, late):
    # WBL13 reaches 10% at 7.0 or 5.5 ns against RBLB13's 6.0 ns, and WBLB13 leads by 0.7 ns
    rows = (CASES / folder / "read_flips.csv").read_text().splitlines()
    for order in (rows[1:], rows[:0:-1]):
        flips = tmp_path / "flips.csv"
        flips.write_text(rows[0] + "\n" + "\n".join(order) + "\n")
        result = figures(run_post(CASES / folder / "read_cases.csv", folder=CASES / folder, flips=flips))
        assert result["aggressor_lead_ns"] == pytest.approx(lead, abs=1e-6)
        assert result["late_flips"] == late
        assert result["ready_access_ns"] == pytest.approx(2.2, abs=1e-6)
        assert result["running_access_ns"] == pytest.approx(1.7, abs=1e-6)
        assert result["output_hold_ns"] == pytest.approx(0.82, abs=1e-6)


def test_recorded_ready_edge_flip_is_late():
    # ss_cold, -40 C: RBLB13 crosses 0.81 V 1.14 ns before WBL13 has risen by 0.16 V
    folder = CASES / "recorded"
    result = run_post(folder / "read_cases.csv", folder=folder, vdd=1.62, flips=folder / "read_flips.csv")
    assert figures(result)["late_flips"] == 1
    assert figures(result)["aggressor_lead_ns"] == pytest.approx(-1.14, abs=0.01)
    assert "30 ns edge: WBL13 rises into RBLB13" in result.stdout


def edit_column(source, target, name, value_of):
    wave = read_wave(source / "read_wave.txt")
    column = wave.names.index(name)
    wave.data[:, column] = value_of(wave.data[:, column])
    target.mkdir(exist_ok=True)
    write_wave(target / "read_wave.txt", wave)
    return target


@pytest.mark.parametrize("name, reason", [
    ("v(xdut.xcore.rblb13)", "case on line 2, flip on line 2: RBLB of bit 13 does not fall through the mid-supply "
                              "after the 5 ns edge"),
    ("v(xdut.xcore.wblb13)", "case on line 3, flip on line 3: WBLB of bit 13 does not rise after the 15 ns edge"),
])
def test_line_that_does_not_move_fails(tmp_path, name, reason):
    folder = edit_column(CASES / "late", tmp_path / "wave", name, lambda values: values * 0 + VDD)
    fails(run_post(CASES / "late" / "read_cases.csv", folder=folder, flips=CASES / "late" / "read_flips.csv"), reason)


def test_missing_read_bitline_fails(tmp_path):
    lines = (CASES / "read_wave.txt").read_text().splitlines()
    column = lines[0].split().index("v(xdut.xcore.rbla15)")
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != column) for line in lines]
    (tmp_path / "read_wave.txt").write_text("\n".join(kept) + "\n")
    fails(run_post(CASES / "read_cases.csv", folder=tmp_path), "no column v\\(xdut.xcore.rbla15\\)")


def test_no_opposing_case_fails(tmp_path):
    rows = ["5,A,0,1", "5,B,15,0", "15,A,5,1"]
    fails(run_post(write_cases(tmp_path / "cases.csv", rows)), "no read bitline discharges against a rising write bitline")


def test_output_hold_after_the_ready_edge():
    # A5 dips 0.29 ns after the 25 ns edge and A0 0.42 ns after the 15 ns edge, in either order;
    # B15 moves 0.21 ns after the ready edge, which does not count
    wave = read_wave(CASES / "read_wave.txt")
    edges = clock_edges(wave, VDD)
    ready = ready_edge(wave, edges, VDD)
    assert ready * 1e9 == pytest.approx(5.0, abs=1e-6)
    names = ["v(qa0)", "v(qa5)", "v(qb15)"]
    for order in (names, names[::-1]):
        assert output_hold(wave, order, edges, ready, VDD) * 1e9 == pytest.approx(0.29, abs=1e-6)
    assert output_hold(wave, ["v(qa0)"], edges, ready, VDD) * 1e9 == pytest.approx(0.42, abs=1e-6)
    assert output_hold(wave, ["v(qb15)"], edges, edges[0] - 1e-9, VDD) * 1e9 == pytest.approx(0.21, abs=1e-6)


def test_output_hold_follows_the_supply():
    # at 1.62 V the clock crosses 0.81 V 5 ps early, and the 0.162 V step of A5's
    # 0.8 V, 0.4 ns dip comes 0.081 ns into it
    wave = read_wave(CASES / "read_wave.txt")
    edges = clock_edges(wave, 1.62)
    hold = output_hold(wave, ["v(qa5)"], edges, 5e-9, 1.62)
    assert hold * 1e9 == pytest.approx(0.005 + 0.2 + 0.081, abs=1e-6)


def test_no_output_movement_fails():
    wave = read_wave(CASES / "read_wave.txt")
    with pytest.raises(MeasureError, match="no output moves after the ready edge"):
        output_hold(wave, ["v(qb0)"], clock_edges(wave, VDD), 30e-9, VDD)


def test_missing_ready_fails(tmp_path):
    lines = (CASES / "read_wave.txt").read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(ready)")
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != column) for line in lines]
    (tmp_path / "read_wave.txt").write_text("\n".join(kept) + "\n")
    fails(run_post(CASES / "read_cases.csv", folder=tmp_path), "no column v\\(ready\\)")


def test_ready_that_never_rises_fails(tmp_path):
    lines = (CASES / "read_wave.txt").read_text().splitlines()
    column = lines[0].split().index("v(ready)")
    flat = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "0"
        flat.append(" ".join(fields))
    (tmp_path / "read_wave.txt").write_text("\n".join(lines[:1] + flat) + "\n")
    fails(run_post(CASES / "read_cases.csv", folder=tmp_path), "v\\(ready\\) never rises after the first clock edge")


# reject bad inputs

@pytest.mark.parametrize("row, reason", [
    ("8,A,0,1", "no rising edge of v\\(clk\\) within 2 ns of 8 ns"),
    ("5,C,0,1", "port 'C' is not A or B"),
    ("5,A,16,1", "bit '16' is not an integer from 0 to 15"),
    ("5,A,0,2", "expect '2' is not an integer from 0 to 1"),
    ("5,A,0", "line 2 has 3 fields"),
    ("five,A,0,1", "edge_ns 'five' is not a number"),
    ("5,B,7,1", "no column v\\(qb7\\)"),
])
def test_bad_case_fails(tmp_path, row, reason):
    result = run_post(write_cases(tmp_path / "cases.csv", [row]))
    fails(result, reason)


def test_missing_files_fail(tmp_path):
    result = run_post(tmp_path / "absent.csv")
    assert result.returncode == 1 and "absent.csv: cannot read" in result.stderr
    result = run_post(CASES / "read_cases.csv", folder=tmp_path)
    assert result.returncode == 1 and "read_wave.txt: cannot read" in result.stderr
    result = run_post(CASES / "read_cases.csv", flips=tmp_path / "absent_flips.csv")
    assert result.returncode == 1 and "absent_flips.csv: cannot read" in result.stderr


def test_garbled_wave_fails(tmp_path):
    lines = (CASES / "read_wave.txt").read_text().splitlines()
    lines[5] = lines[5][:20]
    (tmp_path / "read_wave.txt").write_text("\n".join(lines) + "\n")
    result = run_post(CASES / "read_cases.csv", folder=tmp_path)
    assert result.returncode == 1
    assert "line 6 has" in result.stderr


def test_sample_past_the_data_fails(tmp_path):
    # cut at 42 ns, the read at 35 ns has no sample at its 45 ns fallback edge
    lines = (CASES / "read_wave.txt").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 42e-9]
    (tmp_path / "read_wave.txt").write_text("\n".join(lines[:1] + kept) + "\n")
    result = run_post(write_cases(tmp_path / "cases.csv", ["35,A,0,0"]), folder=tmp_path)
    assert result.returncode == 1
    assert "outside the data" in result.stderr
