"""One ngspice batch run in a folder of its own."""

import os
import resource
import subprocess

import loopmeasure as lm

# A deck whose options carry this finds its operating point by source stepping alone. On
# the whole core the dynamic and the true gmin stepping both fail before source stepping
# finds the point, which then took 3,220 Newton iterations (38.6 CPU s) where source
# stepping alone took 563 (6.9 s) and gave the same node voltages within 20 uV (line deck
# at tt, 3.2 GHz, by hand). Where source stepping alone fails, run() tries once more with
# gmin stepping allowed.
SOURCE_STEPPING = " gminsteps=0"

# Every bench deck's options carry this: KLU as the direct solver in place of Sparse 1.3,
# ngspice's default here. On an interpolator walk deck at tt it took 23% less CPU (44.8
# against 58.4 s for 6 ns, CKSAMP's edges within 0.07 ps) and on a line deck 6.5% less
# (71.8 against 76.8 s for 3 ns, tap edges within 0.001 ps), both run side by side; it
# found the operating point of a line_mc seed's deck (seed 2, 3.2 GHz, tt) where Sparse
# failed. At a largest step of T/80 the line deck still stops part-way with either solver
# (at 1.25 ns with Sparse, 1.88 ns with KLU). The kit's notes warn that KLU breaks .noise;
# no bench deck runs .noise.
SOLVER = " klu"

# What ngspice prints when a transient's operating point fails.
OPERATING_POINT_FAILED = ("transient op failed", "initial timepoint")


def operating_point_failed(log):
    """True when an ngspice log shows that the operating point failed."""
    lowered = log.lower()
    return any(sign in lowered for sign in OPERATING_POINT_FAILED)


def run_once(folder, name, text):
    """Write the deck and a single-threaded .spiceinit, run ngspice, and return its log and CPU seconds.

    A failure in the log or a non-zero exit raises MeasureError.
    """
    place = os.path.join(folder, name)
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n"
                     f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
    with open(os.path.join(place, "deck.sp"), "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(os.path.join(place, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    with open(os.path.join(place, "run.log")) as log:
        output = log.read()
    failure = lm.log_failure(output)
    if failure:
        raise lm.MeasureError(f"{name}: ngspice says '{failure}' (see {place}/run.log)")
    if status:
        raise lm.MeasureError(f"{name}: ngspice exit {status} (see {place}/run.log)")
    return output, seconds


def run(folder, name, text, gmin_fallback=True):
    """run_once; when the deck asks for source stepping alone (SOURCE_STEPPING) and its
    operating point fails, the deck is run again in the same folder with gmin stepping
    allowed, the first try's deck and log kept as deck_source.sp and run_source.log.
    Returns the log of the run that finished and the CPU seconds of both."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        return run_once(folder, name, text)
    except lm.MeasureError:
        if not gmin_fallback or SOURCE_STEPPING not in text:
            raise
        place = os.path.join(folder, name)
        with open(os.path.join(place, "run.log")) as log:
            if not operating_point_failed(log.read()):
                raise
        os.replace(os.path.join(place, "run.log"), os.path.join(place, "run_source.log"))
        os.replace(os.path.join(place, "deck.sp"), os.path.join(place, "deck_source.sp"))
    output, _ = run_once(folder, name, text.replace(SOURCE_STEPPING, ""))
    return output, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
