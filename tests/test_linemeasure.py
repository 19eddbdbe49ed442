import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linemeasure as line  # noqa: E402
import loopmeasure as lm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")
T = 312.5e-12
LEVELS = [0.300, 0.375, 0.410, 0.450]


def taps_for(delays_by_span, spans, period=T, first=150e-12, stop_at=None):
    """Rising edges of P0, P2, P4, P6 and P8 for a line whose delay is set per span.

    An edge takes the delay of the span in which it leaves P0, spread evenly over the
    four segments. With stop_at, no edge leaving P0 after that time gets past P4.
    """
    stop = spans[-1][2]
    p0 = []
    moment = first
    while moment < stop:
        p0.append(moment)
        moment += period
    taps = [p0, [], [], [], []]
    for start in p0:
        delay = delays_by_span[0]
        for (step, _, _), value in zip(spans, delays_by_span):
            if start >= step:
                delay = value
        for segment in range(1, 5):
            if stop_at is not None and start > stop_at and segment > 2:
                break
            arrival = start + segment * delay / 4
            if arrival < stop:
                taps[segment].append(arrival)
    return taps


def pwl_value(text, name, moment):
    """Value of the named PWL source of a deck text at one moment."""
    body = text[text.index(f"{name} "):]
    body = body[body.index("(") + 1:body.index(")")].replace("+", " ")
    numbers = [float(field) for field in body.split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


# schedule
def test_levels_run_fastest_first_band_by_band():
    order, _, _ = line.schedule([2, 0], LEVELS, T)
    assert order == [(2, 3), (2, 2), (2, 1), (2, 0), (0, 3), (0, 2), (0, 1), (0, 0)]


def test_spans_follow_on_and_reads_start_on_the_input_edge():
    order, spans, stop = line.schedule([0, 1], LEVELS, T)
    assert spans[0][0] == 0.0
    assert spans[0][1] == pytest.approx(line.CLOCK_START + line.START_CYCLES * T)
    for (_, _, end), (step, _, _) in zip(spans, spans[1:]):
        assert step == end
    assert stop == spans[-1][2]
    for (_, index), (step, ready, end) in zip(order[1:], spans[1:]):
        # the slowest level, LEVELS[0], settles longest
        settle = line.SLOW_SETTLE_CYCLES if index == 0 else line.SETTLE_CYCLES
        assert ready - step == pytest.approx(settle * T)
    for step, ready, end in spans:
        assert end - ready == pytest.approx(line.WINDOW_CYCLES * T)
        # whole cycles from the first input edge to every ready time
        cycles = (ready - line.CLOCK_START) / T
        assert cycles == pytest.approx(round(cycles), abs=1e-9)
    # after the first level, five levels of four cycles and the two slowest of six
    assert stop == pytest.approx(line.CLOCK_START + (5 + 2.75 + 5 * 4 + 2 * 6) * T)


def test_one_read_a_level_shortens_the_window_and_the_slow_settling():
    order, spans, stop = line.schedule([0, 1], LEVELS, T, reads=1, slow_settle=2.25)
    assert spans[0][1] == pytest.approx(line.CLOCK_START + line.START_CYCLES * T)
    for (_, index), (step, ready, end) in zip(order[1:], spans[1:]):
        assert ready - step == pytest.approx((2.25 if index == 0 else 1.25) * T)
    for step, ready, end in spans:
        assert end - ready == pytest.approx(1.75 * T)
    # after the first level, five levels of three cycles and the two slowest of four
    assert stop == pytest.approx(line.CLOCK_START + (5 + 1.75 + 5 * 3 + 2 * 4) * T)


def test_the_slowest_level_settles_longest_in_any_order_of_levels():
    for levels in (LEVELS, LEVELS[::-1]):
        order, spans, _ = line.schedule([3, 4], levels, T)
        slow = [levels[index] for (_, index), (step, ready, _) in zip(order, spans)
                if ready - step == pytest.approx(line.SLOW_SETTLE_CYCLES * T)]
        assert slow == [0.300, 0.300]


def test_steps_stay_clear_of_the_input_breakpoints():
    _, spans, _ = line.schedule(list(range(8)), LEVELS, T)
    for step, _, _ in spans[1:]:
        phase = (step - line.CLOCK_START) % T
        for corner in (0.0, line.CLOCK_EDGE, T / 2, T / 2 + line.CLOCK_EDGE, T):
            assert abs(phase - corner) > 20e-12
            assert abs(phase + line.CONTROL_RAMP - corner) > 20e-12


def test_schedule_refuses_bad_input():
    with pytest.raises(lm.MeasureError):
        line.schedule([0], [], T)
    with pytest.raises(lm.MeasureError):
        line.schedule([0], LEVELS, 0)
    with pytest.raises(lm.MeasureError):
        line.schedule([], LEVELS, T)
    with pytest.raises(lm.MeasureError):
        line.schedule([8], LEVELS, T)
    with pytest.raises(lm.MeasureError):
        line.schedule([3, 3], LEVELS, T)
    with pytest.raises(lm.MeasureError):
        line.schedule([3], LEVELS, T, reads=0)
    with pytest.raises(lm.MeasureError):
        line.schedule([3], LEVELS, T, slow_settle=1.0)


def test_sources_hold_each_band_and_level_over_its_span():
    vdd = 0.7
    bands = [0, 5, 6, 3]
    order, spans, _ = line.schedule(bands, LEVELS, T)
    text = line.control_sources(vdd, LEVELS, order, spans)
    for (band, index), (_, ready, end) in zip(order, spans):
        middle = (ready + end) / 2
        assert pwl_value(text, "vforce", middle) == pytest.approx(LEVELS[index])
        for bit in range(3):
            wanted = vdd * ((band >> bit) & 1)
            assert pwl_value(text, f"vband{bit}", ready) == pytest.approx(wanted)
            assert pwl_value(text, f"vband{bit}", end) == pytest.approx(wanted)
    assert text.startswith("vforce xcore.vctrl 0 pwl(")


def test_vctrl_moves_only_at_a_step():
    order, spans, _ = line.schedule([4], LEVELS, T)
    text = line.control_sources(0.7, LEVELS, order, spans)
    step = spans[2][0]
    assert pwl_value(text, "vforce", step - 1e-12) == pytest.approx(0.410)
    assert pwl_value(text, "vforce", step + line.CONTROL_RAMP) == pytest.approx(0.375)


# pair times
def test_pair_times_read_each_edge_to_the_next_tap():
    entries = [100e-12, 412.5e-12, 725e-12]
    exits = [180e-12, 492.5e-12, 805e-12]
    assert line.pair_times(entries, exits, T, 0.0, 1e-9) == pytest.approx([80e-12] * 3)


def test_pair_times_take_the_first_exit_after_the_entry():
    # the exit tap still carries the edge of the cycle before
    assert line.pair_times([400e-12], [300e-12, 480e-12], T, 0.0, 1e-9) == pytest.approx(
        [80e-12])


def test_pair_times_skip_edges_before_ready_and_after_end():
    entries = [100e-12, 412.5e-12, 725e-12, 1037.5e-12]
    exits = [180e-12, 492.5e-12, 805e-12, 1117.5e-12]
    # the first edge enters before ready, the last leaves after end
    assert line.pair_times(entries, exits, T, 200e-12, 1.1e-9) == pytest.approx(
        [80e-12, 80e-12])


def test_pair_times_read_none_where_an_edge_does_not_leave():
    assert line.pair_times([100e-12, 412.5e-12], [180e-12], T, 0.0, 2e-9) is None
    # an exit over a period later is no exit of this edge
    assert line.pair_times([100e-12], [420e-12], T, 0.0, 2e-9) is None


def test_an_edge_still_inside_at_the_end_belongs_to_the_next_level():
    assert line.pair_times([100e-12, 412.5e-12], [180e-12], T, 0.0, 600e-12) == pytest.approx(
        [80e-12])


# level delays
def test_known_delays_come_back_per_level():
    _, spans, stop = line.schedule([0], LEVELS, T)
    wanted = [250e-12, 270e-12, 290e-12, 340e-12]
    delays = line.level_delays(taps_for(wanted, spans), spans, T)
    assert delays == pytest.approx(wanted, abs=1e-15)


def test_known_delays_come_back_from_one_read_a_level():
    _, spans, stop = line.schedule([0], LEVELS, T, reads=1, slow_settle=2.25)
    wanted = [250e-12, 270e-12, 290e-12, 340e-12]
    delays = line.level_delays(taps_for(wanted, spans), spans, T, reads=1)
    assert delays == pytest.approx(wanted, abs=1e-15)
    # the schedule of two reads leaves one read too few in the shorter window
    with pytest.raises(lm.MeasureError, match="room"):
        line.level_delays(taps_for(wanted, spans), spans, T)


def test_one_read_takes_the_last_edge_and_cannot_see_an_unsettled_line():
    _, spans, stop = line.schedule([0], LEVELS, T)
    taps = taps_for([250e-12] * 4, spans)
    # every other edge reaches P8 2 ps later than the one before
    taps[4] = [edge + (2e-12 if index % 2 else 0.0) for index, edge in enumerate(taps[4])]
    assert line.level_delays(taps, spans, T) == [None] * 4
    single = line.level_delays(taps, spans, T, reads=1)
    assert all(delay in (pytest.approx(250e-12, abs=1e-15), pytest.approx(252e-12, abs=1e-15))
               for delay in single)


def test_delays_above_one_period_are_paired_with_their_own_edge():
    _, spans, stop = line.schedule([0], LEVELS, 250e-12)
    wanted = [380e-12, 400e-12, 420e-12, 450e-12]
    delays = line.level_delays(taps_for(wanted, spans, 250e-12), spans, 250e-12)
    assert delays == pytest.approx(wanted, abs=1e-15)


def test_swapped_p0_and_p8_do_not_read_as_a_delay():
    _, spans, stop = line.schedule([0], LEVELS, T)
    taps = taps_for([250e-12, 270e-12, 290e-12, 340e-12], spans)
    swapped = [taps[4], taps[3], taps[2], taps[1], taps[0]]
    with pytest.raises(lm.MeasureError):
        line.level_delays(swapped, spans, T)


def test_a_line_that_stops_at_the_slow_level_reads_none_there_only():
    _, spans, stop = line.schedule([0], LEVELS, T)
    taps = taps_for([250e-12, 270e-12, 290e-12, 340e-12], spans, stop_at=spans[3][0])
    delays = line.level_delays(taps, spans, T)
    assert delays[:3] == pytest.approx([250e-12, 270e-12, 290e-12], abs=1e-15)
    assert delays[3] is None


def test_an_edge_that_stops_after_its_span_belongs_to_the_next_level():
    _, spans, stop = line.schedule([0], LEVELS, T)
    # the last edge to leave in the third span passes P4 only after the step
    taps = taps_for([250e-12, 270e-12, 290e-12, 340e-12], spans, stop_at=spans[3][0] - T)
    delays = line.level_delays(taps, spans, T)
    assert delays[2] == pytest.approx(290e-12, abs=1e-15)
    assert delays[3] is None


def test_a_delay_that_keeps_moving_reads_none():
    _, spans, stop = line.schedule([0], LEVELS, T)
    taps = taps_for([250e-12] * 4, spans)
    # every other edge reaches P8 2 ps later than the one before
    taps[4] = [edge + (2e-12 if index % 2 else 0.0) for index, edge in enumerate(taps[4])]
    delays = line.level_delays(taps, spans, T)
    assert delays == [None] * 4


def test_p0_off_the_input_period_reads_none():
    _, spans, stop = line.schedule([0], LEVELS, T)
    taps = taps_for([250e-12] * 4, spans)
    late = [edge for edge in taps[0] if spans[2][1] <= edge < spans[2][2]][1]
    taps[0] = [edge for edge in taps[0] if edge != late]
    delays = line.level_delays(taps, spans, T)
    assert delays[2] is None
    assert delays[3] == pytest.approx(250e-12, abs=1e-15)


def test_a_read_over_two_periods_is_an_error():
    _, spans, stop = line.schedule([0], LEVELS, 250e-12)
    # each pair takes 0.6 T and fits the window, the whole line 2.4 T
    taps = taps_for([600e-12] * 4, spans, 250e-12)
    with pytest.raises(lm.MeasureError, match="periods"):
        line.level_delays(taps, spans, 250e-12)


def test_a_pair_slower_than_the_window_allows_is_an_error():
    _, spans, stop = line.schedule([0], LEVELS, T)
    # P6 edges come 10 ps before each ready time and take 0.8 T to P8, so the second
    # edge after ready leaves the pair 0.02 T after the window ends
    taps = taps_for([250e-12] * 4, spans, first=line.CLOCK_START + T - 10e-12 - 187.5e-12)
    taps[4] = [edge - 62.5e-12 + 0.8 * T for edge in taps[4]]
    with pytest.raises(lm.MeasureError, match="room"):
        line.level_delays(taps, spans, T)


def test_level_delays_need_both_ends_and_a_period():
    _, spans, stop = line.schedule([0], LEVELS, T)
    with pytest.raises(lm.MeasureError):
        line.level_delays([[1e-10]], spans, T)
    with pytest.raises(lm.MeasureError):
        line.level_delays([[1e-10], [2e-10]], spans, -T)


# tap edges
def table_with(delay, vreg=0.6, period=T, cycles=6, step=1e-12):
    """Square taps with 10 ps ramps, each tap a quarter of delay after the one before."""
    time = [index * step for index in range(int(cycles * period / step))]
    table = {"time": time, "v(xcore.vreg)": [vreg] * len(time)}
    for position, tap in enumerate(line.TAPS):
        offset = 100e-12 + position * delay / 4
        values = []
        for moment in time:
            phase = (moment - offset) % period
            if moment < offset:
                level = 0.0
            elif phase < 10e-12:
                level = phase / 10e-12
            elif phase < period / 2:
                level = 1.0
            elif phase < period / 2 + 10e-12:
                level = 1.0 - (phase - period / 2) / 10e-12
            else:
                level = 0.0
            values.append(vreg * level)
        table[f"v(xcore.{tap})"] = values
    return table


def test_tap_edges_are_rising_edges_at_half_vreg():
    taps = line.tap_edges(table_with(300e-12))
    assert taps[0][0] == pytest.approx(105e-12, abs=1e-15)
    assert taps[4][0] == pytest.approx(405e-12, abs=1e-15)
    assert taps[4][1] - taps[4][0] == pytest.approx(T, abs=1e-15)


def test_tap_edges_fail_with_the_regulator_off():
    with pytest.raises(lm.MeasureError):
        line.tap_edges(table_with(300e-12, vreg=0.05))


# files and set-up
def test_a_garbled_or_missing_file_fails():
    with pytest.raises(lm.MeasureError):
        lm.read_table(os.path.join(CASES, "wrdata_garbled.txt"), ["time"])
    with pytest.raises(lm.MeasureError):
        lm.read_table(os.path.join(CASES, "no_such_file.txt"), line.COLUMNS)


def test_a_run_without_the_walked_taps_fails():
    with pytest.raises(lm.MeasureError):
        lm.read_table(os.path.join(CASES, "wrdata_good.txt"), line.COLUMNS)


def test_line_table_needs_the_signoff_files(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(lm.MeasureError):
        line.line_table(str(tmp_path), 0.7, [0], [3 / 7], 3.2e9)


def test_line_table_refuses_a_band_out_of_range(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(lm.MeasureError):
        line.line_table(str(tmp_path), 0.7, [8], [3 / 7], 3.2e9)


# fallback to the finer step
def test_a_run_that_stops_on_the_step_is_repeated_with_the_next_deck(monkeypatch, tmp_path):
    calls = []

    def fake_run(folder, name, text):
        calls.append((name, text))
        if len(calls) == 1:
            raise lm.MeasureError("doAnalyses: TRAN:  Timestep too small; time = 4.5e-09")
        return "", 0.0

    monkeypatch.setattr(line.spicerun, "run", fake_run)
    place, _ = line.simulate(str(tmp_path), "line_b0", ["coarse", "fine"])
    assert [text for _, text in calls] == ["coarse", "fine"]
    assert place == "line_b0_fine1"


def test_any_other_failure_is_not_repeated(monkeypatch, tmp_path):
    calls = []

    def fake_run(folder, name, text):
        calls.append(text)
        raise lm.MeasureError("ngspice exit 1")

    monkeypatch.setattr(line.spicerun, "run", fake_run)
    with pytest.raises(lm.MeasureError):
        line.simulate(str(tmp_path), "line_b0", ["coarse", "fine"])
    assert calls == ["coarse"]


def test_the_last_deck_stopping_fails(monkeypatch, tmp_path):
    def fake_run(folder, name, text):
        raise lm.MeasureError("Timestep too small")

    monkeypatch.setattr(line.spicerun, "run", fake_run)
    with pytest.raises(lm.MeasureError):
        line.simulate(str(tmp_path), "line_b0", ["coarse", "fine"])


def test_the_fine_deck_has_the_finer_step(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    coarse = line.deck("t", 0.7, T, "", 1e-9, "")
    fine = line.deck("t", 0.7, T, "", 1e-9, "", line.FINE_STEPS_PER_CYCLE)
    assert f".tran 1e-12 1e-09 0 {T / line.STEPS_PER_CYCLE:.4g}" in coarse
    assert f".tran 1e-12 1e-09 0 {T / line.FINE_STEPS_PER_CYCLE:.4g}" in fine


def fake_table(monkeypatch, decks, delays=None):
    """line_table with ngspice and the waveform left out: each run is
    recorded in decks, and every level reads delays (a function of the span's position
    in its run) or 100 ps."""
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def fake_simulate(folder, name, texts):
        decks.append((name, texts))
        return name, 0.0

    monkeypatch.setattr(line, "simulate", fake_simulate)
    monkeypatch.setattr(line, "circuit", lambda: "* blocks\n")
    monkeypatch.setattr(line.lm, "read_table", lambda path, columns: {})
    monkeypatch.setattr(line, "tap_edges", lambda table: [])
    monkeypatch.setattr(line, "level_delays", lambda taps, spans, period, reads: [
        delays(position) if delays else 1e-10 for position in range(len(spans))])


def test_bands_run_four_a_deck(monkeypatch, tmp_path):
    decks = []
    # each run reads levels fastest first: 0.45, then 0.3, in each band
    fake_table(monkeypatch, decks, delays=lambda position: (200 + position) * 1e-12)
    rows, _ = line.line_table(str(tmp_path), 0.7, [5, 2, 7, 1, 4], [3 / 7, 9 / 14], 3.2e9)
    assert sorted(name for name, _ in decks) == ["line_3g20_b4", "line_3g20_b5271"]
    texts = dict(decks)["line_3g20_b5271"]
    assert "vband0 band0 0 pwl(" in texts[0] and "vforce xcore.vctrl 0 pwl(" in texts[0]
    assert [(band, round(vctrl, 4), round(delay * 1e12)) for band, vctrl, delay in rows] == [
        (5, 0.3, 201), (5, 0.45, 200), (2, 0.3, 203), (2, 0.45, 202),
        (7, 0.3, 205), (7, 0.45, 204), (1, 0.3, 207), (1, 0.45, 206),
        (4, 0.3, 201), (4, 0.45, 200)]


def test_the_model_schedule_reaches_the_deck(monkeypatch, tmp_path):
    decks = []
    fake_table(monkeypatch, decks)
    line.line_table(str(tmp_path), 0.7, [3], [3 / 7, 9 / 14], 3.2e9)
    line.line_table(str(tmp_path), 0.7, [4], [3 / 7, 9 / 14], 3.2e9, 1, 2.25)
    stops = {name: float(texts[0].split(".tran 1e-12 ")[1].split()[0]) for name, texts in decks}
    # two levels: the first from the DC point, the slow one after its own settling
    assert stops["line_3g20_b3"] == pytest.approx(
        line.CLOCK_START + (5 + 2.75 + 3.25 + 2.75) * T, rel=1e-5)
    assert stops["line_3g20_b4"] == pytest.approx(
        line.CLOCK_START + (5 + 1.75 + 2.25 + 1.75) * T, rel=1e-5)


def test_workers_bound_the_runs_at_once(monkeypatch, tmp_path):
    import threading
    import time
    decks = []
    fake_table(monkeypatch, decks)
    running, most = [0], [0]
    lock = threading.Lock()

    def slow_simulate(folder, name, texts):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return name, 0.0

    monkeypatch.setattr(line, "simulate", slow_simulate)
    line.line_table(str(tmp_path), 0.7, range(8), [3 / 7], 3.2e9, workers=1)
    assert most[0] == 1
    line.line_table(str(tmp_path), 0.7, range(8), [3 / 7], 3.2e9)
    assert most[0] == 2


def test_every_run_has_its_finer_retry(monkeypatch, tmp_path):
    decks = []
    fake_table(monkeypatch, decks)
    rows, _ = line.line_table(str(tmp_path), 0.7, [7], [3 / 7, 9 / 14], 4.0e9)
    [(_, texts)] = decks
    assert f"0 {250e-12 / line.STEPS_PER_CYCLE:.4g}\n" in texts[0]
    assert f"0 {250e-12 / line.FINE_STEPS_PER_CYCLE:.4g}\n" in texts[1]
    assert len(rows) == 2


def test_chunks_keep_the_band_order():
    assert line.chunks([0, 1, 2, 3, 4]) == [[0, 1, 2, 3], [4]]
    assert line.chunks(list(range(8))) == [[0, 1, 2, 3], [4, 5, 6, 7]]
    assert line.chunks([7]) == [[7]]


# netlist of the line run
def blocks_netlist(tmp_path, monkeypatch, text=None):
    if text is None:
        text = "".join(open(os.path.join(ROOT, "spice", f"{block}.sp")).read() + "\n"
                       for block in ("receiver", "delay_line", "phase_detector", "charge_pump",
                                     "false_lock_detector", "interpolator", "divider",
                                     "regulator"))
    path = tmp_path / "cells.spice"
    path.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))


def lines_of(text, cell, first):
    """Names of the lines in subcircuit cell whose name starts with first ("x" or "n")."""
    found = []
    inside = False
    for words, _ in line.logical_lines(text):
        if words[:1] == [".subckt"]:
            inside = words[1] == cell
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith(first):
            found.append(words[0])
    return found


def instances(text, cell):
    return lines_of(text, cell, "x")


def test_the_line_run_leaves_out_the_pump_and_the_ckdiv_register(tmp_path, monkeypatch):
    blocks_netlist(tmp_path, monkeypatch)
    text = line.circuit()
    assert instances(text, "false_lock_detector") == ["xen"] + [f"xs{k}" for k in range(1, 9)]
    assert "xpump" not in instances(text, "dll_core")
    assert instances(text, "dll_core") == ["xregulator", "xreceiver", "xdivider", "xline",
                                           "xdetector", "xfalselock", "xinterp"]
    # the pump's own subcircuit stays defined, and so does every tap's sampler
    assert ".subckt charge_pump " in text
    assert text.count("false_lock_detector_sampler\n") >= 8


def devices(text, cell):
    return lines_of(text, cell, "n")


def test_the_line_run_keeps_the_taps_loads(tmp_path, monkeypatch):
    blocks_netlist(tmp_path, monkeypatch)
    text = line.circuit()
    # each sampler keeps its tap's five inverters, the detector its two input buffers
    assert devices(text, "false_lock_detector_sampler") == [
        f"n{kind}_t{k}" for k in range(1, 6) for kind in "pn"]
    assert instances(text, "phase_detector") == ["xin0", "xin8"]
    assert devices(text, "phase_detector") == []
    assert len(devices(text, "phase_detector_input")) == 6
    # the interpolator and the line stay whole
    full = "".join(open(os.path.join(ROOT, "spice", f"{block}.sp")).read()
                   for block in ("interpolator", "delay_line"))
    for cell in ("interpolator", "interpolator_unit", "delay_line_stage", "delay_line_tap"):
        assert devices(text, cell) == devices(full, cell)


CHAIN = """.subckt false_lock_detector_sampler TAP CK Q QB VREG VSS
Np_1 a TAP VREG VREG pmos_slvt l=20n nfin=1
Nn_1 a TAP VSS VSS nmos_slvt l=20n nfin=1
Np_2 b a VREG VREG pmos_slvt l=20n nfin=1
Nn_2 b a VSS VSS nmos_slvt l=20n nfin=1
Nn_side x b tail VSS nmos_slvt l=20n nfin=2
Nn_tail tail CK VSS VSS nmos_slvt l=20n nfin=2
Np_load x x VREG VREG pmos_slvt l=20n nfin=1
Cw_a a VSS 1f
.ends false_lock_detector_sampler
"""


def test_a_sampler_keeps_its_inverter_chain_alone():
    kept = line.keep_lines(CHAIN, lambda name: name.startswith("false_lock_detector_sampler"),
                           line.inverter_chain, "decision", 3)
    assert devices(kept, "false_lock_detector_sampler") == ["np_1", "nn_1", "np_2", "nn_2"]
    assert "Cw_a a VSS 1f" in kept
    # a device gated by the chain that is not half of an inverter stops it there
    assert "Nn_side" not in kept


def test_a_sampler_that_loses_another_count_fails():
    with pytest.raises(lm.MeasureError, match="not 2"):
        line.keep_lines(CHAIN, lambda name: name.startswith("false_lock_detector_sampler"),
                        line.inverter_chain, "decision", 2)
    with pytest.raises(lm.MeasureError, match="no subcircuit"):
        line.sampler_inputs(CHAIN.replace("false_lock_detector_sampler", "other"))


def test_a_detector_without_its_input_buffers_fails():
    text = (".subckt phase_detector P0 P8 VDD VSS\nNn_a a P0 VSS VSS nmos_slvt nfin=1\n"
            ".ends phase_detector\n")
    with pytest.raises(lm.MeasureError, match="not 71"):
        line.detector_inputs(text)


def test_continuation_lines_go_with_their_instance():
    text = (".subckt dll_core a b\nXpump a b\n+ charge_pump\nXline a b\n+ delay_line\n"
            ".ends dll_core\n")
    kept = line.drop_instances(text, "dll_core", lambda nets, cell: cell == "charge_pump",
                               "pumps", 1)
    assert kept == ".subckt dll_core a b\nXline a b\n+ delay_line\n.ends dll_core\n"


def test_a_netlist_without_the_register_fails(tmp_path, monkeypatch):
    blocks_netlist(tmp_path, monkeypatch, ".subckt false_lock_detector a b\n"
                   "xs1 a b false_lock_detector_sampler\n.ends false_lock_detector\n")
    with pytest.raises(lm.MeasureError, match="not 8"):
        line.circuit()


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_such_cells.spice"))
    with pytest.raises(lm.MeasureError):
        line.circuit()


def test_line_ends_at_the_detector_buffer():
    # the loop locks P8D - P0, so the walk starts at P0 and ends at P8D
    assert line.TAPS[0] == "p0" and line.TAPS[-1] == "p8d"
    assert "v(xcore.p8d)" in line.COLUMNS and "v(xcore.p8)" not in line.COLUMNS
