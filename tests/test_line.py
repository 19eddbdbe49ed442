import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import line  # noqa: E402
import loopmeasure as lm  # noqa: E402

PS = 1e-12


def even_bands(step=20, fast=200, span=60, search=10):
    """Bands step ps apart at VHI, each span ps wide, search ps above VHI."""
    delays = {}
    for band in range(8):
        vhi = fast + step * band
        delays[(band, "vhi")] = vhi * PS
        delays[(band, "search")] = (vhi + search) * PS
        delays[(band, "vlo")] = (vhi + span) * PS
    return delays


def test_known_range_overlap_and_reach():
    result = line.figures(even_bands())
    # band 7 at VLO is 200 + 140 + 60 = 400 ps, band 0 at VHI 200 ps
    assert result["f_low_ghz"] == pytest.approx(2.5)
    assert result["f_high_ghz"] == pytest.approx(5.0)
    # (260 - 220) / 60
    assert result["overlap_pct"] == pytest.approx(100 * 40 / 60)
    # worst is band 6 against band 7: 380 / 350 - 1
    assert result["search_reach_margin_pct"] == pytest.approx(100 * (380 / 350 - 1))


def test_overlap_is_the_worst_pair_over_the_narrower_span_in_either_order():
    delays = even_bands()
    delays[(3, "vhi")] = 290 * PS
    # band 2 at VLO 300 against band 3 at VHI 290, over band 3's span of 30 ps
    assert line.figures(delays)["overlap_pct"] == pytest.approx(100 * 10 / 30)

    delays = even_bands()
    delays[(4, "vlo")] = 300 * PS
    delays[(5, "vhi")] = 296 * PS
    # band 4 at VLO 300 against band 5 at VHI 296, over band 4's span of 20 ps
    assert line.figures(delays)["overlap_pct"] == pytest.approx(100 * 4 / 20)


def test_a_band_that_does_not_reach_the_next_reads_negative_reach():
    delays = even_bands()
    delays[(4, "search")] = 320 * PS
    result = line.figures(delays)
    # band 3 at VLO is 320 ps, so a band 4 picked at 320 ps has no room below
    assert result["search_reach_margin_pct"] == pytest.approx(0.0)
    delays[(4, "search")] = 330 * PS
    assert line.figures(delays)["search_reach_margin_pct"] < 0


def test_swapped_window_edges_fail():
    delays = even_bands()
    for band in range(8):
        delays[(band, "vlo")], delays[(band, "vhi")] = delays[(band, "vhi")], delays[(band, "vlo")]
    with pytest.raises(lm.MeasureError):
        line.figures(delays)


def test_a_stopped_level_fails():
    delays = even_bands()
    delays[(7, "vlo")] = None
    with pytest.raises(lm.MeasureError):
        line.figures(delays)


def test_a_missing_band_fails():
    delays = even_bands()
    del delays[(2, "search")]
    with pytest.raises(lm.MeasureError):
        line.figures(delays)


def test_bench_fails_without_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(lm.MeasureError):
        line.main()


def test_stopped_levels_count_every_band_and_frequency():
    low = even_bands()
    low[(7, "vlo")] = None
    high = {(7, "vhi"): 300 * PS, (7, "search"): None, (7, "vlo"): None}
    found = line.stopped_levels([(low, 3.2e9), (high, 4.0e9)])
    assert found == [(7, "vlo", 3.2e9), (7, "search", 4.0e9), (7, "vlo", 4.0e9)]
    assert line.stopped_levels([(even_bands(), 3.2e9)]) == []


def test_the_levels_are_the_ones_the_figures_read():
    assert list(line.LEVELS) == ["vlo", "search", "vhi"]
    assert line.LEVELS["vlo"] < line.LEVELS["search"] < line.LEVELS["vhi"]


def test_runs_split_the_low_frequency_into_chunks_and_keep_4ghz_whole():
    assert line.runs() == [((0, 1, 2, 3), line.LOW_FREQUENCY), ((4, 5, 6, 7), line.LOW_FREQUENCY),
                           ((7,), line.HIGH_FREQUENCY)]
    assert line.WORKERS == 2


def bench(monkeypatch, tmp_path, low, high):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(name, value)
    runs = {line.LOW_FREQUENCY: low, line.HIGH_FREQUENCY: high}

    def measure(folder, vdd, bands, frequency):
        # each run returns its own bands alone
        return {(band, level): delay for (band, level), delay in runs[frequency].items()
                if band in bands}, 0.0
    monkeypatch.setattr(line, "measure", measure)
    # the children's CPU read before and after both runs: 680 s between them
    readings = iter([100.0, 780.0])

    class Usage:
        def __init__(self):
            self.ru_utime = next(readings)
    monkeypatch.setattr(line.resource, "getrusage", lambda who: Usage())


def test_a_stopped_level_at_4ghz_is_counted_not_failed(monkeypatch, tmp_path, capsys):
    high = {(7, "vhi"): 300 * PS, (7, "search"): None, (7, "vlo"): None}
    bench(monkeypatch, tmp_path, even_bands(), high)
    assert line.main() == 0
    out, err = capsys.readouterr()
    assert "stopped_levels = 2\n" in out
    assert "f_low_ghz = 2.500\n" in out and "overlap_pct = 66.667\n" in out
    assert "d_b7_vhi_4g0_ps = 300.00\n" in out and "d_b7_search_4g0_ps" not in out
    # both 3.2 GHz chunks reach the figures: band 0 and band 7 come from different runs
    assert "f_high_ghz = 5.000\n" in out and "d_b0_vhi_ps = 200.00\n" in out
    assert "band 7 at search does not pass 4.0 GHz" in err
    assert "band 7 at vlo does not pass 4.0 GHz" in err
    assert "vmid" not in out + err
    assert "cpu_s = 680\n" in out


def test_a_missing_delay_that_a_figure_needs_fails_the_bench(monkeypatch, tmp_path, capsys):
    low = even_bands()
    low[(0, "vhi")] = None
    bench(monkeypatch, tmp_path, low, {(7, "vhi"): 300 * PS})
    with pytest.raises(lm.MeasureError):
        line.main()
    out, _ = capsys.readouterr()
    assert "stopped_levels = 1\n" in out
