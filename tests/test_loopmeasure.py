import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeasure as lm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
T = 250e-12


def clock(delay, period=T, cycles=12, step=1e-12, swing=0.6, edge=20e-12):
    """Trapezoid clock sampled every step, first rising edge at delay (its 50% point)."""
    time, value = [], []
    count = int(cycles * period / step)
    for index in range(count):
        t = index * step
        phase = (t - delay + edge / 2) % period
        if t < delay - edge / 2:
            level = 0.0
        elif phase < edge:
            level = phase / edge
        elif phase < period / 2:
            level = 1.0
        elif phase < period / 2 + edge:
            level = 1.0 - (phase - period / 2) / edge
        else:
            level = 0.0
        time.append(t)
        value.append(swing * level)
    return time, value


# crossings
def test_rising_edges_land_on_known_times():
    time, value = clock(delay=37e-12)
    edges = lm.crossings(time, value, 0.3)
    assert len(edges) == 12
    for index, edge in enumerate(edges):
        assert edge == pytest.approx(37e-12 + index * T, abs=1e-15)


def test_falling_edges_are_not_rising_edges():
    time, value = clock(delay=37e-12)
    falling = lm.crossings(time, value, 0.3, rising=False)
    assert falling[0] == pytest.approx(37e-12 + T / 2, abs=1e-15)
    rising = lm.crossings(time, value, 0.3)
    assert all(abs(f - r) > T / 4 for f, r in zip(falling, rising))


def test_crossing_level_is_respected():
    time, value = clock(delay=50e-12)
    low = lm.crossings(time, value, 0.15)[0]
    high = lm.crossings(time, value, 0.45)[0]
    # the 20 ps ramp over 0.6 V passes 0.15 V and 0.45 V 10 ps apart
    assert high - low == pytest.approx(10e-12, abs=1e-15)


def test_too_short_waveform_fails():
    with pytest.raises(lm.MeasureError):
        lm.crossings([0.0], [0.0], 0.3)
    with pytest.raises(lm.MeasureError):
        lm.crossings([0.0, 1.0], [0.0], 0.3)


# cycle errors
@pytest.mark.parametrize("error", [3e-12, -3e-12, 6e-12])
def test_cycle_error_has_size_and_sign(error):
    p0 = [index * T for index in range(10)]
    p8 = [t + T + error for t in p0]
    errors = lm.cycle_errors(p0, p8, T)
    assert len(errors) == 10
    assert all(value == pytest.approx(error, abs=1e-16) for _, value in errors)


def test_cycle_error_pairs_with_the_earlier_reference_edge():
    # a line one period and 5 ps long must not read as -245 ps or as +5 ps against the same edge
    p0 = [index * T for index in range(6)]
    p8 = [t + T + 5e-12 for t in p0]
    assert lm.cycle_errors(p0, p8, T)[2][1] == pytest.approx(5e-12, abs=1e-16)


def test_cycle_error_drops_edges_with_no_partner():
    p0 = [index * T for index in range(4)]
    errors = lm.cycle_errors(p0, [10 * T], T)
    assert errors == []


# power
def test_average_power_of_a_known_current():
    time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    current = [1e-3, 1e-3, 3e-3, 3e-3, 1e-3]
    # 1 to 3 ns: 2 mA mean from the two ramps and the flat top
    assert lm.average_power(time, current, 0.7, 1e-9, 3e-9) == pytest.approx(0.7 * 2.5e-3)
    assert lm.average_power(time, current, 0.7, 0.0, 1e-9) == pytest.approx(0.7e-3)


def test_power_window_outside_the_run_fails():
    with pytest.raises(lm.MeasureError):
        lm.average_power([0.0, 1e-9], [1.0, 1.0], 0.7, 0.0, 2e-9)
    with pytest.raises(lm.MeasureError):
        lm.average_power([0.0, 1e-9], [1.0, 1.0], 0.7, 5e-10, 5e-10)


# lock decision
def errors_of(values):
    return [(index * T, value) for index, value in enumerate(values)]


WINDOW = (0.30, 0.50)


def test_settled_loop_is_locked():
    locked, static, spread, _ = lm.lock_decision(errors_of([2e-12] * 40), [0.4] * 50, T, WINDOW)
    assert locked
    assert static == pytest.approx(2e-12)
    assert spread == pytest.approx(0.0)


def test_static_error_is_the_mean_of_the_last_cycles_only():
    values = [40e-12] * 8 + [1e-12] * 16 + [2e-12] * 16
    locked, static, _, _ = lm.lock_decision(errors_of(values), [0.4], T, WINDOW)
    assert static == pytest.approx(1.5e-12)
    assert not locked  # 1 ps peak to peak is not less than 1 ps


def test_moving_error_is_not_locked():
    values = [0.0] * 31 + [1.2e-12]
    assert not lm.lock_decision(errors_of(values), [0.4], T, WINDOW)[0]


@pytest.mark.parametrize("order", [(-16e-12, 0.0), (0.0, -16e-12)])
def test_worst_error_is_found_in_either_order(order):
    values = [0.0] * 30 + list(order)
    locked, _, _, worst = lm.lock_decision(errors_of(values), [0.4], T, WINDOW)
    assert worst == pytest.approx(-16e-12)
    assert not locked  # T/16 is 15.6 ps


def test_error_beyond_a_sixteenth_of_the_period_is_not_locked():
    assert not lm.lock_decision(errors_of([16e-12] * 32), [0.4], T, WINDOW)[0]
    assert lm.lock_decision(errors_of([15e-12] * 32), [0.4], T, WINDOW)[0]


@pytest.mark.parametrize("vctrl", [[0.29, 0.4], [0.4, 0.51]])
def test_vctrl_outside_the_window_is_not_locked(vctrl):
    assert not lm.lock_decision(errors_of([0.0] * 32), vctrl, T, WINDOW)[0]


def test_too_few_cycles_fails():
    with pytest.raises(lm.MeasureError):
        lm.lock_decision(errors_of([0.0] * 31), [0.4], T, WINDOW)
    with pytest.raises(lm.MeasureError):
        lm.lock_decision(errors_of([0.0] * 32), [], T, WINDOW)


# wrdata files
def test_table_reads_a_good_file():
    table = lm.read_table(os.path.join(CASES, "wrdata_good.txt"), ["time", "v(p0)"])
    assert table["v(p0)"][2] == pytest.approx(0.3)
    assert len(table["time"]) == 4


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt",
                                  "wrdata_nan.txt", "wrdata_time_back.txt", "no_such_file.txt"])
def test_bad_table_fails(name):
    with pytest.raises(lm.MeasureError):
        lm.read_table(os.path.join(CASES, name), ["time", "v(p0)"])


def test_missing_column_fails():
    with pytest.raises(lm.MeasureError):
        lm.read_table(os.path.join(CASES, "wrdata_good.txt"), ["time", "v(vctrl)"])


# line delay and band choice
def test_line_delays_pair_in_order():
    p0 = [100e-12 + index * T for index in range(5)]
    p8 = [t + 280e-12 for t in p0]
    assert lm.line_delays(p0, p8) == pytest.approx([280e-12] * 5, abs=1e-16)


def test_line_delay_with_p8_first_fails():
    with pytest.raises(lm.MeasureError):
        lm.line_delays([100e-12, 350e-12], [50e-12, 300e-12])
    with pytest.raises(lm.MeasureError):
        lm.line_delays([100e-12], [200e-12])


def test_interpolated_control_lands_between_and_beyond():
    points = [(0.50, 240e-12), (0.40, 280e-12)]
    assert lm.interpolate_control(points, 260e-12) == pytest.approx(0.45)
    assert lm.interpolate_control(points, 300e-12) == pytest.approx(0.35)
    assert lm.interpolate_control(list(reversed(points)), 260e-12) == pytest.approx(0.45)
    with pytest.raises(lm.MeasureError):
        lm.interpolate_control([(0.5, 1e-12), (0.4, 1e-12)], 2e-12)


FAST_EDGE = [200e-12, 215e-12, 231e-12, 247e-12, 263e-12, 279e-12, 296e-12, 313e-12]


@pytest.mark.parametrize("period,band", [(250e-12, 3), (247e-12, 3), (246e-12, 2),
                                         (312.5e-12, 6), (400e-12, 7), (200e-12, 0)])
def test_band_search_keeps_the_slowest_band_that_reaches(period, band):
    assert lm.band_search(lambda code: FAST_EDGE[code], period) == band


def test_band_search_fails_when_band_zero_is_too_slow():
    assert lm.band_search(lambda code: FAST_EDGE[code], 190e-12) is None


def test_band_search_runs_a_binary_search():
    visited = []
    def delay(code):
        visited.append(code)
        return FAST_EDGE[code]
    lm.band_search(delay, 250e-12)
    assert visited == [4, 2, 3, 3]


# ngspice logs
def test_clean_log_passes():
    text = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n1\nNo. of Data Rows : 400\n"
    assert lm.log_failure(text) is None


@pytest.mark.parametrize("line", ["Error: Could not find include file spice/x.sp",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "run simulation(s) aborted",
                                  "Error: no such vector v(xcore.p9)"])
def test_failed_log_is_caught(line):
    assert lm.log_failure("Circuit: loop\n" + line + "\n") == line


# settling fit of the behavioural loop
import behavioural_summary as bs  # noqa: E402


@pytest.mark.parametrize("gain", [0.05, 0.10])
def test_settling_fit_recovers_the_cycle_gain(gain):
    errors = [(index * T, 30e-12 * (1 - gain) ** index) for index in range(80)]
    fitted, bandwidth = bs.settling(errors, T)
    assert fitted == pytest.approx(gain, rel=1e-6)
    assert bandwidth == pytest.approx(-math.log(1 - gain) / T / (2 * math.pi), rel=1e-6)


def test_settling_fit_works_for_negative_errors():
    errors = [(index * T, -30e-12 * 0.9 ** index) for index in range(80)]
    assert bs.settling(errors, T)[0] == pytest.approx(0.1, rel=1e-6)


def test_growing_error_fails_the_fit():
    errors = [(index * T, 2e-12 * 1.1 ** index) for index in range(30)]
    with pytest.raises(lm.MeasureError):
        bs.settling(errors, T)


# preset levels
def test_preset_inside_its_tolerance_passes():
    lm.check_preset("search", 0.405, 0.41, 10e-3)
    lm.check_preset("search", 0.415, 0.41, 10e-3)


@pytest.mark.parametrize("level", [0.4375, 0.3825, float("nan")])
def test_preset_off_its_level_fails(level):
    with pytest.raises(lm.MeasureError):
        lm.check_preset("search", level, 0.41, 10e-3)


# FLD pattern and window flags
def taps_at(ratio):
    """FLD1..FLD8 for a line of delay ratio * T, tap k high in the second half of the period."""
    taps = []
    for k in range(1, 9):
        phase = (k * ratio / 8) % 1.0
        taps.append(1 if phase >= 0.5 else 0)
    return taps


@pytest.mark.parametrize("taps", [
    [0, 0, 0, 0, 1, 1, 1, 0],
    [0, 0, 0, 1, 1, 1, 1, 1],
    [0, 0, 0, 0, 0, 1, 1, 1],
    [0, 0, 1, 1, 1, 1, 1, 0],
])
def test_correct_lock_patterns_pass(taps):
    assert lm.lock_pattern(taps)


@pytest.mark.parametrize("ratio", [0.95, 1.0, 1.05, 0.75])
def test_delays_near_one_period_read_as_lock(ratio):
    assert lm.lock_pattern(taps_at(ratio))


@pytest.mark.parametrize("ratio", [2.0, 1.25, 0.5, 1.5, 1.9])
def test_delays_away_from_one_period_fail(ratio):
    assert not lm.lock_pattern(taps_at(ratio))


def test_two_period_lock_fails_on_its_second_step():
    # at 2T taps 2 and 6 sit on the sampling edge; read low and high they leave taps 1, 2, 6
    # and 7 looking right, and only the second step gives the lock away
    taps = [0, 0, 1, 0, 0, 1, 1, 0]
    assert lm.low_to_high_steps(taps) == 2
    assert not lm.lock_pattern(taps)
    assert not lm.lock_pattern(taps_at(2.0))


def test_swapped_tap_order_fails():
    assert not lm.lock_pattern(list(reversed([0, 0, 0, 0, 1, 1, 1, 0])))
    assert not lm.lock_pattern(list(reversed([0, 0, 0, 1, 1, 1, 1, 1])))


@pytest.mark.parametrize("taps", [
    [0, 0, 0, 0, 1, 1, 0, 0],
    [1, 0, 0, 0, 1, 1, 1, 0],
    [0, 1, 0, 0, 1, 1, 1, 0],
    [0, 0, 0, 0, 0, 0, 1, 1],
    [0, 0, 0, 0, 0, 0, 0, 0],
    [1, 1, 1, 1, 1, 1, 1, 1],
    [0, 0, 0, None, 1, 1, 1, 0],
])
def test_wrong_or_undecided_patterns_fail(taps):
    assert not lm.lock_pattern(taps)


def test_pattern_of_wrong_length_fails():
    with pytest.raises(lm.MeasureError):
        lm.lock_pattern([0, 0, 0, 1, 1, 1, 1])


def test_logic_levels():
    assert lm.logic_level(0.70, 0.7) == 1
    assert lm.logic_level(0.47, 0.7) == 1
    assert lm.logic_level(0.23, 0.7) == 0
    assert lm.logic_level(0.35, 0.7) is None


@pytest.mark.parametrize("vhi,vlo,low", [(0, 0, True), (1, 0, False), (0, 1, False),
                                         (None, 0, False), (0, None, False)])
def test_window_flags(vhi, vlo, low):
    assert lm.window_low(vhi, vlo) == low


VDD = 0.7
CKDIV = 8 * T


def flag_table(taps_of_edge, vhi_of_edge=lambda n: 0, vlo_of_edge=lambda n: 0, edges=6,
               late=30e-12, stop_after=None):
    """CKDIV from t = 0 with rising edges at (n + 0.5) CKDIV; each flag takes edge n's value
    `late` after edge n - 1, as a flip-flop clocked by CKDIV would present it at edge n."""
    step = 5e-12
    table = {"time": [], "v(ckdiv)": [], "v(vhi)": [], "v(vlo)": []}
    table.update({f"v(fld{k})": [] for k in range(1, 9)})
    count = int((edges + 1) * CKDIV / step)
    for index in range(count):
        t = index * step
        cycle = int(t // CKDIV)
        running = stop_after is None or cycle < stop_after
        high = running and (t % CKDIV) >= CKDIV / 2
        table["time"].append(t)
        table["v(ckdiv)"].append(VDD if high else 0.0)
        # edge n lies at (n + 0.5) CKDIV; its value is presented from (n - 0.5) CKDIV + late
        edge = math.floor((t - late) / CKDIV + 0.5)
        taps = taps_of_edge(edge)
        for k in range(8):
            table[f"v(fld{k + 1})"].append(VDD * taps[k])
        table["v(vhi)"].append(VDD * vhi_of_edge(edge))
        table["v(vlo)"].append(VDD * vlo_of_edge(edge))
    return table


LOCK = [0, 0, 0, 0, 1, 1, 1, 0]
WRONG = [0, 0, 1, 0, 0, 1, 1, 0]


def test_hold_flags_count_the_edges_and_pass_a_clean_hold():
    table = flag_table(lambda n: LOCK)
    flags = lm.hold_flags(table, VDD, 0.0, 4 * CKDIV, 10e-12, CKDIV)
    assert flags.count == 4
    assert flags.pattern_passes == 4 and flags.window_passes == 4
    assert flags.passed()


def test_hold_flags_read_just_before_the_rising_edge():
    # edge 2 reads WRONG; the flag changes 30 ps after edge 1, so edge 2 sees it and edge 1 not
    table = flag_table(lambda n: WRONG if n == 2 else LOCK)
    flags = lm.hold_flags(table, VDD, 0.0, 4 * CKDIV, 10e-12, CKDIV)
    assert [lm.lock_pattern(sample.taps) for sample in flags.samples] == [True, True, False, True]
    assert flags.pattern_passes == 3
    assert not flags.passed()


def test_hold_flags_ignore_falling_edges():
    # a flag high only around the falling edges must never be read
    table = flag_table(lambda n: LOCK)
    for index, t in enumerate(table["time"]):
        if abs((t % CKDIV) - CKDIV) < 40e-12 or (t % CKDIV) < 40e-12:
            table["v(vhi)"][index] = VDD
    flags = lm.hold_flags(table, VDD, 0.0, 4 * CKDIV, 10e-12, CKDIV)
    assert flags.window_passes == 4


@pytest.mark.parametrize("name", ["vhi", "vlo"])
def test_one_window_flag_fails_its_edge(name):
    high = lambda n: 1 if n == 3 else 0  # noqa: E731
    low = lambda n: 0  # noqa: E731
    table = flag_table(lambda n: LOCK, *((high, low) if name == "vhi" else (low, high)))
    flags = lm.hold_flags(table, VDD, 0.0, 4 * CKDIV, 10e-12, CKDIV)
    assert flags.pattern_passes == 4
    assert flags.window_passes == 3
    assert not flags.passed()


def test_swapped_fld_columns_fail():
    table = flag_table(lambda n: LOCK)
    for k in range(1, 5):
        table[f"v(fld{k})"], table[f"v(fld{9 - k})"] = table[f"v(fld{9 - k})"], table[f"v(fld{k})"]
    flags = lm.hold_flags(table, VDD, 0.0, 4 * CKDIV, 10e-12, CKDIV)
    assert flags.pattern_passes == 0
    assert not flags.passed()


def test_two_period_pattern_fails_the_hold():
    table = flag_table(lambda n: [0, 0, 1, 0, 0, 1, 1, 0])
    assert not lm.hold_flags(table, VDD, 0.0, 4 * CKDIV, 10e-12, CKDIV).passed()


def test_stopped_divider_fails_the_hold():
    table = flag_table(lambda n: LOCK, stop_after=2)
    flags = lm.hold_flags(table, VDD, 0.0, 4 * CKDIV, 10e-12, CKDIV)
    assert flags.count == 2
    assert flags.pattern_passes == 2
    assert not flags.passed()


def test_mid_rail_flag_fails_its_edge():
    table = flag_table(lambda n: LOCK)
    table["v(fld6)"] = [VDD / 2] * len(table["time"])
    flags = lm.hold_flags(table, VDD, 0.0, 4 * CKDIV, 10e-12, CKDIV)
    assert flags.pattern_passes == 0


@pytest.mark.parametrize("column", ["v(fld5)", "v(vlo)", "v(ckdiv)"])
def test_missing_flag_column_fails(column):
    table = flag_table(lambda n: LOCK)
    del table[column]
    with pytest.raises(lm.MeasureError):
        lm.hold_flags(table, VDD, 0.0, 4 * CKDIV, 10e-12, CKDIV)


def test_empty_hold_span_fails():
    table = flag_table(lambda n: LOCK)
    with pytest.raises(lm.MeasureError):
        lm.hold_flags(table, VDD, 2e-9, 2e-9, 10e-12, CKDIV)


def test_value_at_interpolates_and_refuses_outside():
    assert lm.value_at([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 1.5) == pytest.approx(0.5)
    with pytest.raises(lm.MeasureError):
        lm.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


# settling fit span
def settling(tau, start_error, settled=0.0, cycles=80, period=T):
    return [(k * period, settled + start_error * math.exp(-k * period / tau)) for k in range(cycles)]


@pytest.mark.parametrize("start_error", [12e-12, -12e-12])
def test_fit_span_ends_at_a_tenth_of_the_start_distance(start_error):
    rows = settling(3.6e-9, start_error, settled=-2e-12)
    start, stop = lm.fit_span(rows, -2e-12, 1e-9, 0.3e-12, 0.1)
    assert start == pytest.approx(1e-9)
    # a tenth of the distance is 2.3 time constants after the start
    assert stop == pytest.approx(1e-9 + 3.6e-9 * math.log(10), abs=T)


def test_fit_span_stops_at_the_floor_for_a_small_step():
    rows = settling(3.6e-9, 2e-12)
    start, stop = lm.fit_span(rows, 0.0, 0.0, 0.5e-12, 0.1)
    assert stop == pytest.approx(3.6e-9 * math.log(4), abs=T)


def test_fit_span_stops_before_a_sign_change():
    rows = [(k * T, 10e-12 - k * 1e-12) for k in range(20)]
    _, stop = lm.fit_span(rows, 0.0, 0.0, 0.1e-12, 0.01)
    assert stop == pytest.approx(9 * T)


def test_fit_span_of_a_settled_loop_fails():
    with pytest.raises(lm.MeasureError):
        lm.fit_span(settling(3.6e-9, 0.2e-12), 0.0, 0.0, 0.3e-12, 0.1)
    with pytest.raises(lm.MeasureError):
        lm.fit_span(settling(3.6e-9, 12e-12, cycles=5), 0.0, 10e-9, 0.3e-12, 0.1)


def test_fit_span_with_too_few_rows_fails():
    rows = settling(0.2e-9, 12e-12)
    with pytest.raises(lm.MeasureError):
        lm.fit_span(rows, 0.0, 0.0, 0.3e-12, 0.1)


# operating point from the log
def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_operating_point_reads_nodes_and_leaves_branches_out():
    voltages = lm.operating_point(read_case("op_good.log"))
    assert voltages["xcore.vreg"] == pytest.approx(0.5852)
    assert voltages["xcore.xpump.pbias"] == pytest.approx(0.344357)
    assert voltages["ckin"] == pytest.approx(1.18316e-10)
    assert "vdd#branch" not in voltages
    assert len(voltages) == 6


@pytest.mark.parametrize("name", ["op_nan.log", "op_garbled.log", "op_failed.log"])
def test_bad_operating_point_fails(name):
    with pytest.raises(lm.MeasureError):
        lm.operating_point(read_case(name))


def test_empty_operating_point_fails():
    text = "Initial Transient Solution\n---\n\nNode   Voltage\n----   -------\n\n"
    with pytest.raises(lm.MeasureError):
        lm.operating_point(text)


# CPU of a finished child
def test_child_cpu_counts_a_finished_child():
    import subprocess
    import loop
    before = loop.child_cpu()
    subprocess.run([sys.executable, "-c", "import time\nwhile time.process_time() < 0.3:\n    pass"],
                   check=True)
    assert 0.3 <= loop.child_cpu() - before < 0.6
