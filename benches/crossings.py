#!/usr/bin/env python3
"""Block benches and the closed loop at the crossings of the specification's corners."""

import argparse
import concurrent.futures
import glob
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "benches/crossings.py"

CORNERS = {
    "ss_cold": "slow and cold (ss, 0.665 V, 0 C, passives +20%)",
    "ff_hot": "fast and hot at low supply (ff, 0.665 V, 105 C, passives -20%)",
}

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


def loop_verdict(status, output, errors):
    """(passed, reasons) of one loop bench run: exit 0, locked = 1 and every figure parsed."""
    reasons = []
    if status != 0:
        reasons.append(f"exit status {status}")
        reasons += loop_notes(errors)
    figures, garbled = parse_figures(output)
    reasons += [f"unparsed figure '{line}'" for line in garbled]
    if "locked" not in figures:
        reasons.append("no locked figure")
    elif figures["locked"] != 1:
        reasons.append(f"locked = {figures['locked']:g}")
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


def block_job(corner, deck, folder):
    name = os.path.splitext(os.path.basename(deck))[0]
    place = os.path.join(folder, corner, name)
    status, output, errors, seconds = run(
        [os.path.join(ROOT, "benches", "ngrun"), corner, deck, place], place,
        os.path.join(folder, corner, f"{name}.log"))
    passed, reasons = block_verdict(status, output + errors)
    return {"corner": corner, "bench": name, "passed": passed, "reasons": reasons,
            "figures": parse_figures(output)[0], "cpu_s": seconds}


def loop_job(corner, folder):
    place = os.path.join(folder, corner, "loop")
    status, output, errors, seconds = run(
        [sys.executable, os.path.join(ROOT, "benches", "loop.py"), "--corner", corner,
         "--folder", place], place, os.path.join(folder, corner, "loop.log"))
    passed, reasons = loop_verdict(status, output, errors)
    return {"corner": corner, "bench": "loop", "passed": passed, "reasons": reasons,
            "notes": [] if status else loop_notes(errors),
            "figures": parse_figures(output)[0], "cpu_s": seconds}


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


def document(results, command, made_at):
    frequency = {corner: loop.FREQUENCY[corner] / 1e9 for corner in CORNERS}
    lines = [f".. generated by {GENERATOR}; rerun it (make crossings) rather than edit this file",
             "",
             "Corner crossings",
             "================",
             "",
             "The corners of the specification pair slow devices with high temperature and fast",
             "devices with low temperature. Every block bench and the closed loop also run at two",
             "crossings that the ranges allow, so that a block which stops working there is seen.",
             "The third crossing, passives against transistors, is not run here. Every figure",
             "below is from the schematic (pre-layout, ASAP7 models, ngspice 45), made by",
             f"``{command}`` at revision {made_at}.",
             "",
             "A block bench passes when its run exits cleanly, its failure count is zero and no",
             "line of its log reads as a failure. The loop passes when its run exits cleanly and",
             "prints ``locked = 1``. It runs at "
             + " and ".join(f"{frequency[corner]:.1f} GHz at {corner}" for corner in CORNERS)
             + ", the harder end of the input range for each.",
             ""]
    for corner, about in CORNERS.items():
        mine = [result for result in results if result["corner"] == corner]
        if not mine:
            continue
        title = f"{corner}: {about}"
        lines += [title, "-" * len(title), ""]
        rows = [(result["bench"], "pass" if result["passed"] else "FAIL",
                 f"{result['cpu_s']:.0f}") for result in mine]
        lines += table(rows, ("Bench", "Verdict", "CPU (s)")) + [""]
        for result in mine:
            heading = f"{result['bench']} at {corner}"
            lines += [heading, "^" * len(heading), ""]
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
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--benches", nargs="+", help="block benches by name (tb_divider ...) "
                        "and loop; all by default")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                        help="ngspice runs at once")
    parser.add_argument("--folder", default=os.path.join(os.environ.get("TMPDIR", "/tmp"),
                                                         "ramtine-runs", "crossings"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "crossings.rst"))
    options = parser.parse_args()

    decks = sorted(glob.glob(os.path.join(ROOT, "benches", "tb_*.sp")))
    names = [os.path.splitext(os.path.basename(deck))[0] for deck in decks] + ["loop"]
    wanted = options.benches or names
    unknown = sorted(set(wanted) - set(names))
    if unknown:
        raise CrossingError(f"no bench {', '.join(unknown)} (known: {', '.join(names)})")

    made_at = revision()

    # loops one at a time, since a loop run starts two ngspice runs of its own for the model
    results = []

    def report(result):
        results.append(result)
        print(f"{result['corner']} {result['bench']}: "
              f"{'pass' if result['passed'] else 'FAIL'} ({result['cpu_s']:.0f} s)"
              + "".join(f"\n    {reason}" for reason in result["reasons"]), flush=True)

    if "loop" in wanted:
        for corner in options.corners:
            report(loop_job(corner, options.folder))

    # block benches, options.jobs at a time
    jobs = [(corner, deck) for corner in options.corners for deck in decks
            if os.path.splitext(os.path.basename(deck))[0] in wanted]
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for future in [pool.submit(block_job, corner, deck, options.folder)
                       for corner, deck in jobs]:
            report(future.result())

    order = {corner: index for index, corner in enumerate(CORNERS)}
    results.sort(key=lambda result: (order[result["corner"]], result["bench"] != "loop",
                                     result["bench"]))
    command = "python3 " + GENERATOR
    if options.corners != list(CORNERS) or options.benches:
        command += " " + " ".join(sys.argv[1:])
    # a commit that lands during the run leaves a mixed record, so the document says so
    finished_at = revision()
    if finished_at != made_at:
        made_at = f"{made_at} (the tree was at {finished_at} when the run ended)"
    with open(options.out, "w") as handle:
        handle.write(document(results, command, made_at))
    failed = [result for result in results if not result["passed"]]
    print(f"crossings: {len(results) - len(failed)} passed, {len(failed)} failed; "
          f"written to {options.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
