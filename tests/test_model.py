"""Known answers of the event-driven model on hand-written tables, and its failures on bad input."""
import csv
import math
import os
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
MODEL = os.path.join(ROOT, "build", "model", "ramtine_model")
LINEAR = os.path.join(CASES, "model_linear")
HAND = os.path.join(CASES, "model_hand")
REDUCED = os.path.join(CASES, "model_step_reduced")
OFFSET_WINDOW = os.path.join(CASES, "model_offset_window")

# model_linear: T_L = T + 300 ps/V (0.375 V - VCTRL), Q = 0.04 fC/ps x skew, C_LF = 150 fF
DECAY = 300 * 0.04 / 150
FREQUENCIES = [(320 + step) / 100 for step in range(81)]


@pytest.fixture(scope="session")
def model():
    for tool in ("make", "g++", "verilator"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    result = subprocess.run(["make", "-C", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return MODEL


def run(*arguments, cwd=ROOT):
    return subprocess.run(list(arguments), cwd=cwd, capture_output=True, text=True)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def step_rows(model, tmp_path, vctrl, cycles=40, freq=4.0, band=3, tables=LINEAR):
    out = tmp_path / "step.txt"
    result = run(model, "step", tables, "--freq", str(freq), "--band", str(band), "--vctrl", str(vctrl),
                 "--cycles", str(cycles), "--out", str(out))
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in out.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == cycles
    return [[float(value) for value in row] for row in rows]


@pytest.fixture(scope="session")
def linear_sweep(model, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    table = folder / "sweep.csv"
    result = run(model, "sweep", LINEAR, "--csv", str(table))
    assert result.returncode == 0, result.stderr
    with open(table) as handle:
        return figures(result.stdout), list(csv.DictReader(handle))


# loop alone

def test_step_decays_by_the_table_gain(model, tmp_path):
    rows = step_rows(model, tmp_path, 0.375 - 10 / 300)
    errors = [row[1] for row in rows]
    assert errors[0] == pytest.approx(10, abs=0.05)
    ratios = [errors[n + 1] / errors[n] for n in range(1, 30)]
    decay = 1 - sum(ratios) / len(ratios)
    assert decay == pytest.approx(DECAY, rel=0.02)


def test_step_late_edge_raises_vctrl(model, tmp_path):
    rows = step_rows(model, tmp_path, 0.375 - 10 / 300)
    vctrl = [row[2] for row in rows]
    assert all(b > a for a, b in zip(vctrl, vctrl[1:]))
    assert all(row[1] > 0 for row in rows)


def test_step_early_edge_lowers_vctrl(model, tmp_path):
    rows = step_rows(model, tmp_path, 0.375 + 10 / 300)
    assert rows[0][1] == pytest.approx(-10, abs=0.05)
    assert rows[-1][1] > rows[0][1]
    assert rows[-1][2] < rows[0][2]


def test_step_rows_are_one_period_apart(model, tmp_path):
    rows = step_rows(model, tmp_path, 0.375, freq=3.2)
    spacing = [b[0] - a[0] for a, b in zip(rows, rows[1:])]
    assert all(value == pytest.approx(1 / 3.2, abs=1e-4) for value in spacing)


# loop alone on the reduced set

def test_step_on_the_reduced_set_matches_the_full_tables(model, tmp_path):
    reduced = step_rows(model, tmp_path, 0.375 - 10 / 300, tables=REDUCED)
    full = step_rows(model, tmp_path, 0.375 - 10 / 300)
    assert reduced == [pytest.approx(row, abs=1e-6) for row in full]
    errors = [row[1] for row in reduced]
    assert errors[0] == pytest.approx(10, abs=0.05)
    assert errors[11] / errors[10] == pytest.approx(1 - DECAY, rel=0.02)


def copy_case(source, target, **changes):
    """A copy of a case folder with some files rewritten: changes maps a file name to its
    new text, or to None to leave the file out."""
    os.makedirs(target)
    for name in ("params.txt", "line.txt", "detector.txt"):
        text = changes.get(name.replace(".txt", ""), open(os.path.join(source, name)).read())
        if text is not None:
            with open(os.path.join(target, name), "w") as handle:
                handle.write(text)
    return str(target)


def step_result(model, tables, tmp_path, freq="4", band="3", vctrl="0.36"):
    return run(model, "step", tables, "--freq", freq, "--band", band, "--vctrl", vctrl, "--cycles", "20",
               "--out", str(tmp_path / "step.txt"))


@pytest.mark.parametrize("changes, arguments, says", [
    ({"params": "vdd_v 0.70\n"}, {}, "missing key 'c_lf_ff'"),
    ({"params": "c_lf_ff 150\n"}, {}, "missing key 'vdd_v'"),
    ({"params": "vdd_v 0.70\nc_lf_ff 150\nnokit_key 1\n"}, {}, "unknown key 'nokit_key'"),
    ({"params": "vdd_v 0.70\nc_lf_ff 0\n"}, {}, "must be positive"),
    ({"line": None}, {}, "line.txt: cannot open"),
    ({"detector": None}, {}, "detector.txt: cannot open"),
    ({}, {"band": "2"}, "no band 2 at or around 4 GHz"),
    ({}, {"freq": "3.2"}, "no band 3 at or around 3.2 GHz"),
    ({"detector": "3.2 0.375 -200 -8.0\n3.2 0.375 300 12.0\n"}, {}, "detector.txt: nothing at or around 4 GHz"),
    ({}, {"vctrl": "0.33"}, "outside the measured 0.340000 to 0.389000 V of band 3"),
    ({}, {"vctrl": "0.40"}, "outside the measured"),
])
def test_step_on_a_reduced_set_fails_on_what_it_lacks(model, tmp_path, changes, arguments, says):
    tables = copy_case(REDUCED, tmp_path / "tables", **changes)
    result = step_result(model, tables, tmp_path, **arguments)
    assert result.returncode != 0 and says in result.stderr, result.stderr


def test_step_fails_when_vctrl_leaves_the_measured_levels(model, tmp_path):
    # lock at 0.375 V, above the band's last level
    line = "4.0 3 0.340 260.5\n4.0 3 0.360 254.5\n"
    tables = copy_case(REDUCED, tmp_path / "tables", line=line)
    result = step_result(model, tables, tmp_path, vctrl="0.345")
    assert result.returncode != 0 and "outside the measured 0.340000 to 0.360000 V" in result.stderr


def test_sweep_needs_the_buffer_sigma(model, tmp_path):
    params = open(os.path.join(LINEAR, "params.txt")).read().replace("buffer_sigma_mv 3\n", "")
    tables = copy_case(LINEAR, tmp_path / "tables", params=params)
    result = run(model, "sweep", tables, "--csv", str(tmp_path / "x.csv"))
    assert result.returncode != 0 and "missing key 'buffer_sigma_mv'" in result.stderr


def test_sweep_refuses_the_reduced_set(model, tmp_path):
    result = run(model, "sweep", REDUCED, "--csv", str(tmp_path / "x.csv"))
    assert result.returncode != 0 and "missing key" in result.stderr


# sweep from reset

def test_sweep_bandwidth_matches_the_table_gain(linear_sweep):
    values, _ = linear_sweep
    assert len(values["bw_mhz"]) == len(FREQUENCIES)
    for measured, freq in zip(values["bw_mhz"], FREQUENCIES):
        assert measured == pytest.approx(-math.log(1 - DECAY) * freq * 1000 / (2 * math.pi), rel=0.02)


def test_sweep_locks_every_start(linear_sweep):
    values, rows = linear_sweep
    locks = [row for row in rows if row["kind"] == "lock"]
    assert len(locks) == len(FREQUENCIES) * 16
    assert values["wrong_cycle_locks"] == [0]
    assert values["lock_ns"] == [pytest.approx(max(float(row["lock_ns"]) for row in locks), abs=0.01)]
    assert values["lock_ns"][0] < 600


def test_sweep_spans_offsets_and_rails(linear_sweep):
    _, rows = linear_sweep
    locks = [row for row in rows if row["kind"] == "lock"]
    starts = {float(row["vctrl0_v"]) for row in locks}
    assert min(starts) == 0 and max(starts) == pytest.approx(0.7)
    assert {row["sampler_set"] for row in locks} > {"nominal", "late", "early"}


def test_sweep_comparator_offsets_per_start(linear_sweep):
    # 3 sigma: the buffer's 9 mV moves both trips, each comparator's own 6 mV narrows the
    # window in six starts and widens it in two
    _, rows = linear_sweep
    expected = {8: (3, 15), 9: (-15, -3), 10: (15, 3), 11: (-3, -15), 12: (3, 15), 13: (-15, -3), 14: (3, 15),
                15: (-15, -3)}
    for row in rows:
        if row["kind"] != "lock":
            continue
        offsets = (float(row["vhi_offset_mv"]), float(row["vlo_offset_mv"]))
        assert offsets == expected.get(int(row["state"]), (0, 0)), row


def test_sweep_common_shift_fails_only_the_late_narrowed_starts(model, tmp_path):
    # the lock at 0.330 V lies under VLO + 30 mV + 6 mV alone in starts 8, 12 and 14
    table = tmp_path / "offsets.csv"
    result = run(model, "sweep", OFFSET_WINDOW, "--csv", str(table))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wrong_cycle_locks"] == [3 * len(FREQUENCIES)]
    with open(table) as handle:
        rows = [row for row in csv.DictReader(handle) if row["kind"] == "lock"]
    assert {int(row["state"]) for row in rows if row["wrong"] == "1"} == {8, 12, 14}


def drift_trip_mv(freq, direction):
    """Supply change at which the locked VCTRL meets the comparator level that scales with VDD."""
    period = 1000 / freq

    def margin(share):
        scale = 1 + direction * share
        delay = period / (1 - 0.9 * (scale - 1))
        vctrl = 0.375 + (delay - period) / 300 * -1
        return (vctrl - 0.300 * scale) if direction > 0 else (0.450 * scale - vctrl)

    low, high = 0.0, 0.2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if margin(middle) > 0 else (low, middle)
    return low * 700


def test_drift_trips_at_the_computed_supply(linear_sweep):
    _, rows = linear_sweep
    for row in rows:
        if row["kind"].startswith("drift") and float(row["freq_ghz"]) == 4.0:
            direction = 1 if row["kind"] == "drift_up" else -1
            assert float(row["drift_mv"]) == pytest.approx(drift_trip_mv(4.0, direction), rel=0.05)


def test_hand_table_sweep_is_fast_and_complete(model, tmp_path):
    result = run(model, "sweep", HAND, "--csv", str(tmp_path / "hand.csv"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"lock_ns", "wrong_cycle_locks", "bw_mhz", "drift_margin_mv"}
    assert len(values["bw_mhz"]) == len(FREQUENCIES)


# bad tables

@pytest.mark.parametrize("folder, says", [
    ("model_missing_key", "missing key 'c_lf_ff'"),
    ("model_garbled", "227,5"),
    ("model_missing_file", "detector.txt: cannot open"),
    ("model_nan", "not a finite number"),
])
def test_bad_tables_fail(model, tmp_path, folder, says):
    sweep = run(model, "sweep", os.path.join(CASES, folder), "--csv", str(tmp_path / "x.csv"))
    assert sweep.returncode != 0 and says in sweep.stderr
    assert sweep.stdout == ""
    step = run(model, "step", os.path.join(CASES, folder), "--freq", "4", "--band", "0", "--vctrl", "0.4",
               "--cycles", "5", "--out", str(tmp_path / "y.txt"))
    assert step.returncode != 0 and says in step.stderr


def test_step_without_out_fails(model):
    result = run(model, "step", LINEAR, "--freq", "4", "--band", "0", "--vctrl", "0.4", "--cycles", "5")
    assert result.returncode != 0


# summary of a per-run table

@pytest.mark.parametrize("name", ["model_summary_order_a.csv", "model_summary_order_b.csv"])
def test_summary_picks_the_worst_in_either_order(model, name):
    result = run(model, "summary", os.path.join(CASES, name))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lock_ns"] == [520.25]
    assert values["wrong_cycle_locks"] == [1]
    assert values["bw_mhz"] == [36.5, 61.25]
    assert values["drift_margin_mv"] == [18.75]


def test_summary_fails_on_a_garbled_number(model):
    result = run(model, "summary", os.path.join(CASES, "model_summary_garbled.csv"))
    assert result.returncode != 0 and "3x.5" in result.stderr


def test_summary_fails_on_an_unmeasured_bandwidth(model):
    result = run(model, "summary", os.path.join(CASES, "model_summary_unmeasured.csv"))
    assert result.returncode != 0 and "could not be measured" in result.stderr
