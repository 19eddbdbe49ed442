"""One ngspice batch run in a folder of its own."""

import os
import resource
import subprocess

import loopmeasure as lm


def run(folder, name, text):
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
