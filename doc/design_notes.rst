Design notes
============

Failures met during design, each with its cause and fix, in the order in
which they were met. Figures name the run that produced them.

Simulation rate
---------------

The first measurement was the time of whole-core cycles. A core built with
first-cut leaf blocks converted four cycles (21 ns) in 67 s of analysis at
the typical corner (``.option method=gear reltol=1e-3``, one thread, 741
accepted time points, 12.7 ms of device evaluation per Newton iteration), so
about 16 s a converting cycle. With ``reltol=1e-4`` the same clkgen run took
twice as many iterations. The PSP devices dominate: matrix load took 93% of
the analysis time. The bench budget follows from this rate (see below).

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
