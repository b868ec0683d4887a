adc6 core search: adc6_core trimming its comparators with the whole logic in d_cosim

* setup.spice includes the corner's models and parameters and the cells; stimulus.spice sets
* the reset release (release), the run length (tstop, tread) and the logic's compiled image
* logic.vvp, which fixes where the sequence starts and which codes are held.
* benches/decks.py writes both.
.include setup.spice
.include stimulus.spice
.csparam half={vdd/2}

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

* input held at mid-scale through 100 ohm a side; the sampler takes the mux in calibration
vip ip 0 0.6
vin in 0 0.6
rip ip vinp 100
rin in vinn 100

* core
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

* logic in d_cosim, reset released at the time release
* every line leaves the logic through a bridge with set edges and 1 kohm, about a small
* kit cell's drive, in place of 168 driver gates
vrst rst 0 pwl(0 0 {release - 25p} 0 {release + 25p} {vdd})
ainputs [clkd rst k1 k2 k3 k4 k5 k6 k7 fo1 fo2 fo3 fo4 fo5 fo6 fo7]
+ [q_clkd q_rst q_k1 q_k2 q_k3 q_k4 q_k5 q_k6 q_k7 q_fo1 q_fo2 q_fo3 q_fo4 q_fo5 q_fo6 q_fo7] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [q_clkd q_rst q_k1 q_k2 q_k3 q_k4 q_k5 q_k6 q_k7 q_fo1 q_fo2 q_fo3 q_fo4 q_fo5 q_fo6
+ q_fo7]
+ [q_tc1_0 q_tc1_1 q_tc1_2 q_tc1_3 q_tc1_4 q_tc1_5 q_tc2_0 q_tc2_1 q_tc2_2 q_tc2_3 q_tc2_4
+ q_tc2_5 q_tc3_0 q_tc3_1 q_tc3_2 q_tc3_3 q_tc3_4 q_tc3_5 q_tc4_0 q_tc4_1 q_tc4_2 q_tc4_3
+ q_tc4_4 q_tc4_5 q_tc5_0 q_tc5_1 q_tc5_2 q_tc5_3 q_tc5_4 q_tc5_5 q_tc6_0 q_tc6_1 q_tc6_2
+ q_tc6_3 q_tc6_4 q_tc6_5 q_tc7_0 q_tc7_1 q_tc7_2 q_tc7_3 q_tc7_4 q_tc7_5 q_tf1_0 q_tf1_1
+ q_tf1_2 q_tf1_3 q_tf1_4 q_tf1_5 q_tf2_0 q_tf2_1 q_tf2_2 q_tf2_3 q_tf2_4 q_tf2_5 q_tf3_0
+ q_tf3_1 q_tf3_2 q_tf3_3 q_tf3_4 q_tf3_5 q_tf4_0 q_tf4_1 q_tf4_2 q_tf4_3 q_tf4_4 q_tf4_5
+ q_tf5_0 q_tf5_1 q_tf5_2 q_tf5_3 q_tf5_4 q_tf5_5 q_tf6_0 q_tf6_1 q_tf6_2 q_tf6_3 q_tf6_4
+ q_tf6_5 q_tf7_0 q_tf7_1 q_tf7_2 q_tf7_3 q_tf7_4 q_tf7_5 q_tcb1_0 q_tcb1_1 q_tcb1_2 q_tcb1_3
+ q_tcb1_4 q_tcb1_5 q_tcb2_0 q_tcb2_1 q_tcb2_2 q_tcb2_3 q_tcb2_4 q_tcb2_5 q_tcb3_0 q_tcb3_1
+ q_tcb3_2 q_tcb3_3 q_tcb3_4 q_tcb3_5 q_tcb4_0 q_tcb4_1 q_tcb4_2 q_tcb4_3 q_tcb4_4 q_tcb4_5
+ q_tcb5_0 q_tcb5_1 q_tcb5_2 q_tcb5_3 q_tcb5_4 q_tcb5_5 q_tcb6_0 q_tcb6_1 q_tcb6_2 q_tcb6_3
+ q_tcb6_4 q_tcb6_5 q_tcb7_0 q_tcb7_1 q_tcb7_2 q_tcb7_3 q_tcb7_4 q_tcb7_5 q_tfb1_0 q_tfb1_1
+ q_tfb1_2 q_tfb1_3 q_tfb1_4 q_tfb1_5 q_tfb2_0 q_tfb2_1 q_tfb2_2 q_tfb2_3 q_tfb2_4 q_tfb2_5
+ q_tfb3_0 q_tfb3_1 q_tfb3_2 q_tfb3_3 q_tfb3_4 q_tfb3_5 q_tfb4_0 q_tfb4_1 q_tfb4_2 q_tfb4_3
+ q_tfb4_4 q_tfb4_5 q_tfb5_0 q_tfb5_1 q_tfb5_2 q_tfb5_3 q_tfb5_4 q_tfb5_5 q_tfb6_0 q_tfb6_1
+ q_tfb6_2 q_tfb6_3 q_tfb6_4 q_tfb6_5 q_tfb7_0 q_tfb7_1 q_tfb7_2 q_tfb7_3 q_tfb7_4 q_tfb7_5
+ q_sel0 q_sel1 q_sel2 q_sel3 q_cal q_skip q_done q_d0 q_d1 q_d2 q_d3 q_d4 q_d5] null logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=100p
aoutputs [q_tc1_0 q_tc1_1 q_tc1_2 q_tc1_3 q_tc1_4 q_tc1_5 q_tc2_0 q_tc2_1 q_tc2_2 q_tc2_3
+ q_tc2_4 q_tc2_5 q_tc3_0 q_tc3_1 q_tc3_2 q_tc3_3 q_tc3_4 q_tc3_5 q_tc4_0 q_tc4_1 q_tc4_2
+ q_tc4_3 q_tc4_4 q_tc4_5 q_tc5_0 q_tc5_1 q_tc5_2 q_tc5_3 q_tc5_4 q_tc5_5 q_tc6_0 q_tc6_1
+ q_tc6_2 q_tc6_3 q_tc6_4 q_tc6_5 q_tc7_0 q_tc7_1 q_tc7_2 q_tc7_3 q_tc7_4 q_tc7_5 q_tf1_0
+ q_tf1_1 q_tf1_2 q_tf1_3 q_tf1_4 q_tf1_5 q_tf2_0 q_tf2_1 q_tf2_2 q_tf2_3 q_tf2_4 q_tf2_5
+ q_tf3_0 q_tf3_1 q_tf3_2 q_tf3_3 q_tf3_4 q_tf3_5 q_tf4_0 q_tf4_1 q_tf4_2 q_tf4_3 q_tf4_4
+ q_tf4_5 q_tf5_0 q_tf5_1 q_tf5_2 q_tf5_3 q_tf5_4 q_tf5_5 q_tf6_0 q_tf6_1 q_tf6_2 q_tf6_3
+ q_tf6_4 q_tf6_5 q_tf7_0 q_tf7_1 q_tf7_2 q_tf7_3 q_tf7_4 q_tf7_5 q_tcb1_0 q_tcb1_1 q_tcb1_2
+ q_tcb1_3 q_tcb1_4 q_tcb1_5 q_tcb2_0 q_tcb2_1 q_tcb2_2 q_tcb2_3 q_tcb2_4 q_tcb2_5 q_tcb3_0
+ q_tcb3_1 q_tcb3_2 q_tcb3_3 q_tcb3_4 q_tcb3_5 q_tcb4_0 q_tcb4_1 q_tcb4_2 q_tcb4_3 q_tcb4_4
+ q_tcb4_5 q_tcb5_0 q_tcb5_1 q_tcb5_2 q_tcb5_3 q_tcb5_4 q_tcb5_5 q_tcb6_0 q_tcb6_1 q_tcb6_2
+ q_tcb6_3 q_tcb6_4 q_tcb6_5 q_tcb7_0 q_tcb7_1 q_tcb7_2 q_tcb7_3 q_tcb7_4 q_tcb7_5 q_tfb1_0
+ q_tfb1_1 q_tfb1_2 q_tfb1_3 q_tfb1_4 q_tfb1_5 q_tfb2_0 q_tfb2_1 q_tfb2_2 q_tfb2_3 q_tfb2_4
+ q_tfb2_5 q_tfb3_0 q_tfb3_1 q_tfb3_2 q_tfb3_3 q_tfb3_4 q_tfb3_5 q_tfb4_0 q_tfb4_1 q_tfb4_2
+ q_tfb4_3 q_tfb4_4 q_tfb4_5 q_tfb5_0 q_tfb5_1 q_tfb5_2 q_tfb5_3 q_tfb5_4 q_tfb5_5 q_tfb6_0
+ q_tfb6_1 q_tfb6_2 q_tfb6_3 q_tfb6_4 q_tfb6_5 q_tfb7_0 q_tfb7_1 q_tfb7_2 q_tfb7_3 q_tfb7_4
+ q_tfb7_5 q_sel0 q_sel1 q_sel2 q_sel3 q_cal q_skip]
+ [b_tc1_0 b_tc1_1 b_tc1_2 b_tc1_3 b_tc1_4 b_tc1_5 b_tc2_0 b_tc2_1 b_tc2_2 b_tc2_3 b_tc2_4
+ b_tc2_5 b_tc3_0 b_tc3_1 b_tc3_2 b_tc3_3 b_tc3_4 b_tc3_5 b_tc4_0 b_tc4_1 b_tc4_2 b_tc4_3
+ b_tc4_4 b_tc4_5 b_tc5_0 b_tc5_1 b_tc5_2 b_tc5_3 b_tc5_4 b_tc5_5 b_tc6_0 b_tc6_1 b_tc6_2
+ b_tc6_3 b_tc6_4 b_tc6_5 b_tc7_0 b_tc7_1 b_tc7_2 b_tc7_3 b_tc7_4 b_tc7_5 b_tf1_0 b_tf1_1
+ b_tf1_2 b_tf1_3 b_tf1_4 b_tf1_5 b_tf2_0 b_tf2_1 b_tf2_2 b_tf2_3 b_tf2_4 b_tf2_5 b_tf3_0
+ b_tf3_1 b_tf3_2 b_tf3_3 b_tf3_4 b_tf3_5 b_tf4_0 b_tf4_1 b_tf4_2 b_tf4_3 b_tf4_4 b_tf4_5
+ b_tf5_0 b_tf5_1 b_tf5_2 b_tf5_3 b_tf5_4 b_tf5_5 b_tf6_0 b_tf6_1 b_tf6_2 b_tf6_3 b_tf6_4
+ b_tf6_5 b_tf7_0 b_tf7_1 b_tf7_2 b_tf7_3 b_tf7_4 b_tf7_5 b_tcb1_0 b_tcb1_1 b_tcb1_2 b_tcb1_3
+ b_tcb1_4 b_tcb1_5 b_tcb2_0 b_tcb2_1 b_tcb2_2 b_tcb2_3 b_tcb2_4 b_tcb2_5 b_tcb3_0 b_tcb3_1
+ b_tcb3_2 b_tcb3_3 b_tcb3_4 b_tcb3_5 b_tcb4_0 b_tcb4_1 b_tcb4_2 b_tcb4_3 b_tcb4_4 b_tcb4_5
+ b_tcb5_0 b_tcb5_1 b_tcb5_2 b_tcb5_3 b_tcb5_4 b_tcb5_5 b_tcb6_0 b_tcb6_1 b_tcb6_2 b_tcb6_3
+ b_tcb6_4 b_tcb6_5 b_tcb7_0 b_tcb7_1 b_tcb7_2 b_tcb7_3 b_tcb7_4 b_tcb7_5 b_tfb1_0 b_tfb1_1
+ b_tfb1_2 b_tfb1_3 b_tfb1_4 b_tfb1_5 b_tfb2_0 b_tfb2_1 b_tfb2_2 b_tfb2_3 b_tfb2_4 b_tfb2_5
+ b_tfb3_0 b_tfb3_1 b_tfb3_2 b_tfb3_3 b_tfb3_4 b_tfb3_5 b_tfb4_0 b_tfb4_1 b_tfb4_2 b_tfb4_3
+ b_tfb4_4 b_tfb4_5 b_tfb5_0 b_tfb5_1 b_tfb5_2 b_tfb5_3 b_tfb5_4 b_tfb5_5 b_tfb6_0 b_tfb6_1
+ b_tfb6_2 b_tfb6_3 b_tfb6_4 b_tfb6_5 b_tfb7_0 b_tfb7_1 b_tfb7_2 b_tfb7_3 b_tfb7_4 b_tfb7_5
+ b_sel0 b_sel1 b_sel2 b_sel3 b_cal b_skip] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
rtc1_0 b_tc1_0 tc1_0 1k
rtc1_1 b_tc1_1 tc1_1 1k
rtc1_2 b_tc1_2 tc1_2 1k
rtc1_3 b_tc1_3 tc1_3 1k
rtc1_4 b_tc1_4 tc1_4 1k
rtc1_5 b_tc1_5 tc1_5 1k
rtc2_0 b_tc2_0 tc2_0 1k
rtc2_1 b_tc2_1 tc2_1 1k
rtc2_2 b_tc2_2 tc2_2 1k
rtc2_3 b_tc2_3 tc2_3 1k
rtc2_4 b_tc2_4 tc2_4 1k
rtc2_5 b_tc2_5 tc2_5 1k
rtc3_0 b_tc3_0 tc3_0 1k
rtc3_1 b_tc3_1 tc3_1 1k
rtc3_2 b_tc3_2 tc3_2 1k
rtc3_3 b_tc3_3 tc3_3 1k
rtc3_4 b_tc3_4 tc3_4 1k
rtc3_5 b_tc3_5 tc3_5 1k
rtc4_0 b_tc4_0 tc4_0 1k
rtc4_1 b_tc4_1 tc4_1 1k
rtc4_2 b_tc4_2 tc4_2 1k
rtc4_3 b_tc4_3 tc4_3 1k
rtc4_4 b_tc4_4 tc4_4 1k
rtc4_5 b_tc4_5 tc4_5 1k
rtc5_0 b_tc5_0 tc5_0 1k
rtc5_1 b_tc5_1 tc5_1 1k
rtc5_2 b_tc5_2 tc5_2 1k
rtc5_3 b_tc5_3 tc5_3 1k
rtc5_4 b_tc5_4 tc5_4 1k
rtc5_5 b_tc5_5 tc5_5 1k
rtc6_0 b_tc6_0 tc6_0 1k
rtc6_1 b_tc6_1 tc6_1 1k
rtc6_2 b_tc6_2 tc6_2 1k
rtc6_3 b_tc6_3 tc6_3 1k
rtc6_4 b_tc6_4 tc6_4 1k
rtc6_5 b_tc6_5 tc6_5 1k
rtc7_0 b_tc7_0 tc7_0 1k
rtc7_1 b_tc7_1 tc7_1 1k
rtc7_2 b_tc7_2 tc7_2 1k
rtc7_3 b_tc7_3 tc7_3 1k
rtc7_4 b_tc7_4 tc7_4 1k
rtc7_5 b_tc7_5 tc7_5 1k
rtf1_0 b_tf1_0 tf1_0 1k
rtf1_1 b_tf1_1 tf1_1 1k
rtf1_2 b_tf1_2 tf1_2 1k
rtf1_3 b_tf1_3 tf1_3 1k
rtf1_4 b_tf1_4 tf1_4 1k
rtf1_5 b_tf1_5 tf1_5 1k
rtf2_0 b_tf2_0 tf2_0 1k
rtf2_1 b_tf2_1 tf2_1 1k
rtf2_2 b_tf2_2 tf2_2 1k
rtf2_3 b_tf2_3 tf2_3 1k
rtf2_4 b_tf2_4 tf2_4 1k
rtf2_5 b_tf2_5 tf2_5 1k
rtf3_0 b_tf3_0 tf3_0 1k
rtf3_1 b_tf3_1 tf3_1 1k
rtf3_2 b_tf3_2 tf3_2 1k
rtf3_3 b_tf3_3 tf3_3 1k
rtf3_4 b_tf3_4 tf3_4 1k
rtf3_5 b_tf3_5 tf3_5 1k
rtf4_0 b_tf4_0 tf4_0 1k
rtf4_1 b_tf4_1 tf4_1 1k
rtf4_2 b_tf4_2 tf4_2 1k
rtf4_3 b_tf4_3 tf4_3 1k
rtf4_4 b_tf4_4 tf4_4 1k
rtf4_5 b_tf4_5 tf4_5 1k
rtf5_0 b_tf5_0 tf5_0 1k
rtf5_1 b_tf5_1 tf5_1 1k
rtf5_2 b_tf5_2 tf5_2 1k
rtf5_3 b_tf5_3 tf5_3 1k
rtf5_4 b_tf5_4 tf5_4 1k
rtf5_5 b_tf5_5 tf5_5 1k
rtf6_0 b_tf6_0 tf6_0 1k
rtf6_1 b_tf6_1 tf6_1 1k
rtf6_2 b_tf6_2 tf6_2 1k
rtf6_3 b_tf6_3 tf6_3 1k
rtf6_4 b_tf6_4 tf6_4 1k
rtf6_5 b_tf6_5 tf6_5 1k
rtf7_0 b_tf7_0 tf7_0 1k
rtf7_1 b_tf7_1 tf7_1 1k
rtf7_2 b_tf7_2 tf7_2 1k
rtf7_3 b_tf7_3 tf7_3 1k
rtf7_4 b_tf7_4 tf7_4 1k
rtf7_5 b_tf7_5 tf7_5 1k
rtcb1_0 b_tcb1_0 tcb1_0 1k
rtcb1_1 b_tcb1_1 tcb1_1 1k
rtcb1_2 b_tcb1_2 tcb1_2 1k
rtcb1_3 b_tcb1_3 tcb1_3 1k
rtcb1_4 b_tcb1_4 tcb1_4 1k
rtcb1_5 b_tcb1_5 tcb1_5 1k
rtcb2_0 b_tcb2_0 tcb2_0 1k
rtcb2_1 b_tcb2_1 tcb2_1 1k
rtcb2_2 b_tcb2_2 tcb2_2 1k
rtcb2_3 b_tcb2_3 tcb2_3 1k
rtcb2_4 b_tcb2_4 tcb2_4 1k
rtcb2_5 b_tcb2_5 tcb2_5 1k
rtcb3_0 b_tcb3_0 tcb3_0 1k
rtcb3_1 b_tcb3_1 tcb3_1 1k
rtcb3_2 b_tcb3_2 tcb3_2 1k
rtcb3_3 b_tcb3_3 tcb3_3 1k
rtcb3_4 b_tcb3_4 tcb3_4 1k
rtcb3_5 b_tcb3_5 tcb3_5 1k
rtcb4_0 b_tcb4_0 tcb4_0 1k
rtcb4_1 b_tcb4_1 tcb4_1 1k
rtcb4_2 b_tcb4_2 tcb4_2 1k
rtcb4_3 b_tcb4_3 tcb4_3 1k
rtcb4_4 b_tcb4_4 tcb4_4 1k
rtcb4_5 b_tcb4_5 tcb4_5 1k
rtcb5_0 b_tcb5_0 tcb5_0 1k
rtcb5_1 b_tcb5_1 tcb5_1 1k
rtcb5_2 b_tcb5_2 tcb5_2 1k
rtcb5_3 b_tcb5_3 tcb5_3 1k
rtcb5_4 b_tcb5_4 tcb5_4 1k
rtcb5_5 b_tcb5_5 tcb5_5 1k
rtcb6_0 b_tcb6_0 tcb6_0 1k
rtcb6_1 b_tcb6_1 tcb6_1 1k
rtcb6_2 b_tcb6_2 tcb6_2 1k
rtcb6_3 b_tcb6_3 tcb6_3 1k
rtcb6_4 b_tcb6_4 tcb6_4 1k
rtcb6_5 b_tcb6_5 tcb6_5 1k
rtcb7_0 b_tcb7_0 tcb7_0 1k
rtcb7_1 b_tcb7_1 tcb7_1 1k
rtcb7_2 b_tcb7_2 tcb7_2 1k
rtcb7_3 b_tcb7_3 tcb7_3 1k
rtcb7_4 b_tcb7_4 tcb7_4 1k
rtcb7_5 b_tcb7_5 tcb7_5 1k
rtfb1_0 b_tfb1_0 tfb1_0 1k
rtfb1_1 b_tfb1_1 tfb1_1 1k
rtfb1_2 b_tfb1_2 tfb1_2 1k
rtfb1_3 b_tfb1_3 tfb1_3 1k
rtfb1_4 b_tfb1_4 tfb1_4 1k
rtfb1_5 b_tfb1_5 tfb1_5 1k
rtfb2_0 b_tfb2_0 tfb2_0 1k
rtfb2_1 b_tfb2_1 tfb2_1 1k
rtfb2_2 b_tfb2_2 tfb2_2 1k
rtfb2_3 b_tfb2_3 tfb2_3 1k
rtfb2_4 b_tfb2_4 tfb2_4 1k
rtfb2_5 b_tfb2_5 tfb2_5 1k
rtfb3_0 b_tfb3_0 tfb3_0 1k
rtfb3_1 b_tfb3_1 tfb3_1 1k
rtfb3_2 b_tfb3_2 tfb3_2 1k
rtfb3_3 b_tfb3_3 tfb3_3 1k
rtfb3_4 b_tfb3_4 tfb3_4 1k
rtfb3_5 b_tfb3_5 tfb3_5 1k
rtfb4_0 b_tfb4_0 tfb4_0 1k
rtfb4_1 b_tfb4_1 tfb4_1 1k
rtfb4_2 b_tfb4_2 tfb4_2 1k
rtfb4_3 b_tfb4_3 tfb4_3 1k
rtfb4_4 b_tfb4_4 tfb4_4 1k
rtfb4_5 b_tfb4_5 tfb4_5 1k
rtfb5_0 b_tfb5_0 tfb5_0 1k
rtfb5_1 b_tfb5_1 tfb5_1 1k
rtfb5_2 b_tfb5_2 tfb5_2 1k
rtfb5_3 b_tfb5_3 tfb5_3 1k
rtfb5_4 b_tfb5_4 tfb5_4 1k
rtfb5_5 b_tfb5_5 tfb5_5 1k
rtfb6_0 b_tfb6_0 tfb6_0 1k
rtfb6_1 b_tfb6_1 tfb6_1 1k
rtfb6_2 b_tfb6_2 tfb6_2 1k
rtfb6_3 b_tfb6_3 tfb6_3 1k
rtfb6_4 b_tfb6_4 tfb6_4 1k
rtfb6_5 b_tfb6_5 tfb6_5 1k
rtfb7_0 b_tfb7_0 tfb7_0 1k
rtfb7_1 b_tfb7_1 tfb7_1 1k
rtfb7_2 b_tfb7_2 tfb7_2 1k
rtfb7_3 b_tfb7_3 tfb7_3 1k
rtfb7_4 b_tfb7_4 tfb7_4 1k
rtfb7_5 b_tfb7_5 tfb7_5 1k
rsel0 b_sel0 sel0 1k
rsel1 b_sel1 sel1 1k
rsel2 b_sel2 sel2 1k
rsel3 b_sel3 sel3 1k
rcal b_cal cal 1k
rskip b_skip skip 1k
aobserve [q_done q_d0 q_d1 q_d2 q_d3 q_d4 q_d5]
+ [cal_done d0 d1 d2 d3 d4 d5] output_bridge

.control
save clk cal_done cal skip d0 d1 d2 d3 d4 d5
save tc1_0 tc1_1 tc1_2 tc1_3 tc1_4 tc1_5
save tc2_0 tc2_1 tc2_2 tc2_3 tc2_4 tc2_5
save tc3_0 tc3_1 tc3_2 tc3_3 tc3_4 tc3_5
save tc4_0 tc4_1 tc4_2 tc4_3 tc4_4 tc4_5
save tc5_0 tc5_1 tc5_2 tc5_3 tc5_4 tc5_5
save tc6_0 tc6_1 tc6_2 tc6_3 tc6_4 tc6_5
save tc7_0 tc7_1 tc7_2 tc7_3 tc7_4 tc7_5
save tf1_0 tf1_1 tf1_2 tf1_3 tf1_4 tf1_5
save tf2_0 tf2_1 tf2_2 tf2_3 tf2_4 tf2_5
save tf3_0 tf3_1 tf3_2 tf3_3 tf3_4 tf3_5
save tf4_0 tf4_1 tf4_2 tf4_3 tf4_4 tf4_5
save tf5_0 tf5_1 tf5_2 tf5_3 tf5_4 tf5_5
save tf6_0 tf6_1 tf6_2 tf6_3 tf6_4 tf6_5
save tf7_0 tf7_1 tf7_2 tf7_3 tf7_4 tf7_5
tran 50p $&tstop 0 500p
rusage totiter
* only a run of the whole sequence reaches cal_done
meas tran done when v(cal_done)=$&half rise=1
foreach line tc1_0 tc1_1 tc1_2 tc1_3 tc1_4 tc1_5
  meas tran $line find v($line) at=$&tread
end
foreach line tc2_0 tc2_1 tc2_2 tc2_3 tc2_4 tc2_5
  meas tran $line find v($line) at=$&tread
end
foreach line tc3_0 tc3_1 tc3_2 tc3_3 tc3_4 tc3_5
  meas tran $line find v($line) at=$&tread
end
foreach line tc4_0 tc4_1 tc4_2 tc4_3 tc4_4 tc4_5
  meas tran $line find v($line) at=$&tread
end
foreach line tc5_0 tc5_1 tc5_2 tc5_3 tc5_4 tc5_5
  meas tran $line find v($line) at=$&tread
end
foreach line tc6_0 tc6_1 tc6_2 tc6_3 tc6_4 tc6_5
  meas tran $line find v($line) at=$&tread
end
foreach line tc7_0 tc7_1 tc7_2 tc7_3 tc7_4 tc7_5
  meas tran $line find v($line) at=$&tread
end
foreach line tf1_0 tf1_1 tf1_2 tf1_3 tf1_4 tf1_5
  meas tran $line find v($line) at=$&tread
end
foreach line tf2_0 tf2_1 tf2_2 tf2_3 tf2_4 tf2_5
  meas tran $line find v($line) at=$&tread
end
foreach line tf3_0 tf3_1 tf3_2 tf3_3 tf3_4 tf3_5
  meas tran $line find v($line) at=$&tread
end
foreach line tf4_0 tf4_1 tf4_2 tf4_3 tf4_4 tf4_5
  meas tran $line find v($line) at=$&tread
end
foreach line tf5_0 tf5_1 tf5_2 tf5_3 tf5_4 tf5_5
  meas tran $line find v($line) at=$&tread
end
foreach line tf6_0 tf6_1 tf6_2 tf6_3 tf6_4 tf6_5
  meas tran $line find v($line) at=$&tread
end
foreach line tf7_0 tf7_1 tf7_2 tf7_3 tf7_4 tf7_5
  meas tran $line find v($line) at=$&tread
end
.endc
.end
