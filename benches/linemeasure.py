"""Line delay of every band at stepped VCTRL levels, measured on dll_core with its real tap loads."""

import os
import resource

import loopmeasure as lm
import spicerun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Schedule in input cycles. The first level starts from the DC point, where a slow band
# near its limit takes a few cycles to reach a periodic state. After a VCTRL step, with or
# without a band change, an edge leaving P0 1.2 cycles later reads within 0.2 ps of the
# settled delay and one leaving 2.2 cycles later within 0.03 ps (tt, bands 0, 1, 6 and 7).
START_CYCLES = 5
SETTLE_CYCLES = 1.75
BAND_SETTLE_CYCLES = 1.75
READ_PAIRS = 2
# Room for the last read edge to leave P0 and reach P8. Reads start on the input's rising
# edge, so this covers P0's own lag behind the input (up to 0.4 T) plus the line delay
# (1.5 T for band 7 at VLO, ss_hot).
FLIGHT_CYCLES = 2.25

# ngspice does not recover from a failed Newton step on this core: every shorter retry
# fails as well, down to 1e-23 s. At T/50 that happens within the first cycles at tt, and
# at T/80 on the detector's and samplers' regenerating nodes at ff_cold, so a run that
# stops is repeated once at T/120.
STEPS_PER_CYCLE = 80
FINE_STEPS_PER_CYCLE = 120

# Once a run has needed the finer step, later runs in this process start with it.
_fine_first = False

# Read edges that differ by more than this show a line that does not settle to one
# delay, which happens when a stage cannot finish its swing within half a period.
SETTLED = 0.5e-12
CONTROL_RAMP = 20e-12
CLOCK_START = 100e-12
CLOCK_EDGE = 25e-12

# P0, P8 and the taps between them that a walk from P0 to P8 steps through
TAPS = ["p0", "p2", "p4", "p6", "p8"]
COLUMNS = ["time"] + [f"v(xcore.{tap})" for tap in TAPS] + ["v(xcore.vreg)"]

PI_CODE = {"SELE0": 1, "SELO0": 1}

CORE = """xcore ckin cksamp ckdiv en preset fastsel band0 band1 band2 regen regfast
+ sele0 sele1 sele2 sele3 selo0 selo1 selo2 selo3
+ w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+ vhi vlo clkloss fld1 fld2 fld3 fld4 fld5 fld6 fld7 fld8 vdd 0 dll_core
"""

LOADS = """* sampler clocks, controller flip-flops, status inputs
csamp cksamp 0 8f
cdiv ckdiv 0 10f
chi vhi 0 1f
clo vlo 0 1f
closs clkloss 0 1f
""" + "".join(f"cfld{k} fld{k} 0 1f\n" for k in range(1, 9))


def controls(vdd):
    """Static sources on the core's control inputs: detector disarmed, preset off,
    regulator on, interpolator on its first pair."""
    levels = {"EN": 0, "PRESET": 0, "FASTSEL": 0, "REGEN": 1, "REGFAST": 0}
    for index in range(4):
        levels[f"SELE{index}"] = PI_CODE.get(f"SELE{index}", 0)
        levels[f"SELO{index}"] = PI_CODE.get(f"SELO{index}", 0)
    for index in range(1, 17):
        levels[f"W{index}"] = 0
    return "".join(f"v{name.lower()} {name.lower()} 0 {vdd * level:g}\n"
                   for name, level in levels.items())


def schedule(bands, levels, period):
    """Time spans of every band and level in one run.

    Bands come in the order given and, within a band, the levels fastest (highest VCTRL)
    first, so that a level that stops the clock is followed by a faster one or by the
    next band. Returns (order, spans, stop): order holds (band, index into levels), spans
    the (step, ready, end) times in that order, and stop the end of the run. Edges are
    read for a level when they leave P0 after ready and reach P8 before end.

    Every ready time falls on a rising edge of the input and every step a quarter period
    after one, so P0 leaves just after ready and the PWL corners stay clear of the
    input's own.
    """
    if period <= 0:
        raise lm.MeasureError("period must be positive")
    if not levels:
        raise lm.MeasureError("no VCTRL levels")
    if not bands:
        raise lm.MeasureError("no bands")
    for band in bands:
        if band not in range(8):
            raise lm.MeasureError(f"no band {band}")
    if len(set(bands)) != len(bands):
        raise lm.MeasureError("a band is asked for twice")
    fastest = sorted(range(len(levels)), key=lambda index: -levels[index])
    order = [(band, index) for band in bands for index in fastest]
    window = (READ_PAIRS - 1 + FLIGHT_CYCLES) * period
    spans = []
    ready = CLOCK_START + START_CYCLES * period
    step = 0.0
    for position, (band, _) in enumerate(order):
        if position > 0:
            step = spans[-1][2]
            settle = SETTLE_CYCLES if band == order[position - 1][0] else BAND_SETTLE_CYCLES
            ready = step + settle * period
        spans.append((step, ready, ready + window))
    return order, spans, spans[-1][2]


def pwl(name, node, points):
    rows = [" ".join(f"{time:.9g} {value:.6g}" for time, value in points[index:index + 4])
            for index in range(0, len(points), 4)]
    return f"{name} {node} 0 pwl(\n+ " + "\n+ ".join(rows) + ")\n"


def stepped(values, spans):
    """PWL points of a value that moves to values[k] at the step of span k."""
    points = [(0.0, values[0])]
    for position in range(1, len(values)):
        if values[position] == values[position - 1]:
            continue
        step = spans[position][0]
        points.append((step, values[position - 1]))
        points.append((step + CONTROL_RAMP, values[position]))
    return points


def control_sources(vdd, levels, order, spans):
    """PWL text of the sources that force VCTRL and the band bits through the schedule."""
    text = pwl("vforce", "xcore.vctrl", stepped([levels[index] for _, index in order], spans))
    for bit in range(3):
        values = [vdd * ((band >> bit) & 1) for band, _ in order]
        text += pwl(f"vband{bit}", f"band{bit}", stepped(values, spans))
    return text


def deck(title, vdd, period, sources, stop, steps_per_cycle=STEPS_PER_CYCLE):
    step = period / steps_per_cycle
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/dll_core.sp

vdd vdd 0 {vdd:g}
vck src 0 pulse(0 {vdd:g} {CLOCK_START:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {period / 2 - CLOCK_EDGE:.6g} {period:.6g})
rsrc src ckin 50
cpad ckin 0 60f

{controls(vdd)}
{CORE}
{LOADS}
* VCTRL forced, the pump idle behind it, and the band bits stepped
{sources}
* VREG starts where the running line holds it: unloaded, the regulator sits high at 105 C
* and its decoupling would keep it there through the run.
.ic v(xcore.vreg)={{0.88*vdd}}

* The 1 Gohm shunt lets the core's operating point converge.
.options method=trap rshunt=1e9
.tran 1e-12 {stop:.6g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt {' '.join(COLUMNS[1:])}
.endc
.end
"""


def tap_edges(table):
    """Rising edges of each walked tap at half of VREG."""
    time = table["time"]
    vreg = table["v(xcore.vreg)"]
    level = 0.5 * sum(vreg) / len(vreg)
    if level < 0.1:
        raise lm.MeasureError(f"VREG averages {2 * level:.3f} V, the regulator is off")
    return [lm.crossings(time, table[f"v(xcore.{tap})"], level) for tap in TAPS]


class LateEdge(lm.MeasureError):
    pass


def walk(start, taps, period, stop):
    """Time at which the edge that left P0 at start reaches P8, by way of the walked taps.

    Each tap's edge is the first one after the previous tap's, and must come within a
    period of it. Returns None when a tap has no such edge (the line stops the clock), and
    raises LateEdge when the run ends before the walk does.
    """
    moment = start
    for edges in taps[1:]:
        following = [t for t in edges if t > moment]
        if not following or following[0] - moment > period:
            if moment + period > stop:
                raise LateEdge(f"the run ends before the edge of {start * 1e9:.3f} ns reaches P8")
            return None
        moment = following[0]
    return moment


def level_delays(taps, spans, period):
    """Delay P8 - P0 at the end of each span, or None where the line does not pass the clock.

    taps holds the rising edges of P0, the walked taps and P8, in order along the line. An
    edge of P0 counts for a span when it leaves after the span's ready time and reaches P8
    before its end, and the last READ_PAIRS such edges give the delay. A span reads None
    when P0 does not run at the input period over it, when an edge that leaves P0 in it
    stops on the way before the span ends, or when the read delays differ by more than
    SETTLED. A line that runs but whose edges arrive later than the span allows is an
    error of the schedule.
    """
    if period <= 0:
        raise lm.MeasureError("period must be positive")
    if len(taps) < 2:
        raise lm.MeasureError("P0 and P8 are both needed")
    delays = []
    for _, ready, end in spans:
        leaving = [t for t in taps[0] if ready <= t < end]
        steady = len(leaving) >= READ_PAIRS and all(
            abs(later - earlier - period) < period / 4
            for earlier, later in zip(leaving, leaving[1:]))

        # an edge still on its way when the span ends belongs to the next level
        read = []
        stopped = False
        for start in leaving:
            try:
                arrival = walk(start, taps, period, end)
            except LateEdge:
                break
            if arrival is None:
                stopped = True
                break
            if arrival <= end:
                read.append(arrival - start)
        if not steady or stopped:
            delays.append(None)
            continue

        if len(read) < READ_PAIRS:
            raise lm.MeasureError(f"P8 edges come later than the level at {ready * 1e9:.3f} ns "
                                  "leaves room for")
        last = read[-READ_PAIRS:]
        delays.append(sum(last) / READ_PAIRS if max(last) - min(last) <= SETTLED else None)
    return delays


def simulate(folder, name, texts):
    """Run the first deck of texts, and the next one each time a run stops with a
    timestep too small. Returns the folder name of the run that finished and the CPU
    seconds of all of them."""
    seconds = 0.0
    for attempt, text in enumerate(texts):
        place = name if attempt == 0 else f"{name}_fine{attempt}"
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            spicerun.run(folder, place, text)
        except lm.MeasureError as error:
            seconds += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
            if "timestep too small" not in str(error).lower() or attempt == len(texts) - 1:
                raise
            continue
        seconds += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        return place, seconds
    raise lm.MeasureError(f"{name}: no deck to run")


def line_table(folder, vdd, bands, fractions, frequency):
    """Delay of each band at each VCTRL level (fractions of vdd) on the corner's dll_core,
    all in one transient.

    Returns (rows, cpu_s), rows being (band, vctrl_v, delay_s or None) in the order of
    bands and fractions.
    """
    global _fine_first
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise lm.MeasureError(f"{name} is not set")
    if frequency <= 0 or vdd <= 0:
        raise lm.MeasureError("frequency and vdd must be positive")
    period = 1.0 / frequency
    levels = [fraction * vdd for fraction in fractions]
    bands = list(bands)
    order, spans, stop = schedule(bands, levels, period)
    tag = f"{frequency / 1e9:.2f}".replace(".", "g")
    name = f"line_{tag}_b" + "".join(str(band) for band in bands)

    title = f"Ramtine line delay, bands {' '.join(map(str, bands))}, {frequency / 1e9:.2f} GHz"
    sources = control_sources(vdd, levels, order, spans)
    steps = (FINE_STEPS_PER_CYCLE,) if _fine_first else (STEPS_PER_CYCLE, FINE_STEPS_PER_CYCLE)
    texts = [deck(title, vdd, period, sources, stop, step) for step in steps]
    place, cpu = simulate(folder, name, texts)
    if place != name:
        _fine_first = True
    table = lm.read_table(os.path.join(folder, place, "out.txt"), COLUMNS)
    delays = level_delays(tap_edges(table), spans, period)
    found = dict(zip(order, delays))
    rows = [(band, levels[index], found[(band, index)])
            for band in bands for index in range(len(levels))]
    return rows, cpu
