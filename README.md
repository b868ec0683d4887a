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
come from `signoff run signoff/adc6.toml` in the work tree that became
commit 9763d51, before its capture bench's input tolerance was widened
(2026-12-21, 8 cores, 77 minutes of wall time). coarse_capture at typical
and slow comes from `signoff sim signoff/adc6.toml capture` of commit
9763d51 itself, and decision_time from `signoff run signoff/cmp.toml`.
`signoff/pending` lists what is not met or not built.

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| conversion_typical (sine, worst code error) | 1 LSB at most | 1 | | | met |
| static_levels (64 code centres) | 1 LSB at most | 1 | 1 | 1 | met |
| missing_codes | 0 | 3 | 6 | 7 | missed (pending) |
| near_thresholds (project row, DC inputs near 0 V and +300 mV) | 1 LSB at most | 1 | 2 | 1 | missed at slow (pending) |
| coarse_capture (project row, overdrive a coarse decision needs) | 2 mV at most | 4.91 | 3.25 | 3.75 | missed (pending) |
| trim_range, extracted | 35 mV at least | 48.3 | 39.9 | no value | missed at fast, where the bank falls 0.012 mV from code 39 to 40 (pending) |
| trim_step, extracted | 2.5 mV at most | 2.07 | 1.61 | no value | missed at fast, largest step 2.56 mV (pending) |
| settle_error | 0.5 mV at most | 0.052 | 0.319 | 0.087 | met |
| ladder_standby | 1 uA at most | 0.0085 | 0.0008 | 0.338 | met |
| power | 4.5 mW at most | 3.33 | | | met |
| calibration_cycles (logic bench) | 200 at most | 188 | | | met |
| track_window (project row) | 1.6 ns at least | 2.87 | 1.66 | 3.41 | met |
| done_to_track (project row) | 0.8 ns at most | 0.47 | 0.70 | 0.35 | met |
| decision_time (signoff/cmp.toml, extracted) | 0.8 ns at most | 0.426 | 0.776 | 0.265 | met |
| threshold_error | 3.8 mV at most | 6.33 | see below | 6.06 | missed in the search bench with the schematic comparator of commit 4cd633c, outside CI, not run again (pending) |
| sndr, model_agreement, logic_bench, reset_test, flow rows | | | | | not built (pending) |

The drawn comparator (layout/cmp.py, doc/cmp_layout.png) passes DRC, LVS
and extraction in `signoff run signoff/cmp.toml` (3041 um2, 208.6 fF of
wiring), and every bench of adc6 simulates its extracted netlist. With the
comparator clocked at 1 mV of input it decides in 0.776, 0.426 and 0.265 ns
(slow, typical, fast), on a common mode of 0.68, 0.68 and 0.72 V from the vcm
block, which raises vcm when hot because the comparator is slowest against
the capture window there. The trim bank's carries depend on that common
mode: at fast the extracted bank falls 0.012 mV from code 39 to 40 and its
largest step is 2.56 mV, so the trim rows miss there. A coarse decision
still needs 3.3 to 4.9 mV of overdrive to beat the capture window against
the 2 mV of the coarse_capture row. That margin is trimmed out by the search
like any offset, and static_levels is met with it.

The converter's codes come from the core's own search on adc6_core, the
coarse comparators in one deck and the fine ones in another at the same
time (192 cycles). With the drawn comparator the codes were 14 24 27 28 28
32 40 (coarse) and 28 29 30 32 33 34 35 (fine) at typical, 38 51 44 29 14 8
18 and 24 26 28 30 33 35 37 at slow, and 9 20 27 29 31 37 49 and 33 32 32
31 31 30 30 at fast, all inside the trim range. The residue gain was 0.739,
0.690 and 0.723. The search bench (`make search`, outside CI) has not been
run with the drawn comparator. With the schematic comparator of commit
4cd633c it put the coarse thresholds of its first mismatch sample within
3.1 mV of their targets at every corner, but fine 1 to 3 sat 3 to 6 mV high,
and at slow its fine deck fired no fine comparator. The design notes record
the causes of the missing codes found so far, which are not yet mended: in
calibration the fine comparators above the one searched are parked, and at
slow the cdac residue is still settling at clkf.

With the circuits of commit 4cd633c (schematic comparator, vcm from rsil
alone), each block's shortest bench met its rows at the four crossings of
the specification's ranges that the locked corners leave out (`make
crossed`, doc/design_notes.rst). The crossings have not been run again with
the drawn comparator. The run took 31,678 s of CPU (528 CPU-minutes, user plus system time of
`signoff run` and its children) in 77 minutes of wall time on 8 cores, over
the 480-minute bound that CI must stay within. The converter is 82% of it
(doc/design_notes.rst, CPU of each bench).

## Use

`make sim` runs the main job, the whole converter on transistors at the
typical corner, and prints its trim codes, sine samples and static code
table. `make test` runs the Python and logic tests, then `signoff run` on
every configuration in `signoff/`. `bash .ci/run` installs what the tests
need and calls `make test`. `make layout` draws the comparator into
build/layout/cmp.gds, which every sign-off reads.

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
| layout/ | KLayout script that draws cmp, and the script of its plot |
| signoff/ | adc6.toml, cmp.toml (the drawn comparator), the locked limits and the pending list |
| doc/ | design review table, design notes, layout plot |
