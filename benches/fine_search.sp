adc6 fine search: the whole fine section on the cdac, searched in sequence with the logic in d_cosim

* setup.spice includes the corner's models and parameters and the cells; stimulus.spice sets
* the reset release (release), the run length (tstop, tread) and the logic's compiled image
* search.vvp.
* benches/converter.py writes both for each run.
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

* input held at mid-scale through 100 ohm a side
vip ip 0 0.6
vin in 0 0.6
rip ip vinp 100
rin in vinn 100

* calibration path and clocks
xsamp vinp vinn vcalp vcaln cal busp busn vpwr 0 sampler
xical calb cal vpwr 0 sg13g2_inv_2
xlad refp refn cal calb t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40
+ t48 t56 0 vpwr ladder
xmux t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56 sel3 sel2
+ sel1 sel0 cal vcalp vcaln vpwr 0 refmux
xvcm vcm vpwr 0 vcm

* the trimmed coarse comparators put every fine calibration level in segment 4, so the
* deadline latch takes k = 4; their valids arrive just after the strobe
xvalid coarsevalid clkc vpwr 0 sg13g2_buf_1
xclk clk skip cal vpwr vpwr vpwr vpwr 0 0 0
+ coarsevalid coarsevalid coarsevalid coarsevalid coarsevalid coarsevalid coarsevalid
+ fv1 fv2 fv3 fv4 fv5 fv6 fv7 top topb trk trkb cnv cnvb kl k1 k2 k3 k4 k5 k6 k7
+ kb1 kb2 kb3 kb4 kb5 kb6 kb7 clkc clkf clkd vpwr 0 clkgen

* residue and the fine section
xcdac busp busn refp refn vcm top topb trk trkb cnv cnvb kl k1 k2 k3 k4 k5 k6 k7 kb1 kb2 kb3 kb4 kb5
+ kb6 kb7 resp resn vpwr 0 cdac
xf1 resp resn clkf cal fo1 fn1 fv1
+ tf1_5 tf1_4 tf1_3 tf1_2 tf1_1 tf1_0 tfb1_5 tfb1_4 tfb1_3 tfb1_2 tfb1_1 tfb1_0 vpwr 0 fine_slice j=1
xf2 resp resn clkf cal fo2 fn2 fv2
+ tf2_5 tf2_4 tf2_3 tf2_2 tf2_1 tf2_0 tfb2_5 tfb2_4 tfb2_3 tfb2_2 tfb2_1 tfb2_0 vpwr 0 fine_slice j=2
xf3 resp resn clkf cal fo3 fn3 fv3
+ tf3_5 tf3_4 tf3_3 tf3_2 tf3_1 tf3_0 tfb3_5 tfb3_4 tfb3_3 tfb3_2 tfb3_1 tfb3_0 vpwr 0 fine_slice j=3
xf4 resp resn clkf cal fo4 fn4 fv4
+ tf4_5 tf4_4 tf4_3 tf4_2 tf4_1 tf4_0 tfb4_5 tfb4_4 tfb4_3 tfb4_2 tfb4_1 tfb4_0 vpwr 0 fine_slice j=4
xf5 resp resn clkf cal fo5 fn5 fv5
+ tf5_5 tf5_4 tf5_3 tf5_2 tf5_1 tf5_0 tfb5_5 tfb5_4 tfb5_3 tfb5_2 tfb5_1 tfb5_0 vpwr 0 fine_slice j=5
xf6 resp resn clkf cal fo6 fn6 fv6
+ tf6_5 tf6_4 tf6_3 tf6_2 tf6_1 tf6_0 tfb6_5 tfb6_4 tfb6_3 tfb6_2 tfb6_1 tfb6_0 vpwr 0 fine_slice j=6
xf7 resp resn clkf cal fo7 fn7 fv7
+ tf7_5 tf7_4 tf7_3 tf7_2 tf7_1 tf7_0 tfb7_5 tfb7_4 tfb7_3 tfb7_2 tfb7_1 tfb7_0 vpwr 0 fine_slice j=7

* logic in d_cosim, reset released at the time release
* outputs leave inverted through bridges with set edges and reach the blocks through one
* kit inverter each; the trim complements come from a second inverter
vrst rst 0 pwl(0 0 {release - 25p} 0 {release + 25p} {vdd})
ainputs [clkd rst fo1 fo2 fo3 fo4 fo5 fo6 fo7] [q_clkd q_rst q_fo1 q_fo2 q_fo3 q_fo4 q_fo5 q_fo6
+ q_fo7] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asearch [q_clkd q_rst q_fo1 q_fo2 q_fo3 q_fo4 q_fo5 q_fo6 q_fo7]
+ [ q_tf1_0 q_tf1_1 q_tf1_2 q_tf1_3 q_tf1_4 q_tf1_5 q_tf2_0 q_tf2_1 q_tf2_2 q_tf2_3 q_tf2_4 q_tf2_5
+ q_tf3_0 q_tf3_1 q_tf3_2 q_tf3_3 q_tf3_4 q_tf3_5 q_tf4_0 q_tf4_1 q_tf4_2 q_tf4_3 q_tf4_4 q_tf4_5
+ q_tf5_0 q_tf5_1 q_tf5_2 q_tf5_3 q_tf5_4 q_tf5_5 q_tf6_0 q_tf6_1 q_tf6_2 q_tf6_3 q_tf6_4 q_tf6_5
+ q_tf7_0 q_tf7_1 q_tf7_2 q_tf7_3 q_tf7_4 q_tf7_5
+ q_sel0 q_sel1 q_sel2 q_sel3 q_cal q_skip q_done] null search_model
.model search_model d_cosim simulation="ivlng" sim_args=["search.vvp"] delay=100p
aoutputs [ q_tf1_0 q_tf1_1 q_tf1_2 q_tf1_3 q_tf1_4 q_tf1_5 q_tf2_0 q_tf2_1 q_tf2_2 q_tf2_3 q_tf2_4
+ q_tf2_5 q_tf3_0 q_tf3_1 q_tf3_2 q_tf3_3 q_tf3_4 q_tf3_5 q_tf4_0 q_tf4_1 q_tf4_2 q_tf4_3 q_tf4_4
+ q_tf4_5 q_tf5_0 q_tf5_1 q_tf5_2 q_tf5_3 q_tf5_4 q_tf5_5 q_tf6_0 q_tf6_1 q_tf6_2 q_tf6_3 q_tf6_4
+ q_tf6_5 q_tf7_0 q_tf7_1 q_tf7_2 q_tf7_3 q_tf7_4 q_tf7_5
+ q_sel0 q_sel1 q_sel2 q_sel3 q_cal q_skip]
+ [ b_tf1_0 b_tf1_1 b_tf1_2 b_tf1_3 b_tf1_4 b_tf1_5 b_tf2_0 b_tf2_1 b_tf2_2 b_tf2_3 b_tf2_4 b_tf2_5
+ b_tf3_0 b_tf3_1 b_tf3_2 b_tf3_3 b_tf3_4 b_tf3_5 b_tf4_0 b_tf4_1 b_tf4_2 b_tf4_3 b_tf4_4 b_tf4_5
+ b_tf5_0 b_tf5_1 b_tf5_2 b_tf5_3 b_tf5_4 b_tf5_5 b_tf6_0 b_tf6_1 b_tf6_2 b_tf6_3 b_tf6_4 b_tf6_5
+ b_tf7_0 b_tf7_1 b_tf7_2 b_tf7_3 b_tf7_4 b_tf7_5
+ b_sel0 b_sel1 b_sel2 b_sel3 b_cal b_skip] output_bridge
.model output_bridge dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p
xd_tf1_0 tf1_0 b_tf1_0 vpwr 0 sg13g2_inv_1
xd_tfb1_0 tfb1_0 tf1_0 vpwr 0 sg13g2_inv_1
xd_tf1_1 tf1_1 b_tf1_1 vpwr 0 sg13g2_inv_1
xd_tfb1_1 tfb1_1 tf1_1 vpwr 0 sg13g2_inv_1
xd_tf1_2 tf1_2 b_tf1_2 vpwr 0 sg13g2_inv_1
xd_tfb1_2 tfb1_2 tf1_2 vpwr 0 sg13g2_inv_1
xd_tf1_3 tf1_3 b_tf1_3 vpwr 0 sg13g2_inv_1
xd_tfb1_3 tfb1_3 tf1_3 vpwr 0 sg13g2_inv_1
xd_tf1_4 tf1_4 b_tf1_4 vpwr 0 sg13g2_inv_1
xd_tfb1_4 tfb1_4 tf1_4 vpwr 0 sg13g2_inv_1
xd_tf1_5 tf1_5 b_tf1_5 vpwr 0 sg13g2_inv_1
xd_tfb1_5 tfb1_5 tf1_5 vpwr 0 sg13g2_inv_1
xd_tf2_0 tf2_0 b_tf2_0 vpwr 0 sg13g2_inv_1
xd_tfb2_0 tfb2_0 tf2_0 vpwr 0 sg13g2_inv_1
xd_tf2_1 tf2_1 b_tf2_1 vpwr 0 sg13g2_inv_1
xd_tfb2_1 tfb2_1 tf2_1 vpwr 0 sg13g2_inv_1
xd_tf2_2 tf2_2 b_tf2_2 vpwr 0 sg13g2_inv_1
xd_tfb2_2 tfb2_2 tf2_2 vpwr 0 sg13g2_inv_1
xd_tf2_3 tf2_3 b_tf2_3 vpwr 0 sg13g2_inv_1
xd_tfb2_3 tfb2_3 tf2_3 vpwr 0 sg13g2_inv_1
xd_tf2_4 tf2_4 b_tf2_4 vpwr 0 sg13g2_inv_1
xd_tfb2_4 tfb2_4 tf2_4 vpwr 0 sg13g2_inv_1
xd_tf2_5 tf2_5 b_tf2_5 vpwr 0 sg13g2_inv_1
xd_tfb2_5 tfb2_5 tf2_5 vpwr 0 sg13g2_inv_1
xd_tf3_0 tf3_0 b_tf3_0 vpwr 0 sg13g2_inv_1
xd_tfb3_0 tfb3_0 tf3_0 vpwr 0 sg13g2_inv_1
xd_tf3_1 tf3_1 b_tf3_1 vpwr 0 sg13g2_inv_1
xd_tfb3_1 tfb3_1 tf3_1 vpwr 0 sg13g2_inv_1
xd_tf3_2 tf3_2 b_tf3_2 vpwr 0 sg13g2_inv_1
xd_tfb3_2 tfb3_2 tf3_2 vpwr 0 sg13g2_inv_1
xd_tf3_3 tf3_3 b_tf3_3 vpwr 0 sg13g2_inv_1
xd_tfb3_3 tfb3_3 tf3_3 vpwr 0 sg13g2_inv_1
xd_tf3_4 tf3_4 b_tf3_4 vpwr 0 sg13g2_inv_1
xd_tfb3_4 tfb3_4 tf3_4 vpwr 0 sg13g2_inv_1
xd_tf3_5 tf3_5 b_tf3_5 vpwr 0 sg13g2_inv_1
xd_tfb3_5 tfb3_5 tf3_5 vpwr 0 sg13g2_inv_1
xd_tf4_0 tf4_0 b_tf4_0 vpwr 0 sg13g2_inv_1
xd_tfb4_0 tfb4_0 tf4_0 vpwr 0 sg13g2_inv_1
xd_tf4_1 tf4_1 b_tf4_1 vpwr 0 sg13g2_inv_1
xd_tfb4_1 tfb4_1 tf4_1 vpwr 0 sg13g2_inv_1
xd_tf4_2 tf4_2 b_tf4_2 vpwr 0 sg13g2_inv_1
xd_tfb4_2 tfb4_2 tf4_2 vpwr 0 sg13g2_inv_1
xd_tf4_3 tf4_3 b_tf4_3 vpwr 0 sg13g2_inv_1
xd_tfb4_3 tfb4_3 tf4_3 vpwr 0 sg13g2_inv_1
xd_tf4_4 tf4_4 b_tf4_4 vpwr 0 sg13g2_inv_1
xd_tfb4_4 tfb4_4 tf4_4 vpwr 0 sg13g2_inv_1
xd_tf4_5 tf4_5 b_tf4_5 vpwr 0 sg13g2_inv_1
xd_tfb4_5 tfb4_5 tf4_5 vpwr 0 sg13g2_inv_1
xd_tf5_0 tf5_0 b_tf5_0 vpwr 0 sg13g2_inv_1
xd_tfb5_0 tfb5_0 tf5_0 vpwr 0 sg13g2_inv_1
xd_tf5_1 tf5_1 b_tf5_1 vpwr 0 sg13g2_inv_1
xd_tfb5_1 tfb5_1 tf5_1 vpwr 0 sg13g2_inv_1
xd_tf5_2 tf5_2 b_tf5_2 vpwr 0 sg13g2_inv_1
xd_tfb5_2 tfb5_2 tf5_2 vpwr 0 sg13g2_inv_1
xd_tf5_3 tf5_3 b_tf5_3 vpwr 0 sg13g2_inv_1
xd_tfb5_3 tfb5_3 tf5_3 vpwr 0 sg13g2_inv_1
xd_tf5_4 tf5_4 b_tf5_4 vpwr 0 sg13g2_inv_1
xd_tfb5_4 tfb5_4 tf5_4 vpwr 0 sg13g2_inv_1
xd_tf5_5 tf5_5 b_tf5_5 vpwr 0 sg13g2_inv_1
xd_tfb5_5 tfb5_5 tf5_5 vpwr 0 sg13g2_inv_1
xd_tf6_0 tf6_0 b_tf6_0 vpwr 0 sg13g2_inv_1
xd_tfb6_0 tfb6_0 tf6_0 vpwr 0 sg13g2_inv_1
xd_tf6_1 tf6_1 b_tf6_1 vpwr 0 sg13g2_inv_1
xd_tfb6_1 tfb6_1 tf6_1 vpwr 0 sg13g2_inv_1
xd_tf6_2 tf6_2 b_tf6_2 vpwr 0 sg13g2_inv_1
xd_tfb6_2 tfb6_2 tf6_2 vpwr 0 sg13g2_inv_1
xd_tf6_3 tf6_3 b_tf6_3 vpwr 0 sg13g2_inv_1
xd_tfb6_3 tfb6_3 tf6_3 vpwr 0 sg13g2_inv_1
xd_tf6_4 tf6_4 b_tf6_4 vpwr 0 sg13g2_inv_1
xd_tfb6_4 tfb6_4 tf6_4 vpwr 0 sg13g2_inv_1
xd_tf6_5 tf6_5 b_tf6_5 vpwr 0 sg13g2_inv_1
xd_tfb6_5 tfb6_5 tf6_5 vpwr 0 sg13g2_inv_1
xd_tf7_0 tf7_0 b_tf7_0 vpwr 0 sg13g2_inv_1
xd_tfb7_0 tfb7_0 tf7_0 vpwr 0 sg13g2_inv_1
xd_tf7_1 tf7_1 b_tf7_1 vpwr 0 sg13g2_inv_1
xd_tfb7_1 tfb7_1 tf7_1 vpwr 0 sg13g2_inv_1
xd_tf7_2 tf7_2 b_tf7_2 vpwr 0 sg13g2_inv_1
xd_tfb7_2 tfb7_2 tf7_2 vpwr 0 sg13g2_inv_1
xd_tf7_3 tf7_3 b_tf7_3 vpwr 0 sg13g2_inv_1
xd_tfb7_3 tfb7_3 tf7_3 vpwr 0 sg13g2_inv_1
xd_tf7_4 tf7_4 b_tf7_4 vpwr 0 sg13g2_inv_1
xd_tfb7_4 tfb7_4 tf7_4 vpwr 0 sg13g2_inv_1
xd_tf7_5 tf7_5 b_tf7_5 vpwr 0 sg13g2_inv_1
xd_tfb7_5 tfb7_5 tf7_5 vpwr 0 sg13g2_inv_1
xd_sel0 sel0 b_sel0 vpwr 0 sg13g2_inv_1
xd_sel1 sel1 b_sel1 vpwr 0 sg13g2_inv_1
xd_sel2 sel2 b_sel2 vpwr 0 sg13g2_inv_1
xd_sel3 sel3 b_sel3 vpwr 0 sg13g2_inv_1
xd_cal cal b_cal vpwr 0 sg13g2_inv_1
xd_skip skip b_skip vpwr 0 sg13g2_inv_1

.control
save tf1_0 tf1_1 tf1_2 tf1_3 tf1_4 tf1_5 tf2_0 tf2_1 tf2_2 tf2_3 tf2_4 tf2_5 tf3_0 tf3_1 tf3_2 tf3_3
+ tf3_4 tf3_5 tf4_0 tf4_1 tf4_2 tf4_3 tf4_4 tf4_5 tf5_0 tf5_1 tf5_2 tf5_3 tf5_4 tf5_5 tf6_0 tf6_1
+ tf6_2 tf6_3 tf6_4 tf6_5 tf7_0 tf7_1 tf7_2 tf7_3 tf7_4 tf7_5 busp busn resp resn top clkf fo1 fo2
+ fo3 fo4 fo5 fo6 fo7 sel0 sel1 sel2 sel3 skip
tran 50p $&tstop 0 500p
rusage totiter
meas tran code1_0 find v(tf1_0) at=$&tread
meas tran code1_1 find v(tf1_1) at=$&tread
meas tran code1_2 find v(tf1_2) at=$&tread
meas tran code1_3 find v(tf1_3) at=$&tread
meas tran code1_4 find v(tf1_4) at=$&tread
meas tran code1_5 find v(tf1_5) at=$&tread
meas tran code2_0 find v(tf2_0) at=$&tread
meas tran code2_1 find v(tf2_1) at=$&tread
meas tran code2_2 find v(tf2_2) at=$&tread
meas tran code2_3 find v(tf2_3) at=$&tread
meas tran code2_4 find v(tf2_4) at=$&tread
meas tran code2_5 find v(tf2_5) at=$&tread
meas tran code3_0 find v(tf3_0) at=$&tread
meas tran code3_1 find v(tf3_1) at=$&tread
meas tran code3_2 find v(tf3_2) at=$&tread
meas tran code3_3 find v(tf3_3) at=$&tread
meas tran code3_4 find v(tf3_4) at=$&tread
meas tran code3_5 find v(tf3_5) at=$&tread
meas tran code4_0 find v(tf4_0) at=$&tread
meas tran code4_1 find v(tf4_1) at=$&tread
meas tran code4_2 find v(tf4_2) at=$&tread
meas tran code4_3 find v(tf4_3) at=$&tread
meas tran code4_4 find v(tf4_4) at=$&tread
meas tran code4_5 find v(tf4_5) at=$&tread
meas tran code5_0 find v(tf5_0) at=$&tread
meas tran code5_1 find v(tf5_1) at=$&tread
meas tran code5_2 find v(tf5_2) at=$&tread
meas tran code5_3 find v(tf5_3) at=$&tread
meas tran code5_4 find v(tf5_4) at=$&tread
meas tran code5_5 find v(tf5_5) at=$&tread
meas tran code6_0 find v(tf6_0) at=$&tread
meas tran code6_1 find v(tf6_1) at=$&tread
meas tran code6_2 find v(tf6_2) at=$&tread
meas tran code6_3 find v(tf6_3) at=$&tread
meas tran code6_4 find v(tf6_4) at=$&tread
meas tran code6_5 find v(tf6_5) at=$&tread
meas tran code7_0 find v(tf7_0) at=$&tread
meas tran code7_1 find v(tf7_1) at=$&tread
meas tran code7_2 find v(tf7_2) at=$&tread
meas tran code7_3 find v(tf7_3) at=$&tread
meas tran code7_4 find v(tf7_4) at=$&tread
meas tran code7_5 find v(tf7_5) at=$&tread
wrdata waves.txt v(busp) v(busn) v(resp) v(resn) v(top) v(clkf) v(sel0) v(sel1) v(sel2) v(sel3) v(skip)
.endc
.end
