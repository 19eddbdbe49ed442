"""Initial conditions that start the pump's switched-capacitor reference where it settles."""

import loopmeasure as lm

# Settled level of the reference diode and its filter (nref, nfa, nbias) at CKDIV of 500 and
# 400 MHz, from the pump bench on the schematic. From its DC point the reference holds only
# the current of its 2.5 Mohm floor, and it takes 20 to 40 ns to fill, longer than most runs.
SETTLED = {
    "tt": (0.2776, 0.2670),
    "ss_hot": (0.2888, 0.2756),
    "ff_cold": (0.2594, 0.2502),
    "ss_cold": (0.3027, 0.2919),
    "ff_hot": (0.2320, 0.2213),
}
FAST, SLOW = 500e6, 400e6
NODES = ("nref", "nfa", "nbias")


def settled_level(corner, ckdiv):
    """Diode voltage at this corner and CKDIV frequency, straight between 400 and 500 MHz."""
    if corner not in SETTLED:
        raise lm.MeasureError(f"no settled pump reference for corner '{corner}'")
    if not 0.8 * SLOW <= ckdiv <= 1.2 * FAST:
        raise lm.MeasureError(f"CKDIV of {ckdiv / 1e6:.0f} MHz is outside the pump table's reach")
    fast, slow = SETTLED[corner]
    return slow + (fast - slow) * (ckdiv - SLOW) / (FAST - SLOW)


def initial_conditions(pump, corner, ckdiv):
    """.ic line for the reference nodes of the pump instance (for example xcore.xpump)."""
    level = settled_level(corner, ckdiv)
    return ".ic " + " ".join(f"v({pump}.{node})={level:.4f}" for node in NODES) + "\n"


def latch_nodesets(pump, vdd):
    """.nodeset line that starts the window comparators' latches decided low.

    Without it the operating point can sit on a latch's balanced point, and the transient
    then stops on its first steps.
    """
    return (f".nodeset v({pump}.qhi)=0 v({pump}.qlo)=0 "
            f"v({pump}.xcmp_hi.qb)={vdd:g} v({pump}.xcmp_lo.qb)={vdd:g}\n")
