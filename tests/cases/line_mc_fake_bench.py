"""Stand-in for the line_mc bench: seeds 1 and 2 at tt, a failed run at ss_hot and a garbled figure at ff_cold."""

import argparse
import os
import sys

parser = argparse.ArgumentParser()
parser.add_argument("--corner")
parser.add_argument("--folder")
parser.add_argument("--seeds", nargs="+")
parser.add_argument("--workers", type=int, default=1)
options = parser.parse_args()
if options.workers != 1:
    # the stand-in marks a run with workers so the test sees the option reach it
    print(f"line_mc: workers {options.workers}", file=sys.stderr)
os.makedirs(options.folder, exist_ok=True)

with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "line_mc_seeds_two.out")) as handle:
    output = handle.read()
if options.corner == "ss_hot":
    print("line_mc: seed7_4g0_run3 stopped part-way, run again", file=sys.stderr)
    print("line_mc: seed7_4g0_run3_t160: ngspice says 'timestep too small'", file=sys.stderr)
    sys.exit(1)
if options.corner == "ff_cold":
    output = output.replace("spacing_sigma_ps_k5 = ", "spacing_sigma_ps_k5 = 1.2.")
print(output, end="")
