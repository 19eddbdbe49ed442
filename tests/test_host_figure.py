import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import host_figure  # noqa: E402
import loopmeasure as lm  # noqa: E402


def test_period_reads_the_echoed_line():
    log = "Note: run\nhost_period = 4.975886e-10\nNote: done\n"
    assert host_figure.period(log) == pytest.approx(497.5886e-12)


def test_period_fails_when_the_line_is_missing():
    with pytest.raises(lm.MeasureError):
        host_figure.period("Note: run\n")


def test_period_fails_on_a_garbled_value():
    with pytest.raises(lm.MeasureError):
        host_figure.period("host_period = 4.97e-10x\n")


def test_period_fails_when_echoed_twice():
    with pytest.raises(lm.MeasureError):
        host_figure.period("host_period = 5e-10\nhost_period = 5e-10\n")


def test_period_fails_on_half_and_double_the_ring():
    # a failed meas keeps an old value, and a ring of another length is no reference
    with pytest.raises(lm.MeasureError):
        host_figure.period("host_period = 2.49e-10\n")
    with pytest.raises(lm.MeasureError):
        host_figure.period("host_period = 9.95e-10\n")


def test_measure_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(lm.MeasureError):
        host_figure.measure(str(tmp_path))
