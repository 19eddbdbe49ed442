#!/usr/bin/env python3
"""Margins of every specification row at the corners' wire load and at twice that load."""

import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import glob
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/ramtine.toml"
PENDING = "signoff/pending"
REPORT = "doc/wire_load.rst"
GENERATOR = "benches/wire_load.py"

DOUBLED_WIRE_C = "0.3e-15"
LOADS = {"nominal": "0.15 fF", "doubled": "0.30 fF"}

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): (.*)$")
VERDICT_LINE = re.compile(r"^Not a sign-off\.")
DECK_SUFFIXES = (".sp", ".cir", ".spice", ".deck")
ANALYSIS = re.compile(r"(?im)^\s*\.?(tran|op|dc|ac|noise)\b")
INCLUDE = re.compile(r"(?im)^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)")
OWN_WIRE_C = re.compile(r"(?im)^\s*\.param\b[^\n]*\bwire_c\s*=")
OWN_HEADER_SOURCE = re.compile(r"corners\.header\(|benches/ngrun|\.param wire_c")


class WireLoadError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    corners: list = None
    reason: str = ""
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1].lower() if "." in self.figure else ""

    @property
    def limits(self):
        words = []
        if self.minimum is not None:
            words.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            words.append(f"at most {self.maximum:g}")
        return ", ".join(words)


@dataclasses.dataclass
class Cell:
    """One row at one corner and load: its worst value and margin, or why there is none."""
    values: list = dataclasses.field(default_factory=list)
    worst: float = None
    margin: float = None
    error: str = ""


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    load: str
    folder: str
    exit_code: int = None
    wall_s: float = None
    cpu_s: float = None
    started: str = ""
    revision: str = ""
    output: str = ""

    @property
    def name(self):
        return f"{self.bench}-{self.corner}-{self.load}"


# configuration

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WireLoadError(f"cannot read {path}: {error}") from error


def load_config(path, root=ROOT):
    """Benches, corners and rows of a configuration and every file it includes."""
    merged = {"bench": [], "corner": [], "spec": []}
    pending = [os.path.join(root, path)]
    seen = set()
    while pending:
        name = pending.pop(0)
        if name in seen:
            continue
        seen.add(name)
        data = load_toml(name)
        for key in merged:
            merged[key] += data.get(key, [])
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            pending.append(os.path.join(root, other))
    if not merged["corner"]:
        raise WireLoadError(f"{path} and its includes hold no [[corner]]")
    rows = []
    for entry in merged["spec"]:
        if "name" not in entry or "figure" not in entry:
            raise WireLoadError(f"a [[spec]] row has no name or figure: {entry}")
        rows.append(Row(name=entry["name"], figure=entry["figure"], minimum=entry.get("min"),
                        maximum=entry.get("max"), unit=entry.get("unit", ""),
                        corners=entry.get("corners"), reason=entry.get("reason", ""),
                        stretch=bool(entry.get("stretch", False))))
    return merged["bench"], merged["corner"], rows


def read_pending(path):
    """Keys of the pending list with their reasons."""
    listed = {}
    try:
        with open(path) as handle:
            for line in handle:
                key, _, reason = line.strip().partition(" ")
                if key:
                    listed[key] = reason.strip()
    except OSError as error:
        raise WireLoadError(f"cannot read {path}: {error}") from error
    return listed


def check_corners(corners):
    """Every corner must carry wire_c at exactly half the doubled load."""
    for corner in corners:
        value = corner.get("params", {}).get("wire_c")
        if value is None:
            raise WireLoadError(f"corner {corner['name']} sets no wire_c")
        if not math.isclose(2 * float(value), float(DOUBLED_WIRE_C), rel_tol=1e-9):
            raise WireLoadError(f"corner {corner['name']} has wire_c = {value}, so "
                                f"{DOUBLED_WIRE_C} is not its double")


# margins

def margin(row, value):
    """Signed distance to the limit in the row's unit, positive when met; the nearer limit counts."""
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    if not sides:
        raise WireLoadError(f"row {row.name} has no limit")
    return min(sides)


def worst(row, values):
    """(value, margin) of the value with the least margin."""
    if not values:
        raise WireLoadError(f"row {row.name} has no value")
    chosen = min(values, key=lambda value: margin(row, value))
    return chosen, margin(row, chosen)


# bench output

def parse_figures(text, names):
    """{name: [values]} of the lines 'name = number' for the wanted names, and {name: fault}.

    Names are compared in lower case, as signoff does. A wanted line whose value is no finite
    number, or has anything after it, is a fault of that name.
    """
    wanted = {name.lower() for name in names}
    found = {}
    faults = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            faults.setdefault(name, f"unparsed line '{line.strip()}'")
            continue
        found.setdefault(name, []).append(float(word))
    return found, faults


def parse_row_lines(text):
    """{row: (status, rest)} of signoff sim's lines 'row NAME, STATUS: ...'."""
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            rows[match.group(1)] = (match.group(2).strip(), match.group(3).strip())
    return rows


def read_values(path):
    """{row: [values]} from signoff's spec/values.csv."""
    values = {}
    with open(path, newline="") as handle:
        table = csv.DictReader(handle)
        if not table.fieldnames or not {"row", "where", "value"} <= set(table.fieldnames):
            raise WireLoadError(f"{path} has no row, where and value columns")
        for entry in table:
            try:
                number = float(entry["value"])
            except (TypeError, ValueError) as error:
                raise WireLoadError(f"{path}: value '{entry['value']}' of row "
                                    f"{entry['row']} is no number") from error
            values.setdefault(entry["row"], []).append(number)
    return values


def bench_folder(run):
    """signoff's own folder of the bench's run, spec/BENCH/POINT."""
    found = sorted(glob.glob(os.path.join(run.folder, "spec", run.bench, "*", "command.log")))
    if len(found) != 1:
        raise WireLoadError(f"{len(found)} command logs under {run.folder}/spec/{run.bench}, not one")
    return os.path.dirname(found[0])


def evaluate(run, rows):
    """A Cell for each row the run measures."""
    cells = {row.name: Cell() for row in rows}

    def fail_all(text):
        for cell in cells.values():
            cell.error = cell.error or text
        return cells

    if run.exit_code is None:
        return fail_all("not run")
    if run.exit_code not in (0, 1):
        return fail_all(f"run failed: signoff sim exited with {run.exit_code}")
    try:
        folder = bench_folder(run)
        with open(os.path.join(folder, "command.log"), errors="replace") as handle:
            log = handle.read()
        csv_values = read_values(os.path.join(run.folder, "spec", "values.csv"))
    except (OSError, WireLoadError) as error:
        return fail_all(f"run failed: {error}")
    if not any(VERDICT_LINE.match(line) for line in run.output.splitlines()):
        return fail_all("run failed: signoff sim printed no verdict line")

    found, faults = parse_figures(log, [row.quantity for row in rows])
    statuses = parse_row_lines(run.output)
    for row in rows:
        cell = cells[row.name]
        status, rest = statuses.get(row.name, ("", ""))
        if row.quantity in faults:
            cell.error = faults[row.quantity]
        elif row.quantity not in found:
            cell.error = f"missing: no line '{row.quantity} = number' in {folder}/command.log"
        elif not status:
            cell.error = "signoff sim printed no line for this row"
        elif status.startswith("not measured"):
            cell.error = f"signoff: not measured: {rest}"
        else:
            cell.values = list(dict.fromkeys(found[row.quantity]))
            cell.worst, cell.margin = worst(row, cell.values)
            judged = csv_values.get(row.name, [])
            if sorted(judged) != sorted(cell.values):
                cell.error = (f"signoff's values.csv holds {judged}, the log "
                              f"{cell.values}")
    # signoff sim exits with 1 for a missed row too, so only an exit it does not explain fails
    missed = any(cells[row.name].margin is not None and cells[row.name].margin < 0
                 and not row.stretch for row in rows)
    if run.exit_code == 1 and not missed and not any(cell.error for cell in cells.values()):
        fail_all("run failed: signoff sim exited with 1 and no row was missed")
    return cells


# wire load reach

def reach(run):
    """What keeps the doubled wire_c from this run's decks; empty when nothing does."""
    try:
        folder = bench_folder(run)
    except WireLoadError as error:
        return [str(error)]
    header = os.path.join(folder, "header.spice")
    findings = []
    try:
        with open(header) as handle:
            text = handle.read()
    except OSError as error:
        return [f"tool: signoff wrote no header ({error})"]
    values = re.findall(r"(?im)^\s*\.param\s+wire_c\s*=\s*(\S+)", text)
    if not values or not math.isclose(float(values[-1]), float(DOUBLED_WIRE_C), rel_tol=1e-9):
        findings.append(f"tool: the header signoff wrote sets wire_c to {values or 'nothing'}, "
                        f"not {DOUBLED_WIRE_C}")
    decks = 0
    for path in sorted(glob.glob(os.path.join(folder, "**", "*"), recursive=True)):
        if not path.endswith(DECK_SUFFIXES) or os.path.basename(path) in ("header.spice",
                                                                          "cells.spice"):
            continue
        try:
            with open(path, errors="replace") as handle:
                deck = handle.read(5_000_000)
        except OSError:
            continue
        shown = os.path.relpath(path, run.folder)
        if OWN_WIRE_C.search(deck):
            findings.append(f"{shown} sets wire_c itself")
        if not ANALYSIS.search(deck):
            continue
        decks += 1
        included = [os.path.abspath(os.path.join(os.path.dirname(path), name))
                    for name in INCLUDE.findall(deck)]
        if header not in included:
            findings.append(f"{shown} does not include {os.path.relpath(header, run.folder)}")
        for name in included:
            if name.endswith(".pm") or (name.endswith("header.spice") and name != header):
                findings.append(f"{shown} includes a header of its own ({name})")
    if decks == 0:
        findings.append("no deck with an analysis was found in the run folder")
    return findings


def own_header_lines(command, root=ROOT):
    """Source lines of a bench command's script and the bench modules it imports that write
    a corner header of their own."""
    scripts = [word for word in command.split() if word.endswith(".py")]
    lines = []
    queue = list(scripts)
    seen = set()
    while queue:
        script = queue.pop(0)
        if script in seen:
            continue
        seen.add(script)
        try:
            with open(os.path.join(root, script)) as handle:
                text = handle.read()
        except OSError:
            lines.append(f"{script}: missing")
            continue
        for number, line in enumerate(text.splitlines(), 1):
            if OWN_HEADER_SOURCE.search(line):
                lines.append(f"{script}:{number}: {line.strip()}")
            imported = re.match(r"\s*import (\w+)", line)
            if imported and os.path.isfile(os.path.join(root, "benches", imported.group(1) + ".py")):
                queue.append(f"benches/{imported.group(1)}.py")
    return lines


# runs

def signoff_command(run, config=CONFIG):
    command = ["signoff", "sim", config, run.bench, "--corner", run.corner, "--out", run.folder]
    if run.load == "doubled":
        command += ["--at", f"wire_c={DOUBLED_WIRE_C}"]
    return command


def execute(run, config=CONFIG):
    """Run signoff sim once; its output goes beside its folder, which signoff empties."""
    run.started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run.revision = revision()
    begin = time.monotonic()
    with open(run.folder + ".log", "w") as log:
        process = subprocess.Popen(signoff_command(run, config), cwd=ROOT, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    run.exit_code = process.returncode
    run.wall_s = time.monotonic() - begin
    run.cpu_s = usage.ru_utime + usage.ru_stime
    save(run)
    return run


def save(run):
    with open(run.folder + ".json", "w") as handle:
        json.dump({key: getattr(run, key) for key in ("bench", "corner", "load", "exit_code",
                                                      "wall_s", "cpu_s", "started",
                                                      "revision")}, handle)


def restore(run):
    """Exit code, times and output of a run made earlier."""
    try:
        with open(run.folder + ".json") as handle:
            saved = json.load(handle)
        with open(run.folder + ".log", errors="replace") as handle:
            run.output = handle.read()
    except (OSError, json.JSONDecodeError):
        return run
    for key in ("exit_code", "wall_s", "cpu_s", "started"):
        setattr(run, key, saved.get(key))
    run.revision = saved.get("revision") or "not recorded"
    return run


def revision():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown (git describe failed)"
    return done.stdout.strip()


# report

def number_text(value):
    return f"{value:.5g}"


def cell_text(cell):
    if cell.error:
        return f"**{cell.error}**"
    text = number_text(cell.worst)
    if len(cell.values) > 1:
        text += f" (worst of {len(cell.values)})"
    return text


def margin_text(cell, row):
    if cell.error or cell.margin is None:
        return "none"
    return f"{cell.margin:+.4g} {row.unit}".strip()


def rst_table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append("   * - " + (line[0] or " "))
        out += [f"     - {entry or ' '}" for entry in line[1:]]
    return out + [""]


def judged_corners(row, corners):
    return [name for name in corners if not row.corners or name in row.corners]


def report(path, context):
    """Write the report; returns the faults that must make the script fail."""
    rows, runs, cells, corners = (context["rows"], context["runs"], context["cells"],
                                  context["corners"])
    faults = []
    misses = []
    lines = [f".. generated by {GENERATOR} through make wire-load; rerun it rather than edit "
             "this file", "",
             "Margins at doubled wire load", "============================", ""]
    lines += [
        "Every block's schematic places a capacitor of ``wire_c`` on its internal nets, and the "
        "specification's corners set it to 0.15 fF. We have no layout yet, so each bench is "
        f"run at every corner once as the corner stands and once with ``--at "
        f"wire_c={DOUBLED_WIRE_C}``, and each row's margin is compared. Every figure is from "
        "the schematic, made by ``signoff sim`` through "
        f"``python3 {GENERATOR}`` at revision {context['revision']}. The runs started "
        f"between {context['first']} and {context['last']} and are kept under "
        f"``{context['root']}``.", "",
        "A margin is signed and given in the row's unit, and it is positive when the row is met. "
        "For a row with a lower and an upper limit it is the smaller of the two. Where a bench "
        "prints several values under one name, the one with the least margin is shown.", ""]
    if context["partial"]:
        lines += [f"This is a partial report: only {', '.join(context['partial'])} were run.", ""]

    table = []
    for row in rows:
        if row.bench not in context["run_benches"]:
            continue
        for corner in judged_corners(row, corners):
            pair = [cells.get((row.name, corner, load)) for load in LOADS]
            if pair[0] is None:
                continue
            folders = [os.path.relpath(runs[(row.bench, corner, load)].folder, context["root"])
                       for load in LOADS]
            name = row.name + (" (stretch)" if row.stretch else "")
            table.append([name, corner, f"{row.limits} {row.unit}".strip(),
                          cell_text(pair[0]), margin_text(pair[0], row),
                          cell_text(pair[1]), margin_text(pair[1], row),
                          f"``{folders[0]}``, ``{folders[1]}``"])
            for load, cell in zip(LOADS, pair):
                if cell.error:
                    faults.append(f"{row.name} at {corner}, {LOADS[load]}: {cell.error}")
            doubled = pair[1]
            if not doubled.error and doubled.margin < 0:
                before = pair[0]
                was = ("also missed at 0.15 fF" if not before.error and before.margin < 0
                       else "met at 0.15 fF" if not before.error else "unread at 0.15 fF")
                misses.append(f"{row.name} at {corner}: {number_text(doubled.worst)} "
                              f"{row.unit} against {row.limits}, margin "
                              f"{margin_text(doubled, row)}, {was}"
                              + (" (stretch row)" if row.stretch else ""))
    lines += ["Margins", "-------", ""]
    lines += rst_table(["Row", "Corner", "Limit", "0.15 fF", "Margin", "0.30 fF", "Margin",
                        "Run folders"], table)

    lines += ["Rows missed at 0.30 fF", "----------------------", ""]
    if misses:
        lines += [f"- {miss}" for miss in misses] + [""]
    elif faults:
        lines += ["No row that could be read is missed at 0.30 fF, but some could not be "
                  "read (below).", ""]
    else:
        lines += ["Every row is met at 0.30 fF.", ""]

    reach_lines = []
    for bench in context["run_benches"]:
        seen = []
        for corner in corners:
            run = runs.get((bench, corner, "doubled"))
            if run is None:
                continue
            if run.exit_code is None:
                seen.append(f"at {corner}: not run")
                continue
            if run.exit_code not in (0, 1):
                seen.append(f"at {corner}: not checked, the run failed")
                continue
            for finding in reach(run):
                seen.append(f"at {corner}: {finding}")
                faults.append(f"{bench} at {corner}, 0.30 fF: {finding}")
        verdict = "reaches every deck found" if not seen else "; ".join(seen)
        own = context["own_headers"].get(bench) or ["none"]
        reach_lines.append([bench, verdict, "; ".join(f"``{line}``" for line in own)])
    lines += ["How the doubled load reaches each bench", "---------------------------------------",
              "",
              "For each run at 0.30 fF the header that signoff wrote is read back, and every deck "
              "left in the run folder must include that header and set no ``wire_c`` of its own. "
              "The last column lists the lines of the bench's scripts that write a corner header "
              "themselves, which would keep the corner's own load.", ""]
    lines += rst_table(["Bench", "Doubled load", "Own header in the source"], reach_lines)

    for bench in context["run_benches"]:
        if any(row.bench == bench for row in rows):
            continue
        for run in runs.values():
            if run.bench == bench and run.exit_code != 0:
                faults.append(f"{run.name}: no row reads this bench, and its run exited with "
                              f"{run.exit_code}")
    for row in rows:
        if (row.name in context["no_bench"] and row.name not in context["pending_rows"]
                and not row.stretch):
            faults.append(f"{row.name}: {context['no_bench'][row.name]}")

    lines += ["Figures that could not be read", "------------------------------", ""]
    if faults:
        lines += [f"- {fault}" for fault in faults] + [""]
    else:
        lines += ["None.", ""]

    left = [f"- {bench['name']}: {bench['no_corners']}" for bench in context["benches"]
            if bench.get("no_corners")]
    left += [f"- {bench}: run, but no row reads its figures" for bench in context["run_benches"]
             if not any(row.bench == bench for row in rows)]
    for row in rows:
        if row.corners:
            left.append(f"- {row.name} is judged only at {', '.join(row.corners)}: {row.reason}")
    for row in rows:
        if row.name in context["no_bench"]:
            left.append(f"- {row.name} ({row.figure}): {context['no_bench'][row.name]}")
    lines += ["Left out", "--------", "",
              "Benches that simulate no corner are not run, rows are shown only at their own "
              "corners, and rows whose bench is not built are listed here.", ""]
    lines += left + [""]

    run_lines = [[os.path.relpath(run.folder, context["root"]), run.started or "not run",
                  "none" if run.exit_code is None else str(run.exit_code),
                  "" if run.wall_s is None else f"{run.wall_s:.0f}",
                  "" if run.cpu_s is None else f"{run.cpu_s:.0f}"]
                 for run in runs.values()]
    lines += ["Runs", "----", "",
              "Exit code 1 is signoff's for a missed row as well as for a failed run.", ""]
    lines += rst_table(["Folder", "Started", "Exit", "Wall (s)", "CPU (s)"], run_lines)

    with open(path, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    return faults


def plan(benches, corners, rows, pending, root, chosen_benches=None, chosen_corners=None):
    """Runs to make, benches left out and rows with no bench."""
    known = {bench["name"]: bench for bench in benches}
    no_bench = {}
    for row in rows:
        if row.bench in known:
            continue
        key = f"ramtine:spec:{row.name}"
        no_bench[row.name] = (f"no bench {row.bench}; on the pending list: {pending[key]}"
                               if key in pending else
                               f"no bench {row.bench}, and the row is not on the pending list"
                               + " (a stretch row)" * row.stretch)
    run_benches = [bench["name"] for bench in benches if not bench.get("no_corners")
                   and (not chosen_benches or bench["name"] in chosen_benches)]
    corner_names = [corner["name"] for corner in corners
                    if not chosen_corners or corner["name"] in chosen_corners]
    order = sorted(run_benches, key=lambda name: -known[name].get("minutes", 30))
    runs = {}
    for bench in order:
        for corner in corner_names:
            for load in LOADS:
                runs[(bench, corner, load)] = Run(bench, corner, load,
                                                  os.path.join(root, f"{bench}-{corner}-{load}"))
    return runs, run_benches, corner_names, no_bench


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=os.path.join(os.environ.get("TMPDIR", "/tmp"),
                                                       "ramtine-wire-load"),
                        help="folder for the run folders")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at once")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--benches", nargs="+", help="only these benches (partial report)")
    parser.add_argument("--corners", nargs="+", help="only these corners (partial report)")
    parser.add_argument("--no-run", action="store_true",
                        help="read the run folders of an earlier run")
    options = parser.parse_args(argv)
    partial = []
    if options.benches:
        partial.append(f"benches {' '.join(options.benches)}")
    if options.corners:
        partial.append(f"corners {' '.join(options.corners)}")
    if partial and os.path.abspath(options.report) == os.path.join(ROOT, REPORT):
        raise WireLoadError(f"a partial run needs a --report other than {REPORT}")
    if options.jobs < 1:
        raise WireLoadError("--jobs takes 1 or more")

    benches, corners, rows = load_config(options.config)
    check_corners(corners)
    pending = read_pending(os.path.join(ROOT, PENDING))
    root = os.path.abspath(options.root)
    runs, run_benches, corner_names, no_bench = plan(benches, corners, rows, pending, root,
                                                     options.benches, options.corners)
    unknown = set(options.benches or []) - {bench["name"] for bench in benches}
    unknown |= set(options.corners or []) - {corner["name"] for corner in corners}
    if unknown:
        raise WireLoadError(f"unknown bench or corner: {' '.join(sorted(unknown))}")
    os.makedirs(root, exist_ok=True)

    if options.no_run:
        for run in runs.values():
            restore(run)
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            waiting = {pool.submit(execute, run, options.config): run for run in runs.values()}
            for done in concurrent.futures.as_completed(waiting):
                run = done.result()
                print(f"wire_load: {run.name} exit {run.exit_code}, {run.wall_s:.0f} s wall, "
                      f"{run.cpu_s:.0f} s CPU", flush=True)
        for run in runs.values():
            restore(run)

    cells = {}
    for (bench, corner, load), run in runs.items():
        measured = [row for row in rows if row.bench == bench]
        for name, cell in evaluate(run, measured).items():
            cells[(name, corner, load)] = cell
    known = {bench["name"]: bench for bench in benches}
    starts = sorted(run.started for run in runs.values() if run.started)
    context = {
        "rows": rows, "runs": runs, "cells": cells, "corners": corner_names,
        "benches": benches, "run_benches": run_benches, "no_bench": no_bench,
        "revision": ", ".join(sorted({run.revision for run in runs.values() if run.revision}))
                    or "none (nothing was run)", "root": root, "partial": partial,
        "first": starts[0] if starts else "none", "last": starts[-1] if starts else "none",
        "pending_rows": {key.split(":", 2)[2] for key in pending
                         if key.startswith("ramtine:spec:")},
        "own_headers": {name: own_header_lines(known[name].get("command", ""))
                        for name in run_benches},
    }
    faults = report(options.report, context)
    print(f"wire_load: wrote {options.report}; {len(faults)} figures or runs could not be read")
    for fault in faults:
        print(f"wire_load: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WireLoadError as error:
        print(f"wire_load: {error}", file=sys.stderr)
        sys.exit(2)
