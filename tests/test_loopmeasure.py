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
