#!/usr/bin/env python3
"""Static phase error of the phase detector and charge pump under random threshold mismatch."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402
import corners  # noqa: E402
import mismatch  # noqa: E402
import pumpstart  # noqa: E402
import spicerun  # noqa: E402
import window  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["phase_detector", "charge_pump"]

FREQUENCY = 4.0e9
SEEDS = list(range(11))

# control window and its middle as fractions of VDD
WINDOW = {"low": window.LOW, "mid": window.MID, "high": window.HIGH}

# skews of the first two runs, and the settling and averaging spans of each run
PROBE = (-3e-12, 3e-12)
SETTLE_CYCLES = 12
AVERAGE_CYCLES = 16
CKDIV_RATIO = 8
STEP = 1e-12
EDGE = 15e-12

# a fit that moves by more than this from its last point gets one more run
REFINE = 1e-12


def zero_crossing(points):
    """Skew at which the least-squares line through (skew, current) points is zero."""
    if len(points) < 2:
        raise lm.MeasureError("a zero crossing needs two or more points")
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    if not all(math.isfinite(v) for v in xs + ys):
        raise lm.MeasureError("a point is not a finite number")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise lm.MeasureError("the points share one skew, so no slope")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    if slope == 0:
        raise lm.MeasureError("the current does not move with skew")
    return mean_x - mean_y / slope, slope


def hand_environment(corner, folder):
    """Header and netlist for a run by hand, from the corner table that benches/ngrun uses too."""
    try:
        text = corners.header(corner)
        vdd = corners.corners()[corner][1]
    except corners.CornerError as error:
        raise lm.MeasureError(str(error)) from error
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write(text)
    netlist = os.path.join(folder, "blocks.sp")
    with open(netlist, "w") as handle:
        for block in BLOCKS:
            with open(os.path.join(ROOT, "spice", f"{block}.sp")) as source:
                handle.write(source.read() + "\n")
    os.environ.update({"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": header,
                       "SIGNOFF_NETLIST": netlist, "SIGNOFF_CORNER": corner,
                       "SIGNOFF_VDD": f"{vdd}"})


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise lm.MeasureError("not set: " + " ".join(missing))
    return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"]


def deck(netlist, vdd, vctrl, skews, reference):
    """One run: the detector into the pump, VCTRL held, one transient for each skew.

    reference is the .ic text of the pump's settled reference from this netlist's own run.
    """
    period = 1.0 / FREQUENCY
    start = SETTLE_CYCLES * period
    stop = start + AVERAGE_CYCLES * period
    runs = []
    for index, skew in enumerate(skews):
        runs.append(f"""alterparam skew = {skew:.6e}
reset
tran {STEP:g} {stop + 50e-12:.6e} 0 {STEP:g}
meas tran iavg{index} avg i(vhold) from={start:.6e} to={stop:.6e}
let ua = 1e6 * iavg{index}
echo "point{index} = {skew * 1e12:.4f} $&ua"
""")
    return f"""Ramtine detector and pump under mismatch
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}

.param vreg={{0.88*vdd}}
.param skew=0
.param period={period:.6e}
.param edge={EDGE:g}

* supplies
vdd vdd 0 {{vdd}}
vbench vddb 0 {{vdd}}
vreg vregb 0 {{vreg}}

* taps P0 and P8: ideal pulses through tap-like inverters on VREG; P8 lags by T + skew,
* which in steady state is the same as by skew
vp0 p0i 0 pulse({{vreg}} 0 {{period}} {{edge}} {{edge}} {{period/2-edge}} {{period}})
vp8 p8i 0 pulse({{vreg}} 0 {{period+skew}} {{edge}} {{edge}} {{period/2-edge}} {{period}})
Nbp0p p0 p0i vregb vregb pmos_slvt l=20n nfin=3
Nbp0n p0 p0i 0 0 nmos_slvt l=20n nfin=3
Nbp8p p8 p8i vregb vregb pmos_slvt l=20n nfin=3
Nbp8n p8 p8i 0 0 nmos_slvt l=20n nfin=3

* controls through inverters: EN high, PRESET and FASTSEL low, CKDIV at F/{CKDIV_RATIO}
ven eni 0 0
vpre prei 0 {{vdd}}
vfast fasti 0 {{vdd}}
vck cki 0 pulse({{vdd}} 0 {{period}} {{edge}} {{edge}} {{{CKDIV_RATIO // 2}*period-edge}} {{{CKDIV_RATIO}*period}})
Nbenp en eni vddb vddb pmos_slvt l=20n nfin=1
Nbenn en eni 0 0 nmos_slvt l=20n nfin=1
Nbprp preset prei vddb vddb pmos_slvt l=20n nfin=1
Nbprn preset prei 0 0 nmos_slvt l=20n nfin=1
Nbfsp fastsel fasti vddb vddb pmos_slvt l=20n nfin=1
Nbfsn fastsel fasti 0 0 nmos_slvt l=20n nfin=1
Nbckp ckdiv cki vddb vddb pmos_slvt l=20n nfin=2
Nbckn ckdiv cki 0 0 nmos_slvt l=20n nfin=2

xpd p0 p8 en up upb dn dnb clkloss vdd 0 phase_detector
xcp up upb dn dnb preset fastsel ckdiv vctrl vhi vlo vdd 0 charge_pump

* VCTRL held; i(vhold) is the pump's net current into VCTRL
vhold vctrl 0 {vctrl:.6f}

* the pump's reference starts where its own run settled
{reference}{pumpstart.latch_nodesets("xcp", vdd)}
* flag loads, one logic gate each
closs clkloss 0 {{1f*cap_scale}}
chi vhi 0 {{1f*cap_scale}}
clo vlo 0 {{1f*cap_scale}}

.options{spicerun.SOLVER} method=trap
.control
{''.join(runs)}.endc
.end
"""


def simulate(folder, name, text, count):
    """Run one deck in its own folder; returns [(skew, current)] and CPU seconds."""
    output, seconds = spicerun.run(folder, name, text)
    return parse_points(output, count), seconds


def parse_points(output, count):
    """The (skew, current) pairs a deck echoes as 'point<k> = <skew ps> <current uA>'."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"\s*point(\d+)\s*=\s*(\S+)\s+(\S+)\s*$", line)
        if not match:
            continue
        try:
            skew, current = float(match.group(2)) * 1e-12, float(match.group(3)) * 1e-6
        except ValueError as error:
            raise lm.MeasureError(f"unparsed point line '{line.strip()}'") from error
        if not (math.isfinite(skew) and math.isfinite(current)):
            raise lm.MeasureError(f"point line '{line.strip()}' is not finite")
        found[int(match.group(1))] = (skew, current)
    if sorted(found) != list(range(count)):
        raise lm.MeasureError(f"{len(found)} of {count} points in the log")
    return [found[index] for index in range(count)]


def static_error(folder, tag, netlist, vdd, vctrl, reference):
    """Skew at zero net pump current: two probes and a fit, then one check run near zero."""
    points, cpu = simulate(folder, f"{tag}_probe", deck(netlist, vdd, vctrl, PROBE, reference),
                           len(PROBE))
    estimate, slope = zero_crossing(points)
    if slope <= 0:
        raise lm.MeasureError(f"{tag}: a later P8 lowers the pump current ({slope:.3g} A/s)")
    if min(abs(estimate - skew) for skew, _ in points) > REFINE:
        more, seconds = simulate(folder, f"{tag}_check",
                                 deck(netlist, vdd, vctrl, [estimate], reference), 1)
        cpu += seconds
        points += more
        near = sorted(points, key=lambda point: abs(point[0] - estimate))[:2]
        estimate, slope = zero_crossing(near)
        if slope <= 0:
            raise lm.MeasureError(f"{tag}: a later P8 lowers the pump current near zero")
    return estimate, slope, points, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="write the header and netlist for a hand run at this corner")
    parser.add_argument("--folder", help="run folder of a hand run")
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS)
    parser.add_argument("--window", nargs="+", default=["mid"], choices=sorted(WINDOW),
                        help="VCTRL points of the control window")
    parser.add_argument("--only", help="mismatch only the devices whose path matches this regex")
    options = parser.parse_args()
    if options.corner:
        folder = options.folder or os.path.join(os.environ.get("TMPDIR", "/tmp"), "ramtine-runs",
                                                "pd_cp_mismatch", options.corner)
        hand_environment(options.corner, folder)
    corner, vdd, folder = environment()
    keep = re.compile(options.only).search if options.only else None
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        source = handle.read()

    # Each seed's reference runs on its own mismatch copy, since the diode's and the
    # switches' draws move I_CP.
    cpu = 0.0
    netlists = {}
    references = {}
    for seed in options.seeds:
        netlist = os.path.join(folder, f"blocks_seed{seed}.sp")
        if seed == 0:
            text, _ = mismatch.write(source, 1, BLOCKS, keep=lambda path: False)
        else:
            text, _ = mismatch.write(source, seed, BLOCKS, keep=keep)
        with open(netlist, "w") as handle:
            handle.write(text)
        references[seed], seconds = pumpstart.reference_start(folder, vdd, 1.0 / FREQUENCY,
                                                              "xcp", netlist)
        cpu += seconds
        netlists[seed] = netlist
        print(f"seed {seed}: {references[seed].strip()}, {seconds:.0f} CPU s", file=sys.stderr)

    for place in options.window:
        vctrl = WINDOW[place] * vdd
        suffix = "" if place == "mid" else f"_{place}"
        errors = {}
        for seed in options.seeds:
            error, slope, points, seconds = static_error(folder, f"{place}_seed{seed}",
                                                          netlists[seed], vdd, vctrl,
                                                          references[seed])
            cpu += seconds
            errors[seed] = error
            for skew, current in points:
                print(f"{place} seed {seed}: skew {skew * 1e12:+.3f} ps, "
                      f"current {current * 1e9:+.2f} nA", file=sys.stderr)
            print(f"static_error_ps_seed{seed}{suffix} = {error * 1e12:.3f}")
            print(f"gain_na_per_ps_seed{seed}{suffix} = {slope * 1e-3:.3f}")
            sys.stdout.flush()
        spread = [errors[seed] for seed in options.seeds if seed != 0]
        if spread:
            worst = max(spread, key=abs)
            mean = sum(spread) / len(spread)
            print(f"worst_static_error_ps{suffix} = {worst * 1e12:.3f}")
            print(f"worst_static_error_abs_ps{suffix} = {abs(worst) * 1e12:.3f}")
            print(f"mean_static_error_ps{suffix} = {mean * 1e12:.3f}")
            # a spread needs two seeds, so one seed prints none
            if len(spread) > 1:
                sigma = math.sqrt(sum((e - mean) ** 2 for e in spread) / (len(spread) - 1))
                print(f"sigma_static_error_ps{suffix} = {sigma * 1e12:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lm.MeasureError, mismatch.MismatchError, OSError) as error:
        print(f"pd_cp_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
