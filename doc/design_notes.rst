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
