Design notes
============

Failures met during design, each with its cause and fix, in the order in
which they were met. Figures name the run that produced them.

Simulation rate
---------------

One cycle of adc6_core at the slow corner, with the comparators as designed,
took about 115 s of CPU: a run of 11 cycles (55 ns) of the core with the
encoder in d_cosim used 1270 s of CPU at 94% of one core, on a machine
shared with other runs (benches/converter.py levels run at slow,
2026-12-19). Before that, a core built with first-cut leaf blocks converted
four cycles (21 ns) in 67 s of analysis at the typical corner (``.option method=gear reltol=1e-3``, one thread, 741
accepted time points, 12.7 ms of device evaluation per Newton iteration), so
about 16 s a converting cycle. With ``reltol=1e-4`` the same clkgen run took
twice as many iterations. The PSP devices dominate: matrix load took 93% of
the analysis time. The bench budget follows from this rate (see below).

CPU of each bench
-----------------

CPU seconds of each bench at each corner alone, user plus system time of
``signoff sim signoff/adc6.toml BENCH --corner CORNER`` and all its children
(``/usr/bin/time``), one ngspice thread a run, at commit 6162236 (converter)
and in the work tree that became commit febd100 (the others), 2026-12-20, on
the 8-core machine of this workplace. The converter's own split is what it
prints (cpu_search_s, cpu_levels_s, cpu_sine_s); its search stage is seven
coarse decks of about 85 s each and the fine deck of about 930 s.

========== ======== ======= ======= ==========================================
bench      typical  slow    fast    note
========== ======== ======= ======= ==========================================
converter  4064     --      --      search 1551, levels 1669, sine 844; at
                                    slow and fast it stops at once (not run
                                    in CI, signoff/pending)
power      238      --      --      one core run of 13 cycles and the logic's
                                    gate-level run
trim       91       81      74
settle     53       71      44
clkgen     30       34      26
standby    11       14      12
logic      1.5      --      --      no corners
========== ======== ======= ======= ==========================================

Sum, each bench alone: about 4,850 s, or 81 CPU-minutes. The planted fault
reruns the standby bench (17 s of wall time in the CI run below).

The last CI run, ``bash .ci/run`` in a fresh clone of commit b1d1904
(2026-12-20, 8 cores, spec check 1607 s of wall time), ran every bench at
once, so the deck benches shared the cores with the converter's jobs. Its
converter and power figures are the CPU seconds that they print; signoff
records no CPU time for a deck, so for the others the table gives the wall
time from the run's command file to its log, an upper bound on the CPU of a
one-thread ngspice run.

========== ======== ======= ======= ==========================================
bench      typical  slow    fast    note
========== ======== ======= ======= ==========================================
converter  4554     0       1       CPU: search 1903, levels 1761, sine 891;
                                    slow and fast stop at once (wall)
power      276      --      --      CPU of the core run (cpu_s); wall 374
trim       185      182     181     wall, upper bound
settle     125      173     133     wall, upper bound
clkgen     54       60      52      wall, upper bound
standby    22       21      21      wall, upper bound
logic      1        --      --      wall
========== ======== ======= ======= ==========================================

Sum, with power at its wall time and the fault run: at most about 6,160 s,
or 103 CPU-minutes, under the 480-minute bound and the 200 CPU-minutes that
two cores finish in CI's 120 minutes. On two cores the converter's longest
chain is the fine deck (about 15 minutes alone) followed by six core chunks
of about 7 minutes each, so about 37 minutes of wall time.

CI's run of commit 4cd633c (``bash .ci/run`` in a fresh clone with an empty
HOME, 2026-12-20, 8 cores shared with two other jobs, spec check 2441 s of
wall time) ran the converter at all three corners from the core's own search.
The converter and power figures are the CPU seconds that they print; for
the deck benches the table gives the wall time from the run's command file
to its log, an upper bound on the CPU of a one-thread ngspice run.

========== ======== ======= ======= ==========================================
bench      typical  slow    fast    note
========== ======== ======= ======= ==========================================
converter  5052     4428    4138    typical: search 2407, levels 1851, sine
                                    794; slow: 2545, 1883; fast: 2422, 1716
power      250      --      --      CPU of the core run (cpu_s)
trim       204      209     193     wall, upper bound
settle     139      199     136     wall, upper bound
clkgen     74       71      64      wall, upper bound
standby    31       38      31      wall, upper bound
logic      1        --      --      wall
cmp        --       --      --      about 60 s in all, signoff/cmp.toml: DRC,
                                    extraction, decision_time and its fault
========== ======== ======= ======= ==========================================

The whole run used 14,805 s of CPU, or 247 CPU-minutes (user plus system
time of ``.ci/run`` and all its children under ``/usr/bin/time``), in 42
minutes of wall time. That is under the 480-minute bound and above the 200
that two cores finish in CI's 120 minutes, so a 2-core machine would take
about 125 minutes. The converter is 92% of it. The search bench with its 6 samples at
3 corners would add about 480 CPU-minutes (about 1,660 s a sample at
typical), so it runs outside CI (``make search``).

The run of the revision that took the drawn comparator into every slice
(``signoff run signoff/adc6.toml`` in the work tree that became commit 9763d51,
2026-12-21, 8 cores,
under ``/usr/bin/time``) used 31,678 s of CPU, or 528 CPU-minutes, in 77
minutes of wall time. That is over the 480-minute bound, so CI on two cores
would not finish in 120 minutes. The converter is 82% of it: each core cycle
costs about 1.5 times as much with the extracted comparator. The capture
bench at typical and slow stopped in that run and was run again alone.

========== ======== ======= ======= ==========================================
bench      typical  slow    fast    note
========== ======== ======= ======= ==========================================
converter  9510     8229    8079    typical: search 4609, levels 3409, sine
                                    1491; slow: 4815, 3414; fast: 4681, 3398
capture    1114     1229    1078    CPU it prints (cpu_s); typical and slow
                                    from signoff sim of commit 9763d51
power      505      --      --      CPU of the core run (cpu_s)
trim       695      680     519     wall, upper bound
settle     172      221     172     wall, upper bound
clkgen     71       72      69      wall, upper bound
standby    29       36      32      wall, upper bound
logic      2        --      --      wall
cmp        --       --      --      about 70 s in all, signoff/cmp.toml
========== ======== ======= ======= ==========================================

CI's run of commit 9763d51 (``bash .ci/run`` in a fresh clone with an empty
HOME, 2026-12-21, 8 cores) took 29,695 s of CPU, or 495 CPU-minutes, in 70
minutes of wall time, also over the 480-minute bound. A 2-core machine
(about 200 CPU-minutes in CI's 120 minutes) could not finish it. The converter
and capture figures are the CPU seconds that they print, the deck benches
the wall time from the run's command file to its log.

========== ======== ======= ======= ==========================================
bench      typical  slow    fast    note
========== ======== ======= ======= ==========================================
converter  8812     7598    7441    typical: search 4349, levels 3109, sine
                                    1354; slow: 4607, 2991; fast: 4443, 2998
capture    1056     1197    1022    CPU it prints (cpu_s)
power      499      --      --      CPU of the core run (cpu_s)
trim       756      726     531     wall, upper bound
settle     150      211     130     wall, upper bound
clkgen     77       93      95      wall, upper bound
standby    28       35      32      wall, upper bound
========== ======== ======= ======= ==========================================

With the comparator's extracted fingers folded into one instance each
(layout/merge.py, entry below), the run of the work tree that became the
next revision (``signoff run signoff/adc6.toml`` under ``/usr/bin/time``,
2026-12-21, 8 cores, with one single-thread capture bench of the crossed
corners beside it) used 12,818 s of CPU, or 214 CPU-minutes, in 31 minutes
of wall time. That is under the 480-minute bound and 14 minutes over the 200
that two cores finish in CI's 120 minutes. The converter and capture figures
are the CPU seconds that they print, the deck benches the wall time from the
run's command file to its log.

========== ======== ======= ======= ==========================================
bench      typical  slow    fast    note
========== ======== ======= ======= ==========================================
converter  3769     3317    3264    typical: search 2121, levels 1152, sine
                                    497; slow: 2202, 1116; fast: 2132, 1132
capture    481      538     478     CPU it prints (cpu_s)
power      236      --      --      CPU of the core run (cpu_s)
trim       222      187     174     wall, upper bound
settle     61       85      63      wall, upper bound
clkgen     40       43      47      wall, upper bound
standby    14       14      15      wall, upper bound
========== ======== ======= ======= ==========================================

CI's run of commit 39f0c23 (``bash .ci/run`` in a fresh clone with an empty
HOME, 2026-12-21, 8 cores) took 19,576 s of CPU, or 326 CPU-minutes, in 44
minutes of wall time, with the same figures as the work-tree run. That is
under the 480-minute bound and over the 200 that two cores finish in CI's
120 minutes. The host was loaded by other work during the run (each ngspice
got about 54% of a core while the level chunks ran), and the same level
chunks took twice the CPU of the work-tree run, so the CPU of a run rises
with the machine's load. Converter, capture and power give the CPU seconds
that they print, the deck benches the wall time from the run's command file
to its log.

========== ======== ======= ======= ==========================================
bench      typical  slow    fast    note
========== ======== ======= ======= ==========================================
converter  5936     5227    5109    typical: search 2698, levels 2251, sine
                                    987; slow: 2895, 2332; fast: 2796, 2314
capture    626      703     618     CPU it prints (cpu_s)
power      301      --      --      CPU of the core run (cpu_s)
trim       273      204     212     wall, upper bound
settle     83       120     81      wall, upper bound
clkgen     47       53      50      wall, upper bound
standby    18       18      16      wall, upper bound
========== ======== ======= ======= ==========================================

Failures
--------

clkgen: track phase too short
   Cause: cnv fell 0.5 ns after done, because the flag's complement passed a
   four-inverter delay before the cnv gate, and the track phase was left with
   1.3 ns at typical.
   Fix: the cnv gate takes the flag's complement directly. Break before make
   is kept by the feedback of the delayed trk into the cnv gate.

Bench nets named like corner parameters
   Cause: with ``.param vdd`` defined by the corner, a bench net named vdd
   on the 112-port adc6_core instance reached the leaf subcircuits as a node
   named ``{vdd}``, which nothing drove, and the core ran unpowered at about
   0.2 V.
   Fix: bench nets are named vpwr, refp and refn, never vdd, vrefp or vrefn.

Switches in the mid-rail dead zone
   Cause: at the slow corner (ss, 1.08 V, -40 C) both minimum-length devices
   of a transmission gate sit at threshold near 0.55 V. A 10 um gate of each
   measured 13 kOhm there, so the first sampler's calibration path (8 um
   and 16 um) left 79.7 mV of settling error in the settle bench at slow and
   2.0 mV at typical.
   Fix: long nmos (l = 0.35 to 0.5 um, whose threshold is lower under the
   halo implant) and pmos with their well on the signal side, in the
   sampler, the track switches and the top-plate switches. The calibration
   path became 100 um a device, and the settle bench gave 0.32 mV at slow
   (``signoff sim signoff/adc6.toml settle --corner slow``, 2026-12-19).

Cdac residue offset that grew with the coarse code
   Cause: the cdac's top-plate switches (1 um and 2 um) left about 2 ns of
   time constant on 0.45 pF of plate, so each residue kept part of the last
   one. A cdac bench with fixed coarse decisions measured residue offsets of
   -7.4, -1.0 and +5.8 mV at k = 0, 4 and 7, about 2.4 mV input-referred for
   each coarse step.
   Fix: top-plate switches of 16 um (long nmos, pmos well on vcm). The same
   bench then gave a residue gain of 0.79 to 0.80 at every k, with offsets
   of 1.2 mV or less.

CI cannot hold the core's own serial search
   Cause: with the comparators as designed (14 comparators of about 75 PSP
   devices each, a 332-device refmux and a cdac of 182), one Newton
   iteration of adc6_core costs about 24 ms and a converting cycle 40 to 70 s
   of CPU. The core's 182-cycle search would take two to three hours a
   corner.
   Fix: in CI the converter bench runs the fourteen sar_trim units side by
   side on transistor copies of the slices, each on its own ladder tap pair
   and (fine) cdac, in 20 cycles, and then runs the sine and the 64 levels on
   adc6_core in parallel chunks loaded with those codes. The core's own
   serial search stayed a make target (``make converter-full``), never run
   and removed in the second cut.
   The search stage took 33 minutes of one core at typical on a loaded
   machine.

cmp: trim switches to vss conducted backwards
   Cause: with NMOS bank switches to vss, the bank node pulled open bottom
   plates about 0.5 V below vss, the switches turned on in reverse and the
   31 to 32 step was almost zero.
   Fix: PMOS switches to vdd, the P bank on the inverted code, so open plates
   fall from vdd.

cmp: hysteresis from the SR latch
   Cause: a NAND SR latch straight on the latch nodes loaded them by its
   stored state, 1.7 mV of hysteresis.
   Fix: minimum inverters isolate the latch nodes, with a NOR latch behind.

cmp: threshold moved with the length of reset
   Cause: the tail node floated up through the pair during reset, so a
   threshold after a 2 ns reset and one from the operating point differed by
   7 mV at the extreme codes, which skipped cycles would have shown.
   Fix: a keeper NMOS (0.15/1 um) on the tail; 2 ns and 7 ns resets then
   differ by 0.2 to 0.3 mV.

cmp: no operating point at the slow corner
   Cause: open bottom plates floated at -40 C and gmin and source stepping
   both failed.
   Fix: a reset PMOS on every bottom node, gated by clk.

cmp: carry steps twice the others
   Cause: fixed-size resets and folded switches loaded the low bits
   relatively more, so the 31 to 32 step reached 2.9 mV at fast.
   Fix: every switch and reset is a 0.15 um unit with m equal to the bit
   weight.

cmp: slow decisions
   Cause: the first sizing decided in 1.1 to 1.6 ns at slow, with a tail at
   half the replica's scale.
   Fix: tail matched to the vcm replica, pair widened to 50 um, valid taken
   from the latch nodes. clk to valid is now 0.68 to 0.71 ns at slow and
   1 mV, clk to outp up to 0.83 ns (0.89 ns in a fine slice), so outp
   misses the plan's 0.8 ns.

cmp: half step too small
   Cause: a half-step made of two units in series gave 0.18 of a step,
   because each code step moves one unit on both sides.
   Fix: one full unit taken off the P side while cal is high, its twin kept
   on the N side.

vcm: common mode too low
   Cause: a replica diode without a tail gave vcm of 0.3 to 0.5 V.
   Fix: a tail replica in series, at the comparator's tail-to-pair ratio.
   vcm is 0.663, 0.609 and 0.546 V at slow, typical and fast, and I/gm rises
   1.43 times from slow to fast.

cmp: trim range with the largest Cbi at slow
   Cause: I/gm rises 1.43 times from slow to fast, so a bank large enough for
   40 mV at slow with Cbi attached would step more than 2.1 mV at fast.
   Result: 34.1 mV at slow with j = 7 (trim bench at slow, 2026-12-19),
   against the plan's 40 mV design target; the specification's 35 mV row
   is judged on the comparator alone and measured 43.0 mV there. Still open.

Ladder of 1.6 kOhm settled too slowly
   Cause: up to 400 ohm of tap resistance on about 2.5 pF of bus and load
   left 1.6 mV at the judged sample at slow with a 200 ohm mux.
   Fix: 64 segments of 12.5 ohm (800 ohm, 500 uA in calibration) and a mux
   of 140 ohm at slow. The end switches were scaled to keep 0.1% of every
   tap pair (0.82 ohm in all at slow). Standby then rose to 0.34 uA at fast,
   above the 0.2 uA design target and under the 1 uA limit.

Ladder standby above target
   Cause: the devices that turn the 20 pF end-switch gates on are the ones
   that leak when off, and the mux decoder adds its own leakage.
   Fix: a long pull-up, a stacked pull-down, a shared header and footer in
   the mux and en in every decoder gate.

Settle bench artefact
   Cause: a 460 um stand-in track switch injected enough charge to move the
   taps by 20 mV.
   Fix: the bench uses the real sampler and a 100 um stand-in of the slices'
   track switch.

clkgen swallowed every other conversion
   Cause: at typical the fine comparators of the core decided 1.1 to 1.6 ns
   after clkf (50 um pairs on a kicked residue), done arrived 0.4 ns before
   the next rising edge, and the flag's reset, held by done until the fine
   comparators reset, was still asserted at that edge. Every second cycle
   converted.
   Fix: done clears the flag with a pulse of five gate delays.

The core does not convert at the slow corner
   Cause: not yet found. In the slow-corner run above, top never rose again
   after the first sample, so done never cleared the conversion flag and
   the track phase never came back; clkf kept strobing the fine comparators
   on every low clock phase. The likely causes are fine decisions slower
   than the 2.5 ns low phase on the kicked residue, or a done pulse too
   short for the flip-flop's reset at -40 C.
   Status: open. static_levels and missing_codes stand in signoff/pending at
   the slow and fast corners.

Converter at typical: residue gain 0.28 (attempt 1 of conversion_typical)
   Cause: the comparator's input pair grew to 50 um a device (6.5 um2 a
   side) to reach 0.8 ns decisions and the trim range, so seven fine pairs
   add several hundred fF to each cdac plate. The converter bench measured a
   residue gain of 0.28 against the plan's 0.78, a worst sine code error of
   6 LSB, a worst static error of 4 LSB and 35 missing codes
   (``signoff sim signoff/adc6.toml converter --corner typical``,
   2026-12-19). The coarse section lands near its transitions; the fine
   section resolves about 4 codes a segment.
   Next: shrink the input pair to about 1.2 um2 (the plan's 5 mV offset
   budget), rescale the trim bank and Cbi for the smaller drain nodes, and
   check G at least 0.75 with the converter bench's residue gain.

Second cut
----------

The second cut takes in the review of the first cut (doc/design_review.rst,
findings 13 to 24): a comparator with a light input, a self-timed clkgen with
coarse and fine deadlines, a cdac switched from the latched coarse decisions,
the search's clock gated after calibration, and converter benches made of
plain decks. The failures met on the way follow.

cmp: a flat 63-unit bank needs a heavy drain node
   Cause: with the 2.13 fF minimum cap_cmim unit, even steps need a scaling
   capacitor at least twice the bank, which makes a drain node near 90 fF.
   Fix: a split bank. Bits 5 to 3 sit behind a 105 fF scaling capacitor,
   bits 2 to 0 behind 16.7 fF with a 21 fF fixed load.

cmp: minimum-length latch stalls at the slow corner
   Cause: the halo implant pushes the sum of both thresholds to about vdd at
   ss, 1.08 V and -40 C, so the latch nodes stalled near 0.55 V and a 1 mV
   decision took 0.85 to 1.0 ns whatever the pair current. Wider latch
   devices were slower.
   Fix: latch devices of 0.26 um length. A 1 mV decision then takes 752 to
   759 ps from clk to the latch completing at the slow corner.

cmp: kit gates on the latch nodes
   Cause: a kit inv_1 and nand2_1 on each latch node made about 9 fF of the
   node's 15 fF.
   Fix: minimum inverters of the block's own and a NAND with long pmos.

cmp: keeper current
   Cause: the 0.15/1 um tail keeper drew 12 uA a comparator.
   Fix: 4 um length, 3.4 uA.

cmp: bank nodes reset to vdd moved the threshold with the reset length
   Cause: the 105 fF bank node recharged through the drain reset, so the
   threshold after a 1.5 ns reset and after a long one differed by 2 mV, and
   wider bank resets still left 0.75 mV.
   Fix: the bank nodes reset to the drain node. The threshold then moves
   0.10 mV between a 1.5 ns reset and the operating point at the slow corner.

cmp: carry steps follow the low bank's weight
   Cause: 2% on the 16.7 fF scaling capacitor moves the carry steps between
   0.7 and 1.2 times the average step, and MOS parasitics on the low bank
   node do not follow the cap_cmim corner, which shifts them about 0.2
   between slow and fast. 0.5 um bank switches cut the range by 10%.
   Fix: minimum bank switches sharing drains, weight set for carries at or
   below the average step at the fast corner.

cmp: input pair length
   Cause: L = 0.13 um tracked best over corners (trim-gain ratio 1.46) but
   loaded each input with 12 fF. L = 0.34 to 0.5 um gave 9.2 to 9.7 fF but a
   ratio of 1.64 and 80 to 150 ps slower decisions.
   Result: 4.5/0.22 um, 10.4 to 10.8 fF at the integration-phase operating
   point (AC analysis at every corner), against the plan's 8 fF. With a gate
   oxide of 2.24 nm a 1 um2 device in saturation alone is about 9.5 fF, and
   its offset sigma is already 5.5 mV, so 8 fF is out of reach for an nmos
   pair at this offset. Still open.

cmp: trim gain follows I/gm by 1.44 from slow to fast
   Cause: with a replica fed through a resistor, (vdd - vcm)/R grows 1.4 to
   1.7 times from slow to fast while rsil rises only 19%, so I/gm of the
   pair rises 1.46 to 1.65 times for any rsil value or pair length. Two
   stacked diodes as a subthreshold shunt changed it by 2.5%.
   Result: range 44.2, 52.0, 63.4 mV and largest step 1.62, 1.88, 2.27 mV
   (slow, typical, fast), range with the largest Cbi 39.0 mV at slow
   (``signoff sim signoff/adc6.toml trim --corner C``, 2026-12-20). The rows
   (35 mV, 2.5 mV) hold; the plan's design targets of 40 mV at slow with Cbi
   and 1.8 mV at fast do not. Still open.

cmp: valid rose before the SR latch output
   Cause: valid came from a NAND of the latch nodes, and outp followed it by
   127 ps at typical through the SR latch. The clock generator captured
   co AND valid once the last valid had risen, so a comparator that fired
   late was captured with its previous decision. In the converter's coarse
   searches at typical every decision arrived one conversion late and the
   codes ran to 63 or 15 (coarse search decks, 2026-12-20).
   First fix: valid high only once the SR latch output agrees with its set
   input. Valid then came 0.73 to 0.78 ns after clkc whenever the SR latch
   had to flip, against 0.39 to 0.45 ns when it kept its state, past the
   coarse deadline, and the first sine samples lost one or two coarse
   decisions (core run at typical, 2026-12-20).
   Fix: the comparator brings out fired, the inverted latch node that also
   sets the SR latch, and the clock generator latches fired once valid is
   high. Both come one gate after the decision. The SR latch outputs serve
   the fine comparators, whose outputs the encoder reads a cycle later.

clkgen: coarse decision latches did not clear
   Cause: the latches cleared between cnv and clkc, two inverters apart. In
   the converter's lean coarse deck, where cnv is lightly loaded, that
   pulse was too short, the latch kept a fired decision and the search ran
   to code 63 (coarse search deck at typical, 2026-12-20). The clkgen bench
   had not seen it because every conversion there fired the same
   comparators.
   Fix: the clear lasts from cnv until a delay cell past clkc, still before
   any comparator can decide, and the clkgen bench now changes the
   decisions from one conversion to the next.

clkgen: calibration decisions near the threshold
   Cause: a searched comparator sits within a trim step of its threshold,
   so it decides slowly. An undecided fine comparator keeps its last output
   at the fine deadline, which hands the search the previous trial's
   decision. A longer coarse deadline in calibration only would move the
   coarse thresholds instead, because in conversion a comparator that
   decides after the deadline counts as not fired: with it, the static
   levels just above each coarse threshold came out one or two codes low
   (converter at typical, 2026-12-20).
   Fix: cal lengthens the fine deadline by about 0.4 ns. The coarse
   deadline is the same in both modes, so the margin it costs is trimmed
   out of each coarse threshold by the search.

clkgen: minimum-size kit gates
   Cause: clk to clkc took 1.9 ns at the slow corner. There a kit gate costs
   about 60 ps plus 12 ps for each unit of fanout, and NAND3 and NAND4 falls
   and NOR rises are two to three times slower.
   Fix: every path sized for a fanout of 2 to 3 with parallel kit cells.

clkgen: track and reference gates held a conversion state of their own
   Cause: the cross-coupled track and reference gates came out of the
   operating point with trk off and cnv on.
   Fix: a run signal from the idle state gates the reference switches.

clkgen: top-plate and track complements in one stage
   Cause: topb and trkb switched in the same gate stage, so the bottom plates
   could open before the top plates.
   Fix: topb from a copy of its own, trkb one gate after trk.

clkgen: kl too late for the cdac's gating
   Cause: kl fell after the track switches had begun to close.
   Fix: kl straight from the end-of-conversion signal.

clkgen: coarse decision latches
   Cause: nand2_1 latches did not clear within the 150 ps clear pulse, and a
   latch with a weak keeper set faster but stayed metastable for over
   0.5 ns. A capture at clkc + 0.8 ns counted valids only up to clkc +
   0.52 ns.
   Fix: nand2_2 latches with buffered outputs, capture at clkc + 1.0 ns, so
   valids up to clkc + 0.65 ns (slow) and 0.49 ns (typical) count.

clkgen: done path longer than the deadline path
   Cause: the AND of the seven fine valids costs four gate levels, about
   0.46 ns at the slow corner, and five more gates reach the track switches,
   so done to trk takes 0.97 ns against 0.45 ns from the fine deadline. A
   done that arrives just before the deadline therefore ends the conversion
   about 0.5 ns later than the deadline would. NAND4 and OAI21 trees (0.55 ns)
   and a deadline injected into the valid gates were slower.
   Status: done_to_track is 0.97 ns at the slow corner against 0.8 ns and
   stands in signoff/pending.

cdac and coarse slices: reference switches too slow for the self-timed strobes
   Cause: with 2 um pmos and 1 um nmos reference switches a cdac unit's
   bottom plate took 0.8 ns to reach vrefp after kl at typical, and clkf
   fired 0.3 ns after kl, so the residue was 15 mV (1.5 fine steps) from its
   final value at the strobe. The coarse bottom plates were 170 mV short of
   the references at clkc. Debug decks of adc6_core at typical from the
   converter's level chunk, 2026-12-20.
   Fix: cdac reference switches of 8 um and 4 um with gate drivers sized for
   them, coarse reference switches of 1.2 um (pmos) and 0.6 um (nmos) for
   every unit on their node, and one buffer more between kl and clkf. The
   bottom plate then reaches vrefp within 0.3 ns of kl.

signoff's netlist and kit cells instantiated with m
   Cause: a kit cell that two leaf blocks use appears twice in the netlist
   that signoff writes, and ngspice rejects an instance with m of a
   subcircuit defined twice ("Mismatch: 0 formal but 1 actual params"). The
   cdac's nand2_2 and inv_2 gates, also used by clkgen with m, stopped the
   converter's decks.
   Fix: the cdac's gates are made of its own devices, and cells that clkgen
   places with m appear in no other block.

logic: comparator activity reached the gated search
   Cause: with only the search's clock gated, the comparator inputs still
   toggled the search's combinational logic in conversion.
   Fix: the decisions are ANDed with cal before they reach the search. The
   gate-level run of the logic in conversion then toggles only the encoder's
   adder cells and its six output flops.

logic power: activity on port pins only
   Cause: OpenSTA's read_vcd matches pin paths only, so the first gate-level
   power figure (2.27 mW) annotated only the 113 port pins and took default
   activity for the rest.
   Fix: the netlist is written with plain generated names, the cells' pins
   are dumped, and the power script fails if any pin has no activity.

Converter at typical: sine error 12 LSB (attempt 2 of conversion_typical)
   Cause: with the light comparator the residue gain reached 0.744 (core)
   and 0.752 (fine deck), but valid still waited for the SR latch and the
   coarse deadline was longer in calibration, so the first sine samples lost
   coarse decisions and the levels just above each coarse threshold came out
   one or two codes low: worst sine error 12 LSB, static error 2 LSB, 9
   missing codes (converter at typical in the work tree before commit
   6162236, 2026-12-20; CPU search 2641 s, levels 2181 s, sine 1111 s).
   Fix: fired and one coarse deadline in both modes (the entries above).

Converter at typical: conversion_typical met (attempt 3)
   Result: worst sine code error 1 LSB over 33 samples, worst static error
   1 LSB, residue gain 0.7465 in the core and 0.7524 in the fine deck, trim
   codes c1 to c7 38 32 27 23 19 15 11 and f1 to f7 36 35 34 33 32 30 29
   (``signoff sim signoff/adc6.toml converter --corner typical`` at commit
   6162236, 2026-12-20).

Converter: one code missing above each coarse threshold
   Seen: 7 missing codes (8, 16, 24, 33, 42, 50, 58) in the same run. Below
   0 V the level 6.25 mV above a coarse threshold reads as the segment
   below (the coarse threshold sits 6 to 12 mV high); above 0 V fine 1
   reads 0 at 18.7 mV into segments 4 to 7 (about 6 mV high), while in
   segment 3 it fires at a residue 0.6 mV lower. The residue itself is
   within 1.1 mV of G (vin - (100 k - 350 mV)) in segments 3 to 5 at the
   fine strobe. Rerunning the chunk of codes 32 to 47 in descending order
   (the run's own deck and stimulus files, levels reversed) gave the same
   codes except at 6.24 mV, where coarse 4 fired after a fired conversion
   and not after one that did not: coarse 4's threshold sits inside a
   one-cycle memory band of the comparator.
   Likely causes, not yet separated: the coarse comparators' input-referred
   trim step, which the coarse attenuation at the moment of decision (0.20
   at clkc's 10% point, 0.52 at its 50% point) makes two to five times the
   1.88 mV step at the gates; loads and reference disturbance that the lean
   coarse decks lack (one slice, no cdac, no decoupling); and the
   comparator's memory of its last decision.
   Status: missing_codes stays in signoff/pending with 7 codes at typical,
   after three recorded attempts (35, 9, 7).

Converter: xtrtol
   The chunk of codes 32 to 47 was rerun from the same run's files with
   ``set xtrtol=1`` in place of 7: the same 16 codes and residues within
   0.06 mV at the fine strobes, at 679 s of CPU against 337 s for the
   descending-order rerun of the same length with xtrtol = 7 (2026-12-20). The converter decks keep 7.

Converter at fast with lean search decks
   Result: static error 1 LSB, 9 missing codes (8, 16, 25, 33, 41, 49, 55,
   57, 60), DC inputs near coarse thresholds 4 and 7 within 1 LSB, residue
   gain 0.7243 in the core and 0.7443 in the fine deck, coarse attenuation
   0.405, 4027 s of CPU (search 2145 s, levels 1884 s). Work tree based on
   commit 5e4f805 with the converter's DC inputs added,
   ``signoff sim signoff/adc6.toml converter --corner fast``, 2026-12-20.

Search decks that lacked the core's loads
   Seen: the lean coarse decks (one slice with the sampler, ladder, mux and
   clkgen) found codes that put the coarse thresholds 6 to 12 mV away from
   their targets in the core. Coarse 1 searched on adc6_core with every
   other comparator at a fixed code found code 33 against the lean deck's
   38, and coarse 7 found 13 against 11 (decks of adc6_core with one
   sar_trim unit in d_cosim, typical, scratch runs of 2026-12-20).
   Cause: with code 38 held, coarse 1 fired from -292.4 mV on adc6_core and
   from -297.7 mV in the lean deck (levels 2.5 mV apart, ascending). On
   adc6_core the reference span at the coarse strobe was 382 mV against
   398 mV in the lean deck, because the bottom plates of seven slices and
   the cdac draw their charge from the 10 pF decoupling as cnv rises, and
   clkgen's heavier loads moved the strobe from 74 to 94 ps after cnv. The
   comparator decides while its gates still move: at the threshold input
   the gate difference is about -50 mV at the strobe and -10 mV 150 ps
   later, with the bottom plates 0.1 V short of the references at clkc's
   50% point. Its threshold therefore depends on the reference impedance,
   on clkgen's timing and on the simulator's time step (a search deck with
   xtrtol = 14 found codes up to 5 steps away).
   Fix: the converter finds its codes on adc6_core itself
   (benches/core_search.sp), in two decks run at once: the coarse
   comparators in sequence as at power-up, and the fine ones in sequence
   with coarse 1 to 4 held at code 0 and 5 to 7 at code 63.
   Still open: the coarse strobe comes before the bottom plates settle. A
   later strobe or stronger coarse reference switches would make each
   threshold independent of the loads around it, and is the proposed fix
   for missing_codes and threshold_error.

Neighbours' codes move a comparator's threshold
   Seen: four decks of adc6_core splitting the core's own sequence (coarse
   1 to 4; coarse 5 to 7 with coarse 1 to 4 at code 32; fine 1 to 4; fine
   5 to 7 with fine 1 to 4 at code 0) found coarse codes 31 27 21 17 18 16
   13 and fine codes 36 35 34 33 29 28 27, where the core's own serial
   search found 32 27 21 17 17 14 13 and 36 35 34 33 32 30 29. The
   converter then missed 8 codes (5, 13, 21, 30, 33, 42, 51, 58), with
   fine 6 and 7 low in segments 0 to 3 (converter at typical, work tree
   based on commit 5e4f805, 2026-12-20; CPU search 2622 s, levels 1964 s,
   sine 902 s).
   Cause: a comparator that decides late sees the kickback of those that
   decide earlier on the shared residue and references. Fine 1 to 4 at code
   0 fire long before fine 5 to 7 decide, and coarse 1 to 4 at code 32 sit
   elsewhere than trimmed, so the searched comparator trims against
   conditions that conversion does not have.
   Fix: no split of the sequence that changes what a comparator's
   neighbours hold while it is searched.

The core's own search (make converter-full)
   Result: the core's serial search of all fourteen comparators on
   adc6_core at typical raised cal_done at 940.27 ns, 188 cycles after the
   reset release, with codes c1 to c7 32 27 21 17 17 14 13 and f1 to f7 36
   35 34 33 32 30 29. The fine codes equal those that the whole-fine-section
   deck found; the coarse codes differ from the lean decks' by up to 6
   steps. From these codes the core gave a worst sine error of 1 LSB,
   static error 1 LSB, 5 missing codes (31, 33, 42, 50, 58), DC inputs near
   coarse thresholds 4 and 7 within 1 LSB and a residue gain of 0.7519.
   The search took 3210 s of CPU for 198 cycles (16.2 s a cycle), the levels
   2037 s and the sine 881 s, 1 h 27 min of wall time on two cores
   (``make converter-full`` in a copy of the work tree based on commit
   5e4f805, with the trim lines driven through kit inverters in the deck's
   first form, 2026-12-20).
   Remaining errors: fine 1 and 2 fire late in segments 4 to 7 (codes 33,
   41, 42, 49, 50, 57, 58 read one low), and coarse 4 fires at -6.25 mV
   after a conversion at -18.75 mV. In calibration the fine comparators
   above the one searched are parked at code 63 and decide at once, while
   in conversion the next one sits 12.5 mV away and decides late, so the
   searched comparator's threshold moves between the two modes.

Crossed corners
   Each block's shortest bench at the crossings of the specification's
   ranges that the locked corners leave out (``make crossed``,
   benches/crossed.toml, 2026-12-20; trim and settle from the work tree
   with the trim bench's longer search, standby from commit 5e4f805; clkgen
   in its own entry):

   ================================ ============ ========= ========== ========
   crossing                         trim_range   trim_step settle     standby
                                    (mV)         (mV)      (mV)       (uA)
   ================================ ============ ========= ========== ========
   ss, 1.08 V, 125 C, wcs passives  52.98        1.92      0.345      0.032
   ff, 1.32 V, -40 C, bcs passives  54.40        1.98      0.0123     0.024
   ss, 1.08 V, -40 C, bcs passives  43.45        1.55      0.118      0.0008
   ff, 1.32 V, 125 C, wcs passives  63.58        2.33      0.0925     0.338
   ================================ ============ ========= ========== ========

   clkgen at the same crossings, with the revised clkgen below: track window
   1.738, 3.580, 1.752 and 3.414 ns and done_to_track 0.702, 0.320, 0.702 and
   0.349 ns, in the order of the table (scratch configuration of the same
   corners, one run each).

   Every figure meets its row. The trim bench's search first stopped after
   five rounds at ss and 125 C and at ff and -40 C, whose first guesses are
   poorer, with a bracket of 1.7 mV. It now goes on while a bracket is open,
   up to ten rounds, which leaves the locked corners unchanged. The settle
   bench gave 12.3 uV at ff and -40 C, which signoff reads as a figure
   missing its unit's prefix, so the bench lists error_mv as printed.

clkgen: track window short at the slow corner
   Seen: track_window 1.42 ns and done_to_track 0.98 ns
   (``signoff sim signoff/adc6.toml clkgen --corner slow``, clkgen and bench as
   committed at 5e4f805). The deadline cycle spent 0.67 ns from clk to clkc, 0.96 ns
   in the coarse deadline, 0.19 ns from the window to kl, 0.59 ns from kl to clkf,
   0.94 ns in the fine deadline and 0.43 ns from end_pos to the track switches. The
   done tree took 0.53 ns, 0.25 ns of it in one nor2 rise.
   Fix: the entries below. Final figures at slow: 1.72 ns and 0.71 ns.

clkgen bench: comparator stand-ins stronger than the comparator
   Cause: the bench drove cv, co and fv from kit inv_1 and nand2_1 gates. The
   comparator's valid gate has 0.6/0.2 um pmos and its fired inverter 0.45 um, and
   the clock pins in the bench had a 0.26 um tail, 20 bank resets and no wiring.
   Fix: the stand-ins use the comparator's own valid and fired devices, the clock
   pins are the comparator's devices, and the 51 fF of clk wiring each comes from the
   extraction of the drawn cmp. The committed clkgen then failed the bench at slow:
   coarse 3 (fired at clkc + 0.6 ns) was lost, "error: k3 wrong in the cycle of
   edge 1", because the buf_2 on each valid and the 0.3 ns valid edge pushed the set
   past the window.

clkgen: capture on valid
   Cause: the set gate waited for a buffered valid, which with the comparator's valid
   gate accepted fired outputs only up to about 0.65 ns after clkc at slow.
   Fix: the latch is set by co alone. fired is low through reset and rises only on a
   fired decision (largest excursion of a not-fired decision: 0.02 V at slow, 0.38 V
   unloaded and 0.31 V on the latch at fast, scratch comparator deck). The bench's
   stale-co case, which only the comparator's old SR output could produce, is gone.

clkgen: o21ai and a22oi end-of-conversion trees
   Tried: end_pos as an o21ai of the two nand4 groups (done_to_track 0.89 ns at slow),
   and end_n as an a22oi of the inverted groups beside an o21ai for kl and run
   (0.97 ns). A kit nand4 driving 18 to 22 um of gate from the comparator's valid took
   0.33 to 0.37 ns.
   Fix: a done tree of own devices skewed toward the rising valids, 2.4 um on each
   valid pin, end_pos with 14 um pmos, and end_n for idle_t alone: 0.36 ns from the
   last fine valid to end_pos.

clkgen: long-channel delay cells at ss and 125 C
   Seen: track_window 1.5994 ns at ss, 1.08 V, 125 C (scratch configuration,
   ``--at temp=125``), against 1.82 ns at slow. The dlygate4sd3 deadlines grew by
   0.12 to 0.14 ns hot, while the comparator's 1 mV decision fell from 0.99 to 0.79 ns.
   Fix: both deadlines are chains of dlygate4sd1 and buffers; the window at ss and
   125 C is now 0.02 ns wider than the cold one.

clkgen: kl before the latest accepted decision
   Tried: the window closing 0.27 ns after kl, to accept decisions up to 0.9 ns.
   Seen: in a scratch deck of the real cdac and seven fine slices at slow, k changed
   0.1 to 0.2 ns after kl, the units moved twice, and the residue was 20 mV off at clkf.
   Fix: kl rises as the window closes, and a latch of own devices (kb low on co and
   window, k its inverter) brings co to k in 0.22 ns instead of 0.40 ns, so a fired
   output up to 0.82 ns after clkc is latched and settled within 0.05 ns of kl.

clkgen: cdac break before make after the faster track path
   Seen: with the kit nor2_2 for kl, the cdac's reference switches opened only 0.058 ns
   (slow) and 0.034 ns (fast) before its track switches closed, against 0.14 and
   0.07 ns before (scratch cdac deck, gate thresholds of each switch).
   Fix: kl with 24 um nmos on end_pos: 0.112 to 0.119 ns at slow, 0.062 ns at fast.

clkgen: strobes with the drawn comparator's clock wiring
   Seen: the extracted 51 fF of clk wiring a comparator brought clkc and clkf to about
   600 fF and the track window at slow from 1.83 to 1.65 ns.
   Fix: inv_16 before the clkc driver, clkc and clkf drivers at inv_16 m=3 and the
   strobe nand at m=6: 1.72 ns.

clkgen: shorter residue and fine deadline chains
   Tried: one buf_1 less between kl and clkf. It gave 0.52 ns with the schematic
   comparator's clock load, and the residue was 4 to 6 mV off at clkf. Tried: the
   fine deadline as dlygate4sd1 and buf_1. The bench's done case then lost to the
   deadline at slow, and at typical the top plates closed 0.54 ns after clkf, the
   comparator's 1 mV decision time there.
   Fix: both chains kept at their longer form.

cdac residue at the slow corner (open)
   Seen: with every coarse decision latched before kl, three units to vrefp and four
   to vrefn, the residue came within 0.25 LSB (2.3 mV) only 0.79 ns after kl at slow
   and was 7 mV off at clkf, 0.61 ns after kl (scratch cdac deck). A unit going to
   vrefn settles last: its nmos switch at 0.4 V has 0.68 V of gate drive at 1.08 V.
   kl to clkf is the same chain as before. Making it 0.79 ns would take 0.18 ns from
   the track window at slow.
   Status: open, for the cdac.

cmp layout: offset from clock coupling on one latch node
   Cause: the first drawing ran the clock line of the resets in the latch
   gap next to the latn line only (clk to latn 0.63 fF, to latp about
   0.2 fF), and the clock spine of the array ran on one side only, along
   the p scaling plate (clk to dp 0.91 fF, to dn 0.75 fF). The threshold
   at code 32 of the extracted comparator lay beyond +10 mV at the fast
   corner (cmp_decision.sp through a scratch copy of cmp.toml, searched
   within +-10 mV), against 1.03 mV for the schematic.
   Fix: the clock line runs between the latp and latn lines, and the
   clock columns and spines are drawn on both sides, inside the supply
   spines. Clock coupling is now 0.60/0.61 fF to latn/latp and
   0.67/0.68 fF to dp/dn.

cmp layout: first fault left two ports on one net
   Cause: the valid label dropped on the fired wire shorts two ports, and
   signoff refuses the extraction ("the ports valid and fired are
   shorted"), so the row gives no value, which is no catch.
   Fix: the fault drops the label on the middle strip of the valid nand's
   n pair instead (tests/faults/cmp_valid_label_on_stack.patch).

cmp layout: trim gain halved by the wiring of the drawn banks
   Cause: on the extracted netlist the threshold at code 0 was -28.6 mV at
   the fast corner against -69.0 mV for the schematic, and -70.6 mV for the
   same extraction with its wiring capacitors removed (own threshold
   search, code 0, scratch decks). Removing groups of wiring capacitors
   from that netlist gave -40.8 mV without those of the switched bottom
   plates (about 0.5 fF a unit to the supplies, clock and trim lines),
   -35.1 mV without those of the bank nodes (3.5 to 4 fF each, mostly the
   topmetal1 plate to the substrate) and -34.3 mV without those of the
   drain nodes (7 fF each to the supplies and clock).
   Tried: unit pitch from 2.6 x 4.6 um to 3.2 x 7.0 um with every plate
   over bare substrate and away from the tracks, dummy rows removed, the
   far end dummy of each row shorted to vdd on its own topmetal1, the
   supply feed of the fixed loads moved away from the drain feed. Plate
   to plate coupling fell from 0.52 to 0.19 fF and the bank nodes from
   about 8.4 to 6.9 fF, but the threshold at code 0 only moved to
   -28.4 mV at fast and -21.5 mV at slow.
   Result: on the extracted comparator trim_range is 22.3 mV at slow
   (``signoff sim signoff/adc6.toml trim --corner slow``), 24.8 mV at
   typical and 28.6 mV at fast, and trim_step 1.64, 2.09 and 2.70 mV,
   against 44.2, 52.0 and 63.3 mV and 1.63, 1.88 and 2.27 mV on the
   schematic with its estimated wire loads. Typical and fast come from a
   scratch copy of the trim bench that allows twenty search rounds: the
   bench itself stops after ten with slot 2 (typical) or slot 0 (fast)
   still 0.23 or 0.151 mV wide. The
   largest steps are the carries 31 to 32, 15 to 16 and 47 to 48 (2.70,
   2.47 and 2.24 mV at fast against 0.78 mV for a plain step), so an lsb
   unit is now worth about 1/10.4 of an msb unit instead of 1/8.
   Scaling every capacitor of the extracted netlist by 2 (units, scaling
   capacitors and fixed loads, wiring unchanged) moved the threshold at
   code 0 at slow from -21.5 to -36.1 mV but the decision time at slow
   from 0.776 to 0.921 ns (cmp_decision.sp), so the bank cannot simply be
   made stronger. Still open.

cmp layout: drc while drawing
   Met: metal1 area of the nand's inner strip, metal2 area of lone via
   pads, metal1 notch between an ntap and the supply via, metal2 notch
   between two close via pads, topmetal1 necks of 0.82 um where a row
   strip met a capacitor plate, and a topmetal1 notch beside the low
   scaling capacitor. Each was mended in layout/cmp.py.

cmp layout: decision time on the extracted comparator
   Result: 0.776 ns at slow, 0.540 ns at typical and 0.414 ns at fast for
   inputs 1 mV either side of the threshold at code 32
   (``signoff run signoff/cmp.toml``), against 0.688 ns at slow on the
   schematic without wire loads. The threshold at code 32 is 2.14, 2.71
   and 2.76 mV (slow, typical, fast) against 0.28 mV at slow and 1.03 mV
   at fast on the schematic.

cmp layout: not taken into adc6.toml yet
   With its extracted trim range of 22 to 29 mV, the drawn comparator could
   not trim the coarse comparators' offsets in the converter (the search
   found codes from 13 to 36 with the schematic's range), so adc6.toml keeps
   simulating the schematic comparator and judges trim_range and trim_step on
   it. cmp.spice carries no wire loads, because the extraction brings them,
   and the slices and the trim bench add the comparator's estimated pin
   wiring until the layout is taken in. signoff/cmp.toml signs off the drawn
   cell alone (DRC, LVS, extraction and decision_time).

Converter with the revised clkgen
   Result at typical: worst sine error 1 LSB, static error 1 LSB, 4 missing
   codes (33, 42, 51, 59), DC inputs near coarse thresholds 4 and 7 within
   1 LSB, residue gain 0.7527, codes c1 to c7 43 40 35 30 24 19 17 and f1
   to f7 36 35 34 33 32 30 29; CPU search 2249 s, levels 1735 s, sine 759 s.
   At slow: static error 1 LSB, 8 missing codes (4, 9, 16, 18, 37, 47, 55,
   61), 2 LSB at 299.96 mV, the first sample after the input stepped from
   0 V, residue gain 0.7295, codes 62 57 40 32 22 5 0 and 33 33 32 32 31 30
   30; CPU search 2335 s, levels 1742 s (``signoff sim signoff/adc6.toml
   converter --corner C`` in a copy of the work tree that became this
   revision, 2026-12-20, on a machine loaded with other runs). Before the
   revision, with the same search decks, typical gave 4 missing codes (33,
   42, 50, 58) from codes 31 27 21 17 17 13 13 and the same fine codes.
   Seen: the new clkgen moved the coarse strobe 0.1 ns nearer cnv, and the
   coarse codes moved by up to 12 steps at typical. At slow coarse 1 and 7
   end at codes 62 and 0: the coarse thresholds are drawn towards 0 V by
   about the whole trim range, because the comparators decide on bottom
   plates still far from the references. Coarse attenuation at clkc's 10%
   point fell to 0.06 at typical and 0.12 at slow.
   Status: missing_codes and near_thresholds (slow) in signoff/pending. The
   coarse strobe's timing against the bottom plates' settling is the next
   design step.

Search bench
   Built: benches/search.py runs one deck of the seven coarse channels (each
   with its own input, references with the core's 10 pF decoupling, ladder,
   sampler, mux switches and slice, on one clkgen) and one deck of the whole
   fine section, and after each comparator's search bisects its threshold
   on the input in the same run, with cal low. Every trial follows a
   conversion at an input fixed for that comparator, so the comparator's
   previous decision is always the same (benches/cosim/threshold_probe.sv).
   Result (typical, mismatch sample 1, the circuits of commit 4cd633c):
   coarse errors -0.09 to +0.66 mV, fine errors -0.82 to above +6.33 mV,
   threshold_error 6.33 mV at fine 1; fast 6.06 mV at fine 1 with coarse
   within 1.7 mV; at slow the coarse errors stay within 3.11 mV but no fine
   comparator fired, because at the fine strobe the fine deck's residue was
   about 0.75 (vin - 258 mV) in place of 0.75 (vin - 50 mV). The slow and
   fast figures come from the same functions on decks run through
   decks.fine_search, whose runs stopped one edge early (fixed since).
   CPU: 456 s for the coarse deck and 1204 s for the fine deck at typical,
   about 1,660 s a sample, so 6 samples at 3 corners come to about 480
   CPU-minutes and the bench runs outside CI.
   Memory: with a preset conversion above in place of below each trial, the
   coarse thresholds after a fired conversion sat 0 to 0.9 mV lower.
   Settings compared on a 10-cycle copy of the lean coarse deck at typical:
   itl4 = 30 changed nothing (the rejected time points are truncation-error
   ones); method = trap saved 27% of the iterations but the trim lines rang
   to 1.211 V; reltol = 2e-3 saved 24% and was not taken further;
   xtrtol = 14 on the whole coarse deck moved the codes by up to 5 steps.
   The decks keep xtrtol = 7. They need ``.option rshunt=1e12`` and gmin
   stepping before source stepping, without which the operating point
   stops at a singular rppd node of the ladder at slow.
   Still open: fine 1 to 3 sit 3 to 6 mV high at typical and fast, with the
   residue the same in calibration and conversion; the candidates (the
   parked fine comparators above the one searched, the fine deadline that
   cal lengthens, memory, Cbi on the drain node) are not separated. The
   fine deck at slow does not take k = 4 by the fine strobe.

Converter with the drawn comparator: decisions after the coarse window
   Seen: with cmp's layout taken into adc6.toml, so that all fourteen slices
   carry the extraction of the drawing of 2026-12-20, the converter at
   typical (``signoff sim signoff/adc6.toml converter --corner typical`` in a
   copy of the work tree, 2026-12-21) found coarse codes 24 15 3 0 0 0 0,
   and its second level chunk stopped at a NaN operating point. The capture
   bench (benches/capture.py, new) put coarse_capture at 22.7 mV at typical,
   73.7 mV at fast and 1.75 mV at slow. At fast the fired outputs rose
   0.38 ns after clkc for 150 mV of overdrive and 0.46 ns for 30 mV, while
   the window closed 0.45 ns after clkc, so the integration phase, not
   regeneration, set the margin.
   Cause: the decision bench on the same extraction gave 0.540 ns at typical
   and 0.414 ns at fast, against a coarse deadline of 0.634 and 0.468 ns,
   and inside a slice the top plates' common mode drops with the pair's
   kickback. With the common mode 60 and 120 mV below vcm the decision
   bench at fast took 0.504 and 0.654 ns.
   Tried: one stage of the coarse deadline as an rppd of 0.5 by 16 um into
   a 5 by 5 um cap_cmim between two inverters. The window grew to 0.84,
   1.30 and 0.63 ns (typical, slow, fast), coarse_capture at fast fell to
   1.77 mV, and track_window at slow fell to 1.43 ns. Rejected.
   Tried: vcm from rsil of 280 um instead of 620 um (0.78, 0.75 and 0.74 V
   at slow, typical and fast). The decision took 0.621, 0.352 and 0.255 ns
   with the redrawn bank, and coarse_capture with the old bank was 1.25 mV
   at typical and 2.27 mV at fast. The trim banks' carries then turned
   negative at every corner (down to -1.41 mV at slow, -0.52 mV at
   typical), and the largest step at fast was 2.63 mV. With 350 and 420 um
   the slow corner still had carries of -0.85 and -0.46 mV.
   Fix: rsil of 150 um in series with rhigh of 2.6 um, whose negative
   temperature coefficient raises vcm only when hot: 0.68, 0.68 and 0.72 V,
   and a decision of 0.776, 0.426 and 0.265 ns (``signoff run
   signoff/cmp.toml``, 2026-12-21).
   Result (``signoff run signoff/adc6.toml`` in the work tree that became
   commit 9763d51, with the wider reference switches below): static_levels 1 LSB
   at every corner and the sine within 1 LSB at typical, coarse codes
   inside the trim range at every corner, coarse_capture 3.75 mV at fast
   and 4.91 and 3.25 mV at typical and slow (``signoff sim`` of commit 9763d51), missing_codes 3, 6 and 7, near_thresholds 2 LSB at slow. The
   trim bank at fast falls 0.012 mV from code 39 to 40 and has a 2.56 mV
   step, because its lsb group grows against bit 3 with vcm.
   Status: coarse_capture at every corner and the trim rows at fast are
   open. In the three attempts above, more pair current bought capture
   margin and cost the trim bank's carries.

Coarse thresholds: bottom plates short of the references at the decision
   Seen: in the capture bench at slow, with vcm from 280 um of rsil and the
   old bank, the own thresholds at code 32 of coarse 1 and 7 were -362 and
   +369 mV, 62 and 69 mV outside their taps, and those of coarse 2 and 6
   -266 and +274 mV. The error grew with the distance from 0 V, as an
   unsettled fraction of the reference step would.
   Cause: the reference switches (1.2 um of pmos and 0.6 um of nmos a unit)
   have 0.2 to 0.3 V of overdrive at the slow corner, and clkc rose 0.16 ns
   after cnv.
   Fix: 3 and 1.5 um a unit. Coarse 1 and 7 moved to -329 and +336 mV, and
   clk to clkc at slow grew from 0.728 to 0.764 ns, with track_window still
   1.662 ns (``signoff sim signoff/adc6.toml clkgen --corner slow``).

cmp layout: bank redrawn against its extraction
   Tried: tail of 12 um in six fingers and bank units of 1.45 um with the
   scaling capacitors and fixed loads scaled alike. The tail saved about
   90 ps at slow, but the larger units gave most of it back through the
   drain nodes (0.756 ns against 0.776 ns), and the trim at typical fell
   0.07 mV from code 39 to 40. The 1.45 um unit at bit 3 was worth 1 mV
   less than half of bit 4 at slow, because a unit left open still counts as
   its series combination with the wiring on its bottom plate, and bit 3's
   single unit carries the most wiring per unit.
   Tried: latch nmos of 2 um in two fingers (slower when drawn, 734 against
   726 ps on the +1 mV side at slow, through the extra junction and metal2
   on the drain node), the small scaling capacitor at 4.27 um (MIM.e and
   TM1.b), the valid nand's pmos at 1.8 um and its nmos at 0.6 um (both
   slower), a larger n-side half unit (0.5 mV of centring at slow, and more
   than 1.79 um does not fit the pitch). Halving the drain nodes' wiring
   to vss in the netlist saved only 14 ps at slow.
   Fix: units of 1.6 um, the bit-3 unit at 1.68 um, the fixed load at
   4.42 um and the valid nand's pmos at 1.2 um, with the tail at 12 um. With
   vcm from 620 um of rsil the extracted trim range was 40.0, 44.7 and
   52.5 mV and the largest step 1.62, 2.04 and 2.10 mV (slow, typical,
   fast), with the smallest carry 0.11 mV at slow. The drawn cell has
   3041 um2 and 208.6 fF of wiring.

Converter operating point with the extracted comparator
   Seen: a level chunk at typical stopped with "Timestep too small" at its
   first time point, after source stepping straight away had ended at an
   operating point with NaN branch currents.
   Fix: gmin stepping before source stepping at every corner, as at slow.

Capture bench
   Built: the seven coarse channels of the search bench (benches/coarse_channel.sp,
   now shared with benches/coarse_search.sp) on one clkgen, every trim at
   code 32 and cal low. Each trial level follows a preset conversion 140 mV
   below the nominal threshold. A grid of 30 mV steps brackets each
   comparator's own threshold (its fired output late in the strobe) and its
   capture threshold (k after kl), and three finer grids close both to
   0.5 mV. The seven comparators are near their thresholds in the same
   conversion, so the window closes on coarse_late, as it does in the
   converter when one comparator is near its threshold and the others
   have decided. CPU: 880 to 1120 s a corner.

Capture bench: brackets wider than its tolerance
   Seen: in the signoff run of the work tree that became commit 9763d51 the
   capture bench stopped at typical
   ("c1: capture bracket of 0.713 mV is wider than 0.600 mV") and at slow
   (0.697 mV), because the inputs read at the pins carry the kickback drop
   across the 100 ohm, which the 12 um tail made larger.
   Fix: the tolerance is 0.3 mV over the 0.5 mV step, in commit 9763d51.

CI over its CPU bound with the extracted comparator
   Seen: CI's run of commit 9763d51 took 495 CPU-minutes, over the bound of
   480. Magic writes every finger of a drawn transistor as a device of its
   own, so the extracted comparator had 99 transistors where its schematic
   has 50 instances (the 12 um tail alone is six), and each costs a PSP
   evaluation at every Newton iteration in fourteen slices.
   Fix: layout/merge.py folds fingers with the same terminals, model, width
   and length into one instance with m, at the fingers' average diffusion
   area and perimeter, and drops the drawn dummies (MIM units and
   transistors with every terminal on one net). ``make layout`` writes the
   folded netlist from ``signoff extract`` (which writes nothing for a
   layout that does not match its schematic), and both configurations sign
   off on it through the cell's extracted key: 94 devices and 24 ports
   match, with the same 208.6 fF of wiring. The planted comparator fault is
   therefore refused by ``make layout`` itself. A deck of one 6-finger
   device against one instance with m = 6 gave the same drain current and
   admittance to ten digits. The power bench at typical took 251 s of CPU
   against 499 s, with the same 3.3346 mW, and the converter at typical
   4,686 s against 8,812 s in CI, with the same figures (sine 1 LSB,
   static 1 LSB, 3 missing codes) and codes within one step (c6 and c7 at
   33 and 41 against 32 and 40). ``signoff sim``, 2026-12-21.
   Seen on the way: decision_time at slow read 0.749 ns on the folded
   netlist and 0.776 ns on Magic's, but also 0.751 ns on Magic's netlist
   with its device lines in reverse order. The decision bench bisects the
   threshold before it applies 1 mV either side, and the order of the
   matrix alone moved that threshold by 0.27 mV at slow (1.865 against
   1.592 mV), so the figure carries about 30 ps of numerical spread there.

Coarse capture: a faster k latch and a deadline that stays flat over corners
   Seen: coarse_capture 4.91, 3.25 and 3.75 mV at typical, slow and fast
   against 2 mV. In the capture bench's waves a decision was still
   captured if its fired output crossed mid-supply by about 565, 887 and
   431 ps after clkc, while 1.75 mV of overdrive fired at about 618, 943
   and 454 ps at the worst channels. From co at mid-supply to the closing
   window the latch needed about 75, 135 and 40 ps.
   Tried (clkgen bench deck with variant netlists, co to k at slow against
   250 ps): set devices of 3 um on co and 6 um on window with a smaller k
   inverter (243 ps), 2 and 6 um (253 ps), 6 and 12 um (236 ps), 4 and
   12 um (233 ps), 4 and 8 um with inv_2 for k (256 ps). 4 and 8 um alone
   gave 231 ps but closed the window 10 to 21 ps later against kl, and a
   nor3 m=6 window gate behind a buf_1 closed it 46 to 76 ps after kl. In
   the deadline, rsil of 43 um into a 3.6 um cap_cmim added 54, 76 and
   44 ps to kl and cut track_window at slow to 1.586 ns; rsil of 86 um
   alone left track_window at 1.602 ns. Smaller top-plate drivers gained
   track window at slow but opened the top plates only 10 ps before the
   track switches.
   Fix: set devices of 4 um on co and 8 um on window (co to k 0.21 ns at
   slow), the window gate at m = 6 behind a buf_2, and 1 kohm of rsil
   (0.5 by 72 um) between the deadline's buf_4 and coarse_dead. rsil's
   resistance rises with temperature as the gates speed up, so it adds 45
   to 50 ps at every corner, where a gate of the same delay at typical
   would add about 1.6 times as much at slow. With the bank before the
   entry below: coarse_capture 1.36, 1.77 and 0.75 mV, track_window 2.822,
   1.612 and 3.361 ns, done_to_track 0.472, 0.705 and 0.348 ns (typical,
   slow, fast; ``signoff sim`` of the clkgen and capture benches in a copy
   of the work tree, Magic's unfolded extraction, 2026-12-21).

cmp bank: carries that fell at fast
   Seen: at fast the extracted bank fell 0.012 mV from code 39 to 40 and
   stepped 2.56 mV from 35 to 36. Edits of the extracted netlist at fast
   showed that the carries moved together with the lsb weight, and that
   the coupling of bit 2's bottom plates to bit 5's in the next row (0.25
   fF) and of bit 1's to bit 4's (0.11 fF) made one bit's weight depend on
   whether the other was open: moving those couplings to vdd cut the step
   from 35 to 36 from 2.39 to 2.11 mV.
   Tried (trim bench or a 27-code copy of it): fixed load 4.6 um alone
   (step from 31 to 32 2.76 mV at fast); 4.6 um with bit 5 at 1.595 or
   1.59 um (steps of 2.455 and 2.39 mV, decision about 5 ps slower); small
   scaling capacitor 4.08 um (2.45 mV step); 3.9 um with the fixed load at
   4.05 um (lsb group too heavy, smallest carry 0.38 mV); 4.06 um with bit
   0 at 1.64 um (met, 0.7707 ns at slow); 3.85 um (met, but a 2.385 mV step
   at fast); full-width Metal5 strips (lsb group too light, 2.457 mV).
   A fixed 0.19 um topmetal1 join left a TM1.b notch at every capacitor
   size but 4.16 um.
   Fix: small scaling capacitor 3.885 um and fixed load 4.05 um, bit 0
   unit 1.64 um, bit 5 units 1.59 um, Metal5 strips on vdd between facing
   rows of plates that stop short of each row's drain feed, and the join
   drawn flush with the kit's own plate inset. Trim range 48.33, 39.97 and
   62.25 mV, largest step 1.95, 1.44 and 2.25 mV, smallest carry 0.86,
   0.70 and 0.97 mV (typical, slow, fast), decision 0.421, 0.761 and
   0.260 ns on Magic's unfolded extraction; 3042.6 um2 and 212.9 fF of
   wiring (``signoff sim`` of the trim bench and ``signoff run
   signoff/cmp.toml`` in a copy of the work tree, 2026-12-21).

Coarse capture at slow: one step over after the bank redraw
   Seen: with the clkgen and bank entries above and the folded extraction,
   coarse_capture was 1.33, 2.20 and 0.75 mV at typical, slow and fast
   (coarse 4 at slow, one 0.5 mV grid step above the rest), with
   track_window 1.612 ns at slow (``signoff run signoff/adc6.toml`` in a
   copy of the work tree, 2026-12-21).
   Fix: the top-plate gates at m = 16 and 12 instead of 24 and 16, so top
   falls 25 ps later after clk (still 0.15 ns before trk at slow), and the
   rsil of the coarse deadline at 100 um. The coarse deadline grew by 23 to
   25 ps at every corner and track_window at slow went to 1.615 ns;
   coarse_capture became 1.29, 1.50 and 0.77 mV (run below).

Capture bench: a level that fired in one deck and not in another
   Seen: with the change above the capture bench stopped at typical ("c1:
   decisions out of order: fired at -0.289645 V, quiet at -0.289645 V"),
   and at ff, 1.32 V and -40 C before it (c5, 1 uV apart). A level repeated
   as a filler lay on the comparator's own threshold, where the decision
   rests on the simulator's time steps; the decision bench showed the same
   spread (0.27 mV at slow for the order of the device lines).
   Fix: decisions that disagree within one finest step (0.5 mV) mark the
   band that holds the own threshold, whose middle is taken
   (measure.search.bracket with a spread); wider disorder still stops the bench.

Converter with the drawn comparator, the folded extraction and the new clkgen
   Result: static_levels 1, 1 and 0 LSB (typical, slow, fast), the sine
   within 1 LSB at typical, near_thresholds 1, 3 and 1 LSB, missing codes
   4, 7 and 0, residue gain 0.740, 0.740 and 0.724, every trim code inside
   its range (``signoff run signoff/adc6.toml`` in the work tree of this
   revision, 2026-12-21). At typical codes 33, 41, 49 and 57 read one low
   (fine 1 late in segments 4 to 7). At slow every level below mid-scale
   reads one code high and every level above it one low, and 299.96 mV,
   the first sample after the input steps from 0 V, gives code 52 for 55.
   The fine comparators are trimmed in segment 4, where the cdac moves
   least, and at slow its residue is still settling at clkf in the other
   segments. Not mended.

Crossed corners with the drawn comparator
   Each block's shortest bench at the four crossings, with the circuits of
   this revision (``signoff sim benches/crossed.toml``, 2026-12-21; settle
   and standby unchanged from the table above, 0.345, 0.0123, 0.118 and
   0.0925 mV and 0.032, 0.024, 0.0008 and 0.338 uA):

   ================================ ========== ========= ======= ======= ========
   crossing                         trim_range trim_step track   done to coarse
                                    (mV)       (mV)      window  track   capture
                                                         (ns)    (ns)    (mV)
   ================================ ========== ========= ======= ======= ========
   ss, 1.08 V, 125 C, wcs passives  51.27      1.89      1.609   0.703   1.00
   ff, 1.32 V, -40 C, bcs passives  47.96      1.73      3.501   0.320   1.00
   ss, 1.08 V, -40 C, bcs passives  37.82      1.39      1.664   0.703   1.22
   ff, 1.32 V, 125 C, wcs passives  64.90      2.32      3.299   0.350   1.77
   ================================ ========== ========= ======= ======= ========

   Every figure meets its row. The capture bench first stopped at ff,
   1.32 V and -40 C on a level that lay on the own threshold (entry
   above). The trim figures come from the bank of this revision before
   the top-plate and rsil change, which the trim bench does not see.
