#!/usr/bin/env python3
"""Model bench: the corner's block characterisation, then the event-driven model's sweep."""

import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise as ch  # noqa: E402
import loopmeasure as lm  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "ramtine_model")

# the sweep's input frequencies, in the order it prints bw_mhz
SWEEP_GHZ = tuple((320 + step) / 100 for step in range(81))

FIGURE = re.compile(r"^\s*(lock_ns|wrong_cycle_locks|bw_mhz|drift_margin_mv)\s*=\s*(.*?)\s*$")


def parse_sweep(text):
    """The sweep's figures: lock_ns, wrong_cycle_locks and drift_margin_mv once each, and one
    bw_mhz per frequency. A figure line whose value is no finite number fails."""
    found = {"lock_ns": [], "wrong_cycle_locks": [], "bw_mhz": [], "drift_margin_mv": []}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise lm.MeasureError(f"model: unparsed line '{line.strip()}'") from error
        if not math.isfinite(value):
            raise lm.MeasureError(f"model: '{line.strip()}' is not finite")
        found[match.group(1)].append(value)
    for name in ("lock_ns", "wrong_cycle_locks", "drift_margin_mv"):
        if len(found[name]) != 1:
            raise lm.MeasureError(f"model printed {name} {len(found[name])} times, not once")
    if len(found["bw_mhz"]) != len(SWEEP_GHZ):
        raise lm.MeasureError(f"model printed {len(found['bw_mhz'])} bandwidths, "
                              f"not {len(SWEEP_GHZ)}")
    locks = found["wrong_cycle_locks"][0]
    if locks < 0 or locks != int(locks):
        raise lm.MeasureError(f"wrong_cycle_locks = {locks} is no count")
    return {"lock_ns": found["lock_ns"][0], "wrong_cycle_locks": int(locks),
            "bw_mhz": found["bw_mhz"], "drift_margin_mv": found["drift_margin_mv"][0]}


def run_model(tables, folder):
    """build/model/ramtine_model sweep on the tables; returns its figures and CPU seconds."""
    if not os.path.isfile(MODEL) or not os.access(MODEL, os.X_OK):
        raise lm.MeasureError(f"{MODEL} is missing; build it with make -C model")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run([MODEL, "sweep", tables, "--csv",
                             os.path.join(folder, "model_sweep.csv")],
                            cwd=folder, capture_output=True, text=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode:
        raise lm.MeasureError(f"the model sweep exited with {result.returncode} "
                              f"(see {folder}/model.log)")
    return parse_sweep(result.stdout), seconds


def main():
    corner, vdd, folder = ch.environment()
    if not os.path.isfile(MODEL):
        raise lm.MeasureError(f"{MODEL} is missing; build it with make -C model")
    tables = os.path.join(folder, "tables")
    characterisation, seconds = ch.characterise(tables, corner, vdd, folder)
    figures, model_seconds = run_model(tables, folder)

    for name, value in seconds.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"lock_ns = {figures['lock_ns']:.2f}")
    print(f"wrong_cycle_locks = {figures['wrong_cycle_locks']}")
    for value in figures["bw_mhz"]:
        print(f"bw_mhz = {value:.2f}")
    for frequency, value in zip(SWEEP_GHZ, figures["bw_mhz"]):
        print(f"bw_mhz_{frequency:.2f}".replace(".", "g") + f" = {value:.2f}")
    lowest = min(range(len(SWEEP_GHZ)), key=lambda index: figures["bw_mhz"][index])
    print(f"bw_lowest_ghz = {SWEEP_GHZ[lowest]:.2f}")
    print(f"drift_margin_mv = {figures['drift_margin_mv']:.2f}")
    print(f"characterisation_cpu_s = {characterisation:.0f}")
    print(f"model_cpu_s = {model_seconds:.1f}")
    print(f"cpu_s = {characterisation + model_seconds:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lm.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
