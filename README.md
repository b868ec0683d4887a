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
 vcm (replica diode through rsil) --> top plates of every slice and the cdac
 logic (SystemVerilog): cal_search (trim codes, sel, cal, skip), encoder (d = 8 k + j)
```

## Results

Figures from CI's run of commit 4cd633c (`bash .ci/run` in a fresh clone,
2026-12-20), which printed every row below (schematic, transistors, unless
marked extracted). The extracted trim figures come from
`signoff sim signoff/adc6.toml trim` with cmp's layout key in a scratch copy
of the configuration on the same day. `signoff/pending` lists what is not
met or not built.

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| conversion_typical (sine, worst code error) | 1 LSB at most | 1 | | | met |
| static_levels (64 code centres) | 1 LSB at most | 1 | 1 | 1 | met |
| missing_codes | 0 | 4 | 8 | 8 | missed (pending) |
| near_thresholds (project row, DC inputs near 0 V and +300 mV) | 1 LSB at most | 1 | 2 | 1 | missed at slow (pending) |
| trim_range | 35 mV at least | 52.0 | 44.2 | 63.3 | met on the schematic |
| trim_range, extracted cmp | 35 mV at least | 24.8 | 22.3 | 28.6 | missed; not judged yet (pending) |
| trim_step | 2.5 mV at most | 1.88 | 1.63 | 2.27 | met on the schematic |
| trim_step, extracted cmp | 2.5 mV at most | 2.09 | 1.64 | 2.70 | missed at fast; not judged yet (pending) |
| settle_error | 0.5 mV at most | 0.052 | 0.319 | 0.087 | met |
| ladder_standby | 1 uA at most | 0.0085 | 0.0008 | 0.338 | met |
| power | 4.5 mW at most | 2.76 | | | met |
| calibration_cycles (logic bench) | 200 at most | 188 | | | met |
| track_window (project row) | 1.6 ns at least | 2.90 | 1.72 | 3.43 | met |
| done_to_track (project row) | 0.8 ns at most | 0.47 | 0.71 | 0.35 | met |
| decision_time (signoff/cmp.toml, extracted cmp) | 0.8 ns at most | 0.540 | 0.776 | 0.414 | met |
| threshold_error | 3.8 mV at most | 6.33 | see below | 6.06 | missed in the search bench, outside CI (pending) |
| sndr, model_agreement, logic_bench, reset_test, flow rows | | | | | not built (pending) |

The drawn comparator (layout/cmp.py, doc/cmp_layout.png) passes DRC, LVS
and extraction in `signoff run signoff/cmp.toml` (2868 um2, 198.8 fF of
wiring). Its threshold at code 32 in the trim bench is 3.13, 2.19 and
4.34 mV extracted against 0.55, 0.28 and 1.03 mV on the schematic (typical,
slow, fast). The wiring of its banks halves the trim gain, so adc6.toml
keeps judging the trim rows on the schematic until the bank is redrawn.

The converter's codes come from the core's own search on adc6_core, the
coarse comparators in one deck and the fine ones in another at the same
time (192 cycles), because lean search decks found coarse codes up to 6
steps away from the core's. At typical the codes were 43 40 35 30 24 19 17
(coarse) and 36 35 34 33 32 30 29 (fine), at slow 62 57 40 32 22 5 0 and 33
33 32 32 31 30 30, where coarse 1 and 7 reach the ends of their range. The core's whole serial search
(`make converter-full`, before the clkgen revision) raised cal_done 188
cycles after reset and gave the same fine codes. The search bench (`make
search`, outside CI) put the coarse thresholds of its first mismatch
sample within 0.7 mV of their targets at typical and within 3.1 mV at
every corner, but fine 1 to 3 sat 3 to 6 mV high, and at slow its fine deck
fired no fine comparator. The design notes record the causes found so far:
the coarse comparators decide before their bottom plates reach the
references, and in calibration the fine comparators above the one searched
are parked.

Each block's shortest bench also met its rows at the four crossings of the
specification's ranges that the locked corners leave out (`make crossed`,
doc/design_notes.rst). CI's run took 247 CPU-minutes (the converter 92% of
it) and 42 minutes of wall time on 8 cores, under the 480-minute bound but
above the 200 that two cores finish in CI's 120 minutes
(doc/design_notes.rst, CPU of each bench).

## Use

`make sim` runs the main job, the whole converter on transistors at the
typical corner, and prints its trim codes, sine samples and static code
table. `make test` runs the Python and logic tests, then `signoff run` on
every configuration in `signoff/`. `bash .ci/run` installs what the tests
need and calls `make test`. `make layout` draws the comparator into
build/layout/cmp.gds, which the sign-off of signoff/cmp.toml reads.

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
