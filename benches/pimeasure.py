"""Code sequence, tap edges, sampler load and the linearity of the interpolator bench."""

import math
import os
import re
import subprocess

import loopmeasure as lm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "dll_ctrl.sv")
CODE_BENCH = os.path.join(ROOT, "benches", "pi_codes.sv")
CODES = 128
SEGMENT = 16
TAPS = 8

# A CKSAMP period further than this from T is a missing, extra or misplaced edge. One
# code step moves the edge by T/128, so the bound holds four steps.
GLITCH_BOUND = 1 / 32
# A high or low phase shorter than this share of T is a runt.
SHORTEST_PHASE = 1 / 4

# kit flip-flop whose clock pins load CKSAMP
SAMPLER = "DFFHQNx1_ASAP7_75t_R"
SAMPLERS = 8
KIT_CELLS = "asap7/netlist/asap7sc7p5t_28_R.sp"

STATE = re.compile(r"^state (\d+) (\d+) ([01]{4}) ([01]{4}) ([01]{16})$")


class State:
    def __init__(self, code, sele, selo, weight):
        self.code = code
        self.sele = sele
        self.selo = selo
        self.weight = weight

    def levels(self):
        """Net name -> 0 or 1 for SELE0..3, SELO0..3 and W1..W16."""
        levels = {}
        for index in range(4):
            levels[f"sele{index}"] = self.sele[index]
            levels[f"selo{index}"] = self.selo[index]
        for index in range(16):
            levels[f"w{index + 1}"] = self.weight[index]
        return levels

    def key(self):
        return (self.code, tuple(self.sele), tuple(self.selo), tuple(self.weight))


def bits(text):
    """Bits of a binary literal, least significant first."""
    return [int(bit) for bit in reversed(text)]


def parse_states(text):
    """States logged by pi_codes.sv, one per CKDIV cycle, checked for form and for a walk
    once round the circle, one code at a time, from code 0 back to code 0."""
    states = []
    finished = False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("VCD") or "$finish" in line:
            continue
        if line == "done":
            finished = True
            continue
        match = STATE.match(line)
        if not match or finished:
            raise lm.MeasureError(f"code sequence line {number}: '{line}'")
        cycle, code = int(match.group(1)), int(match.group(2))
        if cycle != len(states):
            raise lm.MeasureError(f"code sequence line {number}: cycle {cycle}, "
                                  f"expected {len(states)}")
        if code >= CODES:
            raise lm.MeasureError(f"code sequence line {number}: code {code}")
        sele, selo, weight = (bits(match.group(k)) for k in (3, 4, 5))
        if sum(sele) != 1 or sum(selo) != 1:
            raise lm.MeasureError(f"code sequence line {number}: selects not one-hot")
        units = sum(weight)
        if weight != [1] * units + [0] * (16 - units):
            raise lm.MeasureError(f"code sequence line {number}: weight not a thermometer")
        states.append(State(code, sele, selo, weight))
    if not finished:
        raise lm.MeasureError("code sequence did not finish")
    if not states:
        raise lm.MeasureError("no code sequence")

    codes = [state.code for state in states]
    if codes[0] != 0 or codes[-1] != 0:
        raise lm.MeasureError("code sequence does not start and end at code 0")
    for earlier, later in zip(codes, codes[1:]):
        if (later - earlier) % CODES not in (0, 1):
            raise lm.MeasureError(f"code sequence jumps from {earlier} to {later}")
    if sorted(set(codes)) != list(range(CODES)) or sum(
            1 for a, b in zip(codes, codes[1:]) if a != b) != CODES:
        raise lm.MeasureError("code sequence does not pass every code once round the circle")
    if states[-1].key() != states[0].key():
        raise lm.MeasureError("code sequence does not end in the state it started from")
    return states


def code_sequence(folder):
    """Run pi_codes.sv on dll_ctrl in Icarus and return its states."""
    image = os.path.join(folder, "pi_codes.vvp")
    for command in (["iverilog", "-g2012", "-o", image, CODE_BENCH, RTL], ["vvp", "-n", image]):
        try:
            result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        except OSError as error:
            raise lm.MeasureError(f"{command[0]}: {error}") from error
        if result.returncode:
            raise lm.MeasureError(f"{command[0]} exit {result.returncode}: {result.stderr.strip()}")
    with open(os.path.join(folder, "pi_codes.log"), "w") as handle:
        handle.write(result.stdout)
    return parse_states(result.stdout)


def steps(states):
    """The walk without the states that only repeat the one before them (the code
    bench's pauses between targets)."""
    kept = states[:1]
    for state in states[1:]:
        if state.key() != kept[-1].key():
            kept.append(state)
    return kept


def chunks(states, starts):
    """The walk split into runs that each begin where the last one ended.

    starts holds the first code of each run, in rising order; every run goes from the
    first state of its start code to the first state of the next start code, and the last
    one round through code 0. A start on a segment boundary (a multiple of 16) fails,
    since a select changes there.
    """
    if not starts or sorted(set(starts)) != list(starts):
        raise lm.MeasureError("chunk starts must rise and differ")
    for code in starts:
        if code % SEGMENT == 0 or not 0 < code < CODES:
            raise lm.MeasureError(f"a chunk may not start at code {code}")
    codes = [state.code for state in states]
    first = {}
    for index, code in enumerate(codes):
        first.setdefault(code, index)
    circle = len(states) - 1
    parts = []
    for position, code in enumerate(starts):
        begin = first[code]
        if position + 1 < len(starts):
            parts.append(states[begin:first[starts[position + 1]] + 1])
        else:
            parts.append(states[begin:circle] + states[:first[starts[0]] + 1])
    return parts


def sampler_cells():
    """The kit flip-flop and its parasitic subcircuits, device names given the N prefix
    that ngspice needs for the OSDI transistors, and their W dropped since the model
    sizes by nfin and rejects it."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise lm.MeasureError("PDK_ROOT is not set")
    path = os.path.join(kit, KIT_CELLS)
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise lm.MeasureError(f"kit cells: {error}") from error
    heading = re.compile(rf"^\.subckt\s+(PM_)?{SAMPLER}[\s%]", re.IGNORECASE)
    kept = []
    inside = False
    for line in lines:
        if heading.match(line):
            inside = True
        if inside:
            if line[:1] in "Mm":
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            kept.append(line)
            if line.lower().startswith(".ends"):
                inside = False
    if not any(line.lower().startswith(f".subckt {SAMPLER.lower()} ") for line in kept):
        raise lm.MeasureError(f"{path} holds no {SAMPLER}")
    return "".join(kept)


def sampler_load(node, supply="vdd"):
    """Eight kit flip-flops clocked by node, half of them sampling 1 and half 0.

    One flop of each data level is simulated, and a current-controlled source draws its
    clock current three times more from node. The flops are alike and see the same
    voltages, so this is the load of eight at a quarter of the CPU time.
    """
    copies = SAMPLERS // 2 - 1
    text = f"* sampler load: {SAMPLERS} {SAMPLER} clock pins\n"
    for data, level in (("0", "0"), ("1", supply)):
        text += (f"vsense{data} {node} sampler_ck{data} 0\n"
                 f"xsampler{data} 0 {supply} sampler_ck{data} {level} sampler_qn{data} {SAMPLER}\n"
                 f"fsampler{data} {node} 0 vsense{data} {copies}\n")
    return text


def tap_drivers():
    """The line's own tap drivers on y1..y8, each front end also carrying a dummy driver
    (two drivers on y8, for P8 and P8D), with the line's wire load on y and P."""
    text = ""
    for k in range(1, TAPS + 1):
        text += f"cwy{k} y{k} 0 {{wire_c}}\nxdrv{k} y{k} p{k} vreg 0 delay_line_driver\n"
        text += f"cwp{k} p{k} 0 {{wire_c}}\n"
        if k < TAPS:
            text += f"xdum{k} y{k} vreg 0 delay_line_dummy\n"
    text += "xdrv8d y8 p8d vreg 0 delay_line_driver\ncwp8d p8d 0 {wire_c}\n"
    return text


class Edge:
    """One edge of a tap: its 50% time after P0 and its 20% to 80% time."""

    def __init__(self, time, duration):
        self.time = time
        self.duration = duration


class TapSet:
    """Rising and falling edges of the front-end outputs y1..y8 and the rising edges of
    P1..P8 and P8D, in seconds after P0."""

    def __init__(self, period, rises, falls, outputs, detector):
        self.period = period
        self.rises = rises
        self.falls = falls
        self.outputs = outputs
        self.detector = detector

    def delay(self):
        """P8D - P0, the delay the loop locks."""
        return self.detector

    def stretched(self, target, reference="p8d"):
        """The same edges stretched about P0 so that P8D - P0 (or P8 - P0) is target.

        Each y edge moves as far as its own tap output does, so the tap drivers' delay
        is kept."""
        base = self.detector if reference == "p8d" else self.outputs[-1]
        if not base > 0 or not target > 0:
            raise lm.MeasureError("a stretch needs positive delays")
        factor = target / base
        moves = [(factor - 1) * output for output in self.outputs]

        def moved(edges):
            return [Edge(edge.time + move, edge.duration) for edge, move in zip(edges, moves)]

        return TapSet(self.period, moved(self.rises), moved(self.falls),
                      [output * factor for output in self.outputs], self.detector * factor)


def nearest(value, period):
    """value brought into [-T/2, T/2)."""
    return (value + period / 2) % period - period / 2


def edge_near(time, value, level, expected, period, rising):
    """The crossing of level nearest expected, within half a period."""
    found = [t for t in lm.crossings(time, value, level, rising)
             if abs(t - expected) < period / 2]
    if len(found) != 1:
        raise lm.MeasureError(f"{len(found)} {'rising' if rising else 'falling'} crossings of "
                              f"{level:.3f} V within half a period of {expected * 1e12:.1f} ps")
    return found[0]


def read_edge(time, value, swing, expected, period, rising):
    """Edge at half swing nearest expected, with its 20% to 80% time."""
    middle = edge_near(time, value, 0.5 * swing, expected, period, rising)
    low = edge_near(time, value, 0.2 * swing, middle, period / 4, rising)
    high = edge_near(time, value, 0.8 * swing, middle, period / 4, rising)
    duration = high - low if rising else low - high
    if not duration > 0:
        raise lm.MeasureError(f"edge at {middle * 1e12:.1f} ps does not pass 20% and 80% in order")
    return middle, duration


def tap_set(table, period, reference, swing, prefix="xcore"):
    """Edges of y1..y8, P1..P8 and P8D for the P0 edge at reference.

    Tap k is expected k T/8 after P0 and its y node's falling edge half a period before
    that; each edge is taken within half a period of where it is expected.
    """
    time = table["time"]
    rises, falls, outputs = [], [], []
    for k in range(1, TAPS + 1):
        expected = reference + k * period / TAPS
        node = table[f"v({prefix}.xline.y{k})"]
        rise, rise_duration = read_edge(time, node, swing, expected, period, True)
        fall, fall_duration = read_edge(time, node, swing, rise - period / 2, period, False)
        output = edge_near(time, table[f"v({prefix}.p{k})"], 0.5 * swing, rise, period / 4, True)
        rises.append(Edge(rise - reference, rise_duration))
        falls.append(Edge(fall - reference, fall_duration))
        outputs.append(output - reference)
    detector = edge_near(time, table[f"v({prefix}.p8d)"], 0.5 * swing,
                         reference + outputs[-1], period / 4, True) - reference
    return TapSet(period, rises, falls, outputs, detector)


def mean_taps(sets):
    """Edge by edge mean of tap sets read on successive P0 edges."""
    if not sets:
        raise lm.MeasureError("no tap set to average")

    def mean(values):
        return sum(values) / len(values)

    def edges(name, k):
        return Edge(mean([getattr(s, name)[k].time for s in sets]),
                    mean([getattr(s, name)[k].duration for s in sets]))

    return TapSet(sets[0].period,
                  [edges("rises", k) for k in range(TAPS)],
                  [edges("falls", k) for k in range(TAPS)],
                  [mean([s.outputs[k] for s in sets]) for k in range(TAPS)],
                  mean([s.detector for s in sets]))


def tap_sources(taps, swing, resistance):
    """Sources for y1..y8 through resistance, P0 rising at every multiple of T.

    Each edge is a logistic step with the tap's 50% time and 20% to 80% time, which has
    the shape of the front end's own edge and, unlike a ramp, sets no breakpoints; the
    ramps' breakpoints cost a third more time points. Tap k's waveform is the product of
    a rising and a falling step on its phase, which runs from the middle of one low
    phase to the middle of the next, where both steps are flat to 1e-6 of the swing.
    """
    period = taps.period
    text = ""
    for k in range(TAPS):
        rise, fall = taps.rises[k], taps.falls[k]
        high = (fall.time - rise.time) % period
        low = period - high
        rising, falling = (edge.duration / (2 * math.log(4)) for edge in (rise, fall))
        if min(high, low) < 28 * max(rising, falling):
            raise lm.MeasureError(f"tap {k + 1}: a phase of {min(high, low) * 1e12:.1f} ps "
                                  f"is too short for its edges")
        origin = rise.time - low / 2
        phase = (f"(time-({origin:.6g})-{period:.6g}*floor((time-({origin:.6g}))/{period:.6g})"
                 f"-{low / 2:.6g})")
        text += (f"by{k + 1} sy{k + 1} 0 v={swing:.6g}/(1+exp(-{phase}/{rising:.6g}))"
                 f"/(1+exp(({phase}-{high:.6g})/{falling:.6g}))\n"
                 f"ry{k + 1} sy{k + 1} y{k + 1} {resistance:g}\n")
    return text


def schedule(states, period, start, cycles):
    """Change times of the code states, one state every `cycles` periods from start, as the
    controller steps on CKDIV. Returns [(time, state)] and the end of the last state."""
    if cycles < 2:
        raise lm.MeasureError("a state needs two cycles or more")
    step = cycles * period
    rows = [(start + index * step, state) for index, state in enumerate(states)]
    return rows, start + len(states) * step


def pwl_sources(rows, vdd, stop, ramp):
    """PWL sources on every code net through the schedule."""
    text = ""
    names = list(rows[0][1].levels())
    for name in names:
        values = [state.levels()[name] for _, state in rows]
        points = [(0.0, vdd * values[0])]
        for position in range(1, len(rows)):
            if values[position] != values[position - 1]:
                time = rows[position][0]
                points.append((time, vdd * values[position - 1]))
                points.append((time + ramp, vdd * values[position]))
        points.append((stop, vdd * values[-1]))
        body = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
        text += f"v{name} {name} 0 pwl({body})\n"
    return text


def read_output(path, vdd, vreg=None):
    """CKSAMP's rising and falling edges at half of vdd from a wrdata table, and the
    rising edges of P1..P8 at half of vreg when it is given."""
    taps = [f"v(p{k})" for k in range(1, TAPS + 1)] if vreg else []
    table = lm.read_table(path, ["time", "v(cksamp)"] + taps)
    rises = lm.crossings(table["time"], table["v(cksamp)"], vdd / 2)
    falls = lm.crossings(table["time"], table["v(cksamp)"], vdd / 2, rising=False)
    return rises, falls, [lm.crossings(table["time"], table[tap], vreg / 2) for tap in taps]


def glitches(rises, falls, begin, stop, period):
    """Missing, extra and runt CKSAMP edges between begin and stop, as text.

    Every period between rising edges must lie within GLITCH_BOUND of T, and every high
    and low phase last at least SHORTEST_PHASE of T.
    """
    found = []
    seen = [t for t in rises if begin <= t < stop]
    if len(seen) < 2:
        return [f"{len(seen)} rising edges from {begin * 1e9:.3f} to {stop * 1e9:.3f} ns"]
    for earlier, later in zip(seen, seen[1:]):
        if abs(later - earlier - period) > GLITCH_BOUND * period:
            found.append(f"period {(later - earlier) * 1e12:.1f} ps at {later * 1e9:.3f} ns")
    for rise in seen:
        fall = next((t for t in falls if t > rise), None)
        if fall is None:
            continue
        after = next((t for t in rises if t > fall), None)
        if fall - rise < SHORTEST_PHASE * period:
            found.append(f"high for {(fall - rise) * 1e12:.1f} ps at {rise * 1e9:.3f} ns")
        if after is not None and after < stop and after - fall < SHORTEST_PHASE * period:
            found.append(f"low for {(after - fall) * 1e12:.1f} ps at {fall * 1e9:.3f} ns")
    return found


def state_delays(rows, stop, rises, reference, period):
    """Delay of each state: its last CKSAMP rising edge before the next change, after the
    phase of P0 that reference carries, modulo T. None where a state holds no edge."""
    delays = []
    for index, (opens, _) in enumerate(rows):
        closes = rows[index + 1][0] if index + 1 < len(rows) else stop
        inside = [t for t in rises if opens <= t < closes]
        delays.append((inside[-1] - reference) % period if inside else None)
    return delays


def code_delays(rows, delays, period):
    """Delay of each code (from its last state) and the largest move between the states
    of one code, which only a select change makes."""
    by_code = {}
    shift = 0.0
    previous = None
    for (_, state), delay in zip(rows, delays):
        if delay is None:
            raise lm.MeasureError(f"no CKSAMP edge while code {state.code} holds")
        if previous is not None and previous[0] == state.code:
            shift = max(shift, abs(nearest(delay - previous[1], period)))
        by_code[state.code] = delay
        previous = (state.code, delay)
    return by_code, shift


def linearity(delays, period):
    """Steps, INL and monotonicity of the delays of codes 0..127 (seconds, any wrap).

    The delays are unwrapped so that each step lies within half a period, the wrap step
    runs from code 127 to code 0 one period later, and the steps must add to one period.
    Each code's deviation is taken from the ideal staircase of T/128, whose offset is the
    least-squares fit over the 128 codes (the mean deviation), and INL is the largest of
    them. The line through code 0 and code 128 (code 0 one period later) gives the
    anchored INL, and the peak-to-peak deviation is the same from either origin. Returns
    a dict of unwrapped, steps, deviations, anchored, inl, inl_anchored, peak_to_peak,
    step_min, step_max and monotonic.
    """
    if not period > 0:
        raise lm.MeasureError("period must be positive")
    if sorted(delays) != list(range(CODES)):
        raise lm.MeasureError("a delay for every code is needed")
    if any(not math.isfinite(value) for value in delays.values()):
        raise lm.MeasureError("a delay is not a finite number")

    unwrapped = [delays[0]]
    for code in range(1, CODES):
        unwrapped.append(unwrapped[-1] + nearest(delays[code] - delays[code - 1], period))
    steps = [later - earlier for earlier, later in zip(unwrapped, unwrapped[1:])]
    steps.append(nearest(delays[0] - delays[CODES - 1], period))
    turns = round(sum(steps) / period)
    anchored = [value - delays[0] - code * period / CODES for code, value in enumerate(unwrapped)]
    offset = sum(anchored) / CODES
    deviations = [value - offset for value in anchored]
    return {
        "unwrapped": unwrapped,
        "steps": steps,
        "deviations": deviations,
        "anchored": anchored,
        "inl": max(abs(value) for value in deviations),
        "inl_anchored": max(abs(value) for value in anchored),
        "peak_to_peak": max(anchored) - min(anchored),
        "step_min": min(steps),
        "step_max": max(steps),
        "monotonic": int(min(steps) > 0 and turns == 1),
    }


def stretched_delays(delays, outputs, error, period):
    """Delays of codes 0 to 111 on the taps stretched about P0 by error, from their delays
    at the lock ({code: seconds}, any wrap) and the lock's P1..P8 delays after P0.

    The stretch moves tap Pk by error times its delay over T and widens each segment from
    P1 to P8 by (T + error)/T, so a code moves with the first tap of its segment and its
    distance from that tap grows with the segment. Only the segment's bow changes beyond
    that, by a share of the error over T. The segment from P8 round to P1 changes by 7/8
    of the error and is left to a walk.
    """
    if not period > 0:
        raise lm.MeasureError("period must be positive")
    if sorted(delays) != list(range(CODES)):
        raise lm.MeasureError("a delay for every code is needed")
    if len(outputs) != TAPS or not 0 < outputs[0] < outputs[-1] < 2 * period:
        raise lm.MeasureError("the eight taps' delays must rise from P1 to P8 within two periods")
    if any(not math.isfinite(value) for value in list(delays.values()) + list(outputs) + [error]):
        raise lm.MeasureError("a delay is not a finite number")

    moved = {}
    for code in range(CODES - SEGMENT):
        segment = code // SEGMENT
        into = nearest(delays[code] - delays[segment * SEGMENT], period)
        moved[code] = (delays[code] + error * (outputs[segment] + into) / period) % period
    return moved


def worst(cases, key="inl"):
    """monotonic (1 only if every case is, with no glitch) and the largest figure under key
    and its case, from {name: dict with monotonic, glitches and key}."""
    if not cases:
        raise lm.MeasureError("no cases")
    for name, case in cases.items():
        if key not in case:
            raise lm.MeasureError(f"case {name} has no {key}")
        if not math.isfinite(case[key]):
            raise lm.MeasureError(f"case {name}: {key} is not a finite number")
    monotonic = int(all(case["monotonic"] and not case["glitches"] for case in cases.values()))
    name = max(cases, key=lambda case: cases[case][key])
    return monotonic, cases[name][key], name
