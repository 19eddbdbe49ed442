import math
import os
import sys

import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import line_mc  # noqa: E402
import linemeasure  # noqa: E402
import loopmeasure as lm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
T = 250e-12


def line_edges(stages, cycles=6, first=100e-12, detector_extra=0.0):
    """Rising edges of P0..P8 and the detector tap for stage delays stages[0..7]."""
    edges = [[] for _ in range(10)]
    for cycle in range(cycles):
        moment = first + cycle * T
        edges[0].append(moment)
        for k, stage in enumerate(stages, start=1):
            moment += stage
            edges[k].append(moment)
        edges[9].append(moment + detector_extra)
    return edges


def segment(kind="zero"):
    return line_mc.Segment(4, 0.4, kind, 0.0, 90e-12, 100e-12 + 4 * T)


# spacings with the wrap

def test_spacings_of_a_known_line():
    stages = [31e-12, 33e-12, 30e-12, 31e-12, 32e-12, 31e-12, 30e-12, 32e-12]
    delay, spacings = line_mc.readout(line_edges(stages), segment(), T)
    assert delay == pytest.approx(sum(stages), abs=1e-16)
    wrap = T - sum(stages[1:])
    assert spacings == pytest.approx(stages[1:] + [wrap], abs=1e-16)
    errors = line_mc.spacing_errors(spacings, T)
    assert max(errors) == pytest.approx(33e-12 - T / 8, abs=1e-16)
    assert errors[-1] == pytest.approx(abs(wrap - T / 8), abs=1e-16)


def test_static_error_lands_on_the_wrap():
    # every stage 1 ps long: P8 - P0 = T + 8 ps, so the wrap is T/8 - 7 ps
    stages = [T / 8 + 1e-12] * 8
    _, spacings = line_mc.readout(line_edges(stages), segment(), T)
    errors = line_mc.spacing_errors(spacings, T)
    assert spacings[-1] == pytest.approx(T / 8 - 7e-12, abs=1e-16)
    assert errors[:7] == pytest.approx([1e-12] * 7, abs=1e-16)
    assert max(errors) == pytest.approx(7e-12, abs=1e-16)


def test_detector_tap_sets_the_delay():
    stages = [T / 8] * 8
    delay, _ = line_mc.readout(line_edges(stages, detector_extra=0.6e-12), segment(), T)
    assert delay == pytest.approx(T + 0.6e-12, abs=1e-16)


def test_spacing_errors_need_eight():
    with pytest.raises(lm.MeasureError):
        line_mc.spacing_errors([T / 8] * 7, T)
    with pytest.raises(lm.MeasureError):
        line_mc.spacing_errors([T / 8] * 7 + [float("nan")], T)


def test_missing_tap_edges_fail():
    edges = line_edges([T / 8] * 8)
    edges[5] = []
    with pytest.raises(lm.MeasureError):
        line_mc.readout(edges, segment(), T)


# alternating part

def test_alternating_part_of_a_known_line():
    # odd spacings (P1-P2, P3-P4, P5-P6, P7-P8) 1 ps long and even ones 1 ps short
    spacings = [T / 8 + 1e-12, T / 8 - 1e-12] * 4
    assert line_mc.alternating(spacings) == pytest.approx(1e-12, abs=1e-16)
    swapped = [T / 8 - 1e-12, T / 8 + 1e-12] * 4
    assert line_mc.alternating(swapped) == pytest.approx(-1e-12, abs=1e-16)


def test_static_error_enters_the_alternating_part_through_the_wrap():
    # every stage 1 ps long: odd spacings T/8 + 1, even ones T/8 + 1 three times and the
    # wrap T/8 - 7, so the even mean is T/8 - 1
    _, spacings = line_mc.readout(line_edges([T / 8 + 1e-12] * 8), segment(), T)
    assert line_mc.alternating(spacings) == pytest.approx(1e-12, abs=1e-16)


def test_alternating_part_needs_eight_finite_spacings():
    with pytest.raises(lm.MeasureError):
        line_mc.alternating([T / 8] * 7)
    with pytest.raises(lm.MeasureError):
        line_mc.alternating([T / 8] * 7 + [float("nan")])


# zero of the pump's current

def line(zero, gain=-2e-5):
    """Points of a current falling through zero at zero volts, gain in A/V."""
    return lambda *levels: [(v, gain * (v - zero), 0.0, []) for v in levels]


@pytest.mark.parametrize("zero", [0.401, 0.405, 0.4115])
def test_zero_between_two_close_levels(zero):
    points = line(zero)(0.40, 0.41)
    for order in (points, points[::-1]):
        found, near = line_mc.zero_search(order, 0.07, 0.63)
        assert found == pytest.approx(zero, abs=1e-9)
        assert [point[0] for point in near] == [0.40, 0.41]


def test_zero_between_two_wide_levels_needs_a_level_there():
    assert line_mc.zero_search(line(0.35)(0.30, 0.40), 0.07, 0.63) == \
        (None, pytest.approx(0.35, abs=1e-9))


def test_zero_near_one_of_two_wide_levels_is_taken():
    found, near = line_mc.zero_search(line(0.399)(0.30, 0.40), 0.07, 0.63)
    assert found == pytest.approx(0.399, abs=1e-9)


def test_zero_above_every_level_steps_a_quarter_beyond():
    found, level = line_mc.zero_search(line(0.43)(0.40, 0.41), 0.07, 0.63)
    assert found is None
    assert level == pytest.approx(0.41 + 1.25 * 0.02, abs=1e-9)


def test_zero_below_every_level_steps_down():
    found, level = line_mc.zero_search(line(0.38)(0.40, 0.41), 0.07, 0.63)
    assert found is None
    assert level == pytest.approx(0.40 - 1.25 * 0.02, abs=1e-9)


def test_zero_just_outside_the_levels_is_taken():
    found, near = line_mc.zero_search(line(0.4115)(0.40, 0.41), 0.07, 0.63)
    assert found == pytest.approx(0.4115, abs=1e-9)
    assert [point[0] for point in near] == [0.40, 0.41]


def test_far_zero_is_reached_in_steps_of_reach():
    found, level = line_mc.zero_search(line(0.60)(0.40, 0.41), 0.07, 0.63)
    assert level == pytest.approx(0.41 + line_mc.REACH, abs=1e-9)


def test_flat_current_widens_the_search():
    flat = [(0.40, 3e-7, 0.0, []), (0.41, 3e-7, 0.0, [])]
    assert line_mc.zero_search(flat, 0.07, 0.63)[1] == \
        pytest.approx(0.41 + line_mc.WIDEN, abs=1e-9)
    wider = flat + [(0.425, 3e-7, 0.0, [])]
    assert line_mc.zero_search(wider, 0.07, 0.63)[1] == \
        pytest.approx(0.425 + 2 * line_mc.WIDEN, abs=1e-9)


def test_search_stopped_by_the_window_fails():
    with pytest.raises(lm.MeasureError):
        line_mc.zero_search(line(0.70)(0.62, 0.63), 0.07, 0.63)


def test_current_rising_through_zero_fails():
    with pytest.raises(lm.MeasureError):
        line_mc.zero_search(line(0.405, gain=2e-5)(0.40, 0.41), 0.07, 0.63)


def test_bad_points_fail():
    with pytest.raises(lm.MeasureError):
        line_mc.zero_search(line(0.405)(0.40), 0.07, 0.63)
    with pytest.raises(lm.MeasureError):
        line_mc.zero_search(line(0.405)(0.40, 0.40), 0.07, 0.63)
    with pytest.raises(lm.MeasureError):
        line_mc.zero_search([(0.40, float("nan"), 0.0, []), (0.41, -1e-7, 0.0, [])], 0.07, 0.63)


def test_second_level_on_the_copy_slope():
    assert line_mc.second_level((0.40, 2e-7), -2e-5) == pytest.approx(0.4125, abs=1e-9)
    assert line_mc.second_level((0.40, -2e-7), -2e-5) == pytest.approx(0.3875, abs=1e-9)
    # never closer than MIN_STEP, on the side of the zero
    assert line_mc.second_level((0.40, -1e-8), -2e-5) == \
        pytest.approx(0.40 - line_mc.MIN_STEP, abs=1e-9)
    with pytest.raises(lm.MeasureError):
        line_mc.second_level((0.40, 2e-7), 2e-5)


def test_interpolation_to_the_zero():
    near = [(0.40, 1e-7, T + 2e-12, [30e-12] * 8), (0.42, -1e-7, T - 2e-12, [32e-12] * 8)]
    delay, spacings = line_mc.interpolate(near, 0.405)
    assert delay == pytest.approx(T + 1e-12, abs=1e-16)
    assert spacings == pytest.approx([30.5e-12] * 8, abs=1e-16)


# band choice

def test_band_choice_takes_the_slowest_that_fits():
    assert line_mc.band_choice({3: T + 5e-12, 2: T - 20e-12}, T) == (2, None)
    assert line_mc.band_choice({3: T - 1e-12, 2: T - 20e-12}, T) == (None, 4)
    assert line_mc.band_choice({2: T + 1e-12}, T) == (None, 1)
    with pytest.raises(lm.MeasureError):
        line_mc.band_choice({0: T + 1e-12}, T)


def test_seed_reads_its_bands_only_near_t():
    clear = {3: 0.90 * T, 4: 1.08 * T, 7: 0.90 * T}
    assert line_mc.band_reads(clear, 3, T) == []
    assert line_mc.band_reads({3: 0.97 * T, 4: 1.08 * T}, 3, T) == [4, 3]
    assert line_mc.band_reads({3: 0.90 * T, 4: 1.03 * T}, 3, T) == [4, 3]
    # the slowest band has no slower neighbour
    assert line_mc.band_reads(clear, 7, T) == []
    assert line_mc.band_reads({7: 0.98 * T}, 7, T) == [7]
    with pytest.raises(lm.MeasureError):
        line_mc.band_reads({3: 0.90 * T}, 3, T)


# worst pick

def test_worst_in_both_orders():
    results = [{"error": 2.1e-12, "seed": 1}, {"error": 3.4e-12, "seed": 2}]
    assert line_mc.worst(results)["seed"] == 2
    assert line_mc.worst(results[::-1])["seed"] == 2


def test_worst_static_error_by_magnitude_in_both_orders():
    results = [{"static": 1.2e-12, "seed": 1}, {"static": -2.5e-12, "seed": 2},
               {"static": 2.0e-12, "seed": 3}]
    assert line_mc.worst(results, "static")["seed"] == 2
    assert line_mc.worst(results[::-1], "static")["seed"] == 2


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(lm.MeasureError):
        line_mc.worst([])
    with pytest.raises(lm.MeasureError):
        line_mc.worst([{"error": float("nan")}])
    with pytest.raises(lm.MeasureError):
        line_mc.worst([{"static": 1e-12}, {"static": float("nan")}], "static")


# run files

def test_garbled_run_fails():
    with pytest.raises(lm.MeasureError):
        line_mc.read_run(os.path.join(CASES, "line_mc_garbled.txt"), "p8d")


def test_missing_run_fails():
    with pytest.raises(lm.MeasureError):
        line_mc.read_run(os.path.join(CASES, "line_mc_missing.txt"), "p8d")


# starts and retries

def clock_at(text, moment):
    """Input voltage of clock_source text at a moment: the pulse plus any pwl in series."""
    total = 0.0
    for line in text.splitlines():
        kind, fields = line.split()[3].split("(")[0], line.split("(")[1].rstrip(")").split()
        values = [float(field) for field in fields]
        if kind == "pulse":
            low, high, delay, rise, fall, width, period = values
            phase = (moment - delay) % period if moment >= delay else -1.0
            if phase < 0 or phase >= rise + width + fall:
                total += low
            elif phase < rise:
                total += low + (high - low) * phase / rise
            elif phase < rise + width:
                total += high
            else:
                total += high + (low - high) * (phase - rise - width) / fall
        else:
            (t0, v0, t1, v1) = values
            total += v0 if moment <= t0 else v1 if moment >= t1 else \
                v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return total


def test_high_start_holds_the_input_high_only_at_the_start():
    low = line_mc.clock_source(0.7, T, "low")
    high = line_mc.clock_source(0.7, T, "high")
    assert clock_at(low, 0.0) == 0.0 and clock_at(high, 0.0) == pytest.approx(0.7)
    moments = [line_mc.CLOCK_START + k * 10e-12 for k in range(100)]
    assert [clock_at(high, moment) for moment in moments] == \
        pytest.approx([clock_at(low, moment) for moment in moments], abs=1e-12)
    # first rising edge half way up
    middle = line_mc.CLOCK_START + line_mc.CLOCK_EDGE / 2
    assert clock_at(low, middle) == pytest.approx(0.35)
    with pytest.raises(lm.MeasureError):
        line_mc.clock_source(0.7, T, "middle")


def test_free_start_guesses_vreg_where_the_others_hold_it(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    segments = line_mc.schedule([(3, 0.35, "zero")], T)

    def vreg_lines(start, vreg):
        text = line_mc.deck("t", "core.sp", "", 0.7, T, segments, "p8d", 80, start, vreg)
        return [line for line in text.splitlines() if "v(xcore.vreg)=" in line]

    assert vreg_lines("low", 0.6221) == [".ic v(xcore.vreg)=0.6221"]
    assert vreg_lines("high", 0.6221) == [".ic v(xcore.vreg)=0.6221"]
    assert vreg_lines("free", 0.6221) == [".nodeset v(xcore.vreg)=0.6221"]
    assert vreg_lines("free", None) == [".nodeset v(xcore.vreg)={0.88*vdd}"]
    assert vreg_lines("gmin", 0.6221) == [".ic v(xcore.vreg)=0.6221"]
    assert vreg_lines("band0", 0.6221) == [".nodeset v(xcore.vreg)=0.6221"]
    # the free, gmin and band0 starts' clock is the low start's
    for start in ("free", "gmin", "band0"):
        assert line_mc.clock_source(0.7, T, start) == line_mc.clock_source(0.7, T, "low")


def test_only_the_gmin_start_allows_gmin_stepping(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    segments = line_mc.schedule([(3, 0.35, "zero")], T)

    def options(start):
        text = line_mc.deck("t", "core.sp", "", 0.7, T, segments, "p8d", 80, start, 0.62)
        return [line for line in text.splitlines() if line.startswith(".options")]

    for start in ("low", "high", "free"):
        assert options(start) == [".options klu method=trap rshunt=1e9 gminsteps=0"]
    for start in ("gmin", "band0"):
        assert options(start) == [".options klu method=trap rshunt=1e9"]


def test_band0_start_holds_the_band_bits_low_until_before_the_clock(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    segments = line_mc.schedule([(5, 0.35, "zero"), (6, 0.40, "zero")], T)

    def source(start, name):
        """(time, value) pairs of one PWL source, flattened."""
        text = line_mc.deck("t", "core.sp", "", 0.7, T, segments, "p8d", 80, start, 0.62)
        block = text[text.index(f"{name} "):]
        block = block[:block.index(")") + 1]
        return [float(word) for word in block.split("pwl(")[1].replace("+", " ")
                .replace(")", " ").split()]

    ramp = linemeasure.CONTROL_RAMP
    second = segments[1].step
    # band 5 is bits 0 and 2, band 6 bits 1 and 2
    assert source("low", "vband0") == pytest.approx([0, 0.7, second, 0.7, second + ramp, 0])
    assert source("band0", "vband0") == pytest.approx(
        [0, 0, 50e-12, 0, 50e-12 + ramp, 0.7, second, 0.7, second + ramp, 0])
    assert source("band0", "vband2") == pytest.approx([0, 0, 50e-12, 0, 50e-12 + ramp, 0.7])
    assert source("band0", "vband1")[:2] == [0, 0]
    assert 50e-12 + ramp < line_mc.CLOCK_START
    # VCTRL is the low start's
    assert source("band0", "vforce") == source("low", "vforce")


def test_stop_at_the_operating_point_or_part_way():
    with open(os.path.join(CASES, "line_mc_stop_start.log")) as handle:
        assert line_mc.stopped_at_start(handle.read()) is True
    with open(os.path.join(CASES, "line_mc_stop_part_way.log")) as handle:
        assert line_mc.stopped_at_start(handle.read()) is False
    with pytest.raises(lm.MeasureError):
        line_mc.stopped_at_start("Error: no such vector v(xcore.p0)\n")


def fake_runs(monkeypatch, tmp_path, stops):
    """spicerun.run that stops as stops[place] says ('start' or 'part-way'), else finishes."""
    tried = []

    def run(folder, place, text, gmin_fallback=True):
        # line_mc tries its own starts after a failed operating point, not spicerun's
        assert gmin_fallback is False
        tried.append((place, text))
        os.makedirs(os.path.join(folder, place), exist_ok=True)
        kind = stops.get(place)
        log = {"start": "line_mc_stop_start.log", "part-way": "line_mc_stop_part_way.log",
               "other": "line_mc_stop_other.log"}.get(kind)
        if log:
            with open(os.path.join(CASES, log)) as source, \
                    open(os.path.join(folder, place, "run.log"), "w") as target:
                target.write(source.read())
            raise lm.MeasureError(f"{place}: ngspice says 'timestep too small'")
        return "", 0.0

    monkeypatch.setattr(line_mc.spicerun, "run", run)
    monkeypatch.setattr(line_mc, "_finest", 0)
    return tried


def test_failed_operating_point_starts_high(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, tmp_path, {"a": "start"})
    place, steps, start, _ = line_mc.simulate(str(tmp_path), "a",
                                              lambda steps, start: f"{steps} {start}")
    assert place == "a_high" and steps == line_mc.STEPS_PER_CYCLE[0] and start == 1
    place, _, start, _ = line_mc.simulate(str(tmp_path), "b",
                                          lambda steps, start: f"{steps} {start}", start)
    assert place == "b_high" and start == 1
    assert [text for _, text in tried] == ["120 low", "120 high", "120 high"]


def test_failed_operating_point_tries_the_other_start_then_a_finer_step(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, tmp_path, {"a_high": "start"})
    place, steps, start, _ = line_mc.simulate(str(tmp_path), "a",
                                              lambda steps, start: f"{steps} {start}", 1)
    assert place == "a" and steps == 120 and start == 0
    tried = fake_runs(monkeypatch, tmp_path, {"b_high": "start", "b": "start"})
    place, steps, start, _ = line_mc.simulate(str(tmp_path), "b",
                                              lambda steps, start: f"{steps} {start}", 1)
    assert place == "b_free" and steps == 120 and start == 2
    assert [text for _, text in tried] == ["120 high", "120 low", "120 free"]
    tried = fake_runs(monkeypatch, tmp_path, {"c_high": "start", "c": "start",
                                              "c_free": "start"})
    place, steps, start, _ = line_mc.simulate(str(tmp_path), "c",
                                              lambda steps, start: f"{steps} {start}", 1)
    assert place == "c_gmin" and steps == 120 and start == 3
    assert [text for _, text in tried] == ["120 high", "120 low", "120 free", "120 gmin"]
    tried = fake_runs(monkeypatch, tmp_path, {"d_high": "start", "d": "start",
                                              "d_free": "start", "d_gmin": "start"})
    place, steps, start, _ = line_mc.simulate(str(tmp_path), "d",
                                              lambda steps, start: f"{steps} {start}", 1)
    # the finer step starts from the last start tried
    assert place == "d_band0" and steps == 120 and start == 4
    assert [text for _, text in tried] == ["120 high", "120 low", "120 free", "120 gmin",
                                           "120 band0"]
    tried = fake_runs(monkeypatch, tmp_path, {"e_high": "start", "e": "start",
                                              "e_free": "start", "e_gmin": "start",
                                              "e_band0": "start"})
    place, steps, start, _ = line_mc.simulate(str(tmp_path), "e",
                                              lambda steps, start: f"{steps} {start}", 1)
    # the finer step starts from the last start tried
    assert place == "e_t160_band0" and steps == 160 and start == 4
    assert [text for _, text in tried] == ["120 high", "120 low", "120 free", "120 gmin",
                                           "120 band0", "160 band0"]


def test_stop_part_way_takes_a_finer_step_for_later_runs(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, tmp_path, {"a": "part-way"})
    place, steps, _, _ = line_mc.simulate(str(tmp_path), "a",
                                          lambda steps, start: f"{steps} {start}")
    assert place == "a_t160" and steps == 160
    place, steps, _, _ = line_mc.simulate(str(tmp_path), "b",
                                          lambda steps, start: f"{steps} {start}")
    assert place == "b_t160"
    assert [text for _, text in tried] == ["120 low", "160 low", "160 low"]


def test_retries_run_out(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, {f"a{step}{start}": "start"
                                      for step in ("", "_t160", "_t200")
                                      for start in ("", "_high", "_free", "_gmin", "_band0")})
    with pytest.raises(lm.MeasureError):
        line_mc.simulate(str(tmp_path), "a", lambda steps, start: "")
    fake_runs(monkeypatch, tmp_path, {"b": "part-way", "b_t160": "part-way",
                                      "b_t200": "part-way"})
    with pytest.raises(lm.MeasureError):
        line_mc.simulate(str(tmp_path), "b", lambda steps, start: "")


def test_other_failure_is_not_retried(monkeypatch, tmp_path):
    tried = fake_runs(monkeypatch, tmp_path, {"a": "other"})
    with pytest.raises(lm.MeasureError):
        line_mc.simulate(str(tmp_path), "a", lambda steps, start: "")
    assert len(tried) == 1


def test_continue_start_runs_only_with_a_netlist(monkeypatch, tmp_path):
    stops = {f"a{start}": "start" for start in ("", "_high", "_free", "_gmin", "_band0")}
    tried = fake_runs(monkeypatch, tmp_path, stops)
    place, _, start, _ = line_mc.simulate(str(tmp_path), "a",
                                          lambda steps, start: f"{steps} {start}")
    # without a netlist the finer step follows band0
    assert place == "a_t160_band0" and start == 4
    assert "120 continue" not in [text for _, text in tried]


# An ngspice ascii raw file of two points, in the layout ngspice 45 writes: node a, a
# subcircuit node, a device-internal node, a node below ground and a branch current.
RAW_VARIABLES = (("time", "time"), ("v(a)", "voltage"), ("v(x1.b)", "voltage"),
                 ("v(x1.m1#dnode)", "voltage"), ("v(c)", "voltage"), ("i(v1)", "current"))
RAW_POINTS = ((0.0, 1.0, 0.5, 0.25, -0.3, -5e-4), (2e-18, 1.0, 0.4, 0.25, -0.3, -5e-4))


def raw_text(points=RAW_POINTS, variables=RAW_VARIABLES):
    lines = ["Title: divider", "Date: Thu Dec 24 13:51:51  2026", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(variables)}", f"No. Points: {len(points)}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" if isinstance(value, float) else f"\t{value}"
                  for value in point[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def continuation_runs(monkeypatch, tmp_path, fail=None, raw=None):
    """spicerun.run whose runs stop at their operating point except at the continue start;
    it writes raw (raw_text() unless given) for each continuation step (the step named
    fail stops)."""
    tried = []

    def run(folder, place, text, gmin_fallback=True):
        # line_mc tries its own starts after a failed operating point, not spicerun's
        assert gmin_fallback is False
        tried.append((place, text))
        os.makedirs(os.path.join(folder, place), exist_ok=True)
        if place == fail or "continue" not in place:
            with open(os.path.join(CASES, "line_mc_stop_start.log")) as source, \
                    open(os.path.join(folder, place, "run.log"), "w") as target:
                target.write(source.read())
            raise lm.MeasureError(f"{place}: ngspice says 'timestep too small'")
        if "_x" in place:
            with open(os.path.join(folder, place, "op.raw"), "w") as target:
                target.write(raw or raw_text())
            with open(os.path.join(folder, place, "run.log"), "w") as target:
                target.write("No. of Data Rows : 2\n")
        return "", 0.0

    monkeypatch.setattr(line_mc.spicerun, "run", run)
    monkeypatch.setattr(line_mc, "_finest", 0)
    return tried


def continue_text(steps, start, netlist=None, nodesets="", probe=False):
    return (f"{steps} {start} {os.path.basename(netlist or 'own.sp')} probe={probe}\n"
            f".ic v(a)=1\n{nodesets}")


def test_continue_start_scales_the_shifts_and_chains_the_nodesets(monkeypatch, tmp_path):
    netlist = tmp_path / "seed.sp"
    netlist.write_text("m1 d g s b nmos nfin=2 delvtrand=2.000000e-02\n")
    tried = continuation_runs(monkeypatch, tmp_path)
    place, steps, start, _ = line_mc.simulate(str(tmp_path), "a", continue_text, 0,
                                              str(netlist))
    assert place == "a_continue" and steps == 120 and start == 5
    steps_run = [(name, text) for name, text in tried if name.startswith("a_continue")]
    assert [name for name, _ in steps_run] == ["a_continue_x0p5", "a_continue_x0p6",
                                               "a_continue_x0p7", "a_continue_x0p8",
                                               "a_continue_x0p9", "a_continue_x1",
                                               "a_continue"]
    # each step's deck is a probe of its own scaled copy
    assert "a_continue_x0p6.sp probe=True" in steps_run[1][1]
    assert (tmp_path / "a_continue_x0p6.sp").read_text().split("delvtrand=")[1].strip() \
        == "1.200000e-02"
    # the first step has no nodesets, the later ones the case's node voltages, less the
    # deck's own .ic node, the device-internal node and the current
    assert ".nodeset" not in steps_run[0][1]
    for _, text in steps_run[1:]:
        assert text.count(".nodeset") == 2
        assert ".nodeset v(c)=-0.3" in text and ".nodeset v(x1.b)=0.5" in text
    assert "own.sp probe=False" in steps_run[-1][1]


def test_failed_continuation_step_counts_as_a_failed_start(monkeypatch, tmp_path):
    netlist = tmp_path / "seed.sp"
    netlist.write_text("m1 d g s b nmos nfin=2 delvtrand=2.000000e-02\n")
    tried = continuation_runs(monkeypatch, tmp_path, fail="a_continue_x0p9")
    place, steps, start, _ = line_mc.simulate(str(tmp_path), "a", continue_text, 0,
                                              str(netlist))
    # the finer step starts from the continue start, which now runs through
    assert place == "a_t160_continue" and steps == 160 and start == 5
    assert "a_continue" not in [name for name, _ in tried]


def test_scale_shifts_known_answer():
    text = ("m1 d g s b nmos nfin=2 delvtrand=2.000000e-02 * one\n"
            "m2 d g s b pmos nfin=1 DELVTRAND = -4e-3\n")
    scaled = line_mc.scale_shifts(text, 0.5)
    assert "delvtrand=1.000000e-02 * one" in scaled
    assert "DELVTRAND = -2.000000e-03" in scaled
    assert line_mc.scale_shifts(text, 1.0).count("delvtrand") == 1


def test_scale_shifts_garbled_value_fails():
    with pytest.raises(lm.MeasureError):
        line_mc.scale_shifts("m1 d g s b nmos delvtrand=2e-02x\n", 0.5)
    with pytest.raises(lm.MeasureError):
        line_mc.scale_shifts("m1 d g s b nmos delvtrand={sh}\n", 0.5)


def test_garbled_raw_of_a_continuation_step_is_not_retried(monkeypatch, tmp_path):
    netlist = tmp_path / "seed.sp"
    netlist.write_text("m1 d g s b nmos nfin=2 delvtrand=2.000000e-02\n")
    garbled = raw_text().replace("\t5.000000000000000e-01", "\t0.5v", 1)
    tried = continuation_runs(monkeypatch, tmp_path, raw=garbled)
    with pytest.raises(lm.MeasureError, match="garbled value"):
        line_mc.simulate(str(tmp_path), "a", continue_text, 0, str(netlist))
    assert [name for name, _ in tried][-1] == "a_continue_x0p5"


def test_operating_point_reads_the_first_point():
    voltages = line_mc.operating_point(raw_text())
    # the first point's, not the second's (x1.b moved to 0.4 V there)
    assert voltages == {"a": 1.0, "x1.b": pytest.approx(0.5), "c": -0.3}


def test_garbled_or_cut_raw_fails():
    with pytest.raises(lm.MeasureError):
        line_mc.operating_point(raw_text().replace("\t5.000000000000000e-01", "\t0.5v", 1))
    with pytest.raises(lm.MeasureError):
        line_mc.operating_point(raw_text(points=((0.0, 1.0, float("nan"), 0.2, 0.1, 0.0),)))
    good = raw_text()
    with pytest.raises(lm.MeasureError):
        line_mc.operating_point(good[:good.index("Values:") + 30])
    with pytest.raises(lm.MeasureError):
        line_mc.operating_point(good.replace("Values:", "Points:"))
    with pytest.raises(lm.MeasureError):
        line_mc.operating_point("")


def test_held_nodes_are_left_out_of_the_nodesets():
    held = line_mc.held_nodes(".ic v(xcore.vreg)=0.6 v(xcore.xpump.vref)=0.3\n"
                              ".nodeset v(xcore.xpump.qhi)=0\nr1 v(x) 0 1\n")
    assert held == {"xcore.vreg", "xcore.xpump.vref", "xcore.xpump.qhi"}
    lines = line_mc.nodeset_lines({"xcore.VREG": 0.6, "xcore.p0": 0.1}, held)
    assert lines == ".nodeset v(xcore.p0)=0.1\n"


def test_probe_deck_only_finds_the_operating_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.sp")
    segments = line_mc.schedule([(3, 0.4, "zero")], 1 / 3.2e9)
    probe = line_mc.deck("t", "n.sp", "", 0.7, 1 / 3.2e9, segments, "p8d", 80, "continue",
                         0.62, ".nodeset v(xcore.p0)=0.1\n", probe=True)
    assert ".tran 1e-14 2e-14" in probe and "write op.raw" in probe
    assert "wrdata" not in probe and ".nodeset v(xcore.p0)=0.1" in probe
    run = line_mc.deck("t", "n.sp", "", 0.7, 1 / 3.2e9, segments, "p8d", 80, "continue", 0.62)
    low = line_mc.deck("t", "n.sp", "", 0.7, 1 / 3.2e9, segments, "p8d", 80, "low", 0.62)
    # with no nodesets the continue start's run deck is the low start's
    assert run == low


# mismatch-free copy

def test_mismatch_free_copy_has_no_draw():
    root = os.path.join(os.path.dirname(__file__), "..")
    with open(os.path.join(root, "signoff", "ramtine.toml"), "rb") as handle:
        library = tomllib.load(handle)["library"]
    text = ""
    for cell in library["cells"] + ["dll_core"]:
        with open(os.path.join(root, library["schematic"].format(cell=cell))) as handle:
            text += handle.read() + "\n"
    nominal, values = line_mc.seed_netlist(text, line_mc.NOMINAL)
    seeded, seeded_values = line_mc.seed_netlist(text, 1)
    assert len(values) == len(seeded_values) > 100
    assert not any(values.values()) and all(seeded_values.values())
    assert nominal.count("delvtrand=0.000000e+00") == nominal.count("delvtrand=")


# spread over the seeds

PS = 1e-12


def test_pooled_sigma_of_a_hand_set():
    # means 2 and 6 ps: pooled over the two frequencies sqrt(4/2), where all four taken
    # together would give sqrt(20/3) and the population form 1
    groups = [[1 * PS, 3 * PS], [5 * PS, 7 * PS]]
    assert line_mc.pooled_sigma(groups) == pytest.approx(math.sqrt(2) * PS, rel=1e-9)
    figure, means, sigma = line_mc.three_sigma(groups)
    assert means == pytest.approx([2 * PS, 6 * PS], rel=1e-9)
    assert figure == pytest.approx((6 + 3 * math.sqrt(2)) * PS, rel=1e-9)


def test_unequal_groups_pool_by_count():
    # squares 2 + 8 over 5 - 2 values
    groups = [[0.0, 2 * PS], [-2 * PS, 0.0, 2 * PS]]
    assert line_mc.pooled_sigma(groups) == pytest.approx(math.sqrt(10 / 3) * PS, rel=1e-9)


def test_negative_mean_counts_by_magnitude():
    figure, means, _ = line_mc.three_sigma([[-7 * PS, -5 * PS], [1 * PS, 3 * PS]])
    assert means == pytest.approx([-6 * PS, 2 * PS], rel=1e-9)
    assert figure == pytest.approx((6 + 3 * math.sqrt(2)) * PS, rel=1e-9)


def test_sigma_needs_two_finite_seeds_at_every_frequency():
    for groups in ([], [[1 * PS]], [[1 * PS, 2 * PS], [3 * PS]], [[1 * PS, 2 * PS], []],
                   [[1 * PS, float("nan")]], [[1 * PS, float("inf")], [1 * PS, 2 * PS]]):
        with pytest.raises(lm.MeasureError):
            line_mc.pooled_sigma(groups)


def seed_result(frequency, errors, static, seed=1):
    """A seed's result with spacing k at T/8 + errors[k]."""
    period = 1 / frequency
    return {"seed": seed, "frequency": frequency, "period": period, "static": static,
            "spacings": [period / 8 + error for error in errors]}


def spacing_case():
    # spacing 3 reads +1 and +3 ps at 3.2 GHz, +5 and +7 ps at 4.0 GHz; the wrap carries
    # -7/8 of each static error and a residual of -/+0.5 ps at 3.2 GHz and +/-1 ps at 4.0 GHz
    results = []
    for frequency, values, statics, residuals in ((3.2e9, (1, 3), (-1, -3), (0.5, -0.5)),
                                                  (4.0e9, (5, 7), (-2, -2), (1, -1))):
        for seed, (value, static, residual) in enumerate(zip(values, statics, residuals),
                                                         start=1):
            errors = [0.0] * 8
            errors[2] = value * PS
            errors[7] = (-7 / 8 * static + residual) * PS
            results.append(seed_result(frequency, errors, static * PS, seed))
    return results


def test_spread_figures_of_a_known_set():
    results = spacing_case()
    for order in (results, results[::-1]):
        found = line_mc.spread_figures(order, (3.2e9, 4.0e9))
        # inner: squares 2 + 2 over 28 values less 14 means, seven spacings of one seed each
        assert found["inner_sigma"] == pytest.approx(math.sqrt(2 / 7) * PS, rel=1e-6)
        assert found["inner_dof"] == 7
        assert found["inner_three_sigma"] == pytest.approx((6 + 3 * math.sqrt(2 / 7)) * PS,
                                                           rel=1e-6)
        assert found["spacing_means"][2] == pytest.approx([2 * PS, 6 * PS], rel=1e-6)
        assert found["spacing_sigmas"][2] == pytest.approx(math.sqrt(2) * PS, rel=1e-6)
        assert found["spacing_sigmas"][0] == pytest.approx(0.0, abs=1e-18)

        # wrap: means 1.75 ps, residual squares 0.5 + 2 over 2, static sigma 1 ps
        assert found["spacing_means"][7] == pytest.approx([1.75 * PS, 1.75 * PS], rel=1e-6)
        assert found["wrap_residual_sigma"] == pytest.approx(math.sqrt(1.25) * PS, rel=1e-6)
        assert found["wrap_sigma"] == pytest.approx(math.sqrt(49 / 64 + 1.25) * PS, rel=1e-6)
        assert found["wrap_dof"] == pytest.approx((49 / 64 + 1.25) ** 2
                                                  / ((49 / 64) ** 2 + 1.25 ** 2), rel=1e-6)
        assert found["wrap_three_sigma"] == pytest.approx(
            (1.75 + 3 * math.sqrt(49 / 64 + 1.25)) * PS, rel=1e-6)

        # the inner figure is the larger here, and above the worst seed
        assert found["spacing_worst_seed"] == pytest.approx(7 * PS, rel=1e-6)
        assert found["spacing_three_sigma"] == found["inner_three_sigma"]
        assert found["spacing"] == found["spacing_three_sigma"]

        # static: means -2 and -2 ps, squares 2 over 4 - 2 values
        assert found["static_means"] == pytest.approx([-2 * PS, -2 * PS], rel=1e-9)
        assert found["static_sigma"] == pytest.approx(1 * PS, rel=1e-9)
        assert found["static_dof"] == 1
        assert found["static_three_sigma"] == pytest.approx(5 * PS, rel=1e-9)
        assert found["static_worst_seed"] == pytest.approx(3 * PS, rel=1e-9)
        assert found["static"] == pytest.approx(5 * PS, rel=1e-9)


def wrap_case(sign=-1.0):
    """Four seeds at one frequency, inner spacings exact, static errors -3, -1, +1, +3 ps
    and the wrap carrying sign * 7/8 of each."""
    results = []
    for seed, static in enumerate((-3, -1, 1, 3), start=1):
        errors = [0.0] * 7 + [sign * 7 / 8 * static * PS]
        results.append(seed_result(3.2e9, errors, static * PS, seed))
    return results


def test_wrap_takes_the_static_sigma():
    # static sigma sqrt(20/3) ps and no residual: the wrap's sigma is 7/8 of it
    results = wrap_case()
    for order in (results, results[::-1]):
        found = line_mc.spread_figures(order, (3.2e9,))
        static_sigma = math.sqrt(20 / 3)
        assert found["wrap_residual_sigma"] == pytest.approx(0.0, abs=1e-18)
        assert found["wrap_sigma"] == pytest.approx(7 / 8 * static_sigma * PS, rel=1e-6)
        assert found["wrap_three_sigma"] == pytest.approx(21 / 8 * static_sigma * PS, rel=1e-6)
        assert found["wrap_dof"] == pytest.approx(3, rel=1e-9)
        assert found["inner_three_sigma"] == pytest.approx(0.0, abs=1e-18)
        assert found["spacing"] == found["wrap_three_sigma"]


def test_wrap_with_the_static_error_on_the_wrong_side_reads_wider():
    # a wrap that moved with the static error would be a swapped sign: its residual is
    # then 7/4 of each static error
    found = line_mc.spread_figures(wrap_case(sign=1.0), (3.2e9,))
    static_sigma = math.sqrt(20 / 3)
    assert found["wrap_residual_sigma"] == pytest.approx(7 / 4 * static_sigma * PS, rel=1e-6)
    assert found["wrap_sigma"] == pytest.approx(math.sqrt(49 / 64 + 49 / 16) * static_sigma * PS,
                                                rel=1e-6)


def test_worst_seed_wins_over_a_tight_spread():
    # one seed of twelve with P1-P2 at +10 ps: the seven inner spacings pool squares of
    # 100 x 11/12 over 84 - 7, so |mean| + 3 sigma is 0.83 + 3 x 1.09 = 4.11 ps
    results = [seed_result(3.2e9, [10 * PS] + [0.0] * 7, 0.0, seed=1)]
    results += [seed_result(3.2e9, [0.0] * 8, 0.0, seed=seed) for seed in range(2, 13)]
    for order in (results, results[::-1]):
        found = line_mc.spread_figures(order, (3.2e9,))
        assert found["inner_sigma"] == pytest.approx(math.sqrt(100 * 11 / 12 / 77) * PS,
                                                     rel=1e-6)
        assert found["inner_dof"] == 77
        assert found["spacing_three_sigma"] == pytest.approx(4.107 * PS, abs=0.001 * PS)
        assert found["spacing"] == pytest.approx(10 * PS, rel=1e-6)


def test_worst_static_seed_wins_over_a_tight_spread():
    # one seed of twelve at -10 ps: |mean| + 3 sigma is 0.83 + 3 x 2.89 = 9.49 ps
    results = [seed_result(3.2e9, [0.0] * 7 + [70 / 8 * PS], -10 * PS, seed=1)]
    results += [seed_result(3.2e9, [0.0] * 8, 0.0, seed=seed) for seed in range(2, 13)]
    for order in (results, results[::-1]):
        found = line_mc.spread_figures(order, (3.2e9,))
        assert found["static_three_sigma"] == pytest.approx(9.49 * PS, abs=0.01 * PS)
        assert found["static"] == pytest.approx(10 * PS, rel=1e-9)
        assert found["static_dof"] == 11


def test_degrees_of_freedom_known_answers():
    assert line_mc.seed_dof([[1, 2, 3, 4], [5, 6, 7, 8]]) == 3
    assert line_mc.combined_dof([(1.0, 3), (1.0, 3)]) == pytest.approx(6)
    assert line_mc.combined_dof([(4.0, 3), (0.0, 3)]) == pytest.approx(3)
    assert line_mc.combined_dof([(0.0, 3), (4.0, 5)]) == pytest.approx(5)
    assert line_mc.combined_dof([(0.0, 3), (0.0, 5)]) == pytest.approx(8)
    for parts in ([], [(-1.0, 3)], [(1.0, 0)], [(float("nan"), 3)]):
        with pytest.raises(lm.MeasureError):
            line_mc.combined_dof(parts)


def test_spread_of_a_missing_frequency_or_a_single_seed_fails():
    results = spacing_case()
    with pytest.raises(lm.MeasureError):
        line_mc.spread_figures([r for r in results if r["frequency"] == 3.2e9], (3.2e9, 4.0e9))
    with pytest.raises(lm.MeasureError):
        line_mc.spread_figures([r for r in results if r["seed"] == 1], (3.2e9, 4.0e9))
    with pytest.raises(lm.MeasureError):
        line_mc.spread_figures(results, (3.2e9,))


def test_spread_of_a_nan_fails():
    results = spacing_case()
    results[1] = dict(results[1], static=float("nan"))
    with pytest.raises(lm.MeasureError):
        line_mc.spread_figures(results, (3.2e9, 4.0e9))
    results = spacing_case()
    results[2]["spacings"][4] = float("nan")
    with pytest.raises(lm.MeasureError):
        line_mc.spread_figures(results, (3.2e9, 4.0e9))
