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

REFL and REFLB 0.7 ps apart on the scaled line
   The receiver bench loaded REFL and REFLB with 1.5 fF, far less than the first stage of
   the line scaled for matching (56 fins on each input). On the real load the 4-fin output
   inverters rose in 8.2 ps and fell in 6.8 ps at tt, for +0.77 ps of skew on one edge and
   -0.69 ps on the other (+1.07 and -0.93 ps at ss_hot). The two halves are now identical,
   cross-coupled after every stage, with 24/32-fin outputs, and the bench drives the line
   itself. The worst skew over 45% to 55% input duty is 0.10 ps at ss_hot and 0.04 ps at
   tt, with 0.04 ps sigma from mismatch.

Spacing alternation that was numerical
   A scratch run of the line with a 3.1 ps maximum step showed about 0.3 ps of alternation
   in the spacings that followed the receiver. At a 0.5 ps step the spacings do not change
   with the receiver, and at T/80 they differ from the 0.5 ps run by up to 0.5 ps.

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

Band range far wider than needed
   The first bands stepped the delay by about 23% a band, so the line ran from 155 to 495 ps
   at tt. Band 7 no longer passed 3.2 GHz at ss_hot, and a band kept at the search level
   could miss one period inside the window at ff_cold (reach −1.3%). The band capacitors
   now step the delay by about 8% (unit 1 fin at 70 nm, then 2 fins at 100 nm and 4 fins
   at 110 nm), and every band passes 3.2 GHz over the whole window at every corner.

Uneven binary band steps
   Each channel capacitor adds a fixed overlap share besides its channel, so at ss_hot bit 2
   added only 5.6 ps over bits 0 and 1 together, against 28.7 ps for bit 0. The three
   capacitors now have lengths of 70, 100 and 110 nm, which evens the steps out.

VBP slow after a VCTRL step
   The quarter-size pull-up replica settled with a time constant of 0.45 ns, about nine
   cycles after a 75 mV step. The replica is now full stage size and settles in two cycles.

Transient stopped on the dummy tap buffers
   The 30 dummy buffers had unloaded 6-fin output stages whose edges of a few ps stopped the
   core's transient above 3 ps steps. The dummies are now input stages loaded with 0.7 fF,
   which is all that the line node sees of them.

Slow bands stop passing 4.0 GHz at ss_hot (open)
   Band 7 at VMID and VLO does not pass 4.0 GHz at ss_hot, where its delay would be 1.6 to
   1.9 periods. Meeting 325 ps at ff_cold puts band 7 near 466 ps at ss_hot, and a starved
   stage whose ramp is about 2.2 times its delay cannot finish its swing in a 125 ps half
   period beyond about 46 ps a stage. Three attempts were recorded (the band resize that
   was kept, 2- and 3-fin or 160 nm keepers, two starved inverters a stage); the others
   lost the fast end or stopped band 7 at 3.2 GHz too. The controller never drives band 7
   at 4.0 GHz at ss_hot, and the line bench counts these levels in ``stopped_levels``.
   Once the detector read its own buffer P8D on c8, band 7 also stopped at the search level
   at 4.0 GHz at ss_hot (3 levels, CI run of 7f8fc71), since the buffer's input stage loads
   c8 a little more than the dummy it replaced. With the crossing taps and the scaled
   stages only band 7 at VLO still stops at 4.0 GHz at ss_hot (1 level, line bench by hand
   at 899cebf, schematic), where it would take 1.76 periods.

Spacing error 7.86 ps under mismatch at tt
   The line_mc bench read 7.86 ps at tt over four seeds (CI run of 7f8fc71). The taps
   alternated between the true and the complement line, so the random skew between the
   two lines, held together only by 1-fin keepers, entered every spacing with alternating
   sign, and each tap buffer's 3-fin input stage added about 1 ps sigma a tap. Every tap
   is now read where its stage's rising node crosses the falling one, and the stages and
   taps carry about four times the fins and current. A scratch bench of the line alone
   (ideal VREG, tt, 3.2 GHz, seven seeds, spacings less their seed's mean) gave 2.8 ps
   sigma a spacing before and 0.74 ps after, with 0.62 ps from the stages, 0.40 ps from the
   tap front ends and 0.13 ps from the tap drivers.

Spacing error still over 3 ps on the scaled line (open)
   On the scaled line with crossing taps line_mc read 3.47 ps at tt, 4.81 ps at ss_hot and
   5.08 ps at ff_cold (revision 46df37f), and with the new receiver and the retimed pump
   gates 5.64 ps at tt (964edc1) and 6.03 ps at ss_hot (3533007). The mismatch-free copy's
   spacings lay within 0.44 ps of T/8, but the seeds' static errors reached −4.4 to +6.7 ps,
   and the wrap spacing carries 7/8 of them, so the detector and pump's random offset set
   the figure. With the detector and pump sized for matching (see the charge pump's
   failures) it reads 2.68, 3.10 and 2.92 ps at tt, ss_hot and ff_cold (cb951d9). At ss_hot
   seed 3 at 4.0 GHz sets it, with −2.4 ps of static error where the mismatch-free copy
   sits at −1.0 ps.

Differential-pair tap front end read one line more than the other
   The first crossing tap was an NMOS pair with a PMOS mirror and a tail. The mirror's
   delay let the diode-side input set the edge, with three times the sensitivity of the
   other input (0.6 against 0.2 ps per 10 mV), and the ten tails drew 0.8 mA. An inverter
   on each line, held complementary by a latch at half their size, reads both alike and
   draws no static current.

Stronger keepers raised the spacing error
   With 2-fin 40 nm keepers the stages' share of the spacing sigma rose from 1.21 to 1.89 ps
   (scratch bench, tt, band 3), and 4-fin 20 nm keepers stopped the line. The keepers fight
   the starved edges that the next stage's switches read, so they slow them. The keepers
   kept their ratio to the stage, 4 fins at 80 nm beside the scaled inverters.

Band steps and VCTRL steps settled slowly after the scaling
   The 1-fin band inverters took more than a cycle to flip 80 to 320 fins of band gates,
   and the replica's 200 fF left VBP with a tail of about 0.4 ps a cycle after a VCTRL
   step. The line bench then read the first level of some bands as not settled (band 1
   and band 7 at VHI at ss_hot, band 4 at VHI at ff_cold). The band inverters are now 4 fins
   and the VBP capacitor is back to 50 fF, which settles within two cycles.

Line bench paired the wrong edges
   Pairing P8 with P0 by edge count was one period off where band 7 at 4 GHz lost its first
   edge after the operating point. Each P0 edge is now walked through P2, P4 and P6 to P8.

First band of a line run read up to 1 ps slow at ss_hot (open)
   Each line transient starts from the operating point with the clock stopped, and some
   node of dll_core then takes about 3.5 ns to reach its running level, so five start
   cycles leave the first band of the transient slow. In runs by hand at ss_hot on 3.2 GHz
   (linemeasure's chunk table, schematic, at 4fd0012), band 2 alone read 253.38 ps at VHI
   after 5 start cycles, 252.81 ps after 15 and 252.37 ps after 40, where it reads
   252.35 ps after band 1 in the same run. Band 0 read 215.82 against 214.81 ps at VHI
   and 279.89 against 278.97 ps at VLO (5 against 40 cycles). With four bands a transient
   (77dd2c3) bands 2 and 6 no longer start a run, so they moved by up to 1.06 ps at
   ss_hot, and overlap_pct reads 70.44% where the model bench's table at 1933c60 (two
bands a transient, the same decks) read 68.81%; the line bench of the clean-clone CI run of
c23d390 read 70.4%, so which reading is nearer the settled line is not settled here. Bands 0 and 4 at 3.2 GHz and band 7
   at 4.0 GHz still start one, and f_high_ghz reads 4.634 GHz at ss_hot where 40 start
   cycles would give 4.655 GHz. Forty cycles in each of the three runs would lengthen
   them by about 70%, and the slow node has not been found yet.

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

Pump current spread with the passives
   A resistor set I_CP, so it moved from −19% to +33% over the corners, and the loop's
   bandwidth spread from 32 MHz at ss_hot to 71 MHz at ff_cold. Two 19.5 fF capacitors now
   take turns charging to VDD and emptying into the reference diode on CKDIV, so I_CP goes
   with the capacitors' own scale and C_LF's spread cancels (16 to 18 µA at 500 MHz over the
   corners). A 2 kΩ resistor in the transfer path is needed, because the first transfer into
   an empty diode node stopped 2 ps transients at ff_cold.

Up and down 2.9% apart at VHI at ss_hot
   With the larger pump current, the replica amplifier ran out of range at the fast edge.
   The up source went from 32 to 48 fins and its replica from 16 to 24.

Static error of -1.77 ps with no mismatch
   The detector's UPB comes one gate after its UP and is about 1 ps wider than DN, and with
   equal local gates the up pair began to conduct about 1 ps sooner after its switch edge
   than the down pair. Together they left the mismatch-free detector and pump at -1.77 ps at
   tt (pd_cp bench, 4.0 GHz). A slow 60 nm pull-up on the up pair's dummy gate and a 2-fin
   pull-down on the down pair's bring it to -0.16, -0.03 and -0.25 ps at tt, ss_hot and
   ff_cold. A 3-fin pull-down, and separately a 70 nm pull-up, stopped the pump bench on its
   time step at ff_cold.

Bias loop on the dummy node not adopted (open)
   A loop that sets the up source from the net current into the dummy node was simulated
   twice and not adopted. With its amplifier driving the up bias directly, it could not
   slew through the reference's start (1 uA of up current in the pump bench at tt). With the
   up source mirrored from a share of a tail on the reference, it started, and the main
   sources' own mismatch dropped out (seed 6 at tt: -0.27 ps with only the sources
   mismatched), but the dummy node, now the loop's integrator, needed tens of ns to follow a
   VCTRL step, and its amplifier's offset reached VCTRL at every pulse (-3.09 ps with only the
   integrator mismatched, -0.96 ps with 96-fin inputs). The pump keeps its replica loop, and
   the worst of ten seeds is 2.9, 2.4 and 3.4 ps at tt, ss_hot and ff_cold against the
   1.5 ps budget.
   On the whole core line_mc's worst seed (seed 1) reads +6.1 ps at tt and 4.0 GHz. Run
   again with the mismatch on one group of devices at a time (revision 2d1fd80, the
   mismatch-free copy at +0.45 ps), it reads +5.39 ps with the pump alone, +1.46 ps with the
   detector alone and +0.11 ps with the line alone. Within the pump, the replica branch and
   its amplifier give +3.15 ps, the main up source and down sink +2.07 ps, the dummy buffer
   +0.74 ps and the switches and their gates +0.16 ps. The replica's 1-fin switches and its
   amplifier's 4-fin inputs are the next place to look.

Random offset of 2.4 to 3.0 ps after sizing the detector and pump for matching (open)
   One device at a time at +1 sigma (a scratch script around the detector and pump bench,
   tt, 4.0 GHz, mid window, so an estimate) put 1.75 ps sigma of static error in the pump
   and 0.82 ps in the detector. The main sources and the half-size replica gave 1.45 ps of
   it, the dummy buffer 0.92 ps and the switches 0.38 ps. A source's mismatch only counts
   while both pulses are on, so the reset pull-ups went to 2 fins at 20 nm, which shortens
   the reset from 17.5 to 10.5 ps at tt and halved the sources' share. The replica now runs
   at full current on sources as large as the main ones, the dummy buffer has a 48-fin
   input pair with 160 nm loads, and the detector's input, clock, Q and Y pull-up devices
   have 4 fins. The same runs then add up to 0.88 ps sigma. On line_mc (revision cb951d9)
   the worst seed went from 6.13, 6.29 and 5.28 ps to 2.72, 2.40 and 2.95 ps at tt, ss_hot
   and ff_cold, and the spacing error from 5.64, 6.03 and 5.17 ps to 2.68, 3.10 and 2.92
   ps. The ten-seed detector-and-pump bench reads 1.34, 2.00 and 1.44 ps at worst (make
   pd-cp at cb951d9), from 2.9, 2.4 and 3.4 ps. The detector changes with a 4-fin
   pull-down on the X node as well cut the reset to 9.5 ps but moved the mismatch-free
   static error at ss_hot from −0.03 to −0.55 ps (−0.21 and −0.12 ps for the reset
   pull-ups and the other 4-fin devices alone), so the X pull-down stayed at 2 fins. Main sources with twice the fins at the same
   length moved the mismatch-free static error to −1.9 ps at ss_hot, and with twice the
   fins and twice the length to −0.7 ps, for about 0.1 ps off the sources' share, so the
   main sources kept their size.
   The mismatch-free static error now falls as VCTRL rises, from +0.19 to −0.55 ps over the
   window at tt and from +0.03 to −1.16 ps at ss_hot, and the loop bench reads −0.25, −0.72
   and +0.59 ps against the 0.5 ps budget. At ss_hot neither 3-fin switches, the dummy
   buffer's old sizes nor an up source of twice the fins changed that slope, and the old
   reset took only a fifth off it. With twice the pump current it reversed, so it is open.

Longer pump sources at the same fins halved the pump current
   Trying sources of twice and four times the length at their old fin counts, the sinks
   mirror a 320 nm diode, so I_CP fell to 9.3 and 4.8 uA at ss_hot and the pump bench
   failed its current and match checks. A source's length only moves with its fin count,
   which keeps the mirror ratio.

Bandwidth of 25.9 MHz after the line's scaling
   The scaled line's gain per volt of VCTRL is lower, and the model bench read 25.9 to
   32.6 MHz at tt (revision 4abc4b0). C_LF went from 150 to 110 fF.

Comparator offset as large as the search guard
   The window comparators read the dummy node, so the comparator's and the dummy buffer's
   4-fin input pairs added about 20 mV sigma, against 40 mV from the search level to VHI.
   Each comparator now reads VCTRL through its own resistor-loaded preamplifier with a
   96-fin input pair and a gain of about 6, for about 4 mV sigma. The preamplifier also
   keeps the latch's kick off VCTRL (0.05 to 0.15 mV).

Preset taps 9 mV high
   The preset chain's power switches lifted the taps. The chain's resistors were trimmed for
   the switch drops.

Benches read the reference before it had settled
   From its operating point the switched-capacitor reference holds only the 2% of its
   current that the 2.5 MΩ floor gives, and it takes 20 to 40 ns to fill. The detector and
   pump bench read +93 ps of static error that way. The comparator latches are also started
   decided, since an operating point on their balanced state stopped the first steps.

Benches started the reference from typed levels
   The fix above first started every bench's reference at levels typed in from a pump run at
   five named corners. Those matched the mismatch-free pump within 0.1 mV, but a seed's own
   pump settles elsewhere (seed 1 of line_mc 2.7 mV higher, seed 3 of the detector and pump
   bench 2.1 mV higher), and ss_hot with the fast passives settles 21.9 mV below ss_hot and
   had no typed level at all. A run of the pump alone, 24 CKDIV periods with PRESET high for
   the first four, now gives every bench its own level at its corner, frequency and seed
   (``benches/pumpstart.py``).

Bandwidth lowest between the model's frequencies
   The model swept five input frequencies 0.2 GHz apart. On the tables of the CI run of
   f2ce2dd a 10 MHz grid found 34.6 MHz at tt (3.22 GHz) and 30.9 MHz at ff_cold, at a
   band's slow end, against 37.1 and 30.9 MHz on the five points. The sweep now runs the
   10 MHz grid, and C_REF went from 19.5 to 23 fF (about 18% more pump current), which put
   the lowest and highest bandwidth about equally far inside 25 to 75 MHz.

Reference start-up not adopted (open)
   The reference takes 21 to 40 ns from its floor to within 0.5 mV of its level (pump
   bench with 23 fF). Three start-ups meant to cut that to a few CKDIV periods were tried on
   the pump alone at tt, ss_hot and ff_cold, 400 and 500 MHz (scratch runs, not a project
   command), and none was adopted.

   A clocked boost pair stopped by a resistor-loaded sense device brought tt to 0.5 mV in
   16 ns, but its trip moves with the product of the passives' scales and with CKDIV. At
   ff_cold it stopped above the level and at ss_hot far below it. A switched-capacitor load
   for the sense device tracks the reference, but it starts from zero at the operating
   point, lags the boost, and its transfers kicked the mirror gates by 0.5 to 0.8 mV. Three
   more reference branches in parallel while PRESET is high (three times the capacitors and
   the diode, with Rfb shorted) settled 1.5 to 8 mV below the reference's own level, and the
   release stepped the mirror gates by up to 7.8 mV.

   The last millivolts settle with the mirror-gate filter, Rfb against Cfb and about 110 fF
   of mirror gates (about 4 ns), which holds the ripple on the mirror gates under 0.5 mV.
   From reset the controller holds PRESET for at least 30 CKDIV periods before the pump
   drives VCTRL (the regulator's start, the preset and the release with a forced band), and
   86 more with the band search. After a clock loss with a forced band the loop closes six
   periods after PRESET, so it starts on a reference still filling and is judged 24 periods
   later.

Pump bench fails with CKDIV stopped (listed miss)
   With CKDIV stopped for 80 ns and VCTRL floating, VCTRL drifts 6.1 to 7.0 mV against the
   bench's 5 mV, with the 19.5 fF and the 23 fF reference alike (pump bench at tt and
   ff_cold). With 23 fF the dummy node also ends 1.30 mV off VCTRL 50 ns after the restart
   at ff_cold, against 1 mV (0.37 mV with 19.5 fF).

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

Shared pairs bent every segment by 3.5 to 3.9 ps on VREG
   In the first version on VREG each of the two phases had one pair shared by all the
   units steered to it. A pair carrying one or two units switched later than one carrying
   fifteen, so every segment bowed (scratch bench of one segment, six corner and band
   cases). Wider shared pairs and switches brought it to 1.9 to 2.8 ps. Each unit now has
   its own 1-fin pair, and transmission gates choose whether its gates see the even or the
   odd phase, so every pair carries exactly one unit at every code.

Jumps at the pure codes with steered unit sinks
   Giving each unit an even and an odd pair and steering its sink between them left the
   idle pair's tail floating. When a unit moved over, its tail charge went into the sum,
   and the delay jumped at the codes where the select changes (4.6 to 4.9 ps). Steering at
   the gates, with one pair a unit, removed it.

PMOS loads in triode bent the mix
   PMOS summing loads with their gates at VSS gave 1.45 to 3.1 ps, since their resistance
   changes over the swing. The loads are resistors of the same kind as the rest.

Summing load of 3.5 kOhm bowed the segments at 3.2 GHz
   With 3.5 kOhm the segment from code 16 to 32 bowed by 1.5 ps at tt and 3.2 GHz in band
   7, against 0.48 ps with 5 kOhm (scratch runs of codes 8 to 33 on the pi bench's tap
   edges).

Segment bow of 3.1 ps at ss_hot, 4.0 GHz
   With 4-fin phase buffers each of E, EB, O and OB slowed as more unit gates were steered
   to it, and its edge moved with the weight. In band 1 at ss_hot and 4.0 GHz the segment
   from code 16 to 32 bent by 3.1 ps. More summing capacitance, a stronger CML-to-CMOS
   stage or more unit current each left it at 3.2 to 3.4 ps. Buffers of 12 fins turned it
   into an even 1.9 ps bow, and twice the fixed summing capacitance (64 fins) then brought
   it to 0.27 ps, and the segment to 0.27 to 0.76 ps at tt, ss_hot and ff_cold (same
   scratch runs).

INL of 3.46 ps with the line's static error, ff_cold
   The complements EB and OB came from the taps half a line away (P6 for P2, P1 for P5).
   With 3 ps of static error those pairs are no longer half a period apart, by +1.5 ps on
   one half of the circle and -1.5 ps on the other, and the skew at the pair's inputs
   moved the mix. The segment from code 48 to 64 spanned 27.5 ps instead of 31.6 ps, and
   the pi bench read 3.46 ps at ff_cold and 4.0 GHz (2.98 ps at tt). The complements are
   now inverters on E and O. Driving them from the 12-fin phase buffers bent the segments
   by 1.1 to 2.3 ps again, since the buffers' load then moved two edges, and with the
   buffers and inverters at 24 fins a segment bends by 0.17 to 0.40 ps (scratch runs).

pi bench over its CPU budget (open)
   The pi bench took 1,496 to 2,236 CPU s a corner in the clean-clone CI run of
   c23d390, against 600 s. In a walk deck at tt about 28% of the time went to the two
   kit flip-flops of the sampler load, whose extracted nets are trees of 0.5 to 40 ohm
   segments with time constants below 0.1 fs. Attempt 1 (60150df, reverted): each
   flop's nets were merged to one node a net, with every transistor and capacitance
   kept. On the first walk deck of 3.2 GHz at the lock at tt, cut to 5.7 ns and run
   twice at once on the same loaded machine, this took 43.6 CPU s against 61.1 s, and
   moved CKSAMP's 18 rising edges by 0.09 ps at most (0.006 ps on average). The whole
   bench at tt then read an INL of 3.074 ps (3.07 ps in that CI run) and took 3,205 CPU
   s with six other ngspice runs on the eight cores, so its CPU time a corner waits for
   a CI run. A longer largest step was tried on the same deck and not adopted: 4 ps
   moved the edges by 0.76 ps, and 6 ps stopped the transient. In the clean-clone CI
   run of 1f44132, though, 11 of the first 13 walks at ff_cold with the merged flops
   stopped on their time step at 100 points a period ("timestep too small" at the tap
   source y1, 155.7 ps into the first walk) and ran again at 200, and the bench had not
   finished after its 40 minutes; the same deck cut to 400 ps ran with the kit's flops
   as extracted and stopped at 155.7 ps with them merged. The merge was reverted.
   Looser tolerances (reltol 3e-3, vntol 1e-5, or both) were not faster, since the 2.5
   ps largest step sets the time points; run four at once, the merged deck took 29.2
   CPU s and the three looser ones 34.7 to 40.0 s, so one deck's CPU time moves by a
   third or more with the machine's load. The core runs that find the lock (350 to 500
   s) are untouched.

Core transients stopping on their time step
   Line runs stopped part-way with "timestep too small" and "trouble with node ckin" at
   T/80 at tt and at T/120 at ff_cold, where every 3.2 GHz line run of the line bench
   stopped within 0.3 to 3.1 ns and ran again at T/160. Every retry at a shorter step
   failed as well, down to 1e-23 s. The kit's BSIM-CMG has no voltage limiting, so a
   Newton step that diverges throws a node by volts, and ngspice's OSDI devices take
   their next iterate from the failed solution, so after one failure every retry starts
   from those values and the matrix soon holds NaN ("ckin" is only the first node that
   ngspice checks). With ``set ngdebug`` the retries show a singular matrix from the
   first one on. A copy of the kit's model that prints every iterate beyond 1.5 V
   (``scripts/newton-probe``) showed where the first divergence starts, in two places.

   The first is the interpolator's selector. A deselected input has its tap's devices
   next to the selector's output M and its select devices at the rails, so its middle
   nodes float between two off devices near mid-supply, with 0.15 fF of wire load and
   no junction capacitance (the kit's models give none without junction areas), and are
   dumped onto M at each edge of the tap. In a tt line run at T/80 with the detector's
   outputs loaded, the node between Xo's P7 input and its off select device went to
   -23 V within three iterates, and the run stopped there. The second is the line runs'
   cut of the phase detector. Without the flops and arming logic, the detector's input
   buffers drove CKU, CKD, P0A and P8A bare, and at ff_cold those nodes switched within
   a fraction of a step (P0B reached -353 V in the failing iterate).

   Fix: the line runs now load those four nodes with the gates they leave out, at
   0.058 fF a fin. The line bench at ff_cold (schematic, by hand with two ngspice runs at
   a time) then ran all five runs at T/120, where four of them had gone on to T/160
   before, and took 593 CPU s against 820 with other runs sharing the machine. The
   3.2 GHz delays read 0.03 to 0.37 ps longer at T/120 than at the T/160 of the runs
   before, and band 7 at 4.0 GHz, at T/120 in every run, moved by 0.006 ps at most.

   Not adopted: the select devices next to M, with the tap's devices at the rails, so a
   deselected input's middle nodes stay at a rail. It ran at T/80 in that run, moved no
   line delay by more than 0.013 ps at tt or ff_cold, and the interpolator's block bench
   at tt (codes 0 to 17) read INL 0.14 ps at 4.0 GHz against 0.27 ps and 0.24 against
   0.21 ps at 3.2 GHz, with CKSAMP 1.7 to 1.9 ps earlier at every code. The pi bench at tt
   (by hand, code-0-anchored INL with 3 ps of stretch) read 2.771 ps against 3.046 ps, but
   its delay per volt of VDD rose from -26.56 to -38.89 ps/V, which is not explained and
   would fall on the supply-jitter row, and the step it was meant to allow still stops
   (below). It waits for the ripple bench to judge it.

   The line runs stay at T/120 (linemeasure's STEPS_PER_CYCLE). With both changes the line
   bench at tt and T/80 still stopped in two of its five runs (bands 0 and 1 at 9.43 ns,
   bands 6 and 7 at 2.14 ns), the first on a tap driver's output (P2 thrown to -1.6 V),
   and the runs that did finish at T/80 read up to 1.10 ps off T/120 (band 3 at VMID),
   more than the 0.5 ps within which the bench takes two reads as one delay. The tap
   drivers' outputs switch within one step at T/80, so a coarser step needs more than
   these two changes.

   line_mc at ff_cold (seed 1, 3.2 GHz, by hand) ran every level at T/120 before and
   after, in 363 and 364 CPU s, with seed 1's spacing error at 2.514 and 2.539 ps. Its
   pump reference runs stop at their 4 ps step in both, 0.18 ns in, and go on at 2.5 ps.
   The probe puts that divergence in the window comparators' strong-arm (sn at -3.9 V)
   at the first CKDIV edge. It is not mended.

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

First cut of the scaled regulator with 41 degrees of phase margin
   The line scaled for matching draws about four times the current, 2.4 to 3.6 mA. Four
   times the pass device and the decoupling gave 41 degrees at tt and 34.5 at ff_cold,
   because the gate pole fell with four times the gate capacitance while the amplifier's
   current stayed fixed by the idle power. The pass device is now 1600 fins at a lower gate
   level, with a 20 nm input pair and a 5-fin mirror, and 0.8 nF of decoupling, which the
   ff_cold phase margin sets (50.8 degrees).

Regulator lost control at no load at 105 C
   The amplifier cannot hold the gate closer than about 60 mV to VDD, where the scaled pass
   device still conducted about 38 uA at ss_hot, more than the fixed bleed. VREG rose 10%,
   the pass device went into triode and the no-load loop gain fell below 0 dB. The bleed is
   now mirrored from an off copy of the pass device at 20 times its off current, so it
   follows leakage over process and temperature (about 6 uA at tt, 99 uA at ss_hot).

VREG sagging 50 mV in the ripple bench
   An ngspice PULSE with zero width takes the width as the whole run, so the load peaks
   that should average to zero acted as 2.8 mA of DC load. The width is now 1 fs.

Closed loop
-----------

Loop bench timed out at ff_cold in CI
   With the pi bench's two workers a corner added to CI, the loop at ff_cold, about 1,200
   CPU s alone, had not finished after its 30-minute limit in the clean-clone CI run of
   a687384. The limit is now 50 minutes. The loop and pi benches are both over their CPU
   budgets, which is open. In the clean-clone CI run of 1f44132 line_mc and pi had not
   finished at ff_cold after their 40 minutes (pi slowed by the merged sampler nets, since
   reverted); the line, model and loop benches, unchanged, took 1.6 to 1.7 times the CPU
   of the run of c23d390 at tt. The limits stay at 40 minutes, and the time-outs are under
   ci-time on the pending list. In the clean-clone CI run of 0c7f248 the line and model
   benches also timed out, at two corners each after 30 minutes, and line_mc and pi at
   all three; 11 to 13 processes shared the eight cores. Run alone afterwards, the line
   bench at tt stopped part-way at 1.25 ns on ckin at T/80, and its rerun at T/120 took
   over 16 CPU minutes for one run before it was stopped, where the whole bench took
   724 CPU s at c23d390 with the same netlists and bench. The T/80 deck rerun by hand
   stops at the same time on the same node. Variants of that deck run by hand (transient
   cut short): reltol 1e-4 ran on to 7.18 ns and then stopped on ckin (203 CPU s);
   method gear, trtol 1 and xmu 0.4 stopped earlier on ckin, and minbreak 1e-15 or
   1e-13 at the same 1.25 ns. The stops fall between the input pulse's corners, so they
   are not breakpoint rounding. Cause: not found (open). The benches' CPU must come down
   for CI to fit; the limits stay.

   Later variants of the same deck by hand: gmin 1e-10 ran past 1.25 ns and stopped at
   1.88 ns, the input held 1 mV inside each rail stopped at 1.56 ns, itl4 100 and trtol 50
   stopped at 1.25 ns with the same count of Newton iterations (so the step is cut by
   Newton failures, not by the truncation error), the deck's solver was ngspice's default
   here, Sparse 1.3, as its log says (KLU, tried at the next session, stopped the same
   T/80 deck at 1.88 ns instead), and with the receiver's pass gate or the divider left out the run stopped
   at 0.65 and 1.56 ns. "ckin" is only the first free node ngspice checks, so the name
   says little. At T/90, T/100 and T/120 the deck ran 6 ns, and T/120 took 8% more CPU
   than T/90, since it needs fewer Newton iterations a point (4.5 against 5.0). Two
   things changed in the benches: runs start at T/120 (T/160 after a stop), and the
   core's operating point is found by source stepping alone, which took 563 Newton
   iterations where the default took 3,220 (6.9 against 38.6 CPU s a run, the same node
   voltages within 20 uV), with gmin stepping tried only where source stepping fails.
   The line table of 8 bands at 4 levels, one 46 ns transient that the line and model
   benches each run, is now four transients of two bands side by side (7.5 minutes at
   tt, where the one transient had not finished after 17). A run cache that let the model
   bench copy the line bench's identical runs was tried (2a00eae) and removed, since a
   figure must come from the bench's own simulation of its corner. Measured with five benches at tt side by side on the eight
   cores, line_mc's runs took 117 to 258 CPU s each (about 84 ms a time point of the
   whole core at T/120), and a pi walk 199 to 238 CPU s (about 25 ms a time point of
   1,791 equations; 27 ms by hand with the same load), so line_mc and pi each stay
   several times over their budgets (open, bench-cpu-budget). In the clean-clone CI run
   of 0b276aa the loop (50 minutes), line_mc and pi (40) timed out at every corner, with
   more ngspice processes than cores. With KLU and the line runs' idle gates left out (see
   the next entry) and the three limits at 60 minutes, the clean-clone CI run of 0b71f49
   was green in 101 minutes; the loop at ff_cold, started 15 minutes into the rows, was
   still running 48 minutes after its start and finished inside its 60.

Benches on the default solver, and the line runs' idle gates
   The benches ran on Sparse 1.3, ngspice's default here, and every line run simulated
   the phase detector's logic and the false-lock samplers' StrongARMs and latches, none
   of which loads a tap. With KLU named in every bench deck's options, an interpolator
   walk deck took 23% less CPU (44.8 against 58.4 s for 6 ns at tt, CKSAMP's edges within
   0.07 ps) and a line deck 6.5% less (tap edges within 0.001 ps), and KLU found the
   operating point of seed 2's deck at 3.2 GHz (tt) where Sparse had failed. The line
   runs (line and model benches' tables, the pi bench's core runs, the loop's reduced
   table) now keep of the detector only its two input buffers and of each sampler only
   its tap's five inverters, 991 devices of the core's 1,543; line_mc keeps the detector
   and drops the samplers' StrongARMs and latches after their draws. Run at tt with
   signoff sim, three or more benches side by side: the line bench's 36 delays moved by
   0.02 ps at most (977 CPU s, was 1547 to 1765), line_mc's seeds by 0.07 ps at most
   (2830, was 4321), the model's bandwidth from 39.51 to 39.50 MHz (1570, was 2024), and
   the pi bench took 2639 CPU s (was 3819) with its INL at 3.046 ps. A pi run whose first
   case (4.0 GHz, taps at lock) steps back now stops there, so the interpolator fault
   reruns a quarter of the walks. All five benches stay over their budgets (open).

The pi bench's CPU left out its walks after a first case that stepped back
   The bench printed cpu_s inside its process pool, before the pool's workers were reaped,
   so the interpolator fault's pi bench printed 362 and 370 CPU s at tt and ss_hot in the
   clean-clone CI run of 0b71f49. The count is now read after the pool closes (98c5b79,
   with a test that fails on the old order); the CI run of 98c5b79 printed 815, 808 and
   1081 CPU s.

Benches reordered to start the long ones first, to no effect
   The [[bench]] entries were reordered so that line_mc and pi would start first (98c5b79).
   Signoff starts bench-corners in the order of the specification's rows (line, model,
   loop, then line_mc and pi), so the CI run of 98c5b79 started the same benches first,
   and pi at ff_cold again ran near alone at the end of the rows. The order was taken back
   (dfe903a). In that run the loop at ss_hot finished 59 minutes after its start, one
   inside its 60-minute limit; the limit is now 80 minutes (c8e2141, not CI-run since).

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

Closed-loop start left to ngspice's operating point
   The loop bench solved the core's starting point with ngspice's own search. Gmin stepping
   failed at every point and source stepping found it at tt, with the pump comparators'
   latches balanced at 0.349 V. It had failed at the slow-cold crossing, and a review run
   at 55% input duty failed the same way (the old start converged at 55% here).
   The core is now powered up from 0 V with the input held low and left to settle for
   500 ns, and the operating point is solved directly from the settled levels. Steps of
   10 ps and more ran the devices into NaN wherever a latch or dynamic node flipped inside
   a step (the clock-loss flag at tt, the divider's first stage at ss_hot), and every retry
   then failed the same way, so the settling run restarts in 10 ps steps for 2 ns wherever
   it stops. At tt with the same pump reference the static error is −0.246 ps with either
   start, and τ 3.377 against 3.364 ns (hand runs of the loop bench).

Model slower than the transistors near the window's slow edge (open)
   At tt with band 3 at 3.758 GHz, where VCTRL locks at 0.15 of the window, the transistor
   loop settles with τ 4.34 ns and the model with 3.37 ns, 22.3% apart (loop bench with
   ``--slow-edge`` by hand on the schematic at daeb5ef). At the corners' own points, higher
   in the window, the two agree within 15% (clean-clone CI run of dc14d5a). The cause is not
   found yet.

Controller
----------

Clock-loss flag with two asynchronous controls
   The synthesis front end rejected a flag with both an asynchronous reset and an
   asynchronous set from CLKLOSS. The flag keeps only the set, and the first CKDIV edge that
   finds CLKLOSS low clears it. The reset synchroniser's two edges do that before reset is
   released.

Frequency step ended in CAL_FAIL
   A step from 4.0 to 3.2 GHz while locked took the pinned-release path, one band a retry,
   and a move of three bands used up both retries. After a loss of lock the first run out of
   retries now presets and searches again with fresh retries. A calibration from preset
   still fails after two retries.

Register writes lost after reset
   The logic bench wrote registers in the two CKDIV edges that the reset synchroniser
   ignores. Writes are taken from the third edge on, which the register map states.

Model
-----

Every start with the comparators at 3 sigma never locked
   One comparator sigma of 28.3 mV, summed at a unit gm ratio, moved both comparators 3 sigma
   inward and closed the 150 mV window, so 30 of 80 starts never locked. Each comparator's
   own offset and the common shift of a shared buffer are now separate estimates, and the
   comparators now have their own preamplifiers (about 4 mV sigma).

A dead band kept by the search (listed miss)
   With hand-written tables, a band whose line stops at the search level holds the pattern
   of the band before it, and from band 0 that pattern reads as too fast, so the search
   keeps the dead band. The pinned-release retry still reaches correct lock. The logic can
   not tell a held pattern from a locked one, so the fix is a line that passes the clock over
   the window, which it now does at 3.2 GHz. The case stays in the model's tests as a
   listed miss on those tables.

VCTRL moves before CLKLOSS
   When the clock stops, DN stays on until CLKLOSS rises, and VCTRL falls by about 114 mV at
   tt before the pump stops. It does no harm, because the controller presets again when the
   clock returns.

Characterisation
----------------

Detector runs stopped on close breakpoints
   P8's PWL breakpoints came within 1.5 ps of P0's and the transient stopped. P8 and the
   sampler taps are now behavioural sources with a smooth skew schedule.

A failed measure echoed a stale value
   ngspice's ``meas`` prints a failure without an error line and keeps its old value. Every
   figure is now computed from the written waveforms.

Comparator staircase read one step late
   The VCTRL levels moved 62 ps before the deciding CKDIV edge. They now move on CKDIV's
   falling edges.

Supply sensitivity of a slow band still creeping
   At ss_hot, band 3 was 600 ps at 4 GHz and had not settled. The sensitivity is now taken
   on band 0 and checked edge by edge.

Shortened line schedule read slow levels as stopped
   With every band in one transient and four or five cycles a level, band 2 and band 6 at
   VLO read unsettled at ss_hot, and band 7 at VLO and 4.0 GHz read two edges 0.65 ps apart
   at tt, so it counted as a stopped level. The slowest level of each band now gets six
   cycles, and the others four.

Characterisation over its time budget
   The model bench's characterisation takes 652 to 959 CPU s a corner against 480 s. A
   step of T/64 or T/50 stops the core's transient within the first cycle, and three
   cycles a level leave VLO unsettled. Open, and on the pending list.

Planted capacitor slip errored instead of failing
   With C_LF at 11 fF the current step of the loop-capacitance run left VCTRL 4 mV from
   VMID at tt, the first preset move was too small to fit, and the model bench stopped
   without a bandwidth, so the fault run counted no row going from pass to fail (CI run of
   2d1fd80). The preset now moves to the search level first, which lies above anywhere the
   current step can leave VCTRL, and the slip reads 70 to 88 MHz at tt.

Planted capacitor slip no longer applied
   The loop capacitor's comment changed with C_REF, so the planted slip's patch found no
   matching context and the clean-clone CI run of dc14d5a failed its faults. The patch
   now carries the new context (2d03100); it applies, and CI has not been run on it yet.

Mismatch bench
--------------

No figure at ss_hot
   Seed 4's operating point failed outright (gmin stepping, source stepping and the
   transient operating point), so a finer time step could not help. A run whose operating
   point fails now starts again with the input held high, which converges. Gmin stepping
   is skipped, since it spent about 17 CPU s failing in every run first.

No zero at ff_cold
   The zero of the pump's current came from a least-squares line through every level of
   the band, including levels far from lock where the current is not straight. The search
   now works on the two levels around the zero and widens its bracket before it gives up.

Runs stop on their time step at ff_cold (open)
   At ff_cold a run at T/80 stops part-way at ckin and in the receiver at both frequencies,
   and at T/120 at 3.2 GHz. The bench steps on to T/160, which runs, at 1.5 to 2 times the
   CPU, so ff_cold is over its CPU budget.

No operating point for seed 2 at tt after the interpolator moved to VREG
   In the clean-clone CI run of a687384, seed 2 at 3.2 GHz had learnt the high input
   start from its first run, and its second run found no operating point there, so the
   bench stopped with no figure at tt. A failed operating point now tries every start at
   its step and then the finer step, but a run by hand at tt (seeds 1 and 2, 3.2 GHz)
   found no operating point for that run at either start at T/120 or T/160 either. Source
   stepping fails and the transient operating point stops at the regulator's enable node
   (xcore.xregulator.enb), which now also carries the interpolator's load on VREG.
   Cause: every run after a frequency's first holds VREG at the operating point at the
   mean that the last run read (0.6221 V there), and with VREG held at that level and
   VCTRL forced the operating point failed; freed, VREG starts at 0.6295 V and settles to
   0.6223 V by the end of the run. The failing deck of a run by hand at
   d9fb787 ran when VREG was given as a nodeset, was left out, or was held at 0.616 V.
   Fix (ba73cab): after both clock starts fail at a step, the bench tries a third start
   with the clock low and VREG only guessed (a nodeset), before it goes to the finer step.
   That was not enough: in the 20-seed run at ba73cab, seed 9 at tt found no operating
   point at any of the three starts and any step, at 3.2 GHz (second run) and at 4.0 GHz
   (first run), stopping at ckin or at the regulator's enable node, and the bench stopped.
   By hand, both decks ran with gmin stepping allowed (it is switched off to save the
   17 CPU s it spends failing on most runs). A start from 0 V with no operating point
   (uic) also ran, but VREG then ended the run 11 to 15 mV low and P8 3 to 4 ps late, so
   it would bias the seed. Fix (c23d390): a fourth start with gmin stepping allowed.

No operating point for seeds 17 and 19 at ff_cold
   In the 20-seed run at c23d390, seed 17 at ff_cold and 3.2 GHz found no operating point
   at any of the four starts. That frequency had already gone to T/160, so no finer step
   was left, and the bench stopped with no figure at ff_cold. The log shows Newton
   failing, then source stepping, then gmin stepping (at the gmin start) and ngspice's
   transient operating point, which names the regulator's enable node. Runs by hand of
   that deck with its transient cut to 200 ps failed at the operating point in the same
   way with rshunt at 1e8, VREG held at 0.655 V, VCTRL ramped from 0.40 V, the band bits
   low at the operating point with VREG held, gmin at 1e-11, a 0.1 ps step, optran, the
   reference's bias node given, and every initial condition as a nodeset. (An earlier
   note here said the deck ran by plain Newton with the transient cut to 20 ps; those
   runs' logs show the transient failing with no data, so that was wrong.) It ran with the
   band bits low at the operating point, VREG only guessed and gmin stepping allowed
   (gmin stepping failed and source stepping then completed), and with the 4.0 GHz
   run's free-start deck driven at 3.2 GHz, while near variants of the latter failed, so
   which starts converge is not predictable from the deck.
   Cause: not found. The operating point is one Newton solve of the whole mismatched
   core with VCTRL forced; with the band bits low it converged, and with the run's band
   (7) it did not.
   Fix (dc59fb8): a fifth start, band0, holds the band bits low at the operating point and
   steps them to the run's band at 50 ps, before the clock starts at 100 ps, with VREG
   guessed and gmin stepping allowed. In a run by hand of ``benches/line_mc.py --corner
   ff_cold --seeds 17`` at dc59fb8 (schematic), the 3.2 GHz first run found no operating
   point at the low, high, free and gmin starts at T/120 and ran at band0 (367 CPU s);
   its second run failed at band0 and ran at the low start. The seed read a static error
   of +1.29 ps and a spacing error of 1.37 ps at 3.2 GHz, and 0.72 ps at 4.0 GHz.
   That was not enough: in the 20-seed run at dc59fb8 seed 17 at 3.2 GHz ran at band0
   (T/160), but seed 19 at 3.2 GHz found no operating point at any of the five starts at
   T/160. At band0, dynamic gmin, true gmin and source stepping all failed and the
   transient operating point stopped on the regulator's core tail node
   (xcore.xregulator.xcore.tail), so the bench stopped and ff_cold again has no figure.
   Runs by hand of seed 19's 3.2 GHz low-start deck (transient cut to 20 ps) after the
   run: nodesets on all 3,519 nodes from the mismatch-free copy's operating point in the
   same deck did not help, with VREG held, VREG freed, or every initial condition given
   as a nodeset; source stepping failed and the transient operating point stopped on the
   regulator's enable node each time. With the threshold shifts kept on only the first
   771 of the 1,543 devices it still failed, and with them kept on only the first or
   only the second half of those 771 it ran, so no single device's shift sets it.
   Continuation in the threshold shifts found it: operating points of the same deck with
   the shifts scaled by 0.5, 0.75, 0.9 and 1.0, each step given the one before's node
   voltages as nodesets, all converged, and the low-start deck (transient cut to 200 ps)
   then ran with the last step's nodesets (runs by hand after the 20-seed run at
   dc59fb8).
   Fix: a sixth start, continue, runs that continuation in the bench: the low start's deck
   with every delvtrand scaled by 0.5, 0.75, 0.9 and 1.0, each an operating point only
   (a 0.02 ps transient written as an ascii raw file), each given the step before's node
   voltages as nodesets, and then the run with the last step's. In a run by hand of
   ``benches/line_mc.py --corner ff_cold --seeds 19 --frequencies 3.2e9`` with it
   (schematic), seed 19's first run failed at the first five starts at T/120 and ran at
   the continue start, and the seed read a static error of +2.47 ps and a smallest
   spacing of 37.05 ps (457 CPU s for the seed). In the ff_cold 20-seed rerun at 7834e9e
   (doc/line_mc_seeds_ff_cold.rst) seed 17 ran at band0 and seed 19 at the continue start,
   both at T/160, where seed 19 read +3.13 ps, and the corner has its figures.

Static error read to about 0.5 ps
   With VCTRL forced, the pump's current ripples by 90 nA over a CKDIV cycle and drifts by
   20 to 70 nA over a level at tt, worth 0.4 to 1 ps. Each seed's static error is good to
   about ±0.5 ps, so the mismatch-free copy reads up to 1.1 ps at ff_cold where the loop
   bench reads 0.60 ps.

Static error read on a pump current that still creeps (open)
   Held at one VCTRL, a seed's pump current creeps toward its settled value with a time
   constant of about 15 ns at tt, far longer than the ten cycles a level takes. Seed 4 at
   3.2 GHz, started from a fresh operating point with its own reference, went from +161 to
   +54 nA over 31 cycles at 0.3688 V and from -236 to -40 nA over 63 cycles at 0.3765 V,
   still rising (runs by hand, schematic). The current falls by only about 12 nA per mV of
   VCTRL there while the delay falls by 0.58 ps per mV, so 20 nA of current is worth about
   1 ps of static error.
   Tried and not adopted: every zero level held until its drift falls under 5 nA a CKDIV
   cycle, each run continued from the last one's node voltages. That leaves about the drift
   times the time constant, 30 to 40 nA, the held levels took up to 25 chunks of four
   cycles, and line_mc at tt (signoff sim, schematic) went from 1619 to 3342 CPU s. Seed 4
   at 3.2 GHz read -0.85 ps with the fixed schedule and -5.27 ps held, and the bench's
   worst static error went from 3.70 to 7.16 ps. Starting a seed from the copy's node
   voltages with the reference moved by its own pump run did not shorten the holds, so the
   slow node is not the reference's offset. The node that creeps is not found yet, and the
   static error of the fixed schedule may be off by several ps on a seed like seed 4.

Static error read from the last run's node voltages moved by up to 2.2 ps
   To save the operating point and a start cycle, each run of a seed was started from the
   node voltages at the end of the run before (.ic on every undriven node, input clock
   kept in phase, two cycles of settling as after a VCTRL step). With signoff sim at tt
   (schematic, eb852b5, run side by side with e54b0ee) seed 2's static error read
   -4.150 ps at 3.2 GHz against -1.907 ps from fresh operating points, and -3.170 against
   -1.763 ps at 4.0 GHz, and seed 4's read -1.674 against -0.848 ps at 3.2 GHz. At seed 2's
   second level (3.2 GHz, 0.3851 V) the pump's current read +36.8 nA continued from the
   first level and -26.3 nA from its operating point, so the current at a forced VCTRL
   still depends on where the core came from, as the slow creep of the pump's current
   would suggest. The search then took two more runs, and the bench took 1656 CPU s
   against 1555 s. Every run again starts from its own operating point (6e7bbb5).

No operating point for seed 3 at ss_hot on the keyed draws (open)
   With each device's draw keyed on its seed and path every seed was drawn anew, and
   seed 3 at ss_hot found no operating point for its second run at 3.2 and 4.0 GHz at any
   of the six starts and steps (the 20-seed record at ss_hot, at e54b0ee, stopped there).
   Its continue start failed the step of the threshold shifts from 0.5 to 0.75 at 3.2 GHz.
   By hand that deck passed every step of 0.1 from 0.5 to 1.0, so the continue start now
   steps by 0.1 (3ffecbb), and in a run of ``benches/line_mc.py --corner ss_hot --seeds 3``
   the 3.2 GHz second run then ran at the band0 start. At 4.0 GHz the second run still
   fails every start, and its continuation stops between 0.6 and 0.65 of the shifts, so
   smaller steps do not reach it and the operating point of that deck may not lie on the
   branch that the continuation follows. Cause not found; line_mc at ss_hot stops there
   with no figure, and the 20-seed record at ss_hot on the keyed draws is not made.
