import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import line_mc  # noqa: E402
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


# zero of the pump's current

@pytest.mark.parametrize("zero", [0.395, 0.41, 0.432])
def test_zero_of_a_falling_current(zero):
    points = [(v, -2e-6 * (v - zero), 0.0, []) for v in (0.40, 0.42)]
    for order in (points, points[::-1]):
        found, near = line_mc.zero_point(order)
        assert found == pytest.approx(zero, abs=1e-9)
        assert [p[0] for p in near] == [0.40, 0.42]


def test_zero_of_a_rising_current_fails():
    points = [(v, 2e-6 * (v - 0.41), 0.0, []) for v in (0.40, 0.42)]
    with pytest.raises(lm.MeasureError):
        line_mc.zero_point(points)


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


# worst pick

def test_worst_in_both_orders():
    results = [{"error": 2.1e-12, "seed": 1}, {"error": 3.4e-12, "seed": 2}]
    assert line_mc.worst(results)["seed"] == 2
    assert line_mc.worst(results[::-1])["seed"] == 2


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(lm.MeasureError):
        line_mc.worst([])
    with pytest.raises(lm.MeasureError):
        line_mc.worst([{"error": float("nan")}])


# run files

def test_garbled_run_fails():
    with pytest.raises(lm.MeasureError):
        line_mc.read_run(os.path.join(CASES, "line_mc_garbled.txt"), "p8d")


def test_missing_run_fails():
    with pytest.raises(lm.MeasureError):
        line_mc.read_run(os.path.join(CASES, "line_mc_missing.txt"), "p8d")
