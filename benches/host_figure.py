#!/usr/bin/env python3
"""CPU seconds of the host-figure deck, which reads only the kit, so that bench times compare
between hosts."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402
import spicerun  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "host_figure.sp")
MODELS = "asap7/models/ngspice/7nm_TT.pm"

# the ring's period at the typical models; a run outside this range is not the reference
PERIOD_RANGE = (300e-12, 800e-12)

PERIOD = re.compile(r"^host_period = (\S+)\s*$", re.MULTILINE)


def period(log):
    """The ring period that the deck echoes, in seconds; a missing or garbled line fails."""
    found = PERIOD.findall(log)
    if len(found) != 1:
        raise lm.MeasureError(f"the host-figure deck echoed host_period {len(found)} times, "
                              "not once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise lm.MeasureError(f"host_period = {found[0]} is no number") from error
    if not PERIOD_RANGE[0] <= value <= PERIOD_RANGE[1]:
        raise lm.MeasureError(f"host_period = {value:.4g} s lies outside "
                              f"{PERIOD_RANGE[0]:.3g} to {PERIOD_RANGE[1]:.3g} s")
    return value


def measure(folder):
    """(CPU seconds, ring period) of one run of the deck in folder."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise lm.MeasureError("PDK_ROOT is not set")
    with open(DECK) as handle:
        text = handle.read().replace("{models}", os.path.join(kit, MODELS))
    log, seconds = spicerun.run_once(folder, "host_figure", text)
    return seconds, period(log)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        os.environ.get("TMPDIR", "/tmp"), "ramtine-runs")
    seconds, ring = measure(folder)
    print(f"host figure: {seconds:.1f} CPU s (benches/host_figure.sp, ring period "
          f"{ring * 1e12:.1f} ps)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lm.MeasureError, OSError) as error:
        print(f"host figure: {error}", file=sys.stderr)
        sys.exit(1)
