adc6 core run: adc6_core converting from given trim codes, with the encoder in d_cosim

* setup.spice includes the corner's models and parameters and the cells; stimulus.spice holds
* the input sources vip and vin (nodes ip and in), the trim codes (.param code_c1 to code_c7 and
* code_f1 to code_f7), the reset release (release), the run length (tstop) and the encoder's
* compiled image encoder.vvp.
* benches/converter.py and benches/power.py write both for each run.
.include setup.spice
.include stimulus.spice

* supplies, references through 5 ohm and 1 nH
vpwr vpwr 0 {vdd}
vrp rp0 0 {vrefp}
lrp rp0 rp1 1n
rrp rp1 refp 5
vrn rn0 0 {vrefn}
lrn rn0 rn1 1n
rrn rn1 refn 5

* clock through 50 ohm, 50 ps edges, 200 MHz at 50% duty
vclk clks 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clks clk 50

* input through 100 ohm a side
rip ip vinp 100
rin in vinn 100

* core, with the logic's outputs held: conversion mode, no skip
xcore vinp vinn refp refn clk clkd skip cal sel3 sel2 sel1 sel0
+ k1 k2 k3 k4 k5 k6 k7
+ fo1 fo2 fo3 fo4 fo5 fo6 fo7
+ tc1_5 tc1_4 tc1_3 tc1_2 tc1_1 tc1_0 tc2_5 tc2_4 tc2_3 tc2_2 tc2_1 tc2_0 tc3_5 tc3_4 tc3_3 tc3_2
+ tc3_1 tc3_0 tc4_5 tc4_4 tc4_3 tc4_2 tc4_1 tc4_0 tc5_5 tc5_4 tc5_3 tc5_2 tc5_1 tc5_0 tc6_5 tc6_4
+ tc6_3 tc6_2 tc6_1 tc6_0 tc7_5 tc7_4 tc7_3 tc7_2 tc7_1 tc7_0
+ tf1_5 tf1_4 tf1_3 tf1_2 tf1_1 tf1_0 tf2_5 tf2_4 tf2_3 tf2_2 tf2_1 tf2_0 tf3_5 tf3_4 tf3_3 tf3_2
+ tf3_1 tf3_0 tf4_5 tf4_4 tf4_3 tf4_2 tf4_1 tf4_0 tf5_5 tf5_4 tf5_3 tf5_2 tf5_1 tf5_0 tf6_5 tf6_4
+ tf6_3 tf6_2 tf6_1 tf6_0 tf7_5 tf7_4 tf7_3 tf7_2 tf7_1 tf7_0
+ tcb1_5 tcb1_4 tcb1_3 tcb1_2 tcb1_1 tcb1_0 tcb2_5 tcb2_4 tcb2_3 tcb2_2 tcb2_1 tcb2_0 tcb3_5 tcb3_4
+ tcb3_3 tcb3_2 tcb3_1 tcb3_0 tcb4_5 tcb4_4 tcb4_3 tcb4_2 tcb4_1 tcb4_0 tcb5_5 tcb5_4 tcb5_3 tcb5_2
+ tcb5_1 tcb5_0 tcb6_5 tcb6_4 tcb6_3 tcb6_2 tcb6_1 tcb6_0 tcb7_5 tcb7_4 tcb7_3 tcb7_2 tcb7_1 tcb7_0
+ tfb1_5 tfb1_4 tfb1_3 tfb1_2 tfb1_1 tfb1_0 tfb2_5 tfb2_4 tfb2_3 tfb2_2 tfb2_1 tfb2_0 tfb3_5 tfb3_4
+ tfb3_3 tfb3_2 tfb3_1 tfb3_0 tfb4_5 tfb4_4 tfb4_3 tfb4_2 tfb4_1 tfb4_0 tfb5_5 tfb5_4 tfb5_3 tfb5_2
+ tfb5_1 tfb5_0 tfb6_5 tfb6_4 tfb6_3 tfb6_2 tfb6_1 tfb6_0 tfb7_5 tfb7_4 tfb7_3 tfb7_2 tfb7_1 tfb7_0
+ vpwr 0 adc6_core
vcal cal 0 0
vskip skip 0 0
vsel3 sel3 0 0
vsel2 sel2 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0

* trim codes from bench sources through 1 kohm, static during conversion
vtc1_5 stc1_5 0 {vdd*(floor(code_c1/32) - 2*floor(code_c1/64))}
rtc1_5 stc1_5 tc1_5 1k
vtcb1_5 stcb1_5 0 {vdd*(1 - floor(code_c1/32) + 2*floor(code_c1/64))}
rtcb1_5 stcb1_5 tcb1_5 1k
vtc1_4 stc1_4 0 {vdd*(floor(code_c1/16) - 2*floor(code_c1/32))}
rtc1_4 stc1_4 tc1_4 1k
vtcb1_4 stcb1_4 0 {vdd*(1 - floor(code_c1/16) + 2*floor(code_c1/32))}
rtcb1_4 stcb1_4 tcb1_4 1k
vtc1_3 stc1_3 0 {vdd*(floor(code_c1/8) - 2*floor(code_c1/16))}
rtc1_3 stc1_3 tc1_3 1k
vtcb1_3 stcb1_3 0 {vdd*(1 - floor(code_c1/8) + 2*floor(code_c1/16))}
rtcb1_3 stcb1_3 tcb1_3 1k
vtc1_2 stc1_2 0 {vdd*(floor(code_c1/4) - 2*floor(code_c1/8))}
rtc1_2 stc1_2 tc1_2 1k
vtcb1_2 stcb1_2 0 {vdd*(1 - floor(code_c1/4) + 2*floor(code_c1/8))}
rtcb1_2 stcb1_2 tcb1_2 1k
vtc1_1 stc1_1 0 {vdd*(floor(code_c1/2) - 2*floor(code_c1/4))}
rtc1_1 stc1_1 tc1_1 1k
vtcb1_1 stcb1_1 0 {vdd*(1 - floor(code_c1/2) + 2*floor(code_c1/4))}
rtcb1_1 stcb1_1 tcb1_1 1k
vtc1_0 stc1_0 0 {vdd*(floor(code_c1/1) - 2*floor(code_c1/2))}
rtc1_0 stc1_0 tc1_0 1k
vtcb1_0 stcb1_0 0 {vdd*(1 - floor(code_c1/1) + 2*floor(code_c1/2))}
rtcb1_0 stcb1_0 tcb1_0 1k
vtc2_5 stc2_5 0 {vdd*(floor(code_c2/32) - 2*floor(code_c2/64))}
rtc2_5 stc2_5 tc2_5 1k
vtcb2_5 stcb2_5 0 {vdd*(1 - floor(code_c2/32) + 2*floor(code_c2/64))}
rtcb2_5 stcb2_5 tcb2_5 1k
vtc2_4 stc2_4 0 {vdd*(floor(code_c2/16) - 2*floor(code_c2/32))}
rtc2_4 stc2_4 tc2_4 1k
vtcb2_4 stcb2_4 0 {vdd*(1 - floor(code_c2/16) + 2*floor(code_c2/32))}
rtcb2_4 stcb2_4 tcb2_4 1k
vtc2_3 stc2_3 0 {vdd*(floor(code_c2/8) - 2*floor(code_c2/16))}
rtc2_3 stc2_3 tc2_3 1k
vtcb2_3 stcb2_3 0 {vdd*(1 - floor(code_c2/8) + 2*floor(code_c2/16))}
rtcb2_3 stcb2_3 tcb2_3 1k
vtc2_2 stc2_2 0 {vdd*(floor(code_c2/4) - 2*floor(code_c2/8))}
rtc2_2 stc2_2 tc2_2 1k
vtcb2_2 stcb2_2 0 {vdd*(1 - floor(code_c2/4) + 2*floor(code_c2/8))}
rtcb2_2 stcb2_2 tcb2_2 1k
vtc2_1 stc2_1 0 {vdd*(floor(code_c2/2) - 2*floor(code_c2/4))}
rtc2_1 stc2_1 tc2_1 1k
vtcb2_1 stcb2_1 0 {vdd*(1 - floor(code_c2/2) + 2*floor(code_c2/4))}
rtcb2_1 stcb2_1 tcb2_1 1k
vtc2_0 stc2_0 0 {vdd*(floor(code_c2/1) - 2*floor(code_c2/2))}
rtc2_0 stc2_0 tc2_0 1k
vtcb2_0 stcb2_0 0 {vdd*(1 - floor(code_c2/1) + 2*floor(code_c2/2))}
rtcb2_0 stcb2_0 tcb2_0 1k
vtc3_5 stc3_5 0 {vdd*(floor(code_c3/32) - 2*floor(code_c3/64))}
rtc3_5 stc3_5 tc3_5 1k
vtcb3_5 stcb3_5 0 {vdd*(1 - floor(code_c3/32) + 2*floor(code_c3/64))}
rtcb3_5 stcb3_5 tcb3_5 1k
vtc3_4 stc3_4 0 {vdd*(floor(code_c3/16) - 2*floor(code_c3/32))}
rtc3_4 stc3_4 tc3_4 1k
vtcb3_4 stcb3_4 0 {vdd*(1 - floor(code_c3/16) + 2*floor(code_c3/32))}
rtcb3_4 stcb3_4 tcb3_4 1k
vtc3_3 stc3_3 0 {vdd*(floor(code_c3/8) - 2*floor(code_c3/16))}
rtc3_3 stc3_3 tc3_3 1k
vtcb3_3 stcb3_3 0 {vdd*(1 - floor(code_c3/8) + 2*floor(code_c3/16))}
rtcb3_3 stcb3_3 tcb3_3 1k
vtc3_2 stc3_2 0 {vdd*(floor(code_c3/4) - 2*floor(code_c3/8))}
rtc3_2 stc3_2 tc3_2 1k
vtcb3_2 stcb3_2 0 {vdd*(1 - floor(code_c3/4) + 2*floor(code_c3/8))}
rtcb3_2 stcb3_2 tcb3_2 1k
vtc3_1 stc3_1 0 {vdd*(floor(code_c3/2) - 2*floor(code_c3/4))}
rtc3_1 stc3_1 tc3_1 1k
vtcb3_1 stcb3_1 0 {vdd*(1 - floor(code_c3/2) + 2*floor(code_c3/4))}
rtcb3_1 stcb3_1 tcb3_1 1k
vtc3_0 stc3_0 0 {vdd*(floor(code_c3/1) - 2*floor(code_c3/2))}
rtc3_0 stc3_0 tc3_0 1k
vtcb3_0 stcb3_0 0 {vdd*(1 - floor(code_c3/1) + 2*floor(code_c3/2))}
rtcb3_0 stcb3_0 tcb3_0 1k
vtc4_5 stc4_5 0 {vdd*(floor(code_c4/32) - 2*floor(code_c4/64))}
rtc4_5 stc4_5 tc4_5 1k
vtcb4_5 stcb4_5 0 {vdd*(1 - floor(code_c4/32) + 2*floor(code_c4/64))}
rtcb4_5 stcb4_5 tcb4_5 1k
vtc4_4 stc4_4 0 {vdd*(floor(code_c4/16) - 2*floor(code_c4/32))}
rtc4_4 stc4_4 tc4_4 1k
vtcb4_4 stcb4_4 0 {vdd*(1 - floor(code_c4/16) + 2*floor(code_c4/32))}
rtcb4_4 stcb4_4 tcb4_4 1k
vtc4_3 stc4_3 0 {vdd*(floor(code_c4/8) - 2*floor(code_c4/16))}
rtc4_3 stc4_3 tc4_3 1k
vtcb4_3 stcb4_3 0 {vdd*(1 - floor(code_c4/8) + 2*floor(code_c4/16))}
rtcb4_3 stcb4_3 tcb4_3 1k
vtc4_2 stc4_2 0 {vdd*(floor(code_c4/4) - 2*floor(code_c4/8))}
rtc4_2 stc4_2 tc4_2 1k
vtcb4_2 stcb4_2 0 {vdd*(1 - floor(code_c4/4) + 2*floor(code_c4/8))}
rtcb4_2 stcb4_2 tcb4_2 1k
vtc4_1 stc4_1 0 {vdd*(floor(code_c4/2) - 2*floor(code_c4/4))}
rtc4_1 stc4_1 tc4_1 1k
vtcb4_1 stcb4_1 0 {vdd*(1 - floor(code_c4/2) + 2*floor(code_c4/4))}
rtcb4_1 stcb4_1 tcb4_1 1k
vtc4_0 stc4_0 0 {vdd*(floor(code_c4/1) - 2*floor(code_c4/2))}
rtc4_0 stc4_0 tc4_0 1k
vtcb4_0 stcb4_0 0 {vdd*(1 - floor(code_c4/1) + 2*floor(code_c4/2))}
rtcb4_0 stcb4_0 tcb4_0 1k
vtc5_5 stc5_5 0 {vdd*(floor(code_c5/32) - 2*floor(code_c5/64))}
rtc5_5 stc5_5 tc5_5 1k
vtcb5_5 stcb5_5 0 {vdd*(1 - floor(code_c5/32) + 2*floor(code_c5/64))}
rtcb5_5 stcb5_5 tcb5_5 1k
vtc5_4 stc5_4 0 {vdd*(floor(code_c5/16) - 2*floor(code_c5/32))}
rtc5_4 stc5_4 tc5_4 1k
vtcb5_4 stcb5_4 0 {vdd*(1 - floor(code_c5/16) + 2*floor(code_c5/32))}
rtcb5_4 stcb5_4 tcb5_4 1k
vtc5_3 stc5_3 0 {vdd*(floor(code_c5/8) - 2*floor(code_c5/16))}
rtc5_3 stc5_3 tc5_3 1k
vtcb5_3 stcb5_3 0 {vdd*(1 - floor(code_c5/8) + 2*floor(code_c5/16))}
rtcb5_3 stcb5_3 tcb5_3 1k
vtc5_2 stc5_2 0 {vdd*(floor(code_c5/4) - 2*floor(code_c5/8))}
rtc5_2 stc5_2 tc5_2 1k
vtcb5_2 stcb5_2 0 {vdd*(1 - floor(code_c5/4) + 2*floor(code_c5/8))}
rtcb5_2 stcb5_2 tcb5_2 1k
vtc5_1 stc5_1 0 {vdd*(floor(code_c5/2) - 2*floor(code_c5/4))}
rtc5_1 stc5_1 tc5_1 1k
vtcb5_1 stcb5_1 0 {vdd*(1 - floor(code_c5/2) + 2*floor(code_c5/4))}
rtcb5_1 stcb5_1 tcb5_1 1k
vtc5_0 stc5_0 0 {vdd*(floor(code_c5/1) - 2*floor(code_c5/2))}
rtc5_0 stc5_0 tc5_0 1k
vtcb5_0 stcb5_0 0 {vdd*(1 - floor(code_c5/1) + 2*floor(code_c5/2))}
rtcb5_0 stcb5_0 tcb5_0 1k
vtc6_5 stc6_5 0 {vdd*(floor(code_c6/32) - 2*floor(code_c6/64))}
rtc6_5 stc6_5 tc6_5 1k
vtcb6_5 stcb6_5 0 {vdd*(1 - floor(code_c6/32) + 2*floor(code_c6/64))}
rtcb6_5 stcb6_5 tcb6_5 1k
vtc6_4 stc6_4 0 {vdd*(floor(code_c6/16) - 2*floor(code_c6/32))}
rtc6_4 stc6_4 tc6_4 1k
vtcb6_4 stcb6_4 0 {vdd*(1 - floor(code_c6/16) + 2*floor(code_c6/32))}
rtcb6_4 stcb6_4 tcb6_4 1k
vtc6_3 stc6_3 0 {vdd*(floor(code_c6/8) - 2*floor(code_c6/16))}
rtc6_3 stc6_3 tc6_3 1k
vtcb6_3 stcb6_3 0 {vdd*(1 - floor(code_c6/8) + 2*floor(code_c6/16))}
rtcb6_3 stcb6_3 tcb6_3 1k
vtc6_2 stc6_2 0 {vdd*(floor(code_c6/4) - 2*floor(code_c6/8))}
rtc6_2 stc6_2 tc6_2 1k
vtcb6_2 stcb6_2 0 {vdd*(1 - floor(code_c6/4) + 2*floor(code_c6/8))}
rtcb6_2 stcb6_2 tcb6_2 1k
vtc6_1 stc6_1 0 {vdd*(floor(code_c6/2) - 2*floor(code_c6/4))}
rtc6_1 stc6_1 tc6_1 1k
vtcb6_1 stcb6_1 0 {vdd*(1 - floor(code_c6/2) + 2*floor(code_c6/4))}
rtcb6_1 stcb6_1 tcb6_1 1k
vtc6_0 stc6_0 0 {vdd*(floor(code_c6/1) - 2*floor(code_c6/2))}
rtc6_0 stc6_0 tc6_0 1k
vtcb6_0 stcb6_0 0 {vdd*(1 - floor(code_c6/1) + 2*floor(code_c6/2))}
rtcb6_0 stcb6_0 tcb6_0 1k
vtc7_5 stc7_5 0 {vdd*(floor(code_c7/32) - 2*floor(code_c7/64))}
rtc7_5 stc7_5 tc7_5 1k
vtcb7_5 stcb7_5 0 {vdd*(1 - floor(code_c7/32) + 2*floor(code_c7/64))}
rtcb7_5 stcb7_5 tcb7_5 1k
vtc7_4 stc7_4 0 {vdd*(floor(code_c7/16) - 2*floor(code_c7/32))}
rtc7_4 stc7_4 tc7_4 1k
vtcb7_4 stcb7_4 0 {vdd*(1 - floor(code_c7/16) + 2*floor(code_c7/32))}
rtcb7_4 stcb7_4 tcb7_4 1k
vtc7_3 stc7_3 0 {vdd*(floor(code_c7/8) - 2*floor(code_c7/16))}
rtc7_3 stc7_3 tc7_3 1k
vtcb7_3 stcb7_3 0 {vdd*(1 - floor(code_c7/8) + 2*floor(code_c7/16))}
rtcb7_3 stcb7_3 tcb7_3 1k
vtc7_2 stc7_2 0 {vdd*(floor(code_c7/4) - 2*floor(code_c7/8))}
rtc7_2 stc7_2 tc7_2 1k
vtcb7_2 stcb7_2 0 {vdd*(1 - floor(code_c7/4) + 2*floor(code_c7/8))}
rtcb7_2 stcb7_2 tcb7_2 1k
vtc7_1 stc7_1 0 {vdd*(floor(code_c7/2) - 2*floor(code_c7/4))}
rtc7_1 stc7_1 tc7_1 1k
vtcb7_1 stcb7_1 0 {vdd*(1 - floor(code_c7/2) + 2*floor(code_c7/4))}
rtcb7_1 stcb7_1 tcb7_1 1k
vtc7_0 stc7_0 0 {vdd*(floor(code_c7/1) - 2*floor(code_c7/2))}
rtc7_0 stc7_0 tc7_0 1k
vtcb7_0 stcb7_0 0 {vdd*(1 - floor(code_c7/1) + 2*floor(code_c7/2))}
rtcb7_0 stcb7_0 tcb7_0 1k
vtf1_5 stf1_5 0 {vdd*(floor(code_f1/32) - 2*floor(code_f1/64))}
rtf1_5 stf1_5 tf1_5 1k
vtfb1_5 stfb1_5 0 {vdd*(1 - floor(code_f1/32) + 2*floor(code_f1/64))}
rtfb1_5 stfb1_5 tfb1_5 1k
vtf1_4 stf1_4 0 {vdd*(floor(code_f1/16) - 2*floor(code_f1/32))}
rtf1_4 stf1_4 tf1_4 1k
vtfb1_4 stfb1_4 0 {vdd*(1 - floor(code_f1/16) + 2*floor(code_f1/32))}
rtfb1_4 stfb1_4 tfb1_4 1k
vtf1_3 stf1_3 0 {vdd*(floor(code_f1/8) - 2*floor(code_f1/16))}
rtf1_3 stf1_3 tf1_3 1k
vtfb1_3 stfb1_3 0 {vdd*(1 - floor(code_f1/8) + 2*floor(code_f1/16))}
rtfb1_3 stfb1_3 tfb1_3 1k
vtf1_2 stf1_2 0 {vdd*(floor(code_f1/4) - 2*floor(code_f1/8))}
rtf1_2 stf1_2 tf1_2 1k
vtfb1_2 stfb1_2 0 {vdd*(1 - floor(code_f1/4) + 2*floor(code_f1/8))}
rtfb1_2 stfb1_2 tfb1_2 1k
vtf1_1 stf1_1 0 {vdd*(floor(code_f1/2) - 2*floor(code_f1/4))}
rtf1_1 stf1_1 tf1_1 1k
vtfb1_1 stfb1_1 0 {vdd*(1 - floor(code_f1/2) + 2*floor(code_f1/4))}
rtfb1_1 stfb1_1 tfb1_1 1k
vtf1_0 stf1_0 0 {vdd*(floor(code_f1/1) - 2*floor(code_f1/2))}
rtf1_0 stf1_0 tf1_0 1k
vtfb1_0 stfb1_0 0 {vdd*(1 - floor(code_f1/1) + 2*floor(code_f1/2))}
rtfb1_0 stfb1_0 tfb1_0 1k
vtf2_5 stf2_5 0 {vdd*(floor(code_f2/32) - 2*floor(code_f2/64))}
rtf2_5 stf2_5 tf2_5 1k
vtfb2_5 stfb2_5 0 {vdd*(1 - floor(code_f2/32) + 2*floor(code_f2/64))}
rtfb2_5 stfb2_5 tfb2_5 1k
vtf2_4 stf2_4 0 {vdd*(floor(code_f2/16) - 2*floor(code_f2/32))}
rtf2_4 stf2_4 tf2_4 1k
vtfb2_4 stfb2_4 0 {vdd*(1 - floor(code_f2/16) + 2*floor(code_f2/32))}
rtfb2_4 stfb2_4 tfb2_4 1k
vtf2_3 stf2_3 0 {vdd*(floor(code_f2/8) - 2*floor(code_f2/16))}
rtf2_3 stf2_3 tf2_3 1k
vtfb2_3 stfb2_3 0 {vdd*(1 - floor(code_f2/8) + 2*floor(code_f2/16))}
rtfb2_3 stfb2_3 tfb2_3 1k
vtf2_2 stf2_2 0 {vdd*(floor(code_f2/4) - 2*floor(code_f2/8))}
rtf2_2 stf2_2 tf2_2 1k
vtfb2_2 stfb2_2 0 {vdd*(1 - floor(code_f2/4) + 2*floor(code_f2/8))}
rtfb2_2 stfb2_2 tfb2_2 1k
vtf2_1 stf2_1 0 {vdd*(floor(code_f2/2) - 2*floor(code_f2/4))}
rtf2_1 stf2_1 tf2_1 1k
vtfb2_1 stfb2_1 0 {vdd*(1 - floor(code_f2/2) + 2*floor(code_f2/4))}
rtfb2_1 stfb2_1 tfb2_1 1k
vtf2_0 stf2_0 0 {vdd*(floor(code_f2/1) - 2*floor(code_f2/2))}
rtf2_0 stf2_0 tf2_0 1k
vtfb2_0 stfb2_0 0 {vdd*(1 - floor(code_f2/1) + 2*floor(code_f2/2))}
rtfb2_0 stfb2_0 tfb2_0 1k
vtf3_5 stf3_5 0 {vdd*(floor(code_f3/32) - 2*floor(code_f3/64))}
rtf3_5 stf3_5 tf3_5 1k
vtfb3_5 stfb3_5 0 {vdd*(1 - floor(code_f3/32) + 2*floor(code_f3/64))}
rtfb3_5 stfb3_5 tfb3_5 1k
vtf3_4 stf3_4 0 {vdd*(floor(code_f3/16) - 2*floor(code_f3/32))}
rtf3_4 stf3_4 tf3_4 1k
vtfb3_4 stfb3_4 0 {vdd*(1 - floor(code_f3/16) + 2*floor(code_f3/32))}
rtfb3_4 stfb3_4 tfb3_4 1k
vtf3_3 stf3_3 0 {vdd*(floor(code_f3/8) - 2*floor(code_f3/16))}
rtf3_3 stf3_3 tf3_3 1k
vtfb3_3 stfb3_3 0 {vdd*(1 - floor(code_f3/8) + 2*floor(code_f3/16))}
rtfb3_3 stfb3_3 tfb3_3 1k
vtf3_2 stf3_2 0 {vdd*(floor(code_f3/4) - 2*floor(code_f3/8))}
rtf3_2 stf3_2 tf3_2 1k
vtfb3_2 stfb3_2 0 {vdd*(1 - floor(code_f3/4) + 2*floor(code_f3/8))}
rtfb3_2 stfb3_2 tfb3_2 1k
vtf3_1 stf3_1 0 {vdd*(floor(code_f3/2) - 2*floor(code_f3/4))}
rtf3_1 stf3_1 tf3_1 1k
vtfb3_1 stfb3_1 0 {vdd*(1 - floor(code_f3/2) + 2*floor(code_f3/4))}
rtfb3_1 stfb3_1 tfb3_1 1k
vtf3_0 stf3_0 0 {vdd*(floor(code_f3/1) - 2*floor(code_f3/2))}
rtf3_0 stf3_0 tf3_0 1k
vtfb3_0 stfb3_0 0 {vdd*(1 - floor(code_f3/1) + 2*floor(code_f3/2))}
rtfb3_0 stfb3_0 tfb3_0 1k
vtf4_5 stf4_5 0 {vdd*(floor(code_f4/32) - 2*floor(code_f4/64))}
rtf4_5 stf4_5 tf4_5 1k
vtfb4_5 stfb4_5 0 {vdd*(1 - floor(code_f4/32) + 2*floor(code_f4/64))}
rtfb4_5 stfb4_5 tfb4_5 1k
vtf4_4 stf4_4 0 {vdd*(floor(code_f4/16) - 2*floor(code_f4/32))}
rtf4_4 stf4_4 tf4_4 1k
vtfb4_4 stfb4_4 0 {vdd*(1 - floor(code_f4/16) + 2*floor(code_f4/32))}
rtfb4_4 stfb4_4 tfb4_4 1k
vtf4_3 stf4_3 0 {vdd*(floor(code_f4/8) - 2*floor(code_f4/16))}
rtf4_3 stf4_3 tf4_3 1k
vtfb4_3 stfb4_3 0 {vdd*(1 - floor(code_f4/8) + 2*floor(code_f4/16))}
rtfb4_3 stfb4_3 tfb4_3 1k
vtf4_2 stf4_2 0 {vdd*(floor(code_f4/4) - 2*floor(code_f4/8))}
rtf4_2 stf4_2 tf4_2 1k
vtfb4_2 stfb4_2 0 {vdd*(1 - floor(code_f4/4) + 2*floor(code_f4/8))}
rtfb4_2 stfb4_2 tfb4_2 1k
vtf4_1 stf4_1 0 {vdd*(floor(code_f4/2) - 2*floor(code_f4/4))}
rtf4_1 stf4_1 tf4_1 1k
vtfb4_1 stfb4_1 0 {vdd*(1 - floor(code_f4/2) + 2*floor(code_f4/4))}
rtfb4_1 stfb4_1 tfb4_1 1k
vtf4_0 stf4_0 0 {vdd*(floor(code_f4/1) - 2*floor(code_f4/2))}
rtf4_0 stf4_0 tf4_0 1k
vtfb4_0 stfb4_0 0 {vdd*(1 - floor(code_f4/1) + 2*floor(code_f4/2))}
rtfb4_0 stfb4_0 tfb4_0 1k
vtf5_5 stf5_5 0 {vdd*(floor(code_f5/32) - 2*floor(code_f5/64))}
rtf5_5 stf5_5 tf5_5 1k
vtfb5_5 stfb5_5 0 {vdd*(1 - floor(code_f5/32) + 2*floor(code_f5/64))}
rtfb5_5 stfb5_5 tfb5_5 1k
vtf5_4 stf5_4 0 {vdd*(floor(code_f5/16) - 2*floor(code_f5/32))}
rtf5_4 stf5_4 tf5_4 1k
vtfb5_4 stfb5_4 0 {vdd*(1 - floor(code_f5/16) + 2*floor(code_f5/32))}
rtfb5_4 stfb5_4 tfb5_4 1k
vtf5_3 stf5_3 0 {vdd*(floor(code_f5/8) - 2*floor(code_f5/16))}
rtf5_3 stf5_3 tf5_3 1k
vtfb5_3 stfb5_3 0 {vdd*(1 - floor(code_f5/8) + 2*floor(code_f5/16))}
rtfb5_3 stfb5_3 tfb5_3 1k
vtf5_2 stf5_2 0 {vdd*(floor(code_f5/4) - 2*floor(code_f5/8))}
rtf5_2 stf5_2 tf5_2 1k
vtfb5_2 stfb5_2 0 {vdd*(1 - floor(code_f5/4) + 2*floor(code_f5/8))}
rtfb5_2 stfb5_2 tfb5_2 1k
vtf5_1 stf5_1 0 {vdd*(floor(code_f5/2) - 2*floor(code_f5/4))}
rtf5_1 stf5_1 tf5_1 1k
vtfb5_1 stfb5_1 0 {vdd*(1 - floor(code_f5/2) + 2*floor(code_f5/4))}
rtfb5_1 stfb5_1 tfb5_1 1k
vtf5_0 stf5_0 0 {vdd*(floor(code_f5/1) - 2*floor(code_f5/2))}
rtf5_0 stf5_0 tf5_0 1k
vtfb5_0 stfb5_0 0 {vdd*(1 - floor(code_f5/1) + 2*floor(code_f5/2))}
rtfb5_0 stfb5_0 tfb5_0 1k
vtf6_5 stf6_5 0 {vdd*(floor(code_f6/32) - 2*floor(code_f6/64))}
rtf6_5 stf6_5 tf6_5 1k
vtfb6_5 stfb6_5 0 {vdd*(1 - floor(code_f6/32) + 2*floor(code_f6/64))}
rtfb6_5 stfb6_5 tfb6_5 1k
vtf6_4 stf6_4 0 {vdd*(floor(code_f6/16) - 2*floor(code_f6/32))}
rtf6_4 stf6_4 tf6_4 1k
vtfb6_4 stfb6_4 0 {vdd*(1 - floor(code_f6/16) + 2*floor(code_f6/32))}
rtfb6_4 stfb6_4 tfb6_4 1k
vtf6_3 stf6_3 0 {vdd*(floor(code_f6/8) - 2*floor(code_f6/16))}
rtf6_3 stf6_3 tf6_3 1k
vtfb6_3 stfb6_3 0 {vdd*(1 - floor(code_f6/8) + 2*floor(code_f6/16))}
rtfb6_3 stfb6_3 tfb6_3 1k
vtf6_2 stf6_2 0 {vdd*(floor(code_f6/4) - 2*floor(code_f6/8))}
rtf6_2 stf6_2 tf6_2 1k
vtfb6_2 stfb6_2 0 {vdd*(1 - floor(code_f6/4) + 2*floor(code_f6/8))}
rtfb6_2 stfb6_2 tfb6_2 1k
vtf6_1 stf6_1 0 {vdd*(floor(code_f6/2) - 2*floor(code_f6/4))}
rtf6_1 stf6_1 tf6_1 1k
vtfb6_1 stfb6_1 0 {vdd*(1 - floor(code_f6/2) + 2*floor(code_f6/4))}
rtfb6_1 stfb6_1 tfb6_1 1k
vtf6_0 stf6_0 0 {vdd*(floor(code_f6/1) - 2*floor(code_f6/2))}
rtf6_0 stf6_0 tf6_0 1k
vtfb6_0 stfb6_0 0 {vdd*(1 - floor(code_f6/1) + 2*floor(code_f6/2))}
rtfb6_0 stfb6_0 tfb6_0 1k
vtf7_5 stf7_5 0 {vdd*(floor(code_f7/32) - 2*floor(code_f7/64))}
rtf7_5 stf7_5 tf7_5 1k
vtfb7_5 stfb7_5 0 {vdd*(1 - floor(code_f7/32) + 2*floor(code_f7/64))}
rtfb7_5 stfb7_5 tfb7_5 1k
vtf7_4 stf7_4 0 {vdd*(floor(code_f7/16) - 2*floor(code_f7/32))}
rtf7_4 stf7_4 tf7_4 1k
vtfb7_4 stfb7_4 0 {vdd*(1 - floor(code_f7/16) + 2*floor(code_f7/32))}
rtfb7_4 stfb7_4 tfb7_4 1k
vtf7_3 stf7_3 0 {vdd*(floor(code_f7/8) - 2*floor(code_f7/16))}
rtf7_3 stf7_3 tf7_3 1k
vtfb7_3 stfb7_3 0 {vdd*(1 - floor(code_f7/8) + 2*floor(code_f7/16))}
rtfb7_3 stfb7_3 tfb7_3 1k
vtf7_2 stf7_2 0 {vdd*(floor(code_f7/4) - 2*floor(code_f7/8))}
rtf7_2 stf7_2 tf7_2 1k
vtfb7_2 stfb7_2 0 {vdd*(1 - floor(code_f7/4) + 2*floor(code_f7/8))}
rtfb7_2 stfb7_2 tfb7_2 1k
vtf7_1 stf7_1 0 {vdd*(floor(code_f7/2) - 2*floor(code_f7/4))}
rtf7_1 stf7_1 tf7_1 1k
vtfb7_1 stfb7_1 0 {vdd*(1 - floor(code_f7/2) + 2*floor(code_f7/4))}
rtfb7_1 stfb7_1 tfb7_1 1k
vtf7_0 stf7_0 0 {vdd*(floor(code_f7/1) - 2*floor(code_f7/2))}
rtf7_0 stf7_0 tf7_0 1k
vtfb7_0 stfb7_0 0 {vdd*(1 - floor(code_f7/1) + 2*floor(code_f7/2))}
rtfb7_0 stfb7_0 tfb7_0 1k

* encoder in d_cosim, reset released at the time release; it registers the latched coarse decisions
* and the fine outputs on the rising edge of clkd
vrst rst 0 pwl(0 0 {release - 25p} 0 {release + 25p} {vdd})
ainputs [clkd rst k1 k2 k3 k4 k5 k6 k7 fo1 fo2 fo3 fo4 fo5 fo6 fo7]
+ [q_clkd q_rst q_k1 q_k2 q_k3 q_k4 q_k5 q_k6 q_k7 q_fo1 q_fo2 q_fo3 q_fo4 q_fo5 q_fo6 q_fo7] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aencoder [q_clkd q_rst q_k1 q_k2 q_k3 q_k4 q_k5 q_k6 q_k7 q_fo1 q_fo2 q_fo3 q_fo4 q_fo5 q_fo6 q_fo7]
+ [q_d0 q_d1 q_d2 q_d3 q_d4 q_d5] null encoder_model
.model encoder_model d_cosim simulation="ivlng" sim_args=["encoder.vvp"] delay=100p
aobserve [q_d0 q_d1 q_d2 q_d3 q_d4 q_d5] [d0 d1 d2 d3 d4 d5] observe_bridge
.model observe_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.control
save clk vinp vinn xcore.busp xcore.busn xcore.top xcore.clkf xcore.resp xcore.resn d0 d1 d2 d3 d4 d5
+ k1 k2 k3 k4 k5 k6 k7 fo1 fo2 fo3 fo4 fo5 fo6 fo7 xcore.clkc xcore.xc4.gp xcore.xc4.gn
+ vpwr#branch vrp#branch vrn#branch
tran 50p $&tstop 0 500p
rusage totiter
wrdata waves.txt v(clk) v(vinp) v(vinn) v(xcore.busp) v(xcore.busn) v(xcore.top) v(xcore.clkf)
+ v(xcore.resp) v(xcore.resn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6)
+ v(k7) v(fo1) v(fo2) v(fo3) v(fo4) v(fo5) v(fo6) v(fo7) v(xcore.clkc) v(xcore.xc4.gp) v(xcore.xc4.gn)
+ i(vpwr) i(vrp) i(vrn)
.endc
.end
