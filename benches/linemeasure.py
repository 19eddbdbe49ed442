"""Line delay of every band at stepped VCTRL levels, measured on dll_core with its real tap loads."""

import os
import resource

import loopmeasure as lm
import spicerun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Schedule in input cycles. The first level starts from the DC point, where a slow band
# near its limit takes a few cycles to reach a periodic state.
START_CYCLES = 5
SETTLE_CYCLES = 2
READ_PAIRS = 2
# room for the last read edge to reach P8, enough for a line delay of about two periods
FLIGHT_CYCLES = 1.5

# At T/50 the core's transient stops with "timestep too small" on its fastest nodes, so
# the step is held to T/80 (3.9 ps at 3.2 GHz). Band 0 at ff_cold still stops there, so a
# run that stops is repeated once at T/120.
STEPS_PER_CYCLE = 80
FINE_STEPS_PER_CYCLE = 120

# Once a run has needed the finer step, later runs in this process start with it: at
# ff_cold most bands stop at T/80, and each stopped run costs half a run.
_fine_first = False

# Read edges that differ by more than this show a line that does not settle to one
# delay, which happens when a stage cannot finish its swing within half a period.
SETTLED = 0.5e-12
VCTRL_RAMP = 20e-12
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


def controls(vdd, band):
    """Sources on the core's control inputs: detector disarmed, preset off, regulator on."""
    levels = {"EN": 0, "PRESET": 0, "FASTSEL": 0, "REGEN": 1, "REGFAST": 0}
    for bit in range(3):
        levels[f"BAND{bit}"] = (band >> bit) & 1
    for index in range(4):
        levels[f"SELE{index}"] = PI_CODE.get(f"SELE{index}", 0)
        levels[f"SELO{index}"] = PI_CODE.get(f"SELO{index}", 0)
    for index in range(1, 17):
        levels[f"W{index}"] = 0
    return "".join(f"v{name.lower()} {name.lower()} 0 {vdd * level:g}\n"
                   for name, level in levels.items())


def schedule(levels, period):
    """Time spans of the levels, fastest (highest VCTRL) first.

    Returns (order, spans, stop): order holds indices into levels, spans the
    (step, ready, end) times of each level in that order, and stop the end of the run.
    Edges are read for a level when they leave P0 after ready and reach P8 before end.
    The slow levels come last, so that a band that stops the clock at low VCTRL leaves
    the other levels undisturbed.
    """
    if period <= 0:
        raise lm.MeasureError("period must be positive")
    if not levels:
        raise lm.MeasureError("no VCTRL levels")
    order = sorted(range(len(levels)), key=lambda index: -levels[index])
    spans = []
    step = 0.0
    ready = CLOCK_START + START_CYCLES * period
    for _ in order:
        end = ready + (READ_PAIRS + FLIGHT_CYCLES) * period
        spans.append((step, ready, end))
        step = end
        ready = step + SETTLE_CYCLES * period
    return order, spans, spans[-1][2]


def vctrl_source(levels, order, spans):
    """PWL text of the source that forces VCTRL through the levels."""
    points = [(0.0, levels[order[0]])]
    for position in range(1, len(order)):
        step = spans[position][0]
        points.append((step, levels[order[position - 1]]))
        points.append((step + VCTRL_RAMP, levels[order[position]]))
    body = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"vforce xcore.vctrl 0 pwl({body})\n"


def deck(title, vdd, band, period, vctrl_text, stop, steps_per_cycle=STEPS_PER_CYCLE):
    step = period / steps_per_cycle
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/dll_core.sp

vdd vdd 0 {vdd:g}
vck src 0 pulse(0 {vdd:g} {CLOCK_START:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {period / 2 - CLOCK_EDGE:.6g} {period:.6g})
rsrc src ckin 50
cpad ckin 0 60f

{controls(vdd, band)}
{CORE}
{LOADS}
* VCTRL forced, the pump idle behind it
{vctrl_text}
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


def level_delays(taps, spans, period, stop):
    """Delay P8 - P0 at the end of each span, or None where the line does not pass the clock.

    taps holds the rising edges of P0, the walked taps and P8, in order along the line. An
    edge of P0 counts for a span when it leaves after the span's ready time and reaches P8
    before its end, and the last READ_PAIRS such edges give the delay. A span reads None
    when P0 does not run at the input period over it, when an edge that leaves P0 in it
    stops on the way, or when the read delays differ by more than SETTLED. A line that
    runs but whose edges arrive later than the span allows is an error of the schedule.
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
        arrivals = []
        for start in leaving:
            try:
                arrivals.append((start, walk(start, taps, period, stop)))
            except LateEdge:
                break
        if not steady or any(arrival is None for _, arrival in arrivals):
            delays.append(None)
            continue

        read = [arrival - start for start, arrival in arrivals if arrival <= end]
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
    """Delay of each band at each VCTRL level (fractions of vdd) on the corner's dll_core.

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
    order, spans, stop = schedule(levels, period)
    tag = f"{frequency / 1e9:.2f}".replace(".", "g")

    rows = []
    cpu = 0.0
    for band in bands:
        if band not in range(8):
            raise lm.MeasureError(f"no band {band}")
        title = f"Ramtine line delay, band {band}, {frequency / 1e9:.2f} GHz"
        source = vctrl_source(levels, order, spans)
        steps = (FINE_STEPS_PER_CYCLE,) if _fine_first else (STEPS_PER_CYCLE,
                                                               FINE_STEPS_PER_CYCLE)
        texts = [deck(title, vdd, band, period, source, stop, step) for step in steps]
        place, seconds = simulate(folder, f"line_{tag}_b{band}", texts)
        cpu += seconds
        if len(texts) > 1 and place != f"line_{tag}_b{band}":
            _fine_first = True
        table = lm.read_table(os.path.join(folder, place, "out.txt"), COLUMNS)
        delays = level_delays(tap_edges(table), spans, period, stop)
        by_level = dict(zip(order, delays))
        rows += [(band, levels[index], by_level[index]) for index in range(len(levels))]
    return rows, cpu
