"""Runs shared between the benches of one build: a deck that another bench has already run,
with the same text, the same included files and the same simulator, is not run again.

The line bench and the model bench both read the whole line over its bands and levels at
their corner, with one deck; each such deck costs more CPU than either bench's other runs.
A finished run is kept under build/run_cache/KEY, KEY being the SHA-256 of the decks'
text with every .include replaced by the file's own text (so a run's folder, which the
header's path names, does not enter it) and whole-line comments left out, of ngspice's
version line and of the device
library that .spiceinit loads. A bench that asks for a run another bench of the same
build is making waits for it (a lock on the key) and copies its files; one that finds no
run makes it and keeps it. RAMTINE_RUN_CACHE names another folder.
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess

import loopmeasure as lm

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
# what a finished run leaves that the benches read
KEPT = ("deck.sp", "run.log", "out.txt")
DONE = "done"


def folder():
    return os.environ.get("RAMTINE_RUN_CACHE") or os.path.join(ROOT, "build", "run_cache")


def expanded(text, depth=0):
    """text with every .include line replaced by the included file's text, recursively."""
    if depth > 8:
        raise lm.MeasureError("run cache: includes nested more than 8 deep")

    def replace(match):
        path = match.group(1).strip("'\"")
        try:
            with open(path) as handle:
                return expanded(handle.read(), depth + 1)
        except OSError as error:
            raise lm.MeasureError(f"run cache: {error}") from error
    return INCLUDE.sub(replace, text)


def simulator():
    """ngspice's version line and the device library's bytes, which a key also covers."""
    try:
        version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError as error:
        raise lm.MeasureError(f"run cache: ngspice: {error}") from error
    library = os.path.join(os.environ.get("PDK_ROOT", ""), "asap7", "models", "osdi",
                           "bsimcmg.osdi")
    try:
        with open(library, "rb") as handle:
            device = hashlib.sha256(handle.read()).hexdigest()
    except OSError as error:
        raise lm.MeasureError(f"run cache: {error}") from error
    lines = [line for line in version.splitlines() if "ngspice" in line.lower()]
    if not lines:
        raise lm.MeasureError("run cache: ngspice -v printed no version")
    return lines[0].strip() + "\n" + device


def key(texts, machine=None):
    """The key of a run asked for as the decks texts (the first, then its retries)."""
    digest = hashlib.sha256()
    digest.update((simulator() if machine is None else machine).encode())
    for text in texts:
        digest.update(b"\0deck\0" + simulated(expanded(text)).encode())
    return digest.hexdigest()


def simulated(text):
    """text without its whole-line comments, which simulate nothing (signoff's netlist of
    each bench opens with a comment naming the bench)."""
    return "".join(line for line in text.splitlines(keepends=True)
                   if not line.lstrip().startswith("*"))


def shared(place, name, texts, run):
    """run(place, name, texts) -> (finished folder name, CPU s), once a build for the same
    key. A run found in the cache is copied into place under the folder name it finished
    in and costs 0 CPU s here. Returns (finished folder name, CPU s, True if found)."""
    cache = folder()
    os.makedirs(cache, exist_ok=True)
    entry = os.path.join(cache, key(texts))
    with open(entry + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = os.path.join(entry, DONE)
        if os.path.isfile(done):
            with open(done) as handle:
                finished = handle.read().strip()
            if not finished or "/" in finished:
                raise lm.MeasureError(f"run cache: {done} names no run")
            target = os.path.join(place, finished)
            os.makedirs(target, exist_ok=True)
            for kept in KEPT:
                source = os.path.join(entry, kept)
                if not os.path.isfile(source):
                    raise lm.MeasureError(f"run cache: {source} is missing")
                shutil.copyfile(source, os.path.join(target, kept))
            with open(os.path.join(target, "reused_from"), "w") as handle:
                handle.write(entry + "\n")
            return finished, 0.0, True
        finished, seconds = run(place, name, texts)
        os.makedirs(entry, exist_ok=True)
        for kept in KEPT:
            shutil.copyfile(os.path.join(place, finished, kept), os.path.join(entry, kept))
        with open(done, "w") as handle:
            handle.write(finished + "\n")
        return finished, seconds, False
