#!/usr/bin/env python3
"""Block benches and the closed loop at the crossings of the specification's corners, and the
loop at two input duties and near the control window's slow edge."""

import argparse
import collections
import concurrent.futures
import glob
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corners  # noqa: E402
import loop  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "benches/crossings.py"

Point = collections.namedtuple("Point", "name corner blocks duty slow_edge about")

POINTS = (
    Point("ss_cold", "ss_cold", True, None, False,
          "Slow devices and passives at the cold end"),
    Point("ff_hot", "ff_hot", True, None, False,
          "Fast devices and passives, hot and at the low supply"),
    Point("ss_passives_low", "ss_passives_low", True, None, False,
          "Slow devices at ss_hot's supply and temperature, with ff_cold's passives"),
    Point("ff_passives_high", "ff_passives_high", True, None, False,
          "Fast devices at ff_cold's supply and temperature, with ss_hot's passives"),
    Point("tt_duty45", "tt", False, 0.45, False,
          "The loop at tt with the input clock high for 45% of its period"),
    Point("tt_duty55", "tt", False, 0.55, False,
          "The loop at tt with the input clock high for 55% of its period"),
    Point("tt_slow_edge", "tt", False, None, True,
          "The loop at tt, locked near the slow edge of the control window"),
    Point("ss_hot_slow_edge", "ss_hot", False, None, True,
          "The loop at ss_hot, locked near the slow edge of the control window"),
    Point("ff_cold_slow_edge", "ff_cold", False, None, True,
          "The loop at ff_cold, locked near the slow edge of the control window"),
)
POINT = {point.name: point for point in POINTS}

# A loop run holds two ngspice runs at once while its model comparison characterises the
# blocks, so it takes two of the --jobs slots.
LOOP_RUNS = 2
LOOPS_AT_ONCE = 4
MOST_JOBS = 8

# counters a block bench prints at its end; any other name = number line is a figure
COUNTERS = {"failures", "fails", "fail", "failed_measurements"}

# an echoed figure is "name = value" with single spaces; ngspice pads its own meas lines
FIGURE = re.compile(r"^([A-Za-z_][\w.{}\[\]]*) = (\S+)$")
FAILURE = re.compile(r"^\s*(fail\b|error\b|error:|fail:)", re.IGNORECASE)
ABORTS = ("aborted", "timestep too small", "simulation interrupted", "fatal error")
INDEXED = re.compile(r"^(.*)\[(\d+)\]$")


class CrossingError(Exception):
    pass


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_figures(text):
    """Figures of a log as {name: value}, and the name = value lines whose value is no number.

    A name printed twice keeps its last value, as a run that repeats a figure means it.
    """
    figures, garbled = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        value = number(match.group(2))
        if value is None:
            garbled.append(line.strip())
        else:
            figures[match.group(1)] = value
    return figures, garbled


def failure_lines(text):
    """Lines that report a failed check or an aborted run."""
    found = []
    for line in text.splitlines():
        lowered = line.strip().lower()
        if FIGURE.match(line):
            continue
        if FAILURE.match(line) or any(sign in lowered for sign in ABORTS):
            found.append(line.strip())
    return found


def counters(figures):
    return {name: value for name, value in figures.items()
            if name.rsplit(".", 1)[-1].lower() in COUNTERS}


def block_verdict(status, text):
    """(passed, reasons) of one block bench run from its exit status and log.

    It passes only when ngspice and the runner exited 0, the log holds a failure counter and
    every counter is zero, no line reads as a failure, and every figure line parses.
    """
    reasons = []
    if status != 0:
        reasons.append(f"exit status {status}")
    figures, garbled = parse_figures(text)
    if not figures:
        reasons.append("no figures in the log")
    count = counters(figures)
    if not count:
        reasons.append("no failure count in the log, so the bench did not finish")
    for name, value in sorted(count.items()):
        if value != 0:
            reasons.append(f"{name} = {value:g}")
    reasons += [f"unparsed figure '{line}'" for line in garbled]
    reasons += failure_lines(text)
    return not reasons, reasons


def loop_notes(errors):
    """The loop bench's own messages on stderr, such as a model comparison it could not make."""
    return [line.strip() for line in errors.splitlines() if line.startswith("loop:")]


def loop_verdict(status, output, errors, point=None):
    """(passed, reasons) of one loop bench run.

    It passes on exit 0 with every figure parsed, locked = 1 and a model_error_pct. A duty
    point must print its own duty, and a slow-edge point slow_edge = 1 and its
    vctrl_window_share, so that a run which ignored its option fails. The reasons end with
    the bench's own messages, or with the last line on stderr of a run that exited non-zero
    without one, such as a usage error.
    """
    reasons = []
    if status != 0:
        reasons.append(f"exit status {status}")
    figures, garbled = parse_figures(output)
    reasons += [f"unparsed figure '{line}'" for line in garbled]
    if "locked" not in figures:
        reasons.append("no locked figure")
    elif figures["locked"] != 1:
        reasons.append(f"locked = {figures['locked']:g}")
    if "model_error_pct" not in figures:
        reasons.append("no model_error_pct, so the model comparison was not made")
    if point is not None and point.duty is not None:
        if "duty" not in figures:
            reasons.append("no duty figure")
        elif abs(figures["duty"] - point.duty) > 1e-6:
            reasons.append(f"duty = {figures['duty']:g}, not {point.duty:g}")
    if point is not None and point.slow_edge:
        if figures.get("slow_edge") != 1:
            reasons.append("no slow_edge = 1 figure")
        if "vctrl_window_share" not in figures:
            reasons.append("no vctrl_window_share figure")
    if reasons:
        notes = loop_notes(errors)
        last = [line.strip() for line in errors.splitlines() if line.strip()][-1:]
        reasons += notes or (last if status != 0 else [])
    return not reasons, reasons


def shown_figures(figures):
    """Figures for the table, with indexed ones (name[k]) folded into one row each."""
    rows, folded = [], {}
    for name, value in figures.items():
        match = INDEXED.match(name)
        if match:
            folded.setdefault(match.group(1), []).append((int(match.group(2)), value))
        else:
            rows.append((name, f"{value:.6g}"))
    for name, values in folded.items():
        numbers = [value for _, value in sorted(values)]
        rows.append((f"{name}[{min(k for k, _ in values)}..{max(k for k, _ in values)}]",
                     f"{len(numbers)} values, {min(numbers):.4g} to {max(numbers):.4g}"))
    return rows


def run(command, folder, log):
    """Run one command, keeping its output in log; returns (status, stdout, stderr, CPU seconds).

    The CPU time is the command's own and that of the processes it waited for, from wait4,
    so two runs at once do not count each other's time.
    """
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ, TMPDIR=folder)
    out_path, err_path = log, log + ".stderr"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=out, stderr=err)
        _, wait_status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(wait_status)
    with open(out_path) as out, open(err_path) as err:
        output, errors = out.read(), err.read()
    return process.returncode, output, errors, usage.ru_utime + usage.ru_stime


def failed_run(point, bench, error):
    return {"point": point.name, "corner": point.corner, "bench": bench, "passed": False,
            "reasons": [str(error)], "figures": {}, "cpu_s": 0.0}


def block_job(point, deck, folder):
    name = os.path.splitext(os.path.basename(deck))[0]
    place = os.path.join(folder, point.name, name)
    try:
        status, output, errors, seconds = run(
            [os.path.join(ROOT, "benches", "ngrun"), point.corner, deck, place], place,
            os.path.join(folder, point.name, f"{name}.log"))
    except OSError as error:
        return failed_run(point, name, error)
    passed, reasons = block_verdict(status, output + errors)
    return {"point": point.name, "corner": point.corner, "bench": name, "passed": passed,
            "reasons": reasons, "figures": parse_figures(output)[0], "cpu_s": seconds}


def loop_options(point):
    """The loop bench's options at one point, its run folder left out."""
    options = ["--corner", point.corner]
    if point.duty is not None:
        options += ["--duty", f"{point.duty:g}"]
    if point.slow_edge:
        options.append("--slow-edge")
    return options


def loop_command(point, place):
    return ([sys.executable, os.path.join(ROOT, "benches", "loop.py")] + loop_options(point)
            + ["--folder", place])


def loop_job(point, folder):
    place = os.path.join(folder, point.name, "loop")
    try:
        status, output, errors, seconds = run(loop_command(point, place), place,
                                              os.path.join(folder, point.name, "loop.log"))
    except OSError as error:
        return failed_run(point, "loop", error)
    passed, reasons = loop_verdict(status, output, errors, point)
    return {"point": point.name, "corner": point.corner, "bench": "loop", "passed": passed,
            "reasons": reasons, "notes": [] if reasons else loop_notes(errors),
            "figures": parse_figures(output)[0], "cpu_s": seconds}


def slots(task):
    return LOOP_RUNS if task[1] == "loop" else 1


def schedule(tasks, capacity, work, report):
    """Run tasks (point, bench) through work, at most capacity ngspice runs and
    LOOPS_AT_ONCE loops at once, handing each result to report as it ends.

    Tasks start in their listed order, and a later one starts early only where it fits in
    the slots that the next in order cannot use.
    """
    if any(slots(task) > capacity for task in tasks):
        raise CrossingError(f"a loop run holds {LOOP_RUNS} ngspice runs at once, "
                            f"so it cannot run with --jobs {capacity}")
    pending, running = list(tasks), {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=capacity) as pool:
        while pending or running:
            used = sum(slots(task) for task in running.values())
            loops = sum(task[1] == "loop" for task in running.values())
            for task in list(pending):
                if used + slots(task) > capacity:
                    continue
                if task[1] == "loop" and loops >= LOOPS_AT_ONCE:
                    continue
                pending.remove(task)
                running[pool.submit(work, task)] = task
                used += slots(task)
                loops += task[1] == "loop"
            done, _ = concurrent.futures.wait(running,
                                              return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                del running[future]
                report(future.result())


def table(rows, header):
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(),
             rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip()
              for row in rows]
    return lines + [rule]


def revision():
    """HEAD's short hash, marked when the benches or the circuits differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches"],
                                 cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingError(f"cannot read the revision: {error}") from error
    return head + (" with uncommitted changes to spice/ or benches/" if changed.strip() else "")


def conditions(corner, table):
    """Process, supply, temperature and passives of a corner, as the document gives them."""
    process, vdd, temp, params = table[corner]
    resistors, capacitors = params.get("res_scale"), params.get("cap_scale")
    passives = (f"passives x{resistors}" if resistors == capacitors
                else f"resistors x{resistors}, capacitors x{capacitors}")
    return f"{process}, {vdd} V, {temp} C, {passives}"


def frequency_text(point, figures):
    if "frequency_ghz" in figures:
        return f"{figures['frequency_ghz']:.3g}"
    if not point.slow_edge and point.corner in loop.FREQUENCY:
        return f"{loop.FREQUENCY[point.corner] / 1e9:.1f}"
    return "missing"


def figure_text(figures, name, digits):
    return f"{figures[name]:.{digits}f}" if name in figures else "missing"


SUMMARY = ("Point", "Verdict", "CPU (s)", "Input (GHz)", "Locked", "Static error (ps)",
           "model_error_pct", "Tau transistor (ns)", "Tau model (ns)", "VCTRL window share")


def summary(results):
    """Summary rows, one a point in POINTS order. A loop figure the run did not print reads
    missing, and a point whose loop was not run reads not run."""
    rows = []
    for point in POINTS:
        mine = [result for result in results if result["point"] == point.name]
        if not mine:
            continue
        failed = sum(not result["passed"] for result in mine)
        verdict = f"FAIL ({failed} of {len(mine)})" if failed else "pass"
        cpu = f"{sum(result['cpu_s'] for result in mine):.0f}"
        runs = [result for result in mine if result["bench"] == "loop"]
        if not runs:
            rows.append((point.name, verdict, cpu) + ("not run",) * (len(SUMMARY) - 3))
            continue
        figures = runs[0]["figures"]
        if "locked" in figures:
            locked = "yes" if figures["locked"] == 1 else f"no ({figures['locked']:g})"
        else:
            locked = "missing"
        if "vctrl_window_share" in figures or point.slow_edge:
            share = figure_text(figures, "vctrl_window_share", 2)
        else:
            share = "not printed"
        rows.append((point.name, verdict, cpu, frequency_text(point, figures), locked,
                     figure_text(figures, "static_error_ps", 2),
                     figure_text(figures, "model_error_pct", 1),
                     figure_text(figures, "tau_transistor_ns", 2),
                     figure_text(figures, "tau_model_ns", 2), share))
    return rows


ALONE = "the point changes only the loop bench's own settings"


def ran_text(point, benches):
    """What was run at a point, in a sentence or two."""
    loop_line = "python3 benches/loop.py " + " ".join(loop_options(point))
    blocks = [bench for bench in benches if bench != "loop"]
    count = f"{len(blocks)} block bench" + ("es" if len(blocks) > 1 else "")
    if blocks and "loop" in benches:
        return (f"We ran {count} through benches/ngrun at {point.corner} and the closed loop "
                f"with ``{loop_line}``.")
    if blocks:
        return f"We ran {count} through benches/ngrun at {point.corner}, and not the loop."
    return (f"We ran the closed loop with ``{loop_line}``. The block benches were not run "
            f"here, as {ALONE}.")


def left_out(names, selected, wanted):
    """(point, benches not run, reason) for every point, in POINTS order."""
    blocks = [name for name in names if name != "loop"]
    rows = []
    for point in POINTS:
        if point.name not in selected:
            rows.append((point.name, "every bench", "point left out with --points"))
            continue
        if not point.blocks:
            rows.append((point.name, "every block bench", ALONE))
        else:
            dropped = [name for name in blocks if name not in wanted]
            if dropped:
                rows.append((point.name, ", ".join(dropped), "left out with --benches"))
        if "loop" not in wanted:
            rows.append((point.name, "loop", "left out with --benches"))
    return rows


def bench_section(result):
    heading = f"{result['bench']} at {result['point']}"
    lines = [heading, "^" * len(heading), ""]
    if result["reasons"]:
        lines += ["The run failed:", ""]
        lines += [f"- ``{reason}``" for reason in result["reasons"]] + [""]
    else:
        lines += ["The run passed.", ""]
    if result.get("notes"):
        lines += ["It reported:", ""]
        lines += [f"- ``{note}``" for note in result["notes"]] + [""]
    shown = shown_figures(result["figures"])
    if shown:
        lines += table(shown, ("Figure", "Value")) + [""]
    else:
        lines += ["It printed no figures.", ""]
    return lines


def document(results, command, made_at, missing=(), table_of_corners=None):
    """The record as reStructuredText. missing holds (point, benches, reason) rows for what
    was not run."""
    corner_table = table_of_corners or corners.corners()
    order = {point.name: index for index, point in enumerate(POINTS)}
    results = sorted(results, key=lambda result: (order[result["point"]],
                                                  result["bench"] != "loop", result["bench"]))
    lines = [f".. generated by {GENERATOR}; rerun it (make crossings) rather than edit this file",
             "",
             "Corner crossings",
             "================",
             "",
             "The corners of the specification pair slow devices with high temperature and fast",
             "devices with low temperature. We also run every block bench and the closed loop at",
             "the crossings that its ranges allow (slow and cold, fast and hot at the low supply,",
             "and passives against transistors), so that a block which stops working there is",
             "seen. The loop also runs at tt with the input duty at 45% and 55%, and at tt, ss_hot",
             "and ff_cold with its lock point near the slow edge of the control window. There the",
             "loop bench picks the band and input frequency that put the lock VCTRL low in the",
             "window and makes its model comparison at that point.",
             "",
             "Every figure below is from the schematic (pre-layout, ASAP7 models, ngspice 45),",
             f"made by ``{command}`` at revision {made_at}.",
             "",
             "A block bench passes when its run exits cleanly, its failure count is zero and no",
             "line of its log reads as a failure. A loop run passes when it exits cleanly, prints",
             "``locked = 1`` and prints ``model_error_pct``, so a model comparison that could not",
             "be made fails the run. A duty point must also print its duty, and a slow-edge point",
             "``slow_edge = 1`` and ``vctrl_window_share`` (0 at the slow edge of the window, 1 at",
             "the fast edge). A point passes when every bench run at it passes. The loop's static",
             "error and model error are shown as measured and are not compared with the",
             "specification's limits here.",
             "",
             "Summary",
             "-------",
             ""]
    lines += table(summary(results), SUMMARY) + [""]
    lines += ["The input frequency is the loop bench's own for the corner, or the one it",
              "printed at a slow-edge point. A figure the run did not print reads missing.",
              "",
              "Points",
              "------",
              ""]
    lines += table([(point.name, conditions(point.corner, corner_table),
                     "block benches and loop" if point.blocks else "loop")
                    for point in POINTS], ("Point", "Corner", "Benches")) + [""]
    if missing:
        lines += ["Not run", "-------", "", "These benches were not run in this record:", ""]
        lines += table(list(missing), ("Point", "Not run", "Reason")) + [""]
    for point in POINTS:
        mine = [result for result in results if result["point"] == point.name]
        if not mine:
            continue
        lines += [point.name, "-" * len(point.name), ""]
        lines += [f"{point.about} ({conditions(point.corner, corner_table)}). "
                  + ran_text(point, [result["bench"] for result in mine]), ""]
        lines += table([(result["bench"], "pass" if result["passed"] else "FAIL",
                         f"{result['cpu_s']:.0f}") for result in mine],
                       ("Bench", "Verdict", "CPU (s)")) + [""]
        for result in mine:
            lines += bench_section(result)
    return "\n".join(lines).rstrip() + "\n"


def tasks_for(selected, decks, wanted):
    """(point, bench) pairs to run, the loops first since they take longest."""
    names = sorted(os.path.splitext(os.path.basename(deck))[0] for deck in decks)
    loops = [(POINT[name], "loop") for name in selected if "loop" in wanted]
    blocks = [(POINT[name], bench) for name in selected if POINT[name].blocks
              for bench in names if bench in wanted]
    return loops + blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", "--corners", nargs="+", metavar="POINT",
                        default=[point.name for point in POINTS],
                        choices=[point.name for point in POINTS],
                        help=f"{', '.join(POINT)}; all by default")
    parser.add_argument("--benches", nargs="+", help="block benches by name (tb_divider ...) "
                        "and loop; all by default")
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, MOST_JOBS + 1),
                        help="ngspice runs at once; a loop run counts as two")
    parser.add_argument("--folder", default=os.path.join(os.environ.get("TMPDIR", "/tmp"),
                                                         "ramtine-runs", "crossings"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "crossings.rst"))
    arguments = sys.argv[1:] if argv is None else argv
    options = parser.parse_args(arguments)

    decks = sorted(glob.glob(os.path.join(ROOT, "benches", "tb_*.sp")))
    names = [os.path.splitext(os.path.basename(deck))[0] for deck in decks] + ["loop"]
    wanted = options.benches or names
    unknown = sorted(set(wanted) - set(names))
    if unknown:
        raise CrossingError(f"no bench {', '.join(unknown)} (known: {', '.join(names)})")
    selected = [point.name for point in POINTS if point.name in options.points]
    tasks = tasks_for(selected, decks, wanted)
    if not tasks:
        raise CrossingError("the chosen points and benches leave nothing to run")
    table_of_corners = corners.corners()

    made_at = revision()
    results = []

    def report(result):
        results.append(result)
        print(f"{result['point']} {result['bench']}: "
              f"{'pass' if result['passed'] else 'FAIL'} ({result['cpu_s']:.0f} s)"
              + "".join(f"\n    {reason}" for reason in result["reasons"]), flush=True)

    deck_of = {os.path.splitext(os.path.basename(deck))[0]: deck for deck in decks}

    def work(task):
        point, bench = task
        if bench == "loop":
            return loop_job(point, options.folder)
        return block_job(point, deck_of[bench], options.folder)

    schedule(tasks, options.jobs, work, report)

    # run folders and the output file say nothing of what was run
    shown, skip = [], False
    for argument in arguments:
        if skip:
            skip = False
        elif argument in ("--folder", "--out"):
            skip = True
        elif not argument.startswith(("--folder=", "--out=")):
            shown.append(argument)
    command = " ".join(["python3", GENERATOR] + shown)

    # a commit that lands during the run leaves a mixed record, so the document says so
    finished_at = revision()
    if finished_at != made_at:
        made_at = f"{made_at} (the tree was at {finished_at} when the run ended)"
    missing = left_out(names, selected, wanted)
    with open(options.out, "w") as handle:
        handle.write(document(results, command, made_at, missing, table_of_corners))
    failed = [result for result in results if not result["passed"]]
    print(f"crossings: {len(results) - len(failed)} passed, {len(failed)} failed; "
          f"written to {options.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, corners.CornerError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
