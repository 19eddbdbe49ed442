Design review
=============

The plan was read before design work by reviewers who had no part in it, with only the
specification and the plan in hand. They worked concrete cases through it and kept only the
faults they could show. A second reading of the plan later added the cases P1 to P4. This
table keeps each finding, the change it led to, and what covers it now. Where the covering
bench or part is not built yet, the row names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 38 30 19

   * - Ref
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A band search at mid-window kept, at 3.51 GHz, a band that reaches 283 ps against a
       285 ps period, and left VCTRL outside the window for about 44% of input frequencies.
     - Search with VCTRL preset near the window's fast edge and keep the slowest band whose
       delay there is at most T. Overlap then guarantees the band reaches T. Release at
       mid-window. (The search level later moved inside the edge, see P1.)
     - The controller ``rtl/dll_ctrl.sv`` runs the search. The model bench's sweep locks from
       reset at five frequencies and 16 starts a corner (``lock_ns``, ``wrong_cycle_locks``),
       and the logic bench locks from reset at 3.2, 3.6 and 4.0 GHz.
   * - R2
     - high
     - The three-step search never measures band 0 or band 7, so at ss_hot and 4.0 GHz it
       raised CAL_FAIL from band 1's sign on every retry.
     - A check step on the chosen band. CAL_FAIL only when band 0 is still too slow, or when
       the released loop pins at the slow edge in band 7. Two retries, then CAL_FAIL holds.
     - The logic bench's ``below_range`` and ``above_range`` cases end in CAL_FAIL after two
       retries with lock low and the pump held.
   * - R3
     - high
     - Static error of 6.5 ps from 10% pump mismatch over a 40 ps reset, detector asymmetry and
       unequal loads, against 5 ps.
     - Pump whose dummy branch is held at VCTRL by an amplifier, detector flip-flops of our own
       with a reset of at most 25 ps, P0 loaded exactly like P8. Design target 1 ps.
     - ``static_phase_error`` from the loop bench at every corner. The block benches print the
       reset width and the pump mismatch over the window.
   * - R4
     - high
     - The wrap spacing P8 to P1 carries 7/8 of the static error, and a line bench at exactly T
       cannot see it.
     - Budget the stage sigma (0.7 ps) and the static error (1 ps) together. The mismatch and
       interpolator benches run at P8 − P0 = T ± 1 ps and count the wrap.
     - Pending ``ramtine:spec:phase_spacing`` and ``ramtine:spec:pi_inl``.
   * - R5
     - high
     - C_LF ±20% with g_m/I over the window and temperature spread the bandwidth 3.2:1, wider
       than 25 to 75 MHz allows.
     - Pump current from a switched-capacitor reference of C_LF's kind, so the passive spread
       cancels (2.2:1 left).
     - The pump's switched-capacitor reference. ``bw_mhz`` from the model bench at five
       frequencies at every corner, and the planted loop capacitor one tenth of its value.
   * - R6
     - high
     - Two starved inverters a stage cannot reach 31 ps at ss_hot in band 0.
     - Pseudo-differential line, one starved inverter a stage on each of two cross-coupled
       lines, SLVT devices, taps from the line whose rising edge follows the reference's.
     - The line bench's ``f_high_ghz`` at every corner (4.69 GHz at ss_hot, schematic).
   * - R7
     - high
     - An enable retimed by a kit flip-flop armed the detector a cycle late, so the loop ran to
       minimum delay at 0.9 T and settled on 2 T at 1.05 T.
     - EN resolved by a flip-flop on P0's rising edge, reset released through a latch
       transparent while P0 is low, so arming follows P0's fall by one gate.
     - The detector bench prints the arming time. The loop bench arms the detector at start
       and would settle on the wrong cycle without it. The model's ``wrong_cycle_locks``
       and the logic bench's ``false_lock_2t`` case.
   * - R8
     - medium
     - Taps 3 and 5 sit within 25 ps of the sampling edge in exact lock, so tap 5 read low and
       the lock flag never rose.
     - Judge lock on taps 1 and 2 low and 6 and 7 high. Flag false lock on tap 3 high with tap
       5 low, or on more than one step.
     - The false-lock bench prints its sampling offset. The loop bench reads the transistor
       FLD pattern at every CKDIV edge of the hold (L7). The model sweep runs the samplers at
       ±3 sigma of offset.
   * - R9
     - high
     - Nothing watched VCTRL in lock, so a frequency step or slow drift could leave the loop
       locked outside the window.
     - Two window comparators on VCTRL clocked by CKDIV. Leaving the window counts toward loss
       of lock.
     - The loop bench requires VHI and VLO low at every CKDIV edge of the hold. The logic
       bench's two frequency-step cases, and the model's ``drift_margin_mv``.
   * - R10
     - medium
     - When the clock stops, the detector holds one output, VCTRL runs to a rail and the lock
       flag stays up; on return the detector can pair edges a cycle apart.
     - A missing-edge detector on P0 raises CLKLOSS after three periods, disarms the detector
       and stops the pump. The controller recalibrates on return.
     - The detector bench prints the CLKLOSS delay. The logic bench's ``clock_stop_20_ns``
       case. The delay at ff_cold is short of three periods, pending ``pd-clkloss-ff_cold``.
   * - R11
     - medium
     - A closed-loop transistor run of 120 ns takes 16 to 33 minutes a corner, past the CI aim.
     - Start within 10 ps of lock, hold the loop bench to 20 minutes a corner, and measure at
       tt first. Fall back to the two-run form where that cannot hold.
     - The loop bench prints ``cpu_s``. The figure at tt is in the README.
   * - P1
     - high
     - The search keeps a band whose fast-edge delay may equal T, so lock can sit on the
       window's fast edge. A 1% supply droop then pushes VCTRL past it, VHI trips and the
       link recalibrates.
     - Held, and seen: at ff_cold the loop settled 1 mV outside the window. The search level
       now sits at 41/70 of VDD, 40 mV inside the fast edge at 0.7 V (see L2). The model
       bench prints how far the supply can drift slowly after lock before the loop leaves the
       window: 34.2 mV at tt, 28.9 mV at ss_hot and 55.8 mV at ff_cold (model, from each
       corner's own characterisation).
     - The loop bench's ``locked`` at every corner, and the model bench's
       ``drift_margin_mv``.
   * - P2
     - high
     - A 3 ps sampler offset near a band boundary makes the search keep a band that cannot
       reach T, and every retry repeats the same choice.
     - When the released loop pins at the slow or fast edge, retry with the next slower or
       faster band instead of repeating the search. The model's lock sweep includes sampler
       offset spread.
     - The controller's retry with the neighbouring band, the logic bench's
       ``band_boundary_offset`` case, and the model sweep's starts with every sampler at
       ±3 sigma of offset.
   * - P3
     - high
     - Pump mismatch from 20 mV/√nfin on 16-fin sources gives about 1.8 ps sigma of static
       error over a 25 ps reset, which the nominal loop bench and a ±1 ps line_mc cannot see.
     - Held. The detector with the pump over ten fixed seeds gave −4.6 ps with no mismatch
       and −9.8 ps at worst. The systematic part came from the pump's steering pairs (see
       the design failures) and is now −1.8 ps. Longer current sources cut the worst seed to
       −5.9 ps at tt (−7.1 ps at ss_hot), still over 5 ps. The measured error is not yet fed
       into line_mc.
     - Project row ``pd_cp_static_error``, now on line_mc's seeds and held to 1.5 ps
       (pending with its figure, see C3). line_mc runs every seed at its own zero of net
       pump charge, so its static error is in its spacings.
   * - P4
     - medium
     - The ripple bench names no interpolator code or input frequency, so a code near P1 hides
       most of the line's supply jitter.
     - Run the ripple bench at 3.2 GHz with the code that selects P8 and with one early code,
       and report the worst.
     - Pending ``ramtine:spec:supply_jitter`` and ``case-ripple-code``.

Review of the first closed loop
-------------------------------

The first closed loop on transistors was read again with its netlists, benches and sign-off
configuration, and the loop bench was run outside the three corners. These are the cases
it found. L1, L9, L10 and L11 belong to parts not built yet and stand in
``signoff/pending`` under their own names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 38 30 19

   * - Ref
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - Detector and pump mismatch reaches −7.14 ps at ss_hot over ten seeds while the
       mismatch-free loop passes, and through the wrap 7/8 of it lands on the P8 to P1
       spacing. The pd_cp bench leaves the line's P0 and P8 buffers out.
     - Close the up source's bias loop on the net current into the dummy node, include the
       tap buffers in the mismatch set, and run line_mc and the interpolator at each seed's
       own static error.
     - The line_mc bench runs each seed in its own band with VCTRL at that seed's own zero
       of net pump charge, so the seed's static error is in its spacings, and its worst
       seed is the project row ``pd_cp_static_error`` at 1.5 ps. Two bias loops on the
       dummy node's net current were simulated and not adopted (see the design failures),
       so the pump keeps its replica loop and the row stands unmet, pending ``L1``.
   * - L2
     - high
     - The search level sat 12.5 mV inside VHI, so lock could sit where VHI reads high with
       comparator offset, and the search then picked the same band again.
     - Search level at 41/70 of VDD, 40 mV inside VHI at 0.7 V. Lock is judged from the
       transistor VHI and VLO. A released loop that keeps reading VHI or VLO moves to the
       next faster or slower band.
     - The loop bench's ``locked``, the model sweep with comparator and sampler offsets at
       ±3 sigma, the line bench's ``overlap_pct`` and ``search_reach_margin_pct``, and the
       logic bench's ``band_boundary_offset`` case.
   * - L3
     - high
     - With a resistor-set pump current the loop's bandwidth went from 32 MHz at ss_hot to
       71 MHz at ff_cold, and the window's gain spread could take ff_cold past 75 MHz.
     - The pump current comes from a switched-capacitor reference clocked by CKDIV, with its
       capacitor of C_LF's kind.
     - ``bw_mhz`` of the model bench at five frequencies at every corner, and the planted
       loop capacitor one tenth of its value.
   * - L4
     - high
     - The line bench judged the bands over fixed volts and with ideal tap loads.
     - The levels are the pump's VDD fractions, and the delay is measured on dll_core with
       the real detector, sampler and interpolator loads.
     - The line bench.
   * - L5
     - high
     - Line matching of about 1 ps a stage against 0.7 ps, and P8's extra load from the
       detector input.
     - More fins on the starving devices and keepers, and a detector buffer of its own on c8.
     - The detector reads its own driver P8D on stage 8, so P1 to P8 carry equal loads. The
       stages and taps now carry about four times the fins (C2), and a scratch bench of the
       line alone gives 0.74 ps sigma a spacing at tt (estimate over seven seeds). The
       line_mc figure is set by the detector and pump's offset, pending
       ``ramtine:spec:phase_spacing``.
   * - L6
     - high
     - The closed-loop deck found no operating point at the slow-cold crossing.
     - The loop deck starts the pump's reference at its settled levels and gives the
       comparator latches a decided state, so the operating point converges.
     - ``make crossings`` runs the loop and every block bench at the slow-cold and
       fast-hot-low-supply crossings and writes ``doc/crossings.rst``, failures too.
   * - L7
     - medium
     - A lock on the wrong cycle read as locked, since the bench paired edges a period apart
       and never read the FLD outputs.
     - ``locked`` also needs the transistor FLD outputs to show the pattern of correct lock
       at every CKDIV edge of the hold.
     - The loop bench.
   * - L8
     - medium
     - At ss_hot with VCTRL at the slow edge, the slowest bands stopped passing the clock,
       and a stopped line leaves a static pattern that a search can read as a sign.
     - The slow bands were resized so that every band passes 3.2 GHz over the window at
       every corner. The controller reads a stopped line or a pattern with more than one
       step as too slow. Band 7 at VMID and VLO still stops at 4.0 GHz at ss_hot, a band the
       controller never selects there.
     - The line bench's ``stopped_levels`` (project row ``line_stopped_levels``, pending at
       ss_hot with its attempts), and the logic bench's ``dead_band`` case.
   * - L9
     - low
     - The plan put every judged tap 55 ps from the sampling edge, while taps 1 and 7 sit
       T/8 from it.
     - Corrected in the plan.
     - The FLD bench reads the lock pattern at T_L = T and the false patterns at 0.75 T and
       1.25 T. It does not yet print its margin against T/8, pending ``L9``.
   * - L10
     - low
     - The regulator's 300 pF of decoupling is about 0.015 to 0.02 mm² of MOS capacitance,
       and the 100 MHz rejection rests on it.
     - The datasheet gives the area of every ideal capacitor at a stated density.
     - Pending ``L10`` and ``datasheet``.
   * - L11
     - low
     - Block benches lag the design. The pump's kickback check runs at the old window edge,
       and the interpolator bench drives its inputs with small single stages and runs codes
       0 to 17 by default.
     - Each block bench drives and loads its block as dll_core does, over today's window.
     - The detector bench drives P0 and P8D through the line's own tap buffers and loads its
       outputs with the pump's switch gates. The delay-line bench carries P8D and the real
       tap loads. The other block benches are pending ``L11``.

Review of the controller and model
----------------------------------

The controller, the model, the line and its mismatch bench, and the loop were read again
with their netlists and logs, and the benches were run outside the project's own sweeps.
These are the cases found. The ones that belong to parts not built yet stand in
``signoff/pending`` under their own names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 38 30 19

   * - Ref
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The taps alternated between the true and complement lines, so the random skew
       between the lines entered every spacing with alternating sign (±3 to ±5 ps at tt).
     - Every tap is read where its stage's rising node crosses the falling one, by a front
       end of one inverter on each line held complementary by a latch, so a skew between
       the lines moves every tap alike. REFL and REFLB come from identical receiver halves,
       cross-coupled after every stage.
     - The line_mc bench prints the mismatch-free spacings and each seed's alternating part
       at every corner. The mismatch-free copy now alternates by 0.03 ps at tt and 0.10 ps at
       ss_hot (revisions 964edc1 and 3533007). The receiver bench drives the line and fails
       on a skew over 0.3 ps.
   * - C2
     - high
     - The tap buffers' 3-fin input stages gave 1.2 to 1.5 ps sigma a spacing, against a
       0.7 ps budget for the whole stage.
     - The stages, replica, keepers, band capacitors and tap front ends carry about four
       times the fins and current, and the regulator's pass device and decoupling were
       resized for the line's current.
     - The line_mc bench's ``spacing_error_ps``, the line bench, and the loop bench's
       ``power_mw`` (1.97 mW at tt). A scratch bench of the line alone gives 0.74 ps sigma a
       spacing at tt, an estimate over seven seeds. The line_mc figure meets 3 ps at tt and
       ff_cold and reads 3.10 ps at ss_hot, set by the detector and pump's offset (C3).
   * - C3
     - high
     - The detector-and-pump row held 5 ps, which lets through a static error that fails the
       spacing and INL rows, and the mismatch-free loop sat at −1.6 to −2.1 ps.
     - The project row holds the worst seed to the plan's 1.5 ps, on line_mc's seeds. The
       up and down pairs' dummy gates were retimed. The detector and pump were then sized
       for matching, with a shorter reset, a full-size replica, a 48-fin dummy buffer pair
       and 4-fin detector paths, which takes the estimate from scratch single-device runs
       at tt from 1.9 to 0.88 ps sigma.
     - Project row ``pd_cp_static_error`` on line_mc, 2.72, 2.40 and 2.95 ps at tt, ss_hot
       and ff_cold (revision cb951d9), pending with its figure while the pump's bias loop on
       the main sources is open (``L1``). The loop bench's ``static_error_ps`` reads 0.25,
       0.72 and 0.59 ps without mismatch, over the 0.5 ps budget at ss_hot and ff_cold
       (pending ``C3``).
   * - C4
     - medium
     - The interpolator's summing node settles too slowly against the tap spacing at
       ff_cold and too little at ss_hot.
     - The summing capacitance is switched with BAND[2:0] on top of a fixed share, the
       phase buffers were made strong enough that their edges do not move with the
       weight, and the complements are inverters on the chosen phases rather than taps
       half a line away, so the line's static error does not skew the pairs' inputs.
     - The pi bench's ``inl_ps`` and ``monotonic`` at every corner, over all 128 codes at
       3.2 and 4.0 GHz, at the lock and with 3 ps of static error.
   * - C5
     - medium
     - Between the model's five frequencies the ss_hot bandwidth fell to 26.9 MHz.
     - C_LF went from 150 to 110 fF, which also restores the bandwidth that the scaled
       line's lower gain took. The model now sweeps 3.2 to 4.0 GHz in 10 MHz steps, and
       C_REF went from 19.5 to 23 fF (about 18% more pump current), which moved the lowest
       and highest bandwidth about equally far inside 25 to 75 MHz.
     - The model bench's ``bw_mhz`` at 81 frequencies at every corner.
   * - C6
     - medium
     - CI heads past an hour on eight cores as the last benches arrive.
     - Each bench has a CPU budget a corner in the README. The ten-seed detector-and-pump
       run moved to ``make pd-cp``, whose results are recorded in ``doc/pd_cp.rst``, and its
       row reads line_mc's seeds.
     - CI's wall time and CPU in the closing record; benches over their budget stand in
       ``signoff/pending``.
   * - C7
     - medium
     - line_mc gave no figure at ss_hot (a run stopped on its time step) or ff_cold (no zero
       of the pump's current near its level).
     - A run that stops is repeated from another start and at a finer step, and the zero
       search widens its bracket before it gives up.
     - The line_mc bench at every corner.
   * - C8
     - medium
     - A stopped line leaves a frozen pattern that can read as a live one.
     - A missing-edge detector on P8D, read by the controller and the model.
     - Pending ``C8``.
   * - C9
     - high
     - The pump's reference starts from typed settled levels, and the model missed the
       transistors by 29% and 36% with the passives against the transistors.
     - Every bench settles the reference in a run of the pump alone at its own corner,
       frequency and mismatch seed (``benches/pumpstart.py``), and the crossings run the
       passives against the transistors and the loop near the window's slow edge at tt,
       ss_hot and ff_cold. No start-up was adopted: three designs did not bring the
       reference within 0.5 mV in a few CKDIV periods (see the design failures).
     - ``doc/crossings.rst``; pending ``C9`` for the start-up.
   * - C10
     - medium
     - The closed-loop start found no operating point at 55% input duty.
     - The loop bench powers the core up from 0 V with the input held low, lets it settle
       for 500 ns and solves the operating point from the settled levels, with no nodesets.
       The crossings run the loop at 45% and 55% input duty.
     - The loop bench at every corner; ``doc/crossings.rst``.
   * - C11
     - medium
     - With ripple on VDD the interpolator and its buffer carry nearly all the jitter.
     - Run them from a supply that rejects the ripple, and measure both codes.
     - Pending ``C11`` and ``ramtine:spec:supply_jitter``.

Review of the matched core
--------------------------

The matched line, the detector and pump sized for matching, and the first interpolator
were read with their benches, and the mismatch bench was run on seeds 5 to 8.

.. list-table::
   :header-rows: 1
   :widths: 5 8 38 30 19

   * - Ref
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - high
     - The mismatch rows rested on four seeds. Seeds 5 to 8 read a spacing error of 2.89,
       1.90 and 3.31 ps at tt, ss_hot and ff_cold where seeds 1 to 4 read 2.58, 3.34 and
       2.64 ps, and at three sigma the spacing error is about 4 ps at every corner.
     - line_mc's spacing and static-error figures are the larger of the worst seed and
       \|mean\| + 3σ over the seeds, for each spacing with the wrap, with σ pooled over the
       two frequencies, and ``make line-mc-seeds`` records 20 seeds a corner. Cutting the
       detector and pump's sigma waits until the specification is built.
     - line_mc at every corner; the rows stay pending with their three-sigma figures.
       The 20-seed record (``make line-mc-seeds`` at dc59fb8, the Phase spacing and static
       error at more seeds record in doc/) reads a spacing error of 3.87 and 4.82 ps and a
       static error of 3.76 and 4.41 ps at tt and ss_hot; its ff_cold run stopped at
       seed 19, which found no operating point at 3.2 GHz. With the bench's continue start
       the ff_cold rerun at 7834e9e (its own record in doc/, 20 seeds) reads 4.71 and
       4.33 ps.
   * - M2
     - medium
     - After lock the supply may move only 30 to 43 mV before VCTRL leaves the window, and
       drift with temperature after lock is not measured.
     - State the tracking range after lock in supply and temperature, place lock nearer
       the window's centre, and add the logic and model cases for a window edge reached in
       lock.
     - Pending ``M2``.
   * - M3
     - high
     - The interpolator ran on VDD with a bias that followed VDD and one fixed summing RC,
       and carried nearly all of the jitter under supply ripple.
     - The mix and its CML-to-CMOS stage run on VREG, the unit bias hangs from VREG, and
       the summing capacitance is switched with BAND[2:0]. Only the output inverter is on
       VDD. Its delay per volt of VDD fell from 82.7 to 39.9 ps/V (block bench, tt,
       4.0 GHz, code 8, VREG held).
     - The pi bench at every corner; the ripple row stays pending (``C11``) until its bench
       is built.
   * - M4
     - medium
     - A pi bench that ran the whole line through 128 codes would take about 9,000 CPU s a
       corner.
     - The pi bench reads the tap edges from short runs of the line at its own lock point
       and drives the interpolator from edges at those times through the tap drivers, with
       the codes in one transient split over four workers.
     - CPU time a corner in the README; benches over budget stand in ``bench-cpu-budget``.
   * - M5
     - low
     - The regulator's 0.8 nF on VREG is about 0.04 mm² at 20 fF/µm², more than the rest
       of a lane's clocking.
     - State every capacitor's area at a stated density in the datasheet.
     - Pending ``M5``.


Review of the interpolator and the sign-off run
-----------------------------------------------

The interpolator on VREG, the pi bench and its INL, line_mc's three-sigma figures, the
logic bench's tables and the CPU of every bench were read again, and the whole CI ran on a
clean clone of 34427f7 with an empty HOME in 45.7 minutes and about 18,800 CPU s, where
the clean-clone run of 98c5b79, with the same figures, took 96 minutes and 39,300 CPU s on
a slower host.

.. list-table::
   :header-rows: 1
   :widths: 5 8 38 30 19

   * - Ref
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - high
     - CI's cost against its 120 minutes. Hosts differ about 2.1 times in speed, and with
       the ripple and noise benches, the flow and a fourth fault the slower host would pass
       120 minutes. Benches simulated more than their figures read, up to 30 ngspice
       processes shared the 8 cores, and at ff_cold many core runs stopped on their time
       step and ran again finer.
     - CI prints a host figure, the CPU of a kit-only ring deck, before the sign-off. The
       line bench no longer reads VMID, the model's line table reads once a level and
       settles one cycle less at VLO, the loop runs its pump reference once, the pi bench
       walks the stretched cases only around the wrap and its fault ends at the first chunk
       that steps back, and every bench keeps a pool of two ngspice runs. The Newton stops
       at ff_cold came from the detector's input buffers left bare by the line runs' cut,
       which now carry the gates that the cut leaves out (in the design failures).
     - The host figure in CI's log and the run-time table in the README, with each
       bench's CPU at tt before and after on one host. CI's CPU is not yet down to 70% of
       34427f7's, and line_mc, loop and pi are over their budgets a corner: pending
       ``ci-time`` and ``bench-cpu-budget``.
   * - Q2
     - high
     - Tracking with temperature after lock. At ss and 4.0 GHz a loop locked at 0 C in
       band 2 settles above VHI when held at 105 C, so a lane that warms after lock
       steps its band with VCTRL preset to VMID and every phase jumps.
     - Lock placed nearer the window's centre, a band step in lock that presets VCTRL to
       the old delay, and the tracking range after lock stated in supply and temperature.
     - Pending ``Q2`` (with ``M2``).
   * - Q3
     - medium
     - The logic bench judges tables committed before the line was scaled, C_LF was cut
       and the detector was resized, so its zero failures say nothing of the landed
       circuits.
     - The logic cases run on each corner's fresh tables inside the model bench, and the
       committed tables come from a make target with a test that fails when their
       netlists change.
     - Pending ``Q3``.
   * - Q4
     - medium
     - INL was measured from the line through code 0, so it depended on which tap code 0
       sat on, and the stretched cases took a typed 3 ps of static error.
     - INL is the largest deviation of the 128 codes from the staircase of T/128 with its
       offset fitted by least squares (7e/16 for a static error e). The bench prints the
       INL through code 0 and the peak-to-peak deviation beside it, and the stretched
       cases take the specification's +5 and −5 ps.
     - The pi bench at every corner (2.86, 2.69 and 2.74 ps at tt, ss_hot and ff_cold by
       ``signoff sim``, schematic, in the README's interpolator section), and the known
       answers of ``tests/test_pimeasure.py`` (7e/16 fitted and 7e/8 through code 0 for
       either sign).
   * - Q5
     - medium
     - Three sigma on four seeds took the largest of sixteen \|mean\| + 3σ, each σ with
       about three degrees of freedom, so CI's figures read 1.12 to 1.52 times the 20-seed
       record. Draws followed netlist order, and each seed's static error was read while
       the pump's current still drifted 20 to 70 nA.
     - The seven inner spacings pool into one σ, the wrap's figure comes from its own
       residual and 7/8 of the static error's σ, and every figure prints its degrees of
       freedom. Each device's draw is keyed on its seed and instance path. A hold of
       each level until the pump's current drifts under 5 nA a CKDIV cycle was simulated
       and not adopted (in the design failures).
     - line_mc at every corner, ``tests/test_mismatch.py`` and ``tests/test_line_mc.py``.
       The 20-seed record at ss_hot on the keyed draws (``make line-mc-seeds-ss-hot``)
       stopped at seed 3, which finds no operating point at ss_hot, and is not made
       (pending ``line-mc-op-ss_hot``). The hold stands in pending ``line-mc-hold``.
