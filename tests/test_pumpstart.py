import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeasure as lm  # noqa: E402
import pumpstart  # noqa: E402


def test_table_points_come_back_at_both_frequencies():
    assert pumpstart.settled_level("tt", 500e6) == pytest.approx(0.2776, abs=1e-6)
    assert pumpstart.settled_level("tt", 400e6) == pytest.approx(0.2670, abs=1e-6)


def test_level_rises_with_frequency_between_the_points():
    middle = pumpstart.settled_level("ss_hot", 450e6)
    assert middle == pytest.approx((0.2888 + 0.2756) / 2, abs=1e-6)
    assert pumpstart.settled_level("ss_hot", 400e6) < middle < pumpstart.settled_level("ss_hot", 500e6)


def test_line_names_every_reference_node_of_the_instance():
    text = pumpstart.initial_conditions("xcore.xpump", "ff_cold", 500e6)
    assert text.startswith(".ic ")
    for node in ("nref", "nfa", "nbias"):
        assert f"v(xcore.xpump.{node})=0.2594" in text


def test_unknown_corner_fails():
    with pytest.raises(lm.MeasureError):
        pumpstart.settled_level("nokit_corner", 500e6)


def test_frequency_far_outside_the_table_fails():
    with pytest.raises(lm.MeasureError):
        pumpstart.settled_level("tt", 100e6)


def test_latches_start_low_with_their_complements_high():
    text = pumpstart.latch_nodesets("xcp", 0.7)
    assert "v(xcp.qhi)=0 " in text and "v(xcp.qlo)=0 " in text
    assert "v(xcp.xcmp_hi.qb)=0.7" in text and "v(xcp.xcmp_lo.qb)=0.7" in text
