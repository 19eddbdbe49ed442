"""Start of the pump's switched-capacitor reference: a run of the pump alone finds its settled level."""

import math
import os

import characterise as ch
import loopmeasure as lm
import spicerun
import window

NODES = ("nref", "nfa", "nbias")
COLUMNS = [f"v(xcp.{node})" for node in NODES]
CKDIV_RATIO = 8

# From its operating point the reference holds only the current of its 2.5 Mohm floor and
# fills by one charge transfer each CKDIV half period, so the run is a count of CKDIV
# periods. PRESET is high for the first ones, as after power-up. The settle check reads
# the last four, so a run that is too short fails there. In scratch runs of this deck over
# 45 periods the check first passed at the 18th (tt, 4.0 GHz) and the 19th (ss_cold, 3.2 GHz).
REFERENCE_PERIODS = 24
PRESET_PERIODS = 4
REFERENCE_STEPS = (4e-12, 2.5e-12)
REFERENCE_AGREE = 0.5e-3

# A run from another copy's settled levels (start) keeps PRESET low and lasts START_PERIODS.
# From the mismatch-free copy's levels, 1.4 mV off, seed 1's reference (tt, 3.2 GHz) moved
# by less than 0.01 mV a period after the 10th, by hand. In line_mc at tt the four seeds'
# levels came within 0.09 mV of their runs from the operating point at both frequencies.
START_PERIODS = 12

def latch_nodesets(pump, vdd):
    """.nodeset line that starts the window comparators' latches decided low.

    Without it the operating point can sit on a latch's balanced point, and the transient
    then stops on its first steps.
    """
    return (f".nodeset v({pump}.qhi)=0 v({pump}.qlo)=0 "
            f"v({pump}.xcmp_hi.qb)={vdd:g} v({pump}.xcmp_lo.qb)={vdd:g}\n")


# reference run

def reference_deck(vdd, period, step, netlist=None, cell="charge_pump", start=None):
    """The pump alone with CKDIV at F/8 from its operating point, PRESET high for the
    first PRESET_PERIODS and low to the end of REFERENCE_PERIODS; with start ({node:
    volts}), from those levels with PRESET low for START_PERIODS.

    period is the input period. netlist replaces $SIGNOFF_NETLIST, and cell names the
    pump's subcircuit in it (a mismatch copy renames the pump inside the core).
    """
    divided = CKDIV_RATIO * period
    source = netlist or os.environ["SIGNOFF_NETLIST"]
    if start is None:
        stop = REFERENCE_PERIODS * divided
        controls = ch.pump_controls(vdd, period, preset_changes=[(PRESET_PERIODS * divided, 0)],
                                    preset_initial=1, cell=cell)
        conditions = ""
    else:
        stop = START_PERIODS * divided
        controls = ch.pump_controls(vdd, period, cell=cell)
        conditions = reference_ic(start, "xcp")
    return f"""Ramtine pump: reference start-up, {1e-9 / period:.2f} GHz
.include {os.environ['SIGNOFF_HEADER']}
.include {source}
vdd vdd 0 {vdd:.6g}
{controls}
vhold vctrl 0 {window.MID * vdd:.6f}
{conditions}.options{spicerun.SOLVER} method=trap
.control
tran {step:g} {stop:.6e} 0 {step:g}
{ch.wrdata(COLUMNS)}.endc
.end
"""


def reference_levels(table, period):
    """Mean of each reference node over the last two CKDIV periods of the run.

    The mean over the two periods before must agree within REFERENCE_AGREE, or the
    reference is still moving and the run fails.
    """
    missing = [column for column in ["time"] + COLUMNS if column not in table]
    if missing:
        raise lm.MeasureError(f"the reference run has no column {', '.join(missing)}")
    time = table["time"]
    if len(time) < 2:
        raise lm.MeasureError("the reference run has fewer than two points")
    if any(not math.isfinite(value) for column in ["time"] + COLUMNS for value in table[column]):
        raise lm.MeasureError("the reference run holds a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise lm.MeasureError("the reference run's time does not rise strictly")
    divided = CKDIV_RATIO * period
    end = time[-1]
    levels = {}
    for node, column in zip(NODES, COLUMNS):
        last = ch.integrate(time, table[column], end - 2 * divided, end) / (2 * divided)
        before = ch.integrate(time, table[column], end - 4 * divided, end - 2 * divided) / (
            2 * divided)
        if abs(last - before) > REFERENCE_AGREE:
            raise lm.MeasureError(f"the pump's reference node {node} still moves "
                                  f"{(last - before) * 1e3:.2f} mV in {2 * divided * 1e9:.1f} "
                                  "ns at the end of its run")
        levels[node] = last
    return levels


def reference_ic(levels, instance):
    """.ic line that starts the reference of the pump at instance (xcp, or xcore.xpump
    inside the core) at its settled levels."""
    missing = [node for node in NODES if node not in levels]
    if missing:
        raise lm.MeasureError(f"no settled level for {', '.join(missing)}")
    return ".ic " + " ".join(f"v({instance}.{node})={levels[node]:.6g}" for node in NODES) + "\n"


def reference_name(period, netlist=None):
    """Folder of one reference run, named after the netlist's file when it is given, so
    that every seed's run keeps its own."""
    tag = f"{1e-9 / period:.1f}".replace(".", "g")
    if netlist is None:
        return f"reference_{tag}"
    stem = os.path.splitext(os.path.basename(netlist))[0]
    return f"reference_{stem}_{tag}"


def reference_run(folder, vdd, period, netlist=None, cell="charge_pump", start=None):
    """Run the reference deck in its own folder under folder and return the settled levels
    and the CPU seconds of the run.

    Each step of REFERENCE_STEPS is tried in turn after a 'timestep too small'.
    """
    name = reference_name(period, netlist)
    texts = [(step, reference_deck(vdd, period, step, netlist, cell, start))
             for step in REFERENCE_STEPS]
    table, _, seconds = ch.run_deck(folder, name, texts, COLUMNS)
    return reference_levels(table, period), seconds


def reference_start(folder, vdd, period, instance, netlist=None, cell="charge_pump"):
    """reference_run, returning the .ic text for the pump at instance and the CPU seconds."""
    levels, seconds = reference_run(folder, vdd, period, netlist, cell)
    return reference_ic(levels, instance), seconds
