#!/usr/bin/env python3
"""Corner headers for decks run by hand, from the specification's corners in the locked limits.

usage: python3 benches/corners.py CORNER [PARAM=VALUE ...] > header.spice
"""

import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "ramtine.limits.toml")


class CornerError(Exception):
    pass


def corners(path=LIMITS):
    """Corner name -> (process, vdd, temp, params), with the two crossings of the extremes.

    ss_cold is ss_hot at ff_cold's temperature; ff_hot is ff_cold at ss_hot's supply and
    temperature.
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
    return table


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
