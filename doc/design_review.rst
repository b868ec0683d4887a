Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and simulated
nothing. A second reading of the plan added the cases in the second table.
Each row gives the failing case, its severity, the fix and the test or run
that covers it. Where that test or run is not built yet, the row says so and
the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Keeping or clearing bits from the MSB down truncates, so a trimmed
       threshold sits up to a whole step on one side of its target. Fine-slice
       errors are also divided by G. The gate-referred budget summed to 4.5 mV
       against 3.8 mV.
     - high
     - A half-step unit in each trim bank, switched in by cal, lowers the
       threshold by half a step during the search so that it rounds. Every
       budget line is input-referred.
     - threshold_error with the signed errors that the search bench prints
       (``make search``, outside CI for its CPU, signoff/pending); the
       logic's Icarus test checks the rounded codes with behavioural
       comparators.
   * - 2
     - A kT/C-sized cdac of about 100 fF a side left 21 fF for seven fine
       input pairs, so the residue gain G was about 0.5, not 0.75.
     - high
     - Cdac unit of 45 fF with the fine gates counted, G of about 0.78. The
       1.1 pF a side is carried into the input time constant and the ladder
       settling.
     - converter.residue_gain (converter bench); static_levels.
   * - 3
     - Trim shift, Cbi threshold and trim step scale with the input pair's
       I/gm, which a resistor-fed diode lets vary about 2 times from slow to
       fast. The fine end slices kept about 21 mV of range against 27 mV of
       need.
     - high
     - Moderate-inversion input pair, vcm from a replica diode fed through
       rsil, I/gm fast-to-slow ratio of 1.8 at most, bank sized for 40 mV at
       the slow corner with the largest Cbi and a 2.1 mV step at the fast
       corner.
     - trim_range and trim_step at every corner, trim.range_cbi_mv (trim
       bench).
   * - 4
     - The 250 uA ladder current crosses the end switches, so every tap pair
       shrinks by 0.19 mV per ohm at the +-300 mV targets. Two 10 ohm
       switches used all of the 3.8 mV.
     - high
     - End switches of 2 ohm or less in total at the slow corner, driven 0.4
       to 0.5 V beyond off so that standby stays in the nA range.
     - settle.switch_drop_mv (settle bench); ladder_standby; threshold_error.
   * - 5
     - The calibration bus was recharged every cycle through the ladder and
       mux. A 1.6 ns track window left 1.5 to 4 mV of error that conversion
       does not have.
     - high
     - The search raises skip on every cycle whose conversion it discards,
       and clkgen then holds the track switches closed, so each judged sample
       tracks for about 6.6 ns.
     - settle_error (settle bench, through a search sequence with skip);
       threshold_error.
   * - 6
     - Cdac units driven straight from the latched coarse outputs kept their
       reference through reset and track, and unit 8 never sampled the
       input. Codes 36 to 39 went missing.
     - high
     - Reference switches act only while cnv is high, break before make
       against trk, and all eight units sample the input.
     - static_levels and missing_codes (converter bench).
   * - 7
     - A CMOS sampling switch passing 0.4 to 0.8 V at 1.08 V and -40 C is
       weakest near 0.6 V. A tracking-delay swing of 125 ps gives a third
       harmonic that alone leaves 32.7 dB.
     - high
     - Switch on-resistance swing of 100 ohm a side at most over the input
       range at the slow corner, and the measured delay curve goes into the
       model.
     - sndr with sndr.track_delay_swing_ps (model and sndr bench, not built
       yet).
   * - 8
     - With the fine strobe on the falling edge, 45% duty fired the fine
       comparators before the residue settled, and 55% duty with a fixed
       reset cut decisions or the track window.
     - medium
     - Clock duty of 45 to 55% stated, residue settled by 2.2 ns at the slow
       corner, comparators reset when all fine comparators are valid (done).
     - A make target running the converter at 45% and 55% duty (not built
       yet).
   * - 9
     - Fine comparator j + 1, untrimmed at code 32, sits about 9 mV above
       j's input and flips in about 3% of searches, kicking the floating
       cdac plates while j is marginal.
     - medium
     - Every fine comparator is parked at code 63, the highest threshold,
       until its own search starts.
     - The logic's Icarus test checks the parked codes; the converter bench
       runs the search on the whole core.
   * - 10
     - One search sample on nearly the whole core took about 11 minutes, or
       300 CPU-minutes in CI.
     - medium
     - One slow-corner cycle of adc6_core is timed first and every bench is
       budgeted from it. The converter bench runs the search once and splits
       the static levels into parallel runs.
     - CI's wall time, recorded in the README with its run.
   * - 11
     - Fine comparators are trimmed only through segment 4, so cdac unit
       mismatch stays in the other segments (about 0.35 mV sigma at
       segments 0 and 7).
     - medium
     - A 1.0 mV budget line, held by static_levels and by the model's cdac
       mismatch from block simulations.
     - static_levels; sndr (not built yet).
   * - 12
     - With a constant vcm current, the overdrive rises about 24% from 27 to
       125 C and moves the +-37.5 mV Cbi thresholds by about 7 mV against
       3 mV.
     - low
     - The replica vcm through rsil of finding 3 (Ohhata et al., section
       4.3: the common-mode voltage should track the threshold voltage with
       temperature).
     - threshold_drift, a stretch row (drift bench, not built yet).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - skip raised on the rising edge that it must suppress reaches clkgen
       after sampling has begun, so either a conversion is cut short or the
       wrong cycle is skipped.
     - high
     - The search drives skip from a register on the falling clkd edge, from
       its fixed schedule, and clkgen latches it in a flip-flop on the rising
       clk edge.
     - The logic's Icarus test (skip announces every code or select change
       half a cycle ahead); the core's own search on transistors
       (``make converter-full``), which reached cal_done 188 cycles after
       reset with every comparator trimmed. The routed delay of that path is
       not constrained yet, because the flow is not built.
   * - 2
     - The cdac units first take the previous sample's latched coarse code
       when cnv rises, and draw 20 to 40 fC of history-dependent charge from
       the references as the coarse comparators fire, which moves coarse
       thresholds by 3 to 6 mV.
     - high
     - Each cdac unit's reference switches need cnv and the valid output of
       its own coarse comparator, so they stay open until that comparator has
       decided. valid<7:1> are cdac ports.
     - static_levels and near_thresholds (DC inputs near coarse thresholds
       4 and 7) at every corner. A rerun of one level chunk in descending
       order showed a one-cycle memory of coarse 4 below 6.3 mV, not yet
       separated from this case (doc/design_notes.rst).
   * - 3
     - The converter bench ran the full serial search, 64 levels and a sine
       in one transient, about an hour a corner, so CI could not meet its
       time.
     - medium
     - In CI the core's own search runs on adc6_core in two decks at once,
       the coarse comparators in sequence and the fine ones in sequence
       with the coarse ones held at the ends of their range (96 cycles
       each). The 64 levels, the DC inputs near two coarse thresholds and
       (typical) the sine then run on adc6_core in parallel chunks loaded
       with those codes, with the encoder in d_cosim. Lean search decks
       were tried first and found other codes (doc/design_notes.rst).
     - The CPU table in doc/design_notes.rst; the converter at every
       corner; the recorded run of the whole serial search
       (``make converter-full``).

Review of the first cut
-----------------------

The first cut, converting at typical, was read against the netlists and its
recorded runs, with three short decks of its own and a profile of the power
bench's core deck. Its findings are numbered on from the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - At the slow corner clkc came 1.91 ns after the clock edge, clkf
       0.81 ns after the falling edge and the track switches 1.6 ns after
       done, so the top plates opened again before the track phase began.
       The conversion flag cleared on done alone, and the core stopped
       converting after its first sample. At typical each sample tracked
       for only 0.4 to 1.0 ns.
     - high
     - clkgen is self-timed from the rising edge. A coarse deadline latch
       and a fine deadline bound the conversion, done or the fine deadline
       ends it, and the end drives the track switches through one gate of
       break before make. The duty cycle no longer enters the timing.
     - clkgen bench at every corner and at the four crossed corners
       (track_window, done_to_track); static_levels at every corner.
   * - 14
     - A coarse comparator still deciding at the fine strobe left its cdac
       unit floating, while the encoder later counted its output. Near 0 V
       the code was 3 to 4 codes off, and near +300 mV 6 to 7.
     - high
     - The coarse deadline latch captures each comparator's fired output
       (one gate after its latch node) once its valid is high, at the same
       deadline in calibration and conversion. The cdac and the encoder
       take the same latched bits, so an undecided comparator counts as not
       fired in both.
     - The clkgen bench checks the captured bits; near_thresholds, the
       converter bench's DC inputs at +-1, +-10 and +-40 uV around 0 V and
       just below +300 mV, every code within 1 LSB at every corner.
   * - 15
     - The 50 um input pairs of the first cut loaded the residue, so the
       residue gain was 0.28 against 0.78 and the fine section resolved
       about four codes a segment.
     - high
     - An input pair of 4.5/0.22 um with two fingers, about 10.5 fF of
       input load during a decision (the plan's 8 fF is out of reach at
       the offset budget, doc/design_notes.rst), and a drain node that a
       split trim bank dominates. Residue gain 0.7465 at typical (converter
       bench at commit 6162236).
     - converter.residue_gain and converter.coarse_attenuation (converter
       bench); static_levels; missing_codes.
   * - 16
     - The search stage's fine decks carried one fine slice on their cdac,
       so the codes they found did not carry over to the core's residue
       gain.
     - high
     - The fine comparators are searched in sequence with all seven fine
       slices on the cdac, as the core orders and parks them: in CI on
       adc6_core itself, in the search bench on the whole fine section.
     - The whole-fine-section deck and the core's own serial search found
       the same fine codes at typical (doc/design_notes.rst);
       converter.residue_gain; static_levels; missing_codes.
   * - 17
     - The benches did not fit CI. A core cycle took 40 to 70 s of CPU at
       typical, the search stage 33 CPU-minutes, and the plan as written
       came to about 1,600 CPU-minutes against 200.
     - high
     - KLU, a fast operating point and xtrtol = 7 in every converter deck,
       trim complements from the logic, valid from a NAND, static trim codes
       from bench sources, shorter reset and warm-up, fewer and longer
       chunks, parallel jobs capped at the core count.
     - The CPU table in doc/design_notes.rst.
   * - 18
     - The threshold-error budget lacked the reference drop at fine 1 and 7
       and used half the largest step for rounding.
     - medium
     - Both terms are in the budget, and the largest step is designed to
       1.8 mV at the fast corner.
     - trim_step; threshold_error with the signed errors that the search
       bench prints (``make search``, outside CI, signoff/pending).
   * - 19
     - The search's registers stayed clocked after calibration, 1.88 mW of
       the 4.24 mW total.
     - medium
     - The search's clock passes the kit's clock-gating cell, which closes
       once cal_done is high. The comparator inputs reach the search only
       while cal is high.
     - power, with power.logic_mw printed apart; the logic's Icarus test
       checks that the gated clock has no edge after cal_done.
   * - 20
     - The trim bench fed the comparators' common mode through an ideal
       buffer, and benches named the kit by a fixed path.
     - low
     - The trim bench sets the comparators' common mode with a source of its
       own at the unloaded vcm block's level. The converter and power
       benches read the kit from $PDK_ROOT and take models and cells from
       signoff.
     - Reading the benches; CI on a clean clone.
   * - 21
     - The power bench's drive inverters had no supply port, so the trim
       lines sat half way and the 4.24 mW left the drivers out.
     - high
     - The core runs take their trim codes from bench sources through
       1 kohm, and the logic's power comes from its own gate-level run.
     - power.
   * - 22
     - Even self-timed, the path from the fine deadline through the first
       cut's break-before-make chain onto 0.75 pF of trk left a track window
       of 0.7 to 1.4 ns at the slow corner.
     - high
     - A coarse latch set by each comparator's fired output, accepting
       decisions up to 0.82 ns after clkc at slow, with kl rising as the
       window closes; both deadlines of short-channel delay cells, the fine
       one lengthened by cal; a done tree and track gates of own devices
       skewed toward the timed edge, and one gate of break before make from
       the end of conversion to trk. Track window 1.72, 2.90 and 3.43 ns and
       done_to_track 0.71, 0.47 and 0.35 ns at slow, typical and fast
       (``signoff sim signoff/adc6.toml clkgen``, 2026-12-20). The cdac
       residue is still about 7 mV from its final value at clkf at slow
       with mixed coarse decisions (doc/design_notes.rst).
     - clkgen bench (done_to_track, track_window) at every corner.
   * - 23
     - Range counted over 31 steps a side at slow and a 1.8 mV step at fast
       cannot both hold with a trim-gain ratio of 1.8, and the budget
       lacked the sampled kT/C.
     - high
     - A trim-gain ratio near 1.25 and a largest step within 1.1 times the
       average; kT/C in the budget.
     - trim bench (range, step and trim gain at every corner).
   * - 24
     - cal_done rose two edges before the first code of the input, so a
       buck loop read a calibration code for 10 ns.
     - medium
     - cal_done rises two edges after the search's last edge, with the
       first registered code of the input.
     - The logic's Icarus test checks every code registered while cal_done
       is high against the input.
   * - 25
     - Extracted, the drawn comparator decided after the coarse window, so
       near-threshold coarse bits were lost.
     - high
     - vcm raised when hot, bank redrawn, wider reference switches, a
       faster k latch and 1.4 kohm of rsil in the coarse deadline.
     - coarse_capture (capture bench) and static_levels, extracted, at
       every corner.
