import os
import re
import sys
import threading
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import corners  # noqa: E402
import crossings  # noqa: E402

GOOD = """Circuit: divider bench
Note: Starting dynamic gmin stepping
t_rise              =  1.234000e-09 targ=  1.234000e-09 trig=  0.000000e+00
t_hi                =  5.999480e-08
divider.f3200.period_cycles = 8
divider.f3200.duty_pct = 49.7
divider.f3200.power_mw = 0.0128
divider.failures = 0
"""


# figures
def test_figures_are_read_with_their_values():
    figures, garbled = crossings.parse_figures(GOOD)
    assert figures["divider.f3200.period_cycles"] == 8
    assert figures["divider.f3200.duty_pct"] == pytest.approx(49.7)
    assert figures["divider.failures"] == 0
    assert garbled == []


def test_measure_lines_are_not_figures():
    figures, _ = crossings.parse_figures(GOOD)
    assert "t_rise" not in figures
    assert "t_hi" not in figures


@pytest.mark.parametrize("line", ["pd.arm_ps = failed", "pi.inl_ps = nan", "x = 1.2.3"])
def test_a_figure_that_is_no_number_is_garbled(line):
    figures, garbled = crossings.parse_figures(line + "\n")
    assert figures == {}
    assert garbled == [line]


def test_indexed_figures_fold_into_one_row():
    figures, _ = crossings.parse_figures(
        "pi_4g0.delay_ps[0] = 10\npi_4g0.delay_ps[1] = 12.5\npi_4g0.delay_ps[2] = 11\n"
        "pi.power_mw = 0.2\n")
    rows = dict(crossings.shown_figures(figures))
    assert rows["pi_4g0.delay_ps[0..2]"] == "3 values, 10 to 12.5"
    assert rows["pi.power_mw"] == "0.2"


# block verdicts
def test_a_clean_log_passes():
    assert crossings.block_verdict(0, GOOD) == (True, [])


@pytest.mark.parametrize("counter", ["failures", "fails", "pump.fail", "pi.failed_measurements",
                                     "divider.failures"])
def test_a_nonzero_counter_fails(counter):
    passed, reasons = crossings.block_verdict(0, f"x.delay_ps = 3\n{counter} = 2\n")
    assert not passed
    assert reasons == [f"{counter} = 2"]


def test_a_zero_counter_of_any_name_passes():
    assert crossings.block_verdict(0, "x.delay_ps = 3\npump.fail = 0\n")[0]


@pytest.mark.parametrize("line", ["FAIL pi_4g0: INL above 3 ps",
                                  "FAIL: retiming gap below 30 ps",
                                  "error: REFL/REFLB skew 1.4 ps at 4000 MHz",
                                  "ERROR: band 7 at VLO is below the slow limit",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
                                  "Error on line 12 : r1 a"])
def test_a_failure_line_fails_with_a_zero_counter(line):
    passed, reasons = crossings.block_verdict(0, f"x.delay_ps = 3\n{line}\nfailures = 0\n")
    assert not passed
    assert reasons == [line]


def test_a_log_with_no_counter_fails():
    passed, reasons = crossings.block_verdict(0, "x.delay_ps = 3\n")
    assert not passed
    assert "did not finish" in reasons[0]


def test_an_empty_log_fails():
    passed, reasons = crossings.block_verdict(0, "")
    assert not passed
    assert len(reasons) == 2


def test_a_nonzero_exit_fails_a_clean_log():
    passed, reasons = crossings.block_verdict(1, GOOD)
    assert not passed
    assert reasons == ["exit status 1"]


def test_a_garbled_figure_fails_the_bench():
    passed, reasons = crossings.block_verdict(0, GOOD + "pd.arm_ps = failed\n")
    assert not passed
    assert reasons == ["unparsed figure 'pd.arm_ps = failed'"]


# loop verdicts
LOOP = ("band = 3\nlocked = 1\nstatic_error_ps = 1.92\ntau_transistor_ns = 4.1\n"
        "tau_model_ns = 3.8\nmodel_error_pct = 7.3\ncpu_s = 905\n")


def test_a_locked_loop_passes():
    assert crossings.loop_verdict(0, LOOP, "") == (True, [])


def test_an_unlocked_loop_fails():
    passed, reasons = crossings.loop_verdict(0, LOOP.replace("locked = 1", "locked = 0"), "")
    assert not passed
    assert reasons == ["locked = 0"]


def test_a_crashed_loop_fails_and_keeps_its_message():
    passed, reasons = crossings.loop_verdict(
        1, "band = 1\n", "loop: loop: ngspice says 'Timestep too small'\n")
    assert not passed
    assert reasons == ["exit status 1", "no locked figure",
                       "no model_error_pct, so the model comparison was not made",
                       "loop: loop: ngspice says 'Timestep too small'"]


def test_a_passing_loop_keeps_its_own_messages():
    errors = "hold edge 22.589 ns: FLD1..8 0 0 0 0 1 1 1 1, VHI 0, VLO 0\n" \
             "loop: reduced characterisation took a second step\n"
    assert crossings.loop_verdict(0, LOOP, errors) == (True, [])
    assert crossings.loop_notes(errors) == ["loop: reduced characterisation took a second step"]


def test_a_loop_with_no_model_comparison_fails():
    output = LOOP.replace("model_error_pct = 7.3\n", "")
    passed, reasons = crossings.loop_verdict(0, output, "loop: model comparison failed: no key\n")
    assert not passed
    assert reasons == ["no model_error_pct, so the model comparison was not made",
                       "loop: model comparison failed: no key"]


def test_an_option_the_loop_bench_refuses_fails_with_its_message():
    errors = ("usage: loop.py [-h] [--corner CORNER] [--folder FOLDER]\n"
              "loop.py: error: unrecognized arguments: --duty 0.45\n")
    passed, reasons = crossings.loop_verdict(2, "", errors, crossings.POINT["tt_duty45"])
    assert not passed
    assert reasons[0] == "exit status 2"
    assert reasons[-1] == "loop.py: error: unrecognized arguments: --duty 0.45"


def test_a_loop_with_no_output_fails():
    assert not crossings.loop_verdict(0, "", "")[0]


def test_a_duty_point_must_print_its_duty():
    point = crossings.POINT["tt_duty45"]
    assert crossings.loop_verdict(0, LOOP + "duty = 0.45\n", "", point) == (True, [])
    assert crossings.loop_verdict(0, LOOP, "", point) == (False, ["no duty figure"])
    assert crossings.loop_verdict(0, LOOP + "duty = 0.55\n", "", point) == (
        False, ["duty = 0.55, not 0.45"])


def test_a_slow_edge_point_must_say_so():
    point = crossings.POINT["ss_hot_slow_edge"]
    edge = "slow_edge = 1\nfrequency_ghz = 3.45\nvctrl_window_share = 0.16\n"
    assert crossings.loop_verdict(0, LOOP + edge, "", point) == (True, [])
    assert crossings.loop_verdict(0, LOOP, "", point) == (
        False, ["no slow_edge = 1 figure", "no vctrl_window_share figure"])
    assert not crossings.loop_verdict(0, LOOP + edge.replace("slow_edge = 1", "slow_edge = 0"),
                                      "", point)[0]


def test_a_slow_edge_run_that_ends_far_from_the_edge_fails():
    point = crossings.POINT["tt_slow_edge"]
    output = LOOP + "slow_edge = 1\nfrequency_ghz = 3.2\nvctrl_window_share = 0.52\n"
    errors = "loop: lock VCTRL at 0.52 of the window, not near the slow edge\n"
    passed, reasons = crossings.loop_verdict(1, output, errors, point)
    assert not passed
    assert reasons == ["exit status 1", errors.strip()]


# points
def test_the_points_and_their_corners():
    assert [(point.name, point.corner, point.blocks) for point in crossings.POINTS] == [
        ("ss_cold", "ss_cold", True),
        ("ff_hot", "ff_hot", True),
        ("ss_passives_low", "ss_passives_low", True),
        ("ff_passives_high", "ff_passives_high", True),
        ("tt_duty45", "tt", False),
        ("tt_duty55", "tt", False),
        ("tt_slow_edge", "tt", False),
        ("ss_hot_slow_edge", "ss_hot", False),
        ("ff_cold_slow_edge", "ff_cold", False),
    ]


def test_every_point_is_a_known_corner():
    table = corners.corners()
    assert all(point.corner in table for point in crossings.POINTS)


@pytest.mark.parametrize("name,options", [
    ("ss_cold", ["--corner", "ss_cold"]),
    ("ff_hot", ["--corner", "ff_hot"]),
    ("ss_passives_low", ["--corner", "ss_passives_low"]),
    ("ff_passives_high", ["--corner", "ff_passives_high"]),
    ("tt_duty45", ["--corner", "tt", "--duty", "0.45"]),
    ("tt_duty55", ["--corner", "tt", "--duty", "0.55"]),
    ("tt_slow_edge", ["--corner", "tt", "--slow-edge"]),
    ("ss_hot_slow_edge", ["--corner", "ss_hot", "--slow-edge"]),
    ("ff_cold_slow_edge", ["--corner", "ff_cold", "--slow-edge"]),
])
def test_loop_command_of_each_point(name, options):
    command = crossings.loop_command(crossings.POINT[name], "/tmp/run")
    assert command[1].endswith("benches/loop.py")
    assert command[2:] == options + ["--folder", "/tmp/run"]


def test_loops_go_first_and_loop_points_run_no_block_bench():
    decks = ["/x/benches/tb_divider.sp", "/x/benches/tb_receiver.sp"]
    tasks = crossings.tasks_for(["ss_cold", "tt_duty55"], decks,
                                ["tb_divider", "tb_receiver", "loop"])
    assert [(point.name, bench) for point, bench in tasks] == [
        ("ss_cold", "loop"), ("tt_duty55", "loop"),
        ("ss_cold", "tb_divider"), ("ss_cold", "tb_receiver")]
    tasks = crossings.tasks_for(["tt_duty55", "ss_passives_low"], decks, ["tb_divider"])
    assert [(point.name, bench) for point, bench in tasks] == [("ss_passives_low", "tb_divider")]


def test_what_was_not_run_is_listed():
    names = ["tb_divider", "tb_receiver", "loop"]
    rows = crossings.left_out(names, ["ss_passives_low", "tt_duty45"], ["tb_divider"])
    assert ("ss_passives_low", "tb_receiver", "left out with --benches") in rows
    assert ("ss_passives_low", "loop", "left out with --benches") in rows
    assert ("tt_duty45", "every block bench", crossings.ALONE) in rows
    assert ("ss_cold", "every bench", "point left out with --points") in rows
    assert len(rows) == 11
    full = crossings.left_out(names, list(crossings.POINT), names)
    assert [row[0] for row in full] == ["tt_duty45", "tt_duty55", "tt_slow_edge",
                                        "ss_hot_slow_edge", "ff_cold_slow_edge"]


# scheduling
def fake_run(tasks, capacity):
    lock = threading.Lock()
    state = {"slots": 0, "loops": 0, "most_slots": 0, "most_loops": 0}
    done = []

    def work(task):
        with lock:
            state["slots"] += crossings.slots(task)
            state["loops"] += task[1] == "loop"
            state["most_slots"] = max(state["most_slots"], state["slots"])
            state["most_loops"] = max(state["most_loops"], state["loops"])
        time.sleep(0.02)
        with lock:
            state["slots"] -= crossings.slots(task)
            state["loops"] -= task[1] == "loop"
        return task

    crossings.schedule(tasks, capacity, work, done.append)
    return state, done


@pytest.mark.parametrize("capacity", [2, 3, 4])
def test_runs_at_once_stay_within_the_cap(capacity):
    points = [crossings.POINT[name] for name in ("ss_cold", "tt_duty45", "tt_slow_edge")]
    tasks = [(point, "loop") for point in points]
    tasks += [(points[0], f"tb_{k}") for k in range(5)]
    state, done = fake_run(tasks, capacity)
    assert sorted(done, key=str) == sorted(tasks, key=str)
    assert state["most_slots"] <= capacity
    assert state["most_loops"] <= 2
    assert state["most_slots"] == capacity


def test_four_slots_run_two_loops_at_once():
    points = [crossings.POINT[name] for name in ("ss_cold", "tt_duty45", "tt_slow_edge")]
    state, _ = fake_run([(point, "loop") for point in points], 4)
    assert state["most_loops"] == 2


def test_a_loop_cannot_run_in_one_slot():
    with pytest.raises(crossings.CrossingError):
        crossings.schedule([(crossings.POINT["ss_cold"], "loop")], 1, lambda task: task,
                           lambda result: None)


# summary
def loop_result(point, output, passed=True):
    return {"point": point, "corner": crossings.POINT[point].corner, "bench": "loop",
            "passed": passed, "reasons": [] if passed else ["locked = 0"],
            "figures": crossings.parse_figures(output)[0], "cpu_s": 900.0}


def block_result(point, bench, passed=True):
    return {"point": point, "corner": crossings.POINT[point].corner, "bench": bench,
            "passed": passed, "reasons": [] if passed else ["failures = 1"],
            "figures": {f"{bench}.failures": 0.0 if passed else 1.0}, "cpu_s": 30.0}


RESULTS = [
    loop_result("ss_cold", LOOP),
    block_result("ss_cold", "tb_divider", passed=False),
    block_result("ss_cold", "tb_receiver"),
    loop_result("tt_slow_edge", LOOP + "slow_edge = 1\nfrequency_ghz = 3.45\n"
                "vctrl_window_share = 0.16\n"),
    block_result("ss_passives_low", "tb_divider"),
]


def test_summary_rows():
    rows = crossings.summary(RESULTS)
    assert rows == [
        ("ss_cold", "FAIL (1 of 3)", "960", "4.0", "yes", "1.92", "7.3", "4.10", "3.80",
         "not printed"),
        ("ss_passives_low", "pass", "30") + ("not run",) * 7,
        ("tt_slow_edge", "pass", "900", "3.45", "yes", "1.92", "7.3", "4.10", "3.80", "0.16"),
    ]


def test_summary_is_the_same_in_both_orders():
    assert crossings.summary(RESULTS) == crossings.summary(list(reversed(RESULTS)))
    swapped = [RESULTS[1], RESULTS[0]] + RESULTS[2:]
    assert crossings.summary(swapped) == crossings.summary(RESULTS)


def test_a_point_with_no_model_error_shows_it_missing():
    output = LOOP.replace("model_error_pct = 7.3\n", "").replace("tau_model_ns = 3.8\n", "")
    passed, reasons = crossings.loop_verdict(0, output, "")
    result = loop_result("tt_duty55", output + "duty = 0.55\n", passed)
    result["reasons"] = reasons
    (row,) = crossings.summary([result])
    cells = dict(zip(crossings.SUMMARY, row))
    assert cells["Verdict"] == "FAIL (1 of 1)"
    assert cells["model_error_pct"] == "missing"
    assert cells["Tau model (ns)"] == "missing"
    assert cells["Static error (ps)"] == "1.92"


def test_a_slow_edge_point_with_no_share_shows_it_missing():
    result = loop_result("ff_cold_slow_edge", LOOP, passed=False)
    cells = dict(zip(crossings.SUMMARY, crossings.summary([result])[0]))
    assert cells["VCTRL window share"] == "missing"
    assert cells["Input (GHz)"] == "missing"
    assert cells["Locked"] == "yes"


def test_an_unlocked_loop_reads_no():
    result = loop_result("ff_hot", LOOP.replace("locked = 1", "locked = 0"), passed=False)
    cells = dict(zip(crossings.SUMMARY, crossings.summary([result])[0]))
    assert cells["Locked"] == "no (0)"


# document
def test_document_says_it_is_generated_and_lists_failures():
    results = [
        {"point": "ss_cold", "corner": "ss_cold", "bench": "loop", "passed": False,
         "reasons": ["locked = 0", "loop: model comparison failed: no key"],
         "figures": {"locked": 0.0}, "cpu_s": 900.0},
        {"point": "ss_cold", "corner": "ss_cold", "bench": "tb_divider", "passed": True,
         "reasons": [], "figures": {"divider.failures": 0.0}, "cpu_s": 30.0},
        loop_result("tt_duty45", LOOP + "duty = 0.45\n"),
    ]
    missing = crossings.left_out(["tb_divider", "loop"], ["ss_cold", "tt_duty45"],
                                 ["tb_divider", "loop"])
    text = crossings.document(results, "python3 benches/crossings.py", "abc1234", missing)
    assert text.startswith(".. generated by benches/crossings.py")
    assert "``locked = 0``" in text
    assert "``loop: model comparison failed: no key``" in text
    assert "FAIL" in text and "pass" in text
    assert "\nff_hot\n------" not in text
    assert "at revision abc1234" in text
    assert "from the schematic" in text
    assert "``python3 benches/loop.py --corner tt --duty 0.45``" in text
    assert "``python3 benches/loop.py --corner ss_cold``" in text
    assert "The block benches were not run here" in text
    assert re.search(r"\nff_hot +every bench +point left out with --points\n", text)
    assert re.search(r"\nss_passives_low +ss, 0.665 V, 105 C, passives x0.8 +block benches", text)
