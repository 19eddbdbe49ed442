Design failures
===============

Each entry is a failure met while designing a block or closing the loop, with its cause
and the fix that went in. Figures are from schematic simulation with the block's own bench
unless an entry says otherwise.

Receiver and divider
--------------------

REFLB stuck near 0.45 V
   The pass gate that makes REFLB had its device terminals in the wrong order, so a gate sat
   on the output. Fixed the terminal order.

REFL and REFLB 1.46 ps apart at ss_hot
   The REFL rising edge went through two PMOS pull-ups against one on the REFLB side. The
   first inverter's PMOS went from 2 to 3 fins, the cross-coupled pair from 1 to 2 and the
   input PMOS from 4 to 5. The skew is now 0.24 ps or less at every corner.

Divider did not find a DC point at ff_cold
   The TSPC stages held X, Y and OUT by leakage alone, so the operating point was singular.
   Weak keepers were added, which raised the divider's power at tt from 5.6 to 13.6 µW.

Divider stopped with a full keeper on Y
   At the rising clock edge the keeper discharged Y while OUT still held its old value. Y
   now has a pull-up keeper only.

Divider bench passed with no CKDIV edges
   A failed measurement left no value, so nothing was counted. Edge times now start at -1
   so a missing edge counts as bad, and the failure count is a control variable.

Receiver supply shift read 0.03 ps per 20 mV
   The bench measured rising edges only, where the input threshold's shift cancels the
   faster chain. It now measures both edges. The falling one is the worse, 0.66 ps at tt.

Delay line
----------

No operating point with the bands off
   The band capacitors' far ends floated behind open switches, and the transient
   operating point failed at ff_cold. Each now has a 100 MΩ park resistor.

VCTRL tuned the line by only 1.11 times over 0.3 to 0.5 V
   The replica diode was too small (VBP 0.14 to 0.2 V) and the series switches limited the
   current. A larger mirror, 6- and 8-fin switches and longer starving devices fixed it.

Gain at VLO twice the gain at VHI
   The tuning device's g_m/I falls about three times from 0.3 to 0.5 V. A fixed parallel
   device now carries about half the current, and the window was narrowed to 0.30 to
   0.45 V. The relative gain now stays within ±7.6% over it at every corner.

ss_hot to ff_cold delay ratio of about 2
   Ideal band capacitors scale by 1.2 and 0.8 with the passives, on top of the devices'
   own spread. The bands now use channel capacitors, which run against device speed, for
   a ratio of about 1.3.

Tap spacing alternating between 32 and 41 ps
   NMOS-only channel capacitors load only the lower half of the swing, so rising edges
   were slower than falling ones. PMOS capacitors on the inverted band bits and 80 nm
   keepers balance them.

P8 about 2 ps late
   P8 carried 1.4 fF against 0.8 fF on the other taps through a 3-fin buffer. Its output
   stage is now 6 fins.

Slow-band delays read wrong in the bench
   Counting edges from time zero took in start-up edges (jumps of 580 ps, missing P8
   edges). The bench now walks the taps from a settled edge.

Slow bands stop passing the clock at ss_hot (open)
   At ss_hot with VCTRL at the window's slow edge, bands 6 and 7 do not pass 3.2 GHz to P8:
   a stage transition takes about 55 ps and no longer finishes in the 156 ps half period.
   Not fixed yet. A lighter band 7 or a higher minimum starving current is the likely fix.

Phase detector
--------------

CLKLOSS high from power-up, and firing at 3.2 GHz
   The discharge pulse could not empty the 5 fF, 340 kΩ timer. The timer is now 1 fF with
   1.05 MΩ, discharged by a five-inverter pulse into a 3-fin LVT stack.

CLKLOSS never fired with P0 stuck high
   The pulse chain had an even number of inversions, so P0's level rather than its edge
   reset the timer. The pulse is now taken from inverters one and six of the chain.

Timer never discharged
   A hysteresis PMOS on the timer node was stronger than the discharge pulse. It was
   removed.

UP peaked at 0.73 VDD near lock
   The pass-gate output stage was slow and the reset came straight off the state node, so
   the gain near zero error was 1.37. Faster outputs and a 4-fin clock pull-down fixed it.

Reset pulse of 26 to 29 ps at ss_hot
   Two added delay inverters made the reset path too long for the 25 ps budget. The delay
   now comes from the reset NOR's 30 nm, one-fin pull-up, for 21.5 ps at ss_hot.

Arming took 28.3 ps at ss_hot against 31 ps
   The arming latch sat behind an auxiliary buffer and drove a three-high PMOS stack. The
   latch is now clocked from the input inverter, and its output acts on the flip-flops
   directly (14.0 ps at ss_hot).

Singular operating point from dummy loads
   The P8 side's dummy gate capacitors had drain, source and body on one rail. They are now
   paired into small inverters.

Charge pump
-----------

Up and down currents 11% apart at 0.5 V
   Plain mirrors suffer from channel-length modulation, and 0.7 V leaves no room for
   cascodes. A replica-bias loop now sets the PMOS bias at the present VCTRL.

Comparator hysteresis of 15 mV and more
   The output latch loaded the StrongARM nodes differently in each state. Inverters now
   stand between the StrongARM and a NOR latch.

70 nA into VCTRL at ss_hot
   Open preset switches leaked from taps that floated near VDD, worth about 2 ps of static
   error at 4 GHz. Outside preset the taps are parked on the dummy node (0.7 nA left).

1.7% mismatch at ss_hot
   The replica amplifier had 8 mV of systematic offset because its loads ran at another
   current density than the up source. Resized to the up source's density (0.2% left).

Preset took 17 ns to settle
   A high-impedance shared divider fed two transmission gates in series. A separate 10.5 kΩ
   preset chain, powered only in preset, now feeds one switch per tap.

Preset tap 14 mV low
   The preset chain's power switches dropped too much. The PMOS switch went to 24 fins.

False-lock detector
-------------------

Sampling offset of 18 ps
   With a two-inverter tap buffer, PS reached the samplers about 24 ps later than the taps
   (12 ps through the clock gate and driver, 12 ps for the StrongARM to decide). A
   five-inverter chain on each tap now matches that path, for 1 to 5.5 ps at every corner.

Singular operating point from forced latch nodes
   An ``.ic`` at the rails on the latch nodes made the operating point singular. The bench
   uses ``.nodeset`` 50 mV inside the rails.

Retiming margin missed at ss_hot in the bench
   The three CKDIV phases the bench tried all missed the enable flip-flop's worst phase,
   which moves with the corner. The bench now prints a bound that holds for every phase and
   checks the measured gaps against it.

Interpolator
------------

S-shaped delay against code, INL 2.7 ps
   Two-fin pairs and a 4-fin tail switch could not carry 16 units of 7 to 14 µA, so the
   common tail fell to 0.05 V and the sinks left saturation. Units are now 4 µA with 4-fin
   pairs and an 8-fin tail switch, and the tail stays at 0.11 V or more.

Delay drifting 0.3 ps a cycle
   The first buffer was AC-coupled and self-biased (200 kΩ with 20 fF) and still settling
   from the operating point. It was replaced by a DC-coupled pair with a mirror load.

INL of 4.25 ps at ff_cold, 3.2 GHz
   Passives at 0.8 times nominal shortened the summing time constant to 0.64 times. The
   load went from 4 kΩ and 16 fF to 5 kΩ and 23 fF a side.

Singular operating point from a MOS summing capacitor
   A gate capacitor with drain, source and body on VSS made every operating point singular.
   It was removed, and the ideal 23 fF kept.

Regulator
---------

VREG at 0.68 V
   A 4-fin RVT mirror held its node at 0.25 V and pushed the input pair into triode. The
   mirror is SLVT now.

Reference 5 mV low
   The divider's top switch had 1.6 kΩ on. It went to 16 fins, and the top resistor was
   trimmed by 0.4 kΩ.

VREG rising toward VDD at no load, 105 C
   SLVT pass-device leakage beat the bleed. An LVT pass device (a third of the leakage for
   the same drive) and a 16 µA bleed fixed it under load. At no load VREG is still 5.7% high
   at 105 C, which matters only while the line is stopped.

Start-up of 55 ns at ss_hot
   The reference filter was too slow even with FAST. It is now 240 kΩ with 0.12 pF.

Dropout failed at ss_cold
   An LVT input pair left the gate-side input device near triode, so the loop gain was
   low. An RVT pair gave 8 dB more, with a 7-fin mirror and the decoupling capacitor raised
   to 300 pF for phase margin.

Full-load VREG 1% low at ss_hot
   The mirror's balanced gate level sat above the gate level that full load needs. The
   mirror has fewer fins now.

VREG sagging 50 mV in the ripple bench
   An ngspice PULSE with zero width takes the width as the whole run, so the load peaks
   that should average to zero acted as 2.8 mA of DC load. The width is now 1 fs.

Closed loop
-----------

Behavioural loop ran to minimum delay
   The first behavioural deck armed its detector at time zero. The first P0 edge then set
   UP and waited a whole period for P8, so the detector paired each P0 edge with the P8
   edge of the same cycle and drove VCTRL up without end. This is the stuck-at-minimum case
   of hand-sized loops. Arming one gate after P0's first fall, as the real detector does,
   made it lock. XSPICE delays below 1 ps had also been replaced by the 1 ns default,
   with only a warning, so they are now 1 ps or more.

Loop bench too slow for the 20 minutes a corner
   The first transistor loop at tt took 25 minutes with a 0.5 ps step. The step is now at
   most 2 ps, 125 a cycle at 4 GHz, which on a 3 ns stretch moved the error by 0.12 ps
   against a 1 ps step. The search runs are five cycles long. The bench takes 15 minutes
   a corner.

Loop too slow to settle in the bench's span
   With the pump's first C_LF of 600 fF and 10 µA, the loop's time constant was about
   30 ns, since the line's relative gain is only about 1.9 /V (K_DL near 450 to 580 ps/V),
   far below the 10 /V the behavioural loop assumed. The pump now gives 20 µA into 150 fF,
   for about 40 MHz at the window's middle.

Lock outside the control window
   The first transistor loop at tt locked with VCTRL at 0.49 V. The window had been taken as
   0.30 to 0.50 V before the line was finished, and the line's window came out as 0.30 to
   0.45 V. The pump's thresholds and preset levels now follow the line's window (3/7 and
   9/14 of VDD, VMID at 15/28), so the band search runs at the right fast edge.

Operating point of the whole core failed
   At some stop times the core's DC point failed through gmin and source stepping, and the
   transient operating point gave up with a timestep too small. A 1 TΩ shunt on every node
   (``rshunt``) cured one deck but not the next, and KLU failed the operating point too. 1 GΩ converged on every failing deck we
   tried at tt and ff_cold. It leaks 0.4 nA from VCTRL, worth 0.005 ps of static error.

Static error of −4.6 ps from the pump's steering
   The detector's UPB and DNB lag UP and DN by a gate, and the pump drove each steering
   pair from both phases. The up source was then left floating for a gate's delay at the
   start of each pulse and dumped that charge onto VCTRL, while the down source's gap at the
   end of its pulse refilled from the dummy node. The loop settled 4.1 ps (closed loop) to
   4.6 ps (detector and pump alone) early. Each dummy switch now follows its VCTRL switch
   by one local gate, so both pairs overlap as a pulse starts and the gap as it ends empties
   into the dummy node. The detector and pump alone then settle at −1.9 ps (tt, no
   mismatch). The pump's own bench switches both gates of a pair at the same instant and
   cannot show this, so the detector-and-pump bench ``pd_cp`` now covers it.

Static error over 5 ps under mismatch
   Over ten fixed seeds at tt, the detector with the pump settled as far as −9.8 ps in its
   first cut and −6.9 ps after the steering fix. Zeroing groups of devices showed the
   pump's four current sources dominate, the 16-fin replica halves most of all. The current
   sources and everything mirrored with them went from 160 nm to 320 nm, for more overdrive
   against the same threshold spread, and the worst seed came to −5.9 ps at tt and −7.1 ps
   at ss_hot. The row stays open with those figures. Wider sources are the next step, at the cost of the sources'
   node capacitance.

Band search fooled by an unloaded regulator
   A search run starts from the DC point, where the line draws nothing, and at 105 C the
   unloaded regulator sits 5.7% high. The 300 pF decoupling then held VREG high through the
   five-cycle run, so the line measured fast and the search kept a band one step too slow.
   At ss_hot the loop then settled with VCTRL above the window. The loop bench now starts
   VREG at its regulated level, as the start-up sequence leaves it with the line running.

Lock 1 mV outside the window at ff_cold
   With the search preset on the window's fast edge, ff_cold at 3.2 GHz kept band 6, whose
   edge delay was 3.5 ps under the period. The loop's static error then pushed VCTRL 1 mV
   past the edge. The search level now sits 1/56 of VDD inside the edge, and ff_cold
   keeps band 5 and locks at 0.413 V.
