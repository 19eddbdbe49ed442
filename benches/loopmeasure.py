"""Edge times, static phase error, power and the lock decision of the loop benches."""

import math


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of lists keyed by the header's names. The named columns must be
    present, every row must hold as many finite numbers as the header, and time must
    rise strictly.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    table = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        for name, field in zip(header, row):
            try:
                value = float(field)
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: '{field}' is not a number") from error
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {field} in {name}")
            table[name].append(value)

    time = table[header[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise strictly")
    return table


def crossings(time, value, level, rising=True):
    """Times at which value crosses level upward (or downward), by linear interpolation."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("a waveform needs two or more points and one value per time")
    edges = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        if rising and before < 0 <= after or not rising and before >= 0 > after:
            share = before / (before - after)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def cycle_errors(p0_edges, p8_edges, period):
    """P8 - P0 - T for each P8 edge, paired with the P0 edge one period earlier.

    A P8 edge with no P0 edge within a quarter period of t - T is left out, since the
    pairing is not defined before the line has delivered its first edge.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    errors = []
    for t8 in p8_edges:
        target = t8 - period
        nearest = min(p0_edges, key=lambda t0: abs(t0 - target), default=None)
        if nearest is not None and abs(nearest - target) <= period / 4:
            errors.append((t8, t8 - nearest - period))
    return errors


def average_power(time, current, supply, start, stop):
    """Mean of supply * current over [start, stop], by the trapezoid rule on the samples.

    The current is what flows out of the supply's positive terminal into the circuit.
    """
    if stop <= start:
        raise MeasureError("power window is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasureError("power window lies outside the run")
    energy = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        width = time[index] - time[index - 1]
        def at(moment):
            share = (moment - time[index - 1]) / width
            return current[index - 1] + share * (current[index] - current[index - 1])
        energy += 0.5 * (at(left) + at(right)) * (right - left)
    return supply * energy / (stop - start)


def lock_decision(errors, vctrl, period, window, cycles=32):
    """Judge lock over the last `cycles` cycle errors and the VCTRL samples of that span.

    Locked needs every error within T/16, less than 1 ps peak to peak, and VCTRL inside
    the control window (low, high). Returns (locked, static error, peak to peak, worst
    error), the static error being the mean over those cycles, in seconds.
    """
    if len(errors) < cycles:
        raise MeasureError(f"{len(errors)} cycles measured, {cycles} needed")
    if not vctrl:
        raise MeasureError("no VCTRL samples in the judged span")
    low, high = window
    if not low < high:
        raise MeasureError("control window is empty")
    last = [error for _, error in errors[-cycles:]]
    static = sum(last) / cycles
    spread = max(last) - min(last)
    worst = max(last, key=abs)
    inside = all(low <= value <= high for value in vctrl)
    locked = abs(worst) <= period / 16 and spread < 1e-12 and inside
    return locked, static, spread, worst


def line_delays(p0_edges, p8_edges):
    """Delay of the line for each edge, pairing the k-th P8 edge with the k-th P0 edge.

    This holds for a line started from its DC state with the reference still, so the
    first P8 edge is the first P0 edge delayed. An order that breaks that (a P8 edge
    ahead of its P0 edge) fails.
    """
    count = min(len(p0_edges), len(p8_edges))
    if count < 2:
        raise MeasureError("fewer than two edges on P0 or P8")
    delays = []
    for t0, t8 in zip(p0_edges[:count], p8_edges[:count]):
        if t8 <= t0:
            raise MeasureError("a P8 edge comes before its P0 edge")
        delays.append(t8 - t0)
    return delays


def interpolate_control(points, target):
    """VCTRL at which the line delay is target, on the straight line through two points.

    points holds two (vctrl, delay) pairs with unequal delays.
    """
    (v1, d1), (v2, d2) = points
    if d1 == d2:
        raise MeasureError("the two delays are equal, so no slope")
    return v1 + (target - d1) * (v2 - v1) / (d2 - d1)


def band_search(delay_at_fast_edge, period, bits=3):
    """The slowest band whose delay at the window's fast edge is at most one period.

    A binary search, most significant bit first, as the controller runs it, then a check
    of the chosen band. delay_at_fast_edge(band) returns the measured delay. Returns the
    band, or None when even the chosen band is too slow (calibration failure).
    """
    band = 0
    for bit in reversed(range(bits)):
        trial = band | (1 << bit)
        if delay_at_fast_edge(trial) <= period:
            band = trial
    return band if delay_at_fast_edge(band) <= period else None


def log_failure(text):
    """The first line of an ngspice log that shows the run failed, or None.

    ngspice can exit 0 after an aborted transient, so the log decides as well.
    """
    signs = ("aborted", "timestep too small", "simulation interrupted", "fatal error",
             "no such vector", "cannot open", "could not find")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(sign in lowered for sign in signs):
            return line.strip()
    return None
