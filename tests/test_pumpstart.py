import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import characterise as ch  # noqa: E402
import line_mc  # noqa: E402
import loopmeasure as lm  # noqa: E402
import mismatch  # noqa: E402
import pumpstart  # noqa: E402

T = 250e-12
DIVIDED = 8 * T
VDD = 0.7
STOP = pumpstart.REFERENCE_PERIODS * DIVIDED


def test_latches_start_low_with_their_complements_high():
    text = pumpstart.latch_nodesets("xcp", 0.7)
    assert "v(xcp.qhi)=0 " in text and "v(xcp.qlo)=0 " in text
    assert "v(xcp.xcmp_hi.qb)=0.7" in text and "v(xcp.xcmp_lo.qb)=0.7" in text


# settled levels of a run
def reference_table(finals, tau=3e-9, ripple=8e-3, stop=STOP, step=10e-12):
    """Each node rising from 0.14 V toward its final level with time constant tau, with a
    sawtooth ripple of the given height at the CKDIV rate around it."""
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    table = {"time": time}
    for column, final in zip(pumpstart.COLUMNS, finals):
        table[column] = [final + (0.14 - final) * math.exp(-t / tau)
                         + ripple * ((t / DIVIDED) % 1.0 - 0.5) for t in time]
    return table


def test_levels_of_a_settled_run_with_ripple():
    levels = pumpstart.reference_levels(reference_table((0.2500, 0.2490, 0.2485)), T)
    assert list(levels) == list(pumpstart.NODES)
    assert levels["nref"] == pytest.approx(0.2500, abs=0.1e-3)
    assert levels["nfa"] == pytest.approx(0.2490, abs=0.1e-3)
    assert levels["nbias"] == pytest.approx(0.2485, abs=0.1e-3)


def test_half_the_level_comes_back_as_half():
    levels = pumpstart.reference_levels(reference_table((0.125, 0.125, 0.125)), T)
    assert all(value == pytest.approx(0.125, abs=0.1e-3) for value in levels.values())
    assert all(value != pytest.approx(0.25, abs=0.1e-3) for value in levels.values())


def test_levels_fail_while_the_reference_moves():
    with pytest.raises(lm.MeasureError, match="still moves"):
        pumpstart.reference_levels(reference_table((0.25, 0.25, 0.25), tau=20e-9), T)


def test_levels_fail_on_a_run_too_short_for_the_check():
    with pytest.raises(lm.MeasureError):
        pumpstart.reference_levels(reference_table((0.25, 0.25, 0.25), stop=3 * DIVIDED), T)


def test_levels_fail_on_a_missing_column():
    table = reference_table((0.25, 0.25, 0.25))
    del table["v(xcp.nfa)"]
    with pytest.raises(lm.MeasureError, match="nfa"):
        pumpstart.reference_levels(table, T)


def test_levels_fail_on_a_garbled_table():
    table = reference_table((0.25, 0.25, 0.25))
    table["v(xcp.nbias)"][-5] = float("nan")
    with pytest.raises(lm.MeasureError):
        pumpstart.reference_levels(table, T)
    table = reference_table((0.25, 0.25, 0.25))
    table["time"][-3], table["time"][-2] = table["time"][-2], table["time"][-3]
    with pytest.raises(lm.MeasureError):
        pumpstart.reference_levels(table, T)
    table = reference_table((0.25, 0.25, 0.25))
    table["v(xcp.nref)"] = table["v(xcp.nref)"][:-10]
    with pytest.raises(lm.MeasureError):
        pumpstart.reference_levels(table, T)


def test_ic_names_the_instance_and_every_node():
    levels = {"nref": 0.2731, "nfa": 0.2776, "nbias": 0.2778}
    assert pumpstart.reference_ic(levels, "xcp") == \
        ".ic v(xcp.nref)=0.2731 v(xcp.nfa)=0.2776 v(xcp.nbias)=0.2778\n"
    core = pumpstart.reference_ic(levels, "xcore.xpump")
    assert core == ".ic v(xcore.xpump.nref)=0.2731 v(xcore.xpump.nfa)=0.2776 " \
        "v(xcore.xpump.nbias)=0.2778\n"
    with pytest.raises(lm.MeasureError, match="nfa"):
        pumpstart.reference_ic({"nref": 0.27, "nbias": 0.27}, "xcp")


# deck
def source_points(text, name):
    """(time, value) points of a PWL source written by pwl_text."""
    start = text.index(f"{name} ")
    body = text[text.index("pwl(", start) + 4:text.index(")", start)]
    numbers = [float(field) for line in body.splitlines()
               for field in line.strip().lstrip("+").split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def level_at(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0) if t1 > t0 else v1
    return points[-1][1]


@pytest.fixture
def environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_deck_holds_preset_high_first_and_low_to_the_end(environment):
    text = pumpstart.reference_deck(VDD, T, 4e-12)
    preset = source_points(text, "vpre")
    release = pumpstart.PRESET_PERIODS * DIVIDED
    # the source drives PRESET through a bench inverter, so a low source is a high PRESET
    assert level_at(preset, 0.0) == pytest.approx(0.0)
    assert level_at(preset, release - 0.1e-9) == pytest.approx(0.0)
    assert level_at(preset, release + 0.1e-9) == pytest.approx(VDD)
    assert level_at(preset, STOP) == pytest.approx(VDD)
    assert "xcp up upb dn dnb preset fastsel ckdiv vctrl vhi vlo vdd 0 charge_pump\n" in text
    assert " preset prei vddb " in text


def test_deck_runs_the_named_count_of_ckdiv_periods(environment):
    text = pumpstart.reference_deck(VDD, T, 4e-12)
    tran = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert tran == [["tran", "4e-12", f"{STOP:.6e}", "0", "4e-12"]]
    clock = [line for line in text.splitlines() if line.startswith("vck ")]
    assert len(clock) == 1 and clock[0].split()[-1] == f"{DIVIDED:.6e})"
    assert "wrdata out.txt v(xcp.nref) v(xcp.nfa) v(xcp.nbias)" in text
    assert ".include header.spice\n.include cells.spice\n" in text


def test_deck_reads_another_netlist_and_cell(environment):
    text = pumpstart.reference_deck(VDD, T, 2.5e-12, "seed3.sp", "charge_pump_dll_core_xpump")
    assert ".include seed3.sp\n" in text and "cells.spice" not in text
    assert " vlo vdd 0 charge_pump_dll_core_xpump\n" in text


def test_deck_from_settled_levels_keeps_preset_low(environment):
    levels = {"nref": 0.2748, "nfa": 0.2747, "nbias": 0.2746}
    text = pumpstart.reference_deck(VDD, T, 4e-12, "seed3.sp", "charge_pump_dll_core_xpump",
                                    levels)
    preset = source_points(text, "vpre")
    assert {value for _, value in preset} == {VDD}
    assert ".ic v(xcp.nref)=0.2748 v(xcp.nfa)=0.2747 v(xcp.nbias)=0.2746\n" in text
    stop = pumpstart.START_PERIODS * DIVIDED
    tran = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert tran == [["tran", "4e-12", f"{stop:.6e}", "0", "4e-12"]]
    assert ".ic" not in pumpstart.reference_deck(VDD, T, 4e-12)
    with pytest.raises(lm.MeasureError):
        pumpstart.reference_deck(VDD, T, 4e-12, start={"nref": 0.27})


def test_run_from_settled_levels_reads_the_last_periods(environment, monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, reference_table(
        (0.2500, 0.2490, 0.2485), stop=pumpstart.START_PERIODS * DIVIDED))
    start = {"nref": 0.2510, "nfa": 0.2500, "nbias": 0.2495}
    levels, _ = pumpstart.reference_run(str(tmp_path), VDD, T, start=start)
    assert levels == {node: pytest.approx(level, abs=2e-4)
                      for node, level in zip(pumpstart.NODES, (0.2500, 0.2490, 0.2485))}
    assert ".ic v(xcp.nref)=0.251 " in decks[0][1]


# run
def write_table(path, table):
    names = ["time"] + pumpstart.COLUMNS
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def fake_ngspice(monkeypatch, table, stop=None):
    """spicerun.run that writes table as the run's output, or stops on a too small step
    for the decks whose step is stop."""
    decks = []

    def run(folder, name, text):
        decks.append((name, text))
        place = os.path.join(folder, name)
        os.makedirs(place, exist_ok=True)
        if stop and f"tran {stop:g} " in text:
            raise lm.MeasureError(f"{name}: ngspice says 'timestep too small'")
        if table is not None:
            write_table(os.path.join(place, "out.txt"), table)
        return "", 0.0

    monkeypatch.setattr(ch.spicerun, "run", run)
    return decks


def test_start_returns_the_ic_text_of_the_instance(environment, monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, reference_table((0.2500, 0.2490, 0.2485)), stop=4e-12)
    text, seconds = pumpstart.reference_start(str(tmp_path), VDD, T, "xcore.xpump",
                                              str(tmp_path / "dll_core_seed3.sp"))
    assert text.startswith(".ic v(xcore.xpump.nref)=0.25") and text.endswith("\n")
    assert "v(xcore.xpump.nbias)=0.248" in text
    assert seconds >= 0.0
    # a too small step falls back to the next, in a folder of the seed's own
    assert [name for name, _ in decks] == ["reference_dll_core_seed3_4g0",
                                           "reference_dll_core_seed3_4g0_2.5ps"]
    assert "dll_core_seed3.sp" in decks[1][1]


def test_run_returns_the_settled_levels_for_any_instance(environment, monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, reference_table((0.2500, 0.2490, 0.2485)))
    levels, seconds = pumpstart.reference_run(str(tmp_path), VDD, T)
    assert levels == {node: pytest.approx(level, abs=2e-4)
                      for node, level in zip(pumpstart.NODES, (0.2500, 0.2490, 0.2485))}
    assert [name for name, _ in decks] == ["reference_4g0"]
    # one run serves the core's pump and the pump alone
    core = pumpstart.reference_ic(levels, "xcore.xpump")
    alone = pumpstart.reference_ic(levels, "xcp")
    assert core.replace("xcore.xpump.", "xcp.") == alone


def test_start_fails_without_output(environment, monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, None)
    with pytest.raises(lm.MeasureError):
        pumpstart.reference_start(str(tmp_path), VDD, T, "xcp")


def test_start_fails_on_an_unsettled_reference(environment, monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, reference_table((0.25, 0.25, 0.25), tau=20e-9))
    with pytest.raises(lm.MeasureError, match="still moves"):
        pumpstart.reference_start(str(tmp_path), VDD, T, "xcp")


def test_start_fails_on_a_garbled_output(environment, monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, reference_table((0.25, 0.25, 0.25)))
    real = ch.read_run

    def garbled(folder, name, columns):
        with open(os.path.join(folder, name, "out.txt"), "a") as handle:
            handle.write("1.0e-7 0.25 nonsense 0.25\n")
        return real(folder, name, columns)

    monkeypatch.setattr(ch, "read_run", garbled)
    with pytest.raises(lm.MeasureError, match="nonsense"):
        pumpstart.reference_start(str(tmp_path), VDD, T, "xcp")


def test_runs_of_two_netlists_keep_their_own_folders():
    assert pumpstart.reference_name(T) == "reference_4g0"
    assert pumpstart.reference_name(1 / 3.2e9, "/run/blocks_seed3.sp") == \
        "reference_blocks_seed3_3g2"
    assert pumpstart.reference_name(T, "a/dll_core_seed1.sp") != \
        pumpstart.reference_name(T, "a/dll_core_seed2.sp")


# the core's pump in a mismatch copy
CORE = """.subckt charge_pump A B
Nn_ref A A B B nmos_slvt l=20n nfin=4 $ diode
.ends charge_pump
.subckt dll_core A B
Xline A B delay_line
Xpump A B charge_pump
.ends dll_core
.subckt delay_line A B
Nn_a A B B B nmos_slvt l=20n nfin=2 $ stage
.ends delay_line
"""


def test_core_pump_of_a_mismatch_copy():
    text, _ = mismatch.write(CORE, 3, ["dll_core"])
    assert line_mc.pump_cell(text) == "charge_pump_dll_core_xpump"
    assert line_mc.pump_cell(CORE) == "charge_pump"


def test_core_without_a_pump_fails():
    with pytest.raises(lm.MeasureError, match="xpump"):
        line_mc.pump_cell(CORE.replace("Xpump", "Xother"))
    with pytest.raises(lm.MeasureError, match="dll_core"):
        line_mc.pump_cell(CORE.replace("dll_core", "other_core"))
