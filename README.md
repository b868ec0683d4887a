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

Figures from `signoff sim signoff/adc6.toml BENCH --corner CORNER` on
2026-12-20 (schematic, transistors): the converter at commit 6162236, the
other benches in the work tree that became commit febd100 (which changed no
circuit or deck). CI's own run prints every row again, and `signoff/pending`
lists what is not met or not built.

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| conversion_typical (sine, worst code error) | 1 LSB at most | 1 | | | met |
| static_levels (64 code centres) | 1 LSB at most | 1 | not run | not run | met at typical; pending at slow and fast |
| missing_codes | 0 | 7 | not run | not run | missed (pending) |
| trim_range | 35 mV at least | 52.0 | 44.2 | 63.3 | met on the schematic |
| trim_step | 2.5 mV at most | 1.88 | 1.63 | 2.27 | met on the schematic |
| settle_error | 0.5 mV at most | 0.052 | 0.319 | 0.087 | met |
| ladder_standby | 1 uA at most | 0.0085 | 0.0008 | 0.338 | met |
| power | 4.5 mW at most | 3.02 | | | met |
| calibration_cycles (logic bench) | 200 at most | 188 | | | met |
| track_window (project row) | 1.6 ns at least | 2.55 | 1.42 | 3.03 | missed at slow (pending) |
| done_to_track (project row) | 0.8 ns at most | 0.64 | 0.98 | 0.48 | missed at slow (pending) |
| threshold_error, sndr, model_agreement, logic_bench, reset_test, flow rows | | | | | not built (pending) |

Printed alongside: trim.range_cbi_mv 46.1, 39.0 and 56.5 (typical, slow,
fast); settle.switch_drop_mv 0.26, 0.38 and 0.22; converter.residue_gain
0.7465 and converter.search_residue_gain 0.7524 (typical); power.analog_mw
2.86 and power.logic_mw 0.166. The converter's trim codes at typical came
from its search stage: coarse 38, 32, 27, 23, 19, 15, 11 and fine 36, 35,
34, 33, 32, 30, 29.

One slow-corner cycle of adc6_core takes about 115 s of CPU, so the
converter searches each coarse comparator in a deck of its own slice with
the sampler, ladder and mux (18 cycles), and the seven fine comparators in
sequence on one deck of the whole fine section (97 cycles), then converts
64 static levels and 33 sine samples on adc6_core in six parallel chunks
loaded with those codes. The whole sign-off run takes about 81 CPU-minutes
with each bench run alone, and at most about 103 in CI's run of commit
b1d1904 (doc/design_notes.rst). The core's own serial search and the converter at
the slow and fast corners are past CI's budget and have no recorded run
yet.

## Use

`make sim` runs the main job, the whole converter on transistors at the
typical corner, and prints its trim codes, sine samples and static code
table. `make test` runs the Python and logic tests, then `signoff run` on
every configuration in `signoff/`. `bash .ci/run` installs what the tests
need and calls `make test`.

The project needs `signoff`, the project's sign-off command, on the path,
with ngspice 45, Icarus Verilog, Yosys and OpenSTA, and the IHP SG13G2 kit
under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
which lists every figure not met and every part not built yet.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file: cmp, coarse_slice, fine_slice, cdac, sampler, ladder, refmux, vcm, clkgen, adc6_core |
| rtl/ | sar_trim, cal_search, encoder, adc6_logic |
| benches/ | ngspice decks and command benches, with d_cosim wrappers in benches/cosim/ |
| measure/ | code extraction, static and sine errors, bisection, power |
| tests/ | pytest tests of the measurement code and the logic, the logic's Icarus benches, planted faults |
| signoff/ | adc6.toml, the locked limits and the pending list |
| doc/ | design review table, design notes |
