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

RESULTS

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
