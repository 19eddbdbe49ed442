import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import wire_load as wl  # noqa: E402

CASES = os.path.join(HERE, "cases")
CONFIG = os.path.join(CASES, "wire_load_config.toml")
RUNS = os.path.join(CASES, "wire_load_runs")

STATIC = wl.Row("static", "pd_cp.worst_static_error_abs_ps", maximum=5, unit="ps")
COVER = wl.Row("cover", "line.f_high_ghz", minimum=4.0, unit="GHz")
BANDWIDTH = wl.Row("bandwidth", "model.bw_mhz", minimum=25, maximum=75, unit="MHz")


def recorded_run(name):
    bench, corner, load = name.rsplit("-", 2)
    return wl.restore(wl.Run(bench, corner, load, os.path.join(RUNS, name)))


# bench output
def test_recorded_output_is_parsed():
    with open(os.path.join(RUNS, "pd_cp-tt-nominal", "spec", "pd_cp", "tt", "command.log")) as handle:
        found, faults = wl.parse_figures(handle.read(), ["worst_static_error_abs_ps",
                                                         "GAIN_NA_PER_PS"])
    assert faults == {}
    assert found["worst_static_error_abs_ps"] == [4.66]
    assert found["gain_na_per_ps"] == [81.1, 79.4, 72.9]


@pytest.mark.parametrize("line", ["x_ps = nan", "x_ps = 1.2.3", "x_ps = failed", "x_ps = 4 ps",
                                  "x_ps ="])
def test_a_garbled_figure_fails(line):
    found, faults = wl.parse_figures(f"x_ps = 1.0\n{line}\n", ["x_ps"])
    assert "x_ps" in faults


def test_other_names_are_not_read():
    found, faults = wl.parse_figures("y = junk\nx_ps = 2e-1\n", ["x_ps"])
    assert found == {"x_ps": [0.2]}
    assert faults == {}


def test_signoff_row_lines():
    rows = wl.parse_row_lines("row bandwidth, met on the schematic: 28.41 MHz (at least 25, "
                              "at most 75) at ss_hot; 5 values from 28.41 to 35.39\n"
                              "row lock_time, not measured: no line 'lock_ns = number'\n")
    assert rows["bandwidth"][0] == "met on the schematic"
    assert rows["lock_time"][0] == "not measured"


# margins
def test_margin_of_a_max_row():
    assert wl.margin(STATIC, 4.66) == pytest.approx(0.34)
    assert wl.margin(STATIC, 5.95) == pytest.approx(-0.95)


def test_margin_of_a_min_row():
    assert wl.margin(COVER, 4.692) == pytest.approx(0.692)
    assert wl.margin(COVER, 3.8) == pytest.approx(-0.2)


def test_margin_of_a_min_and_max_row_is_the_nearer_limit():
    assert wl.margin(BANDWIDTH, 28.41) == pytest.approx(3.41)
    assert wl.margin(BANDWIDTH, 70) == pytest.approx(5)
    assert wl.margin(BANDWIDTH, 80) == pytest.approx(-5)
    assert wl.margin(BANDWIDTH, 20) == pytest.approx(-5)


@pytest.mark.parametrize("row, values, expected", [
    (STATIC, [4.0, 4.9], 4.9),
    (COVER, [4.7, 4.1], 4.1),
    (BANDWIDTH, [28.0, 70.0], 28.0),
    (BANDWIDTH, [30.0, 73.0], 73.0),
])
def test_worst_in_both_orders(row, values, expected):
    assert wl.worst(row, values)[0] == expected
    assert wl.worst(row, values[::-1])[0] == expected


def test_no_value_has_no_worst():
    with pytest.raises(wl.WireLoadError):
        wl.worst(STATIC, [])


# runs
def test_recorded_run_is_read():
    cells = wl.evaluate(recorded_run("pd_cp-tt-nominal"),
                        [STATIC, wl.Row("pd_cp_gain", "pd_cp.gain_na_per_ps", 70, 90)])
    gain = cells["pd_cp_gain"]
    assert gain.error == ""
    assert gain.worst == 72.9
    assert gain.margin == pytest.approx(2.9)


def test_a_missing_figure_fails():
    row = wl.Row("pd_cp_static_error", "pd_cp.lock_ns", maximum=5)
    cell = wl.evaluate(recorded_run("pd_cp-tt-nominal"), [row])["pd_cp_static_error"]
    assert cell.error.startswith("missing")
    assert cell.margin is None


def test_a_failed_run_has_no_figure():
    cell = wl.evaluate(recorded_run("pd_cp-ss_hot-doubled"),
                       [wl.Row("pd_cp_static_error", STATIC.figure, maximum=5)])
    assert cell_error(cell).startswith("run failed")


def cell_error(cells):
    return cells["pd_cp_static_error"].error


def test_a_garbled_log_fails(tmp_path):
    folder = tmp_path / "pd_cp-tt-nominal"
    shutil.copytree(os.path.join(RUNS, "pd_cp-tt-nominal"), folder)
    for suffix in (".json", ".log"):
        shutil.copy(os.path.join(RUNS, "pd_cp-tt-nominal" + suffix), str(folder) + suffix)
    log = folder / "spec" / "pd_cp" / "tt" / "command.log"
    log.write_text(log.read_text().replace("worst_static_error_abs_ps = 4.66",
                                           "worst_static_error_abs_ps = 4.66.1"))
    run = wl.restore(wl.Run("pd_cp", "tt", "nominal", str(folder)))
    cells = wl.evaluate(run, [wl.Row("pd_cp_static_error", STATIC.figure, maximum=5)])
    assert cell_error(cells).startswith("unparsed")


def test_a_log_that_disagrees_with_signoff_fails(tmp_path):
    folder = tmp_path / "pd_cp-tt-nominal"
    shutil.copytree(os.path.join(RUNS, "pd_cp-tt-nominal"), folder)
    for suffix in (".json", ".log"):
        shutil.copy(os.path.join(RUNS, "pd_cp-tt-nominal" + suffix), str(folder) + suffix)
    table = folder / "spec" / "values.csv"
    table.write_text(table.read_text().replace(",4.66,", ",4.06,"))
    run = wl.restore(wl.Run("pd_cp", "tt", "nominal", str(folder)))
    cells = wl.evaluate(run, [wl.Row("pd_cp_static_error", STATIC.figure, maximum=5)])
    assert "values.csv" in cell_error(cells)


# doubled load
def test_the_doubled_header_reaches_the_decks():
    assert wl.reach(recorded_run("pd_cp-tt-doubled")) == []


def test_a_deck_with_its_own_header_is_found(tmp_path):
    folder = tmp_path / "pd_cp-tt-doubled"
    shutil.copytree(os.path.join(RUNS, "pd_cp-tt-doubled"), folder)
    deck = folder / "spec" / "pd_cp" / "tt_wire_c_3e-16" / "mid_seed0_probe" / "deck.sp"
    deck.write_text(deck.read_text().replace("../header.spice", "own/header.spice")
                    + ".param wire_c=0.15e-15\n")
    findings = wl.reach(wl.Run("pd_cp", "tt", "doubled", str(folder)))
    assert any("does not include" in finding for finding in findings)
    assert any("sets wire_c itself" in finding for finding in findings)
    assert any("header of its own" in finding for finding in findings)


def test_a_header_without_the_doubled_load_is_a_tool_finding():
    findings = wl.reach(recorded_run("pd_cp-tt-nominal"))
    assert any(finding.startswith("tool:") for finding in findings)


def test_corners_must_carry_half_the_doubled_load():
    wl.check_corners([{"name": "tt", "params": {"wire_c": 0.15e-15}}])
    with pytest.raises(wl.WireLoadError):
        wl.check_corners([{"name": "tt", "params": {"wire_c": 0.2e-15}}])
    with pytest.raises(wl.WireLoadError):
        wl.check_corners([{"name": "tt", "params": {}}])


# whole report from recorded runs
@pytest.fixture(scope="module")
def recorded_report(tmp_path_factory):
    path = tmp_path_factory.mktemp("report") / "wire_load.rst"
    code = wl.main(["--config", CONFIG, "--root", RUNS, "--report", str(path), "--no-run"])
    return code, path.read_text()


def test_report_first_line_says_it_is_generated(recorded_report):
    _, text = recorded_report
    assert text.splitlines()[0].startswith(".. generated by benches/wire_load.py through "
                                           "make wire-load")


def test_report_fails_on_the_failed_run(recorded_report):
    code, text = recorded_report
    assert code == 1
    assert "pd_cp_static_error at ss_hot, 0.30 fF: run failed" in text


def test_report_lists_the_row_missed_at_the_doubled_load(recorded_report):
    _, text = recorded_report
    missed = text.split("Rows missed at 0.30 fF")[1].split("How the doubled load")[0]
    assert "pd_cp_static_error at tt: 5.95 ps against at most 5, margin -0.95 ps, met at 0.15 fF" \
        in missed
    assert "pd_cp_gain" not in missed


def test_report_margins(recorded_report):
    _, text = recorded_report
    table = text.split("Margins\n-------")[1].split("Rows missed")[0]
    assert "+0.34 ps" in table
    assert "+0.07 ps" in table
    assert "+2.9 nA/ps" in table
    assert "+1.5 nA/ps" in table


def test_report_honours_a_rows_corners(recorded_report):
    _, text = recorded_report
    table = text.split("Margins\n-------")[1].split("Rows missed")[0]
    entries = table.split("   * - ")
    gain = [entry for entry in entries if entry.startswith("pd_cp_gain")]
    assert len(gain) == 1
    assert "- tt\n" in gain[0]


def test_report_names_the_bench_with_no_corners(recorded_report):
    _, text = recorded_report
    assert "- logic: the controller's bench simulates no analog corner" in text


def test_a_partial_run_may_not_write_the_project_report():
    with pytest.raises(wl.WireLoadError):
        wl.main(["--config", CONFIG, "--root", RUNS, "--benches", "pd_cp", "--no-run"])


def test_report_names_the_revision_of_the_runs(recorded_report):
    _, text = recorded_report
    assert "at revision hand-made." in text
