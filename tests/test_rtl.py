"""Lint, synthesis, reset and directed tests of the controller rtl/dll_ctrl.sv."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "dll_ctrl.sv")
RESET_BENCH = os.path.join(ROOT, "benches", "tb_dll_ctrl_reset.sv")
UNIT_BENCH = os.path.join(ROOT, "tests", "cases", "tb_dll_ctrl_units.sv")
SEQUENCE_BENCH = os.path.join(ROOT, "tests", "cases", "tb_dll_ctrl_sequence.sv")
RESET_FAULT = os.path.join(ROOT, "tests", "faults", "reset_unknown.patch")
LATCH_EXAMPLE = os.path.join(ROOT, "tests", "cases", "latch_example.sv")

LATCH_CELLS = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*"
SYNTHESIS = ("read_slang {rtl}; synth -top {top}; check -assert; "
             "select -assert-none " + LATCH_CELLS + "; stat")

SEQUENCE_CASES = [
    "normal_280ps", "normal_250ps", "normal_312ps", "slow_input_460ps", "window_4",
    "fast_input_200ps", "restart", "slow_input_600ps", "slow_input_700ps", "stopped_low",
    "stopped_high",
    "pinned_fast_edge", "pinned_slow_edge", "override_band_2", "before_step", "after_step",
    "before_false_lock", "after_false_lock", "before_clock_loss", "after_clock_loss",
]


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd=ROOT):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figure(text, name):
    """The integer after `name = ` on a line of its own; exactly one such line."""
    lines = [line for line in text.splitlines() if line.startswith(name + " =")]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name}")
    match = re.fullmatch(re.escape(name) + r" = (-?\d+)", lines[0].strip())
    if match is None:
        raise BenchError(f"unparsed line: {lines[0]!r}")
    return int(match.group(1))


def simulate(folder, *sources):
    tool("iverilog")
    tool("vvp")
    image = os.path.join(folder, "bench.vvp")
    status, output = run(["iverilog", "-g2012", "-o", image, *sources])
    assert status == 0, output
    status, output = run(["vvp", "-n", image])
    assert status == 0, output
    assert "$finish called" in output, output
    return output


# figure reader

def test_figure_reads_the_count():
    assert figure("reset_edges = 400\nreset_unknowns = 84\n", "reset_unknowns") == 84
    assert figure("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_figure_fails_on_a_missing_line():
    with pytest.raises(BenchError):
        figure("reset_edges = 400\n", "reset_unknowns")


def test_figure_fails_on_a_garbled_line():
    with pytest.raises(BenchError):
        figure("reset_unknowns = x\n", "reset_unknowns")
    with pytest.raises(BenchError):
        figure("reset_unknowns = 3 bits\n", "reset_unknowns")


def test_figure_fails_on_two_lines():
    with pytest.raises(BenchError):
        figure("reset_unknowns = 0\nreset_unknowns = 0\n", "reset_unknowns")


# lint and synthesis

def test_verilator_lint_is_clean():
    tool("verilator")
    status, output = run(["verilator", "--lint-only", "-Wall", RTL])
    assert status == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


def test_yosys_synthesis_has_no_latch():
    tool("yosys")
    status, output = run(["yosys", "-p", SYNTHESIS.format(rtl=RTL, top="dll_ctrl")])
    assert status == 0, output
    statistics = output.rsplit("Printing statistics", 1)[-1]
    cells = re.findall(r"^\s*(\d+)\s+cells$", statistics, re.MULTILINE)
    assert len(cells) == 1, "no cell count in the yosys statistics"
    flops = sum(int(count) for count in
                re.findall(r"^\s*(\d+)\s+\$_(?:S?DFF\w*)_$", statistics, re.MULTILINE))
    # about 150 flops and 1200 gates; a design that synthesis pruned falls far below
    assert 100 <= flops <= 300, flops
    assert 600 <= int(cells[0]) <= 2400, cells[0]


def test_yosys_latch_check_fails_on_a_latch():
    tool("yosys")
    status, output = run(["yosys", "-p", SYNTHESIS.format(rtl=LATCH_EXAMPLE, top="latch_example")])
    assert status != 0
    assert "$_DLATCH_P_" in output


# reset test

def test_reset_leaves_no_unknown_output(tmp_path):
    output = simulate(str(tmp_path), RESET_BENCH, RTL)
    assert figure(output, "reset_edges") == 400
    assert figure(output, "reset_unknowns") == 0


def test_reset_test_counts_a_register_without_reset(tmp_path):
    tool("git")
    with open(RESET_FAULT) as handle:
        assert handle.readline().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "rtl"), copy / "rtl")
    status, output = run(["git", "init", "-q"], cwd=copy)
    assert status == 0, output
    status, output = run(["git", "apply", RESET_FAULT], cwd=copy)
    assert status == 0, output
    output = simulate(str(tmp_path), RESET_BENCH, str(copy / "rtl" / "dll_ctrl.sv"))
    assert figure(output, "reset_edges") == 400
    assert figure(output, "reset_unknowns") > 0


# directed tests

def test_interpolator_decode_and_registers(tmp_path):
    output = simulate(str(tmp_path), UNIT_BENCH, RTL)
    assert figure(output, "pi_codes_checked") == 128, output
    assert figure(output, "pi_unit_steps") > 0
    assert figure(output, "pi_select_steps") > 0
    assert figure(output, "failures") == 0, output


def test_sequence_around_a_toy_loop(tmp_path):
    output = simulate(str(tmp_path), SEQUENCE_BENCH, RTL)
    for name in SEQUENCE_CASES:
        assert re.search(rf"^case {name}: ", output, re.MULTILINE), f"case {name} did not run"
    assert figure(output, "failures") == 0, output
