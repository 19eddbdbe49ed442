import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import corners  # noqa: E402


def lines(text):
    return text.strip().splitlines()


def test_typical_header_matches_the_specification():
    text = lines(corners.header("tt"))
    assert text[1].endswith("/asap7/models/ngspice/7nm_TT.pm")
    assert ".temp 25" in text
    assert ".param vdd=0.7" in text
    assert ".param res_scale=1.0" in text


@pytest.mark.parametrize("name,model,vdd,temp,scale", [
    ("ss_hot", "SS", "0.665", "105", "1.2"),
    ("ff_cold", "FF", "0.735", "0", "0.8"),
    ("ss_cold", "SS", "0.665", "0", "1.2"),
    ("ff_hot", "FF", "0.665", "105", "0.8"),
])
def test_extremes_and_their_crossings(name, model, vdd, temp, scale):
    text = lines(corners.header(name))
    assert text[1].endswith(f"7nm_{model}.pm")
    assert f".temp {temp}" in text
    assert f".param vdd={vdd}" in text
    assert f".param cap_scale={scale}" in text


@pytest.mark.parametrize("name,model,vdd,temp,scale", [
    ("ss_passives_low", "SS", "0.665", "105", "0.8"),
    ("ff_passives_high", "FF", "0.735", "0", "1.2"),
])
def test_passives_against_transistors(name, model, vdd, temp, scale):
    text = lines(corners.header(name))
    assert text[0] == f"* {name}"
    assert text[1].endswith(f"7nm_{model}.pm")
    assert f".temp {temp}" in text
    assert f".param vdd={vdd}" in text
    assert f".param res_scale={scale}" in text
    assert f".param cap_scale={scale}" in text
    assert ".param wire_c=1.5e-16" in text


LIMITS = """[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.6
temp = 90
params = { res_scale = 1.3, cap_scale = 1.1, wire_c = 0.2e-15 }

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.8
temp = -10
params = { res_scale = 0.7, cap_scale = 0.9, wire_c = 0.1e-15 }
"""


def test_crossings_follow_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    table = corners.corners(str(limits))
    assert table["ss_passives_low"] == (
        "ss", 0.6, 90, {"res_scale": 0.7, "cap_scale": 0.9, "wire_c": 0.2e-15})
    assert table["ff_passives_high"] == (
        "ff", 0.8, -10, {"res_scale": 1.3, "cap_scale": 1.1, "wire_c": 0.1e-15})
    assert table["ss_cold"] == ("ss", 0.6, -10, {"res_scale": 1.3, "cap_scale": 1.1,
                                                 "wire_c": 0.2e-15})
    assert table["ff_hot"] == ("ff", 0.6, 90, {"res_scale": 0.7, "cap_scale": 0.9,
                                               "wire_c": 0.1e-15})
    assert table["ss_hot"][3]["res_scale"] == 1.3


def test_a_corner_with_no_passives_to_cross_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.replace("cap_scale = 0.9, ", ""))
    with pytest.raises(corners.CornerError):
        corners.corners(str(limits))


def test_a_parameter_is_overridden_once():
    text = lines(corners.header("tt", ["wire_c=0.3e-15"]))
    assert [line for line in text if "wire_c" in line] == [".param wire_c=0.3e-15"]


@pytest.mark.parametrize("name,extra", [("typical", []), ("ss_passives_high", []),
                                        ("ff_passives_low", []), ("tt", ["wire_c"]),
                                        ("tt", ["=1"])])
def test_unknown_corner_or_garbled_parameter_fails(name, extra):
    with pytest.raises(corners.CornerError):
        corners.header(name, extra)


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.corners(str(tmp_path / "none.toml"))
    bad = tmp_path / "bad.toml"
    bad.write_text("[[corner]\nname = \n")
    with pytest.raises(corners.CornerError):
        corners.corners(str(bad))
