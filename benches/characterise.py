#!/usr/bin/env python3
"""Block characterisation at one corner: the tables the event-driven model reads."""

import argparse
import concurrent.futures
import math
import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corners  # noqa: E402
import linemeasure  # noqa: E402
import loopmeasure as lm  # noqa: E402
import pumpstart  # noqa: E402
import spicerun  # noqa: E402
import window  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "benches/characterise.py"
BLOCKS = ["receiver", "delay_line", "phase_detector", "charge_pump", "false_lock_detector",
          "interpolator", "divider", "regulator"]
PARAM_KEYS = ["vdd_v", "c_lf_ff", "vhi_v", "vlo_v", "comparator_sigma_mv", "buffer_sigma_mv",
              "search_v", "mid_v", "preset_tau_ns", "sampler_offset_ps", "sampler_sigma_ps",
              "clkloss_ns", "regulator_start_ns", "vreg_v", "delay_per_vdd"]

# input frequencies of the detector table and of the line table
FREQUENCIES = (3.2e9, 4.0e9)
LINE_FREQUENCY = 3.2e9
LINE_LEVELS = (window.LOW, window.MID, window.SEARCH, window.HIGH)
DETECTOR_LEVELS = (window.LOW, window.HIGH)

# The model's line table is read once a level, and its slowest level settles one cycle
# less than in the line bench. Every delay came within 0.06 ps at tt and 0.22 ps at
# ss_hot of the line bench's own two reads. With one read nothing compares two edges, so
# a level that has not settled reads as a delay rather than as stopped.
LINE_READS = 1
LINE_SLOW_SETTLE_CYCLES = linemeasure.SLOW_SETTLE_CYCLES - 1

# regulated line supply as a share of VDD, for bench supplies that stand in for the regulator
VREG_SHARE = 0.88

# edge of the ideal sources ahead of the bench inverters
EDGE = 15e-12

# ASAP7 decks with clock edges stopped with 'timestep too small' at 2 ps. The detector ran
# at 1.5 ps within 0.005 fC of 1 ps and the pump alone at 2.5 ps, so those decks try that
# step first and fall back to 1 ps.
STEP = 1e-12
DETECTOR_STEP = 1.5e-12
PUMP_STEP = 2.5e-12

# threshold sigma of one fin, as the mismatch benches draw it
SIGMA_ONE_FIN = 0.020

# window comparator offsets: the preamplifier's pair, the latch's pair behind its gain, and
# the dummy buffer when the comparators read the dummy node; VCTRL levels of the buffer's
# operating points
PREAMP_PAIR = ("Nn_pinp", "Nn_pinn")
LATCH_PAIR = ("Nn_inp", "Nn_inn")
BUFFER_PAIR = ("Nn_ap", "Nn_an")
BUFFER_MIRROR = ("Np_ad", "Np_ao")
BUFFER_NODE = "dummy"
BUFFER_LEVELS = (window.LOW, window.MID, window.HIGH)

# detector skews, in periods away from zero and in seconds near it
DETECTOR_FRESH = (-0.70, -0.60)
DETECTOR_WRAP = (-8e-12, 4e-12, 16e-12)
DETECTOR_COARSE = (-0.38, -0.20, 0.15, 0.28)
DETECTOR_FINE = (-12e-12, -6e-12, -3e-12, 0.0, 3e-12, 6e-12, 12e-12)
DETECTOR_TOP = 1.2

# cycles of a detector run: disarmed first, then per point
INITIAL_CYCLES = 3
FRESH_CYCLES = 4
SWEPT_CYCLES = 2
CLKLOSS_TAIL = 3e-9

# loop capacitance: current step, then the hold of each preset move
CLF_CURRENT = 2e-6
PRESET_HOLD = 6e-9

# comparators: staircase around each nominal threshold
STAIR_STEP = 1e-3
STAIR_SPAN = 6e-3
STAIR_SETTLE = 2
# widest turn of a comparator's decision along the staircase; at ff_cold VLO dithered over
# 5 mV, reading high and low in turn
TRIP_BAND = 8e-3

# samplers: cycles, drift of the taps against PS per cycle, first skew at the sources, and
# PS edges before the first sample; the PS port carries the gated clock's gates, so the tap
# ports come about 9 ps earlier than at the sources
SAMPLER_CYCLES = 8
SAMPLER_DRIFT = 1e-12
SAMPLER_FIRST = 0.0
SAMPLER_WAIT = 2

# line at two supplies: input, band, relative supply step, periods run, and how closely
# the last edges must agree; band 0 passes the most edges in a short run at ss_hot
SUPPLY_FREQUENCY = 4.0e9
SUPPLY_BAND = 0
SUPPLY_STEP = 0.025
SUPPLY_CYCLES = 6
SUPPLY_AGREE = 0.02

# regulator start-up: enable time, run length, settling band, and the steps to try; the
# enable edge stopped a 10 ps run with 'timestep too small' at ss_hot
REGULATOR_ENABLE = 1e-9
REGULATOR_STOP = 80e-9
REGULATOR_BAND = 0.01
REGULATOR_STEP = 10e-12
REGULATOR_STEPS = (10e-12, 2.5e-12, 1e-12)


class Plan:
    """Edges and windows of one detector run.

    p0_edges are the P0 rises. skew_points is the P8D skew against time, a PWL that moves
    only between the P8D edges that matter. enable holds (time, level) changes of EN, and
    points (skew, window start, window end, P0 rise of the measured cycle).
    """

    def __init__(self, period, start, p0_edges, skew_points, enable, points, stop):
        self.period = period
        self.start = start
        self.p0_edges = p0_edges
        self.skew_points = skew_points
        self.enable = enable
        self.points = points
        self.stop = stop


# environment

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise lm.MeasureError("not set: " + " ".join(missing))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as error:
        raise lm.MeasureError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}'") from error
    if not vdd > 0:
        raise lm.MeasureError(f"SIGNOFF_VDD is {vdd}")
    return os.environ["SIGNOFF_CORNER"], vdd, os.environ["SIGNOFF_DIR"]


def hand_environment(corner, folder):
    """Header and netlist of every block for a run by hand, as signoff writes them."""
    try:
        text = corners.header(corner)
        vdd = corners.corners()[corner][1]
    except corners.CornerError as error:
        raise lm.MeasureError(str(error)) from error
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(text)
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for block in BLOCKS:
            with open(os.path.join(ROOT, "spice", f"{block}.sp")) as source:
                handle.write(source.read() + "\n")
    os.environ.update({"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": header,
                       "SIGNOFF_NETLIST": netlist, "SIGNOFF_CORNER": corner,
                       "SIGNOFF_VDD": f"{vdd}"})


def includes():
    return (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")


# sources

def pwl_text(name, node, points, other="0"):
    rows = [" ".join(f"{moment:.6e} {value:.6g}" for moment, value in points[index:index + 4])
            for index in range(0, len(points), 4)]
    return f"{name} {node} {other} pwl(\n+ " + "\n+ ".join(rows) + ")\n"


def pulse_pwl(name, node, edges, width, rest, active, ramp=EDGE):
    """PWL source that leaves rest for active at each edge (its 50% point) for width seconds.

    Edges closer than a pulse and two ramps fail.
    """
    if not edges:
        raise lm.MeasureError(f"{name}: no edges")
    if any(later - earlier < width + 2 * ramp for earlier, later in zip(edges, edges[1:])):
        raise lm.MeasureError(f"{name}: two edges closer than a pulse")
    points = [(0.0, rest)]
    for edge in edges:
        begin = edge - ramp / 2
        end = edge + width - ramp / 2
        if begin <= points[-1][0]:
            raise lm.MeasureError(f"{name}: an edge at {edge:.4g} s comes too early")
        points += [(begin, rest), (begin + ramp, active), (end, active), (end + ramp, rest)]
    return pwl_text(name, node, points)


def level_pwl(name, node, changes, levels, initial=0, ramp=EDGE):
    """PWL source stepping between levels: changes holds (time, index into levels)."""
    state = initial
    points = [(0.0, levels[state])]
    for moment, value in changes:
        if moment - ramp / 2 <= points[-1][0]:
            raise lm.MeasureError(f"{name}: level changes out of order")
        points += [(moment - ramp / 2, levels[state]), (moment + ramp / 2, levels[value])]
        state = value
    return pwl_text(name, node, points)


def clock_source(name, node, period, start, high, low, rising, skew_points=None):
    """Behavioural clock ahead of a bench inverter: it moves at start + k*period + skew(t).

    rising makes the source rise there (the port after the inverter falls). A PWL source
    here put its breakpoints within 2 ps of those of another source at fine skews, and
    ngspice then stopped with 'timestep too small'; a behavioural source has none. Its
    slope at the crossing equals that of an EDGE ramp.
    """
    gain = period / (math.pi * EDGE)
    sign = "+" if rising else "-"
    shift = ""
    if skew_points:
        pairs = [f"{moment:.6e}, {skew:.6e}" for moment, skew in skew_points]
        table = ",\n+ ".join(", ".join(pairs[index:index + 3])
                             for index in range(0, len(pairs), 3))
        shift = f" - pwl(time,\n+ {table})"
    middle = (high + low) / 2
    swing = (high - low) / 2
    return (f"{name} {node} 0 v = {middle:.6g} {sign} {swing:.6g}*tanh({gain:.4f}*sin(2*pi*"
            f"(time - {start:.6e}{shift})/{period:.6e}))\n")


def inverter(name, output, node_in, supply, fins):
    return (f"N{name}p {output} {node_in} {supply} {supply} pmos_slvt l=20n nfin={fins}\n"
            f"N{name}n {output} {node_in} 0 0 nmos_slvt l=20n nfin={fins}\n")


def inverters(supply, *specs):
    """Bench inverters on one supply, each spec (name, output, input, fins)."""
    return "".join(inverter(name, output, node_in, supply, fins)
                   for name, output, node_in, fins in specs)


CONTROL_INVERTERS = (("pr", "preset", "prei", 1), ("fs", "fastsel", "fasti", 1),
                     ("ck", "ckdiv", "cki", 2))
IDLE_DETECTOR = (("up", "up", "upi", 3), ("upb", "upb", "upbi", 3), ("dn", "dn", "dni", 3),
                 ("dnb", "dnb", "dnbi", 3))


def tap_drive(name, source_node, port, supply):
    """Two inverters standing in for a line stage's true and complement nodes, then the
    line's own tap front end and driver.

    The complement node is driven from a mirror image of the source about the supply's
    middle, so the two nodes cross at the same instant as in the line.
    """
    return (f"e{name}m {name}m 0 {supply} {source_node} 1\n"
            + inverter(f"a{name}", f"{name}a", source_node, supply, 12)
            + inverter(f"b{name}", f"{name}b", f"{name}m", supply, 12)
            + f"x{name}f {name}a {name}b {name}y {supply} 0 delay_line_tap\n"
            + f"x{name}d {name}y {port} {supply} 0 delay_line_driver\n"
            + "".join(f"Cw_{name}{node} {name}{node} 0 {{wire_c}}\n" for node in "aby")
            + f"Cw_{port} {port} 0 {{wire_c}}\n")


def wrdata(nodes):
    return ("set wr_singlescale\nset wr_vecnames\n"
            f"wrdata out.txt {' '.join(nodes)}\n")


def read_run(folder, name, columns):
    return lm.read_table(os.path.join(folder, name, "out.txt"), ["time"] + columns)


# waveform arithmetic

def integrate(time, value, start, stop):
    """Trapezoid integral of a sampled waveform over [start, stop], interpolated at both ends."""
    if len(time) != len(value) or len(time) < 2:
        raise lm.MeasureError("a waveform needs two or more points and one value per time")
    if not time[0] <= start < stop <= time[-1]:
        raise lm.MeasureError(f"the span {start:.4g} to {stop:.4g} s lies outside the run")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        width = time[index] - time[index - 1]

        def at(moment):
            share = (moment - time[index - 1]) / width
            return value[index - 1] + share * (value[index] - value[index - 1])
        total += 0.5 * (at(left) + at(right)) * (right - left)
    return total


def value_at(time, value, moment):
    """Linear interpolation of a sampled waveform at one moment inside it."""
    if len(time) != len(value) or len(time) < 2:
        raise lm.MeasureError("a waveform needs two or more points and one value per time")
    if not time[0] <= moment <= time[-1]:
        raise lm.MeasureError(f"{moment:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    share = (moment - time[low]) / (time[high] - time[low])
    return value[low] + share * (value[high] - value[low])


def first_crossing(time, value, level, after, rising=True, before=None):
    """First crossing of level after a moment (and before another, if given), or MeasureError."""
    for edge in lm.crossings(time, value, level, rising):
        if edge > after and (before is None or edge < before):
            return edge
        if before is not None and edge >= before:
            break
    sense = "rising" if rising else "falling"
    raise lm.MeasureError(f"no {sense} crossing of {level:.4g} after {after:.4g} s")


def slope_at(time, value, moment):
    """Slope of a sampled waveform over the sample interval that holds the moment."""
    for index in range(1, len(time)):
        if time[index - 1] <= moment <= time[index]:
            return (value[index] - value[index - 1]) / (time[index] - time[index - 1])
    raise lm.MeasureError(f"{moment:.4g} s lies outside the run")


# detector and pump

DETECTOR_COLUMNS = ["v(p0)", "v(p8d)", "i(vhold)", "v(clkloss)"]


def detector_skews(period):
    """Fresh-armed and swept skews of one run, each list rising.

    Every point below the capture range and around its slow edge (P8D about half a period
    early) is armed afresh, since there the arming latch decides the pairing. Inside the
    range the pairing holds while the skew moves, so those points follow one another.
    """
    fresh = [fraction * period for fraction in DETECTOR_FRESH]
    fresh += [-period / 2 + offset for offset in DETECTOR_WRAP]
    swept = [fraction * period for fraction in DETECTOR_COARSE] + list(DETECTOR_FINE)
    return sorted(fresh), sorted(set(swept))


def detector_plan(period, fresh, swept, start=200e-12, tail=0.0):
    """Edges of P0 and EN, the P8D skew against time and the window of each point of one run.

    P0 rises at start + k*T. A fresh point taking cycles c to c+3 drops EN for the P0 edge
    of cycle c, which clears the flops half a cycle later, and arms again half a cycle
    after cycle c+1; cycle c+3 is measured. A swept point measures its second cycle. In
    both, P8D holds the new skew from cycle c+1 on; the skew moves after the last window
    and settles a quarter period before that edge, slowly enough that P8D only stretches
    a period. The skews must rise from point to point.
    """
    if period <= 0:
        raise lm.MeasureError("period must be positive")
    if not fresh and not swept:
        raise lm.MeasureError("no detector points")
    order = [(skew, True) for skew in fresh] + [(skew, False) for skew in swept]
    skews = [skew for skew, _ in order]
    if any(later <= earlier for earlier, later in zip(skews, skews[1:])):
        raise lm.MeasureError("detector skews must rise through the run")
    if skews[0] < -0.75 * period or skews[-1] >= 0.5 * period:
        raise lm.MeasureError("a detector skew lies outside -0.75 T to 0.5 T")
    if swept and swept[0] <= -0.45 * period:
        raise lm.MeasureError("a swept skew lies near the slow edge of the capture range")

    points = []
    skew_points = [(0.0, skews[0])]
    enable = []
    cycle = INITIAL_CYCLES
    for index, (skew, fresh_point) in enumerate(order):
        if index > 0:
            begin = points[-1][2]
            end = start + (cycle + 0.75) * period + skew
            if end - begin < 2 * (skew - skew_points[-1][1]):
                raise lm.MeasureError("no room to move the skew between two points")
            skew_points += [(begin, skew_points[-1][1]), (end, skew)]
        if fresh_point or index == len(fresh):
            # EN low for the P0 edge of this cycle, high again for the next one
            if cycle > INITIAL_CYCLES:
                enable.append((start + (cycle - 0.25) * period, 0))
            enable.append((start + (cycle + 0.75) * period, 1))
            measured = cycle + FRESH_CYCLES - 1
            cycle += FRESH_CYCLES
        else:
            measured = cycle + SWEPT_CYCLES - 1
            cycle += SWEPT_CYCLES
        centre = start + measured * period
        points.append((skew, centre - period / 2, centre + period / 2, centre))

    p0_edges = [start + k * period for k in range(cycle + 1)]
    stop = start + (cycle + 0.5) * period + tail
    skew_points.append((stop + period, skew_points[-1][1]))
    return Plan(period, start, p0_edges, skew_points, enable, points, stop)


def detector_deck(plan, vdd, vctrl, reference, step=STEP):
    """Detector into the pump with VCTRL held, driven by the plan's P0, P8D and EN edges;
    reference is the .ic line of the pump's settled reference."""
    period = plan.period
    vreg = VREG_SHARE * vdd
    taps = (pulse_pwl("vp0", "p0i", plan.p0_edges, period / 2 - EDGE, vreg, 0.0)
            + clock_source("bp8d", "p8di", period, plan.start, vreg, 0.0, False, plan.skew_points)
            + tap_drive("p0", "p0i", "p0", "vregb") + tap_drive("p8d", "p8di", "p8d", "vregb"))
    clock = (f"vck cki 0 pulse({vdd:.6g} 0 {plan.start + 0.6 * period:.6e} {EDGE:.3g} "
             f"{EDGE:.3g} {4 * period - EDGE:.6e} {8 * period:.6e})\n")
    controls = (level_pwl("ven", "eni", plan.enable, (vdd, 0.0))
                + f"vpre prei 0 {vdd:.6g}\nvfast fasti 0 {vdd:.6g}\n" + clock
                + inverters("vddb", ("en", "en", "eni", 1), *CONTROL_INVERTERS))
    title = (f"Ramtine detector and pump characteristic, {1e-9 / period:.2f} GHz, "
             f"VCTRL {vctrl:.4f} V")
    return f"""{title}
{includes()}
* block supply, bench drivers, tap buffer supply
vdd vdd 0 {vdd:.6g}
vbench vddb 0 {vdd:.6g}
vreg vregb 0 {vreg:.6g}

* P0 and P8D as the line's own detector buffers drive them, each loaded by the detector alone
{taps}
* controls through inverters: EN from the plan, PRESET and FASTSEL low, CKDIV at F/8
{controls}
xpd p0 p8d en up upb dn dnb clkloss vdd 0 phase_detector
xcp up upb dn dnb preset fastsel ckdiv vctrl vhi vlo vdd 0 charge_pump
Cw_up up 0 {{wire_c}}
Cw_upb upb 0 {{wire_c}}
Cw_dn dn 0 {{wire_c}}
Cw_dnb dnb 0 {{wire_c}}

* VCTRL held; i(vhold) is the net pump current into VCTRL
vhold vctrl 0 {vctrl:.6f}
{reference}
* flag loads, one logic gate each
closs clkloss 0 {{1f*cap_scale}}
chi vhi 0 {{1f*cap_scale}}
clo vlo 0 {{1f*cap_scale}}

.options{spicerun.SOLVER} method=trap
.control
tran {step:g} {plan.stop:.6e} 0 {step:g}
{wrdata(DETECTOR_COLUMNS)}.endc
.end
"""


def detector_points(table, plan, vreg):
    """(skew, charge) of each point: charge into VCTRL over its window, skew at the ports.

    The skew is the P8D rise less the P0 rise of the measured cycle, both at VREG/2.
    """
    time = table["time"]
    period = plan.period
    found = []
    for skew, begin, end, centre in plan.points:
        charge = integrate(time, table["i(vhold)"], begin, end)
        p0 = first_crossing(time, table["v(p0)"], vreg / 2, centre - period / 4,
                            before=centre + period / 4)
        p8d = first_crossing(time, table["v(p8d)"], vreg / 2, p0 + skew - period / 4,
                             before=p0 + skew + period / 4)
        found.append((p8d - p0, charge))
    return found


def clkloss_check(table, plan, vdd):
    """Fail when CLKLOSS rose between the first armed cycle and the last window."""
    time = table["time"]
    first = plan.start + INITIAL_CYCLES * plan.period
    last = plan.points[-1][2]
    highest = max(level for moment, level in zip(time, table["v(clkloss)"])
                  if first <= moment <= last)
    if highest > vdd / 2:
        raise lm.MeasureError(f"CLKLOSS reached {highest:.3f} V while the reference ran")


def clkloss_delay(table, plan, vdd, vreg):
    """Time from the last P0 rise to CLKLOSS rising through VDD/2."""
    time = table["time"]
    last = lm.crossings(time, table["v(p0)"], vreg / 2)
    if not last or last[-1] < plan.p0_edges[-1] - plan.period / 4:
        raise lm.MeasureError("the last P0 edge is missing")
    edge = last[-1]
    return first_crossing(time, table["v(clkloss)"], vdd / 2, edge) - edge


def detector_rows(frequency, vctrl, points, top=DETECTOR_TOP):
    """Table rows (freq, vctrl, skew, charge), each point also written one period later.

    A skew and the same skew plus T drive the detector with the same edges once the line
    runs, so a point T below carries the rows from 0.3 T up to top * T.
    """
    period = 1.0 / frequency
    rows = []
    for skew, charge in points:
        rows.append((frequency, vctrl, skew, charge))
        if skew + period <= top * period:
            rows.append((frequency, vctrl, skew + period, charge))
    rows.sort(key=lambda row: row[2])
    skews = [row[2] for row in rows]
    if any(later - earlier < 0.1e-12 for earlier, later in zip(skews, skews[1:])):
        raise lm.MeasureError(f"two detector points at {frequency / 1e9:.2f} GHz, "
                              f"{vctrl:.4f} V lie closer than 0.1 ps")
    return rows


# pump: loop capacitance, preset levels and comparators

def pump_controls(vdd, period, preset_changes=(), fastsel_changes=(), fastsel_initial=0,
                  preset_initial=0, cell="charge_pump"):
    """The pump's inputs as the idle detector and the controller drive them, through inverters."""
    sources = (level_pwl("vpre", "prei", preset_changes, (vdd, 0.0), initial=preset_initial)
               + level_pwl("vfast", "fasti", fastsel_changes, (vdd, 0.0), initial=fastsel_initial)
               + f"vck cki 0 pulse({vdd:.6g} 0 {period / 2:.6e} {EDGE:.3g} {EDGE:.3g} "
               f"{4 * period - EDGE:.6e} {8 * period:.6e})\n")
    return f"""vbench vddb 0 {vdd:.6g}
vupi upi 0 {vdd:.6g}
vupbi upbi 0 0
vdni dni 0 {vdd:.6g}
vdnbi dnbi 0 0
{inverters("vddb", *IDLE_DETECTOR)}{sources}{inverters("vddb", *CONTROL_INVERTERS)}
xcp up upb dn dnb preset fastsel ckdiv vctrl vhi vlo vdd 0 {cell}
chi vhi 0 {{1f*cap_scale}}
clo vlo 0 {{1f*cap_scale}}
"""


def subcircuits(netlist):
    """{cell: (ports, body lines)} of a netlist, names in lower case, comments and
    continuation lines joined."""
    lines = []
    for raw in netlist.splitlines():
        code = raw.split(" $ ")[0].rstrip()
        if code.lstrip().startswith("+") and lines:
            lines[-1] += " " + code.lstrip()[1:]
        elif code.strip() and not code.lstrip().startswith("*"):
            lines.append(code.strip())
    cells = {}
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1]
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(words)
    return cells


def gate_load(netlist, cell, net):
    """Gates on one net of a cell and everything below it: {length: fins}."""
    cells = subcircuits(netlist)
    if cell.lower() not in cells:
        raise lm.MeasureError(f"no subcircuit {cell} in the netlist")

    def walk(name, node, depth):
        if depth > 10:
            raise lm.MeasureError(f"subcircuit {name} nests too deep")
        found = {}
        for words in cells[name][1]:
            if words[0].startswith("n") and len(words) > 2 and words[2] == node:
                length = re.search(r"\bl=(\S+)", " ".join(words))
                fins = re.search(r"\bnfin=(\d+)\b", " ".join(words))
                if not (length and fins):
                    raise lm.MeasureError(f"{name}: {words[0]} has no l and nfin")
                found[length.group(1)] = found.get(length.group(1), 0) + int(fins.group(1))
            elif words[0].startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                child = nodes[-1]
                if child not in cells:
                    raise lm.MeasureError(f"{name}: {words[0]} instantiates unknown {child}")
                ports = cells[child][0]
                for port, connected in zip(ports, nodes[:-1]):
                    if connected == node:
                        for length, fins in walk(child, port, depth + 1).items():
                            found[length] = found.get(length, 0) + fins
        return found

    found = walk(cell.lower(), net.lower(), 0)
    if not found:
        raise lm.MeasureError(f"no gate on {net} in {cell}")
    return found


def line_gates(netlist):
    """The line's gates on VCTRL as NMOS devices of the same length and fin count, their
    drains at the low level a starving device sits at for most of a cycle."""
    devices = "".join(f"Nline{index} gdrain vctrl 0 0 nmos_slvt l={length} nfin={fins}\n"
                      for index, (length, fins) in
                      enumerate(sorted(gate_load(netlist, "delay_line", "VCTRL").items())))
    return "vgate gdrain 0 0.05\n" + devices


def loop_capacitance_plan(period):
    """Times of the loop capacitance and preset run, on whole CKDIV periods.

    Returns (windows, rise, off, presets, stop): two spans for the slope without and with
    the current, the current's on and off times, and (time, FASTSEL) of the preset moves.
    """
    divided = 8 * period
    windows = [(0.5 * divided, 1.5 * divided), (2.0 * divided, 3.0 * divided)]
    rise = 1.75 * divided
    off = 3.25 * divided
    first = 3.5 * divided
    # The search level comes first: it lies above VMID, and the current step raises VCTRL
    # from the window's slow edge, so neither move can start on its own target (with C_LF
    # a tenth of its value, VMID first left a move of 4 mV).
    presets = [(first, 1), (first + PRESET_HOLD, 0)]
    stop = first + 2 * PRESET_HOLD
    return windows, rise, off, presets, stop


def loop_capacitance_deck(vdd, period, start, gates, reference, step=STEP, presets=True):
    """The current step and, with presets, the two preset moves after it."""
    windows, rise, off, moves, stop = loop_capacitance_plan(period)
    current = pwl_text("iclf", "0", [(0.0, 0.0), (rise, 0.0), (rise + 20e-12, CLF_CURRENT),
                                     (off, CLF_CURRENT), (off + 20e-12, 0.0)], other="vctrl")
    if presets:
        controls = pump_controls(vdd, period, preset_changes=[(moves[0][0], 1)],
                                 fastsel_changes=[(moves[1][0], 0)], fastsel_initial=1)
    else:
        controls = pump_controls(vdd, period)
        stop = moves[0][0]
    return f"""Ramtine pump: loop capacitance and preset time constant
{includes()}
vdd vdd 0 {vdd:.6g}
{controls}
* the line's starving gates
{gates}
* current step into VCTRL, which floats on the pump while PRESET is low
{current}.ic v(vctrl)={start:.6f}
{reference}
.options{spicerun.SOLVER} method=trap
.control
tran {step:g} {stop:.6e} 0 {step:g}
{wrdata(["v(vctrl)"])}.endc
.end
"""


def loop_capacitance(table, windows, current):
    """Capacitance on VCTRL: the current over the change of slope between two windows.

    Each slope is taken between the window's ends, which lie on the same CKDIV phase, so
    the comparators' clocking cancels.
    """
    time, vctrl = table["time"], table["v(vctrl)"]
    slopes = []
    for begin, end in windows:
        slopes.append((value_at(time, vctrl, end) - value_at(time, vctrl, begin)) / (end - begin))
    change = slopes[1] - slopes[0]
    if not change * current > 0:
        raise lm.MeasureError(f"VCTRL slope moved by {change:.3g} V/s under a current of "
                              f"{current:.3g} A")
    return current / change, slopes


def exponential_tau(time, value, start, stop, final):
    """Time constant of value toward final over [start, stop], from a straight-line fit of
    ln|value - final|. The distance must keep one sign and shrink over the span.
    """
    points = [(moment, level - final) for moment, level in zip(time, value)
              if start <= moment <= stop]
    if len(points) < 3:
        raise lm.MeasureError("fewer than three samples in the fit span")
    signs = {distance > 0 for _, distance in points}
    if len(signs) > 1 or any(distance == 0 for _, distance in points):
        raise lm.MeasureError("the waveform reaches its final value inside the fit span")
    xs = [moment for moment, _ in points]
    ys = [math.log(abs(distance)) for _, distance in points]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if slope >= 0:
        raise lm.MeasureError("the waveform does not approach its final value")
    return -1.0 / slope


def preset_taus(table, presets, hold):
    """Time constant of each preset move, fitted from 10% to 90% of its way.

    The final level is VCTRL at the end of its hold, which must have stopped moving.
    Returns [(fastsel, final, tau)].
    """
    time, vctrl = table["time"], table["v(vctrl)"]
    results = []
    for moment, fastsel in presets:
        end = moment + hold
        final = value_at(time, vctrl, end)
        late = value_at(time, vctrl, end - hold / 6)
        initial = value_at(time, vctrl, moment)
        swing = final - initial
        if abs(swing) < 5e-3:
            raise lm.MeasureError(f"preset move of {swing * 1e3:.1f} mV is too small to fit")
        if abs(final - late) > 0.01 * abs(swing):
            raise lm.MeasureError("VCTRL still moves at the end of a preset hold")
        share = [(t, (v - initial) / swing) for t, v in zip(time, vctrl) if moment <= t <= end]
        begin = next(t for t, part in share if part >= 0.1)
        stop = next(t for t, part in share if part >= 0.9)
        results.append((fastsel, final, exponential_tau(time, vctrl, begin, stop, final)))
    return results


def slowest_preset(taus):
    """The larger time constant of the preset moves [(fastsel, final, tau)]."""
    if not taus:
        raise lm.MeasureError("no preset moves")
    return max(tau for _, _, tau in taus)


def preset_levels_deck(vdd, gates):
    return f"""Ramtine pump: preset levels
{includes()}
vdd vdd 0 {vdd:.6g}
vbench vddb 0 {vdd:.6g}
vupi upi 0 {vdd:.6g}
vupbi upbi 0 0
vdni dni 0 {vdd:.6g}
vdnbi dnbi 0 0
vpre prei 0 0
vfast fasti 0 0
vck cki 0 {vdd:.6g}
{inverters("vddb", *IDLE_DETECTOR, *CONTROL_INVERTERS)}
xcp up upb dn dnb preset fastsel ckdiv vctrl vhi vlo vdd 0 charge_pump
{gates}
.control
op
let level = v(vctrl)
echo "search_v = $&level"
alter vfast dc={vdd:.6g}
op
let level = v(vctrl)
echo "mid_v = $&level"
.endc
.end
"""


FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$")


def echoed(output, names):
    """Figures a deck echoes as 'name = number'; each named one must appear once and parse."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise lm.MeasureError(f"'{match.group(1)}' printed twice")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise lm.MeasureError(f"unparsed figure line '{line.strip()}'") from error
        if not math.isfinite(value):
            raise lm.MeasureError(f"figure line '{line.strip()}' is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise lm.MeasureError("not printed: " + " ".join(missing))
    return found


def staircase(vdd, period):
    """VCTRL levels for the comparators, one per CKDIV period: up across VHI, down across VLO.

    Returns (levels, CKDIV period, change times). Level n holds from the CKDIV falling edge
    before the n-th rising edge (n * divided + T/2 at vck) to the one after it.
    """
    steps = round(STAIR_SPAN / STAIR_STEP)
    high = window.HIGH * vdd
    low = window.LOW * vdd
    rising = [high + (index - steps) * STAIR_STEP for index in range(2 * steps + 1)]
    falling = [low + (steps - index) * STAIR_STEP for index in range(2 * steps + 1)]
    levels = ([rising[0]] * STAIR_SETTLE + rising + [falling[0]] * STAIR_SETTLE + falling)
    divided = 8 * period
    changes = [(index - 0.5) * divided + period / 2 for index in range(1, len(levels))]
    return levels, divided, changes


def comparator_deck(vdd, period, reference, probes, step=STEP):
    """VCTRL held on a staircase that moves between the comparators' decisions; probes
    are more nodes to write."""
    levels, divided, changes = staircase(vdd, period)
    points = [(0.0, levels[0])]
    for index, moment in enumerate(changes, start=1):
        points += [(moment - 20e-12, levels[index - 1]), (moment + 20e-12, levels[index])]
    stop = len(levels) * divided
    controls = pump_controls(vdd, period)
    return f"""Ramtine pump: window comparator trip levels
{includes()}
vdd vdd 0 {vdd:.6g}
{controls}
* VCTRL held on a staircase
{pwl_text("vhold", "vctrl", points)}{reference}
.options{spicerun.SOLVER} method=trap
.control
tran {step:g} {stop:.6e} 0 {step:g}
{wrdata(COMPARATOR_COLUMNS + list(probes))}.endc
.end
"""


COMPARATOR_COLUMNS = ["v(vctrl)", "v(ckdiv)", "v(vhi)", "v(vlo)"]


def decisions(table, vdd, levels, divided):
    """VHI and VLO read late in each CKDIV period, with the level held at its rising edge.

    Returns [(level, vhi, vlo)]; a flag between a third and two thirds of VDD fails.
    """
    time = table["time"]
    rises = lm.crossings(time, table["v(ckdiv)"], vdd / 2)
    if len(rises) < len(levels) - 1:
        raise lm.MeasureError(f"{len(rises)} CKDIV edges for {len(levels)} levels")
    found = []
    for rise in rises:
        index = int(rise // divided)
        if index >= len(levels):
            break
        read = min(rise + 0.8 * divided, time[-1])
        flags = []
        for name in ("v(vhi)", "v(vlo)"):
            level = value_at(time, table[name], read)
            if vdd / 3 < level < 2 * vdd / 3:
                raise lm.MeasureError(f"{name} at {level:.3f} V at {read:.4g} s is no logic level")
            flags.append(int(level >= 2 * vdd / 3))
        found.append((levels[index], flags[0], flags[1]))
    return found


def trip_level(samples, rising):
    """Where a flag turns high along a monotonic sweep, and the width of the turn.

    samples are (level, flag) in sweep order, low at the start and high at the end. The
    turn runs from the last level before the first high reading to the first level after
    the last low one; a flag that dithers inside it still gives its middle. A turn wider
    than TRIP_BAND fails. Returns (middle, width).
    """
    if len(samples) < 2:
        raise lm.MeasureError("a trip needs two or more levels")
    levels = [level for level, _ in samples]
    steps = [later - earlier for earlier, later in zip(levels, levels[1:])]
    if rising and min(steps) <= 0 or not rising and max(steps) >= 0:
        raise lm.MeasureError("the levels do not move one way")
    flags = [flag for _, flag in samples]
    if flags[0] != 0 or flags[-1] != 1:
        raise lm.MeasureError("the flag does not turn from low to high inside the sweep")
    first_high = flags.index(1)
    last_low = len(flags) - 1 - flags[::-1].index(0)
    begin = levels[first_high - 1]
    end = levels[max(last_low + 1, first_high)]
    width = abs(end - begin)
    if width > TRIP_BAND + 1e-9:
        raise lm.MeasureError(f"the flag dithers over {width * 1e3:.1f} mV")
    return (begin + end) / 2, width


def comparator_trips(table, vdd, period):
    levels, divided, _ = staircase(vdd, period)
    steps = round(STAIR_SPAN / STAIR_STEP)
    found = decisions(table, vdd, levels, divided)
    count = 2 * steps + 1
    up = [(level, vhi) for level, vhi, _ in found[STAIR_SETTLE:STAIR_SETTLE + count]]
    down = [(level, vlo) for level, _, vlo in found[2 * STAIR_SETTLE + count:]]
    if len(up) != count or len(down) != count:
        raise lm.MeasureError("the staircase was not read in full")
    return trip_level(up, True), trip_level(down, False)


def preamp_gains(table, vdd, period, comparators):
    """Differential gain of each comparator's preamplifier along its half of the staircase.

    comparators holds (instance, signal port, output nodes); the one that reads VCTRL on
    INP is swept on the rising half (VHI), the other on the falling half (VLO). The
    outputs are read just before each CKDIV rising edge, where the latch takes them, and
    the gain is the slope of a straight line through them. Returns {instance: gain}.
    """
    levels, divided, _ = staircase(vdd, period)
    count = 2 * round(STAIR_SPAN / STAIR_STEP) + 1
    halves = {"inp": range(STAIR_SETTLE, STAIR_SETTLE + count),
              "inn": range(2 * STAIR_SETTLE + count, 2 * STAIR_SETTLE + 2 * count)}
    time = table["time"]
    rises = lm.crossings(time, table["v(ckdiv)"], vdd / 2)
    gains = {}
    for instance, port, (positive, negative) in comparators:
        points = []
        for rise in rises:
            index = int(rise // divided)
            if index in halves[port]:
                read = rise - 0.05 * divided
                points.append((levels[index],
                               value_at(time, table[f"v(xcp.{instance}.{positive})"], read)
                               - value_at(time, table[f"v(xcp.{instance}.{negative})"], read)))
        if len(points) != count:
            raise lm.MeasureError(f"{instance}: {len(points)} preamplifier readings for "
                                  f"{count} levels")
        mean_x = sum(x for x, _ in points) / count
        mean_y = sum(y for _, y in points) / count
        slope = (sum((x - mean_x) * (y - mean_y) for x, y in points)
                 / sum((x - mean_x) ** 2 for x, _ in points))
        if not abs(slope) > 1:
            raise lm.MeasureError(f"{instance}: preamplifier gain of {abs(slope):.3g}")
        gains[instance] = abs(slope)
    return gains


# false-lock samplers

SAMPLER_COLUMNS = (["v(ps)"] + [f"v(p{tap})" for tap in range(1, 9)]
                   + [f"v(xfld.q{tap})" for tap in range(1, 9)]
                   + [f"v(xfld.xs1.{node})" for node in ("ta", "tb", "tc", "d", "db")])


def sampler_plan(period):
    """Per tap: the skew of its edge against the n-th sampled PS edge, at the sources, is
    SAMPLER_FIRST + offset + n * SAMPLER_DRIFT.

    Taps 1 to 4 rise there and taps 5 to 8 fall, each group covering
    4 * SAMPLER_CYCLES * SAMPLER_DRIFT. Returns {tap: (offset, rising)}, the first PS
    edge and the stop time.
    """
    span = SAMPLER_CYCLES * SAMPLER_DRIFT
    taps = {}
    for tap in range(1, 9):
        taps[tap] = (((tap - 1) % 4) * span, tap <= 4)
    start = 300e-12
    stop = start + (SAMPLER_WAIT + SAMPLER_CYCLES) * period + period / 2
    return taps, start, stop


def sampler_deck(vdd, period):
    vreg = VREG_SHARE * vdd
    taps, start, stop = sampler_plan(period)
    sources = []
    for tap, (offset, rising) in taps.items():
        # the source moves against the port, through the bench inverter
        sources.append(clock_source(f"bp{tap}", f"p{tap}i", period + SAMPLER_DRIFT,
                                    start + SAMPLER_FIRST + offset - SAMPLER_WAIT * SAMPLER_DRIFT,
                                    vreg, 0.0, not rising))
        sources.append(tap_drive(f"p{tap}", f"p{tap}i", f"p{tap}", "vregb"))
    ports = " ".join(f"p{tap}" for tap in range(1, 9))
    fld = " ".join(f"fld{tap}" for tap in range(1, 9))
    return f"""Ramtine false-lock samplers: sampling instant against PS
{includes()}
vdd vdd 0 {vdd:.6g}
vreg vreg 0 {vreg:.6g}
vregb vregb 0 {vreg:.6g}
vbench vddb 0 {vdd:.6g}

* PS and the taps as the line's tap buffers drive them; every tap drifts against PS
vps psi 0 pulse({vreg:.6g} 0 {start:.6e} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6e} {period:.6e})
{tap_drive("ps", "psi", "ps", "vregb")}{"".join(sources)}
* CKDIV rises once and stays high, so every PS edge samples; held flat from time zero
* the operating point was singular
vck cki 0 pulse({vdd:.6g} 0 100p {EDGE:.3g} {EDGE:.3g} 1 2)
{inverter("ck", "ckdiv", "cki", "vddb", 2)}
xfld ps ckdiv {ports} {fld} vdd vreg 0 false_lock_detector
{"".join(f"cf{tap} fld{tap} 0 {{1f*cap_scale}}{chr(10)}" for tap in range(1, 9))}
* held register starts low; .ic at the rails left the operating point singular
.nodeset {" ".join(f"v(xfld.q{tap})=0.05" for tap in range(1, 9))}
.nodeset {" ".join(f"v(xfld.qb{tap})={vreg - 0.05:.4f}" for tap in range(1, 9))}

.options{spicerun.SOLVER} method=trap
.control
tran {STEP:g} {stop:.6e} 0 {STEP:g}
{wrdata(SAMPLER_COLUMNS)}.endc
.end
"""


def sampler_samples(table, vreg, period):
    """(skew, bit) of every tap and cycle: the tap's port edge less the PS port edge, and the
    held register read late in that cycle. Returns (rising samples, falling samples).
    """
    time = table["time"]
    _, start, _ = sampler_plan(period)
    ps_edges = [edge for edge in lm.crossings(time, table["v(ps)"], vreg / 2)
                if edge > start + (SAMPLER_WAIT - 0.25) * period]
    if len(ps_edges) < SAMPLER_CYCLES:
        raise lm.MeasureError(f"{len(ps_edges)} PS edges, {SAMPLER_CYCLES} needed")
    rising, falling = [], []
    for tap in range(1, 9):
        edge_rises = tap <= 4
        for ps in ps_edges[:SAMPLER_CYCLES]:
            edge = first_crossing(time, table[f"v(p{tap})"], vreg / 2, ps - period / 4,
                                  rising=edge_rises, before=ps + period / 4)
            read = value_at(time, table[f"v(xfld.q{tap})"], ps + 0.9 * period)
            if vreg / 3 < read < 2 * vreg / 3:
                raise lm.MeasureError(f"sampler {tap} unresolved at {ps + 0.9 * period:.4g} s")
            sample = (edge - ps, int(read >= 2 * vreg / 3))
            (rising if edge_rises else falling).append(sample)
    return rising, falling


def flip_point(samples, high_first):
    """Skew at which a sampler's decision flips: the middle of the neighbours that differ.

    samples are (skew, bit); sorted by skew they must read high then low (high_first) or
    low then high, with exactly one change.
    """
    if len(samples) < 2:
        raise lm.MeasureError("a flip needs two or more samples")
    ordered = sorted(samples)
    bits = [bit for _, bit in ordered]
    expected = (1, 0) if high_first else (0, 1)
    if (bits[0], bits[-1]) != expected:
        raise lm.MeasureError("the sweep does not cover the flip")
    changes = sum(1 for early, late in zip(bits, bits[1:]) if early != late)
    if changes != 1:
        raise lm.MeasureError(f"the decision changes {changes} times along the sweep")
    index = next(index for index in range(1, len(bits)) if bits[index] != bits[0])
    return (ordered[index - 1][0] + ordered[index][0]) / 2


def chain_slopes(table, vreg, period):
    """Edge slopes (V/s) along sampler 1 after tap 1 rises: the tap, its five inverters.

    Returns [(node, slope)] in chain order; signs alternate with the inversions.
    """
    time = table["time"]
    _, start, _ = sampler_plan(period)
    after = start + SAMPLER_WAIT * period - period / 4
    moment = first_crossing(time, table["v(p1)"], vreg / 2, after)
    slopes = [("tap", slope_at(time, table["v(p1)"], moment))]
    rising = False
    for node in ("ta", "tb", "tc", "d", "db"):
        name = f"v(xfld.xs1.{node})"
        moment = first_crossing(time, table[name], vreg / 2, moment - 5e-12, rising=rising)
        slopes.append((node, slope_at(time, table[name], moment)))
        rising = not rising
    return slopes


# estimates from fin counts

def subcircuit_fins(netlist, cell):
    """nfin of every device (N...) in one subcircuit of a netlist: {name: fins}."""
    fins = {}
    inside = False
    for raw in netlist.splitlines():
        line = raw.split(" $ ")[0].strip()
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            continue
        if head == ".ends":
            if inside:
                break
            continue
        if inside and head.startswith("n"):
            match = re.search(r"\bnfin\s*=\s*(\S+)", line, re.IGNORECASE)
            if not match:
                raise lm.MeasureError(f"{cell}: {words[0]} has no nfin")
            try:
                count = int(match.group(1))
            except ValueError as error:
                raise lm.MeasureError(f"{cell}: {words[0]} nfin={match.group(1)}") from error
            if count < 1:
                raise lm.MeasureError(f"{cell}: {words[0]} nfin={count}")
            fins[words[0].lower()] = count
    if not fins:
        raise lm.MeasureError(f"no devices of {cell} in the netlist")
    return fins


def device_sigma(fins):
    return SIGMA_ONE_FIN / math.sqrt(fins)


def named_fins(netlist, cell, names):
    """nfin of the named devices of one cell, in the order given; a name not found fails."""
    fins = subcircuit_fins(netlist, cell)
    missing = [name for name in names if name.lower() not in fins]
    if missing:
        raise lm.MeasureError(f"{cell} has no device {', '.join(missing)}, which the offset "
                              "estimate reads by name")
    return [fins[name.lower()] for name in names]


def pair_sigma(netlist, cell, names):
    """Offset sigma (V) of a pair, both devices at 20 mV/sqrt(nfin)."""
    return math.hypot(*(device_sigma(fins) for fins in named_fins(netlist, cell, names)))


def device_words(netlist, cell, name):
    """Words of one named device line of a cell, in lower case; a name not found fails."""
    cells = subcircuits(netlist)
    if cell not in cells:
        raise lm.MeasureError(f"no {cell} in the netlist")
    for words in cells[cell][1]:
        if words[0] == name.lower():
            return words
    raise lm.MeasureError(f"{cell} has no device {name}, which the offset estimate reads by "
                          "name")


def comparator_inputs(netlist):
    """The pump's window comparators and the net they all compare with their thresholds.

    Returns ([(instance, port of that net)], net), names in lower case. Two comparators
    that share exactly one input net are needed.
    """
    cells = subcircuits(netlist)
    for cell in ("charge_pump", "charge_pump_comparator"):
        if cell not in cells:
            raise lm.MeasureError(f"no {cell} in the netlist")
    ports = cells["charge_pump_comparator"][0]
    found = []
    for words in cells["charge_pump"][1]:
        if words[0].startswith("x") and words[-1] == "charge_pump_comparator":
            if len(words) != len(ports) + 2:
                raise lm.MeasureError(f"{words[0]} has {len(words) - 2} nets for "
                                      f"{len(ports)} ports")
            nets = dict(zip(ports, words[1:-1]))
            found.append((words[0], {port: nets[port] for port in ("inp", "inn")}))
    if len(found) != 2:
        raise lm.MeasureError(f"the pump has {len(found)} window comparators, not two")
    shared = set(found[0][1].values()) & set(found[1][1].values())
    if len(shared) != 1:
        raise lm.MeasureError("the window comparators share no single input net")
    signal = shared.pop()
    return [(instance, next(port for port, net in nets.items() if net == signal))
            for instance, nets in found], signal


def preamp_outputs(netlist):
    """(positive, negative) output nodes of the comparator's preamplifier: the drains of
    its pair, the positive one rising with INP."""
    inp = device_words(netlist, "charge_pump_comparator", PREAMP_PAIR[0])
    inn = device_words(netlist, "charge_pump_comparator", PREAMP_PAIR[1])
    return inn[1], inp[1]


def comparator_parts(netlist, gain):
    """Input-referred offset sigma (V) of a comparator's preamplifier pair and of its latch
    pair, the latch's taken through the preamplifier's gain.

    The latch's regeneration devices sit behind both gains and are left out.
    """
    if not (isinstance(gain, (int, float)) and math.isfinite(gain) and gain > 0):
        raise lm.MeasureError(f"a preamplifier gain of {gain} is no positive number")
    return (pair_sigma(netlist, "charge_pump_comparator", PREAMP_PAIR),
            pair_sigma(netlist, "charge_pump_comparator", LATCH_PAIR) / gain)


def comparator_sigma(netlist, gain):
    """Offset sigma (V) of one window comparator on its own, independent between VHI and
    VLO."""
    return math.hypot(*comparator_parts(netlist, gain))


def buffer_parts(netlist, gm_ratio):
    """Input-referred offset sigma (V) of the dummy buffer's input pair and of its mirror.

    A threshold step on a mirror device moves the current by gm_mirror times the step, and
    the input pair cancels it with gm_input times its own offset, so the mirror's sigma is
    referred to the input at gm_ratio = gm_mirror / gm_input.
    """
    if not (isinstance(gm_ratio, (int, float)) and math.isfinite(gm_ratio) and gm_ratio > 0):
        raise lm.MeasureError(f"a gm ratio of {gm_ratio} is no positive number")
    return (pair_sigma(netlist, "charge_pump", BUFFER_PAIR),
            gm_ratio * pair_sigma(netlist, "charge_pump", BUFFER_MIRROR))


def buffer_sigma(netlist, gm_ratio):
    """Offset sigma (V) of the dummy node against VCTRL."""
    return math.hypot(*buffer_parts(netlist, gm_ratio))


def buffer_gm_deck(vdd, period, levels, reference, step=PUMP_STEP):
    """The pump out of preset with its reference settled and VCTRL held at each level for a
    CKDIV period; each run echoes the mean gm of the dummy buffer's input pair and of its
    mirror."""
    names = [f"n.xcp.{name.lower()}" for name in BUFFER_PAIR + BUFFER_MIRROR]
    points = ""
    for index, level in enumerate(levels):
        points += (f"alter vhold dc={level:.6g}\ntran {step:g} {8 * period:.6e} 0 {step:g}\n"
                   f"let gm_input = (@{names[0]}[gm] + @{names[1]}[gm]) / 2\n"
                   f"let gm_mirror = (@{names[2]}[gm] + @{names[3]}[gm]) / 2\n"
                   f'echo "gm_input_{index} = $&gm_input"\n'
                   f'echo "gm_mirror_{index} = $&gm_mirror"\n')
    return f"""Ramtine pump: dummy buffer gm
{includes()}
vdd vdd 0 {vdd:.6g}
{pump_controls(vdd, period)}
vhold vctrl 0 {levels[0]:.6g}
{reference}
.options{spicerun.SOLVER} method=trap
.control
{points}.endc
.end
"""


def gm_ratios(output, count):
    """gm_mirror / gm_input at each of count points echoed by buffer_gm_deck."""
    names = [f"gm_{side}_{index}" for index in range(count) for side in ("input", "mirror")]
    found = echoed(output, names)
    ratios = []
    for index in range(count):
        gm_input, gm_mirror = found[f"gm_input_{index}"], found[f"gm_mirror_{index}"]
        if not (gm_input > 0 and gm_mirror > 0):
            raise lm.MeasureError(f"point {index}: gm of {gm_input:.3g} S (input pair) and "
                                  f"{gm_mirror:.3g} S (mirror)")
        ratios.append(gm_mirror / gm_input)
    return ratios


# pump reference

def reference_nets(netlist):
    """Fails unless every reference node is a net of the pump."""
    cells = subcircuits(netlist)
    if "charge_pump" not in cells:
        raise lm.MeasureError("no charge_pump in the netlist")
    nets = {word for words in cells["charge_pump"][1] for word in words[1:]}
    missing = [node for node in pumpstart.NODES if node not in nets]
    if missing:
        raise lm.MeasureError(f"the pump has no net {', '.join(missing)}, which the decks "
                              "start from the settled reference")


def sampler_sigma(netlist, slopes):
    """Timing sigma (s) of one sampler from its tap buffer chain and StrongARM pair.

    Each inverter's trip point moves by half of its two devices' offsets in quadrature and
    is read against the slope of its input; the input pair's offset is read against the
    sum of the slopes of d and db.
    """
    fins = subcircuit_fins(netlist, "false_lock_detector_sampler")
    slope = dict(slopes)
    inputs = ["tap", "ta", "tb", "tc", "d"]
    total = 0.0
    for stage, node in enumerate(inputs, start=1):
        trip = 0.5 * math.hypot(device_sigma(fins[f"np_t{stage}"]),
                                device_sigma(fins[f"nn_t{stage}"]))
        total += (trip / abs(slope[node])) ** 2
    pair = math.hypot(device_sigma(fins["nn_in1"]), device_sigma(fins["nn_in2"]))
    total += (pair / (abs(slope["d"]) + abs(slope["db"]))) ** 2
    return math.sqrt(total)


# line at two supplies and the regulator

SUPPLY_COLUMNS = ["v(p0lo)", "v(p8dlo)", "v(vreglo)", "i(vsenselo)", "v(p0hi)", "v(p8dhi)",
                  "v(vreghi)", "i(vsensehi)"]


def supply_deck(vdd, period, band, vctrl):
    """Two copies of receiver, regulator and line, at VDD one step below and above."""
    copies = []
    for tag, scale in (("lo", 1 - SUPPLY_STEP), ("hi", 1 + SUPPLY_STEP)):
        supply = vdd * scale
        bits = "".join(f"vb{bit}{tag} band{bit}{tag} 0 {supply * ((band >> bit) & 1):.6g}\n"
                       for bit in range(3))
        taps = " ".join(f"p{k}{tag}" for k in range(9))
        loads = "".join(f"cl{k}{tag} p{k}{tag} 0 {{0.8f*cap_scale}}\n" for k in range(1, 8))
        copies.append(f"""* copy at {supply:.4f} V
vdd{tag} vdd{tag} 0 {supply:.6g}
vck{tag} src{tag} 0 pulse(0 {supply:.6g} 100p 25p 25p {period / 2 - 25e-12:.6e} {period:.6e})
rsrc{tag} src{tag} ckin{tag} 50
cpad{tag} ckin{tag} 0 60f
ven{tag} en{tag} 0 {supply:.6g}
vfast{tag} fast{tag} 0 0
{bits}xrx{tag} ckin{tag} refl{tag} reflb{tag} refd{tag} vdd{tag} 0 receiver
crefd{tag} refd{tag} 0 {{0.5f*cap_scale}}
xreg{tag} vdd{tag} en{tag} fast{tag} vreg{tag} 0 regulator
vsense{tag} vreg{tag} vline{tag} 0
xline{tag} refl{tag} reflb{tag} vctrl band0{tag} band1{tag} band2{tag} {taps} p8d{tag} ps{tag}
+ vline{tag} 0 delay_line
cl0{tag} p0{tag} 0 {{0.6f*cap_scale}}
{loads}cl8{tag} p8{tag} 0 {{0.8f*cap_scale}}
cl8d{tag} p8d{tag} 0 {{0.6f*cap_scale}}
cls{tag} ps{tag} 0 {{1.0f*cap_scale}}
.ic v(vreg{tag})={VREG_SHARE * supply:.6f}
""")
    stop = SUPPLY_CYCLES * period + 100e-12
    return f"""Ramtine line delay at two supplies, band {band}, VCTRL {vctrl:.4f} V
{includes()}
* VCTRL held at the same level for both copies, as C_LF holds it while the supply drifts
vctrl vctrl 0 {vctrl:.6f}

{"".join(copies)}
* VREG starts at its target; the unloaded regulator sits high and its 300 pF would hold that
.options{spicerun.SOLVER} method=trap rshunt=1e9
.control
tran {STEP:g} {stop:.6e} 0 {STEP:g}
{wrdata(SUPPLY_COLUMNS)}.endc
.end
"""


def supply_copy(table, tag, period):
    """Delays of one copy, edge by edge, and its VREG and line current over the last two
    periods."""
    time = table["time"]
    vreg = table[f"v(vreg{tag})"]
    level = 0.5 * sum(vreg) / len(vreg)
    delays = lm.line_delays(lm.crossings(time, table[f"v(p0{tag})"], level),
                            lm.crossings(time, table[f"v(p8d{tag})"], level))
    end = time[-1]
    span = (end - 2 * period, end)
    supply = integrate(time, vreg, *span) / (span[1] - span[0])
    current = integrate(time, table[f"i(vsense{tag})"], *span) / (span[1] - span[0])
    return delays, supply, current


def delay_per_vdd(low, high, vdd_low, vdd_high):
    """Relative delay change per relative supply change between two copies (log ratio)."""
    if min(low, high, vdd_low, vdd_high) <= 0 or vdd_low == vdd_high:
        raise lm.MeasureError("delays and supplies must be positive and the supplies differ")
    return math.log(high / low) / math.log(vdd_high / vdd_low)


def supply_sensitivity(delays_low, delays_high, vdd_low, vdd_high, pairs=2):
    """delay_per_vdd from the last pairs of matching edges of the two copies.

    Both copies start from their operating points on one input, so their k-th edges
    match. VREG creeps in both as the regulator takes the line's load, which moves the
    delays together; the sensitivity of each pair must agree within SUPPLY_AGREE.
    """
    count = min(len(delays_low), len(delays_high))
    if count < pairs + 1:
        raise lm.MeasureError(f"{count} matching delays, {pairs + 1} needed")
    values = [delay_per_vdd(delays_low[index], delays_high[index], vdd_low, vdd_high)
              for index in range(count - pairs, count)]
    if max(values) - min(values) > SUPPLY_AGREE:
        shown = ", ".join(f"{value:.3f}" for value in values)
        raise lm.MeasureError(f"delay_per_vdd still moves from edge to edge ({shown})")
    return sum(values) / pairs, delays_low[count - 1], delays_high[count - 1]


def regulator_deck(vdd, load, step=REGULATOR_STEP):
    """Start-up with REGFAST: a copy enabled at REGULATOR_ENABLE, and a copy enabled from the
    start whose operating point gives the regulated level. Both drive the same load."""
    drives = inverters("vddb", ("en1", "enm", "eni", 2), ("en2", "en", "enm", 4),
                       ("fa1", "fastm", "fasti", 2), ("fa2", "fast", "fastm", 4),
                       ("on1", "enonm", "enoni", 2), ("on2", "enon", "enonm", 4),
                       ("sl1", "slowm", "slowi", 2), ("sl2", "slow", "slowm", 4))
    return f"""Ramtine regulator: start-up with the reference filter bypassed
{includes()}
vdd vdd 0 {vdd:.6g}
vbench vddb 0 {vdd:.6g}

* controls through two inverters each, as from the controller's flip-flops
ven eni 0 pwl(0 0 {REGULATOR_ENABLE - EDGE / 2:.6e} 0 {REGULATOR_ENABLE + EDGE / 2:.6e} {vdd:.6g})
vfast fasti 0 {vdd:.6g}
venon enoni 0 {vdd:.6g}
vslow slowi 0 0
{drives}
xstart vdd en fast vreg 0 regulator
xlock vdd enon slow vlock 0 regulator

* The line draws C*V*f from VREG, which a resistor follows as VREG ramps; it carries no
* res_scale because it stands for a measured current, not for a kit resistor.
rload vreg 0 {load:.6g}
rlock vlock 0 {load:.6g}

.options{spicerun.SOLVER} method=trap
.control
tran {step:g} {REGULATOR_STOP:.6e} 0 {step:g}
{wrdata(["v(vreg)", "v(vlock)", "v(en)"])}.endc
.end
"""


def settle_time(time, value, final, band, start):
    """Time from start until value last lies outside final * (1 +- band).

    A value still outside the band at the end of the run fails.
    """
    outside = [moment for moment, level in zip(time, value)
               if moment >= start and abs(level - final) > band * abs(final)]
    if not outside:
        return 0.0
    if outside[-1] >= time[-1]:
        raise lm.MeasureError("the waveform never settles inside the band")
    index = time.index(outside[-1])
    # the crossing into the band, between the last sample outside and the next
    edge = final + math.copysign(band * abs(final), value[index] - final)
    share = (value[index] - edge) / (value[index] - value[index + 1])
    return outside[-1] + share * (time[index + 1] - time[index]) - start


def regulator_figures(table, vdd):
    time = table["time"]
    final = integrate(time, table["v(vlock)"], time[-1] - 5e-9, time[-1]) / 5e-9
    enabled = first_crossing(time, table["v(en)"], vdd / 2, 0.0)
    end = integrate(time, table["v(vreg)"], time[-1] - 5e-9, time[-1]) / 5e-9
    if abs(end - final) > 0.002 * final:
        raise lm.MeasureError(f"VREG ends at {end:.4f} V, not at the locked {final:.4f} V")
    return settle_time(time, table["v(vreg)"], final, REGULATOR_BAND, enabled), final


# tables

def header(corner):
    return f"# generated by {GENERATOR} at corner {corner} (schematic)\n"


def write_line(path, corner, rows, notes=()):
    """rows: (frequency Hz, band, vctrl V, delay s or None)."""
    if not rows:
        raise lm.MeasureError("no line rows")
    lines = [header(corner)] + [f"# {note}\n" for note in notes]
    lines.append("# freq_ghz band vctrl_v delay_ps\n")
    for frequency, band, vctrl, delay in rows:
        if band not in range(8):
            raise lm.MeasureError(f"no band {band}")
        check_finite("line", frequency, vctrl)
        if delay is None:
            text = "stopped"
        else:
            check_finite("line", delay)
            if delay <= 0:
                raise lm.MeasureError(f"band {band} at {vctrl:.4f} V has a delay of {delay:.3g} s")
            text = f"{delay * 1e12:.3f}"
        lines.append(f"{frequency / 1e9:.4g} {band} {vctrl:.5f} {text}\n")
    write(path, lines)


def write_detector(path, corner, rows, notes=()):
    """rows: (frequency Hz, vctrl V, skew s, charge C)."""
    if not rows:
        raise lm.MeasureError("no detector rows")
    lines = [header(corner)] + [f"# {note}\n" for note in notes]
    lines.append("# freq_ghz vctrl_v skew_ps charge_fc\n")
    for frequency, vctrl, skew, charge in rows:
        check_finite("detector", frequency, vctrl, skew, charge)
        lines.append(f"{frequency / 1e9:.4g} {vctrl:.5f} {skew * 1e12:.3f} {charge * 1e15:.5f}\n")
    write(path, lines)


def write_params(path, corner, params, notes=()):
    """params: {key: value in the table's unit}; every key of the table must be there."""
    missing = [key for key in PARAM_KEYS if key not in params]
    unknown = [key for key in params if key not in PARAM_KEYS]
    if missing or unknown:
        raise lm.MeasureError(f"params: missing {missing}, unknown {unknown}")
    lines = [header(corner)] + [f"# {note}\n" for note in notes]
    for key in PARAM_KEYS:
        check_finite(key, params[key])
        lines.append(f"{key} {params[key]:.6g}\n")
    write(path, lines)


def check_finite(what, *values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise lm.MeasureError(f"{what}: {value} is not a finite number")


def write(path, lines):
    with open(path, "w") as handle:
        handle.writelines(lines)


# runs

def run_deck(folder, name, texts, columns):
    """One deck in its own folder: its table (when columns are given), log and CPU seconds.

    texts holds (step, deck) in the order to try; a later one runs only when ngspice
    stopped on 'timestep too small', in a folder named after its step.
    """
    seconds = 0.0
    for attempt, (step, text) in enumerate(texts):
        place = name if attempt == 0 else f"{name}_{step * 1e12:g}ps"
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            output, _ = spicerun.run(folder, place, text)
        except lm.MeasureError as error:
            seconds += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
            if "timestep too small" not in str(error).lower() or attempt == len(texts) - 1:
                raise
            continue
        seconds += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        table = read_run(folder, place, columns) if columns is not None else None
        return table, output, seconds
    raise lm.MeasureError(f"{name}: no deck to run")


def run_line(folder, vdd, bands, fractions, frequency, reads, slow_settle):
    return linemeasure.line_table(folder, vdd, bands, fractions, frequency, reads,
                                  slow_settle, workers=1)


class Runs:
    """At most two ngspice processes at once, each deck in a worker process of its own so
    that the CPU time of its children is its own. The line table's transients run one
    after another in their worker."""

    def __init__(self, folder):
        self.folder = folder
        self.pool = concurrent.futures.ProcessPoolExecutor(max_workers=2)
        self.seconds = {}

    def deck(self, name, text, columns):
        texts = text if isinstance(text, list) else [(STEP, text)]
        return self.pool.submit(run_deck, self.folder, name, texts, columns)

    def reference(self, vdd, period):
        """The pump's reference run at this input period: (name, future of the .ic text
        and CPU seconds)."""
        return (pumpstart.reference_name(period),
                self.pool.submit(pumpstart.reference_start, self.folder, vdd, period, "xcp"))

    def line(self, bands, vdd, fractions, frequency, reads=linemeasure.READ_PAIRS,
             slow_settle=linemeasure.SLOW_SETTLE_CYCLES):
        return self.pool.submit(run_line, self.folder, vdd, list(bands), fractions, frequency,
                                reads, slow_settle)

    def result(self, name, future):
        outcome = future.result()
        self.seconds[name] = outcome[-1]
        return outcome

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


def characterise(out, corner, vdd, folder, frequencies=FREQUENCIES, bands=range(8),
                 line_frequency=LINE_FREQUENCY, line_levels=LINE_LEVELS,
                 detector_levels=DETECTOR_LEVELS, log=sys.stderr):
    """Every measurement at one corner, written as the three tables into out.

    Returns (CPU seconds of every ngspice run, {measurement: seconds}).
    """
    os.makedirs(out, exist_ok=True)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    vreg = VREG_SHARE * vdd
    base = 1.0 / max(frequencies)

    # offset devices and reference nodes by name, before any run
    comparators, signal = comparator_inputs(netlist)
    outputs = preamp_outputs(netlist)
    comparator_parts(netlist, 1.0)
    if signal == BUFFER_NODE:
        named_fins(netlist, "charge_pump", BUFFER_PAIR + BUFFER_MIRROR)
    elif signal != "vctrl":
        raise lm.MeasureError(f"the window comparators read {signal}, neither VCTRL nor the "
                              f"{BUFFER_NODE} node")
    reference_nets(netlist)
    probes = [f"v(xcp.{instance}.{node})" for instance, _ in comparators for node in outputs]

    runs = Runs(folder)
    try:
        # The line table is the longest run by far, so it takes one worker from the start.
        lines = runs.line(bands, vdd, line_levels, line_frequency, LINE_READS,
                          LINE_SLOW_SETTLE_CYCLES)
        references = {frequency: runs.reference(vdd, 1.0 / frequency)
                      for frequency in frequencies}
        supply = runs.deck("supply", supply_deck(vdd, 1.0 / SUPPLY_FREQUENCY, SUPPLY_BAND,
                                                 window.SEARCH * vdd), SUPPLY_COLUMNS)
        gates = line_gates(netlist)
        presets = runs.deck("preset_levels", preset_levels_deck(vdd, gates), None)
        samplers = runs.deck("samplers", sampler_deck(vdd, base), SAMPLER_COLUMNS)

        # pump decks from the settled reference
        starts = {}
        for frequency, (name, future) in references.items():
            starts[frequency], _ = runs.result(name, future)
        plans = {}
        detectors = {}
        for frequency in frequencies:
            period = 1.0 / frequency
            for level in detector_levels:
                tail = CLKLOSS_TAIL if (frequency, level) == (min(frequencies),
                                                              detector_levels[0]) else 0.0
                plan = detector_plan(period, *detector_skews(period), tail=tail)
                tag = f"{frequency / 1e9:.1f}".replace(".", "g")
                name = f"detector_{tag}_{level * vdd * 1e3:.0f}mv"
                plans[name] = (frequency, level * vdd, plan, tail > 0)
                detectors[name] = runs.deck(name, [
                    (step, detector_deck(plan, vdd, level * vdd, starts[frequency], step))
                    for step in (DETECTOR_STEP, STEP)], DETECTOR_COLUMNS)
        start = starts[max(frequencies)]
        capacitance = runs.deck("loop_capacitance", [
            (step, loop_capacitance_deck(vdd, base, window.LOW * vdd, gates, start, step))
            for step in (PUMP_STEP, STEP)], ["v(vctrl)"])
        trips = runs.deck("comparators", [
            (step, comparator_deck(vdd, base, start, probes, step))
            for step in (PUMP_STEP, STEP)], COMPARATOR_COLUMNS + probes)
        buffer_levels = [level * vdd for level in BUFFER_LEVELS]
        if signal == BUFFER_NODE:
            buffer_gm = runs.deck("buffer_gm", buffer_gm_deck(vdd, base, buffer_levels, start),
                                  None)

        # line current for the regulator's load, then the regulator
        table, _, _ = runs.result("supply", supply)
        delays_low, vreg_low, current_low = supply_copy(table, "lo", 1.0 / SUPPLY_FREQUENCY)
        delays_high, vreg_high, current_high = supply_copy(table, "hi", 1.0 / SUPPLY_FREQUENCY)
        drift, low, high = supply_sensitivity(delays_low, delays_high, vdd * (1 - SUPPLY_STEP),
                                              vdd * (1 + SUPPLY_STEP))
        current = 0.5 * (current_low + current_high)
        if not current > 0:
            raise lm.MeasureError(f"the line draws {current:.3g} A from VREG")
        load = VREG_SHARE * vdd / current
        regulator = runs.deck("regulator", [(step, regulator_deck(vdd, load, step))
                                            for step in REGULATOR_STEPS],
                              ["v(vreg)", "v(vlock)", "v(en)"])

        detector_table = []
        clkloss = None
        for name, future in detectors.items():
            frequency, level, plan, tail = plans[name]
            table, _, _ = runs.result(name, future)
            clkloss_check(table, plan, vdd)
            points = detector_points(table, plan, vreg)
            detector_table += detector_rows(frequency, level, points)
            if tail:
                clkloss = clkloss_delay(table, plan, vdd, vreg)
            print(f"{name}: {len(points)} points", file=log)

        _, output, _ = runs.result("preset_levels", presets)
        levels = echoed(output, ["search_v", "mid_v"])
        table, _, _ = runs.result("loop_capacitance", capacitance)
        windows, _, _, moves, _ = loop_capacitance_plan(base)
        c_lf, slopes = loop_capacitance(table, windows, CLF_CURRENT)
        taus = preset_taus(table, moves, PRESET_HOLD)
        for fastsel, final, _ in taus:
            target = levels["search_v" if fastsel else "mid_v"]
            if abs(final - target) > 2e-3:
                raise lm.MeasureError(f"preset run ends at {final:.4f} V, its operating point "
                                      f"is {target:.4f} V")
        table, _, _ = runs.result("comparators", trips)
        (vhi, vhi_width), (vlo, vlo_width) = comparator_trips(table, vdd, base)
        gains = preamp_gains(table, vdd, base, [(instance, port, outputs)
                                                for instance, port in comparators])
        if signal == BUFFER_NODE:
            _, output, _ = runs.result("buffer_gm", buffer_gm)
            ratios = gm_ratios(output, len(buffer_levels))
        table, _, _ = runs.result("samplers", samplers)
        rising, falling = sampler_samples(table, vreg, base)
        offset_rise = flip_point(rising, high_first=True)
        offset_fall = flip_point(falling, high_first=False)
        slopes_chain = chain_slopes(table, vreg, base)
        table, _, _ = runs.result("regulator", regulator)
        start_time, vreg_lock = regulator_figures(table, vdd)

        rows, _ = runs.result("line", lines)
        line_rows = [(line_frequency, band, level, delay) for band, level, delay in rows]
    finally:
        runs.close()

    gain = min(gains.values())
    preamp, latch = comparator_parts(netlist, gain)
    notes = [
        "comparator_sigma_mv, buffer_sigma_mv and sampler_sigma_ps are estimates from fin "
        "counts at 20 mV/sqrt(nfin)",
        f"comparator_sigma_mv is one comparator's preamplifier pair {' and '.join(PREAMP_PAIR)} "
        f"{preamp * 1e3:.2f} mV and its latch pair {' and '.join(LATCH_PAIR)} "
        f"{pair_sigma(netlist, 'charge_pump_comparator', LATCH_PAIR) * 1e3:.1f} mV referred "
        f"through the preamplifier at preamp_gain = {gain:.3f} ({latch * 1e3:.2f} mV); "
        "preamp_gain is the smaller of " + ", ".join(
            f"{value:.3f} ({instance})" for instance, value in gains.items())
        + ", each the slope of its outputs along the staircase"]
    if signal == BUFFER_NODE:
        gm_ratio = max(ratios)
        buffer_input, buffer_mirror = buffer_parts(netlist, gm_ratio)
        common = buffer_sigma(netlist, gm_ratio)
        notes += [
            f"buffer_sigma_mv is the dummy buffer's input pair {' and '.join(BUFFER_PAIR)} "
            f"{buffer_input * 1e3:.1f} mV and its mirror {' and '.join(BUFFER_MIRROR)} "
            f"{pair_sigma(netlist, 'charge_pump', BUFFER_MIRROR) * 1e3:.1f} mV, the mirror "
            f"referred to the input at gm_ratio = {gm_ratio:.4f} ({buffer_mirror * 1e3:.1f} mV)",
            "gm_ratio is gm_mirror/gm_input, each the mean of a pair, with the reference "
            "settled; it is the largest of " + ", ".join(
                f"{ratio:.4f} at {level:.3f} V" for ratio, level in zip(ratios, buffer_levels))]
    else:
        common = 0.0
        notes.append("buffer_sigma_mv is 0: the window comparators read VCTRL, so the dummy "
                     "buffer's offset moves neither trip")
    params = {
        "vdd_v": vdd,
        "c_lf_ff": c_lf * 1e15,
        "vhi_v": vhi,
        "vlo_v": vlo,
        "comparator_sigma_mv": math.hypot(preamp, latch) * 1e3,
        "buffer_sigma_mv": common * 1e3,
        "search_v": levels["search_v"],
        "mid_v": levels["mid_v"],
        "preset_tau_ns": slowest_preset(taus) * 1e9,
        "sampler_offset_ps": 0.5 * (offset_rise + offset_fall) * 1e12,
        "sampler_sigma_ps": sampler_sigma(netlist, slopes_chain) * 1e12,
        "clkloss_ns": clkloss * 1e9,
        "regulator_start_ns": start_time * 1e9,
        "vreg_v": vreg_lock,
        "delay_per_vdd": drift,
    }
    notes += [
        f"comparator decisions turn over {vhi_width * 1e3:.1f} mV (VHI) and "
        f"{vlo_width * 1e3:.1f} mV (VLO) of the {STAIR_STEP * 1e3:.0f} mV staircase; each "
        "trip level is the middle",
        f"sampling instant for rising taps {offset_rise * 1e12:.2f} ps, falling taps "
        f"{offset_fall * 1e12:.2f} ps; sampler_offset_ps is their mean",
        "preset time constants: " + ", ".join(
            f"{'search' if fastsel else 'mid'} {tau * 1e9:.3f} ns" for fastsel, _, tau in taus)
        + "; preset_tau_ns is the larger",
        f"VCTRL slope before and under the {CLF_CURRENT * 1e6:.1f} uA step: "
        f"{slopes[0] * 1e-6:.4f} and {slopes[1] * 1e-6:.4f} mV/ns",
        f"delay_per_vdd on band {SUPPLY_BAND} at the search level, "
        f"{SUPPLY_FREQUENCY / 1e9:.1f} GHz: "
        f"{low * 1e12:.2f} ps at {vdd * (1 - SUPPLY_STEP):.4f} V (VREG {vreg_low:.4f} V), "
        f"{high * 1e12:.2f} ps at {vdd * (1 + SUPPLY_STEP):.4f} V (VREG {vreg_high:.4f} V)",
        f"regulator start-up into {load:.1f} ohm, which draws the line's {current * 1e3:.3f} mA "
        f"(band {SUPPLY_BAND}, search level, {SUPPLY_FREQUENCY / 1e9:.1f} GHz) at VREG",
    ]
    write_params(os.path.join(out, "params.txt"), corner, params, notes)
    write_detector(os.path.join(out, "detector.txt"), corner, detector_table, [
        f"VCTRL held at {', '.join(f'{level * vdd:.4f}' for level in detector_levels)} V; "
        "each point armed as the controller arms the detector",
        "a point below 0.3 T is also written one period later, since both give the detector "
        "the same edges"])
    write_line(os.path.join(out, "line.txt"), corner, line_rows, [
        f"measured on dll_core through benches/linemeasure.py at {line_frequency / 1e9:.1f} GHz, "
        f"{LINE_READS} read a level",
        "the pump and the false-lock detector's CKDIV-domain register are left out of that "
        "run; VCTRL is forced, and neither has a device on a tap or on VREG"])
    return sum(runs.seconds.values()), dict(runs.seconds)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner",
                        help="write the header and netlist for a hand run at this corner")
    parser.add_argument("--folder", help="run folder of a hand run")
    parser.add_argument("--out", help="table folder (default: tables in the run folder)")
    options = parser.parse_args()
    if options.corner:
        folder = options.folder or os.path.join(os.environ.get("TMPDIR", "/tmp"), "ramtine-runs",
                                                "characterise", options.corner)
        hand_environment(options.corner, folder)
    corner, vdd, folder = environment()
    out = options.out or os.path.join(folder, "tables")
    cpu, seconds = characterise(out, corner, vdd, folder)
    for name, value in seconds.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lm.MeasureError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
