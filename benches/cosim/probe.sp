adc6 logic in d_cosim: calibration schedule probe
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The output bridge drives the complement and one kit inverter restores each
* net, which halves the transistor count and the run time of a buffer pair.
.subckt probe_buffer a y vdd
xdriver y a vdd 0 sg13g2_inv_1
cload y 0 5f
.ends

* supply, clock and reset
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
rclock clock_source clk 50
cclock clk 0 20f
vreset rst 0 pwl(0 0 19.975n 0 20.025n {vdd})

* comparator decisions
* c1 alternates at the judged edges of its search (52.5 ns, 62.5 ns, ...), so its code is 42
vc1 c1 0 pulse(0 {vdd} 49.975n 50p 50p 9.95n 20n)
vc2 c2 0 0
vc3 c3 0 {vdd}
vc4 c4 0 0
vc5 c5 0 {vdd}
vc6 c6 0 0
vc7 c7 0 {vdd}
vf1 f1 0 0
vf2 f2 0 {vdd}
vf3 f3 0 0
vf4 f4 0 {vdd}
vf5 f5 0 0
vf6 f6 0 {vdd}
vf7 f7 0 0

* logic
* d_cosim input i is pins[i] and output i is bit i of {d, cal_done, skip, cal, sel, trim}
ainputs [clk rst c1 c2 c3 c4 c5 c6 c7 f1 f2 f3
+ f4 f5 f6 f7]
+ [q_clk q_rst q_c1 q_c2 q_c3 q_c4 q_c5 q_c6 q_c7 q_f1 q_f2 q_f3
+ q_f4 q_f5 q_f6 q_f7] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [q_clk q_rst q_c1 q_c2 q_c3 q_c4 q_c5 q_c6 q_c7 q_f1 q_f2 q_f3
+ q_f4 q_f5 q_f6 q_f7]
+ [q_t0_0 q_t0_1 q_t0_2 q_t0_3 q_t0_4 q_t0_5 q_t1_0 q_t1_1 q_t1_2 q_t1_3 q_t1_4 q_t1_5
+ q_t2_0 q_t2_1 q_t2_2 q_t2_3 q_t2_4 q_t2_5 q_t3_0 q_t3_1 q_t3_2 q_t3_3 q_t3_4 q_t3_5
+ q_t4_0 q_t4_1 q_t4_2 q_t4_3 q_t4_4 q_t4_5 q_t5_0 q_t5_1 q_t5_2 q_t5_3 q_t5_4 q_t5_5
+ q_t6_0 q_t6_1 q_t6_2 q_t6_3 q_t6_4 q_t6_5 q_t7_0 q_t7_1 q_t7_2 q_t7_3 q_t7_4 q_t7_5
+ q_t8_0 q_t8_1 q_t8_2 q_t8_3 q_t8_4 q_t8_5 q_t9_0 q_t9_1 q_t9_2 q_t9_3 q_t9_4 q_t9_5
+ q_t10_0 q_t10_1 q_t10_2 q_t10_3 q_t10_4 q_t10_5 q_t11_0 q_t11_1 q_t11_2 q_t11_3 q_t11_4 q_t11_5
+ q_t12_0 q_t12_1 q_t12_2 q_t12_3 q_t12_4 q_t12_5 q_t13_0 q_t13_1 q_t13_2 q_t13_3 q_t13_4 q_t13_5
+ q_sel0 q_sel1 q_sel2 q_sel3 q_cal q_skip q_done q_d0 q_d1 q_d2 q_d3 q_d4
+ q_d5] null logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["adc6_logic.vvp"] delay=100p
aoutputs [q_t0_0 q_t0_1 q_t0_2 q_t0_3 q_t0_4 q_t0_5 q_t1_0 q_t1_1 q_t1_2 q_t1_3 q_t1_4 q_t1_5
+ q_t2_0 q_t2_1 q_t2_2 q_t2_3 q_t2_4 q_t2_5 q_t3_0 q_t3_1 q_t3_2 q_t3_3 q_t3_4 q_t3_5
+ q_t4_0 q_t4_1 q_t4_2 q_t4_3 q_t4_4 q_t4_5 q_t5_0 q_t5_1 q_t5_2 q_t5_3 q_t5_4 q_t5_5
+ q_t6_0 q_t6_1 q_t6_2 q_t6_3 q_t6_4 q_t6_5 q_t7_0 q_t7_1 q_t7_2 q_t7_3 q_t7_4 q_t7_5
+ q_t8_0 q_t8_1 q_t8_2 q_t8_3 q_t8_4 q_t8_5 q_t9_0 q_t9_1 q_t9_2 q_t9_3 q_t9_4 q_t9_5
+ q_t10_0 q_t10_1 q_t10_2 q_t10_3 q_t10_4 q_t10_5 q_t11_0 q_t11_1 q_t11_2 q_t11_3 q_t11_4 q_t11_5
+ q_t12_0 q_t12_1 q_t12_2 q_t12_3 q_t12_4 q_t12_5 q_t13_0 q_t13_1 q_t13_2 q_t13_3 q_t13_4 q_t13_5
+ q_sel0 q_sel1 q_sel2 q_sel3 q_cal q_skip q_done q_d0 q_d1 q_d2 q_d3 q_d4
+ q_d5]
+ [b_t0_0 b_t0_1 b_t0_2 b_t0_3 b_t0_4 b_t0_5 b_t1_0 b_t1_1 b_t1_2 b_t1_3 b_t1_4 b_t1_5
+ b_t2_0 b_t2_1 b_t2_2 b_t2_3 b_t2_4 b_t2_5 b_t3_0 b_t3_1 b_t3_2 b_t3_3 b_t3_4 b_t3_5
+ b_t4_0 b_t4_1 b_t4_2 b_t4_3 b_t4_4 b_t4_5 b_t5_0 b_t5_1 b_t5_2 b_t5_3 b_t5_4 b_t5_5
+ b_t6_0 b_t6_1 b_t6_2 b_t6_3 b_t6_4 b_t6_5 b_t7_0 b_t7_1 b_t7_2 b_t7_3 b_t7_4 b_t7_5
+ b_t8_0 b_t8_1 b_t8_2 b_t8_3 b_t8_4 b_t8_5 b_t9_0 b_t9_1 b_t9_2 b_t9_3 b_t9_4 b_t9_5
+ b_t10_0 b_t10_1 b_t10_2 b_t10_3 b_t10_4 b_t10_5 b_t11_0 b_t11_1 b_t11_2 b_t11_3 b_t11_4 b_t11_5
+ b_t12_0 b_t12_1 b_t12_2 b_t12_3 b_t12_4 b_t12_5 b_t13_0 b_t13_1 b_t13_2 b_t13_3 b_t13_4 b_t13_5
+ b_sel0 b_sel1 b_sel2 b_sel3 b_cal b_skip b_done b_d0 b_d1 b_d2 b_d3 b_d4
+ b_d5] output_bridge
.model output_bridge dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=100p t_fall=100p
xt0_0 b_t0_0 t0_0 vdd probe_buffer
xt0_1 b_t0_1 t0_1 vdd probe_buffer
xt0_2 b_t0_2 t0_2 vdd probe_buffer
xt0_3 b_t0_3 t0_3 vdd probe_buffer
xt0_4 b_t0_4 t0_4 vdd probe_buffer
xt0_5 b_t0_5 t0_5 vdd probe_buffer
xt1_0 b_t1_0 t1_0 vdd probe_buffer
xt1_1 b_t1_1 t1_1 vdd probe_buffer
xt1_2 b_t1_2 t1_2 vdd probe_buffer
xt1_3 b_t1_3 t1_3 vdd probe_buffer
xt1_4 b_t1_4 t1_4 vdd probe_buffer
xt1_5 b_t1_5 t1_5 vdd probe_buffer
xt2_0 b_t2_0 t2_0 vdd probe_buffer
xt2_1 b_t2_1 t2_1 vdd probe_buffer
xt2_2 b_t2_2 t2_2 vdd probe_buffer
xt2_3 b_t2_3 t2_3 vdd probe_buffer
xt2_4 b_t2_4 t2_4 vdd probe_buffer
xt2_5 b_t2_5 t2_5 vdd probe_buffer
xt3_0 b_t3_0 t3_0 vdd probe_buffer
xt3_1 b_t3_1 t3_1 vdd probe_buffer
xt3_2 b_t3_2 t3_2 vdd probe_buffer
xt3_3 b_t3_3 t3_3 vdd probe_buffer
xt3_4 b_t3_4 t3_4 vdd probe_buffer
xt3_5 b_t3_5 t3_5 vdd probe_buffer
xt4_0 b_t4_0 t4_0 vdd probe_buffer
xt4_1 b_t4_1 t4_1 vdd probe_buffer
xt4_2 b_t4_2 t4_2 vdd probe_buffer
xt4_3 b_t4_3 t4_3 vdd probe_buffer
xt4_4 b_t4_4 t4_4 vdd probe_buffer
xt4_5 b_t4_5 t4_5 vdd probe_buffer
xt5_0 b_t5_0 t5_0 vdd probe_buffer
xt5_1 b_t5_1 t5_1 vdd probe_buffer
xt5_2 b_t5_2 t5_2 vdd probe_buffer
xt5_3 b_t5_3 t5_3 vdd probe_buffer
xt5_4 b_t5_4 t5_4 vdd probe_buffer
xt5_5 b_t5_5 t5_5 vdd probe_buffer
xt6_0 b_t6_0 t6_0 vdd probe_buffer
xt6_1 b_t6_1 t6_1 vdd probe_buffer
xt6_2 b_t6_2 t6_2 vdd probe_buffer
xt6_3 b_t6_3 t6_3 vdd probe_buffer
xt6_4 b_t6_4 t6_4 vdd probe_buffer
xt6_5 b_t6_5 t6_5 vdd probe_buffer
xt7_0 b_t7_0 t7_0 vdd probe_buffer
xt7_1 b_t7_1 t7_1 vdd probe_buffer
xt7_2 b_t7_2 t7_2 vdd probe_buffer
xt7_3 b_t7_3 t7_3 vdd probe_buffer
xt7_4 b_t7_4 t7_4 vdd probe_buffer
xt7_5 b_t7_5 t7_5 vdd probe_buffer
xt8_0 b_t8_0 t8_0 vdd probe_buffer
xt8_1 b_t8_1 t8_1 vdd probe_buffer
xt8_2 b_t8_2 t8_2 vdd probe_buffer
xt8_3 b_t8_3 t8_3 vdd probe_buffer
xt8_4 b_t8_4 t8_4 vdd probe_buffer
xt8_5 b_t8_5 t8_5 vdd probe_buffer
xt9_0 b_t9_0 t9_0 vdd probe_buffer
xt9_1 b_t9_1 t9_1 vdd probe_buffer
xt9_2 b_t9_2 t9_2 vdd probe_buffer
xt9_3 b_t9_3 t9_3 vdd probe_buffer
xt9_4 b_t9_4 t9_4 vdd probe_buffer
xt9_5 b_t9_5 t9_5 vdd probe_buffer
xt10_0 b_t10_0 t10_0 vdd probe_buffer
xt10_1 b_t10_1 t10_1 vdd probe_buffer
xt10_2 b_t10_2 t10_2 vdd probe_buffer
xt10_3 b_t10_3 t10_3 vdd probe_buffer
xt10_4 b_t10_4 t10_4 vdd probe_buffer
xt10_5 b_t10_5 t10_5 vdd probe_buffer
xt11_0 b_t11_0 t11_0 vdd probe_buffer
xt11_1 b_t11_1 t11_1 vdd probe_buffer
xt11_2 b_t11_2 t11_2 vdd probe_buffer
xt11_3 b_t11_3 t11_3 vdd probe_buffer
xt11_4 b_t11_4 t11_4 vdd probe_buffer
xt11_5 b_t11_5 t11_5 vdd probe_buffer
xt12_0 b_t12_0 t12_0 vdd probe_buffer
xt12_1 b_t12_1 t12_1 vdd probe_buffer
xt12_2 b_t12_2 t12_2 vdd probe_buffer
xt12_3 b_t12_3 t12_3 vdd probe_buffer
xt12_4 b_t12_4 t12_4 vdd probe_buffer
xt12_5 b_t12_5 t12_5 vdd probe_buffer
xt13_0 b_t13_0 t13_0 vdd probe_buffer
xt13_1 b_t13_1 t13_1 vdd probe_buffer
xt13_2 b_t13_2 t13_2 vdd probe_buffer
xt13_3 b_t13_3 t13_3 vdd probe_buffer
xt13_4 b_t13_4 t13_4 vdd probe_buffer
xt13_5 b_t13_5 t13_5 vdd probe_buffer
xsel0 b_sel0 sel0 vdd probe_buffer
xsel1 b_sel1 sel1 vdd probe_buffer
xsel2 b_sel2 sel2 vdd probe_buffer
xsel3 b_sel3 sel3 vdd probe_buffer
xcal b_cal cal vdd probe_buffer
xskip b_skip skip vdd probe_buffer
xdone b_done done vdd probe_buffer
xd0 b_d0 d0 vdd probe_buffer
xd1 b_d1 d1 vdd probe_buffer
xd2 b_d2 d2 vdd probe_buffer
xd3 b_d3 d3 vdd probe_buffer
xd4 b_d4 d4 vdd probe_buffer
xd5 b_d5 d5 vdd probe_buffer

.control
shell iverilog -g2012 -s adc6_logic_cosim -o adc6_logic.vvp $ROOT/rtl/clock_gate.sv $ROOT/rtl/sar_trim.sv $ROOT/rtl/cal_search.sv $ROOT/rtl/encoder.sv $ROOT/rtl/adc6_logic.sv $ROOT/benches/cosim/adc6_logic_cosim.sv
if $shellstatus > 0
  echo "probe: iverilog failed"
  quit 1
end
save vdd clk rst t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t7_0 t7_1 t7_2 t7_3 t7_4 t7_5 t8_0 t8_1 t8_2 t8_3 t8_4 t8_5 t9_0 t9_1 t9_2 t9_3 t9_4 t9_5 t10_0 t10_1 t10_2 t10_3 t10_4 t10_5 t11_0 t11_1 t11_2 t11_3 t11_4 t11_5 t12_0 t12_1 t12_2 t12_3 t12_4 t12_5 t13_0 t13_1 t13_2 t13_3 t13_4 t13_5 sel0 sel1 sel2 sel3 cal skip done d0 d1 d2 d3 d4 d5
tran 50p 970n 0 500p
let half = v(vdd)[0] / 2
let code0 = 1 * (v(t0_0) gt half) + 2 * (v(t0_1) gt half) + 4 * (v(t0_2) gt half) + 8 * (v(t0_3) gt half) + 16 * (v(t0_4) gt half) + 32 * (v(t0_5) gt half)
let code1 = 1 * (v(t1_0) gt half) + 2 * (v(t1_1) gt half) + 4 * (v(t1_2) gt half) + 8 * (v(t1_3) gt half) + 16 * (v(t1_4) gt half) + 32 * (v(t1_5) gt half)
let code2 = 1 * (v(t2_0) gt half) + 2 * (v(t2_1) gt half) + 4 * (v(t2_2) gt half) + 8 * (v(t2_3) gt half) + 16 * (v(t2_4) gt half) + 32 * (v(t2_5) gt half)
let code3 = 1 * (v(t3_0) gt half) + 2 * (v(t3_1) gt half) + 4 * (v(t3_2) gt half) + 8 * (v(t3_3) gt half) + 16 * (v(t3_4) gt half) + 32 * (v(t3_5) gt half)
let code4 = 1 * (v(t4_0) gt half) + 2 * (v(t4_1) gt half) + 4 * (v(t4_2) gt half) + 8 * (v(t4_3) gt half) + 16 * (v(t4_4) gt half) + 32 * (v(t4_5) gt half)
let code5 = 1 * (v(t5_0) gt half) + 2 * (v(t5_1) gt half) + 4 * (v(t5_2) gt half) + 8 * (v(t5_3) gt half) + 16 * (v(t5_4) gt half) + 32 * (v(t5_5) gt half)
let code6 = 1 * (v(t6_0) gt half) + 2 * (v(t6_1) gt half) + 4 * (v(t6_2) gt half) + 8 * (v(t6_3) gt half) + 16 * (v(t6_4) gt half) + 32 * (v(t6_5) gt half)
let code7 = 1 * (v(t7_0) gt half) + 2 * (v(t7_1) gt half) + 4 * (v(t7_2) gt half) + 8 * (v(t7_3) gt half) + 16 * (v(t7_4) gt half) + 32 * (v(t7_5) gt half)
let code8 = 1 * (v(t8_0) gt half) + 2 * (v(t8_1) gt half) + 4 * (v(t8_2) gt half) + 8 * (v(t8_3) gt half) + 16 * (v(t8_4) gt half) + 32 * (v(t8_5) gt half)
let code9 = 1 * (v(t9_0) gt half) + 2 * (v(t9_1) gt half) + 4 * (v(t9_2) gt half) + 8 * (v(t9_3) gt half) + 16 * (v(t9_4) gt half) + 32 * (v(t9_5) gt half)
let code10 = 1 * (v(t10_0) gt half) + 2 * (v(t10_1) gt half) + 4 * (v(t10_2) gt half) + 8 * (v(t10_3) gt half) + 16 * (v(t10_4) gt half) + 32 * (v(t10_5) gt half)
let code11 = 1 * (v(t11_0) gt half) + 2 * (v(t11_1) gt half) + 4 * (v(t11_2) gt half) + 8 * (v(t11_3) gt half) + 16 * (v(t11_4) gt half) + 32 * (v(t11_5) gt half)
let code12 = 1 * (v(t12_0) gt half) + 2 * (v(t12_1) gt half) + 4 * (v(t12_2) gt half) + 8 * (v(t12_3) gt half) + 16 * (v(t12_4) gt half) + 32 * (v(t12_5) gt half)
let code13 = 1 * (v(t13_0) gt half) + 2 * (v(t13_1) gt half) + 4 * (v(t13_2) gt half) + 8 * (v(t13_3) gt half) + 16 * (v(t13_4) gt half) + 32 * (v(t13_5) gt half)

* a failed meas keeps the value set here, which no good run can give
foreach name reset_c1 reset_f1 done_time skip_2 code_step skip_7 sel_step skip_end final0 final1 final2 final3 final4 final5 final6 final7 final8 final9 final10 final11 final12 final13 final_word
  let $name = -1
end

* reset codes, fine comparators parked
meas tran reset_c1 find code0 at=10n
meas tran reset_f1 find code7 at=10n
echo "probe.reset_code_c1 = $&reset_c1"
echo "probe.reset_code_f1 = $&reset_f1"

* cycles from reset release to cal_done, counting the edge that raises it
meas tran done_time when v(done)=$&half rise=1
let cycles = floor((done_time - 20n) / 5n) + 1
echo "probe.cal_cycles = $&cycles"

* skip lead: the first kept bit of c1 and the step of sel to coarse 2
meas tran skip_2 when v(skip)=$&half rise=2
meas tran code_step when v(t0_4)=$&half rise=1
meas tran skip_7 when v(skip)=$&half rise=7
meas tran sel_step when v(sel0)=$&half rise=1
let lead_code = (code_step - skip_2) / 1n
let lead_sel = (sel_step - skip_7) / 1n
echo "probe.skip_lead_code_ns = $&lead_code"
echo "probe.skip_lead_sel_ns = $&lead_sel"
meas tran skip_end when v(skip)=$&half fall=last
let skip_after_done = (skip_end - done_time) / 1n
echo "probe.skip_fall_after_done_ns = $&skip_after_done"

* final codes and output word
meas tran final0 find code0 at=966n
echo "probe.code_c1 = $&final0"
meas tran final1 find code1 at=966n
echo "probe.code_c2 = $&final1"
meas tran final2 find code2 at=966n
echo "probe.code_c3 = $&final2"
meas tran final3 find code3 at=966n
echo "probe.code_c4 = $&final3"
meas tran final4 find code4 at=966n
echo "probe.code_c5 = $&final4"
meas tran final5 find code5 at=966n
echo "probe.code_c6 = $&final5"
meas tran final6 find code6 at=966n
echo "probe.code_c7 = $&final6"
meas tran final7 find code7 at=966n
echo "probe.code_f1 = $&final7"
meas tran final8 find code8 at=966n
echo "probe.code_f2 = $&final8"
meas tran final9 find code9 at=966n
echo "probe.code_f3 = $&final9"
meas tran final10 find code10 at=966n
echo "probe.code_f4 = $&final10"
meas tran final11 find code11 at=966n
echo "probe.code_f5 = $&final11"
meas tran final12 find code12 at=966n
echo "probe.code_f6 = $&final12"
meas tran final13 find code13 at=966n
echo "probe.code_f7 = $&final13"
let word = 1 * (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half) + 16 * (v(d4) gt half) + 32 * (v(d5) gt half)
meas tran final_word find word at=966n
echo "probe.d = $&final_word"
.endc
.end
