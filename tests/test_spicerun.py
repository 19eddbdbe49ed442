import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeasure as lm  # noqa: E402
import spicerun  # noqa: E402

DIVIDER = """divider
v1 top 0 0.7
r1 top mid 1k
r2 mid 0 3k
.control
op
print v(mid)
.endc
.end
"""


def test_run_returns_the_log_of_a_good_deck(tmp_path):
    output, seconds = spicerun.run(str(tmp_path), "divider", DIVIDER)
    value = float(re.search(r"v\(mid\)\s*=\s*(\S+)", output).group(1))
    assert value == pytest.approx(0.525, abs=1e-6)
    assert seconds >= 0


def test_run_fails_on_a_missing_include(tmp_path):
    with pytest.raises(lm.MeasureError):
        spicerun.run(str(tmp_path), "missing", "missing\n.include no_such_file.sp\n.end\n")


def test_run_fails_on_a_bad_element(tmp_path):
    with pytest.raises(lm.MeasureError):
        spicerun.run(str(tmp_path), "garbled", "garbled\nr1 a\n.op\n.end\n")


FAKE = os.path.join(os.path.dirname(__file__), "cases", "fake_ngspice.py")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """ngspice on PATH replaced by tests/cases/fake_ngspice.py."""
    tools = tmp_path / "tools"
    tools.mkdir()
    wrapper = tools / "ngspice"
    wrapper.write_text(f"#!/bin/sh\nexec {sys.executable} {FAKE} \"$@\"\n")
    wrapper.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/nonexistent"))
    return tmp_path / "runs"


def fake_deck(behaviour, options=".options method=trap rshunt=1e9" + spicerun.SOURCE_STEPPING):
    return f"fake\n* fake: {behaviour}\n{options}\n.end\n"


def test_operating_point_failed_reads_the_log():
    assert spicerun.operating_point_failed("Error: Transient op failed, timestep too small")
    assert spicerun.operating_point_failed(
        "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"ckin\"")
    # a transient that stopped after its operating point is not an operating-point failure
    assert not spicerun.operating_point_failed(
        "doAnalyses: TRAN:  Timestep too small; time = 1.25195e-09, timestep = 4.8825e-24")
    assert not spicerun.operating_point_failed("")


def test_failed_source_stepping_is_run_again_with_gmin_stepping(fake_ngspice):
    folder = str(fake_ngspice)
    output, seconds = spicerun.run(folder, "a", fake_deck("op fails with gminsteps=0"))
    assert "finished without gminsteps=0" in output and seconds >= 0
    place = fake_ngspice / "a"
    # the finished run sits in the run's own folder, and the first try is kept beside it
    assert "gminsteps=0" not in (place / "deck.sp").read_text()
    assert "gminsteps=0" in (place / "deck_source.sp").read_text()
    assert "Transient op failed" in (place / "run_source.log").read_text()
    assert "finished without" in (place / "run.log").read_text()


def test_a_deck_whose_source_stepping_works_runs_once(fake_ngspice):
    output, _ = spicerun.run(str(fake_ngspice), "b", fake_deck("finishes"))
    assert "finished with gminsteps=0" in output
    assert not (fake_ngspice / "b" / "run_source.log").exists()


def test_a_stop_part_way_is_not_run_again(fake_ngspice):
    with pytest.raises(lm.MeasureError, match="(?i)timestep too small"):
        spicerun.run(str(fake_ngspice), "c", fake_deck("stops part-way"))
    assert not (fake_ngspice / "c" / "run_source.log").exists()


def test_an_operating_point_that_fails_both_ways_fails(fake_ngspice):
    with pytest.raises(lm.MeasureError, match="Transient op failed"):
        spicerun.run(str(fake_ngspice), "d", fake_deck("op fails"))
    assert (fake_ngspice / "d" / "run_source.log").exists()


def test_no_second_run_without_the_option_or_when_refused(fake_ngspice):
    with pytest.raises(lm.MeasureError):
        spicerun.run(str(fake_ngspice), "e", fake_deck("op fails", ".options method=trap"))
    with pytest.raises(lm.MeasureError):
        spicerun.run(str(fake_ngspice), "f", fake_deck("op fails with gminsteps=0"),
                     gmin_fallback=False)
    for name in ("e", "f"):
        assert not (fake_ngspice / name / "run_source.log").exists()
