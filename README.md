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

Figures from `signoff sim signoff/adc6.toml BENCH --corner CORNER` in the work
tree at commit f2a0443 on 2026-12-19 (schematic, transistors); the slow and
fast figures of trim, settle and standby are from `bash .ci/run` in a fresh
clone of commit d53f6be on the same day, which printed the typical figures of
those benches unchanged. CI's own run prints every row again, and `signoff/pending` lists
what is not met or not built.

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| conversion_typical (sine, worst code error) | 1 LSB | 6 | | | missed (pending) |
| static_levels (64 code centres) | 1 LSB | 4 | not run | not run | missed (pending) |
| missing_codes | 0 | 35 | not run | not run | missed (pending) |
| trim_range | 35 mV at least | 49.4 | 43.0 | 54.6 | met on the schematic |
| trim_step | 2.5 mV at most | 1.84 | 1.62 | 2.00 | met on the schematic |
| settle_error | 0.5 mV | 0.052 | 0.319 | 0.087 | met |
| ladder_standby | 1 uA | 0.0085 | 0.0008 | 0.338 | met |
| power | 4.5 mW | 4.24 | | | met |
| calibration_cycles (logic bench) | 200 | 186 | | | met |
| threshold_error, sndr, model_agreement, logic_bench, reset_test, flow rows | | | | | not built (pending) |

Printed alongside: trim.range_cbi_mv 39.6 (typical) and 34.1 (slow, against
the plan's 40 mV design target); settle.switch_drop_mv 0.26, 0.38 and 0.22;
converter.residue_gain 0.28 (typical); power.analog_mw 2.36 and power.logic_mw
1.88. The converter's trim codes at typical came from its search stage:
coarse 12, 16, 23, 31, 40, 46, 50 and fine 29, 30, 31, 32, 34, 35, 36.

One slow-corner cycle of adc6_core takes about 115 s of CPU, so the
converter runs its search as fourteen sar_trim units side by side on
transistor copies of the slices (17 cycles) and then converts on adc6_core
in parallel chunks. The core's own 182-cycle search (`make converter-full`)
and the converter at the slow and fast corners (`make converter-corners`)
are past CI's budget and have no recorded run yet. The core does not yet
convert at the slow corner, and at typical its residue gain of 0.28 leaves
the fine section about half its codes (doc/design_notes.rst), so the
converter rows are not met yet.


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
