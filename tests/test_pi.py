import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linemeasure  # noqa: E402
import loopmeasure as lm  # noqa: E402
import pi  # noqa: E402
import pimeasure as pm  # noqa: E402

T = 250e-12
STEP = T / pm.CODES


# lock search

def test_lock_level_on_a_straight_line():
    points = [(0.41, 240e-12), (0.355, 262e-12), (0.30, 284e-12)]
    assert pi.lock_level(points, 250e-12) == pytest.approx(0.41 - 10 / 22 * 0.055, abs=1e-9)


def test_lock_level_on_a_parabola_in_either_order():
    def delay(v):
        return 250e-12 + 800e-12 * (0.38 - v) + 2e-9 * (0.38 - v) ** 2

    points = [(v, delay(v)) for v in (0.30, 0.355, 0.41)]
    assert pi.lock_level(points, 250e-12) == pytest.approx(0.38, abs=1e-7)
    assert pi.lock_level(list(reversed(points)), 250e-12) == pytest.approx(0.38, abs=1e-7)


def test_lock_level_beyond_the_levels_extrapolates():
    points = [(0.41, 240e-12), (0.40, 242e-12)]
    assert pi.lock_level(points, 250e-12) == pytest.approx(0.36, abs=1e-9)


def test_lock_level_needs_a_line_that_slows_as_vctrl_falls():
    with pytest.raises(lm.MeasureError):
        pi.lock_level([(0.41, 262e-12), (0.30, 240e-12)], 250e-12)
    with pytest.raises(lm.MeasureError):
        pi.lock_level([(0.41, 240e-12)], 250e-12)
    with pytest.raises(lm.MeasureError):
        pi.lock_level([(0.41, 240e-12), (0.41, 250e-12)], 250e-12)


# chunks of one case

def states_of(codes):
    return [pm.State(code, [1, 0, 0, 0], [1, 0, 0, 0], [0] * 16) for code in codes]


def chunk_result(codes, delay_of, begin=3 * T, cycles=pi.STATE_CYCLES):
    """Rows, stop and CKSAMP edges of one chunk whose code c sits at delay_of(c)."""
    rows, stop = pm.schedule(states_of(codes), T, begin, cycles)
    rises = []
    for index, (time, state) in enumerate(rows):
        for cycle in range(cycles):
            # P0 at every multiple of T; where the delay wraps past a change, the edge
            # just after it does not come, as the output's period only grows by a step
            edge = time + cycle * T + delay_of(state.code, index) % T
            if not rises or edge - rises[-1] > T / 2:
                rises.append(edge)
    return rows, stop, rises, [edge + T / 2 for edge in rises]


def walk_chunks(delay_of):
    ends = [(8, 40), (40, 72), (72, 104), (104, 136)]
    return [chunk_result([code % pm.CODES for code in range(start, end + 1)],
                         delay_of) for start, end in ends]


def test_case_of_an_ideal_walk():
    result = pi.case_figures(T, walk_chunks(lambda code, index: 20e-12 + code * STEP))
    assert result["inl"] == pytest.approx(0.0, abs=1e-16)
    assert result["seam"] == pytest.approx(0.0, abs=1e-16)
    assert result["monotonic"] == 1 and result["glitches"] == []


def test_seam_takes_the_end_of_the_walk():
    # a chunk's first state reads 0.4 ps late
    def delay(code, index):
        return 20e-12 + code * STEP + (0.4e-12 if index == 0 else 0.0)

    result = pi.case_figures(T, walk_chunks(delay))
    assert result["seam"] == pytest.approx(0.4e-12, rel=1e-6)
    assert result["inl"] == pytest.approx(0.0, abs=1e-16)


def test_case_with_a_step_back():
    def delay(code, index):
        return 20e-12 + code * STEP - (3 * STEP if code == 60 else 0.0)

    result = pi.case_figures(T, walk_chunks(delay))
    assert result["monotonic"] == 0
    assert result["inl"] == pytest.approx(3 * STEP, rel=1e-6)
    assert result["step_min"] == pytest.approx(-2 * STEP, rel=1e-6)


def test_case_needs_chunks_that_meet():
    chunks = walk_chunks(lambda code, index: 20e-12 + code * STEP)
    with pytest.raises(lm.MeasureError):
        pi.case_figures(T, chunks[:3])


# tap outputs against the core

def test_tap_agreement_splits_offset_and_spread():
    outputs = [k * T / 8 + 6e-12 for k in range(1, 9)]
    taps = pm.TapSet(T, [], [], outputs, outputs[-1])
    shifts = [0.5e-12] * 8
    shifts[3] = 1.3e-12
    edges = [[4 * T + value + shift] for value, shift in zip(outputs, shifts)]
    offset, spread = pi.tap_agreement(edges, taps, 10 * T)
    assert offset == pytest.approx(0.6e-12, rel=1e-6)
    assert spread == pytest.approx(0.7e-12, rel=1e-6)
    edges[5] = []
    with pytest.raises(lm.MeasureError):
        pi.tap_agreement(edges, taps, 10 * T)


# core deck

def test_core_deck_fails_when_the_line_deck_changes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setattr(linemeasure, "circuit", lambda: "* blocks\n")
    segment = pi.line_mc.Segment(4, 0.40, "band", 0.0, 500e-12, 1e-9)
    text = pi.core_deck("title", 0.7, T, [segment], 0.6123, ["time", "v(xcore.p0)"], 200)
    assert ".ic v(xcore.vreg)=0.6123" in text
    assert "wrdata out.txt v(xcore.p0)\n" in text
    real = linemeasure.deck
    monkeypatch.setattr(linemeasure, "deck",
                        lambda *args: real(*args).replace(".ic v(xcore.vreg)", ".ic v(vreg)"))
    with pytest.raises(lm.MeasureError):
        pi.core_deck("title", 0.7, T, [segment], 0.6123, ["time", "v(xcore.p0)"], 200)


# walk order: a first case that steps back ends the bench

class _Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


class _Pool:
    """A pool that runs each job at once, in this process."""

    open = 0

    def __init__(self, max_workers=None):
        pass

    def __enter__(self):
        _Pool.open += 1
        return self

    def __exit__(self, *exc):
        _Pool.open -= 1
        return False

    def submit(self, function, *args):
        return _Done(function(*args))


class _Taps:
    period = T
    rises = []

    def stretched(self, period, tap):
        return self


def _bench(monkeypatch, tmp_path, first_monotonic):
    walked = []
    monkeypatch.setattr(pi.pd_cp_mismatch, "environment", lambda: ("tt", 0.7, str(tmp_path)))
    monkeypatch.setattr(pi.pm, "code_sequence", lambda folder: [])
    monkeypatch.setattr(pi.pm, "steps", lambda sequence: [])
    monkeypatch.setattr(pi.pm, "chunks", lambda states, starts: [[], [], [], []])
    monkeypatch.setattr(pi.pm, "sampler_cells", lambda: "")
    monkeypatch.setattr(pi, "search_delays", lambda *args: ({}, 0.6))
    monkeypatch.setattr(pi, "lock", lambda *args: {"band": 4, "vctrl": 0.4, "vreg": 0.62,
                                                   "residual": 0.0, "taps": _Taps()})
    monkeypatch.setattr(pi, "ProcessPoolExecutor", _Pool)
    monkeypatch.setattr(pi, "walk_jobs", lambda pool, folder, vdd, case, parts, samplers:
                        walked.append(case["tag"]) or [case["tag"]])
    monkeypatch.setattr(pi, "supply_sensitivity", lambda *args: ([], [], 0.0))
    monkeypatch.setattr(pi, "collect", lambda jobs: jobs)
    monkeypatch.setattr(pi, "report", lambda tag, result: None)

    def figures(period, jobs):
        good = first_monotonic or jobs != [pi.FIRST_CASE]
        return {"monotonic": int(good), "glitches": [], "inl": 1e-12 * len(walked)}

    monkeypatch.setattr(pi, "case_figures", figures)
    monkeypatch.setattr(sys, "argv", ["pi.py"])
    return walked


def test_a_first_case_that_steps_back_ends_the_bench(monkeypatch, tmp_path, capsys):
    walked = _bench(monkeypatch, tmp_path, first_monotonic=False)
    # the CPU count is read once the pool's workers are gone, so it holds their runs
    monkeypatch.setattr(pi, "cpu_seconds", lambda before: 0.0 if _Pool.open == 0 else 1 / 0)
    assert pi.main() == 0
    out = capsys.readouterr().out
    assert walked == [pi.FIRST_CASE]
    assert "monotonic = 0\n" in out
    assert "inl_ps" not in out


def test_a_monotonic_first_case_walks_every_case(monkeypatch, tmp_path, capsys):
    walked = _bench(monkeypatch, tmp_path, first_monotonic=True)
    # the supply runs are stubbed out with no result, so the bench stops after the
    # linearity figures
    with pytest.raises(IndexError):
        pi.main()
    out = capsys.readouterr().out
    assert walked[0] == pi.FIRST_CASE
    assert sorted(walked) == ["3g2_lock", "3g2_static", "4g0_lock", "4g0_static"]
    assert "monotonic = 1\n" in out
    assert "inl_ps = 4.000\n" in out
