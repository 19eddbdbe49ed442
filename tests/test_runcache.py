import os
import sys
import threading

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeasure as lm  # noqa: E402
import runcache  # noqa: E402


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("RAMTINE_RUN_CACHE", str(tmp_path / "cache"))
    monkeypatch.setattr(runcache, "simulator", lambda: "ngspice-test\nlibrary")
    return tmp_path


def deck(header):
    return f"t\n.include {header}\nr1 a 0 1\n.end\n"


def test_the_key_follows_the_included_text_not_its_path(tmp_path):
    one, two, other = tmp_path / "one.spice", tmp_path / "two.spice", tmp_path / "other.spice"
    one.write_text("* tt\n.temp 25\n")
    two.write_text("* tt\n.temp 25\n")
    other.write_text("* tt\n.temp 26\n")
    assert runcache.key([deck(one)], "m") == runcache.key([deck(two)], "m")
    assert runcache.key([deck(one)], "m") != runcache.key([deck(other)], "m")
    # the retries, their order and the simulator are part of the key
    assert runcache.key([deck(one)], "m") != runcache.key([deck(one), "fine"], "m")
    assert runcache.key(["a", "b"], "m") != runcache.key(["b", "a"], "m")
    assert runcache.key([deck(one)], "m") != runcache.key([deck(one)], "n")


def test_a_nested_include_is_followed(tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text(".param x=1\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(f".include {inner}\n")
    assert ".param x=1" in runcache.expanded(deck(outer))
    assert ".include" not in runcache.expanded(deck(outer))


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(lm.MeasureError):
        runcache.key([deck(tmp_path / "missing.spice")], "m")


def test_a_simulator_without_its_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(lm.MeasureError):
        runcache.simulator()


def fake_run(calls, finished="a_fine1"):
    def run(place, name, texts):
        calls.append(name)
        target = os.path.join(place, finished)
        os.makedirs(target, exist_ok=True)
        for kept, text in (("deck.sp", texts[-1]), ("run.log", "log\n"), ("out.txt", "1 2\n")):
            with open(os.path.join(target, kept), "w") as handle:
                handle.write(text)
        return finished, 12.5
    return run


def test_a_run_is_made_once_and_copied_to_the_next_bench(cache):
    calls = []
    first = cache / "line" / "tt"
    second = cache / "model" / "tt"
    assert runcache.shared(str(first), "a", ["deck", "fine"], fake_run(calls)) \
        == ("a_fine1", 12.5, False)
    assert runcache.shared(str(second), "a", ["deck", "fine"], fake_run(calls)) \
        == ("a_fine1", 0.0, True)
    assert calls == ["a"]
    assert (second / "a_fine1" / "out.txt").read_text() == "1 2\n"
    assert (second / "a_fine1" / "deck.sp").read_text() == "fine"
    assert (second / "a_fine1" / "reused_from").exists()
    # another deck is another run
    runcache.shared(str(second), "b", ["other"], fake_run(calls, "b"))
    assert calls == ["a", "b"]


def test_two_benches_asking_at_once_make_one_run(cache):
    calls = []
    results = []

    def ask(bench):
        results.append(runcache.shared(str(cache / bench), "a", ["deck"], fake_run(calls, "a")))
    threads = [threading.Thread(target=ask, args=(bench,)) for bench in ("line", "model")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert calls == ["a"]
    assert sorted(found for _, _, found in results) == [False, True]


def test_a_failed_run_is_not_kept(cache):
    def failing(place, name, texts):
        raise lm.MeasureError("a: ngspice says 'timestep too small'")
    with pytest.raises(lm.MeasureError):
        runcache.shared(str(cache / "line"), "a", ["deck"], failing)
    calls = []
    assert runcache.shared(str(cache / "model"), "a", ["deck"], fake_run(calls, "a"))[2] is False
    assert calls == ["a"]


def test_a_damaged_entry_fails(cache):
    calls = []
    runcache.shared(str(cache / "line"), "a", ["deck"], fake_run(calls, "a"))
    entry = os.path.join(os.environ["RAMTINE_RUN_CACHE"], runcache.key(["deck"]))
    os.remove(os.path.join(entry, "out.txt"))
    with pytest.raises(lm.MeasureError, match="missing"):
        runcache.shared(str(cache / "model"), "a", ["deck"], fake_run(calls, "a"))
    with open(os.path.join(entry, runcache.DONE), "w") as handle:
        handle.write("\n")
    with pytest.raises(lm.MeasureError, match="names no run"):
        runcache.shared(str(cache / "model"), "a", ["deck"], fake_run(calls, "a"))


def test_comment_lines_do_not_enter_the_key(tmp_path):
    line, model = tmp_path / "line.spice", tmp_path / "model.spice"
    line.write_text("* The cells of bench line\n.subckt a x\nr1 x 0 1\n.ends a\n")
    model.write_text("* The cells of bench model\n.subckt a x\nr1 x 0 1\n.ends a\n")
    assert runcache.key([deck(line)], "m") == runcache.key([deck(model)], "m")
    model.write_text("* The cells of bench model\n.subckt a x\nr1 x 0 2\n.ends a\n")
    assert runcache.key([deck(line)], "m") != runcache.key([deck(model)], "m")
