adc6 coarse search: the seven coarse slices side by side on one clock generator, with the searches and threshold bisections in d_cosim

* setup.spice includes the corner's models and parameters and the cells; stimulus.spice sets
* the reset release (release) and the run length (tstop); search.vvp is the logic's compiled
* image. benches/decks.py writes all three for each run.
.include setup.spice
.include stimulus.spice

* The operating point fails with more than one channel, whose ladders float while cal is low.
* 1 Tohm from every node lets it converge and draws picoamperes.
.option rshunt=1e12

* supplies and references
vpwr vpwr 0 {vdd}
vrp rp0 0 {vrefp}
vrn rn0 0 {vrefn}

* clock through 50 ohm, 50 ps edges, 200 MHz at 50% duty
vclk clks 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clks clk 50

* one coarse comparator with its own input, references, ladder, mux switches and sampler
.include coarse_channel.sp

* input from the probe's word, 0.05 mV a step around the ideal threshold
.subckt word_input vdiff w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 params: i=4
.param threshold={(i - 4)*(vrefp - vrefn)/4}
bvin vdiff 0 v={threshold} + 5e-5*(1*v(w0) + 2*v(w1) + 4*v(w2) + 8*v(w3) + 16*v(w4) + 32*v(w5) + 64*v(w6) + 128*v(w7) + 256*v(w8) + 512*v(w9) + 1024*v(w10) + 2048*v(w11) - 2048)
.ends word_input

xvcm vcm vpwr 0 vcm

* the seven slices on the deadline latch, with no fine comparators: the fine deadline ends
* every conversion
xclk clk skip cal f1 f2 f3 f4 f5 f6 f7 v1 v2 v3 v4 v5 v6 v7 0 0 0 0 0 0 0
+ top topb trk trkb cnv cnvb kl k1 k2 k3 k4 k5 k6 k7 kb1 kb2 kb3 kb4 kb5 kb6 kb7 clkc clkf clkd
+ vpwr 0 clkgen
xw1 d1 w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7 w1_8 w1_9 w1_10 w1_11 word_input i=1
xc1 d1 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v1 f1
+ s1_5 s1_4 s1_3 s1_2 s1_1 s1_0 sb1_5 sb1_4 sb1_3 sb1_2 sb1_1 sb1_0 channel i=1
xw2 d2 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w2_8 w2_9 w2_10 w2_11 word_input i=2
xc2 d2 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v2 f2
+ s2_5 s2_4 s2_3 s2_2 s2_1 s2_0 sb2_5 sb2_4 sb2_3 sb2_2 sb2_1 sb2_0 channel i=2
xw3 d3 w3_0 w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 w3_8 w3_9 w3_10 w3_11 word_input i=3
xc3 d3 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v3 f3
+ s3_5 s3_4 s3_3 s3_2 s3_1 s3_0 sb3_5 sb3_4 sb3_3 sb3_2 sb3_1 sb3_0 channel i=3
xw4 d4 w4_0 w4_1 w4_2 w4_3 w4_4 w4_5 w4_6 w4_7 w4_8 w4_9 w4_10 w4_11 word_input i=4
xc4 d4 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v4 f4
+ s4_5 s4_4 s4_3 s4_2 s4_1 s4_0 sb4_5 sb4_4 sb4_3 sb4_2 sb4_1 sb4_0 channel i=4
xw5 d5 w5_0 w5_1 w5_2 w5_3 w5_4 w5_5 w5_6 w5_7 w5_8 w5_9 w5_10 w5_11 word_input i=5
xc5 d5 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v5 f5
+ s5_5 s5_4 s5_3 s5_2 s5_1 s5_0 sb5_5 sb5_4 sb5_3 sb5_2 sb5_1 sb5_0 channel i=5
xw6 d6 w6_0 w6_1 w6_2 w6_3 w6_4 w6_5 w6_6 w6_7 w6_8 w6_9 w6_10 w6_11 word_input i=6
xc6 d6 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v6 f6
+ s6_5 s6_4 s6_3 s6_2 s6_1 s6_0 sb6_5 sb6_4 sb6_3 sb6_2 sb6_1 sb6_0 channel i=6
xw7 d7 w7_0 w7_1 w7_2 w7_3 w7_4 w7_5 w7_6 w7_7 w7_8 w7_9 w7_10 w7_11 word_input i=7
xc7 d7 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v7 f7
+ s7_5 s7_4 s7_3 s7_2 s7_1 s7_0 sb7_5 sb7_4 sb7_3 sb7_2 sb7_1 sb7_0 channel i=7

* logic in d_cosim, reset released at the time release
* cal and skip leave inverted and reach the blocks through one kit inverter each; trims and
* the probe's words leave through bridges with set edges
vrst rst 0 pwl(0 0 {release - 25p} 0 {release + 25p} {vdd})
xdcal cal b_cal vpwr 0 sg13g2_inv_1
xdskip skip b_skip vpwr 0 sg13g2_inv_1
ainputs [clkd rst k1 k2 k3 k4 k5 k6 k7] [q_clkd q_rst q_k1 q_k2 q_k3 q_k4 q_k5 q_k6 q_k7] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asearch [q_clkd q_rst q_k1 q_k2 q_k3 q_k4 q_k5 q_k6 q_k7]
+ [ q_t1_0 q_t1_1 q_t1_2 q_t1_3 q_t1_4 q_t1_5 q_t2_0 q_t2_1 q_t2_2 q_t2_3 q_t2_4 q_t2_5 q_t3_0
+ q_t3_1 q_t3_2 q_t3_3 q_t3_4 q_t3_5 q_t4_0 q_t4_1 q_t4_2 q_t4_3 q_t4_4 q_t4_5 q_t5_0 q_t5_1 q_t5_2
+ q_t5_3 q_t5_4 q_t5_5 q_t6_0 q_t6_1 q_t6_2 q_t6_3 q_t6_4 q_t6_5 q_t7_0 q_t7_1 q_t7_2 q_t7_3 q_t7_4
+ q_t7_5 q_cal q_skip q_trial q_w1_0 q_w1_1 q_w1_2 q_w1_3 q_w1_4 q_w1_5 q_w1_6 q_w1_7 q_w1_8 q_w1_9
+ q_w1_10 q_w1_11 q_w2_0 q_w2_1 q_w2_2 q_w2_3 q_w2_4 q_w2_5 q_w2_6 q_w2_7 q_w2_8 q_w2_9 q_w2_10
+ q_w2_11 q_w3_0 q_w3_1 q_w3_2 q_w3_3 q_w3_4 q_w3_5 q_w3_6 q_w3_7 q_w3_8 q_w3_9 q_w3_10 q_w3_11
+ q_w4_0 q_w4_1 q_w4_2 q_w4_3 q_w4_4 q_w4_5 q_w4_6 q_w4_7 q_w4_8 q_w4_9 q_w4_10 q_w4_11 q_w5_0
+ q_w5_1 q_w5_2 q_w5_3 q_w5_4 q_w5_5 q_w5_6 q_w5_7 q_w5_8 q_w5_9 q_w5_10 q_w5_11 q_w6_0 q_w6_1
+ q_w6_2 q_w6_3 q_w6_4 q_w6_5 q_w6_6 q_w6_7 q_w6_8 q_w6_9 q_w6_10 q_w6_11 q_w7_0 q_w7_1 q_w7_2
+ q_w7_3 q_w7_4 q_w7_5 q_w7_6 q_w7_7 q_w7_8 q_w7_9 q_w7_10 q_w7_11 ] null search_model
.model search_model d_cosim simulation="ivlng" sim_args=["search.vvp"] delay=100p
acontrol [q_cal q_skip] [b_cal b_skip] control_bridge
.model control_bridge dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p
atrim [ q_t1_0 q_t1_1 q_t1_2 q_t1_3 q_t1_4 q_t1_5 q_t2_0 q_t2_1 q_t2_2 q_t2_3 q_t2_4 q_t2_5 q_t3_0
+ q_t3_1 q_t3_2 q_t3_3 q_t3_4 q_t3_5 q_t4_0 q_t4_1 q_t4_2 q_t4_3 q_t4_4 q_t4_5 q_t5_0 q_t5_1 q_t5_2
+ q_t5_3 q_t5_4 q_t5_5 q_t6_0 q_t6_1 q_t6_2 q_t6_3 q_t6_4 q_t6_5 q_t7_0 q_t7_1 q_t7_2 q_t7_3 q_t7_4
+ q_t7_5 ] [ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s3_0 s3_1 s3_2 s3_3 s3_4
+ s3_5 s4_0 s4_1 s4_2 s4_3 s4_4 s4_5 s5_0 s5_1 s5_2 s5_3 s5_4 s5_5 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5
+ s7_0 s7_1 s7_2 s7_3 s7_4 s7_5 ] trim_bridge
atrimb [ q_t1_0 q_t1_1 q_t1_2 q_t1_3 q_t1_4 q_t1_5 q_t2_0 q_t2_1 q_t2_2 q_t2_3 q_t2_4 q_t2_5 q_t3_0
+ q_t3_1 q_t3_2 q_t3_3 q_t3_4 q_t3_5 q_t4_0 q_t4_1 q_t4_2 q_t4_3 q_t4_4 q_t4_5 q_t5_0 q_t5_1 q_t5_2
+ q_t5_3 q_t5_4 q_t5_5 q_t6_0 q_t6_1 q_t6_2 q_t6_3 q_t6_4 q_t6_5 q_t7_0 q_t7_1 q_t7_2 q_t7_3 q_t7_4
+ q_t7_5 ] [ sb1_0 sb1_1 sb1_2 sb1_3 sb1_4 sb1_5 sb2_0 sb2_1 sb2_2 sb2_3 sb2_4 sb2_5 sb3_0 sb3_1
+ sb3_2 sb3_3 sb3_4 sb3_5 sb4_0 sb4_1 sb4_2 sb4_3 sb4_4 sb4_5 sb5_0 sb5_1 sb5_2 sb5_3 sb5_4 sb5_5
+ sb6_0 sb6_1 sb6_2 sb6_3 sb6_4 sb6_5 sb7_0 sb7_1 sb7_2 sb7_3 sb7_4 sb7_5 ] trimb_bridge
.model trim_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model trimb_bridge dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p
awords [q_trial q_w1_0 q_w1_1 q_w1_2 q_w1_3 q_w1_4 q_w1_5 q_w1_6 q_w1_7 q_w1_8 q_w1_9 q_w1_10
+ q_w1_11 q_w2_0 q_w2_1 q_w2_2 q_w2_3 q_w2_4 q_w2_5 q_w2_6 q_w2_7 q_w2_8 q_w2_9 q_w2_10 q_w2_11
+ q_w3_0 q_w3_1 q_w3_2 q_w3_3 q_w3_4 q_w3_5 q_w3_6 q_w3_7 q_w3_8 q_w3_9 q_w3_10 q_w3_11 q_w4_0
+ q_w4_1 q_w4_2 q_w4_3 q_w4_4 q_w4_5 q_w4_6 q_w4_7 q_w4_8 q_w4_9 q_w4_10 q_w4_11 q_w5_0 q_w5_1
+ q_w5_2 q_w5_3 q_w5_4 q_w5_5 q_w5_6 q_w5_7 q_w5_8 q_w5_9 q_w5_10 q_w5_11 q_w6_0 q_w6_1 q_w6_2
+ q_w6_3 q_w6_4 q_w6_5 q_w6_6 q_w6_7 q_w6_8 q_w6_9 q_w6_10 q_w6_11 q_w7_0 q_w7_1 q_w7_2 q_w7_3
+ q_w7_4 q_w7_5 q_w7_6 q_w7_7 q_w7_8 q_w7_9 q_w7_10 q_w7_11 ] [trial w1_0 w1_1 w1_2 w1_3 w1_4 w1_5
+ w1_6 w1_7 w1_8 w1_9 w1_10 w1_11 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 w2_6 w2_7 w2_8 w2_9 w2_10 w2_11 w3_0
+ w3_1 w3_2 w3_3 w3_4 w3_5 w3_6 w3_7 w3_8 w3_9 w3_10 w3_11 w4_0 w4_1 w4_2 w4_3 w4_4 w4_5 w4_6 w4_7
+ w4_8 w4_9 w4_10 w4_11 w5_0 w5_1 w5_2 w5_3 w5_4 w5_5 w5_6 w5_7 w5_8 w5_9 w5_10 w5_11 w6_0 w6_1 w6_2
+ w6_3 w6_4 w6_5 w6_6 w6_7 w6_8 w6_9 w6_10 w6_11 w7_0 w7_1 w7_2 w7_3 w7_4 w7_5 w7_6 w7_7 w7_8 w7_9
+ w7_10 w7_11 ] word_bridge
.model word_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

.control
save top clk trial k1 k2 k3 k4 k5 k6 k7 xc1.vinp xc1.vinn xc2.vinp xc2.vinn xc3.vinp xc3.vinn
+ xc4.vinp xc4.vinn xc5.vinp xc5.vinn xc6.vinp xc6.vinn xc7.vinp xc7.vinn s1_0 s1_1 s1_2 s1_3 s1_4
+ s1_5 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s4_0 s4_1 s4_2 s4_3 s4_4 s4_5
+ s5_0 s5_1 s5_2 s5_3 s5_4 s5_5 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s7_0 s7_1 s7_2 s7_3 s7_4 s7_5
tran 50p $&tstop 0 500p
rusage totiter
wrdata waves.txt v(top) v(clk) v(trial) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7)
+ v(xc1.vinp) v(xc1.vinn) v(xc2.vinp) v(xc2.vinn) v(xc3.vinp) v(xc3.vinn) v(xc4.vinp) v(xc4.vinn)
+ v(xc5.vinp) v(xc5.vinn) v(xc6.vinp) v(xc6.vinn) v(xc7.vinp) v(xc7.vinn) v(s1_0) v(s1_1) v(s1_2)
+ v(s1_3) v(s1_4) v(s1_5) v(s2_0) v(s2_1) v(s2_2) v(s2_3) v(s2_4) v(s2_5) v(s3_0) v(s3_1) v(s3_2)
+ v(s3_3) v(s3_4) v(s3_5) v(s4_0) v(s4_1) v(s4_2) v(s4_3) v(s4_4) v(s4_5) v(s5_0) v(s5_1) v(s5_2)
+ v(s5_3) v(s5_4) v(s5_5) v(s6_0) v(s6_1) v(s6_2) v(s6_3) v(s6_4) v(s6_5) v(s7_0) v(s7_1) v(s7_2)
+ v(s7_3) v(s7_4) v(s7_5)
.endc
.end
