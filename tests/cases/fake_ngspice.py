#!/usr/bin/env python3
"""Stand-in for ngspice -b deck.sp in the spicerun tests.

The deck's comment lines tell it how to end:
  * fake: op fails with gminsteps=0   its operating point fails while the options carry
                                      gminsteps=0, and the run finishes without them
  * fake: op fails                    its operating point fails whatever the options
  * fake: stops part-way              the transient stops after its operating point
Any other deck finishes. The logs' failure lines are ngspice 45's own.
"""

import sys

deck = open(sys.argv[-1]).read()
source_only = "gminsteps=0" in deck
OP_FAILED = ("Note: Starting source stepping\nWarning: source stepping failed\n"
             "Note: Transient op started\nError: Transient op failed, timestep too small\n"
             "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"ckin\"\n"
             "run simulation(s) aborted\n")
PART_WAY = ("doAnalyses: TRAN:  Timestep too small; time = 1.25195e-09, timestep = 4.8825e-24: "
            "trouble with node \"ckin\"\nrun simulation(s) aborted\n")
if "* fake: op fails with gminsteps=0" in deck and source_only:
    print(OP_FAILED)
elif "* fake: op fails\n" in deck:
    print(OP_FAILED)
elif "* fake: stops part-way" in deck:
    print(PART_WAY)
else:
    print("Note: Starting source stepping\nNote: Source stepping completed\n"
          f"finished with{'' if source_only else 'out'} gminsteps=0")
