#!/usr/bin/env python3
"""Closed loop on transistors at one corner: band choice on the core, then settle and hold."""

import argparse
import os
import resource
import subprocess
import sys
import time as clock
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corners  # noqa: E402
import loopmeasure as lm  # noqa: E402
import pumpstart  # noqa: E402
import spicerun  # noqa: E402
import window  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# input frequency of each corner's run, the crossings included
FREQUENCY = {"tt": 4.0e9, "ss_hot": 4.0e9, "ff_cold": 3.2e9, "ss_cold": 4.0e9, "ff_hot": 3.2e9,
             "ss_passives_low": 4.0e9, "ff_passives_high": 3.2e9}
INPUT_RANGE = (3.2e9, 4.0e9)

# input clock
CLOCK_DELAY = 100e-12
CLOCK_EDGE = 25e-12
DUTY = 0.5
DUTY_RANGE = (0.3, 0.7)

START_ERROR = 10e-12
SETTLE = 20e-9
HOLD_CYCLES = 32
SEARCH_CYCLES = 5
# 125 steps a cycle at 4 GHz: on a 3 ns stretch of the tt loop, 1 ps moved the error by 0.12 ps
STEP = 2e-12

# start of the closed loop: the core powered up from 0 V with the input held low, left
# to settle, then its operating point solved from there
# ngspice's own search for the core's operating point needed source stepping at tt, has
# failed at some corners and starts, and left the pump comparators' latches balanced.
# Steps much longer than 2 ps across a latch or dynamic node that flips ran the devices
# into NaN, and every retry down to 1e-21 s then failed the same way, so the settling run
# goes on from its last point in short steps wherever it stops.
RAMP = 1e-9
QUIET = 0.25e-9
RAMP_STEPS = (STEP, 1e-12)
# over ten time constants of the slowest nodes, the regulator's reference filter and the
# window thresholds (30 to 46 ns); gear damps the fast nodes on long steps
SETTLE_SPAN = 500e-9
SETTLE_STEP = 5e-9
SETTLE_OPTIONS = ".options" + spicerun.SOLVER + " method=gear rshunt=1e9"
EVENT_SPAN = 2e-9
EVENT_STEPS = (10e-12, STEP)
MAX_EVENTS = 20
VREG_START = 0.88

# slow-edge point: lock at this share of the control window, 0 at VLO and 1 at VHI
SLOW_EDGE_SHARE = 0.15
SLOW_EDGE_LIMIT = 0.35

# controller's view of FLD, VHI and VLO: the level 10 ps before each CKDIV rising edge
SETUP = 10e-12
CKDIV_RATIO = 8

# preset levels must sit where the window fractions put them, as the pump's own bench holds them
PRESET_TOLERANCE = 10e-3

PI_CODE = {"SELE0": 1, "SELO0": 1}

# model comparison: the settling fit opens 2 ns after the start, once the detector is armed,
# and closes at a tenth of its first distance from the settled error or at 0.3 ps
MODEL = os.path.join(ROOT, "build", "model", "ramtine_model")
STEPFIT = os.path.join(ROOT, "benches", "stepfit.py")
FIT_BEGIN = 2e-9
FIT_FLOOR = 0.3e-12
FIT_SHARE = 0.1

PROBES = ["v(xcore.p0)", "v(xcore.p8d)", "v(xcore.p8)", "v(xcore.vctrl)", "v(xcore.vreg)",
          "i(vdd)"]
FLAGS = ["v(ckdiv)", "v(vhi)", "v(vlo)"] + [f"v(fld{k})" for k in range(1, 9)]
PUMP = "xcore.xpump"


def hand_environment(corner, folder):
    """Header and netlist for a run by hand, from the corner table that benches/ngrun uses too."""
    try:
        text = corners.header(corner)
        vdd = corners.corners()[corner][1]
    except corners.CornerError as error:
        raise lm.MeasureError(str(error)) from error
    with open(os.path.join(ROOT, "signoff", "ramtine.toml"), "rb") as handle:
        library = tomllib.load(handle)["library"]
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(text)
    netlist = os.path.join(folder, "blocks.sp")
    with open(netlist, "w") as handle:
        for cell in library["cells"]:
            with open(os.path.join(ROOT, library["schematic"].format(cell=cell))) as source:
                handle.write(source.read() + "\n")
    os.environ.update({"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": header,
                       "SIGNOFF_NETLIST": netlist, "SIGNOFF_CORNER": corner,
                       "SIGNOFF_VDD": f"{vdd}"})


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise lm.MeasureError("not set: " + " ".join(missing))
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in FREQUENCY:
        raise lm.MeasureError(f"no input frequency for corner {corner}")
    return corner, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"]


def controls(vdd, band, en, preset, fastsel, ramp=None):
    """Control sources at their levels, or rising from 0 V over ramp seconds."""
    levels = {"EN": en, "PRESET": preset, "FASTSEL": fastsel, "REGEN": 1, "REGFAST": 0}
    for bit in range(3):
        levels[f"BAND{bit}"] = (band >> bit) & 1
    for index in range(4):
        levels[f"SELE{index}"] = PI_CODE.get(f"SELE{index}", 0)
        levels[f"SELO{index}"] = PI_CODE.get(f"SELO{index}", 0)
    for index in range(1, 17):
        levels[f"W{index}"] = 0
    return "".join(f"v{name.lower()} {name.lower()} 0 {rising(vdd * level, ramp)}\n"
                   for name, level in levels.items())


def rising(level, ramp):
    return f"{level:g}" if ramp is None or level == 0 else f"pwl(0 0 {ramp:g} {level:.6g})"


def clock_source(vdd, period, duty=DUTY):
    """The input clock, high for duty of each period between its half-swing points."""
    width = high_time(period, duty) - CLOCK_EDGE
    return (f"vck src 0 pulse(0 {vdd:g} {CLOCK_DELAY:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
            f"{width:.6g} {period:.6g})\n")


def high_time(period, duty):
    if not DUTY_RANGE[0] <= duty <= DUTY_RANGE[1]:
        raise lm.MeasureError(f"a duty of {duty:g} lies outside {DUTY_RANGE[0]:g} to "
                              f"{DUTY_RANGE[1]:g}")
    return duty * period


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

# A 1 Gohm shunt on every node lets the core's operating point converge; without it the op
# failed at some stop times, since ngspice's stepping depends on them. Source stepping alone
# finds it, and gmin stepping comes only where that fails (spicerun.SOURCE_STEPPING).
OPTIONS = ".options" + spicerun.SOLVER + " method=trap rshunt=1e9" + spicerun.SOURCE_STEPPING


def deck(title, period, vdd, control_lines, stop, probes, extra="", regulator_ic=True,
         duty=DUTY, options=OPTIONS):
    vreg = f".ic v(xcore.vreg)={{{VREG_START}*vdd}}" if regulator_ic else ""
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/dll_core.sp

vdd vdd 0 {vdd:g}
{clock_source(vdd, period, duty)}rsrc src ckin 50
cpad ckin 0 60f

{control_lines}
{CORE}
{LOADS}
* VREG starts at its regulated level: at 105 C the unloaded regulator sits 5.7% high, and
* the 300 pF decoupling would take longer than a search run to pull it back once the line
* loads it.
{vreg}
{extra}
{options}
.tran 1e-12 {stop:.6g} 0 {STEP:g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt {' '.join(probes)}
.endc
.end
"""


def start_deck(title, supply, control_lines, held, extra, options, analysis):
    sources = "".join(f"vheld{index} {node} 0 {level}\n"
                      for index, (node, level) in enumerate(sorted(held.items())))
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/dll_core.sp

vdd vdd 0 {supply}
vck src 0 0
rsrc src ckin 50
cpad ckin 0 60f

{control_lines}
{CORE}
{LOADS}
* nodes the closed loop starts from a level of its own
{sources}
{extra}
{options}
{analysis}
.control
set wr_singlescale
set wr_vecnames
run
wrdata state.txt all
.endc
.end
"""


def settled_start(folder, vdd, period, duty, control_levels, held):
    """Every node's level at the start of the closed loop, whose deck holds the nodes in
    held at their levels, with the input held low until its first edge.

    A run powers the core up from 0 V, the core is left to settle from there, and the
    closed loop's operating point is then solved from the settled levels. When that does
    not converge directly, the settled levels themselves are the start.
    Returns (levels, CPU seconds).
    """
    corner = os.environ["SIGNOFF_CORNER"]
    ramped = {node: rising(level, RAMP) for node, level in held.items()}
    stop = RAMP + QUIET
    texts = [(step, start_deck(f"Ramtine closed loop start, power-up, {corner}",
                               rising(vdd, RAMP), controls(vdd, *control_levels, ramp=RAMP),
                               ramped, "", OPTIONS,
                               f".tran 1e-12 {stop:.6g} {stop - step:.6g} {step:g}"))
             for step in RAMP_STEPS]
    place, seconds = run_steps(folder, "loop_power", texts)
    _, state = lm.final_state(os.path.join(folder, place, "state.txt"))
    state, more = settle(folder, vdd, control_levels, held, state)
    seconds += more

    guess = initial_conditions(held) + "".join(
        f".nodeset v({node})={value:.6g}\n" for node, value in sorted(state.items())
        if node not in driven(held))
    text = deck(f"Ramtine closed loop start, operating point, {corner}", period, vdd,
                controls(vdd, *control_levels), STEP, PROBES, extra=guess, regulator_ic=False,
                duty=duty, options=OPTIONS + " srcsteps=0")
    before = child_cpu()
    try:
        output, _ = spicerun.run(folder, "loop_op", text, gmin_fallback=False)
        fallback = [line for line in output.splitlines()
                    if "stepping" in line.lower() or "transient op" in line.lower()]
        if not fallback:
            return lm.operating_point(output), seconds + child_cpu() - before
        reason = fallback[0].strip()
    except lm.MeasureError as error:
        reason = str(error)
    print(f"loop: no operating point straight from the settled levels ({reason}), so the "
          "closed loop starts from them", file=sys.stderr)
    return state, seconds + child_cpu() - before


def settle(folder, vdd, control_levels, held, state):
    """Levels after SETTLE_SPAN from state, with the nodes in held forced.

    The run takes long steps, and where it stops on its time step, which is where a
    latch or a dynamic node left by the power-up flips, it goes on from its last point
    at EVENT_STEPS for EVENT_SPAN before long steps again. Returns (levels, CPU seconds).
    """
    corner = os.environ["SIGNOFF_CORNER"]
    fixed = {node: f"{level:.6g}" for node, level in held.items()}

    def text(title, span, step, tstart):
        return start_deck(f"Ramtine closed loop start, {title}, {corner}", f"{vdd:g}",
                          controls(vdd, *control_levels), fixed,
                          initial_conditions(state, driven(held)), SETTLE_OPTIONS,
                          f".tran {step:g} {span:.6g} {tstart:.6g} {step:g}")

    elapsed, seconds = 0.0, 0.0
    for event in range(MAX_EVENTS + 1):
        name = "loop_settle" if event == 0 else f"loop_settle_{event}"
        before = child_cpu()
        try:
            spicerun.run(folder, name, text("settling", SETTLE_SPAN - elapsed, SETTLE_STEP, 0))
        except lm.MeasureError as error:
            seconds += child_cpu() - before
            if "timestep too small" not in str(error).lower():
                raise
            # a run that stopped on its first steps has no point to go on from
            try:
                reached, state = lm.final_state(os.path.join(folder, name, "state.txt"))
                elapsed += reached
            except lm.MeasureError:
                pass
            texts = [(step, text("settling step by step", EVENT_SPAN, step, EVENT_SPAN - step))
                     for step in EVENT_STEPS]
            place, more = run_steps(folder, f"loop_event_{event + 1}", texts)
            seconds += more
            elapsed += EVENT_SPAN
            _, state = lm.final_state(os.path.join(folder, place, "state.txt"))
            print(f"loop: {name} stopped on its time step, so {place} took "
                  f"{EVENT_SPAN * 1e9:g} ns in short steps", file=sys.stderr)
            continue
        seconds += child_cpu() - before
        _, state = lm.final_state(os.path.join(folder, name, "state.txt"))
        return state, seconds
    raise lm.MeasureError(f"the settling run stopped on its time step {MAX_EVENTS + 1} times")


def run_steps(folder, name, texts):
    """Run (step, deck) pairs in turn until one finishes, the next only after a stop on
    the time step, each in a folder named after its step. Returns (folder, CPU seconds)."""
    seconds = 0.0
    for attempt, (step, text) in enumerate(texts):
        place = name if attempt == 0 else f"{name}_{step * 1e12:g}ps"
        before = child_cpu()
        try:
            spicerun.run(folder, place, text)
        except lm.MeasureError as error:
            seconds += child_cpu() - before
            if "timestep too small" not in str(error).lower() or attempt == len(texts) - 1:
                raise
            print(f"loop: {place} stopped on its time step, run again", file=sys.stderr)
            continue
        return place, seconds + child_cpu() - before
    raise lm.MeasureError(f"{name}: no deck to run")


def driven(held):
    """Nodes the bench's own sources set: supply, input source, controls and held nodes."""
    names = {"vdd", "src"} | {line.split()[1] for line in controls(0, 0, 0, 0, 0).splitlines()}
    return names | set(held)


def initial_conditions(levels, leave=()):
    return "".join(f".ic v({node})={value:.6g}\n" for node, value in sorted(levels.items())
                   if node not in leave)


def simulate(folder, name, text, probes):
    """Run one deck in its own folder and return its table and CPU seconds."""
    _, seconds = spicerun.run(folder, name, text)
    table = lm.read_table(os.path.join(folder, name, "out.txt"), ["time"] + probes)
    return table, seconds


def edges(table, tap="p8d"):
    """Rising edges of P0 and of the line's end, P8D at the detector or P8 at the taps."""
    swing = max(table["v(xcore.p0)"])
    if swing < 0.2:
        raise lm.MeasureError("P0 never rises")
    time = table["time"]
    p0 = lm.crossings(time, table["v(xcore.p0)"], swing / 2)
    end = lm.crossings(time, table[f"v(xcore.{tap})"], swing / 2)
    return p0, end


def window_share(vctrl, vdd):
    """Place of a VCTRL level in the control window: 0 at VLO, the slow edge, 1 at VHI."""
    low, high = window.LOW * vdd, window.HIGH * vdd
    return (vctrl - low) / (high - low)


def slow_edge_level(vdd):
    return (window.LOW + SLOW_EDGE_SHARE * (window.HIGH - window.LOW)) * vdd


def nearest_band(delays, preferred, span=INPUT_RANGE):
    """The band whose delay, taken as the input period, gives a frequency inside span and
    nearest preferred (the lower band on a tie). delays maps band to delay in seconds."""
    low, high = span
    inside = {}
    for band, delay in delays.items():
        if not delay > 0:
            raise lm.MeasureError(f"band {band} has a delay of {delay:g} s")
        frequency = 1.0 / delay
        if low * (1 - 1e-9) <= frequency <= high * (1 + 1e-9):
            inside[band] = frequency
    if not inside:
        found = ", ".join(f"band {band} {1e-9 / delay:.3f} GHz"
                          for band, delay in sorted(delays.items()))
        raise lm.MeasureError(f"no band locks inside {low / 1e9:g} to {high / 1e9:g} GHz "
                              f"at the slow-edge level ({found or 'no band measured'})")
    return min(inside, key=lambda band: (abs(inside[band] - preferred), band))


def slow_edge_band(delay_at, first, preferred, span=INPUT_RANGE, bands=8):
    """Band and input period that put lock at the slow-edge level, from delay_at(band), the
    line delay of a band with VCTRL forced at that level.

    Bands are measured from first toward the preferred frequency (a higher band is slower)
    until the frequency passes it or the bands run out. Returns (band, period, delays).
    """
    delays = {first: delay_at(first)}
    side = 1.0 / delays[first] - preferred
    if side:
        step = -1 if side < 0 else 1
        band = first + step
        while 0 <= band < bands:
            delays[band] = delay_at(band)
            if (1.0 / delays[band] - preferred) * side <= 0:
                break
            band += step
    chosen = nearest_band(delays, preferred, span)
    return chosen, delays[chosen], delays


def model_comparison(folder, corner, vdd, period, band, start, vctrl_lock, errors_path,
                     settle_start, cycles, reference_levels):
    """The model's step run from the transistor loop's band and start, both settling time
    constants over one span, and model_error_pct. None when the model or its fit is not built.
    reference_levels are the pump reference's settled levels at this period.

    Returns (span, tau_model, tau_transistor, model_error_pct, costs), costs holding the CPU
    and wall seconds of the reduced characterisation and of the model's run."""
    missing = [os.path.relpath(path, ROOT) for path in (MODEL, STEPFIT) if not os.path.exists(path)]
    if missing:
        print(f"loop: no model comparison, {' and '.join(missing)} not built", file=sys.stderr)
        return None
    import stepfit

    tables = os.path.join(folder, "model_tables")
    began = clock.monotonic()
    seconds = stepfit.reduced_tables(tables, corner, vdd, os.path.join(folder, "model_runs"),
                                     band, 1.0 / period, vctrl_lock,
                                     pumpstart.reference_ic(reference_levels, "xcp"))
    costs = {"cpu_reduced_s": seconds, "wall_reduced_s": clock.monotonic() - began}

    # the pool's workers are reaped by now, so the children's time from here is the model's
    trajectory = os.path.join(folder, "model_step.txt")
    command = [MODEL, "step", tables, "--freq", f"{1e-9 / period:.6g}", "--band", str(band),
               "--vctrl", f"{start:.6f}", "--cycles", str(cycles), "--out", trajectory]
    before = child_cpu()
    began = clock.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    costs["wall_model_s"] = clock.monotonic() - began
    costs["cpu_model_s"] = child_cpu() - before
    if result.returncode:
        raise lm.MeasureError(f"ramtine_model step exit {result.returncode}: "
                              f"{result.stderr.strip()}")
    model_rows = stepfit.read_rows(trajectory)
    transistor_rows = stepfit.read_rows(errors_path)
    settled = stepfit.settled_value(transistor_rows, settle_start)
    span = lm.fit_span(transistor_rows, settled, FIT_BEGIN, FIT_FLOOR, FIT_SHARE)
    tau_model, tau_transistor, error = stepfit.compare(model_rows, transistor_rows, *span,
                                                       settle_start)
    return span, tau_model, tau_transistor, error, costs


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def duty_value(text):
    try:
        duty = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not DUTY_RANGE[0] <= duty <= DUTY_RANGE[1]:
        raise argparse.ArgumentTypeError(f"{duty:g} lies outside {DUTY_RANGE[0]:g} to "
                                         f"{DUTY_RANGE[1]:g}")
    return duty


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="write the header and netlist for a hand run at this corner")
    parser.add_argument("--folder", help="run folder of a hand run")
    parser.add_argument("--duty", type=duty_value, default=DUTY,
                        help="share of the period the input clock is high (default 0.5)")
    parser.add_argument("--slow-edge", action="store_true",
                        help="lock near the window's slow edge, in a band and at an input "
                             "frequency chosen for it")
    options = parser.parse_args()
    if options.corner:
        folder = options.folder or os.path.join(os.environ.get("TMPDIR", "/tmp"), "ramtine-runs",
                                                "loop", options.corner)
        hand_environment(options.corner, folder)
    corner, vdd, folder = environment()
    duty = options.duty
    period = 1.0 / FREQUENCY[corner]
    low, high = window.LOW * vdd, window.HIGH * vdd
    cpu = 0.0

    # band search at the pump's search level, as the controller runs it
    began = clock.monotonic()
    measured = {}

    def line_delay(band, fastsel):
        nonlocal cpu
        if (band, fastsel) not in measured:
            name = f"line_b{band}_{'search' if fastsel else 'mid'}"
            text = deck(f"Ramtine line delay, band {band}, {corner}", period, vdd,
                        controls(vdd, band, en=0, preset=1, fastsel=fastsel),
                        SEARCH_CYCLES * period + 100e-12, PROBES, duty=duty)
            table, seconds = simulate(folder, name, text, PROBES)
            cpu += seconds
            delays = lm.line_delays(*edges(table))
            span = [v for t, v in zip(table["time"], table["v(xcore.vctrl)"])
                    if t >= table["time"][-1] - 2 * period]
            level = sum(span) / len(span)
            target = (window.SEARCH if fastsel else window.MID) * vdd
            lm.check_preset(name, level, target, PRESET_TOLERANCE)
            measured[(band, fastsel)] = (level, sum(delays[-2:]) / 2)
        return measured[(band, fastsel)][1]

    forced = {}

    def forced_delay(band, level):
        nonlocal cpu
        if (band, level) not in forced:
            name = f"line_b{band}_{level * 1e3:.0f}mv"
            text = deck(f"Ramtine line delay, band {band}, VCTRL forced, {corner}", period, vdd,
                        controls(vdd, band, en=0, preset=0, fastsel=0),
                        SEARCH_CYCLES * period + 100e-12, PROBES,
                        extra=f"vforce xcore.vctrl 0 {level:.6f}", duty=duty)
            table, seconds = simulate(folder, name, text, PROBES)
            cpu += seconds
            delays = lm.line_delays(*edges(table))
            forced[(band, level)] = sum(delays[-2:]) / 2
        return forced[(band, level)]

    band = lm.band_search(lambda code: line_delay(code, 1), period)
    if band is not None:
        line_delay(band, 0)
    for (code, fastsel), (_, delay) in sorted(measured.items()):
        print(f"line_b{code}_{'search' if fastsel else 'mid'}_ps = {delay * 1e12:.2f}")
    if band is None:
        print("cal_fail = 1")
        print("locked = 0")
        print(f"cpu_s = {cpu:.0f}")
        return 0
    points = [measured[(band, 1)], measured[(band, 0)]]
    print(f"search_preset_v = {points[0][0]:.4f}")
    print(f"mid_preset_v = {points[1][0]:.4f}")

    # slow-edge point: the band and period that put lock at the slow-edge level
    if options.slow_edge:
        target = slow_edge_level(vdd)
        band, period, delays = slow_edge_band(lambda code: forced_delay(code, target), band,
                                              FREQUENCY[corner])
        print(f"slow_edge_level_v = {target:.4f}")
        for code, delay in sorted(delays.items()):
            print(f"line_b{code}_slow_edge_ps = {delay * 1e12:.2f}")
        points = [(low, forced_delay(band, low)), (target, period)]
        print(f"line_b{band}_vlo_ps = {points[0][1] * 1e12:.2f}")

    # start within START_ERROR of lock, on the slow side
    start = lm.interpolate_control(points, period + START_ERROR)
    start = min(max(start, low), high)
    print(f"slow_edge = {int(options.slow_edge)}")
    print(f"frequency_ghz = {1e-9 / period:.4f}")
    if duty != DUTY:
        print(f"duty = {duty:g}")
    print(f"band = {band}")
    print(f"vctrl_start_v = {start:.4f}")

    # starting point of the closed loop
    # The pump's switched-capacitor reference runs through the whole calibration before the
    # release, but from its DC point it takes tens of ns to build up I_CP, so it starts at
    # the level of a run of the pump alone at this corner and input frequency. The model
    # comparison's pump decks start from the same levels.
    reference_levels, cpu_start = pumpstart.reference_run(folder, vdd, period)
    held = lm.voltage_settings(pumpstart.reference_ic(reference_levels, PUMP))
    held.update({"xcore.vctrl": start, "xcore.vreg": VREG_START * vdd})
    loop_levels = (band, 1, 0, 0)
    levels, seconds = settled_start(folder, vdd, period, duty, loop_levels, held)
    cpu_start += seconds
    cpu += cpu_start
    cpu_search, wall_search = cpu, clock.monotonic() - began

    # closed loop: settle, then hold
    stop = SETTLE + HOLD_CYCLES * period + period
    text = deck(f"Ramtine closed loop, {corner}", period, vdd, controls(vdd, *loop_levels), stop,
                PROBES + FLAGS, extra=initial_conditions(levels, driven(held) - set(held)),
                regulator_ic=False, duty=duty)
    began = clock.monotonic()
    table, seconds = simulate(folder, "loop", text, PROBES + FLAGS)
    cpu += seconds
    cpu_closed, wall_closed = seconds, clock.monotonic() - began
    p0, p8d = edges(table)
    errors = lm.cycle_errors(p0, p8d, period)
    hold_start = errors[-HOLD_CYCLES][0] - period
    hold_stop = errors[-1][0]
    time = table["time"]
    vctrl = [v for t, v in zip(time, table["v(xcore.vctrl)"]) if t >= hold_start]
    vreg = [v for t, v in zip(time, table["v(xcore.vreg)"]) if t >= hold_start]
    settled, static, spread, worst = lm.lock_decision(errors, vctrl, period, (low, high),
                                                      HOLD_CYCLES)
    vctrl_lock = sum(vctrl) / len(vctrl)

    # same hold read at P8, the interpolator's and samplers' side of c8
    tap_errors = lm.cycle_errors(p0, edges(table, "p8")[1], period)
    _, tap_static, _, _ = lm.lock_decision(tap_errors, vctrl, period, (low, high), HOLD_CYCLES)
    supply = [-current for current in table["i(vdd)"]]
    power = lm.average_power(time, supply, vdd, hold_start, hold_stop)

    # FLD pattern and window flags as the controller clocks them in
    hold = lm.hold_flags(table, vdd, hold_start, hold_stop, SETUP, CKDIV_RATIO * period)
    for sample in hold.samples:
        print(f"hold edge {sample.time * 1e9:.3f} ns: FLD1..8 {sample.taps_text()}, "
              f"VHI {sample.level_text(sample.vhi)}, VLO {sample.level_text(sample.vlo)}",
              file=sys.stderr)
    locked = settled and hold.passed()

    errors_path = os.path.join(folder, "loop_errors.csv")
    with open(errors_path, "w") as handle:
        handle.write("time_ns,error_ps,vctrl_v\n")
        index = 0
        for moment, error in errors:
            while index + 1 < len(time) and time[index + 1] <= moment:
                index += 1
            handle.write(f"{moment * 1e9:.4f},{error * 1e12:.3f},"
                         f"{table['v(xcore.vctrl)'][index]:.5f}\n")

    share = window_share(vctrl_lock, vdd)
    print(f"settled = {int(settled)}")
    print(f"hold_edges = {hold.count}")
    print(f"fld_lock_edges = {hold.pattern_passes}")
    print(f"window_low_edges = {hold.window_passes}")
    print(f"locked = {int(locked)}")
    print(f"static_error_ps = {abs(static) * 1e12:.3f}")
    print(f"static_error_signed_ps = {static * 1e12:.3f}")
    print(f"tap_static_error_signed_ps = {tap_static * 1e12:.3f}")
    print(f"error_pp_ps = {spread * 1e12:.3f}")
    print(f"worst_error_ps = {worst * 1e12:.3f}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"vctrl_window_share = {share:.3f}")
    print(f"vreg_v = {sum(vreg) / len(vreg):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"span_ns = {stop * 1e9:.3f}")
    print(f"cycles = {len(errors)}")
    print(f"cpu_search_s = {cpu_search:.1f}")
    print(f"cpu_start_s = {cpu_start:.1f}")
    print(f"wall_search_s = {wall_search:.1f}")
    print(f"cpu_transistor_s = {cpu_closed:.1f}")
    print(f"wall_transistor_s = {wall_closed:.1f}")
    print(f"cpu_loop_s = {cpu:.0f}")
    sys.stdout.flush()
    if options.slow_edge and share > SLOW_EDGE_LIMIT:
        print(f"loop: lock sits at {share:.3f} of the window, not near its slow edge "
              f"(at most {SLOW_EDGE_LIMIT})", file=sys.stderr)
        print(f"cpu_s = {cpu:.0f}")
        return 1

    # model on the same start
    # A comparison that fails leaves model_error_pct out, so its row fails as unmeasured,
    # while the transistor figures above still stand.
    try:
        comparison = model_comparison(folder, corner, vdd, period, band, start, vctrl_lock,
                                      errors_path, hold_start, len(errors), reference_levels)
    except lm.MeasureError as error:
        print(f"loop: model comparison failed: {error}", file=sys.stderr)
        comparison = None
    if comparison:
        (fit_start, fit_stop), tau_model, tau_transistor, error, costs = comparison
        cpu += costs["cpu_reduced_s"] + costs["cpu_model_s"]
        print(f"fit_start_ns = {fit_start * 1e9:.3f}")
        print(f"fit_stop_ns = {fit_stop * 1e9:.3f}")
        print(f"tau_transistor_ns = {tau_transistor * 1e9:.3f}")
        print(f"tau_model_ns = {tau_model * 1e9:.3f}")
        print(f"model_error_pct = {error:.2f}")
        for name in ("cpu_reduced_s", "wall_reduced_s"):
            print(f"{name} = {costs[name]:.1f}")
        for name in ("cpu_model_s", "wall_model_s"):
            print(f"{name} = {costs[name]:.4f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lm.MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
