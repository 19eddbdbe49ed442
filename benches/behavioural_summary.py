#!/usr/bin/env python3
"""Settling figures of the behavioural loop: per-cycle gain, bandwidth, static error."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402

PERIOD = 250e-12


def settling(errors, period, upper=20e-12, lower=2e-12):
    """Per-cycle gain a and bandwidth from the decay of |error| between two bounds."""
    span = [(t, abs(e)) for t, e in errors if lower <= abs(e) <= upper]
    if len(span) < 4:
        raise lm.MeasureError("too few cycles between the bounds to fit a decay")
    count = len(span)
    mean_t = sum(t for t, _ in span) / count
    mean_l = sum(math.log(e) for _, e in span) / count
    slope = (sum((t - mean_t) * (math.log(e) - mean_l) for t, e in span)
             / sum((t - mean_t) ** 2 for t, _ in span))
    if slope >= 0:
        raise lm.MeasureError("the error does not decay")
    ratio = math.exp(slope * period)
    return 1 - ratio, -slope / (2 * math.pi)


def main(path):
    table = lm.read_table(path, ["time", "v(p0)", "v(p8)", "v(vctrl)"])
    swing = max(table["v(p0)"])
    p0 = lm.crossings(table["time"], table["v(p0)"], swing / 2)
    p8 = lm.crossings(table["time"], table["v(p8)"], swing / 2)
    errors = lm.cycle_errors(p0, p8, PERIOD)
    gain, bandwidth = settling(errors, PERIOD)
    last = [e for _, e in errors[-32:]]
    print(f"start_error_ps = {errors[0][1] * 1e12:.2f}")
    print(f"cycle_gain = {gain:.4f}")
    print(f"bw_mhz = {bandwidth / 1e6:.1f}")
    print(f"static_error_ps = {sum(last) / len(last) * 1e12:.3f}")
    print(f"vctrl_lock_v = {table['v(vctrl)'][-1]:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (lm.MeasureError, IndexError) as error:
        print(f"behavioural_summary: {error}", file=sys.stderr)
        sys.exit(1)
