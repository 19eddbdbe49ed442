#!/usr/bin/env python3
"""Interpolator linearity over all 128 codes, on tap edges read from the line at its own lock point."""

import argparse
import os
import resource
import sys
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_mc  # noqa: E402
import linemeasure  # noqa: E402
import loop  # noqa: E402
import loopmeasure as lm  # noqa: E402
import pd_cp_mismatch  # noqa: E402
import pimeasure as pm  # noqa: E402
import spicerun  # noqa: E402
import window  # noqa: E402

FREQUENCIES = (3.2e9, 4.0e9)
# ngspice runs at a time; sign-off runs eight bench-corners side by side
WORKERS = 2
SUPPLY_CASE = "4g0_lock"
CPU_LIMIT = 600.0

# Tap sets: the lock, and the lock stretched so that P8D - P0 = T + e and T - e for the
# static phase error that the specification allows. The lock is walked over all 128
# codes. A stretch widens the segments from P1 to P8 by only e/T (2% at 5 ps) but
# changes the wrap from P8 round to P1 by 7e/8, so a stretched case walks only the codes
# around the wrap (WRAP_CHUNK) and takes the others from the lock's walk, moved with
# their taps (pimeasure.stretched_delays). The codes that both give, either side of the
# wrap, are compared and printed as model_ps. --all-cases also walks the stretched cases
# in full and prints how far that lies from the bench's own figures.
STATIC_ERROR = 5e-12
WRAP_CHUNK = (108, 4)

# Core runs. One run reads every band at the search level at BAND_FREQUENCY, and the
# other frequency reads its chosen band and the next slower one again at its own period,
# since the search-level delay moves by up to 1.1% between the two (band 7, tt). The lock
# search adds two levels between the search level and VLO, and the edges are read in one
# more run at the level interpolated to P8D - P0 = T. The residual left there (within
# LOCK_TOLERANCE) is taken out by the same uniform stretch that makes the static-error set.
BAND_FREQUENCY = 4.0e9
LOCK_SHARES = (0.5, 1.0)
LOCK_TOLERANCE = 1.5e-12
LOCK_RUNS = 3
STEPS_PER_CYCLE = (linemeasure.STEPS_PER_CYCLE, linemeasure.FINE_STEPS_PER_CYCLE, 200)
EDGE_STEPS_PER_CYCLE = (200, 300)
EDGE_SETTLE_CYCLES = 3
EDGE_READ_CYCLES = 2
DETECTOR_TAP = "p8d"
FRONT_ENDS = [f"v(xcore.xline.y{k})" for k in range(1, pm.TAPS + 1)]

# Interpolator runs. Each state of the walk holds for STATE_CYCLES periods and is read on
# its last CKSAMP edge, at least one period after the change; the first edge after a
# change reads up to 0.3 ps off the settled one at tt. Changes fall on the phase of P0,
# as the controller steps on CKDIV, which is divided from the same input, so over the
# walk a change meets every phase of CKSAMP. Chunks start mid-segment, and a chunk's
# first state only settles the run (its code is read where the chunk before it ends).
STATE_CYCLES = 2
WARM_CYCLES = 3
CHUNK_STARTS = (8, 40, 72, 104)
# time points a period, and the finer one a run that stops on its time step goes on to;
# 100 a period moves the CKSAMP edges by 0.25 ps at most against 200 (tt, 4.0 GHz)
STEPS = (100, 200)
# 3.125 ps at 3.2 GHz stopped on its time step at the tap sources' edges (tt)
LONGEST_STEP = 2.5e-12
CONTROL_RAMP = 20e-12

# front-end output impedance: the 24-fin inverter of the tap front end passes about
# 0.75 mA at half swing (tt)
SOURCE_RESISTANCE = 400

# supply sensitivity at one mid-segment code, VREG held
SUPPLY_CODE = 8
SUPPLY_STEP = 10e-3
SUPPLY_CYCLES = 6
SUPPLY_STEPS = (400, 800)

# a frequency whose run stopped on its time step starts its later runs at the finer step
_fine = {}


def core_deck(title, vdd, period, segments, vreg, columns, steps):
    """linemeasure's line deck over the segments, with VREG started at vreg and the given
    columns written."""
    spans = [(segment.step, segment.ready, segment.end) for segment in segments]
    order = [(segment.band, index) for index, segment in enumerate(segments)]
    sources = linemeasure.control_sources(vdd, [segment.vctrl for segment in segments],
                                          order, spans)
    stop = segments[-1].end + period / 4
    text = linemeasure.deck(title, vdd, period, sources, stop, linemeasure.circuit(), steps)
    replaced = text
    for old, new in ((".ic v(xcore.vreg)={0.88*vdd}", f".ic v(xcore.vreg)={vreg:.4f}"),
                     ("wrdata out.txt " + " ".join(linemeasure.COLUMNS[1:]),
                      "wrdata out.txt " + " ".join(columns[1:]))):
        if replaced.count(old) != 1:
            raise lm.MeasureError(f"the line deck has no single line '{old}'")
        replaced = replaced.replace(old, new)
    return replaced


def core_run(folder, name, vdd, frequency, segments, vreg, front_ends=False):
    """One run of dll_core over the segments. Returns its table, the rising edges of P0..P8
    and P8D, and the mean VREG over the last period."""
    period = 1.0 / frequency
    columns = line_mc.columns(DETECTOR_TAP) + (FRONT_ENDS if front_ends else [])
    if front_ends:
        steps = EDGE_STEPS_PER_CYCLE
    else:
        steps = STEPS_PER_CYCLE[_fine.get(frequency, 0):]
    title = f"Ramtine line for the interpolator bench, {frequency / 1e9:.1f} GHz"
    texts = [core_deck(title, vdd, period, segments, vreg, columns, step) for step in steps]
    place, seconds = linemeasure.simulate(folder, name, texts)
    if not front_ends and place != name:
        _fine[frequency] = _fine.get(frequency, 0) + int(place.rsplit("fine", 1)[1])
    print(f"pi: {place}: {len(segments)} level(s), {seconds:.0f} CPU s", file=sys.stderr,
          flush=True)
    table = lm.read_table(os.path.join(folder, place, "out.txt"), columns)
    level = lm.average_power(table["time"], table["v(xcore.vreg)"], 1.0,
                             segments[-1].end - period, segments[-1].end)
    return table, line_mc.tap_edges(table, DETECTOR_TAP), level


def band_segments(bands, vdd, period):
    return line_mc.schedule([(band, window.SEARCH * vdd, "band") for band in bands], period)


def level_segments(band, levels, period, reads=()):
    plan = [(read_band, read_level, "band") for read_band, read_level in reads]
    plan += [(band, level, "band") for level in levels]
    return line_mc.schedule(plan, period)


def search_delays(folder, vdd, frequency, bands, vreg, name):
    """P8D - P0 of each band at the search level, in one run."""
    period = 1.0 / frequency
    segments = band_segments(bands, vdd, period)
    _, edges, level = core_run(folder, name, vdd, frequency, segments, vreg)
    return {segment.band: line_mc.readout(edges, segment, period)[0] for segment in segments}, level


def lock_level(points, target):
    """VCTRL at which the delay is target, from (vctrl, delay) points.

    The delay falls as VCTRL rises. Between the two points that bracket target the level
    comes from the parabola through them and the nearest third point, else from the
    straight line through the two points nearest target.
    """
    ordered = sorted(points)
    if len(ordered) < 2 or len({vctrl for vctrl, _ in ordered}) != len(ordered):
        raise lm.MeasureError("a lock search needs two distinct levels or more")
    for (v1, d1), (v2, d2) in zip(ordered, ordered[1:]):
        if d2 >= d1:
            raise lm.MeasureError(f"the line is not faster at {v2:.4f} V than at {v1:.4f} V")
    bracket = [index for index in range(len(ordered) - 1)
               if ordered[index][1] >= target >= ordered[index + 1][1]]
    if not bracket:
        near = sorted(ordered, key=lambda point: abs(point[1] - target))[:2]
        return lm.interpolate_control(near, target)

    index = bracket[0]
    (v1, d1), (v2, d2) = ordered[index], ordered[index + 1]
    others = [point for point in ordered if point not in ((v1, d1), (v2, d2))]
    if not others:
        return lm.interpolate_control([(v1, d1), (v2, d2)], target)
    v3, d3 = min(others, key=lambda point: min(abs(point[0] - v1), abs(point[0] - v2)))

    def parabola(v):
        return (d1 * (v - v2) * (v - v3) / ((v1 - v2) * (v1 - v3))
                + d2 * (v - v1) * (v - v3) / ((v2 - v1) * (v2 - v3))
                + d3 * (v - v1) * (v - v2) / ((v3 - v1) * (v3 - v2)) - target)

    low, high = v1, v2
    for _ in range(60):
        middle = 0.5 * (low + high)
        if parabola(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def read_taps(table, edges, segment, period, vreg):
    """Tap set averaged over the walks of P0..P8D that finish inside the segment."""
    walks = line_mc.walks(edges, segment.ready, segment.end)
    if not walks:
        raise lm.MeasureError(f"no whole walk of the taps at {segment.ready * 1e9:.3f} ns")
    return pm.mean_taps([pm.tap_set(table, period, walk[0], vreg) for walk in walks])


def lock(folder, vdd, frequency, search, vreg):
    """Band, VCTRL and tap set of the line locked at this frequency.

    search maps band to the delay at the search level, read at BAND_FREQUENCY.
    """
    period = 1.0 / frequency
    tag = f"{frequency / 1e9:.1f}".replace(".", "g")
    delays = dict(search)
    searched = window.SEARCH * vdd
    floor = window.LOW * vdd
    levels = [searched - share * (searched - floor) for share in LOCK_SHARES]
    for attempt in range(LOCK_RUNS):
        band, missing = line_mc.band_choice(delays, period)
        if band is None:
            raise lm.MeasureError(f"{tag}: band {missing} was not read")
        reads = [] if frequency == BAND_FREQUENCY else \
            [(read, searched) for read in (band, band + 1) if read < 8]
        segments = level_segments(band, levels, period, reads)
        _, edges, vreg = core_run(folder, f"lock_{tag}_{attempt}", vdd, frequency, segments,
                                  vreg)
        found = {}
        for segment in segments:
            found[(segment.band, segment.vctrl)] = line_mc.readout(edges, segment, period)[0]
        for read, level in reads:
            delays[read] = found[(read, level)]
        if line_mc.band_choice(delays, period)[0] == band:
            break
        print(f"pi: {tag}: band {band} does not hold at its own period, searched again",
              file=sys.stderr)
    else:
        raise lm.MeasureError(f"{tag}: no band holds after {LOCK_RUNS} runs")

    points = [(searched, delays[band])] + [(level, found[(band, level)]) for level in levels]
    for attempt in range(LOCK_RUNS):
        vctrl = lock_level(points, period)
        ready = line_mc.CLOCK_START + EDGE_SETTLE_CYCLES * period
        segment = line_mc.Segment(band, vctrl, "band", 0.0, ready,
                                  ready + EDGE_READ_CYCLES * period)
        table, edges, level = core_run(folder, f"edges_{tag}_{attempt}", vdd, frequency,
                                       [segment], vreg, front_ends=True)
        taps = read_taps(table, edges, segment, period, level)
        residual = taps.delay() - period
        if abs(residual) <= LOCK_TOLERANCE:
            return {"band": band, "vctrl": vctrl, "residual": residual, "vreg": level,
                    "taps": taps, "search": delays}
        points.append((vctrl, taps.delay()))
        vreg = level
    raise lm.MeasureError(f"{tag}: P8D - P0 still {residual * 1e12:+.2f} ps off T after "
                          f"{LOCK_RUNS} edge runs")


def interpolator_deck(title, vdd, vreg, band, taps, rows, stop, probes, samplers, steps):
    period = taps.period
    step = min(period / steps, LONGEST_STEP)
    band_sources = "".join(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):g}\n"
                           for bit in range(3))
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {samplers}

vdd vdd 0 {vdd:g}
* VREG held at the level the core run read
vreg vreg 0 {vreg:.4f}
{band_sources}
* front-end outputs from the core run's edges
{pm.tap_sources(taps, vreg, SOURCE_RESISTANCE)}
{pm.tap_drivers()}
xpi p1 p2 p3 p4 p5 p6 p7 p8 sele0 sele1 sele2 sele3 selo0 selo1 selo2 selo3
+ w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 band0 band1 band2 cksamp vdd vreg 0
+ interpolator
cwck cksamp 0 {{wire_c}}
{pm.sampler_load("cksamp")}
* code, stepped through the walk
{pm.pwl_sources(rows, vdd, stop, CONTROL_RAMP)}
.options{spicerun.SOLVER} method=trap rshunt=1e9
.tran {step:.4g} {stop:.6g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt {' '.join(probes)}
.endc
.end
"""


def interpolator_run(folder, name, texts, vdd, vreg=None):
    """Run one interpolator deck, at the finer step if it stops on its time step; return
    the CKSAMP rising and falling edges, the tap outputs' rising edges at half of vreg
    when it is given, and the CPU seconds."""
    place, seconds = linemeasure.simulate(folder, name, texts)
    rises, falls, outputs = pm.read_output(os.path.join(folder, place, "out.txt"), vdd, vreg)
    print(f"pi: {place}: {seconds:.0f} CPU s", file=sys.stderr, flush=True)
    return rises, falls, outputs, seconds


def chunk_runs(folder, vdd, case, chunk, samplers):
    """Deck, schedule and stop of one chunk of one case's walk."""
    taps = case["taps"]
    period = taps.period
    begin = WARM_CYCLES * period
    rows, stop = pm.schedule(chunk, period, begin, STATE_CYCLES)
    title = (f"Ramtine interpolator walk, {case['tag']}, codes {chunk[0].code} to "
             f"{chunk[-1].code}")
    texts = [interpolator_deck(title, vdd, case["vreg"], case["band"], taps, rows, stop,
                               ["v(cksamp)"], samplers, steps) for steps in STEPS]
    return texts, rows, stop


def chunk_figures(period, rows, stop, rises, falls):
    """Glitches, code delays, select shift and steps back of one chunk of a walk.

    The steps are taken between the codes the chunk reads after its first, each brought
    within half a period, and a step of zero or less is a step back (from code, to code,
    step).
    """
    found = pm.glitches(rises, falls, rows[0][0], stop, period)
    delays = pm.state_delays(rows, stop, rises, 0.0, period)
    codes, shift = pm.code_delays(rows, delays, period)
    order = []
    for _, state in rows:
        if not order or order[-1] != state.code:
            order.append(state.code)
    back = []
    for earlier, later in zip(order[1:], order[2:]):
        step = pm.nearest(codes[later] - codes[earlier], period)
        if step <= 0:
            back.append((earlier, later, step))
    return {"glitches": found, "codes": codes, "shift": shift, "back": back,
            "first": order[0]}


def chunk_stop(result):
    """Why a chunk ends the walks (a step back or a glitch), or None."""
    reasons = [f"steps back from code {earlier} to {later} ({step * 1e12:+.3f} ps)"
               for earlier, later, step in result["back"]]
    reasons += result["glitches"]
    return "; ".join(reasons) or None


def case_figures(period, chunk_results):
    """Delays, glitches and linearity of one case from its chunks' results, each
    (rows, stop, rises, falls).

    A chunk's first code is also the last of the chunk before it (of the last chunk for
    the first one), and is taken from there, where the walk reached it; the seam is the
    largest difference between the two reads.
    """
    by_code = {}
    starts = {}
    shift = 0.0
    found = []
    for rows, stop, rises, falls in chunk_results:
        chunk = chunk_figures(period, rows, stop, rises, falls)
        found += chunk["glitches"]
        shift = max(shift, chunk["shift"])
        codes = dict(chunk["codes"])
        starts[chunk["first"]] = codes.pop(chunk["first"])
        by_code.update(codes)
    if any(code not in by_code for code in starts):
        raise lm.MeasureError("a chunk's first code is not the last of another")
    seam = max(abs(pm.nearest(value - by_code[code], period)) for code, value in starts.items())
    result = {"glitches": found, "seam": seam, "shift": shift, "delays": by_code}
    result.update(pm.linearity(by_code, period))
    return result


def stretched_figures(period, lock, outputs, error, chunk_result):
    """Figures of a stretched case from the lock's delays and taps and the case's own walk
    round the wrap, (rows, stop, rises, falls).

    The walk's codes stand, the lock's moved delays fill in the rest, and model is the
    largest difference between the two over the codes that both give.
    """
    rows, stop, rises, falls = chunk_result
    walked = chunk_figures(period, rows, stop, rises, falls)
    codes = dict(walked["codes"])
    codes.pop(walked["first"])
    by_code = pm.stretched_delays(lock, outputs, error, period)
    shared = [code for code in codes if code in by_code]
    if not shared:
        raise lm.MeasureError("the wrap walk shares no code with the lock's moved delays")
    model = max(abs(pm.nearest(codes[code] - by_code[code], period)) for code in shared)
    by_code.update(codes)
    result = {"glitches": walked["glitches"], "model": model, "shift": walked["shift"],
              "delays": by_code}
    result.update(pm.linearity(by_code, period))
    return result


def supply_tasks(folder, vdd, case, states, samplers):
    """The two supply runs at SUPPLY_CODE as tasks, their schedule and stop."""
    taps = case["taps"]
    period = taps.period
    state = next(state for state in states if state.code == SUPPLY_CODE)
    begin = WARM_CYCLES * period
    rows, stop = pm.schedule([state], period, begin, SUPPLY_CYCLES - WARM_CYCLES)
    tasks = []
    for sign, label in ((1, "high"), (-1, "low")):
        supply = vdd + sign * SUPPLY_STEP
        title = f"Ramtine interpolator on VDD {label}, {case['tag']}, code {SUPPLY_CODE}"
        probes = ["v(cksamp)"] + [f"v(p{k})" for k in range(1, pm.TAPS + 1)]
        texts = [interpolator_deck(title, supply, case["vreg"], case["band"], taps, rows, stop,
                                   probes, samplers, steps) for steps in SUPPLY_STEPS]
        tasks.append((("supply", label), interpolator_run,
                      (folder, f"supply_{label}", texts, supply, case["vreg"])))
    return tasks, rows, stop


def tap_agreement(outputs, taps, stop):
    """Offset and spread of the bench's tap output edges against the core's.

    Returns (mean of bench - core over the taps, largest deviation from that mean).
    """
    period = taps.period
    differences = []
    for k, edges in enumerate(outputs):
        last = [t for t in edges if t < stop]
        if not last:
            raise lm.MeasureError(f"P{k + 1} does not run in the supply runs")
        differences.append(pm.nearest(last[-1] - taps.outputs[k], period))
    mean = sum(differences) / len(differences)
    return mean, max(abs(value - mean) for value in differences)


def walk_tasks(folder, vdd, case, parts, samplers):
    """The chunks of one case's walk as tasks, and each chunk's schedule and stop."""
    tasks, schedules = [], {}
    for index, chunk in enumerate(parts):
        texts, rows, stop = chunk_runs(folder, vdd, case, chunk, samplers)
        key = ("walk", case["tag"], index)
        tasks.append((key, interpolator_run,
                      (folder, f"walk_{case['tag']}_{index}", texts, vdd)))
        schedules[key] = (rows, stop)
    return tasks, schedules


def run_tasks(pool, tasks, stop_when, workers=WORKERS):
    """Run tasks [(key, function, args)] in order, at most workers at a time.

    stop_when(key, result) gives a reason to stop or None. Once it gives one no task
    starts, the ones running finish and are left out, and (results, (key, reason)) is
    returned; else (results, None). Tasks are handed to the pool only as workers free
    up, since a task the pool has queued can no longer be withdrawn.
    """
    results = {}
    waiting = list(enumerate(tasks))
    running = {}
    stopped = None
    while running or (waiting and stopped is None):
        while waiting and stopped is None and len(running) < workers:
            order, (key, function, args) = waiting.pop(0)
            running[pool.submit(function, *args)] = (order, key)
        done, _ = wait(running, return_when=FIRST_COMPLETED)
        for future in sorted(done, key=lambda future: running[future][0]):
            _, key = running.pop(future)
            if stopped is not None:
                if future.exception() is not None:
                    print(f"pi: {key} after the stop: {future.exception()}", file=sys.stderr)
                continue
            results[key] = future.result()
            reason = stop_when(key, results[key])
            if reason:
                stopped = (key, reason)
    return results, stopped


def passes(result):
    """True for a case whose delays rise over the codes with no glitch."""
    return bool(result["monotonic"]) and not result["glitches"]


def cpu_seconds(before):
    own = resource.getrusage(resource.RUSAGE_SELF)
    return loop.child_cpu() - before + own.ru_utime + own.ru_stime


def report(tag, result):
    for text in result["glitches"]:
        print(f"pi: {tag}: {text}", file=sys.stderr)
    print(f"glitches_{tag} = {len(result['glitches'])}")
    print(f"step_min_ps_{tag} = {result['step_min'] * 1e12:.3f}")
    print(f"step_max_ps_{tag} = {result['step_max'] * 1e12:.3f}")
    print(f"inl_ps_{tag} = {result['inl'] * 1e12:.3f}")
    print(f"inl_anchored_ps_{tag} = {result['inl_anchored'] * 1e12:.3f}")
    print(f"deviation_pp_ps_{tag} = {result['peak_to_peak'] * 1e12:.3f}")
    print(f"monotonic_{tag} = {int(passes(result))}")
    for key in ("seam", "model"):
        if key in result:
            print(f"{key}_ps_{tag} = {result[key] * 1e12:.3f}")
    print(f"select_shift_ps_{tag} = {result['shift'] * 1e12:.3f}")
    worst = max(range(pm.CODES), key=lambda code: abs(result["deviations"][code]))
    print(f"inl_code_{tag} = {worst}")
    for name, values in (("delay", result["unwrapped"]), ("deviation", result["deviations"])):
        print(f"pi: {tag}: {name} ps " + " ".join(f"{value * 1e12:.3f}" for value in values),
              file=sys.stderr)


def case_tag(frequency, error=None):
    tag = f"{frequency / 1e9:.1f}".replace(".", "g")
    if error is None:
        return f"{tag}_lock"
    return f"{tag}_{'plus' if error > 0 else 'minus'}{abs(error) * 1e12:g}ps"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="write the header and netlist for a hand run at this corner")
    parser.add_argument("--folder", help="run folder of a hand run")
    parser.add_argument("--all-cases", action="store_true",
                        help="walk the stretched cases over all 128 codes too, and print how "
                             "far that lies from the bench's figures")
    options = parser.parse_args()
    if options.corner:
        folder = options.folder or os.path.join(os.environ.get("TMPDIR", "/tmp"), "ramtine-runs",
                                                "pi", options.corner)
        loop.hand_environment(options.corner, folder)
    _, vdd, folder = pd_cp_mismatch.environment()
    before = loop.child_cpu()

    states = pm.steps(pm.code_sequence(folder))
    parts = pm.chunks(states, CHUNK_STARTS)
    wrap = pm.chunks(states, sorted(WRAP_CHUNK))[-1]
    if wrap[0].code != WRAP_CHUNK[0]:
        raise lm.MeasureError("the wrap walk does not start at its code")
    samplers = os.path.join(folder, "samplers.sp")
    with open(samplers, "w") as handle:
        handle.write(pm.sampler_cells())

    # line at its lock point
    search, vreg = search_delays(folder, vdd, BAND_FREQUENCY, range(8), 0.88 * vdd, "bands")
    with ProcessPoolExecutor(max_workers=len(FREQUENCIES)) as pool:
        jobs = {frequency: pool.submit(lock, folder, vdd, frequency, search, vreg)
                for frequency in FREQUENCIES}
        locks = {frequency: job.result() for frequency, job in jobs.items()}

    # walks: the locks in full, then the stretched cases round the wrap
    cases = []
    for frequency in FREQUENCIES:
        found = locks[frequency]
        period = 1.0 / frequency
        tag = f"{frequency / 1e9:.1f}".replace(".", "g")
        print(f"band_{tag} = {found['band']}")
        print(f"vctrl_{tag} = {found['vctrl']:.4f}")
        print(f"vreg_{tag} = {found['vreg']:.4f}")
        print(f"lock_residual_ps_{tag} = {found['residual'] * 1e12:.3f}")
        taps = found["taps"]
        print(f"pi: {tag}: y rises (time/20-80%, ps) "
              + " ".join(f"{edge.time * 1e12:.2f}/{edge.duration * 1e12:.2f}" for edge in taps.rises),
              file=sys.stderr)
        for error in (None, STATIC_ERROR, -STATIC_ERROR):
            common = {"taps": taps.stretched(period + (error or 0.0), "p8d"),
                      "vreg": found["vreg"], "band": found["band"], "error": error,
                      "frequency": frequency}
            if error is None:
                cases.append(dict(common, tag=case_tag(frequency), parts=parts, full=True))
                continue
            cases.append(dict(common, tag=case_tag(frequency, error), parts=[wrap], full=False))
            if options.all_cases:
                cases.append(dict(common, tag=case_tag(frequency, error) + "_full", parts=parts,
                                  full=True))
    sys.stdout.flush()

    # The first chunk that steps back or glitches ends the walks, since the INL of an
    # interpolator that steps back is no figure to design to.
    walked = sorted(cases, key=lambda case: (case["taps"].period, case["error"] is not None,
                                             case["full"]))
    supply_case = next(case for case in cases if case["tag"] == SUPPLY_CASE)
    by_tag = {case["tag"]: case for case in cases}
    tasks, schedules = [], {}
    for case in walked:
        case_tasks, case_schedules = walk_tasks(folder, vdd, case, case["parts"], samplers)
        tasks += case_tasks
        schedules.update(case_schedules)
    supply_list, supply_rows, supply_stop = supply_tasks(folder, vdd, supply_case, states,
                                                         samplers)
    tasks += supply_list

    def stop_when(key, result):
        if key[0] != "walk":
            return None
        rows, stop = schedules[key]
        period = by_tag[key[1]]["taps"].period
        try:
            return chunk_stop(chunk_figures(period, rows, stop, result[0], result[1]))
        except lm.MeasureError as error:
            # only a state with no CKSAMP edge gets here
            return str(error)

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results, stopped = run_tasks(pool, tasks, stop_when)
    # the pool's workers are reaped by now, so the CPU count holds their runs
    if stopped:
        (_, tag, index), reason = stopped
        print("monotonic = 0")
        print(f"pi: {tag} chunk {index}: {reason}; no walk started after it and inl_ps is "
              f"not printed", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds(before):.0f}")
        return 0

    def chunk_results(case):
        found = []
        for index in range(len(case["parts"])):
            key = ("walk", case["tag"], index)
            rises, falls, _, _ = results[key]
            found.append(schedules[key] + (rises, falls))
        return found

    figures, full = {}, {}
    for case in walked:
        period = case["taps"].period
        if case["error"] is None:
            figures[case["tag"]] = case_figures(period, chunk_results(case))
        elif case["full"]:
            full[case["tag"]] = case_figures(period, chunk_results(case))
        else:
            lock_case = by_tag[case_tag(case["frequency"])]
            figures[case["tag"]] = stretched_figures(
                period, figures[lock_case["tag"]]["delays"], lock_case["taps"].outputs,
                case["error"], chunk_results(case)[0])
    for tag, result in list(figures.items()) + list(full.items()):
        report(tag, result)
    for tag, result in full.items():
        own = figures[tag[:-len("_full")]]
        difference = max(abs(pm.nearest(result["delays"][code] - own["delays"][code],
                                         1.0 / by_tag[tag]["frequency"]))
                         for code in range(pm.CODES))
        print(f"full_walk_difference_ps_{tag[:-len('_full')]} = {difference * 1e12:.3f}")

    monotonic, inl, worst = pm.worst(figures)
    print(f"monotonic = {monotonic}")
    print(f"inl_ps = {inl * 1e12:.3f}")
    print(f"pi: worst INL in case {worst}", file=sys.stderr)
    _, anchored, worst = pm.worst(figures, "inl_anchored")
    print(f"inl_anchored_ps = {anchored * 1e12:.3f}")
    print(f"pi: worst anchored INL in case {worst}", file=sys.stderr)
    _, spread, worst = pm.worst(figures, "peak_to_peak")
    print(f"deviation_pp_ps = {spread * 1e12:.3f}")
    print(f"pi: worst peak-to-peak deviation in case {worst}", file=sys.stderr)

    period = supply_case["taps"].period
    delays = []
    for label in ("high", "low"):
        rises = results[("supply", label)][0]
        edges = [t for t in rises if supply_rows[0][0] <= t < supply_stop]
        if not edges:
            raise lm.MeasureError("CKSAMP does not run in a supply run")
        delays.append(edges[-1] % period)
    sensitivity = pm.nearest(delays[0] - delays[1], period) / (2 * SUPPLY_STEP)
    print(f"delay_per_vdd_ps_per_v = {sensitivity * 1e12:.2f}")
    offsets = [tap_agreement(results[("supply", label)][2], supply_case["taps"], supply_stop)
               for label in ("high", "low")]
    print(f"tap_offset_ps_4g0 = {sum(offset for offset, _ in offsets) / 2 * 1e12:.3f}")
    print(f"tap_spread_ps_4g0 = {max(spread for _, spread in offsets) * 1e12:.3f}")

    cpu = cpu_seconds(before)
    print(f"cpu_s = {cpu:.0f}")
    if cpu > CPU_LIMIT:
        print(f"pi: {cpu:.0f} CPU s is over the {CPU_LIMIT:.0f} s a corner", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lm.MeasureError, OSError) as error:
        print(f"pi: {error}", file=sys.stderr)
        sys.exit(1)
