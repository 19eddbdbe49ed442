"""Stand-in for the detector and pump bench: figures at tt (none for seed 9), a failed run at ss_hot and a garbled figure at ff_cold."""

import argparse
import os
import sys

parser = argparse.ArgumentParser()
parser.add_argument("--corner")
parser.add_argument("--folder")
parser.add_argument("--seeds", nargs="+")
options = parser.parse_args()
os.makedirs(options.folder, exist_ok=True)

if options.corner == "ss_hot":
    print("pd_cp_mismatch: seed 3 stopped on its time step", file=sys.stderr)
    sys.exit(1)
if options.corner == "ff_cold":
    print("static_error_ps_seed1 = 1.2.3")
    print("worst_static_error_abs_ps = 2.000")
    sys.exit(0)
seeds = options.seeds or ["0", "1", "2"]
if "9" in seeds:
    sys.exit(0)
values = {"0": 0.5, "1": -1.25, "2": 0.75}
for seed in seeds:
    print(f"static_error_ps_seed{seed} = {values[seed]:.3f}")
print("worst_static_error_ps = -1.250")
print("worst_static_error_abs_ps = 1.250")
print("mean_static_error_ps = -0.250")
print("sigma_static_error_ps = 1.414")
print("cpu_s = 12")
