#!/usr/bin/env python3
"""Lock transient at tt: P8 - P0 - T and VCTRL against time, from a loop bench run.

Generates doc/plots/lock_transient_tt.png from the loop_errors.csv that benches/loop.py
writes in its run folder (by default the one `make loop` leaves).
"""

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DEFAULT = os.path.join(ROOT, "build", "signoff", "ramtine.sim.loop", "spec", "loop", "tt",
                       "loop_errors.csv")
RUN = "signoff sim signoff/ramtine.toml loop --corner tt (schematic, 4.0 GHz)"


def main(path=DEFAULT, out=os.path.join(ROOT, "doc", "plots", "lock_transient_tt.png")):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"lock_transient: no rows in {path}")
    time = [float(row["time_ns"]) for row in rows]
    error = [float(row["error_ps"]) for row in rows]
    vctrl = [float(row["vctrl_v"]) for row in rows]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(time, error, ".-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("P8 − P0 − T (ps)")
    bottom.plot(time, vctrl, ".-", markersize=3, color="tab:red")
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title("Closed loop on transistors, tt", fontsize=10)
    figure.text(0.01, 0.005, RUN, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
