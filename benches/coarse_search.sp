adc6 coarse search: one coarse slice with its sampler, ladder and mux path, and the search in d_cosim

* setup.spice includes the corner's models and parameters and the cells; stimulus.spice sets
* the slice (.param slice), the reset release (release), the run length (tstop, tread) and the
* logic's compiled image search.vvp.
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
xclk clk skip cal cout 0 0 0 0 0 0 cvalid others others others others others others 0 0 0 0 0 0 0
+ top topb trk trkb cnv cnvb kl kcut k2 k3 k4 k5 k6 k7 kbcut kb2 kb3 kb4 kb5 kb6 kb7 clkc clkf clkd
+ vpwr 0 clkgen

* the slice under test sits on the deadline latch's first input; the six absent coarse
* comparators report valid just after the strobe and the fine deadline ends every conversion
xothers others clkc vpwr 0 sg13g2_buf_1
xslice busp busn refp refn vcm top topb trk trkb cnv cnvb clkc cal outp outn cvalid cout
+ trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vpwr 0 coarse_slice i={slice}

* logic in d_cosim, reset released at the time release
* outputs leave inverted through bridges with set edges and reach the blocks through one
* kit inverter each; the trim complements come from a second inverter
vrst rst 0 pwl(0 0 {release - 25p} 0 {release + 25p} {vdd})
ainputs [clkd rst kcut] [q_clkd q_rst q_kcut] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asearch [q_clkd q_rst q_kcut] [q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5
+ q_sel0 q_sel1 q_sel2 q_sel3 q_cal q_skip] null search_model
.model search_model d_cosim simulation="ivlng" sim_args=["search.vvp"] delay=100p
aoutputs [q_trim0 q_trim1 q_trim2 q_trim3 q_trim4 q_trim5 q_sel0 q_sel1 q_sel2 q_sel3 q_cal q_skip]
+ [b_trim0 b_trim1 b_trim2 b_trim3 b_trim4 b_trim5 b_sel0 b_sel1 b_sel2 b_sel3 b_cal b_skip] output_bridge
.model output_bridge dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p
xd_trim0 trim0 b_trim0 vpwr 0 sg13g2_inv_1
xd_trim1 trim1 b_trim1 vpwr 0 sg13g2_inv_1
xd_trim2 trim2 b_trim2 vpwr 0 sg13g2_inv_1
xd_trim3 trim3 b_trim3 vpwr 0 sg13g2_inv_1
xd_trim4 trim4 b_trim4 vpwr 0 sg13g2_inv_1
xd_trim5 trim5 b_trim5 vpwr 0 sg13g2_inv_1
xd_trimb0 trimb0 trim0 vpwr 0 sg13g2_inv_1
xd_trimb1 trimb1 trim1 vpwr 0 sg13g2_inv_1
xd_trimb2 trimb2 trim2 vpwr 0 sg13g2_inv_1
xd_trimb3 trimb3 trim3 vpwr 0 sg13g2_inv_1
xd_trimb4 trimb4 trim4 vpwr 0 sg13g2_inv_1
xd_trimb5 trimb5 trim5 vpwr 0 sg13g2_inv_1
xd_sel0 sel0 b_sel0 vpwr 0 sg13g2_inv_1
xd_sel1 sel1 b_sel1 vpwr 0 sg13g2_inv_1
xd_sel2 sel2 b_sel2 vpwr 0 sg13g2_inv_1
xd_sel3 sel3 b_sel3 vpwr 0 sg13g2_inv_1
xd_cal cal b_cal vpwr 0 sg13g2_inv_1
xd_skip skip b_skip vpwr 0 sg13g2_inv_1

.control
save trim0 trim1 trim2 trim3 trim4 trim5 kcut clk
tran 50p $&tstop 0 500p
rusage totiter
meas tran code0 find v(trim0) at=$&tread
meas tran code1 find v(trim1) at=$&tread
meas tran code2 find v(trim2) at=$&tread
meas tran code3 find v(trim3) at=$&tread
meas tran code4 find v(trim4) at=$&tread
meas tran code5 find v(trim5) at=$&tread
.endc
.end
