import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeasure as lm  # noqa: E402
import pimeasure as pm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
T = 250e-12
STEP = T / pm.CODES


def ideal(offset=100e-12, step=STEP):
    """Delays of codes 0..127 rising by step from offset, taken modulo T."""
    return {code: (offset + code * step) % T for code in range(pm.CODES)}


@pytest.fixture(scope="module")
def walk(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed for the code sequence")
    return pm.code_sequence(str(tmp_path_factory.mktemp("codes")))


# linearity

def near(value, rel=1e-6):
    """A known answer in seconds, tight at the picosecond scale (pytest.approx alone
    allows 1e-12 absolute)."""
    return pytest.approx(value, rel=rel, abs=1e-18)


def stretched(error, offset=100e-12):
    """Delays of a perfect interpolator on taps stretched by a static error: seven segments
    of (T + error)/8 from code 0 on P1, and the wrap from P8 to the next P1 short by 7/8 of
    the error."""
    long_step = (T + error) / pm.CODES
    short_step = (T - 7 * (T + error) / 8) / pm.SEGMENT
    delays, value = {}, offset
    for code in range(pm.CODES):
        delays[code] = value % T
        value += long_step if code < 112 else short_step
    return delays


def test_ideal_walk_has_no_inl():
    result = pm.linearity(ideal(), T)
    for key in ("inl", "inl_anchored", "peak_to_peak"):
        assert result[key] == near(0.0)
    assert result["step_min"] == near(STEP, rel=1e-9)
    assert result["step_max"] == near(STEP, rel=1e-9)
    assert result["monotonic"] == 1


def test_a_pure_offset_has_no_inl():
    for offset in (0.0, 37e-12, 249e-12):
        result = pm.linearity(ideal(offset=offset), T)
        assert result["inl"] == near(0.0)
        assert max(abs(value) for value in result["deviations"]) == near(0.0)


def test_one_code_off_is_fitted_over_the_circle():
    # every other code then sits d/128 below the fitted staircase and code 40 127d/128
    # above it; from code 0 the whole d shows
    delays = ideal()
    delays[40] += 1e-12
    result = pm.linearity(delays, T)
    assert result["inl"] == near(1e-12 * 127 / 128)
    assert result["deviations"][40] == near(1e-12 * 127 / 128)
    assert result["deviations"][7] == near(-1e-12 / 128)
    assert result["inl_anchored"] == near(1e-12)
    assert result["peak_to_peak"] == near(1e-12)
    assert result["step_min"] == near(STEP - 1e-12)
    assert result["step_max"] == near(STEP + 1e-12)
    assert max(range(pm.CODES), key=lambda code: abs(result["deviations"][code])) == 40


def test_one_code_early_reads_a_negative_deviation():
    delays = ideal()
    delays[90] -= 0.5e-12
    result = pm.linearity(delays, T)
    assert result["deviations"][90] == near(-0.5e-12 * 127 / 128)
    assert result["inl"] == near(0.5e-12 * 127 / 128)


def test_code_zero_off_moves_only_the_anchored_figure():
    # the line through code 0 carries code 0's own error to every other code
    delays = ideal()
    delays[0] -= 0.8e-12
    result = pm.linearity(delays, T)
    assert result["inl"] == near(0.8e-12 * 127 / 128)
    assert result["inl_anchored"] == near(0.8e-12)
    assert result["anchored"][0] == near(0.0)
    assert result["anchored"][64] == near(0.8e-12)
    assert result["peak_to_peak"] == near(0.8e-12)


def test_static_error_gives_seven_sixteenths():
    # the deviations run from -7e/16 at code 0 to +7e/16 at code 112 (P8) and back
    for error in (5e-12, -5e-12, 3e-12):
        result = pm.linearity(stretched(error), T)
        assert result["inl"] == near(7 * abs(error) / 16)
        assert result["deviations"][0] == near(-7 * error / 16)
        assert result["deviations"][112] == near(7 * error / 16)
        assert result["inl_anchored"] == near(7 * abs(error) / 8)
        assert result["peak_to_peak"] == near(7 * abs(error) / 8)
        assert result["monotonic"] == 1


def test_static_error_steps():
    result = pm.linearity(stretched(5e-12), T)
    assert result["step_max"] == near((T + 5e-12) / pm.CODES)
    assert result["step_min"] == near((T - 7 * (T + 5e-12) / 8) / pm.SEGMENT)
    result = pm.linearity(stretched(-5e-12), T)
    assert result["step_min"] == near((T - 5e-12) / pm.CODES)


def test_uniform_long_steps_turn_the_wrap_back():
    # a gain error: the wrap step carries the whole 127/128 of 3 ps, and the fit halves it
    result = pm.linearity(ideal(step=(T + 3e-12) / pm.CODES), T)
    assert result["inl_anchored"] == near(3e-12 * 127 / 128)
    assert result["inl"] == near(3e-12 * 127 / 256)
    assert result["steps"][-1] == near(STEP - 3e-12 * 127 / 128)
    assert result["monotonic"] == 0


def test_wrap_inside_the_walk_reads_the_same():
    early = pm.linearity(stretched(5e-12, offset=10e-12), T)
    late = pm.linearity(stretched(5e-12, offset=200e-12), T)
    for key in ("inl", "inl_anchored", "peak_to_peak"):
        assert early[key] == near(late[key], rel=1e-9)
    assert late["monotonic"] == 1


def test_swapped_codes_are_not_monotonic():
    delays = ideal()
    delays[50], delays[51] = delays[51], delays[50]
    result = pm.linearity(delays, T)
    assert result["monotonic"] == 0
    assert result["step_min"] == near(-STEP)


def test_walk_the_wrong_way_is_not_monotonic():
    result = pm.linearity(ideal(step=-STEP), T)
    assert result["monotonic"] == 0
    assert result["step_max"] < 0


def test_linearity_needs_every_code():
    delays = ideal()
    del delays[77]
    with pytest.raises(lm.MeasureError):
        pm.linearity(delays, T)
    delays = ideal()
    delays[3] = float("nan")
    with pytest.raises(lm.MeasureError):
        pm.linearity(delays, T)
    with pytest.raises(lm.MeasureError):
        pm.linearity(ideal(), 0.0)


# worst of the cases

def case(inl, monotonic=1, glitches=()):
    return {"inl": inl, "monotonic": monotonic, "glitches": list(glitches)}


def test_worst_inl_in_both_orders():
    small, large = case(1e-12), case(2.5e-12)
    assert pm.worst({"a": small, "b": large})[1:] == (2.5e-12, "b")
    assert pm.worst({"b": large, "a": small})[1:] == (2.5e-12, "b")


def test_one_glitch_or_step_back_clears_monotonic_in_both_orders():
    good, glitch, back = case(1e-12), case(1e-12, glitches=["period 500.0 ps"]), case(1e-12, 0)
    assert pm.worst({"a": good, "b": good})[0] == 1
    assert pm.worst({"a": good, "b": glitch})[0] == 0
    assert pm.worst({"b": glitch, "a": good})[0] == 0
    assert pm.worst({"a": back, "b": good})[0] == 0
    assert pm.worst({"b": good, "a": back})[0] == 0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(lm.MeasureError):
        pm.worst({})
    with pytest.raises(lm.MeasureError):
        pm.worst({"a": case(1e-12), "b": case(float("nan"))})
    with pytest.raises(lm.MeasureError):
        pm.worst({"a": case(1e-12)}, "peak_to_peak")


def test_worst_of_another_figure_in_both_orders():
    # the case with the larger INL is not the one with the larger peak-to-peak deviation
    first = dict(case(2e-12), peak_to_peak=3e-12)
    second = dict(case(1e-12), peak_to_peak=3.5e-12)
    assert pm.worst({"a": first, "b": second}, "peak_to_peak")[1:] == (3.5e-12, "b")
    assert pm.worst({"b": second, "a": first}, "peak_to_peak")[1:] == (3.5e-12, "b")
    assert pm.worst({"a": first, "b": second})[1:] == (2e-12, "a")


# stretched cases from the lock

OUTPUTS = [(k + 1) * T / 8 + 6e-12 for k in range(pm.TAPS)]
INTRINSIC = 20e-12


def mixed(outputs, bow=lambda code: 0.0):
    """Delays of an interpolator that mixes the taps linearly, code 16k on P(k+1), with
    bow(code) added; only codes 0 to 111 when the wrap is left out."""
    delays = {}
    for code in range(pm.CODES):
        segment, fine = divmod(code, pm.SEGMENT)
        low = outputs[segment]
        high = outputs[segment + 1] if segment + 1 < pm.TAPS else outputs[0] + T
        delays[code] = (INTRINSIC + low + fine / pm.SEGMENT * (high - low) + bow(code)) % T
    return delays


def test_stretch_of_a_linear_mix_is_exact():
    lock = mixed(OUTPUTS)
    for error in (5e-12, -5e-12):
        expected = mixed([value * (T + error) / T for value in OUTPUTS])
        moved = pm.stretched_delays(lock, OUTPUTS, error, T)
        assert sorted(moved) == list(range(pm.CODES - pm.SEGMENT))
        for code in moved:
            assert moved[code] == near(expected[code], rel=1e-9)


def test_stretch_moves_each_code_with_its_segment():
    # code 0 on P1 moves by e P1/T; code 104, half way from P7 to P8, by e (P7 + T/16)/T
    moved = pm.stretched_delays(mixed(OUTPUTS), OUTPUTS, 5e-12, T)
    assert moved[0] - mixed(OUTPUTS)[0] == near(5e-12 * OUTPUTS[0] / T)
    assert moved[104] - mixed(OUTPUTS)[104] == near(5e-12 * (OUTPUTS[6] + T / 16) / T)
    early = pm.stretched_delays(mixed(OUTPUTS), OUTPUTS, -5e-12, T)
    assert early[104] - mixed(OUTPUTS)[104] == near(-5e-12 * (OUTPUTS[6] + T / 16) / T)


def test_stretch_scales_a_bow_with_its_segment():
    def bow(code):
        return 0.5e-12 if code == 40 else 0.0

    moved = pm.stretched_delays(mixed(OUTPUTS, bow), OUTPUTS, 5e-12, T)
    expected = mixed([value * (T + 5e-12) / T for value in OUTPUTS])
    assert moved[40] - expected[40] == near(0.5e-12 * (T + 5e-12) / T)
    assert moved[41] == near(expected[41], rel=1e-9)


def test_stretch_across_the_wrap_reads_the_same():
    late = {code: (value + 200e-12) % T for code, value in mixed(OUTPUTS).items()}
    moved = pm.stretched_delays(late, OUTPUTS, 5e-12, T)
    plain = pm.stretched_delays(mixed(OUTPUTS), OUTPUTS, 5e-12, T)
    for code in moved:
        assert pm.nearest(moved[code] - plain[code] - 200e-12, T) == near(0.0)


def test_stretch_needs_every_code_and_eight_taps():
    lock = mixed(OUTPUTS)
    short = dict(lock)
    del short[5]
    with pytest.raises(lm.MeasureError):
        pm.stretched_delays(short, OUTPUTS, 5e-12, T)
    garbled = dict(lock)
    garbled[5] = float("nan")
    with pytest.raises(lm.MeasureError):
        pm.stretched_delays(garbled, OUTPUTS, 5e-12, T)
    with pytest.raises(lm.MeasureError):
        pm.stretched_delays(lock, OUTPUTS[:7], 5e-12, T)
    with pytest.raises(lm.MeasureError):
        pm.stretched_delays(lock, [-1e-12] + OUTPUTS[1:], 5e-12, T)
    with pytest.raises(lm.MeasureError):
        pm.stretched_delays(lock, OUTPUTS, float("nan"), T)
    with pytest.raises(lm.MeasureError):
        pm.stretched_delays(lock, OUTPUTS, 5e-12, 0.0)


# code sequence

def test_walk_passes_every_code_once(walk):
    codes = [state.code for state in walk]
    assert codes[0] == 0 and codes[-1] == 0
    assert sorted(set(codes)) == list(range(pm.CODES))
    kept = pm.steps(walk)
    # 128 codes, a select change at each of the 8 segment ends, and the closing code 0
    assert len(kept) == pm.CODES + 8 + 1
    assert kept[0].key() == kept[-1].key()


def test_segment_change_moves_no_weight(walk):
    kept = pm.steps(walk)
    for before, after in zip(kept, kept[1:]):
        if after.selo != before.selo:
            assert before.weight == after.weight == [1] * 16
        if after.sele != before.sele:
            assert before.weight == after.weight == [0] * 16


def test_code_decode_known_states(walk):
    first = {}
    for state in walk:
        first.setdefault(state.code, state)
    # code 0: every unit odd on P1/P5; code 21: pair 0 even, odd pair 1, 16 - 5 even units
    assert (first[0].sele, first[0].selo, sum(first[0].weight)) == ([1, 0, 0, 0], [1, 0, 0, 0], 0)
    assert (first[21].sele, first[21].selo, sum(first[21].weight)) == ([1, 0, 0, 0], [0, 1, 0, 0], 11)
    assert first[21].levels()["selo1"] == 1 and first[21].levels()["w11"] == 1
    assert first[21].levels()["w12"] == 0


def test_chunks_meet_end_to_start(walk):
    kept = pm.steps(walk)
    parts = pm.chunks(kept, (8, 40, 72, 104))
    assert [(part[0].code, part[-1].code) for part in parts] == [(8, 40), (40, 72), (72, 104),
                                                                 (104, 8)]
    inner = [state.key() for part in parts for state in part[1:]]
    assert sorted(inner) == sorted(state.key() for state in kept[:-1])


def test_chunk_may_not_start_at_a_segment_change(walk):
    kept = pm.steps(walk)
    with pytest.raises(lm.MeasureError):
        pm.chunks(kept, (16, 48))
    with pytest.raises(lm.MeasureError):
        pm.chunks(kept, (40, 8))


@pytest.mark.parametrize("name", ["pi_codes_garbled.log", "pi_codes_unfinished.log",
                                  "pi_codes_jump.log", "pi_codes_missing.log"])
def test_bad_code_sequence_fails(name):
    path = os.path.join(CASES, name)
    with pytest.raises((lm.MeasureError, OSError)):
        with open(path) as handle:
            pm.parse_states(handle.read())


def test_short_walk_fails(walk):
    lines = [f"state {index} {state.code} " + "".join(str(bit) for bit in reversed(state.sele))
             + " " + "".join(str(bit) for bit in reversed(state.selo)) + " "
             + "".join(str(bit) for bit in reversed(state.weight)) for index, state in enumerate(walk)]
    pm.parse_states("\n".join(lines) + "\ndone\n")
    with pytest.raises(lm.MeasureError):
        pm.parse_states("\n".join(lines[:-20]) + "\ndone\n")


# schedule, glitches and delays

def clock_edges(delays, period=T, begin=0.0, cycles=2):
    """Rising and falling edges of an output whose state n holds delays[n] from
    begin + n cycles T; each edge is its state's delay after a P0 edge."""
    rises, falls = [], []
    for index, delay in enumerate(delays):
        for cycle in range(cycles):
            start = begin + (index * cycles + cycle) * period
            rises.append(start + delay)
            falls.append(start + delay + period / 2)
    return sorted(rises), sorted(falls)


def states_of(codes):
    return [pm.State(code, [1, 0, 0, 0], [1, 0, 0, 0], [0] * 16) for code in codes]


def test_schedule_steps_on_whole_periods():
    rows, stop = pm.schedule(states_of([5, 6, 7]), T, 3 * T, 2)
    assert [time for time, _ in rows] == near([3 * T, 5 * T, 7 * T], rel=1e-12)
    assert stop == near(9 * T, rel=1e-12)
    with pytest.raises(lm.MeasureError):
        pm.schedule(states_of([5]), T, 0.0, 1)


def test_state_delays_read_the_last_edge():
    delays = [100e-12, 102e-12, 104e-12]
    rows, stop = pm.schedule(states_of([1, 2, 3]), T, 0.0, 2)
    rises, _ = clock_edges(delays)
    assert pm.state_delays(rows, stop, rises, 0.0, T) == near(delays, rel=1e-9)
    # against a P0 phase 30 ps later
    assert pm.state_delays(rows, stop, rises, 30e-12, T) == near(
        [value - 30e-12 for value in delays], rel=1e-9)


def test_code_delays_take_the_last_state_and_its_shift():
    rows, _ = pm.schedule(states_of([15, 16, 16, 17]), T, 0.0, 2)
    codes, shift = pm.code_delays(rows, [110e-12, 112e-12, 112.3e-12, 114e-12], T)
    assert codes == near({15: 110e-12, 16: 112.3e-12, 17: 114e-12}, rel=1e-9)
    assert shift == near(0.3e-12)
    with pytest.raises(lm.MeasureError):
        pm.code_delays(rows, [110e-12, None, 112.3e-12, 114e-12], T)


def test_clean_output_has_no_glitch():
    rises, falls = clock_edges([100e-12 + k * STEP for k in range(20)])
    assert pm.glitches(rises, falls, 0.0, 40 * T, T) == []


def test_extra_missing_and_runt_edges_are_glitches():
    rises, falls = clock_edges([100e-12] * 20)
    extra = sorted(rises + [rises[5] + 60e-12]), sorted(falls + [rises[5] + 70e-12])
    assert pm.glitches(*extra, 0.0, 40 * T, T)
    missing = [t for t in rises if t != rises[7]], [t for t in falls if t != falls[7]]
    assert any("period 500.0" in text for text in pm.glitches(*missing, 0.0, 40 * T, T))
    runt = rises, sorted([t for t in falls if t != falls[9]] + [rises[9] + 20e-12])
    assert any("high for 20.0" in text for text in pm.glitches(*runt, 0.0, 40 * T, T))
    assert pm.glitches([], [], 0.0, 40 * T, T)


# tap sets

def trapezoid(time, rise, fall, rise_time, fall_time, swing, period):
    """Periodic trapezoid: 50% up at rise, 50% down at fall, straight edges."""
    phase = (time - rise) % period
    high = (fall - rise) % period
    if phase < rise_time / 2:
        return swing * (0.5 + phase / rise_time)
    if phase < high - fall_time / 2:
        return swing
    if phase < high + fall_time / 2:
        return swing * (0.5 - (phase - high) / fall_time)
    if phase < period - rise_time / 2:
        return 0.0
    return swing * (0.5 - (period - phase) / rise_time)


def core_table(rises, falls, outputs, detector, swing=0.6, step=0.1e-12, cycles=4):
    count = int(cycles * T / step)
    time = [index * step for index in range(count)]
    table = {"time": time}
    for k in range(8):
        table[f"v(xcore.xline.y{k + 1})"] = [trapezoid(t, rises[k], falls[k], 6e-12, 9e-12,
                                                       swing, T) for t in time]
        table[f"v(xcore.p{k + 1})"] = [trapezoid(t, outputs[k], outputs[k] + T / 2, 3e-12,
                                                 3e-12, swing, T) for t in time]
    table["v(xcore.p8d)"] = [trapezoid(t, detector, detector + T / 2, 3e-12, 3e-12, swing, T)
                             for t in time]
    return table


def test_tap_set_reads_known_edges():
    rises = [k * T / 8 + 0.5e-12 * k for k in range(1, 9)]
    falls = [rise - T / 2 + 1e-12 for rise in rises]
    outputs = [rise + 6e-12 for rise in rises]
    table = core_table(rises, falls, outputs, outputs[-1] + 0.4e-12)
    taps = pm.tap_set(table, T, 2 * T, 0.6)
    assert [edge.time for edge in taps.rises] == pytest.approx(rises, abs=0.01e-12)
    assert [edge.time for edge in taps.falls] == pytest.approx(falls, abs=0.01e-12)
    # 20% to 80% of a straight edge is 0.6 of it
    assert [edge.duration for edge in taps.rises] == pytest.approx([3.6e-12] * 8, abs=0.01e-12)
    assert [edge.duration for edge in taps.falls] == pytest.approx([5.4e-12] * 8, abs=0.01e-12)
    assert taps.outputs == pytest.approx(outputs, abs=0.01e-12)
    assert taps.delay() == pytest.approx(outputs[-1] + 0.4e-12, abs=0.01e-12)


def test_tap_set_fails_on_a_missing_tap():
    rises = [k * T / 8 for k in range(1, 9)]
    table = core_table(rises, [rise - T / 2 for rise in rises], [r + 6e-12 for r in rises], T)
    table["v(xcore.xline.y5)"] = [0.0] * len(table["time"])
    with pytest.raises(lm.MeasureError):
        pm.tap_set(table, T, 2 * T, 0.6)


def tap_set(outputs, detector):
    rises = [pm.Edge(value - 6e-12, 5e-12) for value in outputs]
    falls = [pm.Edge(value - 6e-12 - T / 2, 8e-12) for value in outputs]
    return pm.TapSet(T, rises, falls, list(outputs), detector)


def test_stretch_moves_each_tap_by_its_share():
    outputs = [k * T / 8 + 6e-12 for k in range(1, 9)]
    taps = tap_set(outputs, outputs[-1] + 1e-12)
    static = taps.stretched(taps.outputs[-1] + 3e-12, "p8")
    assert static.outputs[-1] == near(outputs[-1] + 3e-12, rel=1e-9)
    moves = [after.time - before.time for before, after in zip(taps.rises, static.rises)]
    assert moves == near([3e-12 * value / outputs[-1] for value in outputs], rel=1e-9)
    assert [after.time - before.time for before, after in zip(taps.falls, static.falls)] == \
        near(moves, rel=1e-9)
    assert [edge.duration for edge in static.rises] == [edge.duration for edge in taps.rises]
    locked = taps.stretched(T, "p8d")
    assert locked.delay() == near(T, rel=1e-12)
    assert locked.outputs[0] < outputs[0]


def test_mean_taps():
    first = tap_set([k * T / 8 for k in range(1, 9)], T)
    second = tap_set([k * T / 8 + 1e-12 for k in range(1, 9)], T + 2e-12)
    mean = pm.mean_taps([first, second])
    assert mean.outputs == near([k * T / 8 + 0.5e-12 for k in range(1, 9)], rel=1e-9)
    assert mean.delay() == near(T + 1e-12, rel=1e-9)
    with pytest.raises(lm.MeasureError):
        pm.mean_taps([])


def source_value(text, name, moment):
    """Value of the B source named name in tap_sources text at a moment."""
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    expression = line.split("v=", 1)[1]
    return eval(expression, {"exp": math.exp, "floor": math.floor, "time": moment})


def crossing(text, name, level, start, stop, step=0.01e-12):
    moment = start
    before = source_value(text, name, moment) - level
    while moment < stop:
        moment += step
        after = source_value(text, name, moment) - level
        if (before < 0) != (after < 0):
            return moment
        before = after
    raise AssertionError(f"{name} does not cross {level} V")


def test_sources_put_each_edge_at_its_time_and_duration():
    outputs = [k * T / 8 + 6e-12 for k in range(1, 9)]
    taps = tap_set(outputs, outputs[-1])
    text = pm.tap_sources(taps, 0.6, 400)
    assert "ry3 sy3 y3 400" in text
    for k in (1, 5, 8):
        rise = taps.rises[k - 1].time + 2 * T
        assert crossing(text, f"by{k}", 0.3, rise - 20e-12, rise + 20e-12) == \
            pytest.approx(rise, abs=0.02e-12)
        low = crossing(text, f"by{k}", 0.12, rise - 20e-12, rise + 20e-12)
        high = crossing(text, f"by{k}", 0.48, rise - 20e-12, rise + 20e-12)
        assert high - low == pytest.approx(5e-12, abs=0.05e-12)
        fall = taps.falls[k - 1].time + 3 * T
        assert crossing(text, f"by{k}", 0.3, fall - 20e-12, fall + 20e-12) == \
            pytest.approx(fall, abs=0.02e-12)
        # flat in the middle of each phase
        assert source_value(text, f"by{k}", rise + T / 4) == pytest.approx(0.6, abs=1e-6)
        assert source_value(text, f"by{k}", fall + T / 4) == pytest.approx(0.0, abs=1e-6)


def test_sources_refuse_edges_that_fill_a_phase():
    taps = tap_set([k * T / 8 for k in range(1, 9)], T)
    taps.rises[2] = pm.Edge(taps.rises[2].time, 60e-12)
    with pytest.raises(lm.MeasureError):
        pm.tap_sources(taps, 0.6, 400)


# circuit text and tables

def test_sampler_load_copies_two_flops_to_eight():
    text = pm.sampler_load("cksamp")
    flops = [line for line in text.splitlines() if line.startswith("xsampler")]
    copies = [line for line in text.splitlines() if line.startswith("fsampler")]
    assert len(flops) == 2 and len(copies) == 2
    assert all(line.split()[-1] == "3" for line in copies)
    assert {line.split()[4] for line in flops} == {"0", "vdd"}
    assert all(line.split()[-1] == pm.SAMPLER for line in flops)


def test_tap_drivers_load_like_the_line():
    text = pm.tap_drivers()
    assert text.count("delay_line_driver") == 9
    assert text.count("delay_line_dummy") == 7
    assert "xdrv8d y8 p8d vreg 0 delay_line_driver" in text


def test_sampler_cells_need_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(lm.MeasureError):
        pm.sampler_cells()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(lm.MeasureError):
        pm.sampler_cells()


def test_output_table_reads_cksamp():
    rises, falls, outputs = pm.read_output(os.path.join(CASES, "pi_wrdata_no_taps.txt"), 0.7)
    assert rises == pytest.approx([250e-12], abs=1e-12)
    assert falls == pytest.approx([125e-12, 375e-12], abs=1e-12)
    assert outputs == []


@pytest.mark.parametrize("name", ["pi_wrdata_garbled.txt", "pi_wrdata_short.txt",
                                  "pi_wrdata_missing.txt"])
def test_bad_output_table_fails(name):
    with pytest.raises(lm.MeasureError):
        pm.read_output(os.path.join(CASES, name), 0.7)


def test_output_table_without_taps_fails_when_they_are_asked_for():
    with pytest.raises(lm.MeasureError):
        pm.read_output(os.path.join(CASES, "pi_wrdata_no_taps.txt"), 0.7, 0.6)
