#!/usr/bin/env python3
"""Phase spacing and static error of the line_mc bench over twenty seeds at the specification's corners, written to doc/line_mc_seeds.rst."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import crossings  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "benches/line_mc_seeds.py"
BENCH = os.path.join(ROOT, "benches", "line_mc.py")
CORNERS = ("tt", "ss_hot", "ff_cold")
SEEDS = tuple(range(1, 21))
ROWS = ("phase_spacing", "pd_cp_static_error")
SPACINGS = ("P1-P2", "P2-P3", "P3-P4", "P4-P5", "P5-P6", "P6-P7", "P7-P8", "P8-P1 (wrap)")

# Each line_mc run holds WORKERS ngspice processes, so the three corners at once take six
# cores.
CORNERS_AT_ONCE = 3
WORKERS = 2

SEED_FIGURE = re.compile(r"^spacing_error_ps_seed(\d+)_(\d+g\d)$")
FREQUENCY_FIGURE = re.compile(r"^cpu_s_(\d+g\d)$")


class RecordError(Exception):
    pass


def revision():
    """HEAD's short hash as git describe --always --dirty gives it, with the changed files
    that the bench reads named and the others counted."""
    try:
        head = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                              cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the revision: {error}") from error
    changed = sorted(line[3:] for line in status.splitlines() if line.strip())
    if not changed:
        return head
    read = [path for path in changed if path.split("/")[0] in ("benches", "spice", "signoff")]
    others = len(changed) - len(read)
    parts = []
    if read:
        parts.append(", ".join(read[:-1]) + " and " + read[-1] if len(read) > 1 else read[0])
    if others:
        parts.append(f"{others} other file{'s' if others > 1 else ''}")
    return f"{head}, with uncommitted changes to {' and to '.join(parts)}"


def limits():
    """{row: max} of the two rows, from the specification's limits and the project's rows."""
    found = {}
    for name in ("ramtine.limits.toml", "ramtine.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if spec.get("name") in ROWS and "max" in spec:
                    found[spec["name"]] = spec["max"]
    missing = [row for row in ROWS if row not in found]
    if missing:
        raise RecordError(f"no limit for {', '.join(missing)} in signoff/")
    return found


def ghz(suffix):
    """3.2 from 3g2."""
    return float(suffix.replace("g", "."))


def parse(output, seeds=None):
    """One line_mc run's figures as a record.

    A figure line whose value is no number, a missing figure, a seed without both
    frequencies, or seeds other than those asked for fail.
    """
    figures, garbled = crossings.parse_figures(output)
    if garbled:
        raise RecordError(f"unparsed figure line: {garbled[0]}")

    suffixes = sorted((match.group(1) for match in map(FREQUENCY_FIGURE.match, figures) if match),
                      key=ghz)
    if not suffixes:
        raise RecordError("no cpu_s_<frequency> line in the output")
    found = {}
    for match in filter(None, map(SEED_FIGURE.match, figures)):
        found.setdefault(int(match.group(1)), set()).add(match.group(2))
    if not found:
        raise RecordError("no seed's spacing error in the output")
    for seed, have in sorted(found.items()):
        if have != set(suffixes):
            raise RecordError(f"seed {seed} has figures at {', '.join(sorted(have))}, "
                              f"not at every frequency run")
    if seeds is not None and sorted(found) != sorted(seeds):
        raise RecordError(f"the output has seeds {sorted(found)}, not {sorted(seeds)}")

    names = ["seeds", "cpu_s", "spacing_worst_seed_ps", "spacing_three_sigma_ps",
             "spacing_error_ps", "static_worst_seed_abs_ps", "static_sigma_ps", "static_dof",
             "static_three_sigma_ps", "worst_static_error_abs_ps"]
    names += [f"spacing_{part}_{figure}" for part in ("inner", "wrap")
              for figure in ("sigma_ps", "dof", "three_sigma_ps")]
    names += ["spacing_wrap_residual_sigma_ps"]
    names += [f"static_mean_ps_{suffix}" for suffix in suffixes]
    for k in range(1, 9):
        names += [f"spacing_sigma_ps_k{k}"]
        names += [f"spacing_mean_ps_k{k}_{suffix}" for suffix in suffixes]
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"no {missing[0]} in the output" if len(missing) == 1 else
                          f"no {missing[0]} and {len(missing) - 1} more figures in the output")
    if figures["seeds"] != len(found):
        raise RecordError(f"the output counts {figures['seeds']:g} seeds and has figures for "
                          f"{len(found)}")

    def ps(name):
        return figures[name]

    return {"seeds": sorted(found),
            "frequencies": [ghz(suffix) for suffix in suffixes],
            "spacing_worst_seed": ps("spacing_worst_seed_ps"),
            "spacing_three_sigma": ps("spacing_three_sigma_ps"),
            "spacing": ps("spacing_error_ps"),
            "spacings": [{"means": [ps(f"spacing_mean_ps_k{k}_{suffix}") for suffix in suffixes],
                          "sigma": ps(f"spacing_sigma_ps_k{k}")}
                         for k in range(1, 9)],
            "inner": {"sigma": ps("spacing_inner_sigma_ps"), "dof": ps("spacing_inner_dof"),
                      "three_sigma": ps("spacing_inner_three_sigma_ps")},
            "wrap": {"sigma": ps("spacing_wrap_sigma_ps"), "dof": ps("spacing_wrap_dof"),
                     "three_sigma": ps("spacing_wrap_three_sigma_ps"),
                     "residual_sigma": ps("spacing_wrap_residual_sigma_ps")},
            "static_worst_seed": ps("static_worst_seed_abs_ps"),
            "static_means": [ps(f"static_mean_ps_{suffix}") for suffix in suffixes],
            "static_sigma": ps("static_sigma_ps"),
            "static_dof": ps("static_dof"),
            "static_three_sigma": ps("static_three_sigma_ps"),
            "static": ps("worst_static_error_abs_ps")}


def corner_job(corner, folder, seeds=SEEDS, bench=BENCH, workers=WORKERS):
    """One corner of the bench in a folder of its own, with the revision before and after.
    The bench runs workers ngspice runs at once."""
    place = os.path.join(folder, corner)
    command = [sys.executable, bench, "--corner", corner, "--folder", place,
               "--seeds"] + [str(seed) for seed in seeds] + ["--workers", str(workers)]
    started = revision()
    try:
        status, output, errors, seconds = crossings.run(command, place,
                                                        os.path.join(folder, f"{corner}.log"))
    except OSError as error:
        status, output, errors, seconds = None, "", "", 0.0
        reason = f"cannot run the bench: {error}"
    ended = revision()
    result = {"corner": corner, "record": None, "reasons": [], "cpu_s": seconds,
              "folder": place, "revision": started if started == ended else f"{started}, then {ended}"}
    if status is None:
        result["reasons"].append(reason)
        return result
    if status:
        last = [line.strip() for line in errors.splitlines() if line.strip()][-3:]
        result["reasons"].append(f"exit status {status}" + (": " + " / ".join(last) if last else ""))
        return result
    try:
        result["record"] = parse(output, seeds)
    except RecordError as error:
        result["reasons"].append(str(error))
    return result


def seed_text(seeds):
    if len(seeds) > 2 and seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


def frequency_text(frequencies):
    texts = [f"{frequency:.1f}" for frequency in frequencies]
    return (", ".join(texts[:-1]) + " and " + texts[-1] if len(texts) > 1 else texts[0]) + " GHz"


def corner_section(result):
    corner = result["corner"]
    lines = [corner, "~" * len(corner), ""]
    record = result["record"]
    if record is None:
        lines += [f"The run at {corner} failed, so it has no figures. It ran at revision "
                  f"{result['revision']} in {result['folder']} and took "
                  f"{result['cpu_s']:.0f} CPU s.", ""]
        lines += [f"- ``{reason}``" for reason in result["reasons"]]
        return lines + [""]

    frequencies = record["frequencies"]
    lines += [f"Seeds {seed_text(record['seeds'])} at {frequency_text(frequencies)}, "
              f"revision {result['revision']}, run folder {result['folder']}, "
              f"{result['cpu_s']:.0f} CPU s.", ""]

    header = (("Spacing",) + tuple(f"Mean {frequency:.1f} GHz (ps)" for frequency in frequencies)
              + ("Own sigma (ps)",))
    rows = [(name,) + tuple(f"{mean:.3f}" for mean in spacing["means"])
            + (f"{spacing['sigma']:.3f}",)
            for name, spacing in zip(SPACINGS, record["spacings"])]
    rows.append(("Static error",) + tuple(f"{mean:.3f}" for mean in record["static_means"])
                + (f"{record['static_sigma']:.3f}",))
    lines += crossings.table(rows, header) + [""]

    inner, wrap = record["inner"], record["wrap"]
    rows = [("P1-P2 to P7-P8, pooled", f"{inner['sigma']:.3f}", f"{inner['dof']:g}",
             f"{inner['three_sigma']:.3f}"),
            ("P8-P1 (wrap)", f"{wrap['sigma']:.3f}", f"{wrap['dof']:g}",
             f"{wrap['three_sigma']:.3f}"),
            ("Static error", f"{record['static_sigma']:.3f}", f"{record['static_dof']:g}",
             f"{record['static_three_sigma']:.3f}")]
    lines += crossings.table(rows, ("Figure", "Sigma (ps)", "Degrees of freedom",
                                    "|mean| + 3 sigma (ps)")) + [""]

    lines += [f"The worst seed's spacing error is {record['spacing_worst_seed']:.3f} ps and "
              f"the largest |mean| + 3 sigma {record['spacing_three_sigma']:.3f} ps, so "
              f"phase_spacing reads {record['spacing']:.3f} ps. The worst seed's |static "
              f"error| is {record['static_worst_seed']:.3f} ps and |mean| + 3 sigma "
              f"{record['static_three_sigma']:.3f} ps, so pd_cp_static_error reads "
              f"{record['static']:.3f} ps.", ""]
    return lines


def document(results, command, limit):
    lines = [f".. generated by {GENERATOR} (make line-mc-seeds), so rerun it rather than edit "
             "this file",
             "",
             "Phase spacing and static error at more seeds",
             "============================================",
             "",
             "The line_mc bench runs the whole core with a threshold shift of sigma",
             "20 mV/sqrt(nfin) drawn for every device, one copy a seed, and reads each seed's",
             "eight phase spacings and static error at its own zero of net pump charge. CI runs",
             "seeds 1 to 4, and with that few seeds the worst one depends on which seeds are",
             "drawn. The phase_spacing row (at most "
             f"{limit['phase_spacing']:g} ps) and the pd_cp_static_error project row",
             f"(at most {limit['pd_cp_static_error']:g} ps) therefore take the larger of the worst "
             "seed and",
             "|mean| + 3 sigma over the seeds. This record runs the bench at more seeds to show",
             "where those figures settle, and it gates nothing.",
             "",
             "For each spacing we take every seed's signed error, spacing - T/8, and its mean",
             "at each frequency on its own. A sigma is pooled as the squared deviations from",
             "each group's own mean, summed and divided by the number of values less the",
             "number of groups. The seven spacings inside the line (P1-P2 to P7-P8) are one",
             "stage each, so they share one sigma pooled over spacing and frequency, and",
             "their figure is the largest |mean| over spacing and frequency plus 3 sigma. The",
             "wrap from P8 to the next cycle's P1 carries 7/8 of the static error with the",
             "opposite sign. Its sigma adds 7/8 of the static error's sigma in quadrature to",
             "the sigma of its residual (the wrap's error plus 7/8 of the static error), and",
             "its figure is its largest |mean| plus 3 sigma. The row's three-sigma figure is",
             "the larger of the two. The static error takes |mean| + 3 sigma of its own.",
             "",
             "A seed's values at the two frequencies come from one draw, so a sigma has the",
             "seeds less one degrees of freedom, seven times that for the inner spacings (an",
             "upper bound, since neighbouring spacings share a tap), and the wrap's follow",
             "from Welch and Satterthwaite. Each spacing's own sigma is listed for comparison",
             "and enters no figure.",
             "",
             "Every figure is from the schematic (pre-layout, ASAP7 models, ngspice 45), made by",
             f"``{command}``.",
             ""]

    rows = []
    for result in results:
        record = result["record"]
        if record is None:
            rows.append((result["corner"], "failed") + ("none",) * 7
                        + (f"{result['cpu_s']:.0f}",))
            continue
        rows.append((result["corner"], "ran", seed_text(record["seeds"]),
                     f"{record['spacing_worst_seed']:.3f}", f"{record['spacing_three_sigma']:.3f}",
                     f"{record['spacing']:.3f}", f"{record['static_worst_seed']:.3f}",
                     f"{record['static_three_sigma']:.3f}", f"{record['static']:.3f}",
                     f"{result['cpu_s']:.0f}"))
    lines += ["Corners", "-------", ""]
    lines += crossings.table(rows, ("Corner", "Run", "Seeds", "Spacing worst seed (ps)",
                                    "Spacing 3 sigma (ps)", "phase_spacing (ps)",
                                    "Static worst seed (ps)", "Static 3 sigma (ps)",
                                    "pd_cp_static_error (ps)", "CPU (s)")) + [""]
    for result in results:
        lines += corner_section(result)
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--folder", default=os.path.join(os.environ.get("TMPDIR", "/tmp"),
                                                         "ramtine-runs", "line_mc_seeds"))
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="ngspice runs at once at each corner")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "line_mc_seeds.rst"))
    options = parser.parse_args()
    if options.workers < 1:
        parser.error("--workers needs one worker or more")
    if len(options.seeds) < 2 or len(set(options.seeds)) != len(options.seeds):
        parser.error("--seeds needs two different seeds or more")
    limit = limits()

    with concurrent.futures.ThreadPoolExecutor(max_workers=CORNERS_AT_ONCE) as pool:
        jobs = [pool.submit(corner_job, corner, options.folder, options.seeds, BENCH,
                            options.workers)
                for corner in options.corners]
        results = [job.result() for job in jobs]
    for result in results:
        record = result["record"]
        figures = (f"spacing {record['spacing']:.3f} ps, static {record['static']:.3f} ps"
                   if record else "failed")
        print(f"{result['corner']}: {figures}, {result['cpu_s']:.0f} CPU s"
              + "".join(f"\n    {reason}" for reason in result["reasons"]), flush=True)

    command = "python3 " + GENERATOR
    if sys.argv[1:]:
        command += " " + " ".join(sys.argv[1:])
    with open(options.out, "w") as handle:
        handle.write(document(results, command, limit))
    print(f"wrote {options.out}")
    return 1 if any(result["reasons"] for result in results) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, crossings.CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"line_mc_seeds: {error}", file=sys.stderr)
        sys.exit(1)
