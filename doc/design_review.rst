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
     - The loop bench runs this search on the transistor core at each corner before it closes
       the loop. Model sweep and controller cases: pending ``model``, ``logic``.
   * - R2
     - high
     - The three-step search never measures band 0 or band 7, so at ss_hot and 4.0 GHz it
       raised CAL_FAIL from band 1's sign on every retry.
     - A check step on the chosen band. CAL_FAIL only when band 0 is still too slow, or when
       the released loop pins at the slow edge in band 7. Two retries, then CAL_FAIL holds.
     - The loop bench's search ends with the check and prints ``cal_fail``. Controller cases
       above and below the range: pending ``logic``.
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
     - Pending ``ramtine:spec:bandwidth`` (model) and ``pump-reference`` (the reference itself).
   * - R6
     - high
     - Two starved inverters a stage cannot reach 31 ps at ss_hot in band 0.
     - Pseudo-differential line, one starved inverter a stage on each of two cross-coupled
       lines, SLVT devices, taps from the line whose rising edge follows the reference's.
     - The loop bench's band search at ss_hot prints the band 0 fast-edge delay. Full range:
       pending ``ramtine:spec:band_cover_high``.
   * - R7
     - high
     - An enable retimed by a kit flip-flop armed the detector a cycle late, so the loop ran to
       minimum delay at 0.9 T and settled on 2 T at 1.05 T.
     - EN resolved by a flip-flop on P0's rising edge, reset released through a latch
       transparent while P0 is low, so arming follows P0's fall by one gate.
     - The detector bench prints the arming time. The loop bench arms the detector at start
       and would settle on the wrong cycle without it. Model sweep: pending ``model``.
   * - R8
     - medium
     - Taps 3 and 5 sit within 25 ps of the sampling edge in exact lock, so tap 5 read low and
       the lock flag never rose.
     - Judge lock on taps 1 and 2 low and 6 and 7 high. Flag false lock on tap 3 high with tap
       5 low, or on more than one step.
     - The false-lock bench prints its sampling offset. Controller and model: pending
       ``logic``, ``model``.
   * - R9
     - high
     - Nothing watched VCTRL in lock, so a frequency step or slow drift could leave the loop
       locked outside the window.
     - Two window comparators on VCTRL clocked by CKDIV. Leaving the window counts toward loss
       of lock.
     - The loop bench requires VCTRL inside the window for ``locked``. Frequency-step cases:
       pending ``logic``, ``model``.
   * - R10
     - medium
     - When the clock stops, the detector holds one output, VCTRL runs to a rail and the lock
       flag stays up; on return the detector can pair edges a cycle apart.
     - A missing-edge detector on P0 raises CLKLOSS after three periods, disarms the detector
       and stops the pump. The controller recalibrates on return.
     - The detector bench prints the CLKLOSS delay. Clock-loss case: pending ``logic``.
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
     - Held, and seen: at ff_cold the loop settled 1 mV outside the window. The pump's search
       preset now sits 1/56 of VDD inside the fast edge (about 6 ps of line delay), which
       covers the static error. Margin for full supply and temperature drift needs more band
       overlap than the line has (17% at ff_cold), and the drift-after-lock model case is not
       built.
     - The loop bench's ``locked`` at every corner. Pending ``case-drift-margin``.
   * - P2
     - high
     - A 3 ps sampler offset near a band boundary makes the search keep a band that cannot
       reach T, and every retry repeats the same choice.
     - When the released loop pins at the slow or fast edge, retry with the next slower or
       faster band instead of repeating the search. The model's lock sweep includes sampler
       offset spread.
     - Pending ``case-sampler-offset``.
   * - P3
     - high
     - Pump mismatch from 20 mV/√nfin on 16-fin sources gives about 1.8 ps sigma of static
       error over a 25 ps reset, which the nominal loop bench and a ±1 ps line_mc cannot see.
     - Held. The detector with the pump over ten fixed seeds gave −4.6 ps with no mismatch
       and −9.8 ps at worst. The systematic part came from the pump's steering pairs (see
       the design failures) and is now −1.8 ps. Longer current sources cut the worst seed to
       −5.9 ps at tt (−7.1 ps at ss_hot), still over 5 ps. The measured error is not yet fed
       into line_mc.
     - Project row ``pd_cp_static_error`` on the ``pd_cp`` bench, pending with its best
       figure. ``case-pump-mismatch`` for line_mc.
   * - P4
     - medium
     - The ripple bench names no interpolator code or input frequency, so a code near P1 hides
       most of the line's supply jitter.
     - Run the ripple bench at 3.2 GHz with the code that selects P8 and with one early code,
       and report the worst.
     - Pending ``ramtine:spec:supply_jitter`` and ``case-ripple-code``.
