import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import characterise as ch  # noqa: E402
import loopmeasure as lm  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
T = 250e-12
VDD = 0.7
VREG = 0.88 * VDD


def grid(stop, step=0.5e-12):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def edge_wave(time, edges, high, rising=True, ramp=10e-12, width=None):
    """Trapezoid wave that crosses high/2 at each edge (rising, or falling) and returns
    after width."""
    width = T / 2 if width is None else width
    values = []
    for t in time:
        level = 0.0
        for edge in edges:
            if edge - ramp / 2 <= t < edge + width - ramp / 2:
                level = min(1.0, (t - edge + ramp / 2) / ramp)
            elif edge + width - ramp / 2 <= t < edge + width + ramp / 2:
                level = max(0.0, 1.0 - (t - edge - width + ramp / 2) / ramp)
            else:
                continue
            break
        values.append(high * (level if rising else 1.0 - level))
    return values


# waveform arithmetic
def test_integrate_constant_current_over_a_period():
    time = grid(1e-9)
    assert ch.integrate(time, [2e-6] * len(time), 0.1e-9, 0.35e-9) == pytest.approx(0.5e-15)


def test_integrate_interpolates_inside_a_sample_interval():
    time = [0.0, 1.0, 2.0]
    value = [0.0, 2.0, 4.0]
    assert ch.integrate(time, value, 0.5, 1.5) == pytest.approx(2.0)


def test_integrate_fails_outside_the_run_and_on_ragged_input():
    with pytest.raises(lm.MeasureError):
        ch.integrate([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)
    with pytest.raises(lm.MeasureError):
        ch.integrate([0.0, 1.0], [0.0], 0.0, 1.0)


def test_value_at_and_its_bounds():
    assert ch.value_at([0.0, 1.0, 3.0], [0.0, 1.0, 5.0], 2.0) == pytest.approx(3.0)
    with pytest.raises(lm.MeasureError):
        ch.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_first_crossing_after_a_moment_and_before_another():
    time = grid(1e-9)
    wave = edge_wave(time, [100e-12, 350e-12, 600e-12], 0.6)
    assert ch.first_crossing(time, wave, 0.3, 200e-12) == pytest.approx(350e-12, abs=0.1e-12)
    falling = ch.first_crossing(time, wave, 0.3, 200e-12, rising=False)
    assert falling == pytest.approx(225e-12, abs=0.1e-12)
    with pytest.raises(lm.MeasureError):
        ch.first_crossing(time, wave, 0.3, 200e-12, before=300e-12)


def test_slope_at_a_ramp():
    time = grid(100e-12)
    wave = [1e10 * t for t in time]
    assert ch.slope_at(time, wave, 50.2e-12) == pytest.approx(1e10)
    with pytest.raises(lm.MeasureError):
        ch.slope_at(time, wave, 200e-12)


# detector plan
def test_detector_skews_split_at_the_capture_range():
    fresh, swept = ch.detector_skews(T)
    assert fresh == sorted(fresh) and swept == sorted(swept)
    assert max(fresh) < min(swept)
    assert min(fresh) == pytest.approx(-0.7 * T)
    assert all(-0.45 * T < skew < 0.5 * T for skew in swept)
    assert 0.0 in swept


def skew_at(plan, moment):
    points = plan.skew_points
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return s0 + (s1 - s0) * (moment - t0) / (t1 - t0)
    raise AssertionError("outside the schedule")


def test_detector_plan_holds_each_skew_through_its_window():
    fresh, swept = ch.detector_skews(T)
    plan = ch.detector_plan(T, fresh, swept)
    assert len(plan.points) == len(fresh) + len(swept)
    for skew, begin, end, centre in plan.points:
        assert end - begin == pytest.approx(T)
        assert (centre - plan.start) / T == pytest.approx(round((centre - plan.start) / T))
        # the P8 edge of the measured cycle carries the point's skew, and so do the two
        # before it for a fresh point
        edges = [centre + skew]
        if skew in fresh:
            edges += [centre - T + skew, centre - 2 * T + skew]
        for edge in edges:
            assert skew_at(plan, edge) == pytest.approx(skew)
    times = [moment for moment, _ in plan.skew_points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] > plan.stop


def test_detector_plan_moves_the_skew_slower_than_time():
    plan = ch.detector_plan(T, *ch.detector_skews(T))
    for (t0, s0), (t1, s1) in zip(plan.skew_points, plan.skew_points[1:]):
        assert abs(s1 - s0) <= 0.5 * (t1 - t0)


def test_detector_plan_arms_each_fresh_point_between_p0_edges():
    fresh, swept = ch.detector_skews(T)
    plan = ch.detector_plan(T, fresh, swept)
    # one EN rise per fresh point and for the first swept one, each a quarter period
    # before a P0 edge; every fall but the first
    rises = [moment for moment, level in plan.enable if level == 1]
    falls = [moment for moment, level in plan.enable if level == 0]
    assert len(rises) == len(fresh) + 1
    assert len(falls) == len(fresh)
    for moment in rises + falls:
        assert ((moment - plan.start) / T) % 1 == pytest.approx(0.75)
    # a fresh point is measured three cycles after its EN fall
    for (skew, begin, end, centre), fall in zip(plan.points[1:], falls):
        assert centre - fall == pytest.approx(3.25 * T)


def test_detector_plan_refuses_falling_or_out_of_range_skews():
    with pytest.raises(lm.MeasureError):
        ch.detector_plan(T, [], [10e-12, 5e-12])
    with pytest.raises(lm.MeasureError):
        ch.detector_plan(T, [-0.8 * T], [])
    with pytest.raises(lm.MeasureError):
        ch.detector_plan(T, [], [-0.47 * T, 0.0])
    with pytest.raises(lm.MeasureError):
        ch.detector_plan(T, [], [])
    with pytest.raises(lm.MeasureError):
        ch.detector_plan(0.0, [], [0.0])


def test_pulse_pwl_refuses_edges_closer_than_a_pulse():
    text = ch.pulse_pwl("vp", "p", [100e-12, 350e-12], 110e-12, 0.6, 0.0)
    assert text.startswith("vp p 0 pwl(")
    with pytest.raises(lm.MeasureError):
        ch.pulse_pwl("vp", "p", [100e-12, 200e-12], 110e-12, 0.6, 0.0)
    with pytest.raises(lm.MeasureError):
        ch.pulse_pwl("vp", "p", [], 110e-12, 0.6, 0.0)


def test_level_pwl_refuses_changes_out_of_order():
    assert "pwl(" in ch.level_pwl("ven", "e", [(1e-9, 1), (2e-9, 0)], (0.7, 0.0))
    with pytest.raises(lm.MeasureError):
        ch.level_pwl("ven", "e", [(2e-9, 1), (1e-9, 0)], (0.7, 0.0))


# detector results
def detector_table(plan, charges, skews):
    """Synthetic run: P0 at the plan's edges, P8 at each point's measured cycle shifted by
    skews[i], and the current a 20 ps pulse of charges[i] inside each window."""
    time = grid(plan.stop, 1e-12)
    p8_edges = []
    current = [0.0] * len(time)
    for (nominal, begin, end, centre), charge, skew in zip(plan.points, charges, skews):
        p8_edges.append(centre + skew)
        for index, t in enumerate(time):
            if centre <= t < centre + 20e-12:
                current[index] = charge / 20e-12
    p8 = edge_wave(time, sorted(p8_edges), VREG)
    return {"time": time, "v(p0)": edge_wave(time, plan.p0_edges, VREG), "v(p8d)": p8,
            "i(vhold)": current, "v(clkloss)": [0.0] * len(time)}


def test_detector_points_read_charge_and_skew_per_window():
    plan = ch.detector_plan(T, [-0.3 * T], [-20e-12, 10e-12])
    charges = [1.4e-15, -0.4e-15, 0.2e-15]
    skews = [-0.3 * T + 1.5e-12, -20e-12 + 1.5e-12, 10e-12 + 1.5e-12]
    points = ch.detector_points(detector_table(plan, charges, skews), plan, VREG)
    for (skew, charge), want_skew, want_charge in zip(points, skews, charges):
        assert skew == pytest.approx(want_skew, abs=0.05e-12)
        assert charge == pytest.approx(want_charge, rel=0.02)


def test_detector_points_fail_without_the_p8_edge():
    plan = ch.detector_plan(T, [], [0.0, 20e-12])
    table = detector_table(plan, [0.0, 0.0], [0.0, 20e-12])
    table["v(p8d)"] = [0.0] * len(table["time"])
    with pytest.raises(lm.MeasureError):
        ch.detector_points(table, plan, VREG)


def test_clkloss_check_fails_when_the_flag_rises_in_the_sweep():
    plan = ch.detector_plan(T, [], [0.0, 20e-12])
    table = detector_table(plan, [0.0, 0.0], [0.0, 20e-12])
    ch.clkloss_check(table, plan, VDD)
    table["v(clkloss)"] = [VDD if abs(t - plan.points[0][3]) < 5e-12 else 0.0
                           for t in table["time"]]
    with pytest.raises(lm.MeasureError):
        ch.clkloss_check(table, plan, VDD)


def test_clkloss_delay_from_the_last_p0_edge():
    plan = ch.detector_plan(T, [], [0.0], tail=3e-9)
    table = detector_table(plan, [0.0], [0.0])
    last = plan.p0_edges[-1]
    table["v(clkloss)"] = [VDD if t >= last + 1.3e-9 else 0.0 for t in table["time"]]
    assert ch.clkloss_delay(table, plan, VDD, VREG) == pytest.approx(1.3e-9, abs=2e-12)
    table["v(clkloss)"] = [0.0] * len(table["time"])
    with pytest.raises(lm.MeasureError):
        ch.clkloss_delay(table, plan, VDD, VREG)


def test_detector_rows_add_the_image_one_period_on():
    rows = ch.detector_rows(4e9, 0.3, [(-0.7 * T, 1.4e-15), (0.1 * T, 0.5e-15), (0.28 * T, 1e-15)])
    skews = [row[2] / T for row in rows]
    assert skews == pytest.approx([-0.7, 0.1, 0.28, 0.3, 1.1])
    assert [row[3] for row in rows] == pytest.approx([1.4e-15, 0.5e-15, 1e-15, 1.4e-15, 0.5e-15])
    with pytest.raises(lm.MeasureError):
        ch.detector_rows(4e9, 0.3, [(0.0, 0.0), (0.05e-12, 0.0)])


# loop capacitance and presets
def test_loop_capacitance_from_the_change_of_slope():
    windows, step, off, _, _ = ch.loop_capacitance_plan(T)
    time = grid(off + 1e-9, 5e-12)
    leak = -80.0
    capacitance = 166e-15
    vctrl = [0.3 + leak * t + (ch.CLF_CURRENT / capacitance) * max(0.0, t - step) for t in time]
    value, slopes = ch.loop_capacitance({"time": time, "v(vctrl)": vctrl}, windows,
                                        ch.CLF_CURRENT)
    assert value == pytest.approx(capacitance, rel=1e-3)
    assert slopes[0] == pytest.approx(leak, rel=1e-3)
    small = [0.3 + (ch.CLF_CURRENT / 16.6e-15) * max(0.0, t - step) for t in time]
    assert ch.loop_capacitance({"time": time, "v(vctrl)": small}, windows,
                               ch.CLF_CURRENT)[0] == pytest.approx(16.6e-15, rel=1e-3)


def test_loop_capacitance_fails_when_the_current_does_not_move_vctrl():
    windows = ch.loop_capacitance_plan(T)[0]
    time = grid(8e-9, 5e-12)
    with pytest.raises(lm.MeasureError):
        ch.loop_capacitance({"time": time, "v(vctrl)": [0.3] * len(time)}, windows,
                            ch.CLF_CURRENT)


def test_loop_capacitance_deck_without_presets_ends_before_the_moves(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    windows, _, off, moves, stop = ch.loop_capacitance_plan(T)

    def tran_stop(text):
        lines = [line.split() for line in text.splitlines() if line.startswith("tran ")]
        assert len(lines) == 1
        return float(lines[0][2])

    full = ch.loop_capacitance_deck(VDD, T, 0.3, "", ".ic v(xcp.nbias)=0.28", presets=True)
    short = ch.loop_capacitance_deck(VDD, T, 0.41, "", ".ic v(xcp.nbias)=0.28", presets=False)
    assert tran_stop(full) == pytest.approx(stop)
    assert tran_stop(short) == pytest.approx(moves[0][0])
    assert windows[1][1] < off < tran_stop(short) < tran_stop(full)
    assert ".ic v(vctrl)=0.410000" in short and ".ic v(xcp.nbias)=0.28" in short
    # PRESET stays low: its source holds the input of the bench inverter high
    assert "vpre prei 0 pwl(\n+ 0.000000e+00 0.7)" in short


def test_exponential_tau_known_answer_and_its_failures():
    time = grid(5e-9, 10e-12)
    rising = [0.41 - 0.08 * math.exp(-t / 0.6e-9) for t in time]
    assert ch.exponential_tau(time, rising, 0.2e-9, 1.5e-9, 0.41) == pytest.approx(0.6e-9, rel=1e-6)
    falling = [0.375 + 0.035 * math.exp(-t / 0.3e-9) for t in time]
    assert ch.exponential_tau(time, falling, 0.1e-9, 0.7e-9, 0.375) == pytest.approx(0.3e-9, rel=1e-6)
    with pytest.raises(lm.MeasureError):
        ch.exponential_tau(time, rising, 0.2e-9, 1.5e-9, 0.40)
    growing = [0.3 + 0.01 * math.exp(t / 1e-9) for t in time]
    with pytest.raises(lm.MeasureError):
        ch.exponential_tau(time, growing, 0.2e-9, 1.5e-9, 0.3)


def preset_wave(moves, taus, start, stop):
    """VCTRL relaxing from start toward each move's final level with its own tau."""
    time = grid(stop, 5e-12)
    value = []
    for t in time:
        level = start
        for index, ((moment, _, final), tau) in enumerate(zip(moves, taus)):
            if t < moment:
                break
            later = moves[index + 1][0] if index + 1 < len(moves) else math.inf
            span = min(t, later) - moment
            level = final + (level - final) * math.exp(-span / tau)
        value.append(level)
    return {"time": time, "v(vctrl)": value}


def test_preset_taus_and_the_slower_of_two():
    first = 7e-9
    moves = [(first, 0, 0.375), (first + ch.PRESET_HOLD, 1, 0.41)]
    table = preset_wave(moves, [0.6e-9, 0.9e-9], 0.33, first + 2 * ch.PRESET_HOLD + 0.1e-9)
    found = ch.preset_taus(table, [(moment, fastsel) for moment, fastsel, _ in moves],
                           ch.PRESET_HOLD)
    assert [fastsel for fastsel, _, _ in found] == [0, 1]
    assert [final for _, final, _ in found] == pytest.approx([0.375, 0.41], abs=1e-4)
    assert [tau for _, _, tau in found] == pytest.approx([0.6e-9, 0.9e-9], rel=0.01)
    assert ch.slowest_preset(found) == pytest.approx(0.9e-9, rel=0.01)
    assert ch.slowest_preset(list(reversed(found))) == pytest.approx(0.9e-9, rel=0.01)


def test_preset_taus_fail_when_vctrl_still_moves():
    first = 7e-9
    moves = [(first, 0, 0.375), (first + ch.PRESET_HOLD, 1, 0.41)]
    table = preset_wave(moves, [3e-9, 3e-9], 0.33, first + 2 * ch.PRESET_HOLD + 0.1e-9)
    with pytest.raises(lm.MeasureError):
        ch.preset_taus(table, [(moment, fastsel) for moment, fastsel, _ in moves],
                       ch.PRESET_HOLD)


def test_echoed_figures():
    text = "noise\nsearch_v = 0.409988\nmid_v = 0.375\n"
    assert ch.echoed(text, ["search_v", "mid_v"]) == {"search_v": 0.409988, "mid_v": 0.375}
    with pytest.raises(lm.MeasureError):
        ch.echoed("search_v = 0.41\n", ["search_v", "mid_v"])
    with pytest.raises(lm.MeasureError):
        ch.echoed("search_v = 0.41\nsearch_v = 0.42\nmid_v = 0.3\n", ["search_v", "mid_v"])
    with pytest.raises(lm.MeasureError):
        ch.echoed("search_v = 0.4x1\nmid_v = 0.3\n", ["search_v", "mid_v"])
    with pytest.raises(lm.MeasureError):
        ch.echoed("search_v = nan\nmid_v = 0.3\n", ["search_v", "mid_v"])


# comparators
def test_staircase_crosses_both_thresholds():
    levels, divided, changes = ch.staircase(VDD, T)
    assert divided == pytest.approx(8 * T)
    assert len(changes) == len(levels) - 1
    # every change falls half a CKDIV period away from the rising edges at k * divided + T/2
    for moment in changes:
        assert ((moment - T / 2) / divided) % 1 == pytest.approx(0.5)
    count = 2 * round(ch.STAIR_SPAN / ch.STAIR_STEP) + 1
    up = levels[ch.STAIR_SETTLE:ch.STAIR_SETTLE + count]
    down = levels[2 * ch.STAIR_SETTLE + count:]
    assert min(up) < 0.45 < max(up)
    assert max(down) > 0.30 > min(down)
    assert all(later > earlier for earlier, later in zip(up, up[1:]))
    assert all(later < earlier for earlier, later in zip(down, down[1:]))


def test_trip_level_rising_and_falling():
    up = [(0.448, 0), (0.449, 0), (0.450, 0), (0.451, 1), (0.452, 1)]
    assert ch.trip_level(up, True) == pytest.approx((0.4505, 0.001))
    down = [(0.302, 0), (0.301, 0), (0.300, 1), (0.299, 1)]
    assert ch.trip_level(down, False) == pytest.approx((0.3005, 0.001))


def test_trip_level_takes_the_middle_of_a_dither():
    down = [(0.321, 0), (0.320, 0), (0.319, 0), (0.318, 1), (0.317, 0), (0.316, 1),
            (0.315, 0), (0.314, 1), (0.313, 1)]
    middle, width = ch.trip_level(down, False)
    assert middle == pytest.approx(0.3165)
    assert width == pytest.approx(0.005)


def test_trip_level_fails_on_a_bad_sweep():
    wide = [(0.440 + 0.001 * index, index % 2) for index in range(12)] + [(0.452, 1)]
    with pytest.raises(lm.MeasureError):
        ch.trip_level(wide, True)
    with pytest.raises(lm.MeasureError):
        ch.trip_level([(0.448, 0), (0.449, 0)], True)
    with pytest.raises(lm.MeasureError):
        ch.trip_level([(0.449, 0), (0.448, 1)], True)
    with pytest.raises(lm.MeasureError):
        ch.trip_level([(0.448, 0)], True)


def comparator_table(trip_high, trip_low):
    """Synthetic staircase run: CKDIV, VCTRL on its levels, ideal flags."""
    levels, divided, changes = ch.staircase(VDD, T)
    time = grid(len(levels) * divided, 10e-12)
    first_rise = T / 2 + 3 * ch.EDGE
    ckdiv, vctrl, vhi, vlo = [], [], [], []
    hi = lo = 0
    last = -1
    for t in time:
        index = sum(1 for moment in changes if moment <= t)
        phase = (t - first_rise) % divided
        ckdiv.append(VDD if phase < divided / 2 and t >= first_rise else 0.0)
        vctrl.append(levels[index])
        cycle = int((t - first_rise) // divided) if t >= first_rise else -1
        if cycle != last:
            last = cycle
            hi = int(levels[index] > trip_high)
            lo = int(levels[index] < trip_low)
        vhi.append(VDD * hi)
        vlo.append(VDD * lo)
    return {"time": time, "v(ckdiv)": ckdiv, "v(vctrl)": vctrl, "v(vhi)": vhi, "v(vlo)": vlo}


def test_comparator_trips_on_a_synthetic_run():
    table = comparator_table(0.4532, 0.2987)
    (high, high_width), (low, low_width) = ch.comparator_trips(table, VDD, T)
    assert high == pytest.approx(0.4535, abs=1e-6)
    assert low == pytest.approx(0.2985, abs=1e-6)
    assert high_width == pytest.approx(0.001) and low_width == pytest.approx(0.001)


def with_preamplifiers(table, gain_high, gain_low):
    """Preamplifier outputs on a comparator table: ap - an = gain (VCTRL - threshold) for
    the VHI comparator and gain (threshold - VCTRL) for the VLO one, around 0.6 V."""
    for instance, gain, sign, threshold in (("xcmp_hi", gain_high, 1, 0.45),
                                            ("xcmp_lo", gain_low, -1, 0.30)):
        differences = [sign * gain * (level - threshold) for level in table["v(vctrl)"]]
        table[f"v(xcp.{instance}.ap)"] = [0.6 + difference / 2 for difference in differences]
        table[f"v(xcp.{instance}.an)"] = [0.6 - difference / 2 for difference in differences]
    return table


PREAMPS = [("xcmp_hi", "inp", ("ap", "an")), ("xcmp_lo", "inn", ("ap", "an"))]


def test_preamp_gains_on_a_synthetic_run():
    table = with_preamplifiers(comparator_table(0.4532, 0.2987), 5.5, 7.0)
    gains = ch.preamp_gains(table, VDD, T, PREAMPS)
    assert gains == {"xcmp_hi": pytest.approx(5.5, rel=1e-6), "xcmp_lo": pytest.approx(7.0, rel=1e-6)}
    swapped = with_preamplifiers(comparator_table(0.4532, 0.2987), 7.0, 5.5)
    assert ch.preamp_gains(swapped, VDD, T, PREAMPS)["xcmp_hi"] == pytest.approx(7.0, rel=1e-6)


def test_preamp_gains_fail_on_a_dead_preamplifier_or_a_short_run():
    table = with_preamplifiers(comparator_table(0.4532, 0.2987), 0.5, 7.0)
    with pytest.raises(lm.MeasureError, match="xcmp_hi"):
        ch.preamp_gains(table, VDD, T, PREAMPS)
    table = with_preamplifiers(comparator_table(0.4532, 0.2987), 5.5, 7.0)
    cut = len(table["time"]) * 3 // 4
    short = {name: values[:cut] for name, values in table.items()}
    with pytest.raises(lm.MeasureError, match="xcmp_lo"):
        ch.preamp_gains(short, VDD, T, PREAMPS)
    with pytest.raises(KeyError):
        ch.preamp_gains(table, VDD, T, [("xcmp_mid", "inp", ("ap", "an"))])


def test_decisions_fail_on_an_undecided_flag():
    table = comparator_table(0.4532, 0.2987)
    table["v(vhi)"] = [VDD / 2] * len(table["time"])
    with pytest.raises(lm.MeasureError):
        ch.comparator_trips(table, VDD, T)


# pump reference
def test_reference_nets_by_name():
    ch.reference_nets(NETLIST)
    with pytest.raises(lm.MeasureError, match="nfa"):
        ch.reference_nets(NETLIST.replace(" nfa ", " nfx ").replace(" nfa\n", " nfx\n"))


# samplers
def test_flip_point_both_senses():
    rising = [(-2e-12, 1), (-1e-12, 1), (0.0, 1), (1e-12, 0), (2e-12, 0)]
    assert ch.flip_point(rising, high_first=True) == pytest.approx(0.5e-12)
    falling = [(2e-12, 1), (3e-12, 1), (1e-12, 0), (0.0, 0)]
    assert ch.flip_point(falling, high_first=False) == pytest.approx(1.5e-12)


def test_flip_point_fails_outside_the_sweep_or_on_two_flips():
    with pytest.raises(lm.MeasureError):
        ch.flip_point([(0.0, 1), (1e-12, 1)], high_first=True)
    with pytest.raises(lm.MeasureError):
        ch.flip_point([(0.0, 1), (1e-12, 0), (2e-12, 1), (3e-12, 0)], high_first=True)
    with pytest.raises(lm.MeasureError):
        ch.flip_point([(0.0, 0), (1e-12, 1)], high_first=True)


def sampler_table(instant):
    """Synthetic sampler run: PS and taps as planned, each held register high when its tap
    was high at PS + instant."""
    taps, start, stop = ch.sampler_plan(T)
    time = grid(stop, 1e-12)
    ps_edges = [start + k * T for k in range(ch.SAMPLER_WAIT + ch.SAMPLER_CYCLES + 1)]
    table = {"time": time, "v(ps)": edge_wave(time, ps_edges, VREG)}
    for tap, (offset, rising) in taps.items():
        edges = [ps + ch.SAMPLER_FIRST - 8e-12 + offset + (k - ch.SAMPLER_WAIT) * ch.SAMPLER_DRIFT
                 for k, ps in enumerate(ps_edges)]
        table[f"v(p{tap})"] = edge_wave(time, edges, VREG, rising=rising)
        held = []
        for t in time:
            cycle = max(0, int((t - start) // T))
            edge = edges[min(cycle, len(edges) - 1)]
            sampled = (edge < ps_edges[min(cycle, len(edges) - 1)] + instant)
            high = sampled if rising else not sampled
            held.append(VREG * int(high))
        table[f"v(xfld.q{tap})"] = held
    return table


def test_sampler_samples_find_the_sampling_instant():
    table = sampler_table(2.3e-12)
    rising, falling = ch.sampler_samples(table, VREG, T)
    assert len(rising) == len(falling) == 4 * ch.SAMPLER_CYCLES
    assert ch.flip_point(rising, high_first=True) == pytest.approx(2.3e-12, abs=0.6e-12)
    assert ch.flip_point(falling, high_first=False) == pytest.approx(2.3e-12, abs=0.6e-12)


def test_sampler_samples_fail_on_an_unresolved_register():
    table = sampler_table(2.3e-12)
    table["v(xfld.q3)"] = [VREG / 2] * len(table["time"])
    with pytest.raises(lm.MeasureError):
        ch.sampler_samples(table, VREG, T)


def test_chain_slopes_follow_the_inversions():
    taps, start, stop = ch.sampler_plan(T)
    time = grid(stop, 0.5e-12)
    edge = start + ch.SAMPLER_WAIT * T
    table = {"time": time, "v(p1)": edge_wave(time, [edge], VREG, ramp=4e-12, width=T)}
    delay = edge
    rising = False
    for node, ramp in (("ta", 6e-12), ("tb", 8e-12), ("tc", 6e-12), ("d", 8e-12), ("db", 6e-12)):
        delay += 10e-12
        table[f"v(xfld.xs1.{node})"] = edge_wave(time, [delay], VREG, rising=rising, ramp=ramp,
                                                 width=T)
        rising = not rising
    slopes = dict(ch.chain_slopes(table, VREG, T))
    assert slopes["tap"] == pytest.approx(VREG / 4e-12, rel=1e-6)
    assert slopes["ta"] == pytest.approx(-VREG / 6e-12, rel=1e-6)
    assert slopes["tb"] == pytest.approx(VREG / 8e-12, rel=1e-6)
    assert slopes["db"] == pytest.approx(-VREG / 6e-12, rel=1e-6)


# estimates from fins
NETLIST = """* test netlist
.subckt charge_pump_comparator INP INN CK BIAS Q VDD VSS
Nn_pinp an INP ptail VSS nmos_slvt l=40n nfin=32 $ 32 fins
Nn_pinn ap INN ptail VSS nmos_slvt l=40n nfin=32
Rl_p VDD ap {75k*res_scale}
Rl_n VDD an {75k*res_scale}
Nn_inp sp ap tail VSS nmos_slvt l=20n nfin=8 $ 8 fins
Nn_inn sn an tail VSS nmos_slvt l=20n nfin=8
.ends charge_pump_comparator
.subckt charge_pump UP UPB DN DNB PRESET FASTSEL CKDIV VCTRL VHI VLO VDD VSS
Nn_ref nref nref VSS VSS nmos_slvt l=320n nfin=16
Rfa nref nfa {10k*res_scale}
Rfb nfa nbias {20k*res_scale}
Nn_ap ad dummy atail VSS nmos_slvt l=40n nfin=4
Nn_an ao VCTRL atail VSS nmos_slvt l=40n nfin=4
Np_ad ad ad VDD VDD pmos_slvt l=40n nfin=2
Np_ao ao ad VDD VDD pmos_slvt l=40n nfin=2
Clf VCTRL VSS {150f*cap_scale}
Xcmp_hi VCTRL vthhi CKDIV nbias qhi VDD VSS charge_pump_comparator
Xcmp_lo vthlo VCTRL CKDIV nbias qlo VDD VSS charge_pump_comparator
.ends charge_pump
.subckt false_lock_detector_sampler TAP CK Q QB VREG VSS
Np_t1 ta TAP VREG VREG pmos_slvt l=20n nfin=1
Nn_t1 ta TAP VSS VSS nmos_slvt l=20n nfin=1
Np_t2 tb ta VREG VREG pmos_slvt l=20n nfin=1
Nn_t2 tb ta VSS VSS nmos_slvt l=20n nfin=1
Np_t3 tc tb VREG VREG pmos_slvt l=20n nfin=1
Nn_t3 tc tb VSS VSS nmos_slvt l=20n nfin=1
Np_t4 d tc VREG VREG pmos_slvt l=20n nfin=1
Nn_t4 d tc VSS VSS nmos_slvt l=20n nfin=1
Np_t5 db d VREG VREG pmos_slvt l=20n nfin=1
Nn_t5 db d VSS VSS nmos_slvt l=20n nfin=1
Nn_in1 x1 d tail VSS nmos_slvt l=20n nfin=2
Nn_in2 x2 db tail VSS nmos_slvt l=20n nfin=2
.ends false_lock_detector_sampler
"""


def test_subcircuit_fins_reads_one_cell():
    fins = ch.subcircuit_fins(NETLIST, "charge_pump")
    assert fins == {"nn_ref": 16, "nn_ap": 4, "nn_an": 4, "np_ad": 2, "np_ao": 2}


def test_subcircuit_fins_fails_on_a_missing_cell_or_bad_nfin():
    with pytest.raises(lm.MeasureError):
        ch.subcircuit_fins(NETLIST, "nokit_cell")
    with pytest.raises(lm.MeasureError):
        ch.subcircuit_fins(NETLIST.replace("l=40n nfin=2\nNp_ao", "l=40n nfin=two\nNp_ao"),
                           "charge_pump")
    with pytest.raises(lm.MeasureError):
        ch.subcircuit_fins(NETLIST.replace("Nn_an ao VCTRL atail VSS nmos_slvt l=40n nfin=4",
                                           "Nn_an ao VCTRL atail VSS nmos_slvt l=40n"),
                           "charge_pump")


def test_comparator_sigma_refers_the_latch_through_the_preamplifier():
    # preamplifier: two 32-fin devices at 3.54 mV; latch: two 8-fin devices at 7.07 mV
    preamp, latch = ch.comparator_parts(NETLIST, 4.0)
    assert preamp == pytest.approx(0.005, rel=1e-9)
    assert latch == pytest.approx(0.0025, rel=1e-9)
    assert ch.comparator_sigma(NETLIST, 4.0) == pytest.approx(math.hypot(0.005, 0.0025), rel=1e-9)
    assert ch.comparator_sigma(NETLIST, 2.0) == pytest.approx(math.hypot(0.005, 0.005), rel=1e-9)
    wider = NETLIST.replace("nfin=32", "nfin=128")
    assert ch.comparator_sigma(wider, 4.0) == pytest.approx(math.hypot(0.0025, 0.0025), rel=1e-9)


def test_buffer_sigma_refers_the_mirror_through_gm():
    # input pair: two 4-fin devices, 14.1 mV; mirror: two 2-fin devices, 20 mV
    pair, mirror = ch.buffer_parts(NETLIST, 0.5)
    assert pair == pytest.approx(math.sqrt(2) * 0.010, rel=1e-9)
    assert mirror == pytest.approx(0.010, rel=1e-9)
    assert ch.buffer_sigma(NETLIST, 0.5) == pytest.approx(math.sqrt(3e-4), rel=1e-9)
    assert ch.buffer_sigma(NETLIST, 1.0) == pytest.approx(math.sqrt(6e-4), rel=1e-9)
    assert ch.buffer_sigma(NETLIST, 2.0) == pytest.approx(math.sqrt(18e-4), rel=1e-9)


def test_offset_estimates_fail_on_a_missing_device_or_a_bad_factor():
    without_pinn = NETLIST.replace("Nn_pinn ap INN ptail VSS nmos_slvt l=40n nfin=32\n", "")
    with pytest.raises(lm.MeasureError, match="Nn_pinn"):
        ch.comparator_sigma(without_pinn, 4.0)
    with pytest.raises(lm.MeasureError, match="Nn_pinn"):
        ch.preamp_outputs(without_pinn)
    without_inn = NETLIST.replace("Nn_inn sn an tail VSS nmos_slvt l=20n nfin=8\n", "")
    with pytest.raises(lm.MeasureError, match="Nn_inn"):
        ch.comparator_sigma(without_inn, 4.0)
    renamed = NETLIST.replace("Np_ao ", "Np_aox ")
    with pytest.raises(lm.MeasureError, match="Np_ao"):
        ch.buffer_sigma(renamed, 0.6)
    with pytest.raises(lm.MeasureError, match="Nn_ap"):
        ch.named_fins(NETLIST.replace("Nn_ap ", "Nn_bp "), "charge_pump", ch.BUFFER_PAIR)
    for bad in (0.0, -0.6, float("nan"), float("inf")):
        with pytest.raises(lm.MeasureError):
            ch.buffer_sigma(NETLIST, bad)
        with pytest.raises(lm.MeasureError):
            ch.comparator_sigma(NETLIST, bad)


def test_comparator_inputs_find_the_shared_net_and_its_port():
    assert ch.comparator_inputs(NETLIST) == ([("xcmp_hi", "inp"), ("xcmp_lo", "inn")], "vctrl")
    on_dummy = NETLIST.replace("Xcmp_hi VCTRL", "Xcmp_hi dummy").replace("vthlo VCTRL", "vthlo dummy")
    assert ch.comparator_inputs(on_dummy)[1] == "dummy"
    assert ch.preamp_outputs(NETLIST) == ("ap", "an")


def test_comparator_inputs_fail_without_two_comparators_on_one_net():
    one = NETLIST.replace("Xcmp_lo vthlo VCTRL CKDIV nbias qlo VDD VSS charge_pump_comparator\n", "")
    with pytest.raises(lm.MeasureError, match="not two"):
        ch.comparator_inputs(one)
    apart = NETLIST.replace("vthlo VCTRL", "vthlo dummy")
    with pytest.raises(lm.MeasureError, match="share no"):
        ch.comparator_inputs(apart)
    short = NETLIST.replace("Xcmp_hi VCTRL vthhi CKDIV nbias", "Xcmp_hi VCTRL vthhi CKDIV")
    with pytest.raises(lm.MeasureError, match="nets for"):
        ch.comparator_inputs(short)


def test_gm_ratios_are_mirror_over_input():
    output = ("gm_input_0 = 6.0E-05\ngm_mirror_0 = 3.0E-05\n"
              "gm_input_1 = 5.0e-05\ngm_mirror_1 = 4.0e-05\n")
    assert ch.gm_ratios(output, 2) == pytest.approx([0.5, 0.8], rel=1e-12)


def test_gm_ratios_fail_on_a_missing_garbled_or_zero_gm():
    with pytest.raises(lm.MeasureError):
        ch.gm_ratios("gm_input_0 = 6.0E-05\n", 1)
    with pytest.raises(lm.MeasureError):
        ch.gm_ratios("gm_input_0 = 6.0E-05\ngm_mirror_0 = \n", 1)
    with pytest.raises(lm.MeasureError):
        ch.gm_ratios("gm_input_0 = 6.0E-05\ngm_mirror_0 = 3.0E-0x5\n", 1)
    with pytest.raises(lm.MeasureError):
        ch.gm_ratios("gm_input_0 = 0\ngm_mirror_0 = 3.0E-05\n", 1)


def test_buffer_gm_deck_holds_each_level_and_reads_the_named_devices(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = ch.buffer_gm_deck(VDD, T, [0.30, 0.375, 0.45], ".ic v(xcp.nbias)=0.28")
    assert [line for line in text.splitlines() if line.startswith("alter vhold")] == [
        "alter vhold dc=0.3", "alter vhold dc=0.375", "alter vhold dc=0.45"]
    assert len([line for line in text.splitlines() if line.startswith("tran ")]) == 3
    assert ".ic v(xcp.nbias)=0.28" in text
    for name in ("nn_ap", "nn_an", "np_ad", "np_ao"):
        assert f"@n.xcp.{name}[gm]" in text
    assert 'echo "gm_mirror_2 = $&gm_mirror"' in text


def test_offset_estimates_of_the_project_pump():
    with open(os.path.join(ROOT, "spice", "charge_pump.sp")) as handle:
        text = handle.read()
    assert 0.001 < ch.comparator_sigma(text, 6.0) < 0.030
    comparators, signal = ch.comparator_inputs(text)
    assert signal in ("vctrl", ch.BUFFER_NODE) and len(comparators) == 2
    ch.reference_nets(text)


def test_typical_tables_follow_the_pump():
    with open(os.path.join(ROOT, "spice", "charge_pump.sp")) as handle:
        netlist = handle.read()
    with open(os.path.join(ROOT, "tests", "cases", "tables_tt", "params.txt")) as handle:
        lines = handle.read().splitlines()
    params = dict(line.split() for line in lines if line and not line.startswith("#"))

    def noted(name):
        found = [line for line in lines if f"{name} = " in line]
        assert len(found) == 1, f"params.txt names no {name}"
        return float(found[0].split(f"{name} = ")[1].split()[0])

    assert float(params["comparator_sigma_mv"]) == pytest.approx(
        ch.comparator_sigma(netlist, noted("preamp_gain")) * 1e3, abs=0.01)
    if ch.comparator_inputs(netlist)[1] == "vctrl":
        assert float(params["buffer_sigma_mv"]) == 0
    else:
        assert float(params["buffer_sigma_mv"]) == pytest.approx(
            ch.buffer_sigma(netlist, noted("gm_ratio")) * 1e3, abs=0.01)


def test_sampler_sigma_from_fins_and_slopes():
    slope = 0.1e12
    slopes = [("tap", slope), ("ta", -slope), ("tb", slope), ("tc", -slope), ("d", slope),
              ("db", -slope)]
    trip = 0.5 * math.hypot(0.02, 0.02)
    pair = math.hypot(0.02 / math.sqrt(2), 0.02 / math.sqrt(2))
    want = math.sqrt(5 * (trip / slope) ** 2 + (pair / (2 * slope)) ** 2)
    assert ch.sampler_sigma(NETLIST, slopes) == pytest.approx(want)
    faster = [(node, 2 * value) for node, value in slopes]
    assert ch.sampler_sigma(NETLIST, faster) == pytest.approx(want / 2)


# line at two supplies and the regulator
def supply_table(delay_low, delay_high, creep_low=0.0, creep_high=0.0):
    """Two copies from one input; each delay grows by its creep from edge to edge."""
    period = 250e-12
    time = grid(6 * period + 100e-12, 1e-12)
    table = {"time": time}
    for tag, delay, creep, vreg, current in (("lo", delay_low, creep_low, 0.60, 0.57e-3),
                                             ("hi", delay_high, creep_high, 0.63, 0.64e-3)):
        edges = [100e-12 + k * period for k in range(7)]
        table[f"v(p0{tag})"] = edge_wave(time, edges, vreg)
        table[f"v(p8d{tag})"] = edge_wave(time, [edge + delay + k * creep
                                                for k, edge in enumerate(edges)], vreg)
        table[f"v(vreg{tag})"] = [vreg] * len(time)
        table[f"i(vsense{tag})"] = [current] * len(time)
    return table


def test_supply_copy_and_delay_per_vdd():
    table = supply_table(280e-12, 275e-12)
    delays, vreg, current = ch.supply_copy(table, "lo", 250e-12)
    assert delays[-1] == pytest.approx(280e-12, abs=0.05e-12)
    assert vreg == pytest.approx(0.60) and current == pytest.approx(0.57e-3)
    high = ch.supply_copy(table, "hi", 250e-12)[0]
    drift, last_low, last_high = ch.supply_sensitivity(delays, high, 0.7 * 0.975, 0.7 * 1.025)
    assert drift == pytest.approx(math.log(275 / 280) / math.log(1.025 / 0.975), rel=1e-3)
    assert drift < 0
    assert last_low == pytest.approx(280e-12, abs=0.05e-12)
    assert ch.delay_per_vdd(275e-12, 280e-12, 0.7 * 0.975, 0.7 * 1.025) == pytest.approx(-drift,
                                                                                          rel=1e-3)


def test_supply_sensitivity_takes_a_common_creep():
    table = supply_table(280e-12, 275e-12, creep_low=0.3e-12, creep_high=0.3e-12)
    low = ch.supply_copy(table, "lo", 250e-12)[0]
    high = ch.supply_copy(table, "hi", 250e-12)[0]
    drift = ch.supply_sensitivity(low, high, 0.7 * 0.975, 0.7 * 1.025)[0]
    assert drift == pytest.approx(-0.36, abs=0.03)


def test_supply_sensitivity_fails_while_one_copy_moves():
    table = supply_table(280e-12, 275e-12, creep_low=2e-12)
    low = ch.supply_copy(table, "lo", 250e-12)[0]
    high = ch.supply_copy(table, "hi", 250e-12)[0]
    with pytest.raises(lm.MeasureError):
        ch.supply_sensitivity(low, high, 0.7 * 0.975, 0.7 * 1.025)
    with pytest.raises(lm.MeasureError):
        ch.supply_sensitivity(low[:2], high[:2], 0.7 * 0.975, 0.7 * 1.025)


def test_delay_per_vdd_refuses_equal_supplies():
    with pytest.raises(lm.MeasureError):
        ch.delay_per_vdd(280e-12, 275e-12, 0.7, 0.7)
    with pytest.raises(lm.MeasureError):
        ch.delay_per_vdd(0.0, 275e-12, 0.68, 0.72)


def test_settle_time_known_answer():
    time = grid(80e-9, 50e-12)
    value = [0.0 if t < 1e-9 else 0.616 * (1 - math.exp(-(t - 1e-9) / 4e-9)) for t in time]
    want = 4e-9 * math.log(100)
    assert ch.settle_time(time, value, 0.616, 0.01, 1e-9) == pytest.approx(want, abs=0.05e-9)
    overshoot = [0.616 * (1 + 0.05 * math.exp(-(t - 1e-9) / 4e-9)) if t >= 1e-9 else 0.0
                 for t in time]
    assert ch.settle_time(time, overshoot, 0.616, 0.01, 1e-9) == pytest.approx(
        4e-9 * math.log(5), abs=0.05e-9)


def test_settle_time_fails_when_never_settled():
    time = grid(10e-9, 50e-12)
    with pytest.raises(lm.MeasureError):
        ch.settle_time(time, [0.5] * len(time), 0.616, 0.01, 1e-9)


def test_regulator_figures_on_a_synthetic_start():
    time = grid(80e-9, 50e-12)
    vreg = [0.0 if t < 1e-9 else 0.617 * (1 - math.exp(-(t - 1e-9) / 4e-9)) for t in time]
    table = {"time": time, "v(vreg)": vreg, "v(vlock)": [0.617] * len(time),
             "v(en)": [0.0 if t < 1e-9 else VDD for t in time]}
    start, final = ch.regulator_figures(table, VDD)
    assert final == pytest.approx(0.617)
    assert start == pytest.approx(4e-9 * math.log(100), abs=0.1e-9)
    table["v(vlock)"] = [0.60] * len(time)
    with pytest.raises(lm.MeasureError):
        ch.regulator_figures(table, VDD)


# tables
PARAMS = {"vdd_v": 0.7, "c_lf_ff": 166.1, "vhi_v": 0.4515, "vlo_v": 0.2995,
          "comparator_sigma_mv": 14.1, "buffer_sigma_mv": 19.2, "search_v": 0.41, "mid_v": 0.375,
          "preset_tau_ns": 0.595, "sampler_offset_ps": 2.2, "sampler_sigma_ps": 0.32,
          "clkloss_ns": 1.32, "regulator_start_ns": 20.9, "vreg_v": 0.6173, "delay_per_vdd": -0.315}


def test_write_params_every_key_after_the_header(tmp_path):
    path = tmp_path / "params.txt"
    ch.write_params(str(path), "tt", PARAMS, ["a note"])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by benches/characterise.py at corner tt (schematic)"
    rows = dict(line.split() for line in lines if not line.startswith("#"))
    assert list(rows) == ch.PARAM_KEYS
    assert float(rows["c_lf_ff"]) == pytest.approx(166.1)
    assert float(rows["delay_per_vdd"]) == pytest.approx(-0.315)


def test_write_params_fails_on_a_missing_unknown_or_nan_key(tmp_path):
    path = str(tmp_path / "params.txt")
    with pytest.raises(lm.MeasureError):
        ch.write_params(path, "tt", {key: value for key, value in PARAMS.items()
                                     if key != "vreg_v"})
    with pytest.raises(lm.MeasureError):
        ch.write_params(path, "tt", dict(PARAMS, nokit_key=1.0))
    with pytest.raises(lm.MeasureError):
        ch.write_params(path, "tt", dict(PARAMS, c_lf_ff=float("nan")))


def test_write_line_rows_and_stopped(tmp_path):
    path = tmp_path / "line.txt"
    ch.write_line(str(path), "ss_hot", [(3.2e9, 6, 0.285, None), (3.2e9, 0, 0.4275, 241.5e-12)])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by benches/characterise.py at corner ss_hot (schematic)"
    rows = [line.split() for line in lines if not line.startswith("#")]
    assert rows == [["3.2", "6", "0.28500", "stopped"], ["3.2", "0", "0.42750", "241.500"]]


def test_write_line_fails_on_a_bad_band_or_delay(tmp_path):
    path = str(tmp_path / "line.txt")
    with pytest.raises(lm.MeasureError):
        ch.write_line(path, "tt", [(3.2e9, 8, 0.3, 300e-12)])
    with pytest.raises(lm.MeasureError):
        ch.write_line(path, "tt", [(3.2e9, 1, 0.3, -1e-12)])
    with pytest.raises(lm.MeasureError):
        ch.write_line(path, "tt", [])


def test_write_detector_units(tmp_path):
    path = tmp_path / "detector.txt"
    ch.write_detector(str(path), "ff_cold", [(4e9, 0.315, -12.5e-12, -0.25e-15)])
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert rows == [["4", "0.31500", "-12.500", "-0.25000"]]
    with pytest.raises(lm.MeasureError):
        ch.write_detector(str(path), "tt", [(4e9, 0.3, float("inf"), 0.0)])


def test_environment_fails_without_the_signoff_variables(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(lm.MeasureError):
        ch.environment()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, "x")
    monkeypatch.setenv("SIGNOFF_VDD", "zero")
    with pytest.raises(lm.MeasureError):
        ch.environment()


# model bench
BANDWIDTHS = [round(40 + 0.1 * step, 2) for step in range(81)]
SWEEP = ("per-run table: model_sweep.csv\nlock_ns = 382.19\nwrong_cycle_locks = 0\n"
         + "".join(f"bw_mhz = {value:.2f}\n" for value in BANDWIDTHS)
         + "drift_margin_mv = 60.25\n")


def test_parse_sweep_reads_every_figure():
    import model
    figures = model.parse_sweep(SWEEP)
    assert figures["lock_ns"] == pytest.approx(382.19)
    assert figures["wrong_cycle_locks"] == 0
    assert figures["bw_mhz"] == pytest.approx(BANDWIDTHS)
    assert figures["drift_margin_mv"] == pytest.approx(60.25)


def test_parse_sweep_fails_on_missing_repeated_or_garbled_figures():
    import model
    with pytest.raises(lm.MeasureError):
        model.parse_sweep(SWEEP.replace("drift_margin_mv = 60.25\n", ""))
    with pytest.raises(lm.MeasureError):
        model.parse_sweep(SWEEP.replace("bw_mhz = 40.30\n", ""))
    with pytest.raises(lm.MeasureError):
        model.parse_sweep(SWEEP + "lock_ns = 400\n")
    with pytest.raises(lm.MeasureError):
        model.parse_sweep(SWEEP.replace("lock_ns = 382.19", "lock_ns = 3x2"))
    with pytest.raises(lm.MeasureError):
        model.parse_sweep(SWEEP.replace("wrong_cycle_locks = 0", "wrong_cycle_locks = 1.5"))
    with pytest.raises(lm.MeasureError):
        model.parse_sweep(SWEEP.replace("bw_mhz = 40.00", "bw_mhz = nan"))


def test_run_model_fails_clearly_without_the_binary(tmp_path, monkeypatch):
    import model
    monkeypatch.setattr(model, "MODEL", str(tmp_path / "nokit_model"))
    with pytest.raises(lm.MeasureError, match="make -C model"):
        model.run_model(str(tmp_path), str(tmp_path))


LINE = """* a two-stage line
.subckt inv IN OUT VCTRL VSS
Nsw OUT IN mid VSS nmos_slvt l=20n nfin=6 $ switch
Nctl mid VCTRL VSS VSS nmos_slvt l=120n
+ nfin=4
.ends inv
.subckt stage I O VC VSS
Xa I m VC VSS inv
Xb m O VC VSS inv
.ends stage
.subckt delay_line IN OUT VCTRL VSS
Xs1 IN n1 VCTRL VSS stage
Xs2 n1 OUT VCTRL VSS stage
Nrep r VCTRL VSS VSS nmos_slvt l=120n nfin=1
Ncap r VCTRL VSS VSS nmos_slvt l=60n nfin=2
.ends delay_line
"""


def test_gate_load_follows_the_net_through_the_hierarchy():
    assert ch.gate_load(LINE, "delay_line", "VCTRL") == {"120n": 17, "60n": 2}
    assert ch.gate_load(LINE, "inv", "vctrl") == {"120n": 4}


def test_gate_load_fails_on_an_unknown_cell_or_no_gate():
    with pytest.raises(lm.MeasureError):
        ch.gate_load(LINE, "nokit_line", "VCTRL")
    with pytest.raises(lm.MeasureError):
        ch.gate_load(LINE, "delay_line", "OUT")
    with pytest.raises(lm.MeasureError):
        ch.gate_load(LINE.replace("Xb m O VC VSS inv", "Xb m O VC VSS nokit_inv"),
                     "delay_line", "VCTRL")


def test_line_gates_of_the_project_line():
    with open(os.path.join(ROOT, "spice", "delay_line.sp")) as handle:
        text = handle.read()
    load = ch.gate_load(text, "delay_line", "VCTRL")
    assert sum(load.values()) >= 80
    assert ch.line_gates(text).startswith("vgate gdrain 0")


# line table

def line_calls(monkeypatch):
    """Runs with the line table recorded in place of run: (bands, frequency, reads,
    slow_settle, workers) of each call."""
    import linemeasure
    calls = []

    def fake_table(folder, vdd, bands, fractions, frequency, reads, slow_settle, workers):
        calls.append((bands, frequency, reads, slow_settle, workers))
        return [(band, 0.3, 2e-10) for band in bands], 12.0

    monkeypatch.setattr(linemeasure, "line_table", fake_table)

    class Pool:
        def submit(self, function, *arguments):
            return function(*arguments)

    runs = ch.Runs.__new__(ch.Runs)
    runs.folder, runs.pool, runs.seconds = "runs", Pool(), {}
    return runs, calls


def test_every_band_goes_to_one_line_run_with_its_chunks_in_turn(monkeypatch):
    import linemeasure
    runs, calls = line_calls(monkeypatch)
    rows, seconds = runs.line(range(8), 0.7, [3 / 7], 3.2e9)
    # one worker holds the line, so the pool's two processes are all the bench starts
    assert calls == [(list(range(8)), 3.2e9, linemeasure.READ_PAIRS,
                      linemeasure.SLOW_SETTLE_CYCLES, 1)]
    assert [band for band, _, _ in rows] == list(range(8))
    assert seconds == 12.0


def test_the_model_line_table_reads_once_and_settles_a_cycle_less(monkeypatch):
    import linemeasure
    runs, calls = line_calls(monkeypatch)
    runs.line(range(8), 0.7, [3 / 7], 3.2e9, ch.LINE_READS, ch.LINE_SLOW_SETTLE_CYCLES)
    assert calls[0][2:] == (1, linemeasure.SLOW_SETTLE_CYCLES - 1, 1)


def test_detector_deck_loads_p0_and_p8d_alike(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    plan = ch.detector_plan(T, *ch.detector_skews(T))
    text = ch.detector_deck(plan, VDD, 0.4, ".ic v(xcp.nbias)=0.28").lower()
    assert "xpd p0 p8d en " in text
    for tap in ("p0", "p8d"):
        assert f"x{tap}f {tap}a {tap}b {tap}y vregb 0 delay_line_tap" in text
        assert f"x{tap}d {tap}y {tap} vregb 0 delay_line_driver" in text
    # no load on either detector input beyond the detector and the wire
    loads = [line.split() for line in text.splitlines() if line.startswith("c")]
    assert not [fields for fields in loads if fields[1] in ("p0", "p8d", "p8")
                and not fields[0].startswith("cw_")]
    assert " p8 " not in text


def source_points(text, name):
    """(time, value) points of a PWL source written by pwl_text."""
    start = text.index(f"{name} ")
    body = text[text.index("pwl(", start) + 4:text.index(")", start)]
    numbers = [float(field) for line in body.splitlines()
               for field in line.strip().lstrip("+").split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def level_at(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


def test_preset_moves_go_to_the_search_level_first(monkeypatch):
    # VCTRL rises from the slow edge under the current step, so it can end near VMID but
    # never above the search level; the first move then always has room to fit
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    _, _, off, moves, stop = ch.loop_capacitance_plan(T)
    assert [fastsel for _, fastsel in moves] == [1, 0]
    assert off < moves[0][0] < moves[1][0] < stop
    text = ch.loop_capacitance_deck(VDD, T, 0.3, "", ".ic v(xcp.nbias)=0.28")
    preset = source_points(text, "vpre")
    fast = source_points(text, "vfast")
    # both go through bench inverters, so a low source is a high control
    assert level_at(preset, moves[0][0] - 0.1e-9) == pytest.approx(VDD)
    assert level_at(preset, moves[0][0] + 0.1e-9) == pytest.approx(0.0)
    assert level_at(fast, moves[0][0] + 0.1e-9) == pytest.approx(0.0)
    assert level_at(fast, moves[1][0] - 0.1e-9) == pytest.approx(0.0)
    assert level_at(fast, moves[1][0] + 0.1e-9) == pytest.approx(VDD)
