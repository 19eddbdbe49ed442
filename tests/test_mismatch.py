import hashlib
import math
import os
import re
import statistics
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeasure as lm  # noqa: E402
import mismatch  # noqa: E402
import pd_cp_mismatch as bench  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

CELL = """* small cell
.subckt inv A Y VDD VSS
Np Y A VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins
Nn Y A VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin
Cw_y Y VSS {wire_c}
.ends inv

.subckt pair A Y VDD VSS
X1 A M VDD VSS inv
X2 M Y VDD VSS inv
Nk M Y VSS VSS nmos_slvt l=40n nfin=4 $ keeper
.ends pair
"""


def device_lines(text):
    return [line for line in text.splitlines() if line.strip() and line.strip()[0] in "nN"]


# every device gets a value

def test_every_device_gets_one_value():
    text, values = mismatch.write(CELL, 3, ["pair"])
    lines = device_lines(text)
    assert len(lines) == 5
    assert all(len(re.findall("delvtrand=", line)) == 1 for line in lines)
    assert sorted(values) == ["pair.nk", "pair.x1.nn", "pair.x1.np", "pair.x2.nn", "pair.x2.np"]
    assert all(value != 0 for value in values.values())


def test_value_goes_before_the_comment():
    text, _ = mismatch.write(CELL, 3, ["pair"])
    line = next(line for line in text.splitlines() if line.startswith("Nk"))
    assert re.match(r"Nk M Y VSS VSS nmos_slvt l=40n nfin=4 delvtrand=\S+ \$ keeper$", line)


def test_blocks_get_a_value_on_every_device():
    source = ""
    for block in bench.BLOCKS:
        with open(os.path.join(ROOT, "spice", f"{block}.sp")) as handle:
            source += handle.read() + "\n"
    text, values = mismatch.write(source, 1, bench.BLOCKS)
    cells = mismatch.parse(source)
    count = {name: sum(1 for line in body if line.strip()[:1] in ("N", "n"))
             for name, (_, body) in cells.items()}
    expected = (count["phase_detector"] + 2 * count["phase_detector_input"]
                + 2 * count["phase_detector_flop"] + count["charge_pump"]
                + 2 * count["charge_pump_comparator"])
    assert len(values) == expected
    assert len(device_lines(text)) == expected
    assert all("delvtrand=" in line for line in device_lines(text))


# seeds

def test_same_seed_same_values():
    assert mismatch.write(CELL, 7, ["pair"]) == mismatch.write(CELL, 7, ["pair"])


def test_other_seed_other_values():
    _, first = mismatch.write(CELL, 7, ["pair"])
    _, second = mismatch.write(CELL, 8, ["pair"])
    assert all(first[name] != second[name] for name in first)


# draws keyed on seed and path

def normal_quantile(uniform):
    """Inverse of the unit normal CDF by bisection on erf."""
    low, high = -10.0, 10.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * (1 + math.erf(middle / math.sqrt(2))) < uniform:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def test_draw_known_answer():
    digest = hashlib.sha256(b"1/pair.nk").digest()
    uniform = ((int.from_bytes(digest[:8], "big") >> 11) + 0.5) / 2 ** 53
    assert mismatch.draw(1, "pair.nk", 0.010) == pytest.approx(0.010 * normal_quantile(uniform),
                                                               abs=1e-12)
    assert mismatch.draw(1, "pair.nk", 0.010) == pytest.approx(-0.016271916173, abs=1e-12)
    _, values = mismatch.write(CELL, 1, ["pair"])
    assert values["pair.nk"] == pytest.approx(-0.016271916173, abs=1e-12)


def test_draw_follows_seed_and_path():
    assert mismatch.draw(1, "pair.nk", 0.01) != mismatch.draw(2, "pair.nk", 0.01)
    assert mismatch.draw(1, "pair.nk", 0.01) != mismatch.draw(1, "pair.x1.nn", 0.01)
    assert mismatch.draw(1, "pair.nk", 0.02) == pytest.approx(2 * mismatch.draw(1, "pair.nk", 0.01))


def test_added_device_rerolls_nothing():
    _, before = mismatch.write(CELL, 4, ["pair"])
    added = CELL.replace(".subckt inv A Y VDD VSS\n",
                         ".subckt inv A Y VDD VSS\nNfirst Y A VSS VSS nmos_slvt l=20n nfin=3\n")
    added = added.replace("X1 A M VDD VSS inv\n", "X0 A Z VDD VSS inv\nX1 A M VDD VSS inv\n")
    _, after = mismatch.write(added, 4, ["pair"])
    # x0 brings three devices, and each of x1 and x2 one more
    assert len(after) == len(before) + 5
    assert {name: after[name] for name in before} == before
    assert {"pair.x0.nfirst", "pair.x1.nfirst", "pair.x2.nfirst", "pair.x0.nn"} <= set(after)


def test_line_order_rerolls_nothing():
    _, before = mismatch.write(CELL, 4, ["pair"])
    swapped = CELL.replace("Np Y A VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins\n"
                           "Nn Y A VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin\n",
                           "Nn Y A VSS VSS nmos_slvt l=20n nfin=1 $ 1 fin\n"
                           "Np Y A VDD VDD pmos_slvt l=20n nfin=2 $ 2 fins\n")
    assert swapped != CELL
    assert mismatch.write(swapped, 4, ["pair"])[1] == before


def test_keep_zeroes_the_rest_and_holds_the_draw():
    _, full = mismatch.write(CELL, 5, ["pair"])
    _, part = mismatch.write(CELL, 5, ["pair"], keep=lambda path: path.startswith("pair.x2"))
    for name, value in part.items():
        assert value == (full[name] if name.startswith("pair.x2") else 0.0)


# sigma against nfin

def wide_cell(count):
    lines = [".subckt wide A VSS"]
    for index in range(count):
        lines.append(f"Na{index} A A VSS VSS nmos_slvt l=20n nfin=1")
        lines.append(f"Nb{index} A A VSS VSS nmos_slvt l=20n nfin=4")
        lines.append(f"Nc{index} A A VSS VSS nmos_slvt l=20n nfin=16")
    lines.append(".ends wide")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("prefix, sigma", [("na", 0.020), ("nb", 0.010), ("nc", 0.005)])
def test_sigma_scales_with_fins(prefix, sigma):
    _, values = mismatch.write(wide_cell(3000), 11, ["wide"])
    draws = [value for name, value in values.items() if name.split(".")[-1].startswith(prefix)]
    assert len(draws) == 3000
    assert statistics.pstdev(draws) == pytest.approx(sigma, rel=0.06)
    assert abs(statistics.fmean(draws)) < 4 * sigma / math.sqrt(len(draws))


# each instance its own copy

def test_two_instances_get_their_own_copies():
    text, values = mismatch.write(CELL, 2, ["pair"])
    assert values["pair.x1.np"] != values["pair.x2.np"]
    assert values["pair.x1.nn"] != values["pair.x2.nn"]
    heads = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert sorted(heads) == ["inv_pair_x1", "inv_pair_x2", "pair"]
    assert "X1 A M VDD VSS inv_pair_x1" in text
    assert "X2 M Y VDD VSS inv_pair_x2" in text


def test_copy_keeps_instance_parameters():
    source = CELL.replace("X2 M Y VDD VSS inv", "X2 M Y VDD VSS inv params: w=2")
    text, _ = mismatch.write(source, 2, ["pair"])
    assert "X2 M Y VDD VSS inv_pair_x2 params: w=2" in text


# inputs it cannot use fail

@pytest.mark.parametrize("text, tops", [
    ("", ["pair"]),
    ("   \n", ["pair"]),
    ("* only a comment\n", ["pair"]),
    (CELL, ["nokit"]),
    (CELL, []),
    (CELL.replace("nfin=1 $ 1 fin", "l=20n $ no fins"), ["pair"]),
    (CELL.replace("nfin=1 $ 1 fin", "nfin=1.5 $ half"), ["pair"]),
    (CELL.replace("nfin=1 $ 1 fin", "nfin=0"), ["pair"]),
    (CELL.replace("nfin=1 $ 1 fin", "nfin=1 nfin=2"), ["pair"]),
    (CELL.replace("nfin=1 $ 1 fin", "nfin=1 delvtrand=0.01"), ["pair"]),
    (CELL.replace("l=20n nfin=1 $ 1 fin", "\n+ l=20n nfin=1"), ["pair"]),
    (CELL.replace("X2 M Y VDD VSS inv", "X2 M Y VDD VSS nand"), ["pair"]),
    (CELL.replace("X2 M Y VDD VSS inv", "X2 inv"), ["pair"]),
    (CELL.replace(".ends pair", ""), ["pair"]),
    (CELL.replace(".ends inv", ".include other.sp\n.ends inv"), ["pair"]),
    (CELL + "Nstray A B C D nmos_slvt l=20n nfin=1\n", ["pair"]),
    (CELL.replace(".ends inv", ".subckt inner A\n.ends inner\n.ends inv"), ["pair"]),
    (CELL + CELL, ["pair"]),
    (".subckt empty A\nR1 A 0 1k\n.ends empty\n", ["empty"]),
])
def test_unusable_input_fails(text, tops):
    with pytest.raises(mismatch.MismatchError):
        mismatch.write(text, 1, tops)


# zero crossing of the pump current against skew

def line_points(skews, zero, slope):
    return [(skew, slope * (skew - zero)) for skew in skews]


@pytest.mark.parametrize("zero, slope", [(-4.5e-12, 9e4), (2.0e-12, 9e4), (1.5e-12, -4e4)])
def test_crossing_of_a_known_line(zero, slope):
    points = line_points([-3e-12, 3e-12], zero, slope)
    for order in (points, points[::-1]):
        found, fitted = bench.zero_crossing(order)
        assert found == pytest.approx(zero, abs=1e-16)
        assert fitted == pytest.approx(slope)


def test_crossing_fits_three_points_in_any_order():
    points = line_points([-3e-12, 3e-12, -4.6e-12], -4.5e-12, 9e4)
    for order in (points, points[::-1], points[1:] + points[:1]):
        assert bench.zero_crossing(order)[0] == pytest.approx(-4.5e-12, abs=1e-16)


@pytest.mark.parametrize("points", [
    [],
    [(1e-12, 1e-7)],
    [(1e-12, 1e-7), (1e-12, 2e-7)],
    [(-1e-12, 1e-7), (1e-12, 1e-7)],
    [(-1e-12, float("nan")), (1e-12, 1e-7)],
])
def test_crossing_without_a_slope_fails(points):
    with pytest.raises(lm.MeasureError):
        bench.zero_crossing(points)


# the deck's echoed points

def test_points_read_from_the_log():
    log = "noise\npoint1 = 3.0000 0.6968\npoint0 = -3.0000 0.1419\n"
    points = bench.parse_points(log, 2)
    assert points[0] == pytest.approx((-3e-12, 0.1419e-6))
    assert points[1] == pytest.approx((3e-12, 0.6968e-6))


@pytest.mark.parametrize("log", [
    "point0 = -3.0000 0.1419\n",
    "point0 = -3.0000 0.1419\npoint1 = 3.0000 abc\n",
    "point0 = -3.0000 0.1419\npoint1 = 3.0000 nan\n",
    "",
])
def test_points_missing_or_garbled_fail(log):
    with pytest.raises(lm.MeasureError):
        bench.parse_points(log, 2)
