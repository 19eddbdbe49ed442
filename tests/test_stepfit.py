import math
import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import characterise as ch  # noqa: E402
import loopmeasure as lm  # noqa: E402
import stepfit  # noqa: E402

T = 250e-12
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def trajectory(tau, start_error=15e-12, settled=-2e-12, cycles=120, period=T, first=1e-9):
    """(time, error) per reference cycle, settling exponentially from start_error."""
    rows = []
    for n in range(cycles):
        time = first + n * period
        rows.append((time, settled + (start_error - settled) * math.exp(-(time - first) / tau)))
    return rows


def write_rows(path, rows, header="# time_ns error_ps vctrl_v\n", separator=" "):
    with open(path, "w") as handle:
        handle.write(header)
        for time, error in rows:
            handle.write(separator.join([f"{time * 1e9:.6f}", f"{error * 1e12:.6f}", "0.38"])
                         + "\n")


# fits
def test_fit_tau_known_answer():
    rows = trajectory(3.6e-9)
    settled = stepfit.settled_value(rows, 28e-9)
    assert settled == pytest.approx(-2e-12, abs=0.02e-12)
    assert stepfit.fit_tau(rows, 1e-9, 12e-9, -2e-12) == pytest.approx(3.6e-9, rel=1e-6)


def test_fit_tau_of_an_error_that_settles_from_below():
    rows = trajectory(2.0e-9, start_error=-14e-12, settled=1e-12)
    assert stepfit.fit_tau(rows, 1e-9, 8e-9, 1e-12) == pytest.approx(2.0e-9, rel=1e-6)


def test_fit_tau_fails_when_the_span_crosses_the_settled_value():
    rows = trajectory(3.6e-9)
    with pytest.raises(lm.MeasureError):
        stepfit.fit_tau(rows, 1e-9, 12e-9, 0.0)


def test_fit_tau_fails_on_a_growing_error_or_a_short_span():
    growing = [(time, 1e-12 * math.exp(time / 3e-9)) for time, _ in trajectory(3e-9)]
    with pytest.raises(lm.MeasureError):
        stepfit.fit_tau(growing, 1e-9, 12e-9, 0.0)
    rows = trajectory(3.6e-9)
    with pytest.raises(lm.MeasureError):
        stepfit.fit_tau(rows, 1e-9, 1.3e-9, -2e-12)
    with pytest.raises(lm.MeasureError):
        stepfit.fit_tau(rows, 5e-9, 5e-9, -2e-12)


def test_settled_value_needs_rows():
    with pytest.raises(lm.MeasureError):
        stepfit.settled_value(trajectory(3e-9), 1e-6)


def test_model_error_pct_both_ways():
    assert stepfit.model_error_pct(4.0e-9, 3.2e-9) == pytest.approx(25.0)
    assert stepfit.model_error_pct(3.2e-9, 4.0e-9) == pytest.approx(20.0)
    assert stepfit.model_error_pct(3.6e-9, 3.6e-9) == pytest.approx(0.0)


def test_model_error_pct_refuses_a_bad_time_constant():
    for bad in (0.0, -1e-9, float("nan"), float("inf")):
        with pytest.raises(lm.MeasureError):
            stepfit.model_error_pct(3e-9, bad)
        with pytest.raises(lm.MeasureError):
            stepfit.model_error_pct(bad, 3e-9)


def test_compare_over_one_span():
    model = trajectory(4.2e-9, settled=-1.5e-12)
    transistor = trajectory(3.5e-9, settled=-2.0e-12)
    tau_model, tau_transistor, error = stepfit.compare(model, transistor, 1e-9, 10e-9, 25e-9)
    assert tau_model == pytest.approx(4.2e-9, rel=0.01)
    assert tau_transistor == pytest.approx(3.5e-9, rel=0.01)
    assert error == pytest.approx(20.0, rel=0.05)
    swapped = stepfit.compare(transistor, model, 1e-9, 10e-9, 25e-9)[2]
    assert swapped == pytest.approx(100 * 0.7 / 4.2, rel=0.05)


# trajectory files
def test_read_rows_of_the_model_step_file(tmp_path):
    path = tmp_path / "step.txt"
    rows = trajectory(3e-9, cycles=10)
    write_rows(path, rows)
    read = stepfit.read_rows(str(path))
    assert len(read) == 10
    assert read[3][0] == pytest.approx(rows[3][0], abs=1e-15)
    assert read[3][1] == pytest.approx(rows[3][1], abs=1e-17)


def test_read_rows_of_the_loop_csv_with_its_header(tmp_path):
    path = tmp_path / "loop_errors.csv"
    rows = trajectory(3e-9, cycles=10)
    write_rows(path, rows, header="time_ns,error_ps,vctrl_v\n", separator=",")
    read = stepfit.read_rows(str(path))
    assert len(read) == 10 and read[0][1] == pytest.approx(15e-12, abs=1e-17)


def test_read_rows_fails_on_garbled_short_or_missing_input(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("1.0 2.0\n1.25 x\n1.5 3.0\n")
    with pytest.raises(lm.MeasureError):
        stepfit.read_rows(str(path))
    path.write_text("1.0 2.0\n1.25\n1.5 3.0\n")
    with pytest.raises(lm.MeasureError):
        stepfit.read_rows(str(path))
    path.write_text("1.0 2.0\n0.5 3.0\n1.5 3.0\n")
    with pytest.raises(lm.MeasureError):
        stepfit.read_rows(str(path))
    path.write_text("1.0 2.0\n1.25 nan\n1.5 3.0\n")
    with pytest.raises(lm.MeasureError):
        stepfit.read_rows(str(path))
    path.write_text("# only a comment\n")
    with pytest.raises(lm.MeasureError):
        stepfit.read_rows(str(path))
    with pytest.raises(lm.MeasureError):
        stepfit.read_rows(str(tmp_path / "nokit_missing.txt"))


def test_read_rows_skips_a_header_only_on_the_first_line(tmp_path):
    path = tmp_path / "late_header.txt"
    path.write_text("1.0 2.0\ntime_ns error_ps\n1.5 3.0\n2.0 3.5\n")
    with pytest.raises(lm.MeasureError):
        stepfit.read_rows(str(path))


# reduced characterisation
def test_reduced_skews_cover_the_model_reader_range():
    fresh, swept = stepfit.reduced_skews(T)
    assert fresh == sorted(fresh) and swept == sorted(swept)
    assert min(fresh + swept) <= -0.49 * T
    assert max(swept) + 0.0 < 0.5 * T
    assert any(abs(skew) <= 2e-12 for skew in swept)
    # with their images one period on, no two rows land on one skew
    points = [(skew, 0.0) for skew in fresh + swept]
    assert len(ch.detector_rows(4e9, 0.38, points)) > len(points)
    assert len(ch.detector_rows(3.2e9, 0.38, [(skew * 1.25, 0.0) for skew, _ in points])) > 0


REFERENCE = ".ic v(xcp.nref)=0.31 v(xcp.nfa)=0.22 v(xcp.nbias)=0.28\n"


def test_reduced_tables_refuse_a_lock_outside_the_window(tmp_path):
    with pytest.raises(lm.MeasureError):
        stepfit.reduced_tables(str(tmp_path), "tt", 0.7, str(tmp_path), 2, 4e9, 0.2, REFERENCE)
    with pytest.raises(lm.MeasureError):
        stepfit.reduced_tables(str(tmp_path), "tt", 0.7, str(tmp_path), 9, 4e9, 0.38, REFERENCE)


def test_reduced_pump_decks_start_from_the_reference_they_are_given(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(open(os.path.join(ROOT, "spice", f"{block}.sp")).read() + "\n"
                               for block in ("delay_line", "charge_pump")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    decks = {}

    class Runs:
        def __init__(self, folder):
            self.seconds = {}

        def line(self, *arguments):
            return None

        def reference(self, *arguments):
            raise AssertionError("the reduced set ran its own reference")

        def deck(self, name, texts, columns):
            decks[name] = [text for _, text in texts]

        def result(self, name, future):
            raise lm.MeasureError("no run here")

        def close(self):
            pass

    monkeypatch.setattr(stepfit.ch, "Runs", Runs)
    with pytest.raises(lm.MeasureError, match="no run here"):
        stepfit.reduced_tables(str(tmp_path), "tt", 0.7, str(tmp_path), 4, 4e9, 0.38, REFERENCE)
    assert sorted(decks) == ["reduced_detector_380mv", "reduced_loop_capacitance"]
    for texts in decks.values():
        assert all(REFERENCE in text for text in texts)


def test_reduced_levels_around_lock():
    assert stepfit.reduced_levels(0.59) == pytest.approx([0.54, 0.59, 0.61], abs=1e-12)
    assert len(stepfit.reduced_levels(3 / 7)) == 3


@pytest.fixture(scope="module")
def model():
    for tool in ("make", "g++", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    result = subprocess.run(["make", "-C", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return os.path.join(ROOT, "build", "model", "ramtine_model")


def test_reduced_set_runs_the_step_mode(model, tmp_path):
    # T_L = T + 300 ps/V (0.375 V - VCTRL), Q = 0.04 fC/ps x skew, C_LF = 150 fF: a = 0.08
    vdd, lock = 0.7, 0.375
    levels = [fraction * vdd for fraction in stepfit.reduced_levels(lock / vdd)]
    line = [(3, level, T + 300e-12 * (lock - level)) for level in levels]
    detector = [(4e9, lock, -175e-12, -7e-15), (4e9, lock, 300e-12, 12e-15)]
    stepfit.write_reduced(str(tmp_path), "tt", vdd, 3, 4e9, line, detector, 150e-15)
    params = (tmp_path / "params.txt").read_text().splitlines()
    assert [row for row in params if not row.startswith("#")] == ["vdd_v 0.7", "c_lf_ff 150"]

    out = tmp_path / "step.txt"
    result = subprocess.run([model, "step", str(tmp_path), "--freq", "4", "--band", "3", "--vctrl",
                             f"{lock - 10 / 300:.6f}", "--cycles", "30", "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    errors = [error for _, error in stepfit.read_rows(str(out))]
    assert errors[0] == pytest.approx(10e-12, abs=0.05e-12)
    assert errors[21] / errors[20] == pytest.approx(0.92, rel=0.01)


def test_write_reduced_fails_on_a_bad_capacitance_or_no_rows(tmp_path):
    line = [(3, 0.375, 250e-12)]
    detector = [(4e9, 0.375, -175e-12, -7e-15), (4e9, 0.375, 300e-12, 12e-15)]
    for c_lf in (0.0, -150e-15, float("nan")):
        with pytest.raises(lm.MeasureError):
            stepfit.write_reduced(str(tmp_path), "tt", 0.7, 3, 4e9, line, detector, c_lf)
    with pytest.raises(lm.MeasureError):
        stepfit.write_reduced(str(tmp_path), "tt", 0.7, 3, 4e9, [], detector, 150e-15)
