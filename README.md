# adc6

adc6 is a 6-bit, 200 MS/s subranging analog-to-digital converter on IHP
SG13G2 with sg13_lv devices, for 1.08 to 1.32 V and -40 to 125 C. It
digitises a 0.8 V peak-to-peak differential input around 0.6 V (one LSB is
12.5 mV). Seven coarse comparators resolve 3 bits from split sampling
capacitors, a capacitive DAC forms the residue, and seven fine comparators
resolve 3 more bits. No comparator has a reference tap in conversion: every
threshold is built into its comparator, and a successive-approximation search
trims all fourteen comparators at power-up against an rppd ladder that is
switched off afterwards. The technique follows Ohhata et al., "A 1-GHz, 7-mW,
8-Bit Subranging ADC without Resistor Ladder Using Built-In Threshold
Calibration", sections 3 and 4.

```
 vinp,vinn --+--[sampler: cal selects]--+--> 7 x coarse_slice --> coarse k ------+
             |                           |    split caps CT/CB, cmp + trim       |
 ladder --> refmux -- vcalp,vcaln -------+--> cdac (8 + half unit a side) <------+
 (rppd, on in cal only)                        residue G (vin - (100 k - 350 mV))
                                                    +--> 7 x fine_slice --> fine j
 clk, skip --> clkgen --> top, trk, cnv, clkc, clkf, clkd     Cbi on a drain node, cmp + trim
 vcm (replica diode through rsil and rhigh) --> top plates of every slice and the cdac
 logic (SystemVerilog): cal_search (trim codes, sel, cal, skip), encoder (d = 8 k + j)
```

## Results

Every slice simulates the extraction of the drawn comparator. The figures
come from `signoff run signoff/adc6.toml` in the work tree that became this
revision (2026-12-21, 8 cores, 31 minutes of wall time), and decision_time
from `signoff run signoff/cmp.toml` of the same tree. `signoff/pending`
lists what is not met or not built.

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| conversion_typical (sine, worst code error) | 1 LSB at most | 1 | | | met |
| static_levels (64 code centres) | 1 LSB at most | 1 | 1 | 0 | met |
| missing_codes | 0 | 4 | 7 | 0 | missed at typical and slow (pending) |
| near_thresholds (project row, DC inputs near 0 V and +300 mV) | 1 LSB at most | 1 | 3 | 1 | missed at slow (pending) |
| coarse_capture (project row, overdrive a coarse decision needs) | 2 mV at most | 1.29 | 1.50 | 0.77 | met |
| trim_range, extracted | 35 mV at least | 48.2 | 40.0 | 62.3 | met |
| trim_step, extracted | 2.5 mV at most | 1.92 | 1.44 | 2.25 | met |
| settle_error | 0.5 mV at most | 0.052 | 0.319 | 0.087 | met |
| ladder_standby | 1 uA at most | 0.0085 | 0.0008 | 0.338 | met |
| power | 4.5 mW at most | 3.29 | | | met |
| calibration_cycles (logic bench) | 200 at most | 188 | | | met |
| track_window (project row) | 1.6 ns at least | 2.78 | 1.615 | 3.33 | met |
| done_to_track (project row) | 0.8 ns at most | 0.47 | 0.71 | 0.35 | met |
| decision_time (signoff/cmp.toml, extracted) | 0.8 ns at most | 0.419 | 0.739 | 0.261 | met |
| threshold_error | 3.8 mV at most | 6.33 | see below | 6.06 | missed in the search bench with the schematic comparator of commit 4cd633c, outside CI, not run again (pending) |
| sndr, model_agreement, logic_bench, reset_test, flow rows | | | | | not built (pending) |

The drawn comparator (layout/cmp.py, doc/cmp_layout.png) passes DRC, LVS
and extraction in `signoff run signoff/cmp.toml` (3042.6 um2, 212.9 fF of
wiring). Magic writes each finger of a transistor as a device of its own;
`make layout` folds them back into one instance with m (layout/merge.py),
and every bench of adc6 simulates that netlist, which halves the cost of a
core cycle. With 1 mV of input the comparator decides in 0.739, 0.419 and
0.261 ns (slow, typical, fast), on a common mode of 0.68, 0.68 and 0.72 V
from the vcm block. Its trim bank keeps every carry positive at every
corner, the smallest being 0.69 mV at slow. A coarse decision needs at most
1.5 mV of overdrive to be captured, because the coarse deadline ends in
1.4 kohm of rsil whose delay changes little over the corners, and the
decision latch sets k within 0.21 ns of a fired output at slow.

The converter's codes come from the core's own search on adc6_core, the
coarse comparators in one deck and the fine ones in another at the same
time (192 cycles). The codes were 17 26 29 30 32 35 44 (coarse) and 29 29
30 32 33 34 34 (fine) at typical, 40 52 46 30 14 8 20 and 24 26 28 30 33 35
37 at slow, and 10 22 28 31 33 40 52 and 33 32 32 31 31 30 29 at fast, all
inside the trim range. The residue gain was 0.740, 0.740 and 0.724. At fast
every code centre gives its own code. At typical codes 33, 41, 49 and 57
read one low, because fine 1 fires late in segments 4 to 7. At slow the
levels below mid-scale read one code high and those above it one low,
because the cdac residue is still settling at clkf while the fine
comparators are trimmed in segment 4. Neither cause is mended yet. The
search bench (`make search`, outside CI) has not been run with the drawn
comparator. With the schematic comparator of commit 4cd633c it put the
coarse thresholds of its first mismatch sample within 3.1 mV of their
targets at every corner, but fine 1 to 3 sat 3 to 6 mV high, and at slow
its fine deck fired no fine comparator.

At the four crossings of the specification's ranges that the locked
corners leave out, the trim, settle, standby, clkgen and capture benches
meet their rows with the circuits of this revision (`make crossed`,
doc/design_notes.rst). The run took 12,818 s of CPU (214 CPU-minutes, user
plus system time of `signoff run` and its children), under the 480-minute
bound and just over the 200 CPU-minutes that two cores finish in CI's 120
minutes. CI's run of commit 39f0c23 took 326 CPU-minutes on a host loaded by
other work. The converter is 75% of the work-tree run (doc/design_notes.rst,
CPU of each bench).

## Use

`make sim` runs the main job, the whole converter on transistors at the
typical corner, and prints its trim codes, sine samples and static code
table. `make test` runs the Python and logic tests, then `signoff run` on
every configuration in `signoff/`. `bash .ci/run` installs what the tests
need and calls `make test`. `make layout` draws the comparator into
build/layout/cmp.gds and writes its folded extraction to
build/layout/cmp.spice, which every sign-off reads.

vrefp and vrefn must each come from a source no weaker than 5 ohm in series
with 1 nH, as the benches drive them. Through 10 ohm the settle row fails
at the slow process, 1.08 V and 125 C (0.61 mV against 0.5 mV,
`signoff sim` of benches/settle.sp with 10 ohm sources in a scratch
configuration, 2026-12-21).

Runs past CI's budget are make targets with recorded results:
`make converter-full` (the core's whole serial search at typical, then the
levels and the sine from its codes), `make search CORNER=...` (the search
bench with each threshold measured after its search) and `make crossed`
(each block's shortest bench at the crossed corners).

The project needs `signoff`, the project's sign-off command, on the path,
with ngspice 45, Icarus Verilog, Yosys and OpenSTA, and the IHP SG13G2 kit
under `$PDK_ROOT`, and KLayout's Python module for `$PYTHON_EXE`. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
which lists every figure not met and every part not built yet.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file: cmp, coarse_slice, fine_slice, cdac, sampler, ladder, refmux, vcm, clkgen, adc6_core |
| rtl/ | sar_trim, cal_search, encoder, adc6_logic |
| benches/ | ngspice decks and command benches, with d_cosim wrappers in benches/cosim/, and the configurations of the make targets outside CI |
| measure/ | code extraction, static and sine errors, bisection, power |
| tests/ | pytest tests of the measurement code and the logic, the logic's Icarus benches, planted faults |
| layout/ | KLayout script that draws cmp, the script that folds its extracted fingers, and the script of its plot |
| signoff/ | adc6.toml, cmp.toml (the drawn comparator), the locked limits and the pending list |
| doc/ | design review table, design notes, layout plot |
