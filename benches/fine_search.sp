adc6 fine search: the whole fine section on the cdac, searched in sequence, then its thresholds bisected, with the logic in d_cosim

* setup.spice includes the corner's models and parameters and the cells; stimulus.spice sets
* the reset release (release) and the run length (tstop); search.vvp is the logic's compiled
* image. benches/decks.py writes all three for each run.
.include setup.spice
.include stimulus.spice

* The operating point fails at the slow corner while the ladder floats with cal low.
* 1 Tohm from every node lets it converge and draws picoamperes.
.option rshunt=1e12

* supplies, references through 5 ohm and 1 nH, with the core's decoupling
vpwr vpwr 0 {vdd}
vrp rp0 0 {vrefp}
lrp rp0 rp1 1n
rrp rp1 refp 5
vrn rn0 0 {vrefn}
lrn rn0 rn1 1n
rrn rn1 refn 5
xdrp refp 0 cap_cmim w=81.6u l=81.6u
xdrn refn 0 cap_cmim w=81.6u l=81.6u
xwrp refp 0 cparasitic c=100f
xwrn refn 0 cparasitic c=100f

* clock through 50 ohm, 50 ps edges, 200 MHz at 50% duty
vclk clks 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
rclk clks clk 50

* input from the probe's word, 0.05 mV a step, through 100 ohm a side
bvin vdiff 0 v=5e-5*(1*v(w0) + 2*v(w1) + 4*v(w2) + 8*v(w3) + 16*v(w4) + 32*v(w5) + 64*v(w6) + 128*v(w7) + 256*v(w8) + 512*v(w9) + 1024*v(w10) + 2048*v(w11) - 2048)
bip ip 0 v=0.6 + 0.5*v(vdiff)
bin in 0 v=0.6 - 0.5*v(vdiff)
rip ip vinp 100
rin in vinn 100

* calibration path
* The mux's own switches, each fine comparator's pair driven while it is searched and the
* coarse pairs held off. The decoder is left out, and the logic's select reaches the gates
* through 1 kohm.
xsamp vinp vinn vcalp vcaln cal busp busn vpwr 0 sampler
xical calb cal vpwr 0 sg13g2_inv_2
xlad refp refn cal calb t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40
+ t48 t56 0 vpwr ladder
xswitches t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56
+ 0 0 0 0 0 0 0 gaten7 gaten8 gaten9 gaten10 gaten11 gaten12 gaten13
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr gatep7 gatep8 gatep9 gatep10 gatep11 gatep12 gatep13
+ vcalp vcaln 0 refmux_switches
rgaten7 sn7 gaten7 1k
rgatep7 sp7 gatep7 1k
rgaten8 sn8 gaten8 1k
rgatep8 sp8 gatep8 1k
rgaten9 sn9 gaten9 1k
rgatep9 sp9 gatep9 1k
rgaten10 sn10 gaten10 1k
rgatep10 sp10 gatep10 1k
rgaten11 sn11 gaten11 1k
rgatep11 sp11 gatep11 1k
rgaten12 sn12 gaten12 1k
rgatep12 sp12 gatep12 1k
rgaten13 sn13 gaten13 1k
rgatep13 sp13 gatep13 1k

xvcm vcm vpwr 0 vcm

* the trimmed coarse comparators put every fine level in segment 4, so the deadline latch
* takes k = 4; their valids arrive just after the strobe
xvalid coarsevalid clkc vpwr 0 sg13g2_buf_1
xclk clk skip cal vpwr vpwr vpwr vpwr 0 0 0
+ coarsevalid coarsevalid coarsevalid coarsevalid coarsevalid coarsevalid coarsevalid
+ fv1 fv2 fv3 fv4 fv5 fv6 fv7 top topb trk trkb cnv cnvb kl k1 k2 k3 k4 k5 k6 k7
+ kb1 kb2 kb3 kb4 kb5 kb6 kb7 clkc clkf clkd vpwr 0 clkgen

* residue and the fine section, trim lines from the logic through 1 kohm
xcdac busp busn refp refn vcm top topb trk trkb cnv cnvb kl k1 k2 k3 k4 k5 k6 k7 kb1 kb2 kb3 kb4 kb5
+ kb6 kb7 resp resn vpwr 0 cdac
.subckt fine_channel resp resn clkf cal outp outn valid s5 s4 s3 s2 s1 s0 sb5 sb4 sb3 sb2 sb1 sb0
+ vpwr params: j=4
xslice resp resn clkf cal outp outn valid trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vpwr 0 fine_slice j={j}
rtrim5 s5 trim5 1k
rtrim4 s4 trim4 1k
rtrim3 s3 trim3 1k
rtrim2 s2 trim2 1k
rtrim1 s1 trim1 1k
rtrim0 s0 trim0 1k
rtrimb5 sb5 trimb5 1k
rtrimb4 sb4 trimb4 1k
rtrimb3 sb3 trimb3 1k
rtrimb2 sb2 trimb2 1k
rtrimb1 sb1 trimb1 1k
rtrimb0 sb0 trimb0 1k
.ends fine_channel
xf1 resp resn clkf cal fo1 fn1 fv1
+ s1_5 s1_4 s1_3 s1_2 s1_1 s1_0 sb1_5 sb1_4 sb1_3 sb1_2 sb1_1 sb1_0 vpwr fine_channel j=1
xf2 resp resn clkf cal fo2 fn2 fv2
+ s2_5 s2_4 s2_3 s2_2 s2_1 s2_0 sb2_5 sb2_4 sb2_3 sb2_2 sb2_1 sb2_0 vpwr fine_channel j=2
xf3 resp resn clkf cal fo3 fn3 fv3
+ s3_5 s3_4 s3_3 s3_2 s3_1 s3_0 sb3_5 sb3_4 sb3_3 sb3_2 sb3_1 sb3_0 vpwr fine_channel j=3
xf4 resp resn clkf cal fo4 fn4 fv4
+ s4_5 s4_4 s4_3 s4_2 s4_1 s4_0 sb4_5 sb4_4 sb4_3 sb4_2 sb4_1 sb4_0 vpwr fine_channel j=4
xf5 resp resn clkf cal fo5 fn5 fv5
+ s5_5 s5_4 s5_3 s5_2 s5_1 s5_0 sb5_5 sb5_4 sb5_3 sb5_2 sb5_1 sb5_0 vpwr fine_channel j=5
xf6 resp resn clkf cal fo6 fn6 fv6
+ s6_5 s6_4 s6_3 s6_2 s6_1 s6_0 sb6_5 sb6_4 sb6_3 sb6_2 sb6_1 sb6_0 vpwr fine_channel j=6
xf7 resp resn clkf cal fo7 fn7 fv7
+ s7_5 s7_4 s7_3 s7_2 s7_1 s7_0 sb7_5 sb7_4 sb7_3 sb7_2 sb7_1 sb7_0 vpwr fine_channel j=7

* logic in d_cosim, reset released at the time release
* cal and skip leave inverted and reach the blocks through one kit inverter each; trims, mux
* selects and the probe's word leave through bridges with set edges
vrst rst 0 pwl(0 0 {release - 25p} 0 {release + 25p} {vdd})
xdcal cal b_cal vpwr 0 sg13g2_inv_1
xdskip skip b_skip vpwr 0 sg13g2_inv_1
ainputs [clkd rst fo1 fo2 fo3 fo4 fo5 fo6 fo7] [q_clkd q_rst q_fo1 q_fo2 q_fo3 q_fo4 q_fo5 q_fo6
+ q_fo7] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asearch [q_clkd q_rst q_fo1 q_fo2 q_fo3 q_fo4 q_fo5 q_fo6 q_fo7]
+ [ q_t1_0 q_t1_1 q_t1_2 q_t1_3 q_t1_4 q_t1_5 q_t2_0 q_t2_1 q_t2_2 q_t2_3 q_t2_4 q_t2_5 q_t3_0
+ q_t3_1 q_t3_2 q_t3_3 q_t3_4 q_t3_5 q_t4_0 q_t4_1 q_t4_2 q_t4_3 q_t4_4 q_t4_5 q_t5_0 q_t5_1 q_t5_2
+ q_t5_3 q_t5_4 q_t5_5 q_t6_0 q_t6_1 q_t6_2 q_t6_3 q_t6_4 q_t6_5 q_t7_0 q_t7_1 q_t7_2 q_t7_3 q_t7_4
+ q_t7_5 q_cal q_skip q_done q_tap7 q_tap8 q_tap9 q_tap10 q_tap11 q_tap12 q_tap13 q_w0 q_w1 q_w2
+ q_w3 q_w4 q_w5 q_w6 q_w7 q_w8 q_w9 q_w10 q_w11 q_trial q_probe0 q_probe1 q_probe2 ] null
+ search_model
.model search_model d_cosim simulation="ivlng" sim_args=["search.vvp"] delay=100p
acontrol [q_cal q_skip] [b_cal b_skip] control_bridge
.model control_bridge dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p
alevels [ q_t1_0 q_t1_1 q_t1_2 q_t1_3 q_t1_4 q_t1_5 q_t2_0 q_t2_1 q_t2_2 q_t2_3 q_t2_4 q_t2_5 q_t3_0
+ q_t3_1 q_t3_2 q_t3_3 q_t3_4 q_t3_5 q_t4_0 q_t4_1 q_t4_2 q_t4_3 q_t4_4 q_t4_5 q_t5_0 q_t5_1 q_t5_2
+ q_t5_3 q_t5_4 q_t5_5 q_t6_0 q_t6_1 q_t6_2 q_t6_3 q_t6_4 q_t6_5 q_t7_0 q_t7_1 q_t7_2 q_t7_3 q_t7_4
+ q_t7_5 q_tap7 q_tap8 q_tap9 q_tap10 q_tap11 q_tap12 q_tap13 ] [ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s2_0
+ s2_1 s2_2 s2_3 s2_4 s2_5 s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s4_0 s4_1 s4_2 s4_3 s4_4 s4_5 s5_0 s5_1
+ s5_2 s5_3 s5_4 s5_5 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s7_0 s7_1 s7_2 s7_3 s7_4 s7_5 sn7 sn8 sn9 sn10
+ sn11 sn12 sn13 ] level_bridge
ainverses [ q_t1_0 q_t1_1 q_t1_2 q_t1_3 q_t1_4 q_t1_5 q_t2_0 q_t2_1 q_t2_2 q_t2_3 q_t2_4 q_t2_5
+ q_t3_0 q_t3_1 q_t3_2 q_t3_3 q_t3_4 q_t3_5 q_t4_0 q_t4_1 q_t4_2 q_t4_3 q_t4_4 q_t4_5 q_t5_0 q_t5_1
+ q_t5_2 q_t5_3 q_t5_4 q_t5_5 q_t6_0 q_t6_1 q_t6_2 q_t6_3 q_t6_4 q_t6_5 q_t7_0 q_t7_1 q_t7_2 q_t7_3
+ q_t7_4 q_t7_5 q_tap7 q_tap8 q_tap9 q_tap10 q_tap11 q_tap12 q_tap13 ] [ sb1_0 sb1_1 sb1_2 sb1_3
+ sb1_4 sb1_5 sb2_0 sb2_1 sb2_2 sb2_3 sb2_4 sb2_5 sb3_0 sb3_1 sb3_2 sb3_3 sb3_4 sb3_5 sb4_0 sb4_1
+ sb4_2 sb4_3 sb4_4 sb4_5 sb5_0 sb5_1 sb5_2 sb5_3 sb5_4 sb5_5 sb6_0 sb6_1 sb6_2 sb6_3 sb6_4 sb6_5
+ sb7_0 sb7_1 sb7_2 sb7_3 sb7_4 sb7_5 sp7 sp8 sp9 sp10 sp11 sp12 sp13 ] inverse_bridge
.model level_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model inverse_bridge dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p
awords [ q_w0 q_w1 q_w2 q_w3 q_w4 q_w5 q_w6 q_w7 q_w8 q_w9 q_w10 q_w11 q_trial q_probe0 q_probe1
+ q_probe2 ] [ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 trial probe0 probe1 probe2 ] word_bridge
.model word_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

.control
save busp busn resp resn top clkf clk vinp vinn trial probe0 probe1 probe2 fo1 fo2 fo3 fo4 fo5 fo6
+ fo7 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s4_0
+ s4_1 s4_2 s4_3 s4_4 s4_5 s5_0 s5_1 s5_2 s5_3 s5_4 s5_5 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s7_0 s7_1
+ s7_2 s7_3 s7_4 s7_5
tran 50p $&tstop 0 500p
rusage totiter
wrdata waves.txt v(busp) v(busn) v(resp) v(resn) v(top) v(clkf) v(clk) v(vinp) v(vinn) v(trial)
+ v(probe0) v(probe1) v(probe2) v(fo1) v(fo2) v(fo3) v(fo4) v(fo5) v(fo6) v(fo7) v(s1_0) v(s1_1)
+ v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s2_0) v(s2_1) v(s2_2) v(s2_3) v(s2_4) v(s2_5) v(s3_0) v(s3_1)
+ v(s3_2) v(s3_3) v(s3_4) v(s3_5) v(s4_0) v(s4_1) v(s4_2) v(s4_3) v(s4_4) v(s4_5) v(s5_0) v(s5_1)
+ v(s5_2) v(s5_3) v(s5_4) v(s5_5) v(s6_0) v(s6_1) v(s6_2) v(s6_3) v(s6_4) v(s6_5) v(s7_0) v(s7_1)
+ v(s7_2) v(s7_3) v(s7_4) v(s7_5)
.endc
.end
