import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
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
LOOP = "band = 3\nlocked = 1\nstatic_error_ps = 1.92\ncpu_s = 905\n"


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
    assert reasons == ["exit status 1", "loop: loop: ngspice says 'Timestep too small'",
                       "no locked figure"]


def test_a_passing_loop_keeps_its_own_messages():
    errors = "hold edge 22.589 ns: FLD1..8 0 0 0 0 1 1 1 1, VHI 0, VLO 0\n" \
             "loop: model comparison failed: no key\n"
    assert crossings.loop_verdict(0, LOOP, errors) == (True, [])
    assert crossings.loop_notes(errors) == ["loop: model comparison failed: no key"]


def test_a_loop_with_no_output_fails():
    assert not crossings.loop_verdict(0, "", "")[0]


# document
def test_document_says_it_is_generated_and_lists_failures():
    results = [
        {"corner": "ss_cold", "bench": "loop", "passed": False, "reasons": ["locked = 0"],
         "notes": ["loop: model comparison failed: no key"], "figures": {"locked": 0.0},
         "cpu_s": 900.0},
        {"corner": "ss_cold", "bench": "tb_divider", "passed": True, "reasons": [],
         "figures": {"divider.failures": 0.0}, "cpu_s": 30.0},
    ]
    text = crossings.document(results, "python3 benches/crossings.py", "abc1234")
    assert text.startswith(".. generated by benches/crossings.py")
    assert "``locked = 0``" in text
    assert "``loop: model comparison failed: no key``" in text
    assert "FAIL" in text and "pass" in text
    assert "ff_hot:" not in text
    assert "at revision abc1234" in text
