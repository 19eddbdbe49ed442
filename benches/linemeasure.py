"""Line delay of every band at stepped VCTRL levels, measured on dll_core with its real tap loads."""

import os
import resource
from concurrent.futures import ThreadPoolExecutor

import loopmeasure as lm
import spicerun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Schedule in input cycles. The first level starts from the DC point, where a slow band
# near its limit takes a few cycles to reach a periodic state. Some node takes about 3.5 ns
# to settle from there, so at ss_hot the first band of a run reads up to 1 ps slow after
# START_CYCLES, where band 2 after band 1 reads within 0.03 ps of a 40-cycle start. Each
# pair of walked taps is read on its own edges, so a level needs no room for one edge to
# cross the whole line.
# The last READ_PAIRS edges through each pair before the next step are read, and the
# window leaves EXIT_CYCLES for the last of them to leave its pair (a pair takes up to
# 0.4 T, band 7 at VLO, ss_hot). The slowest level of a band settles last. With four cycles
# from step to step, band 2 and band 6 at VLO read unsettled at ss_hot, and with five,
# band 7 at VLO and 4.0 GHz read 0.65 ps apart at tt, so that level has six. The other
# levels read within 0.17 ps of five cycles (tt and ss_hot, every band).
START_CYCLES = 5
SETTLE_CYCLES = 1.25
SLOW_SETTLE_CYCLES = 3.25
READ_PAIRS = 2
EXIT_CYCLES = 0.75
WINDOW_CYCLES = READ_PAIRS + EXIT_CYCLES
# A read longer than this shows taps out of order; the slowest level that passes the
# clock at any corner takes 1.5 cycles (band 7 at VLO, ss_hot, 3.2 GHz).
LONGEST_CYCLES = 2.0

# ngspice does not recover from a failed Newton step on this core: every shorter retry
# fails as well, down to 1e-23 s. At T/50 that happens within the first cycles at tt, and
# at T/80 on the detector's and samplers' regenerating nodes at ff_cold. At T/80 the line
# deck at tt, 3.2 GHz, stopped at 1.25 ns every time it was run, and with gmin at 1e-10,
# the input 1 mV inside the rails, method gear or Sparse 1.3 in place of KLU at 0.6 to 1.9
# ns; at T/90, T/100 and T/120 it ran 6 ns, and T/120 took 8% more CPU than T/90, since it
# needs fewer Newton iterations a point (4.5 against 5.0). Runs start at T/120, and a run
# that stops is repeated once at T/160.
STEPS_PER_CYCLE = 120
FINE_STEPS_PER_CYCLE = 160

# Bands a transient. The whole line's 8 bands at 4 levels took one transient of 46 ns,
# over the line bench's 30-minute limit when the corners' benches share the cores. Four
# bands at three levels take 19 ns at 3.2 GHz, and each transient pays its own
# START_CYCLES and operating point.
CHUNK_BANDS = 4

# Read edges that differ by more than this show a line that does not settle to one
# delay, which happens when a stage cannot finish its swing within half a period.
SETTLED = 0.5e-12
CONTROL_RAMP = 20e-12
CLOCK_START = 100e-12
CLOCK_EDGE = 25e-12

# P0, P8D and the taps between them, two stages apart; P8D - P0 is the delay the loop locks
TAPS = ["p0", "p2", "p4", "p6", "p8d"]
COLUMNS = ["time"] + [f"v(xcore.{tap})" for tap in TAPS] + ["v(xcore.vreg)"]

PI_CODE = {"SELE0": 1, "SELO0": 1}

# Lines the line runs leave out of a false-lock sampler (its StrongARM and latch, after the
# tap's inverter chain) and of the phase detector (all but its two input buffers).
SAMPLER_DECISION_DEVICES = 19
DETECTOR_LOGIC_LINES = 71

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

# Gates that the cut detector leaves off its input buffers' outputs, at 0.058 fF a fin (as
# the taps' Cya_load). Left bare, these nodes switched within a fraction of a step, and
# at ff_cold Newton diverged on them and stopped the run.
DETECTOR_LOADS = "".join(f"cdet_{node} xcore.xdetector.{node} 0 {{{fins * 0.058:.3f}f*cap_scale}}\n"
                         for node, fins in (("cku", 6), ("ckd", 6), ("p0a", 8), ("p8a", 8),
                                            ("p0b", 3), ("p8b", 3)))


def controls(vdd, enable=0):
    """Static sources on the core's control inputs: detector armed as enable says (disarmed
    by default), preset off, regulator on, interpolator on its first pair."""
    levels = {"EN": enable, "PRESET": 0, "FASTSEL": 0, "REGEN": 1, "REGFAST": 0}
    for index in range(4):
        levels[f"SELE{index}"] = PI_CODE.get(f"SELE{index}", 0)
        levels[f"SELO{index}"] = PI_CODE.get(f"SELO{index}", 0)
    for index in range(1, 17):
        levels[f"W{index}"] = 0
    return "".join(f"v{name.lower()} {name.lower()} 0 {vdd * level:g}\n"
                   for name, level in levels.items())


def schedule(bands, levels, period, reads=READ_PAIRS, slow_settle=SLOW_SETTLE_CYCLES):
    """Time spans of every band and level in one run.

    Bands come in the order given and, within a band, the levels fastest (highest VCTRL)
    first, so that a level that stops the clock is followed by a faster one or by the
    next band. The slowest level of each band settles for slow_settle cycles, every other
    one for SETTLE_CYCLES, and each is read on its last reads edges. Returns (order, spans,
    stop): order holds (band, index into levels), spans the (step, ready, end) times in
    that order, and stop the end of the run. A level is read on the edges that enter a
    pair of walked taps after ready and leave it before end.

    Every ready time falls on a rising edge of the input and every step a quarter period
    before one, so the PWL corners stay clear of the input's own.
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
    if reads < 1:
        raise lm.MeasureError("a level needs one read or more")
    if slow_settle < SETTLE_CYCLES:
        raise lm.MeasureError("the slowest level settles shorter than the others")
    fastest = sorted(range(len(levels)), key=lambda index: -levels[index])
    order = [(band, index) for band in bands for index in fastest]
    window = (reads + EXIT_CYCLES) * period
    spans = []
    ready = CLOCK_START + START_CYCLES * period
    step = 0.0
    for position, (_, index) in enumerate(order):
        if position > 0:
            step = spans[-1][2]
            settle = slow_settle if index == fastest[-1] else SETTLE_CYCLES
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


def logical_lines(text):
    """Lines of a netlist with their continuation lines: [(words in lower case, text)]."""
    lines = []
    for raw in text.splitlines(keepends=True):
        code = raw.split(" $ ")[0].strip()
        if code.startswith("+") and lines:
            lines[-1] = (lines[-1][0] + code[1:].lower().split(), lines[-1][1] + raw)
        else:
            words = [] if code.startswith("*") else code.lower().split()
            lines.append((words, raw))
    return lines


def drop_instances(text, cell, chosen, what, count):
    """text without the instances inside subcircuit cell for which chosen(nets, subcircuit)
    holds; exactly count of them must be found."""
    def kept(ports, lines):
        return [raw for words, raw in lines if words[0][0] != "x"
                or not chosen(*split_instance(words))]

    return keep_lines(text, lambda name: name == cell, kept, what, count)


def split_instance(words):
    """(nets, subcircuit) of an instance line's words."""
    nets = [word for word in words[1:] if "=" not in word]
    return nets[:-1], nets[-1]


def device_lines(text, cells):
    """Device and instance lines of every subcircuit whose name cells(name) accepts:
    {name: (ports, [(words, raw)])}, words in lower case with the inline comment left out."""
    found = {}
    current = None
    for words, raw in logical_lines(text):
        if words[:1] == [".subckt"] and len(words) > 1:
            current = words[1] if cells(words[1]) else None
            if current is not None:
                found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[:1] == [".ends"]:
            current = None
        elif current is not None and words and words[0][0] in "nx":
            found[current][1].append((words, raw))
    return found


def inverter_chain(ports, lines):
    """Device lines of the CMOS inverters reached from the first port through inverters:
    an N and a P device with their gates on a reached net and one drain of their own,
    which is reached in turn. Other devices gated by a reached net are not kept."""
    devices = [(words, raw) for words, raw in lines if words[0][0] == "n" and len(words) > 5]
    kept = []
    reached = [ports[0]]
    for net in reached:
        drains = {}
        for words, raw in devices:
            if words[2] == net and words[1] not in reached:
                drains.setdefault(words[1], []).append((words, raw))
        for drain, pair in drains.items():
            if sorted(words[5][0] for words, _ in pair) == ["n", "p"]:
                kept += [raw for _, raw in pair]
                reached.append(drain)
    return kept


def keep_lines(text, cells, keep, what, dropped_each):
    """text with the device and instance lines of every subcircuit cells(name) accepts
    left out where keep(ports, lines) did not list them. Each such subcircuit must lose
    exactly dropped_each lines, and one subcircuit at least must be found."""
    found = device_lines(text, cells)
    if not found:
        raise lm.MeasureError(f"no subcircuit holds {what}")
    kept_lines = {}
    for name, (ports, lines) in found.items():
        kept = keep(ports, lines)
        chosen = [any(raw is line for line in kept) for _, raw in lines]
        if chosen.count(False) != dropped_each:
            raise lm.MeasureError(f"{name} holds {chosen.count(False)} lines of {what}, "
                                  f"not {dropped_each}")
        kept_lines[name] = chosen
    result = []
    current = None
    index = 0
    for words, raw in logical_lines(text):
        if words[:1] == [".subckt"] and len(words) > 1:
            current = words[1] if words[1] in found else None
            index = 0
        elif words[:1] == [".ends"]:
            current = None
        elif current is not None and words and words[0][0] in "nx":
            index += 1
            if not kept_lines[current][index - 1]:
                continue
        result.append(raw)
    return "".join(result)


def detector_inputs(text):
    """text with the phase detector cut to its two input buffers, all of it that P0 and
    P8D see; its flops, arming and missing-edge detector go (they drive only the pump)."""
    def buffers(ports, lines):
        return [raw for words, raw in lines if words[0][0] == "x"
                and split_instance(words)[1] == "phase_detector_input"]

    return keep_lines(text, lambda name: name == "phase_detector", buffers,
                      "detector logic", DETECTOR_LOGIC_LINES)


def sampler_inputs(text):
    """text with each false-lock sampler cut to the inverter chain from its tap, which is
    all of it that loads the tap; the StrongARM and latch after it go."""
    return keep_lines(text, lambda name: name.startswith("false_lock_detector_sampler"),
                      inverter_chain, "StrongARM and latch devices", SAMPLER_DECISION_DEVICES)


def circuit():
    """The blocks' netlist and dll_core for the line run: without the pump and the
    false-lock detector's CKDIV-domain register, with the phase detector cut to its input
    buffers and each false-lock sampler to its tap's inverter chain.

    VCTRL is forced. The pump and the register have no device on a tap or on VREG; left
    out, they take a third off the run's CPU time and move no delay by more than 0.001 ps
    (tt, bands 0 and 1, every level). The detector's logic sits on VDD behind its input
    buffers and drives only the pump. The samplers' StrongARMs and latches sit on VREG
    behind the inverter chains and fire only on the gated clock edges, in the enabled half
    of each CKDIV period. With these two cut as well (and KLU in place of Sparse), the
    line bench's 36 delays at tt moved by 0.02 ps at most (41cecbe).
    """
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
        with open(os.path.join(ROOT, "spice", "dll_core.sp")) as handle:
            core = handle.read()
    except OSError as error:
        raise lm.MeasureError(f"line netlist: {error}") from error

    # the register's flops sit on VDD, the enable flop on VREG
    netlist = drop_instances(netlist, "false_lock_detector",
                             lambda nets, cell: cell == "false_lock_detector_flop"
                             and nets[4] == "vdd", "CKDIV-domain flops", 8)
    netlist = sampler_inputs(detector_inputs(netlist))
    core = drop_instances(core, "dll_core", lambda nets, cell: cell == "charge_pump",
                          "pumps", 1)
    return netlist + "\n" + core


def deck(title, vdd, period, sources, stop, blocks, steps_per_cycle=STEPS_PER_CYCLE):
    step = period / steps_per_cycle
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
{blocks}

vdd vdd 0 {vdd:g}
vck src 0 pulse(0 {vdd:g} {CLOCK_START:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {period / 2 - CLOCK_EDGE:.6g} {period:.6g})
rsrc src ckin 50
cpad ckin 0 60f

{controls(vdd)}
{CORE}
{LOADS}
{DETECTOR_LOADS}
* VCTRL forced and the band bits stepped
{sources}
* VREG starts where the running line holds it: unloaded, the regulator sits high at 105 C
* and its decoupling would keep it there through the run.
.ic v(xcore.vreg)={{0.88*vdd}}

* The 1 Gohm shunt lets the core's operating point converge; source stepping alone finds it
* (gmin stepping only when that fails, spicerun.SOURCE_STEPPING).
.options{spicerun.SOLVER} method=trap rshunt=1e9{spicerun.SOURCE_STEPPING}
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


def pair_times(entries, exits, period, ready, end):
    """Times from each edge that enters a pair of walked taps after ready to the pair's
    next tap, for the edges that leave before end.

    Returns None when an edge does not leave within a period (the line stops the clock).
    An edge still inside the pair at end belongs to the next level.
    """
    times = []
    for entry in entries:
        if entry < ready:
            continue
        if entry >= end:
            break
        following = [t for t in exits if t > entry]
        if not following or following[0] - entry > period:
            if entry + period > end:
                break
            return None
        if following[0] > end:
            break
        times.append(following[0] - entry)
    return times


def level_delays(taps, spans, period, reads=READ_PAIRS):
    """Delay P8D - P0 at the end of each span, or None where the line does not pass the clock.

    taps holds the rising edges of P0, the walked taps and P8D, in order along the line.
    Each read is the sum over the pairs of adjacent taps of one edge's time through the
    pair, and the delay is the mean of the last reads of them. A span reads None when P0
    does not run at the input period over it, when an edge stops inside a pair, or when
    the reads differ by more than SETTLED. A pair with fewer edges than reads inside the
    span, or a read over LONGEST_CYCLES periods, is an error of the schedule or of the tap
    order.
    """
    if period <= 0:
        raise lm.MeasureError("period must be positive")
    if len(taps) < 2:
        raise lm.MeasureError("P0 and P8D are both needed")
    delays = []
    for _, ready, end in spans:
        leaving = [t for t in taps[0] if ready <= t < end]
        steady = len(leaving) >= reads and all(
            abs(later - earlier - period) < period / 4
            for earlier, later in zip(leaving, leaving[1:]))
        walked = [pair_times(entries, exits, period, ready, end)
                  for entries, exits in zip(taps, taps[1:])]
        if not steady or any(times is None for times in walked):
            delays.append(None)
            continue

        if min(len(times) for times in walked) < reads:
            raise lm.MeasureError(f"edges leave the taps later than the level at "
                                  f"{ready * 1e9:.3f} ns leaves room for")
        totals = [sum(times[index] for times in walked) for index in range(-reads, 0)]
        if max(totals) > LONGEST_CYCLES * period:
            raise lm.MeasureError(f"a read of {max(totals) * 1e12:.1f} ps at {ready * 1e9:.3f} ns "
                                  f"is over {LONGEST_CYCLES:g} periods; are the taps in order?")
        delays.append(sum(totals) / reads if max(totals) - min(totals) <= SETTLED else None)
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


def chunks(bands):
    """The bands in runs of at most CHUNK_BANDS, in order."""
    return [bands[index:index + CHUNK_BANDS] for index in range(0, len(bands), CHUNK_BANDS)]


def line_table(folder, vdd, bands, fractions, frequency, reads=READ_PAIRS,
               slow_settle=SLOW_SETTLE_CYCLES, workers=None):
    """Delay of each band at each VCTRL level (fractions of vdd) on the corner's dll_core,
    CHUNK_BANDS bands a transient, up to workers transients side by side (all of them
    when workers is None). reads and slow_settle set each level's schedule (schedule).

    Returns (rows, cpu_s), rows being (band, vctrl_v, delay_s or None) in the order of
    bands and fractions.
    """
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise lm.MeasureError(f"{name} is not set")
    if frequency <= 0 or vdd <= 0:
        raise lm.MeasureError("frequency and vdd must be positive")
    period = 1.0 / frequency
    levels = [fraction * vdd for fraction in fractions]
    bands = list(bands)
    schedule(bands, levels, period, reads, slow_settle)
    blocks = circuit()
    parts = chunks(bands)
    # the runs' CPU is read around all of them, since runs side by side finish in any order
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=workers or len(parts)) as pool:
        done = list(pool.map(lambda part: chunk_table(folder, vdd, part, levels, frequency,
                                                      blocks, reads, slow_settle), parts))
    found = {}
    for part_found, _ in done:
        found.update(part_found)
    rows = [(band, levels[index], found[(band, index)])
            for band in bands for index in range(len(levels))]
    return rows, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


def chunk_table(folder, vdd, bands, levels, frequency, blocks, reads=READ_PAIRS,
                slow_settle=SLOW_SETTLE_CYCLES):
    """One transient over bands at every level: ({(band, level index): delay}, CPU s)."""
    period = 1.0 / frequency
    order, spans, stop = schedule(bands, levels, period, reads, slow_settle)
    tag = f"{frequency / 1e9:.2f}".replace(".", "g")
    name = f"line_{tag}_b" + "".join(str(band) for band in bands)
    title = f"Ramtine line delay, bands {' '.join(map(str, bands))}, {frequency / 1e9:.2f} GHz"
    sources = control_sources(vdd, levels, order, spans)
    texts = [deck(title, vdd, period, sources, stop, blocks, step)
             for step in (STEPS_PER_CYCLE, FINE_STEPS_PER_CYCLE)]
    place, cpu = simulate(folder, name, texts)
    table = lm.read_table(os.path.join(folder, place, "out.txt"), COLUMNS)
    delays = level_delays(tap_edges(table), spans, period, reads)
    return dict(zip(order, delays)), cpu
