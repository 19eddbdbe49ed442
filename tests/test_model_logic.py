"""The logic bench around the model: its cases, its planted fault and the bench script's reader."""
import importlib.util
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TABLES = os.path.join(ROOT, "tests", "cases", "model_hand")
FAULT = os.path.join(ROOT, "tests", "faults", "logic_no_window_check.patch")

CASES = [
    "lock_3p2_ghz", "lock_3p6_ghz", "lock_4p0_ghz", "below_range", "above_range",
    "clock_stop_20_ns", "false_lock_2t", "frequency_step_4p0_to_3p5", "frequency_step_4p0_to_3p2",
    "reset_in_search", "band_boundary_offset", "dead_band", "registers", "pi_decode",
]

# A stopped line holds the pattern of the band before it, which the search reads as a sign.
LISTED_MISSES = {"dead_band"}


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build(folder):
    for tool in ("make", "g++", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    result = subprocess.run(["make", "-C", "model"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return os.path.join(folder, "build", "model", "logic_bench")


def failing_cases(bench):
    result = subprocess.run([bench, TABLES], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = re.findall(r"^case (\w+) (pass|FAIL): ", result.stdout, re.MULTILINE)
    assert [name for name, _ in names] == CASES, result.stdout
    return {name for name, verdict in names if verdict == "FAIL"}, result.stdout


@pytest.fixture(scope="module")
def clean_bench():
    return build(ROOT)


def test_only_listed_misses_fail(clean_bench):
    failed, output = failing_cases(clean_bench)
    assert failed <= LISTED_MISSES, f"logic bench cases failing beyond the listed misses: {sorted(failed - LISTED_MISSES)}\n{output}"


def test_window_check_fault_is_caught(clean_bench, tmp_path):
    with open(FAULT) as handle:
        assert handle.readline().startswith("Deliberate test bug")
    for folder in ("rtl", "model"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "-i", FAULT], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    failed, output = failing_cases(build(str(tmp_path)))
    clean, _ = failing_cases(clean_bench)
    assert {"band_boundary_offset", "frequency_step_4p0_to_3p2", "below_range"} <= failed - clean, output


def test_logic_bench_fails_on_missing_tables(clean_bench, tmp_path):
    result = subprocess.run([clean_bench, str(tmp_path / "nothing")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# bench script reader

GOOD = "case lock_a pass: lock 300 ns\ncase lock_b FAIL: no lock\nfailures = 1\n"


def test_reader_counts_failed_cases():
    logic = load_bench()
    lines, failures = logic.cases(GOOD)
    assert failures == 1 and len(lines) == 2


@pytest.mark.parametrize("text", [
    GOOD.replace("failures = 1", "failures = 0"),
    GOOD.replace("failures = 1", "failures = one"),
    GOOD.replace("failures = 1\n", ""),
    GOOD + "failures = 1\n",
    GOOD.replace("FAIL:", "failed:"),
    GOOD + "segmentation fault\n",
    "failures = 0\n",
])
def test_reader_rejects_a_garbled_report(text):
    logic = load_bench()
    with pytest.raises(logic.BenchError):
        logic.cases(text)


def test_bench_fails_without_icarus(monkeypatch):
    logic = load_bench()
    real = shutil.which
    monkeypatch.setattr(logic.shutil, "which", lambda name: None if name == "iverilog" else real(name))
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.main()
