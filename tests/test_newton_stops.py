import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linemeasure as line  # noqa: E402

T = 312.5e-12


def test_line_deck_loads_every_cut_detector_output(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    text = line.deck("t", 0.7, T, "", 1e-9, "")
    loaded = {words[1]: words[3] for words in (row.split() for row in text.splitlines())
              if len(words) == 4 and words[0].startswith("cdet_")}
    assert set(loaded) == {f"xcore.xdetector.{node}"
                           for node in ("cku", "ckd", "p0a", "p8a", "p0b", "p8b")}

    # the clock outputs carry the flop's 6 fins of gate, the AUX outputs 8
    assert loaded["xcore.xdetector.cku"] == "{0.348f*cap_scale}"
    assert loaded["xcore.xdetector.p8a"] == "{0.464f*cap_scale}"
