#!/usr/bin/env python3
"""Corner headers for decks run by hand, from the specification's corners in the locked limits.

usage: python3 benches/corners.py CORNER [PARAM=VALUE ...] > header.spice
"""

import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "ramtine.limits.toml")
PASSIVES = ("res_scale", "cap_scale")


class CornerError(Exception):
    pass


def corners(path=LIMITS):
    """Corner name -> (process, vdd, temp, params), with the crossings of the extremes.

    ss_cold is ss_hot at ff_cold's temperature; ff_hot is ff_cold at ss_hot's supply and
    temperature. ss_passives_low is ss_hot with ff_cold's res_scale and cap_scale, and
    ff_passives_high is ff_cold with ss_hot's.
    """
    try:
        with open(path, "rb") as handle:
            listed = tomllib.load(handle)["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the corners of {path}: {error}") from error
    table = {}
    for corner in listed:
        table[corner["name"]] = (corner["process"], corner["vdd"], corner["temp"],
                                 dict(corner["params"]))
    if not {"ss_hot", "ff_cold"} <= set(table):
        raise CornerError(f"{path} has no ss_hot and ff_cold to cross")
    slow, fast = table["ss_hot"], table["ff_cold"]
    table["ss_cold"] = (slow[0], slow[1], fast[2], dict(slow[3]))
    table["ff_hot"] = (fast[0], slow[1], slow[2], dict(fast[3]))
    table["ss_passives_low"] = slow[:3] + (swapped_passives(slow[3], fast[3], path),)
    table["ff_passives_high"] = fast[:3] + (swapped_passives(fast[3], slow[3], path),)
    return table


def swapped_passives(own, other, path):
    params = dict(own)
    for key in PASSIVES:
        if key not in other:
            raise CornerError(f"{path} has no {key} to cross")
        params[key] = other[key]
    return params


def header(name, extra=(), path=LIMITS):
    """Text of header.spice for one corner, like the one signoff writes; extra holds PARAM=VALUE."""
    table = corners(path)
    if name not in table:
        raise CornerError(f"unknown corner '{name}' (known: {', '.join(sorted(table))})")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise CornerError("PDK_ROOT is not set")
    process, vdd, temp, params = table[name]
    for item in extra:
        key, sign, value = item.partition("=")
        if not sign or not key or not value:
            raise CornerError(f"'{item}' is not PARAM=VALUE")
        params[key] = value
    lines = [f"* {name}",
             f".include {kit}/asap7/models/ngspice/7nm_{process.upper()}.pm",
             f".temp {temp}",
             f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    try:
        sys.stdout.write(header(sys.argv[1], sys.argv[2:]))
    except CornerError as error:
        print(f"corners: {error}", file=sys.stderr)
        sys.exit(2)
