"""Settling time constant of a loop's phase error, for the model against the transistors."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise as ch  # noqa: E402
import loopmeasure as lm  # noqa: E402
import window  # noqa: E402

# reduced characterisation: line levels around lock, detector skews near zero
# The loop bench starts VCTRL on the slow side of lock, 10 ps of line delay away, so the
# lowest level sits 5% of VDD (35 mV at 0.7 V) below lock. A step run whose VCTRL leaves
# the measured levels fails.
REDUCED_OFFSETS = (-0.05, 0.0, 0.02)
REDUCED_FRESH = (-0.60,)
REDUCED_SKEWS = (-0.40, 0.35)
REDUCED_FINE = (-15e-12, -6e-12, -2e-12, 2e-12, 6e-12, 15e-12)
REDUCED_DETECTOR = (0.0,)


def read_rows(path):
    """(time s, error s) rows of a trajectory file in columns time_ns error_ps [more].

    Fields may be split by spaces or commas, '#' starts a comment, and a first line of
    column names is skipped. Every other line must hold two or more finite numbers, and
    time must rise.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise lm.MeasureError(f"cannot read {path}: {error}") from error
    rows = []
    for number, raw in enumerate(lines, start=1):
        text = raw.split("#")[0].replace(",", " ").split()
        if not text:
            continue
        if not rows and number == first_content(lines) and not looks_numeric(text[0]):
            continue
        if len(text) < 2:
            raise lm.MeasureError(f"{path}:{number}: fewer than two fields")
        try:
            time, error = float(text[0]) * 1e-9, float(text[1]) * 1e-12
        except ValueError as fault:
            raise lm.MeasureError(f"{path}:{number}: '{raw.strip()}' does not parse") from fault
        if not (math.isfinite(time) and math.isfinite(error)):
            raise lm.MeasureError(f"{path}:{number}: a value is not finite")
        if rows and time <= rows[-1][0]:
            raise lm.MeasureError(f"{path}:{number}: time does not rise")
        rows.append((time, error))
    if len(rows) < 3:
        raise lm.MeasureError(f"{path}: fewer than three rows")
    return rows


def first_content(lines):
    for number, raw in enumerate(lines, start=1):
        if raw.split("#")[0].strip():
            return number
    return 0


def looks_numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def settled_value(rows, start):
    """Mean error of the rows at or after start."""
    late = [error for time, error in rows if time >= start]
    if not late:
        raise lm.MeasureError("no rows after the settling start")
    return sum(late) / len(late)


def fit_tau(rows, start, stop, settled):
    """Time constant of the error toward its settled value over [start, stop].

    A straight line through ln|error - settled| against time; its slope is -1/tau. The
    distance to the settled value must keep one sign over the span and shrink.
    """
    if not stop > start:
        raise lm.MeasureError("the fit span is empty")
    points = [(time, error - settled) for time, error in rows if start <= time <= stop]
    if len(points) < 3:
        raise lm.MeasureError(f"{len(points)} rows in the fit span, three needed")
    signs = {distance > 0 for _, distance in points}
    if any(distance == 0 for _, distance in points) or len(signs) > 1:
        raise lm.MeasureError("the error reaches its settled value inside the fit span")
    xs = [time for time, _ in points]
    ys = [math.log(abs(distance)) for _, distance in points]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if slope >= 0:
        raise lm.MeasureError("the error does not settle over the fit span")
    return -1.0 / slope


def model_error_pct(tau_model, tau_transistor):
    """100 |tau_model - tau_transistor| / tau_transistor."""
    for value in (tau_model, tau_transistor):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise lm.MeasureError(f"a time constant of {value} is no positive number")
    return 100.0 * abs(tau_model - tau_transistor) / tau_transistor


def compare(model_rows, transistor_rows, start, stop, settle_start):
    """Both time constants over the same span, each against its own settled value.

    Returns (tau_model, tau_transistor, model_error_pct).
    """
    tau_model = fit_tau(model_rows, start, stop, settled_value(model_rows, settle_start))
    tau_transistor = fit_tau(transistor_rows, start, stop,
                             settled_value(transistor_rows, settle_start))
    return tau_model, tau_transistor, model_error_pct(tau_model, tau_transistor)


def reduced_skews(period):
    """Skews of the reduced detector run: one point below the capture range, then a sweep
    across zero."""
    fresh = [fraction * period for fraction in REDUCED_FRESH]
    swept = [fraction * period for fraction in REDUCED_SKEWS] + list(REDUCED_FINE)
    return fresh, sorted(swept)


def reduced_levels(lock):
    """Line levels of the reduced set as fractions of VDD, rising, for a lock at that
    fraction."""
    return [lock + offset for offset in sorted(REDUCED_OFFSETS)]


def reduced_tables(out, corner, vdd, folder, band, frequency, vctrl_lock, reference):
    """Tables for the model's step mode alone: one band and one input frequency.

    The line is read at three levels around vctrl_lock, the detector near zero skew with
    VCTRL held at lock, and C_LF from a current step that starts at lock. The pump decks
    start from reference, the .ic text of the settled reference at this frequency for the
    pump at xcp. params.txt holds only vdd_v and c_lf_ff. Returns CPU seconds.
    """
    if band not in range(8):
        raise lm.MeasureError(f"no band {band}")
    if not window.LOW * vdd <= vctrl_lock <= window.HIGH * vdd:
        raise lm.MeasureError(f"lock at {vctrl_lock:.4f} V lies outside the control window")
    fractions = reduced_levels(vctrl_lock / vdd)
    period = 1.0 / frequency
    vreg = ch.VREG_SHARE * vdd

    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    ch.reference_nets(netlist)
    gates = ch.line_gates(netlist)

    runs = ch.Runs(folder)
    try:
        line = runs.line([band], vdd, fractions, frequency)
        plans = {}
        detectors = {}
        for offset in REDUCED_DETECTOR:
            level = vctrl_lock + offset * vdd
            plan = ch.detector_plan(period, *reduced_skews(period))
            name = f"reduced_detector_{level * 1e3:.0f}mv"
            plans[name] = (level, plan)
            detectors[name] = runs.deck(name, [
                (step, ch.detector_deck(plan, vdd, level, reference, step))
                for step in (ch.DETECTOR_STEP, ch.STEP)], ch.DETECTOR_COLUMNS)
        capacitance = runs.deck("reduced_loop_capacitance", [
            (step, ch.loop_capacitance_deck(vdd, period, vctrl_lock, gates, reference, step,
                                            presets=False))
            for step in (ch.PUMP_STEP, ch.STEP)], ["v(vctrl)"])

        detector_rows = []
        for name, future in detectors.items():
            level, plan = plans[name]
            table, _, _ = runs.result(name, future)
            ch.clkloss_check(table, plan, vdd)
            points = ch.detector_points(table, plan, vreg)
            detector_rows += ch.detector_rows(frequency, level, points)
        table, _, _ = runs.result("reduced_loop_capacitance", capacitance)
        windows = ch.loop_capacitance_plan(period)[0]
        c_lf, _ = ch.loop_capacitance(table, windows, ch.CLF_CURRENT)
        rows, _ = runs.result("reduced_line", line)
    finally:
        runs.close()

    write_reduced(out, corner, vdd, band, frequency, rows, detector_rows, c_lf)
    return sum(runs.seconds.values())


def write_reduced(out, corner, vdd, band, frequency, line_rows, detector_rows, c_lf):
    """The reduced set's three tables: line_rows (band, vctrl V, delay s or None),
    detector_rows (frequency Hz, vctrl V, skew s, charge C) and C_LF in farads."""
    ch.check_finite("reduced set", vdd, c_lf)
    if not (vdd > 0 and c_lf > 0):
        raise lm.MeasureError(f"VDD of {vdd:.4g} V and C_LF of {c_lf:.4g} F")
    os.makedirs(out, exist_ok=True)
    note = f"reduced set for the step mode: band {band} at {frequency / 1e9:.2f} GHz only"
    ch.write_line(os.path.join(out, "line.txt"), corner,
                  [(frequency, row_band, level, delay) for row_band, level, delay in line_rows],
                  [note])
    ch.write_detector(os.path.join(out, "detector.txt"), corner, detector_rows, [note])
    ch.write(os.path.join(out, "params.txt"), [
        ch.header(corner), f"# {note}\n", f"vdd_v {vdd:.6g}\n", f"c_lf_ff {c_lf * 1e15:.6g}\n"])
