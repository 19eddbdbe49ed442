#!/usr/bin/env python3
"""Closed loop on transistors at one corner: band choice on the core, then settle and hold."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure as lm  # noqa: E402
import spicerun  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# input frequency of each corner's run
FREQUENCY = {"tt": 4.0e9, "ss_hot": 4.0e9, "ff_cold": 3.2e9}

# control window as fractions of VDD, the pump's comparator thresholds
WINDOW = (3 / 7, 9 / 14)

# preset level of the band search, inside the fast edge
SEARCH = 5 / 8

START_ERROR = 10e-12
SETTLE = 20e-9
HOLD_CYCLES = 32
SEARCH_CYCLES = 5
# 125 steps a cycle at 4 GHz: on a 3 ns stretch of the tt loop, 1 ps moved the error by 0.12 ps
STEP = 2e-12

PI_CODE = {"SELE0": 1, "SELO0": 1}


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise lm.MeasureError("not set: " + " ".join(missing))
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in FREQUENCY:
        raise lm.MeasureError(f"no input frequency for corner {corner}")
    return corner, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"]


def controls(vdd, band, en, preset, fastsel):
    levels = {"EN": en, "PRESET": preset, "FASTSEL": fastsel, "REGEN": 1, "REGFAST": 0}
    for bit in range(3):
        levels[f"BAND{bit}"] = (band >> bit) & 1
    for index in range(4):
        levels[f"SELE{index}"] = PI_CODE.get(f"SELE{index}", 0)
        levels[f"SELO{index}"] = PI_CODE.get(f"SELO{index}", 0)
    for index in range(1, 17):
        levels[f"W{index}"] = 0
    return "".join(f"v{name.lower()} {name.lower()} 0 {vdd * level:g}\n"
                   for name, level in levels.items())


CORE = """xcore ckin cksamp ckdiv en preset fastsel band0 band1 band2 regen regfast
+ sele0 sele1 sele2 sele3 selo0 selo1 selo2 selo3
+ w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+ vhi vlo clkloss fld1 fld2 fld3 fld4 fld5 fld6 fld7 fld8 vdd 0 dll_core
"""

LOADS = """* sampler clocks, controller flip-flops, status inputs
csamp cksamp 0 8f
cdiv ckdiv 0 10f
chi vhi 0 1f
clo vlo 0 1f
closs clkloss 0 1f
""" + "".join(f"cfld{k} fld{k} 0 1f\n" for k in range(1, 9))


def deck(title, period, vdd, control_lines, stop, extra=""):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/dll_core.sp

vdd vdd 0 {vdd:g}
vck src 0 pulse(0 {vdd:g} 100p 25p 25p {period / 2 - 25e-12:.4g} {period:.6g})
rsrc src ckin 50
cpad ckin 0 60f

{control_lines}
{CORE}
{LOADS}
* VREG starts at its regulated level: at 105 C the unloaded regulator sits 5.7% high, and
* the 300 pF decoupling would take longer than a search run to pull it back once the line
* loads it.
.ic v(xcore.vreg)={{0.88*vdd}}
{extra}
* A 1 Gohm shunt on every node lets the core's operating point converge; without it the op
* failed at some stop times, since ngspice's stepping depends on them.
.options method=trap rshunt=1e9
.tran 1e-12 {stop:.6g} 0 {STEP:g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(xcore.p0) v(xcore.p8) v(xcore.vctrl) v(xcore.vreg) i(vdd)
.endc
.end
"""


def simulate(folder, name, text):
    """Run one deck in its own folder and return its table and CPU seconds."""
    _, seconds = spicerun.run(folder, name, text)
    table = lm.read_table(os.path.join(folder, name, "out.txt"),
                          ["time", "v(xcore.p0)", "v(xcore.p8)", "v(xcore.vctrl)", "v(xcore.vreg)",
                           "i(vdd)"])
    return table, seconds


def edges(table):
    swing = max(table["v(xcore.p0)"])
    if swing < 0.2:
        raise lm.MeasureError("P0 never rises")
    time = table["time"]
    p0 = lm.crossings(time, table["v(xcore.p0)"], swing / 2)
    p8 = lm.crossings(time, table["v(xcore.p8)"], swing / 2)
    return p0, p8


def main():
    corner, vdd, folder = environment()
    period = 1.0 / FREQUENCY[corner]
    low, high = (fraction * vdd for fraction in WINDOW)
    cpu = 0.0

    # band search at the pump's search level, as the controller runs it
    measured = {}

    def line_delay(band, fastsel):
        nonlocal cpu
        if (band, fastsel) not in measured:
            name = f"line_b{band}_{'search' if fastsel else 'mid'}"
            text = deck(f"Ramtine line delay, band {band}, {corner}", period, vdd,
                        controls(vdd, band, en=0, preset=1, fastsel=fastsel),
                        SEARCH_CYCLES * period + 100e-12)
            table, seconds = simulate(folder, name, text)
            cpu += seconds
            delays = lm.line_delays(*edges(table))
            measured[(band, fastsel)] = sum(delays[-2:]) / 2
        return measured[(band, fastsel)]

    band = lm.band_search(lambda code: line_delay(code, 1), period)
    for (code, fastsel), delay in sorted(measured.items()):
        print(f"line_b{code}_{'search' if fastsel else 'mid'}_ps = {delay * 1e12:.2f}")
    if band is None:
        print("cal_fail = 1")
        print("locked = 0")
        print(f"cpu_s = {cpu:.0f}")
        return 0

    # start within START_ERROR of lock, on the slow side
    points = [(SEARCH * vdd, line_delay(band, 1)), (0.5 * (low + high), line_delay(band, 0))]
    start = lm.interpolate_control(points, period + START_ERROR)
    start = min(max(start, low), high)
    print(f"band = {band}")
    print(f"vctrl_start_v = {start:.4f}")

    # closed loop: settle, then hold
    stop = SETTLE + HOLD_CYCLES * period + period
    text = deck(f"Ramtine closed loop, {corner}", period, vdd,
                controls(vdd, band, en=1, preset=0, fastsel=0), stop,
                extra=f".ic v(xcore.vctrl)={start:.4f}")
    table, seconds = simulate(folder, "loop", text)
    cpu += seconds
    p0, p8 = edges(table)
    errors = lm.cycle_errors(p0, p8, period)
    hold_start = errors[-HOLD_CYCLES][0] - period
    time = table["time"]
    vctrl = [v for t, v in zip(time, table["v(xcore.vctrl)"]) if t >= hold_start]
    vreg = [v for t, v in zip(time, table["v(xcore.vreg)"]) if t >= hold_start]
    locked, static, spread, worst = lm.lock_decision(errors, vctrl, period, (low, high),
                                                     HOLD_CYCLES)
    supply = [-current for current in table["i(vdd)"]]
    power = lm.average_power(time, supply, vdd, hold_start, errors[-1][0])

    with open(os.path.join(folder, "loop_errors.csv"), "w") as handle:
        handle.write("time_ns,error_ps,vctrl_v\n")
        index = 0
        for moment, error in errors:
            while index + 1 < len(time) and time[index + 1] <= moment:
                index += 1
            handle.write(f"{moment * 1e9:.4f},{error * 1e12:.3f},"
                         f"{table['v(xcore.vctrl)'][index]:.5f}\n")

    print(f"locked = {int(locked)}")
    print(f"static_error_ps = {abs(static) * 1e12:.3f}")
    print(f"static_error_signed_ps = {static * 1e12:.3f}")
    print(f"error_pp_ps = {spread * 1e12:.3f}")
    print(f"worst_error_ps = {worst * 1e12:.3f}")
    print(f"vctrl_lock_v = {sum(vctrl) / len(vctrl):.4f}")
    print(f"vreg_v = {sum(vreg) / len(vreg):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lm.MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
