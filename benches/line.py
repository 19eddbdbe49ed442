#!/usr/bin/env python3
"""Band coverage of the delay line over the pump's control window at one corner."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linemeasure  # noqa: E402
import loopmeasure as lm  # noqa: E402
import window  # noqa: E402

BANDS = range(8)
# VMID is left out. No figure reads it, and a band that stops the clock at VMID stops at
# VLO as well, so the stopped-levels row keeps its verdict.
LEVELS = {"vlo": window.LOW, "search": window.SEARCH, "vhi": window.HIGH}

LOW_FREQUENCY = 3.2e9
HIGH_FREQUENCY = 4.0e9

# A stage stops finishing its swing within half a period first where its delay is
# longest, which at every level is in the slowest band, so band 7 over the window stands
# for all of them at 4.0 GHz.
HIGH_FREQUENCY_BANDS = (7,)

# transients side by side
WORKERS = 2


def figures(delays):
    """Range, overlap and search reach of a full set of band delays.

    delays maps (band, level name) to seconds for every band and the levels vlo, search
    and vhi. Returns f_low_ghz, f_high_ghz, overlap_pct and search_reach_margin_pct.
    """
    missing = [(band, level) for band in BANDS for level in ("vlo", "search", "vhi")
               if delays.get((band, level)) is None]
    if missing:
        raise lm.MeasureError("no delay for " + ", ".join(f"band {b} at {l}" for b, l in missing))

    def span(band):
        return delays[(band, "vlo")] - delays[(band, "vhi")]

    for band in BANDS:
        if span(band) <= 0:
            raise lm.MeasureError(f"band {band} is not slower at VLO than at VHI")

    overlap = min((delays[(band, "vlo")] - delays[(band + 1, "vhi")])
                  / min(span(band), span(band + 1)) for band in BANDS[:-1])
    reach = min(delays[(band, "vlo")] / delays[(band + 1, "search")] - 1
                for band in BANDS[:-1])
    return {
        "f_low_ghz": 1e-9 / delays[(BANDS[-1], "vlo")],
        "f_high_ghz": 1e-9 / delays[(BANDS[0], "vhi")],
        "overlap_pct": 100 * overlap,
        "search_reach_margin_pct": 100 * reach,
    }


def measure(folder, vdd, bands, frequency):
    names = list(LEVELS)
    rows, cpu = linemeasure.line_table(folder, vdd, list(bands), [LEVELS[n] for n in names],
                                       frequency)
    delays = {}
    for index, (band, _, delay) in enumerate(rows):
        delays[(band, names[index % len(names)])] = delay
    return delays, cpu


def runs():
    """(bands, frequency) of every transient, longest first: the bands at 3.2 GHz in
    chunks of linemeasure.CHUNK_BANDS, then the 4.0 GHz bands in one."""
    return ([(tuple(part), LOW_FREQUENCY) for part in linemeasure.chunks(list(BANDS))]
            + [(HIGH_FREQUENCY_BANDS, HIGH_FREQUENCY)])


def stopped_levels(runs):
    """(band, level name, frequency) of every level that does not pass the clock.

    runs holds (delays, frequency) pairs, delays mapping (band, level name) to seconds or
    None.
    """
    return [(band, level, frequency) for delays, frequency in runs
            for (band, level), delay in sorted(delays.items()) if delay is None]


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise lm.MeasureError("not set: " + " ".join(missing))
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the runs go side by side, so their CPU is read around all of them
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    low, high = {}, {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(frequency, pool.submit(measure, folder, vdd, bands, frequency))
                   for bands, frequency in runs()]
        for frequency, future in futures:
            (low if frequency == LOW_FREQUENCY else high).update(future.result()[0])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    for suffix, delays in (("", low), ("_4g0", high)):
        for (band, level), delay in sorted(delays.items()):
            if delay is not None:
                print(f"d_b{band}_{level}{suffix}_ps = {delay * 1e12:.2f}")
    stopped = stopped_levels([(low, LOW_FREQUENCY), (high, HIGH_FREQUENCY)])
    print(f"stopped_levels = {len(stopped)}")
    print(f"cpu_s = {cpu:.0f}")
    for band, level, frequency in stopped:
        print(f"line: band {band} at {level} does not pass {frequency / 1e9:.1f} GHz",
              file=sys.stderr)

    # a stopped level is counted above; only a figure that cannot be computed fails the bench
    for name, value in figures(low).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lm.MeasureError as error:
        print(f"line: {error}", file=sys.stderr)
        sys.exit(1)
