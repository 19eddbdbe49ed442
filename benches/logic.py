#!/usr/bin/env python3
"""Logic bench: the controller's cases around the model, and its reset test in Icarus."""
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TABLES = "tests/cases/tables_tt"
LOGIC_BENCH = "build/model/logic_bench"
RESET_BENCH = "benches/tb_dll_ctrl_reset.sv"
RTL = "rtl/dll_ctrl.sv"


class BenchError(Exception):
    pass


def run(command, cwd=ROOT):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}")
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def figure(text, name):
    """The integer of the one line `name = N`."""
    lines = [line for line in text.splitlines() if line.startswith(name + " =")]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name}")
    match = re.fullmatch(re.escape(name) + r" = (\d+)", lines[0].strip())
    if match is None:
        raise BenchError(f"unparsed line: {lines[0]!r}")
    return int(match.group(1))


def cases(text):
    """Case lines of the logic bench; their FAIL count must equal its failures figure."""
    lines = [line for line in text.splitlines() if line.startswith("case ")]
    if not lines:
        raise BenchError("the logic bench printed no case")
    failed = 0
    for line in lines:
        match = re.match(r"case \w+ (pass|FAIL): ", line)
        if match is None:
            raise BenchError(f"unparsed case line: {line!r}")
        failed += match.group(1) == "FAIL"
    other = [line for line in text.splitlines() if line.strip() and not line.startswith(("case ", "failures ="))]
    if other:
        raise BenchError(f"unexpected line from the logic bench: {other[0]!r}")
    failures = figure(text, "failures")
    if failures != failed:
        raise BenchError(f"failures = {failures} but {failed} case lines say FAIL")
    return lines, failures


def reset_unknowns(folder):
    image = os.path.join(folder, "reset.vvp")
    run(["iverilog", "-g2012", "-o", image, RESET_BENCH, RTL])
    output = run(["vvp", "-n", image])
    if "$finish called" not in output:
        raise BenchError("the reset test did not finish")
    if figure(output, "reset_edges") == 0:
        raise BenchError("the reset test counted no edge")
    return figure(output, "reset_unknowns")


def main():
    for tool in ("make", "g++", "verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    sys.stderr.write(run(["make", "-C", "model"]))
    lines, failures = cases(run([LOGIC_BENCH, TABLES]))

    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        unknowns = reset_unknowns(folder)
    else:
        with tempfile.TemporaryDirectory(prefix="ramtine-logic-") as scratch:
            unknowns = reset_unknowns(scratch)

    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
