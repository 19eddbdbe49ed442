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


def check_preset(name, level, target, tolerance):
    """Fail when a preset run's VCTRL lies more than tolerance from the level it should reach."""
    if not abs(level - target) <= tolerance:
        raise MeasureError(f"{name}: VCTRL preset to {level:.4f} V, not {target:.4f} V "
                           f"within {tolerance * 1e3:.0f} mV")


def logic_level(value, supply):
    """1 at or above two thirds of the supply, 0 at or below a third, None in between."""
    if value >= supply * 2 / 3:
        return 1
    if value <= supply / 3:
        return 0
    return None


def low_to_high_steps(taps):
    return sum(1 for early, late in zip(taps, taps[1:]) if early == 0 and late == 1)


def lock_pattern(taps):
    """True when FLD1..FLD8 read as correct lock: taps 1 and 2 low, 6 and 7 high, one step.

    A tap at no valid level (None) fails the pattern.
    """
    if len(taps) != 8:
        raise MeasureError(f"a pattern has 8 taps, not {len(taps)}")
    if any(tap not in (0, 1) for tap in taps):
        return False
    return (taps[0] == 0 and taps[1] == 0 and taps[5] == 1 and taps[6] == 1
            and low_to_high_steps(taps) == 1)


def window_low(vhi, vlo):
    """True when neither window comparator flags VCTRL; an undecided level fails."""
    return vhi == 0 and vlo == 0


def value_at(time, value, moment):
    """Linear interpolation of a sampled waveform at one moment inside it."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return value[low]
    share = (moment - time[low]) / (time[high] - time[low])
    return value[low] + share * (value[high] - value[low])


class HoldSample:
    def __init__(self, time, taps, vhi, vlo):
        self.time, self.taps, self.vhi, self.vlo = time, taps, vhi, vlo

    @staticmethod
    def level_text(level):
        return "x" if level is None else str(level)

    def taps_text(self):
        return " ".join(self.level_text(tap) for tap in self.taps)


class HoldFlags:
    def __init__(self, samples, minimum):
        self.samples = samples
        self.minimum = minimum
        self.count = len(samples)
        self.pattern_passes = sum(lock_pattern(sample.taps) for sample in samples)
        self.window_passes = sum(window_low(sample.vhi, sample.vlo) for sample in samples)

    def passed(self):
        """Every edge of the hold passed both checks, and CKDIV ran through the whole hold."""
        return (self.count >= self.minimum and self.count > 0
                and self.pattern_passes == self.count and self.window_passes == self.count)


def hold_flags(table, supply, start, stop, setup, ckdiv_period):
    """FLD1..FLD8, VHI and VLO at every CKDIV rising edge in [start, stop].

    Each is read `setup` before the edge, the level a flip-flop on CKDIV clocks in. table
    holds v(ckdiv), v(vhi), v(vlo) and v(fld1)..v(fld8) against time. The hold needs
    one edge for each whole CKDIV period it spans, so a divider that stops fails it.
    """
    names = ["v(ckdiv)", "v(vhi)", "v(vlo)"] + [f"v(fld{k})" for k in range(1, 9)]
    missing = [name for name in names if name not in table]
    if missing or "time" not in table:
        raise MeasureError(f"no column {', '.join(missing or ['time'])} for the hold flags")
    if stop <= start or ckdiv_period <= 0 or setup < 0:
        raise MeasureError("hold span, CKDIV period and setup must be positive")
    time = table["time"]
    clock = [edge for edge in crossings(time, table["v(ckdiv)"], supply / 2)
             if start <= edge <= stop]
    samples = []
    for edge in clock:
        moment = edge - setup
        level = {name: logic_level(value_at(time, table[name], moment), supply)
                 for name in names[1:]}
        taps = [level[f"v(fld{k})"] for k in range(1, 9)]
        samples.append(HoldSample(edge, taps, level["v(vhi)"], level["v(vlo)"]))
    # a span a hair short of a whole number of periods still needs that many edges
    minimum = int((stop - start) / ckdiv_period + 0.01)
    return HoldFlags(samples, minimum)


def fit_span(rows, settled, begin, floor, share):
    """(start, stop) of a settling fit over (time, error) rows.

    The span opens at the first row at or after begin and runs to the last row whose
    distance from settled keeps the sign of the first and stays above both floor and
    share of the first distance. It needs three rows or more.
    """
    late = [(time, error - settled) for time, error in rows if time >= begin]
    if not late:
        raise MeasureError("no rows after the fit's start")
    first = late[0][1]
    limit = max(floor, share * abs(first))
    if abs(first) <= limit:
        raise MeasureError(f"the error starts {abs(first) * 1e12:.3f} ps from its settled "
                           f"value, too close to fit")
    count, stop = 0, None
    for time, distance in late:
        if distance * first <= 0 or abs(distance) <= limit:
            break
        count, stop = count + 1, time
    if count < 3:
        raise MeasureError(f"{count} rows in the fit span, three needed")
    return late[0][0], stop


def final_state(path):
    """Time and node voltages at the last row of a file written by wrdata with every vector
    (all), as (time, {node: volts}).

    Branch currents (names with '#') and the time columns are left out of the voltages. A
    missing file, a row of another length than the header, a field that is no finite
    number or a file with no time or no node fails.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data row")
    header, last = [name.lower() for name in lines[0]], lines[-1]
    if len(last) != len(header):
        raise MeasureError(f"{path}: last row has {len(last)} fields, header has {len(header)}")
    state, time = {}, None
    for name, field in zip(header, last):
        try:
            value = float(field)
        except ValueError as error:
            raise MeasureError(f"{path}: '{field}' in {name} is not a number") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {field} in {name}")
        if name == "time":
            time = value
        elif "#" not in name:
            state[name] = value
    if time is None or not state:
        raise MeasureError(f"{path}: no {'time' if time is None else 'node voltage'}")
    return time, state


def voltage_settings(text):
    """Node voltages of .ic and .nodeset lines, v(node)=value each, node names lowered."""
    settings = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() not in (".ic", ".nodeset"):
            raise MeasureError(f"'{line.strip()}' is no .ic or .nodeset line")
        for word in words[1:]:
            name, sign, value = word.partition("=")
            if not (sign and name.lower().startswith("v(") and name.endswith(")")):
                raise MeasureError(f"'{word}' is not v(node)=value")
            try:
                level = float(value)
            except ValueError as error:
                raise MeasureError(f"'{word}' is not v(node)=value") from error
            if not math.isfinite(level):
                raise MeasureError(f"'{word}' holds no finite level")
            settings[name[2:-1].lower()] = level
    if not settings:
        raise MeasureError("no node voltage in the settings")
    return settings


def operating_point(text):
    """Node voltages of the "Initial Transient Solution" table in an ngspice log.

    Branch currents (names with '#') are left out. A missing or empty table, or a row
    that is not a name and one finite number, fails.
    """
    lines = text.splitlines()
    try:
        title = next(index for index, line in enumerate(lines)
                     if line.strip() == "Initial Transient Solution")
        rule = next(index for index in range(title + 1, len(lines))
                    if lines[index].lstrip().startswith("----") and
                    lines[index - 1].split()[:1] == ["Node"])
    except StopIteration:
        raise MeasureError("no initial transient solution in the log") from None
    voltages = {}
    for line in lines[rule + 1:]:
        fields = line.split()
        if not fields:
            break
        if len(fields) != 2:
            raise MeasureError(f"unparsed operating point row '{line.strip()}'")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise MeasureError(f"unparsed operating point row '{line.strip()}'") from error
        if not math.isfinite(value):
            raise MeasureError(f"operating point of {fields[0]} is {fields[1]}")
        if "#" not in fields[0]:
            voltages[fields[0]] = value
    if not voltages:
        raise MeasureError("the initial transient solution holds no node")
    return voltages
