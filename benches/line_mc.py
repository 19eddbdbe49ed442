#!/usr/bin/env python3
"""Adjacent-phase spacing error of the line under random threshold mismatch, at each seed's own lock point."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linemeasure  # noqa: E402
import loop  # noqa: E402
import loopmeasure as lm  # noqa: E402
import mismatch  # noqa: E402
import pd_cp_mismatch  # noqa: E402
import pumpstart  # noqa: E402
import window  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["receiver", "delay_line", "phase_detector", "charge_pump", "false_lock_detector",
          "interpolator", "divider", "regulator"]

FREQUENCIES = (3.2e9, 4.0e9)

# Every device of dll_core gets delvtrand of sigma 20 mV/sqrt(nfin) (mismatch.SIGMA_ONE_FIN),
# drawn from random.Random(seed). Four seeds fit the 20 CPU minutes a corner: the core costs
# about 3.5 CPU s a cycle at T/80, the first seed at a frequency takes about 60 cycles (all
# eight bands, then its zero) and each later one about 31 to 43.
SEEDS = (1, 2, 3, 4)
CPU_LIMIT = 1200.0

# Schedule in input cycles. A run starts from the DC point with the pump's reference
# settled; a band step at fixed VCTRL settles within a cycle, and a VCTRL step within
# two (the line's pull-up replica), so each level waits three. The pump's current is
# averaged over one whole CKDIV cycle, over which it is periodic.
START_CYCLES = 4
BAND_SETTLE_CYCLES = 1
BAND_READ_CYCLES = 2
LEVEL_SETTLE_CYCLES = 3
CKDIV_RATIO = 8
AVERAGE_CYCLES = CKDIV_RATIO

# Zero levels of a seed lie this far either side of the guess; the first seed at a
# frequency has no guess and starts from the search level down.
BRACKET = 0.008
FIRST_LEVELS = (-0.015, -0.045)
# A zero outside its two levels by more than this gets a run of its own.
EXTRAPOLATE = 0.002

CLOCK_START = 100e-12
CLOCK_EDGE = 25e-12
LINE_TAPS = [f"p{k}" for k in range(9)]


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
            settle = START_CYCLES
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
    """The blocks and dll_core with the seed's mismatch, less the false-lock detector's
    CKDIV-domain register.

    The register's flops take their draws, so every other device keeps its value; they
    sit on VDD behind the samplers and load no tap (see linemeasure.circuit).
    """
    text, values = mismatch.write(source, seed, ["dll_core"])
    text = linemeasure.drop_instances(
        text, "false_lock_detector_dll_core_xfalselock",
        lambda nets, cell: cell.startswith("false_lock_detector_flop") and nets[4] == "vdd",
        "CKDIV-domain flops", 8)
    return text, values


def columns(tap):
    return ["time"] + [f"v(xcore.{name})" for name in LINE_TAPS + ([tap] if tap != "p8" else [])] \
        + ["v(xcore.vreg)", "i(vforce)"]


def deck(title, netlist, corner, vdd, period, segments, tap, steps_per_cycle):
    spans = [(segment.step, segment.ready, segment.end) for segment in segments]
    order = [(segment.band, index) for index, segment in enumerate(segments)]
    sources = linemeasure.control_sources(vdd, [segment.vctrl for segment in segments],
                                          order, spans)
    ckdiv = 1.0 / (CKDIV_RATIO * period)
    stop = segments[-1].end + period / 4
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}

vdd vdd 0 {vdd:g}
vck src 0 pulse(0 {vdd:g} {CLOCK_START:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {period / 2 - CLOCK_EDGE:.6g} {period:.6g})
rsrc src ckin 50
cpad ckin 0 60f

{linemeasure.controls(vdd, enable=1)}
{linemeasure.CORE}
{linemeasure.LOADS}
* VCTRL forced, band bits stepped; i(vforce) is the pump's net current into VCTRL
{sources}
.ic v(xcore.vreg)={{0.88*vdd}}
{pumpstart.initial_conditions("xcore.xpump", corner, ckdiv)}{pumpstart.latch_nodesets("xcore.xpump", vdd)}
.options method=trap rshunt=1e9
.tran 1e-12 {stop:.6g} 0 {period / steps_per_cycle:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt {' '.join(columns(tap)[1:])}
.endc
.end
"""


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


def spacing_errors(spacings, period):
    """|spacing - T/8| of each spacing."""
    if len(spacings) != 8:
        raise lm.MeasureError(f"8 spacings are needed, not {len(spacings)}")
    if period <= 0 or any(not math.isfinite(value) for value in spacings):
        raise lm.MeasureError("spacings and period must be finite, the period positive")
    return [abs(value - period / 8) for value in spacings]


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


def zero_point(points):
    """VCTRL at zero net pump current, and the two points nearest it.

    points holds (vctrl, current, ...) tuples. The zero is the least-squares line's
    through all of them, which must fall with VCTRL: a faster line must draw charge off
    VCTRL.
    """
    zero, slope = pd_cp_mismatch.zero_crossing([(point[0], point[1]) for point in points])
    if slope >= 0:
        raise lm.MeasureError(f"the pump's current rises with VCTRL ({slope:.3g} A/V)")
    near = sorted(points, key=lambda point: abs(point[0] - zero))[:2]
    return zero, sorted(near, key=lambda point: point[0])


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


def worst(results):
    """The result with the largest spacing error; results hold dicts with 'error'."""
    if not results:
        raise lm.MeasureError("no result to pick the worst from")
    if any(not math.isfinite(result["error"]) for result in results):
        raise lm.MeasureError("a spacing error is not a finite number")
    return max(results, key=lambda result: result["error"])


class Seed:
    """The runs of one seed at one frequency."""

    def __init__(self, folder, corner, vdd, frequency, seed, netlist, tap):
        self.folder, self.corner, self.vdd = folder, corner, vdd
        self.period = 1.0 / frequency
        self.seed, self.netlist, self.tap = seed, netlist, tap
        self.tag = f"seed{seed}_{frequency / 1e9:.1f}".replace(".", "g")
        self.search = window.SEARCH * vdd
        self.delays = {}
        self.points = {}
        self.runs = 0

    def run(self, plan):
        segments = schedule(plan, self.period)
        name = f"{self.tag}_run{self.runs}"
        self.runs += 1
        title = f"Ramtine line under mismatch, seed {self.seed}, {1e-9 / self.period:.1f} GHz"
        texts = [deck(title, self.netlist, self.corner, self.vdd, self.period, segments,
                      self.tap, steps)
                 for steps in (linemeasure.STEPS_PER_CYCLE, linemeasure.FINE_STEPS_PER_CYCLE)]
        place, _ = linemeasure.simulate(self.folder, name, texts)
        table, edges = read_run(os.path.join(self.folder, place, "out.txt"), self.tap)
        for segment in segments:
            delay, spacings = readout(edges, segment, self.period)
            if segment.kind == "band":
                self.delays[segment.band] = delay
            else:
                self.points[(segment.band, round(segment.vctrl, 6))] = (
                    segment.vctrl, mean_current(table, segment), delay, spacings)

    def measure(self, nominal, guess):
        """Band choice, then the zero of net pump charge in that band.

        nominal and guess are the band and zero of the previous seed, or None. With them
        the band and its slower neighbour are checked and the zero levels follow in the
        same run; a band choice that differs gets the runs it needs.
        """
        if nominal is None:
            self.run([(band, self.search, "band") for band in range(8)])
        else:
            plan = [(band, self.search, "band") for band in (nominal + 1, nominal)
                    if band in range(8)]
            if guess is not None:
                plan += [(nominal, guess + offset, "zero") for offset in (-BRACKET, BRACKET)]
            self.run(plan)
        while True:
            chosen, missing = band_choice(self.delays, self.period)
            if chosen is not None:
                break
            self.run([(missing, self.search, "band")])
        self.band = chosen

        def points():
            return [point for key, point in self.points.items() if key[0] == chosen]

        if not points():
            if guess is not None and chosen == nominal:
                levels = [guess - BRACKET, guess + BRACKET]
            else:
                levels = [self.search + offset for offset in FIRST_LEVELS]
            self.run([(chosen, level, "zero") for level in levels])
        for attempt in range(3):
            zero, near = zero_point(points())
            low = min(point[0] for point in points())
            high = max(point[0] for point in points())
            if low - EXTRAPOLATE <= zero <= high + EXTRAPOLATE:
                break
            if attempt == 2:
                raise lm.MeasureError(f"{self.tag}: no zero of the pump's current near "
                                      f"{zero:.4f} V")
            self.run([(chosen, zero, "zero")])
        delay, spacings = interpolate(near, zero)
        self.zero = zero
        self.static = delay - self.period
        self.spacings = spacings
        self.errors = spacing_errors(spacings, self.period)
        self.error = max(self.errors)
        return self


def frequency_runs(folder, corner, vdd, frequency, tap, seeds):
    """Every seed at one frequency; each seed starts from the band and zero of the last."""
    results = []
    band, guess = None, None
    for seed in seeds:
        netlist = os.path.join(folder, f"dll_core_seed{seed}.sp")
        if not os.path.exists(netlist):
            raise lm.MeasureError(f"{netlist} was not written")
        result = Seed(folder, corner, vdd, frequency, seed, netlist, tap).measure(band, guess)
        band, guess = result.band, result.zero
        results.append(result)
        print(f"line_mc: seed {seed} at {frequency / 1e9:.1f} GHz: band {result.band}, "
              f"VCTRL {result.zero:.4f} V, static {result.static * 1e12:+.3f} ps, "
              f"spacings {' '.join(f'{s * 1e12:.2f}' for s in result.spacings)} ps",
              file=sys.stderr, flush=True)
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="write the header and netlist for a hand run at this corner")
    parser.add_argument("--folder", help="run folder of a hand run")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--frequencies", type=float, nargs="+", default=list(FREQUENCIES),
                        help="input frequencies in Hz")
    options = parser.parse_args()
    if options.corner:
        folder = options.folder or os.path.join(os.environ.get("TMPDIR", "/tmp"), "ramtine-runs",
                                                "line_mc", options.corner)
        loop.hand_environment(options.corner, folder)
    seeds, frequencies = options.seeds, options.frequencies
    corner, vdd, folder = pd_cp_mismatch.environment()
    before = loop.child_cpu()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        blocks = handle.read()
    with open(os.path.join(ROOT, "spice", "dll_core.sp")) as handle:
        core = handle.read()
    tap = detector_tap(blocks)
    if tap == "p8d" and not re.search(r"\bp8d\b", core, re.IGNORECASE):
        raise lm.MeasureError("the line has P8D but dll_core does not wire it")
    for seed in seeds:
        text, values = seed_netlist(blocks + "\n" + core, seed)
        with open(os.path.join(folder, f"dll_core_seed{seed}.sp"), "w") as handle:
            handle.write(text)
    print(f"sigma_one_fin_mv = {mismatch.SIGMA_ONE_FIN * 1e3:g}")
    print(f"seeds = {len(seeds)}")
    print(f"devices = {len(values)}")
    print(f"detector_tap_p8d = {int(tap == 'p8d')}")

    # the two frequencies side by side, one ngspice each
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(frequency_runs, folder, corner, vdd, frequency, tap, seeds)
                for frequency in frequencies]
        runs = [job.result() for job in jobs]

    results = []
    for frequency, found_seeds in zip(frequencies, runs):
        suffix = f"{frequency / 1e9:.1f}".replace(".", "g")
        for result in found_seeds:
            print(f"band_seed{result.seed}_{suffix} = {result.band}")
            print(f"static_error_ps_seed{result.seed}_{suffix} = {result.static * 1e12:.3f}")
            print(f"spacing_error_ps_seed{result.seed}_{suffix} = {result.error * 1e12:.3f}")
            results.append({"error": result.error, "seed": result.seed,
                            "frequency": frequency, "static": result.static})
        local = worst([{"error": result.error} for result in found_seeds])
        print(f"spacing_error_ps_{suffix} = {local['error'] * 1e12:.3f}")
    found = worst(results)
    cpu = loop.child_cpu() - before
    print(f"spacing_error_ps = {found['error'] * 1e12:.3f}")
    print(f"worst_seed = {found['seed']}")
    print(f"worst_frequency_ghz = {found['frequency'] / 1e9:.1f}")
    print(f"worst_seed_static_error_ps = {found['static'] * 1e12:.3f}")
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
