#!/usr/bin/env python3
"""Adjacent-phase spacing error of the line under random threshold mismatch, at each seed's own lock point."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linemeasure  # noqa: E402
import loop  # noqa: E402
import loopmeasure as lm  # noqa: E402
import mismatch  # noqa: E402
import pd_cp_mismatch  # noqa: E402
import pumpstart  # noqa: E402
import spicerun  # noqa: E402
import window  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FREQUENCIES = (3.2e9, 4.0e9)

# Every device of dll_core gets delvtrand of sigma 20 mV/sqrt(nfin) (mismatch.SIGMA_ONE_FIN),
# keyed on the seed and the device's path (mismatch.draw). The mismatch-free copy is written
# the same way with every draw set to zero, and gives each frequency's band and the first
# guess of each seed's zero. Which four seeds are drawn moves the worst seed by up to 1.4 ps
# (ss_hot), so each row takes the larger of its worst seed and |mean| + 3 sigma over the
# seeds (spread_figures).
SEEDS = (1, 2, 3, 4)
NOMINAL = "nominal"
CPU_LIMIT = 1200.0

# Schedule in input cycles. From the DC point the line reads its settled delay from the
# second cycle on, and the pump's current from the fourth; after a VCTRL step both take two
# cycles (ss_hot, 3.2 GHz), and after a band step at fixed VCTRL the line takes one. The
# current is averaged over one whole CKDIV cycle, since its ripple over that cycle reaches
# 90 nA at tt and the two halves of a level read up to 0.35 ps apart in static error.
# Note that the current still drifts by 20 to 70 nA over a level at tt (0.4 to 1 ps).
START_CYCLES = 3
BAND_START_CYCLES = 2
BAND_SETTLE_CYCLES = 1
BAND_READ_CYCLES = 2
LEVEL_SETTLE_CYCLES = 2
CKDIV_RATIO = 8
AVERAGE_CYCLES = CKDIV_RATIO

# A seed reads its bands at the search level only where the mismatch-free copy's delay in
# its band or the next slower one lies within BAND_MARGIN of T; elsewhere it takes the
# copy's band. The seeds' delays at one VCTRL lie within 2.6% of T of the copy's at tt.
BAND_MARGIN = 0.05

# Zero search in volts. The mismatch-free copy starts just below the search level, since
# its band is the slowest that fits there. A zero between two levels at most CLOSE apart,
# or within EXTRAPOLATE of the nearer of two, is taken; otherwise the next level goes to
# the estimate (a quarter beyond it when it lies outside every level, at most REACH
# further). Where the current does not fall between the outer two levels, the search
# widens by WIDEN, doubled with every level. The line's delay is straight within 3% over
# 40 mV of VCTRL (ss_hot, 3.2 GHz).
FIRST_LEVELS = (-0.006, -0.030)
CLOSE = 0.012
EXTRAPOLATE = 0.002
MIN_STEP = 0.004
REACH = 0.060
WIDEN = 0.015
SEARCH_RUNS = 4

# ngspice does not recover from a failed Newton step on this core, and every shorter
# retry fails too. A run that stops part-way is repeated at a finer fixed step, and later
# runs of this frequency start there. A run whose operating point fails is repeated with
# the input clock at its other level at the start, which puts every latch in another
# state, then with VREG only guessed (a nodeset) rather than held at the last run's mean,
# then with gmin stepping allowed ahead of source stepping, and then at the finer step,
# whose ramp to the operating point is shorter. Held at its mean, VREG can leave the
# operating point failing, with ngspice naming the regulator's enable node (seed 2 at
# tt, 3.2 GHz: held at 0.6221 V it failed, and freed VREG starts at 0.6295 V). Seed 9
# at tt found no operating point at the first three starts, stopping at ckin or at the
# regulator's enable node, and found it with gmin stepping. A start from 0 V with no
# operating point (uic) is not taken: VREG then ends its run 11 to 15 mV low and P8 3 to
# 4 ps late. Seed 17 at ff_cold, 3.2 GHz, found none at those four starts, and found it
# with the band bits low at the operating point and stepped to the run's band before the
# clock starts, VREG guessed and gmin stepping allowed (the band0 start). Seed 19 at
# ff_cold, 3.2 GHz, found none at those five starts at any step, nor with the copy's own
# node voltages as nodesets, and found it by continuation in the threshold shifts: the
# operating point of the low start's deck with every delvtrand scaled by 0.5 and then in
# steps of 0.1 up to 1.0, each step given the one before's node voltages as nodesets, and
# the run then started with the last step's (the continue start). Seed 3 at ss_hot,
# 3.2 GHz, failed the step from 0.5 to 0.75 on the keyed draws and passed every step of
# 0.1 by hand; each step is an operating point of about 2 CPU s. At 4.0 GHz its second run
# still fails the step from 0.6 to 0.7, and from 0.6 to 0.65.
STEPS_PER_CYCLE = (linemeasure.STEPS_PER_CYCLE, linemeasure.FINE_STEPS_PER_CYCLE, 200)
STARTS = ("low", "high", "free", "gmin", "band0", "continue")
CONTINUATION = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0)

CLOCK_START = 100e-12
CLOCK_EDGE = 25e-12
LINE_TAPS = [f"p{k}" for k in range(9)]

_finest = 0


class Segment:
    """One band and VCTRL level of a run, read over [ready, end]."""

    def __init__(self, band, vctrl, kind, step, ready, end):
        self.band, self.vctrl, self.kind = band, vctrl, kind
        self.step, self.ready, self.end = step, ready, end


def schedule(plan, period):
    """Segments of one run from plan [(band, vctrl, kind)], kind 'band' or 'zero'."""
    if period <= 0 or not plan:
        raise lm.MeasureError("a run needs a positive period and one level or more")
    segments = []
    end = CLOCK_START
    for position, (band, vctrl, kind) in enumerate(plan):
        if band not in range(8) or kind not in ("band", "zero"):
            raise lm.MeasureError(f"no band {band} or kind {kind}")
        step = 0.0 if position == 0 else end
        if position == 0:
            settle = BAND_START_CYCLES if kind == "band" else START_CYCLES
        elif kind == "band" and vctrl == plan[position - 1][1]:
            settle = BAND_SETTLE_CYCLES
        else:
            settle = LEVEL_SETTLE_CYCLES
        ready = end + settle * period
        read = BAND_READ_CYCLES if kind == "band" else AVERAGE_CYCLES
        end = ready + read * period
        segments.append(Segment(band, vctrl, kind, step, ready, end))
    return segments


def detector_tap(netlist):
    """p8d once the line has the detector's own buffer on c8, else p8."""
    header = re.search(r"^\s*\.subckt\s+delay_line\s+([^\n]*)$", netlist,
                       re.IGNORECASE | re.MULTILINE)
    if not header:
        raise lm.MeasureError("no delay_line subcircuit in the netlist")
    return "p8d" if "p8d" in header.group(1).lower().split() else "p8"


def seed_netlist(source, seed):
    """The blocks and dll_core with the seed's mismatch (none for NOMINAL), less the
    false-lock detector's CKDIV-domain register and its samplers' StrongARMs and latches.

    The left-out devices load no tap (see linemeasure.circuit).
    """
    if seed == NOMINAL:
        text, values = mismatch.write(source, 1, ["dll_core"], keep=lambda path: False)
    else:
        text, values = mismatch.write(source, seed, ["dll_core"])
    text = linemeasure.drop_instances(
        text, "false_lock_detector_dll_core_xfalselock",
        lambda nets, cell: cell.startswith("false_lock_detector_flop") and nets[4] == "vdd",
        "CKDIV-domain flops", 8)
    return linemeasure.sampler_inputs(text), values


def pump_cell(text):
    """Subcircuit of the core's pump in a netlist, which a mismatch copy renames."""
    try:
        cells = mismatch.parse(text)
    except mismatch.MismatchError as error:
        raise lm.MeasureError(f"cannot read the netlist: {error}") from error
    if "dll_core" not in cells:
        raise lm.MeasureError("no dll_core subcircuit in the netlist")
    for raw in cells["dll_core"][1]:
        code, _ = mismatch.split_comment(raw)
        fields = code.split()
        if fields and fields[0].lower() == "xpump":
            return mismatch.instance_cell(code)[1]
    raise lm.MeasureError("dll_core has no instance xpump")


def columns(tap):
    return ["time"] + [f"v(xcore.{name})" for name in LINE_TAPS + ([tap] if tap != "p8" else [])] \
        + ["v(xcore.vreg)", "i(vforce)"]


def clock_source(vdd, period, start="low"):
    """The input clock, with its rising edges from CLOCK_START + k T. A high start adds a
    source in series that holds the input high at the operating point and ramps away by
    CLOCK_START / 2. The free, gmin, band0 and continue starts have the clock low, as the low
    start does; what else they change is in the deck."""
    pulse = (f"pulse(0 {vdd:g} {CLOCK_START:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
             f"{period / 2 - CLOCK_EDGE:.6g} {period:.6g})")
    if start in ("low", "free", "gmin", "band0", "continue"):
        return f"vck src 0 {pulse}\n"
    if start == "high":
        return f"vck src kick {pulse}\nvkick kick 0 pwl(0 {vdd:g} {CLOCK_START / 2:g} 0)\n"
    raise lm.MeasureError(f"no clock start '{start}'")


def deck(title, netlist, reference, vdd, period, segments, tap, steps_per_cycle, start="low",
         vreg=None, nodesets="", probe=False):
    """The run's deck. nodesets (the continue start's) go after the deck's own initial
    conditions; probe makes it a deck that only finds the operating point and writes every
    node voltage to op.raw (ascii)."""
    spans = [(segment.step, segment.ready, segment.end) for segment in segments]
    order = [(segment.band, index) for index, segment in enumerate(segments)]
    if start == "band0":
        order = [(0, 0)] + order
        spans = [spans[0], (CLOCK_START / 2, None, None)] + spans[1:]
    sources = linemeasure.control_sources(vdd, [segment.vctrl for segment in segments],
                                          order, spans)
    stop = segments[-1].end + period / 4
    analysis = PROBE if probe else f""".tran 1e-12 {stop:.6g} 0 {period / steps_per_cycle:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt {' '.join(columns(tap)[1:])}
.endc"""
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}

vdd vdd 0 {vdd:g}
{clock_source(vdd, period, start)}rsrc src ckin 50
cpad ckin 0 60f

{linemeasure.controls(vdd, enable=1)}
{linemeasure.CORE}
{linemeasure.LOADS}
* VCTRL forced, band bits stepped; i(vforce) is the pump's net current into VCTRL
{sources}
.{"nodeset" if start in ("free", "band0") else "ic"} v(xcore.vreg)={f"{vreg:.4f}" if vreg else "{0.88*vdd}"}
{reference}{pumpstart.latch_nodesets("xcore.xpump", vdd)}{nodesets}
* Gmin stepping mostly fails on this core and takes about 17 CPU s to give up, so source
* stepping goes first except at the gmin and band0 starts.
.options{spicerun.SOLVER} method=trap rshunt=1e9{"" if start in ("gmin", "band0") else spicerun.SOURCE_STEPPING}
{analysis}
.end
"""


# The continue start's steps: the transient's operating point and two tiny steps after it,
# every vector written as ascii.
PROBE = """.tran 1e-14 2e-14
.control
run
set filetype=ascii
write op.raw
.endc"""


def scale_shifts(text, factor):
    """The netlist text with every delvtrand multiplied by factor; a delvtrand whose value
    is not a plain number fails."""
    found = len(re.findall(r"\bdelvtrand\b", text, re.IGNORECASE))
    scaled, count = re.subn(
        r"(\bdelvtrand\s*=\s*)([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)",
        lambda match: f"{match.group(1)}{float(match.group(2)) * factor:.6e}",
        text, flags=re.IGNORECASE | re.MULTILINE)
    if count != found:
        raise lm.MeasureError(f"{found - count} delvtrand value(s) are not plain numbers")
    return scaled


def operating_point(text):
    """{node: volts} of the first point of an ngspice ascii raw file, node voltages only
    (no branch currents, no device-internal nodes named with '#')."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:"))
                    .split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise lm.MeasureError(f"not an ascii raw file: {error}") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise lm.MeasureError(f"garbled variable line '{line.strip()}'")
        names.append((fields[1], fields[2]))
    numbers = []
    for line in lines[values:values + count]:
        fields = line.split()
        if len(numbers) == 0:
            if len(fields) != 2 or fields[0] != "0":
                raise lm.MeasureError(f"garbled first value line '{line.strip()}'")
            fields = fields[1:]
        if len(fields) != 1:
            raise lm.MeasureError(f"garbled value line '{line.strip()}'")
        try:
            number = float(fields[0])
        except ValueError:
            raise lm.MeasureError(f"garbled value '{fields[0]}'") from None
        if not math.isfinite(number):
            raise lm.MeasureError(f"value {fields[0]} is not finite")
        numbers.append(number)
    if len(numbers) != count or count < 2:
        raise lm.MeasureError(f"{len(numbers)} values for {count} variables")
    found = {}
    for (name, kind), number in zip(names, numbers):
        match = re.fullmatch(r"v\((.+)\)", name, re.IGNORECASE)
        if kind == "voltage" and match and "#" not in name:
            found[match.group(1)] = number
    if not found:
        raise lm.MeasureError("no node voltage in the raw file")
    return found


def held_nodes(text):
    """Nodes that a deck's own .ic and .nodeset lines name."""
    held = set()
    for line in text.splitlines():
        if re.match(r"\s*\.(ic|nodeset)\b", line, re.IGNORECASE):
            held.update(name.lower() for name in re.findall(r"v\(([^)]+)\)", line, re.IGNORECASE))
    return held


def nodeset_lines(voltages, held):
    """.nodeset lines for every node not held by the deck's own initial conditions."""
    return "".join(f".nodeset v({node})={value:.6g}\n" for node, value in sorted(voltages.items())
                   if node.lower() not in held)


def continuation(folder, place, text, netlist, steps_run):
    """The continue start's operating points, one deck a step of CONTINUATION with the
    shifts scaled, each given the step before's node voltages as nodesets.

    Each step's folder name is appended to steps_run as it starts, so a caller can read
    the log of the step that stopped. Returns the last step's nodeset text; a step that
    fails raises MeasureError.
    """
    with open(netlist) as handle:
        source = handle.read()
    nodesets = ""
    held = held_nodes(text(netlist=netlist))
    for factor in CONTINUATION:
        step = f"{place}_x{factor:g}".replace(".", "p")
        steps_run.append(step)
        copy = os.path.join(folder, step + ".sp")
        with open(copy, "w") as handle:
            handle.write(scale_shifts(source, factor))
        spicerun.run(folder, step, text(netlist=copy, nodesets=nodesets, probe=True),
                     gmin_fallback=False)
        try:
            with open(os.path.join(folder, step, "op.raw")) as handle:
                voltages = operating_point(handle.read())
        except OSError as error:
            raise lm.MeasureError(f"{step}: no operating point written: {error}") from None
        nodesets = nodeset_lines(voltages, held)
    return nodesets


def stopped_at_start(log):
    """True when a run's log shows its operating point failed, False when the transient
    stopped part-way; a log with neither fails."""
    lowered = log.lower()
    if "transient op failed" in lowered or "initial timepoint" in lowered:
        return True
    if "timestep too small" in lowered:
        return False
    raise lm.MeasureError("the log shows no stop on the time step")


def simulate(folder, name, text, start=0, netlist=None):
    """Run text(steps per cycle, clock start) until a run finishes, stepping along
    STEPS_PER_CYCLE after a stop part-way, and after a failed operating point trying the
    other STARTS (from index start) and then the next step.

    The continue start needs the run's netlist, and text taking netlist, nodesets and probe
    as keywords (deck's); without a netlist it is not tried. Returns (folder name of the
    run that finished, its steps per cycle, the index of its start, CPU s of all tries).
    """
    global _finest
    steps = _finest
    seconds = 0.0
    usable = [index for index, kind in enumerate(STARTS) if kind != "continue" or netlist]
    tried = set()
    while True:
        place = name + (f"_t{STEPS_PER_CYCLE[steps]}" if steps else "") \
            + ("" if start == 0 else f"_{STARTS[start]}")
        before = loop.child_cpu()
        # the run whose log tells how a failure stopped: a continuation step, or the run
        logged = []
        try:
            if STARTS[start] == "continue":
                nodesets = continuation(
                    folder, place,
                    lambda **keywords: text(STEPS_PER_CYCLE[steps], "continue", **keywords),
                    netlist, logged)
                deck_text = text(STEPS_PER_CYCLE[steps], "continue", nodesets=nodesets)
            else:
                deck_text = text(STEPS_PER_CYCLE[steps], STARTS[start])
            logged.append(place)
            spicerun.run(folder, place, deck_text, gmin_fallback=False)
        except lm.MeasureError as error:
            seconds += loop.child_cpu() - before
            if not logged:
                raise
            try:
                with open(os.path.join(folder, logged[-1], "run.log")) as handle:
                    at_start = stopped_at_start(handle.read())
            except (OSError, lm.MeasureError):
                raise error from None
            tried.add((steps, start))
            untried = [index for index in usable if (steps, index) not in tried]
            if at_start and untried:
                start = untried[0]
            elif at_start and steps + 1 < len(STEPS_PER_CYCLE):
                steps += 1
            elif not at_start and steps + 1 < len(STEPS_PER_CYCLE):
                steps += 1
                _finest = max(_finest, steps)
            else:
                raise
            print(f"line_mc: {place} stopped "
                  f"{'at its operating point' if at_start else 'part-way'}, run again",
                  file=sys.stderr, flush=True)
            continue
        seconds += loop.child_cpu() - before
        return place, STEPS_PER_CYCLE[steps], start, seconds


def walks(edges, ready, end):
    """Edges of P0, P1..P8 and the detector tap for each P0 edge in [ready, end].

    Each tap's edge is its first rising edge after the previous tap's, and the detector
    tap's the first after P7's. A walk that does not finish by end is left out.
    """
    found = []
    for start in edges[0]:
        if start < ready:
            continue
        if start >= end:
            break
        walk = [start]
        for taps in edges[1:9]:
            following = [t for t in taps if t > walk[-1]]
            if not following:
                break
            walk.append(following[0])
        else:
            following = [t for t in edges[9] if t > walk[7]]
            if following and following[0] <= end and walk[8] <= end:
                walk.append(following[0])
                found.append(walk)
    return found


def readout(edges, segment, period):
    """Line delay to the detector tap and the eight spacings, averaged over the segment.

    The spacings are P2-P1 .. P8-P7 and the wrap from P8 to the next cycle's P1. Cycles
    need a P0 edge one period after their own, within a quarter period.
    """
    found = walks(edges, segment.ready, segment.end)
    if not found:
        raise lm.MeasureError(f"no whole walk of the taps in the level at "
                              f"{segment.ready * 1e9:.3f} ns")
    delays = [walk[9] - walk[0] for walk in found]
    spacings = []
    for this, after in zip(found, found[1:]):
        if abs(after[0] - this[0] - period) > period / 4:
            raise lm.MeasureError(f"P0 does not run at the input period at "
                                  f"{this[0] * 1e9:.3f} ns")
        spacings.append([this[k + 1] - this[k] for k in range(1, 8)] + [after[1] - this[8]])
    if segment.kind == "zero" and not spacings:
        raise lm.MeasureError(f"no two whole cycles in the level at {segment.ready * 1e9:.3f} ns")
    mean = [sum(column) / len(column) for column in zip(*spacings)] if spacings else None
    return sum(delays) / len(delays), mean


def tap_edges(table, tap):
    vreg = table["v(xcore.vreg)"]
    level = 0.5 * sum(vreg) / len(vreg)
    if level < 0.1:
        raise lm.MeasureError(f"VREG averages {2 * level:.3f} V, the regulator is off")
    names = LINE_TAPS + [tap]
    return [lm.crossings(table["time"], table[f"v(xcore.{name})"], level) for name in names]


def read_run(path, tap):
    """The run's table and the rising edges of P0..P8 and the detector tap."""
    table = lm.read_table(path, columns(tap))
    return table, tap_edges(table, tap)


def mean_current(table, segment):
    return lm.average_power(table["time"], table["i(vforce)"], 1.0, segment.ready, segment.end)


def signed_spacing_errors(spacings, period):
    """spacing - T/8 of each spacing."""
    if len(spacings) != 8:
        raise lm.MeasureError(f"8 spacings are needed, not {len(spacings)}")
    if not period > 0 or any(not math.isfinite(value) for value in spacings):
        raise lm.MeasureError("spacings and period must be finite, the period positive")
    return [value - period / 8 for value in spacings]


def spacing_errors(spacings, period):
    """|spacing - T/8| of each spacing."""
    return [abs(error) for error in signed_spacing_errors(spacings, period)]


def alternating(spacings):
    """Half the difference of the mean odd and mean even spacing.

    Spacing k runs from tap Pk to the next tap (the eighth from P8 to the next cycle's
    P1), and the odd ones start on an odd tap: P1-P2, P3-P4, P5-P6 and P7-P8. The wrap is
    even, so a static error adds its eighth part to it with the opposite sign.
    """
    if len(spacings) != 8 or any(not math.isfinite(value) for value in spacings):
        raise lm.MeasureError("8 finite spacings are needed")
    odd = sum(spacings[0::2]) / 4
    even = sum(spacings[1::2]) / 4
    return (odd - even) / 2


def band_choice(delays, period):
    """The slowest band whose line delay at the search level is at most T.

    delays maps band to seconds for the bands measured so far; bands grow slower with
    their number. Returns (band, None) once decided, (None, band to measure) when a
    neighbour is missing, and fails when band 0 is too slow.
    """
    fitting = [band for band, delay in delays.items() if delay <= period]
    if not fitting:
        lowest = min(delays)
        if lowest == 0:
            raise lm.MeasureError("band 0 is slower than one period at the search level")
        return None, lowest - 1
    band = max(fitting)
    if band == 7 or (band + 1 in delays and delays[band + 1] > period):
        return band, None
    return None, band + 1


def band_reads(delays, band, period):
    """The bands a seed reads: band and the next slower one when either of the
    mismatch-free copy's delays there lies within BAND_MARGIN of T, else none."""
    pair = [value for value in (band + 1, band) if value in range(8)]
    if any(value not in delays for value in pair):
        raise lm.MeasureError(f"the mismatch-free copy has no delay for band {band} or {band + 1}")
    if any(abs(delays[value] - period) < BAND_MARGIN * period for value in pair):
        return pair
    return []


def zero_search(points, floor, ceiling):
    """The zero of net pump current from the points of one band, or the next level to run.

    points hold (vctrl, current, ...). Returns (zero, [the two points around it]) once
    found, else (None, next level). The current must fall with VCTRL, since a faster line
    draws charge off VCTRL; a rise between neighbours fails.
    """
    ordered = sorted(points, key=lambda point: point[0])
    if len(ordered) < 2:
        raise lm.MeasureError("a zero search needs two levels or more")
    if any(not math.isfinite(value) for point in ordered for value in point[:2]):
        raise lm.MeasureError("a level's VCTRL or current is not a finite number")
    for low, high in zip(ordered, ordered[1:]):
        if low[0] == high[0]:
            raise lm.MeasureError(f"the level {low[0]:.4f} V was run twice")
        if low[1] < 0 < high[1]:
            raise lm.MeasureError(f"the pump's current rises with VCTRL between "
                                  f"{low[0]:.4f} and {high[0]:.4f} V")

    # bracketed
    for low, high in zip(ordered, ordered[1:]):
        if low[1] >= 0 >= high[1] and low[1] > high[1]:
            zero = low[0] + low[1] * (high[0] - low[0]) / (low[1] - high[1])
            near = min(zero - low[0], high[0] - zero)
            if high[0] - low[0] <= CLOSE or near <= EXTRAPOLATE:
                return zero, [low, high]
            return None, zero

    # one side: the zero lies beyond the outermost level
    above = ordered[0][1] > 0
    inner, outer = (ordered[-2], ordered[-1]) if above else (ordered[1], ordered[0])
    slope = (outer[1] - inner[1]) / (outer[0] - inner[0])
    direction = 1.0 if above else -1.0
    if slope < 0:
        zero = outer[0] - outer[1] / slope
        if abs(zero - outer[0]) <= EXTRAPOLATE:
            return zero, sorted([inner, outer], key=lambda point: point[0])
        step = min(max(1.25 * abs(zero - outer[0]), MIN_STEP), REACH)
    else:
        step = WIDEN * 2 ** (len(ordered) - 2)
    level = min(max(outer[0] + direction * step, floor), ceiling)
    if abs(level - outer[0]) < MIN_STEP / 2:
        raise lm.MeasureError(f"no zero of the pump's current between {floor:.3f} and "
                              f"{ceiling:.3f} V")
    return None, level


def second_level(point, slope):
    """The level after a seed's first, a quarter beyond the zero on the mismatch-free
    copy's slope of current against VCTRL, and at least MIN_STEP away."""
    if not slope < 0:
        raise lm.MeasureError(f"the mismatch-free copy's current rises with VCTRL ({slope:.3g} A/V)")
    step = -1.25 * point[1] / slope
    if abs(step) < MIN_STEP:
        step = math.copysign(MIN_STEP, step)
    return point[0] + max(min(step, REACH), -REACH)


def interpolate(near, zero):
    """Values of the two nearest points, straight to the zero in VCTRL.

    Each point is (vctrl, current, delay, spacings); returns (delay, spacings).
    """
    (v1, _, d1, s1), (v2, _, d2, s2) = near
    if v1 == v2:
        raise lm.MeasureError("the two nearest levels are the same")
    share = (zero - v1) / (v2 - v1)
    delay = d1 + share * (d2 - d1)
    spacings = [a + share * (b - a) for a, b in zip(s1, s2)]
    return delay, spacings


def worst(results, key="error"):
    """The result with the largest |result[key]|; results hold dicts."""
    if not results:
        raise lm.MeasureError("no result to pick the worst from")
    if any(not math.isfinite(result[key]) for result in results):
        raise lm.MeasureError(f"a {key} is not a finite number")
    return max(results, key=lambda result: abs(result[key]))


# Spread over the seeds

# Stages and taps are alike, so the seven spacings inside the line (P1-P2 to P7-P8, one stage
# each) share one sigma. Their degrees of freedom count seven a seed, an upper bound, since
# neighbouring spacings share a tap. The wrap from P8 to the next P1 carries 7/8 of the
# static error with the opposite sign besides a stage's worth of its own.
INNER_SPACINGS = 7
WRAP_SHARE = 7 / 8


def pooled_sigma(groups):
    """Sample sigma of the values in groups (one list a frequency, or a spacing at a
    frequency), pooled over the groups.

    Each value's deviation is taken from its own group's mean, and the squares are summed
    over every group and divided by the total count less the number of groups. A mean
    that moves with frequency is not counted as spread. Every group needs two finite
    values or more, since one value gives no sigma at all.
    """
    if not groups:
        raise lm.MeasureError("no frequency to take a sigma over")
    squares = 0.0
    for group in groups:
        if len(group) < 2:
            raise lm.MeasureError(f"a sigma needs two seeds or more at every frequency, "
                                  f"not {len(group)}")
        if any(not math.isfinite(value) for value in group):
            raise lm.MeasureError("a seed's figure is not a finite number")
        mean = sum(group) / len(group)
        squares += sum((value - mean) ** 2 for value in group)
    count = sum(len(group) for group in groups)
    return math.sqrt(squares / (count - len(groups)))


def three_sigma(groups):
    """|mean| + 3 sigma of the values in groups (one list a frequency).

    The mean is taken in each group on its own and sigma is pooled over the groups
    (pooled_sigma). Returns (the largest |mean| + 3 sigma over the groups, the means,
    sigma). A negative mean counts by its magnitude.
    """
    sigma = pooled_sigma(groups)
    means = [sum(group) / len(group) for group in groups]
    return max(abs(mean) for mean in means) + 3 * sigma, means, sigma


def seed_dof(groups):
    """Degrees of freedom of a sigma pooled over frequencies: the seeds less one.

    A seed's values at the frequencies come from one draw of its devices, so they count
    as one sample, not as one each.
    """
    return min(len(group) for group in groups) - 1


def combined_dof(parts):
    """Welch-Satterthwaite degrees of freedom of a sum of variances [(variance, dof)].

    With every variance zero the sum of the dofs is returned, the formula's limit when the
    variances stand in proportion to their dofs.
    """
    if not parts or any(not variance >= 0 or not dof > 0 for variance, dof in parts):
        raise lm.MeasureError("a combined sigma needs variances of zero or more and positive "
                              "degrees of freedom")
    total = sum(variance for variance, _ in parts)
    if total == 0:
        return float(sum(dof for _, dof in parts))
    return total ** 2 / sum(variance ** 2 / dof for variance, dof in parts)


def by_frequency(results, frequencies, value):
    """[[value(result) of every seed] for each frequency]; each result holds 'frequency'."""
    stray = {result["frequency"] for result in results} - set(frequencies)
    if stray:
        raise lm.MeasureError(f"results at {', '.join(f'{f:g}' for f in sorted(stray))} Hz, "
                              f"which was not run")
    return [[value(result) for result in results if result["frequency"] == frequency]
            for frequency in frequencies]


def spread_figures(results, frequencies):
    """Seed spread of the spacing and the static error, in seconds.

    results hold each seed's 'frequency', 'period', 'spacings' and 'static'. Every
    spacing's signed error, spacing - T/8, has its mean at each frequency. The seven inner
    spacings pool into one sigma, and their figure is the largest |mean| + 3 sigma over
    spacing and frequency. The wrap's residual, its error plus WRAP_SHARE of the static
    error, has a sigma of its own, and the wrap's sigma adds WRAP_SHARE of the static
    error's sigma to it in quadrature. The spacing's three-sigma figure is the larger of
    the inner and the wrap figure. The static error takes three_sigma of its signed value.
    Each row's figure is the larger of its worst seed and its three-sigma figure. Every
    sigma comes with its degrees of freedom (seed_dof, combined_dof); each spacing's own
    sigma is returned for comparison and enters no figure.
    """
    errors = by_frequency(results, frequencies,
                          lambda result: signed_spacing_errors(result["spacings"],
                                                               result["period"]))
    statics = by_frequency(results, frequencies, lambda result: result["static"])
    columns = [[[seed[k] for seed in group] for group in errors] for k in range(8)]
    own = [pooled_sigma(column) for column in columns]
    means = [[sum(group) / len(group) for group in column] for column in columns]
    worst_spacing = max(abs(error) for group in errors for seed in group for error in seed)

    inner = [group for column in columns[:INNER_SPACINGS] for group in column]
    inner_sigma = pooled_sigma(inner)
    inner_dof = INNER_SPACINGS * seed_dof(errors)
    inner_three = max(abs(mean) for column in means[:INNER_SPACINGS] for mean in column) \
        + 3 * inner_sigma

    static_three, static_means, static_sigma = three_sigma(statics)
    static_dof = seed_dof(statics)
    residual = [[seed[-1] + WRAP_SHARE * static for seed, static in zip(group, static_group)]
                for group, static_group in zip(errors, statics)]
    residual_sigma = pooled_sigma(residual)
    residual_dof = seed_dof(residual)
    parts = [((WRAP_SHARE * static_sigma) ** 2, static_dof), (residual_sigma ** 2, residual_dof)]
    wrap_sigma = math.sqrt(sum(variance for variance, _ in parts))
    wrap_three = max(abs(mean) for mean in means[-1]) + 3 * wrap_sigma
    worst_static = max(abs(value) for group in statics for value in group)

    spacing_three = max(inner_three, wrap_three)
    return {"spacing_worst_seed": worst_spacing,
            "spacing_three_sigma": spacing_three,
            "spacing": max(worst_spacing, spacing_three),
            "spacing_means": means,
            "spacing_sigmas": own,
            "inner_sigma": inner_sigma,
            "inner_dof": inner_dof,
            "inner_three_sigma": inner_three,
            "wrap_residual_sigma": residual_sigma,
            "wrap_sigma": wrap_sigma,
            "wrap_dof": combined_dof(parts),
            "wrap_three_sigma": wrap_three,
            "static_worst_seed": worst_static,
            "static_three_sigma": static_three,
            "static": max(worst_static, static_three),
            "static_means": static_means,
            "static_sigma": static_sigma,
            "static_dof": static_dof}


class Seed:
    """The runs of one mismatch copy at one frequency.

    VREG starts each run where the copy's last run left it, and a seed's first run where
    the mismatch-free copy's did. From 0.88 VDD the regulator takes about ten cycles to
    settle, by up to 10 mV (ss_hot), which would move the band reads by a few ps. The
    pump's reference starts where a run of the copy's own pump left it, and a seed's pump
    run starts from the mismatch-free copy's settled levels (pumpstart.START_PERIODS).
    """

    def __init__(self, folder, vdd, frequency, seed, netlist, tap, vreg=None):
        self.folder, self.vdd = folder, vdd
        self.vreg = vreg
        self.frequency = frequency
        self.period = 1.0 / frequency
        self.seed, self.netlist, self.tap = seed, netlist, tap
        name = NOMINAL if seed == NOMINAL else f"seed{seed}"
        self.tag = f"{name}_{frequency / 1e9:.1f}".replace(".", "g")
        self.search = window.SEARCH * vdd
        self.delays = {}
        self.points = {}
        self.runs = 0
        self.start = 0
        self.band_read = True
        self.cpu = 0.0

    def run(self, plan):
        segments = schedule(plan, self.period)
        name = f"{self.tag}_run{self.runs}"
        self.runs += 1
        title = (f"Ramtine line under mismatch, {self.tag.split('_')[0]}, "
                 f"{1e-9 / self.period:.1f} GHz")

        def text(steps, start, netlist=None, nodesets="", probe=False):
            return deck(title, netlist or self.netlist, self.reference, self.vdd, self.period,
                        segments, self.tap, steps, start, self.vreg, nodesets, probe)

        # a copy whose operating point needed another start keeps it
        place, steps, self.start, seconds = simulate(self.folder, name, text, self.start,
                                                     self.netlist)
        self.cpu += seconds
        cycles = (segments[-1].end - CLOCK_START) / self.period
        print(f"line_mc: {place}: {len(segments)} level(s), {cycles:.0f} cycles at T/{steps}, "
              f"{seconds:.0f} CPU s", file=sys.stderr, flush=True)

        table, edges = read_run(os.path.join(self.folder, place, "out.txt"), self.tap)
        self.vreg = lm.average_power(table["time"], table["v(xcore.vreg)"], 1.0,
                                     segments[-1].end - self.period, segments[-1].end)
        for segment in segments:
            delay, spacings = readout(edges, segment, self.period)
            if segment.kind == "band":
                self.delays[segment.band] = delay
            else:
                self.points[(segment.band, round(segment.vctrl, 6))] = (
                    segment.vctrl, mean_current(table, segment), delay, spacings)

    def band_points(self, band):
        return [point for key, point in self.points.items() if key[0] == band]

    def measure(self, nominal=None):
        """Band choice, then the zero of net pump charge in that band.

        The mismatch-free copy (nominal None) reads every band and starts its zero search
        just below the search level. A seed runs one level at the copy's zero from the DC
        point, followed in the same run by the band reads that band_reads asks for, and its
        second level goes to the zero on the copy's slope.
        """
        with open(self.netlist) as handle:
            cell = pump_cell(handle.read())
        start = None if nominal is None else nominal.levels
        try:
            self.levels, seconds = pumpstart.reference_run(
                self.folder, self.vdd, self.period, self.netlist, cell, start)
        except lm.MeasureError as error:
            if start is None:
                raise
            print(f"line_mc: {self.tag}: {error}; reference run again from its operating point",
                  file=sys.stderr, flush=True)
            self.levels, seconds = pumpstart.reference_run(
                self.folder, self.vdd, self.period, self.netlist, cell)
        self.reference = pumpstart.reference_ic(self.levels, "xcore.xpump")
        self.cpu += seconds
        print(f"line_mc: {self.tag}: {self.reference.strip()}, {seconds:.0f} CPU s",
              file=sys.stderr, flush=True)

        if nominal is None:
            self.run([(band, self.search, "band") for band in range(8)])
        else:
            reads = band_reads(nominal.delays, nominal.band, self.period)
            if not reads:
                self.delays = {band: nominal.delays[band]
                               for band in (nominal.band, nominal.band + 1) if band in nominal.delays}
                self.band_read = False
            self.run([(nominal.band, nominal.zero, "zero")]
                     + [(band, self.search, "band") for band in reads])
        while True:
            chosen, missing = band_choice(self.delays, self.period)
            if chosen is not None:
                break
            self.run([(missing, self.search, "band")])
        self.band = chosen

        points = self.band_points(chosen)
        if nominal is None:
            self.run([(chosen, self.search + offset, "zero") for offset in FIRST_LEVELS])
        elif not points:
            # band differs from the copy's: two levels around the copy's lock delay
            guess = self.search + (nominal.period + nominal.static - self.delays[chosen]) \
                / nominal.delay_slope
            self.run([(chosen, guess + offset, "zero") for offset in (-CLOSE / 4, CLOSE / 4)])
        else:
            self.run([(chosen, second_level(points[0], nominal.current_slope), "zero")])

        for attempt in range(SEARCH_RUNS + 1):
            zero, found = zero_search(self.band_points(chosen), 0.1 * self.vdd, 0.9 * self.vdd)
            if zero is not None:
                break
            if attempt == SEARCH_RUNS:
                raise lm.MeasureError(f"{self.tag}: no zero of the pump's current after "
                                      f"{SEARCH_RUNS} more levels, last near {found:.4f} V")
            self.run([(chosen, found, "zero")])
        (v1, i1, d1, _), (v2, i2, d2, _) = found
        self.current_slope = (i2 - i1) / (v2 - v1)
        self.delay_slope = (d2 - d1) / (v2 - v1)
        delay, spacings = interpolate(found, zero)
        self.zero = zero
        self.static = delay - self.period
        self.spacings = spacings
        self.errors = spacing_errors(spacings, self.period)
        self.error = max(self.errors)
        self.alternating = alternating(spacings)
        return self


def frequency_suffix(frequency):
    """3g2 for 3.2 GHz."""
    return f"{frequency / 1e9:.1f}".replace(".", "g")


def report(result, frequency):
    """One copy's line of the log."""
    name = NOMINAL if result.seed == NOMINAL else f"seed{result.seed}"
    taken = "" if result.band_read else " as the copy's"
    print(f"line_mc: {name} at {frequency / 1e9:.1f} GHz: band {result.band}{taken}, "
          f"VCTRL {result.zero:.4f} V, static {result.static * 1e12:+.3f} ps, "
          f"spacings {' '.join(f'{s * 1e12:.2f}' for s in result.spacings)} ps, "
          f"{result.runs} runs, {result.cpu:.0f} CPU s", file=sys.stderr, flush=True)


def nominal_run(folder, vdd, frequency, tap):
    """The mismatch-free copy at one frequency, which every seed reads."""
    global _finest
    _finest = 0
    netlist = os.path.join(folder, f"dll_core_{NOMINAL}.sp")
    if not os.path.exists(netlist):
        raise lm.MeasureError(f"{netlist} was not written")
    result = Seed(folder, vdd, frequency, NOMINAL, netlist, tap).measure()
    result.finest = _finest
    report(result, frequency)
    return result


def seed_run(folder, vdd, frequency, tap, seed, nominal):
    """One seed at one frequency, from the copy's finest time step."""
    global _finest
    _finest = nominal.finest
    netlist = os.path.join(folder, f"dll_core_seed{seed}.sp")
    if not os.path.exists(netlist):
        raise lm.MeasureError(f"{netlist} was not written")
    result = Seed(folder, vdd, frequency, seed, netlist, tap, nominal.vreg).measure(nominal)
    report(result, frequency)
    return result


def all_runs(folder, vdd, frequencies, tap, seeds, workers=1):
    """{frequency: [the mismatch-free copy, then every seed]} on one pool of workers.

    The copies at every frequency go first, and a frequency's seeds join the pool as soon
    as its copy is done, so at most workers ngspice runs go at once.
    """
    with ProcessPoolExecutor(max_workers=workers) as pool:
        copies = {pool.submit(nominal_run, folder, vdd, frequency, tap): frequency
                  for frequency in frequencies}
        found, jobs = {}, {}
        for job in as_completed(copies):
            frequency = copies[job]
            found[frequency] = job.result()
            jobs[frequency] = [pool.submit(seed_run, folder, vdd, frequency, tap, seed,
                                           found[frequency]) for seed in seeds]
        return {frequency: [found[frequency]] + [job.result() for job in jobs[frequency]]
                for frequency in frequencies}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="write the header and netlist for a hand run at this corner")
    parser.add_argument("--folder", help="run folder of a hand run")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--frequencies", type=float, nargs="+", default=list(FREQUENCIES),
                        help="input frequencies in Hz")
    parser.add_argument("--workers", type=int, default=2,
                        help="ngspice runs at once, over every frequency and seed")
    options = parser.parse_args()
    if options.workers < 1:
        parser.error("--workers needs one worker or more")
    if options.corner:
        folder = options.folder or os.path.join(os.environ.get("TMPDIR", "/tmp"), "ramtine-runs",
                                                "line_mc", options.corner)
        loop.hand_environment(options.corner, folder)
    seeds, frequencies = options.seeds, options.frequencies
    if len(set(frequencies)) != len(frequencies) or len(set(seeds)) != len(seeds):
        raise lm.MeasureError("a seed or frequency is given twice")
    _, vdd, folder = pd_cp_mismatch.environment()
    before = loop.child_cpu()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        blocks = handle.read()
    with open(os.path.join(ROOT, "spice", "dll_core.sp")) as handle:
        core = handle.read()
    tap = detector_tap(blocks)
    if tap == "p8d" and not re.search(r"\bp8d\b", core, re.IGNORECASE):
        raise lm.MeasureError("the line has P8D but dll_core does not wire it")
    for seed in [NOMINAL] + seeds:
        text, values = seed_netlist(blocks + "\n" + core, seed)
        name = NOMINAL if seed == NOMINAL else f"seed{seed}"
        with open(os.path.join(folder, f"dll_core_{name}.sp"), "w") as handle:
            handle.write(text)
    print(f"sigma_one_fin_mv = {mismatch.SIGMA_ONE_FIN * 1e3:g}")
    print(f"seeds = {len(seeds)}")
    print(f"devices = {len(values)}")
    print(f"detector_tap_p8d = {int(tap == 'p8d')}")
    sys.stdout.flush()

    found = all_runs(folder, vdd, frequencies, tap, seeds, options.workers)
    runs = [found[frequency] for frequency in frequencies]

    results = []
    for frequency, found in zip(frequencies, runs):
        suffix = frequency_suffix(frequency)
        nominal, seeded = found[0], found[1:]
        print(f"nominal_band_{suffix} = {nominal.band}")
        print(f"nominal_static_error_ps_{suffix} = {nominal.static * 1e12:.3f}")
        print(f"nominal_spacing_error_ps_{suffix} = {nominal.error * 1e12:.3f}")
        print(f"nominal_alternating_ps_{suffix} = {nominal.alternating * 1e12:.3f}")
        for index, spacing in enumerate(nominal.spacings, start=1):
            print(f"nominal_spacing{index}_ps_{suffix} = {spacing * 1e12:.3f}")
        for result in seeded:
            name = f"seed{result.seed}_{suffix}"
            print(f"band_{name} = {result.band}")
            print(f"band_read_{name} = {int(result.band_read)}")
            print(f"static_error_ps_{name} = {result.static * 1e12:.3f}")
            print(f"alternating_ps_{name} = {result.alternating * 1e12:.3f}")
            print(f"spacing_error_ps_{name} = {result.error * 1e12:.3f}")
            results.append({"error": result.error, "seed": result.seed, "frequency": frequency,
                            "static": result.static, "alternating": result.alternating,
                            "spacings": result.spacings, "period": result.period})
        local = worst([{"error": result.error} for result in seeded])
        print(f"spacing_error_ps_{suffix} = {local['error'] * 1e12:.3f}")
        print(f"cpu_s_{suffix} = {sum(result.cpu for result in found):.0f}")

    # rows: the worst seed or |mean| + 3 sigma, whichever is larger
    spread = spread_figures(results, frequencies)
    suffixes = [frequency_suffix(frequency) for frequency in frequencies]
    for k in range(8):
        for suffix, mean in zip(suffixes, spread["spacing_means"][k]):
            print(f"spacing_mean_ps_k{k + 1}_{suffix} = {mean * 1e12:.3f}")
        print(f"spacing_sigma_ps_k{k + 1} = {spread['spacing_sigmas'][k] * 1e12:.3f}")
    print(f"spacing_inner_sigma_ps = {spread['inner_sigma'] * 1e12:.3f}")
    print(f"spacing_inner_dof = {spread['inner_dof']}")
    print(f"spacing_inner_three_sigma_ps = {spread['inner_three_sigma'] * 1e12:.3f}")
    print(f"spacing_wrap_residual_sigma_ps = {spread['wrap_residual_sigma'] * 1e12:.3f}")
    print(f"spacing_wrap_sigma_ps = {spread['wrap_sigma'] * 1e12:.3f}")
    print(f"spacing_wrap_dof = {spread['wrap_dof']:.1f}")
    print(f"spacing_wrap_three_sigma_ps = {spread['wrap_three_sigma'] * 1e12:.3f}")
    spacing = worst(results)
    print(f"spacing_worst_seed_ps = {spacing['error'] * 1e12:.3f}")
    print(f"spacing_three_sigma_ps = {spread['spacing_three_sigma'] * 1e12:.3f}")
    print(f"spacing_error_ps = {spread['spacing'] * 1e12:.3f}")
    print(f"worst_seed = {spacing['seed']}")
    print(f"worst_frequency_ghz = {spacing['frequency'] / 1e9:.1f}")
    print(f"worst_seed_static_error_ps = {spacing['static'] * 1e12:.3f}")

    static = worst(results, "static")
    print(f"worst_static_error_ps = {static['static'] * 1e12:.3f}")
    print(f"static_worst_seed_abs_ps = {abs(static['static']) * 1e12:.3f}")
    for suffix, mean in zip(suffixes, spread["static_means"]):
        print(f"static_mean_ps_{suffix} = {mean * 1e12:.3f}")
    print(f"static_sigma_ps = {spread['static_sigma'] * 1e12:.3f}")
    print(f"static_dof = {spread['static_dof']}")
    print(f"static_three_sigma_ps = {spread['static_three_sigma'] * 1e12:.3f}")
    print(f"worst_static_error_abs_ps = {spread['static'] * 1e12:.3f}")
    print(f"worst_static_seed = {static['seed']}")
    print(f"worst_static_frequency_ghz = {static['frequency'] / 1e9:.1f}")
    print(f"worst_alternating_abs_ps = {abs(worst(results, 'alternating')['alternating']) * 1e12:.3f}")
    cpu = loop.child_cpu() - before
    print(f"cpu_s = {cpu:.0f}")
    if cpu > CPU_LIMIT:
        print(f"line_mc: {cpu:.0f} CPU s is over the {CPU_LIMIT:.0f} s a corner", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lm.MeasureError, mismatch.MismatchError, OSError) as error:
        print(f"line_mc: {error}", file=sys.stderr)
        sys.exit(1)
