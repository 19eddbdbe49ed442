import argparse
import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loop  # noqa: E402
import loopmeasure as lm  # noqa: E402
import window  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 0.7
T = 250e-12


def pulse(line):
    """(v1, v2, delay, rise, fall, width, period) of a PULSE source line."""
    fields = re.search(r"pulse\(([^)]*)\)", line).group(1).split()
    return [float(field) for field in fields]


# input clock duty
@pytest.mark.parametrize("duty, width", [(0.45, 87.5e-12), (0.55, 112.5e-12), (0.5, 100e-12)])
def test_duty_sets_the_pulse_width(duty, width):
    low, high, delay, rise, fall, pulse_width, period = pulse(loop.clock_source(VDD, T, duty))
    assert (low, high, period) == (0, VDD, pytest.approx(T))
    assert pulse_width == pytest.approx(width, abs=1e-16)
    # high from the middle of the rising edge to the middle of the falling one
    assert rise / 2 + pulse_width + fall / 2 == pytest.approx(duty * T, abs=1e-16)


def test_duty_at_3_2_ghz_keeps_its_digits():
    width = pulse(loop.clock_source(VDD, 312.5e-12, 0.5))[5]
    assert width == pytest.approx(131.25e-12, abs=1e-17)


@pytest.mark.parametrize("duty", [0.29, 0.71, 0.0, 1.0, -0.5])
def test_duty_outside_its_range_fails(duty):
    with pytest.raises(lm.MeasureError):
        loop.clock_source(VDD, T, duty)
    with pytest.raises(argparse.ArgumentTypeError):
        loop.duty_value(str(duty))


def test_duty_option_reads_a_number():
    assert loop.duty_value("0.45") == pytest.approx(0.45)
    with pytest.raises(argparse.ArgumentTypeError):
        loop.duty_value("half")


# place of VCTRL in the window
def test_window_share_known_answers():
    low, high = window.LOW * VDD, window.HIGH * VDD
    assert loop.window_share(low, VDD) == pytest.approx(0.0, abs=1e-12)
    assert loop.window_share(high, VDD) == pytest.approx(1.0)
    # 0.3 V to 0.45 V at 0.7 V: 0.3225 V is 0.15 of the way up
    assert loop.window_share(0.3225, VDD) == pytest.approx(0.15, abs=1e-9)
    assert loop.window_share(0.27, VDD) == pytest.approx(-0.2, abs=1e-9)


def test_slow_edge_level_is_its_share_of_the_window():
    level = loop.slow_edge_level(VDD)
    assert level == pytest.approx(0.3225, abs=1e-9)
    assert loop.window_share(level, VDD) == pytest.approx(loop.SLOW_EDGE_SHARE)


# band and frequency of the slow-edge point
DELAYS = {2: 244e-12, 3: 256e-12, 4: 271e-12, 5: 287e-12, 6: 305e-12, 7: 321e-12}


def test_nearest_band_to_4_ghz():
    # band 2 runs at 4.10 GHz, outside; band 3 at 3.91 GHz is the nearest inside
    assert loop.nearest_band(DELAYS, 4.0e9) == 3


def test_nearest_band_to_3_2_ghz():
    # band 7 at 3.12 GHz is outside; band 6 at 3.28 GHz
    assert loop.nearest_band(DELAYS, 3.2e9) == 6


@pytest.mark.parametrize("order", [[3, 4], [4, 3]])
def test_nearest_band_in_either_order(order):
    delays = {band: DELAYS[band] for band in order}
    assert loop.nearest_band(delays, 4.0e9) == 3
    assert loop.nearest_band(delays, 3.2e9) == 4


def test_a_delay_of_exactly_the_range_edge_is_inside():
    assert loop.nearest_band({1: 250e-12, 2: 312.5e-12}, 4.0e9) == 1
    assert loop.nearest_band({1: 250e-12, 2: 312.5e-12}, 3.2e9) == 2


@pytest.mark.parametrize("delays", [{0: 200e-12, 1: 240e-12, 7: 330e-12}, {}])
def test_no_band_in_range_fails(delays):
    with pytest.raises(lm.MeasureError):
        loop.nearest_band(delays, 4.0e9)


def test_a_delay_that_is_not_positive_fails():
    with pytest.raises(lm.MeasureError):
        loop.nearest_band({3: 0.0, 4: 271e-12}, 4.0e9)


def measured_walk(first, preferred):
    asked = []

    def delay_at(band):
        asked.append(band)
        return DELAYS.get(band, 200e-12 if band < 2 else 340e-12)

    return loop.slow_edge_band(delay_at, first, preferred), asked


def test_walk_toward_4_ghz_stops_past_it():
    (band, period, delays), asked = measured_walk(5, 4.0e9)
    assert (band, period) == (3, 256e-12)
    assert asked == [5, 4, 3, 2]
    assert set(delays) == {5, 4, 3, 2}


def test_walk_toward_3_2_ghz_goes_the_other_way():
    (band, period, _), asked = measured_walk(4, 3.2e9)
    assert (band, period) == (6, 305e-12)
    assert asked == [4, 5, 6, 7]


def test_walk_that_runs_out_of_bands_without_one_inside_fails():
    with pytest.raises(lm.MeasureError):
        loop.slow_edge_band(lambda band: 330e-12, 3, 4.0e9)


# state of a settling run
def test_final_state_reads_the_last_row_of_nodes():
    time, state = lm.final_state(os.path.join(CASES, "state_good.txt"))
    assert time == pytest.approx(1e-6)
    assert state == {"vdd": pytest.approx(0.7), "ckin": pytest.approx(1.835e-10),
                     "xcore.vctrl": pytest.approx(0.3797),
                     "xcore.xpump.qhi": pytest.approx(1.3e-5)}


@pytest.mark.parametrize("name", ["state_nan.txt", "state_short_row.txt", "state_garbled.txt",
                                  "state_header_only.txt", "no_such_state.txt"])
def test_bad_state_fails(name):
    with pytest.raises(lm.MeasureError):
        lm.final_state(os.path.join(CASES, name))


def test_voltage_settings_read_ic_and_nodeset_lines():
    text = (".ic v(xcore.xpump.nref)=0.2777 v(xcore.xpump.nfa)=0.2776\n"
            ".nodeset v(XCORE.QHI)=0\n")
    assert lm.voltage_settings(text) == {"xcore.xpump.nref": 0.2777,
                                         "xcore.xpump.nfa": 0.2776, "xcore.qhi": 0.0}


@pytest.mark.parametrize("text", [".ic v(a)=x\n", ".ic a=0.3\n", ".tran 1p 1n\n",
                                  ".ic v(a)=nan\n", ""])
def test_bad_voltage_settings_fail(text):
    with pytest.raises(lm.MeasureError):
        lm.voltage_settings(text)


def test_closed_loop_starts_every_node_but_the_driven_ones():
    held = {"xcore.vctrl": 0.38, "xcore.vreg": 0.616}
    levels = {"vdd": 0.7, "en": 0.7, "band2": 0.7, "src": 0.0, "ckin": 1e-10,
              "xcore.vctrl": 0.38, "xcore.vreg": 0.616, "xcore.p0": 0.69}
    loop_text = loop.initial_conditions(levels, loop.driven(held) - set(held))
    start_text = loop.initial_conditions(levels, loop.driven(held))
    assert lm.voltage_settings(loop_text) == {"ckin": 1e-10, "xcore.vctrl": 0.38,
                                              "xcore.vreg": 0.616, "xcore.p0": 0.69}
    assert lm.voltage_settings(start_text) == {"ckin": 1e-10, "xcore.p0": 0.69}


def test_ramped_controls_rise_from_zero_and_idle_ones_stay_at_zero():
    lines = loop.controls(VDD, 4, en=1, preset=0, fastsel=0, ramp=1e-9).splitlines()
    assert "ven en 0 pwl(0 0 1e-09 0.7)" in lines
    assert "vband2 band2 0 pwl(0 0 1e-09 0.7)" in lines
    assert "vband0 band0 0 0" in lines
    assert "vpreset preset 0 0" in lines


def test_new_corners_have_their_input_frequency():
    assert loop.FREQUENCY["ss_passives_low"] == 4.0e9
    assert loop.FREQUENCY["ff_passives_high"] == 3.2e9
