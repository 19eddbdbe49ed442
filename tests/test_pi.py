import os
import sys
from concurrent.futures import Future

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linemeasure  # noqa: E402
import loopmeasure as lm  # noqa: E402
import pi  # noqa: E402
import pimeasure as pm  # noqa: E402

T = 250e-12
STEP = T / pm.CODES


def near(value, rel=1e-6):
    """A known answer in seconds, tight at the picosecond scale (pytest.approx alone
    allows 1e-12 absolute)."""
    return pytest.approx(value, rel=rel, abs=1e-18)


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
    assert result["seam"] == near(0.4e-12)
    assert result["inl"] == pytest.approx(0.0, abs=1e-16)


def test_case_with_a_step_back():
    def delay(code, index):
        return 20e-12 + code * STEP - (3 * STEP if code == 60 else 0.0)

    result = pi.case_figures(T, walk_chunks(delay))
    assert result["monotonic"] == 0
    assert result["inl"] == near(3 * STEP * 127 / 128)
    assert result["inl_anchored"] == near(3 * STEP)
    assert result["step_min"] == near(-2 * STEP)


def test_case_needs_chunks_that_meet():
    chunks = walk_chunks(lambda code, index: 20e-12 + code * STEP)
    with pytest.raises(lm.MeasureError):
        pi.case_figures(T, chunks[:3])


# tap outputs against the core

# stretched cases: the lock's walk moved, and a walk round the wrap

OUTPUTS = [(k + 1) * T / 8 + 6e-12 for k in range(pm.TAPS)]


def mix(outputs):
    """Code delays of an interpolator that mixes its two taps linearly, 20 ps after them."""
    def delay(code, index=0):
        segment, fine = divmod(code % pm.CODES, pm.SEGMENT)
        low = outputs[segment]
        high = outputs[segment + 1] if segment + 1 < pm.TAPS else outputs[0] + T
        return 20e-12 + low + fine / pm.SEGMENT * (high - low)
    return delay


def wrap_walk(delay_of):
    start, end = pi.WRAP_CHUNK
    return chunk_result([code % pm.CODES for code in range(start, end + pm.CODES + 1)], delay_of)


def test_stretched_case_of_a_linear_mix():
    lock = {code: mix(OUTPUTS)(code) % T for code in range(pm.CODES)}
    for error in (5e-12, -5e-12):
        stretched = mix([value * (T + error) / T for value in OUTPUTS])
        result = pi.stretched_figures(T, lock, OUTPUTS, error, wrap_walk(stretched))
        assert result["model"] == near(0.0, rel=1e-3)
        # the static error's own 7e/16, read over the whole circle
        assert result["inl"] == near(7 * 5e-12 / 16, rel=1e-6)
        assert result["deviations"][112] == near(7 * error / 16, rel=1e-6)
        assert result["inl_anchored"] == near(7 * 5e-12 / 8, rel=1e-6)
        assert result["monotonic"] == 1 and result["glitches"] == []


def test_stretched_case_reads_the_walk_against_the_lock():
    lock = {code: mix(OUTPUTS)(code) % T for code in range(pm.CODES)}
    stretched = mix([value * (T + 5e-12) / T for value in OUTPUTS])

    def late(code, index):
        return stretched(code) + (0.3e-12 if code == 110 else 0.0)

    result = pi.stretched_figures(T, lock, OUTPUTS, 5e-12, wrap_walk(late))
    assert result["model"] == near(0.3e-12, rel=1e-4)
    # the walk stands where it read
    assert result["delays"][110] == near((stretched(110) + 0.3e-12) % T)


def test_stretched_case_needs_the_wrap_codes():
    lock = {code: mix(OUTPUTS)(code) % T for code in range(pm.CODES)}
    stretched = mix([value * (T + 5e-12) / T for value in OUTPUTS])
    short = chunk_result([code % pm.CODES for code in range(108, 124)],
                         lambda code, index: stretched(code))
    with pytest.raises(lm.MeasureError):
        pi.stretched_figures(T, lock, OUTPUTS, 5e-12, short)
    del lock[3]
    with pytest.raises(lm.MeasureError):
        pi.stretched_figures(T, lock, OUTPUTS, 5e-12, wrap_walk(lambda code, index: stretched(code)))


def test_tap_agreement_splits_offset_and_spread():
    outputs = [k * T / 8 + 6e-12 for k in range(1, 9)]
    taps = pm.TapSet(T, [], [], outputs, outputs[-1])
    shifts = [0.5e-12] * 8
    shifts[3] = 1.3e-12
    edges = [[4 * T + value + shift] for value, shift in zip(outputs, shifts)]
    offset, spread = pi.tap_agreement(edges, taps, 10 * T)
    assert offset == near(0.6e-12)
    assert spread == near(0.7e-12)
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


# chunks: a step back or a glitch ends the walks

def test_chunk_of_an_ideal_walk():
    rows, stop, rises, falls = chunk_result(list(range(8, 41)),
                                            lambda code, index: 20e-12 + code * STEP)
    result = pi.chunk_figures(T, rows, stop, rises, falls)
    assert result["back"] == [] and result["glitches"] == []
    assert result["first"] == 8
    assert result["codes"][33] == near(20e-12 + 33 * STEP)
    assert pi.chunk_stop(result) is None


def test_chunk_step_back_is_found_with_its_codes():
    def delay(code, index):
        return 20e-12 + code * STEP - (1.5 * STEP if code == 20 else 0.0)

    result = pi.chunk_figures(T, *chunk_result(list(range(8, 41)), delay))
    assert [(earlier, later) for earlier, later, _ in result["back"]] == [(19, 20)]
    assert result["back"][0][2] == near(-0.5 * STEP)
    assert "steps back from code 19 to 20" in pi.chunk_stop(result)


def test_chunk_step_across_the_wrap_is_forward():
    codes = [code % pm.CODES for code in range(104, 137)]
    result = pi.chunk_figures(T, *chunk_result(codes, lambda code, index: 200e-12 + code * STEP))
    assert result["back"] == []
    assert result["first"] == 104


def test_chunk_first_code_is_left_to_the_chunk_before():
    # the first state settles the run: a late read there is no step back
    def delay(code, index):
        return 20e-12 + code * STEP + (3 * STEP if index == 0 else 0.0)

    result = pi.chunk_figures(T, *chunk_result(list(range(8, 41)), delay))
    assert result["back"] == []


def test_chunk_with_a_missing_edge_stops():
    rows, stop, rises, falls = chunk_result(list(range(8, 41)),
                                            lambda code, index: 20e-12 + code * STEP)
    rises = rises[:20] + rises[21:]
    falls = falls[:20] + falls[21:]
    result = pi.chunk_figures(T, rows, stop, rises, falls)
    assert result["back"] == []
    assert "period" in pi.chunk_stop(result)


class _Pool:
    """A pool that runs each task at once, in this process."""

    open = 0

    def __init__(self, max_workers=None):
        self.max_workers = max_workers

    def __enter__(self):
        _Pool.open += 1
        return self

    def __exit__(self, *exc):
        _Pool.open -= 1
        return False

    def submit(self, function, *args):
        future = Future()
        try:
            future.set_result(function(*args))
        except Exception as error:  # noqa: BLE001
            future.set_exception(error)
        return future


def test_tasks_run_in_order_until_one_stops():
    started = []

    def task(number):
        started.append(number)
        return number

    tasks = [(number, task, (number,)) for number in range(8)]
    results, stopped = pi.run_tasks(_Pool(), tasks, lambda key, result: None, workers=3)
    assert results == {number: number for number in range(8)} and stopped is None
    assert started == list(range(8))

    started.clear()
    results, stopped = pi.run_tasks(_Pool(), tasks,
                                    lambda key, result: "back" if result == 4 else None,
                                    workers=3)
    # 3, 4 and 5 run side by side; 5 finishes after the stop and is left out
    assert started == list(range(6))
    assert stopped == (4, "back")
    assert sorted(results) == [0, 1, 2, 3, 4]


def test_a_failed_task_fails_the_run():
    def task(number):
        if number == 2:
            raise lm.MeasureError("ngspice exit 1")
        return number

    tasks = [(number, task, (number,)) for number in range(5)]
    with pytest.raises(lm.MeasureError):
        pi.run_tasks(_Pool(), tasks, lambda key, result: None, workers=3)


class _Taps:
    def __init__(self, period):
        self.period = period
        self.rises = []
        self.outputs = OUTPUTS

    def stretched(self, period, tap):
        assert tap == "p8d"
        return self


def _bench(monkeypatch, tmp_path, back=(), arguments=()):
    walked = []
    monkeypatch.setattr(pi.pd_cp_mismatch, "environment", lambda: ("tt", 0.7, str(tmp_path)))
    monkeypatch.setattr(pi.pm, "code_sequence", lambda folder: [])
    monkeypatch.setattr(pi.pm, "steps", lambda states: [])
    monkeypatch.setattr(pi.pm, "chunks", lambda states, starts: [states_of([start])
                                                                 for start in starts])
    monkeypatch.setattr(pi.pm, "sampler_cells", lambda: "")
    monkeypatch.setattr(pi, "search_delays", lambda *args: ({}, 0.6))
    monkeypatch.setattr(pi, "lock", lambda folder, vdd, frequency, search, vreg: {
        "band": 4, "vctrl": 0.4, "vreg": 0.62, "residual": 0.0, "taps": _Taps(1 / frequency)})
    monkeypatch.setattr(pi, "ProcessPoolExecutor", _Pool)

    def chunk(tag, index):
        walked.append((tag, index))
        return [], [], [], 0.0

    def walk_tasks(folder, vdd, case, parts, samplers):
        keys = [("walk", case["tag"], index) for index in range(len(parts))]
        return ([(key, chunk, key[1:]) for key in keys],
                {key: (key[1:], 0.0) for key in keys})

    monkeypatch.setattr(pi, "walk_tasks", walk_tasks)
    supply = ([(("supply", label), lambda: ([1e-9], [], [], 0.0), ()) for label in ("high", "low")],
              [(0.0, None)], 2e-9)
    monkeypatch.setattr(pi, "supply_tasks", lambda *args: supply)
    monkeypatch.setattr(pi, "tap_agreement", lambda outputs, taps, stop: (0.0, 0.0))
    monkeypatch.setattr(pi, "chunk_figures", lambda period, rows, stop, rises, falls: {
        "back": [(8, 9, -1e-12)] if rows in back else [], "glitches": []})
    monkeypatch.setattr(pi, "report", lambda tag, result: None)
    delays = {code: code * STEP for code in range(pm.CODES)}

    def figures(inl):
        return {"monotonic": 1, "glitches": [], "inl": inl, "inl_anchored": 2e-12,
                "peak_to_peak": 2.5e-12, "delays": delays}

    monkeypatch.setattr(pi, "case_figures", lambda period, chunks: figures(1e-12))
    monkeypatch.setattr(pi, "stretched_figures",
                        lambda period, lock, outputs, error, chunk: figures(1.5e-12))
    monkeypatch.setattr(sys, "argv", ["pi.py", *arguments])
    return walked


def test_a_chunk_that_steps_back_ends_the_walks(monkeypatch, tmp_path, capsys):
    walked = _bench(monkeypatch, tmp_path, back=[("4g0_lock", 1)])
    # the CPU count is read once the pool's workers are gone, so it holds their runs
    monkeypatch.setattr(pi, "cpu_seconds", lambda before: 0.0 if _Pool.open == 0 else 1 / 0)
    assert pi.main() == 0
    captured = capsys.readouterr()
    # two chunks side by side, the shorter period first; none starts after the stop
    assert walked == [("4g0_lock", 0), ("4g0_lock", 1)]
    assert "monotonic = 0\n" in captured.out
    assert "inl_ps" not in captured.out
    assert "cpu_s = 0\n" in captured.out
    assert "4g0_lock chunk 1: steps back from code 8 to 9" in captured.err


def test_a_wrap_walk_that_steps_back_ends_the_walks(monkeypatch, tmp_path, capsys):
    walked = _bench(monkeypatch, tmp_path, back=[("4g0_minus5ps", 0)])
    monkeypatch.setattr(pi, "cpu_seconds", lambda before: 0.0)
    assert pi.main() == 0
    captured = capsys.readouterr()
    assert walked == [("4g0_lock", index) for index in range(4)] + [("4g0_plus5ps", 0),
                                                                   ("4g0_minus5ps", 0)]
    assert "monotonic = 0\n" in captured.out


def test_locks_walk_in_full_and_stretched_cases_round_the_wrap(monkeypatch, tmp_path, capsys):
    walked = _bench(monkeypatch, tmp_path)
    monkeypatch.setattr(pi, "cpu_seconds", lambda before: 0.0 if _Pool.open == 0 else 1 / 0)
    assert pi.main() == 0
    out = capsys.readouterr().out
    expected = []
    for tag in ("4g0", "3g2"):
        expected += [(f"{tag}_lock", index) for index in range(4)]
        expected += [(f"{tag}_plus5ps", 0), (f"{tag}_minus5ps", 0)]
    assert walked == expected
    assert "monotonic = 1\n" in out
    assert "inl_ps = 1.500\n" in out
    assert "inl_anchored_ps = 2.000\n" in out
    assert "deviation_pp_ps = 2.500\n" in out
    assert "full_walk" not in out
    assert "cpu_s = 0\n" in out


def test_all_cases_walk_the_stretched_cases_in_full_too(monkeypatch, tmp_path, capsys):
    walked = _bench(monkeypatch, tmp_path, arguments=["--all-cases"])
    assert pi.main() == 0
    out = capsys.readouterr().out
    for tag in ("3g2", "4g0"):
        for label in ("plus5ps", "minus5ps"):
            assert [(case, index) for case, index in walked
                    if case == f"{tag}_{label}_full"] == [(f"{tag}_{label}_full", index)
                                                          for index in range(4)]
            assert f"full_walk_difference_ps_{tag}_{label} = 0.000\n" in out
    # the row reads the bench's own cases, not the full walks
    assert "inl_ps = 1.500\n" in out


def test_case_tags():
    assert pi.case_tag(4.0e9) == "4g0_lock"
    assert pi.case_tag(3.2e9, 5e-12) == "3g2_plus5ps"
    assert pi.case_tag(3.2e9, -5e-12) == "3g2_minus5ps"


def test_static_error_is_the_specification_s_and_the_wrap_walk_crosses_the_wrap():
    assert pi.STATIC_ERROR == 5e-12
    assert 2 <= pi.WORKERS <= 3
    start, end = pi.WRAP_CHUNK
    assert start < 112 and end > 0
