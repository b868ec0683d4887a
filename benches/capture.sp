adc6 coarse capture: the seven coarse slices at trim code 32 on one clock generator, each input stepping through preset and trial levels

* setup.spice includes the corner's models and parameters and the cells; stimulus.spice holds
* the inputs d1 to d7 (volts, differential) and the run length (tstop). benches/capture.py
* writes both for each run.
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

* trim code 32, cal and skip low
vtrim trim_high 0 {vdd}
vbcal b_cal 0 {vdd}
vcal cal 0 0
vskip skip 0 0

.include coarse_channel.sp

xvcm vcm vpwr 0 vcm

* the seven slices on the deadline latch, with no fine comparators: the fine deadline ends
* every conversion
xclk clk skip cal f1 f2 f3 f4 f5 f6 f7 v1 v2 v3 v4 v5 v6 v7 0 0 0 0 0 0 0
+ top topb trk trkb cnv cnvb kl k1 k2 k3 k4 k5 k6 k7 kb1 kb2 kb3 kb4 kb5 kb6 kb7 clkc clkf clkd
+ vpwr 0 clkgen
xc1 d1 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v1 f1
+ trim_high 0 0 0 0 0 0 trim_high trim_high trim_high trim_high trim_high channel i=1 calibration=0
xc2 d2 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v2 f2
+ trim_high 0 0 0 0 0 0 trim_high trim_high trim_high trim_high trim_high channel i=2 calibration=0
xc3 d3 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v3 f3
+ trim_high 0 0 0 0 0 0 trim_high trim_high trim_high trim_high trim_high channel i=3 calibration=0
xc4 d4 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v4 f4
+ trim_high 0 0 0 0 0 0 trim_high trim_high trim_high trim_high trim_high channel i=4 calibration=0
xc5 d5 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v5 f5
+ trim_high 0 0 0 0 0 0 trim_high trim_high trim_high trim_high trim_high channel i=5 calibration=0
xc6 d6 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v6 f6
+ trim_high 0 0 0 0 0 0 trim_high trim_high trim_high trim_high trim_high channel i=6 calibration=0
xc7 d7 vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal v7 f7
+ trim_high 0 0 0 0 0 0 trim_high trim_high trim_high trim_high trim_high channel i=7 calibration=0

.control
save top clk clkc kl k1 k2 k3 k4 k5 k6 k7 f1 f2 f3 f4 f5 f6 f7 xc1.vinp xc1.vinn xc2.vinp xc2.vinn
+ xc3.vinp xc3.vinn xc4.vinp xc4.vinn xc5.vinp xc5.vinn xc6.vinp xc6.vinn xc7.vinp xc7.vinn
tran 50p $&tstop 0 500p
rusage totiter
wrdata waves.txt v(top) v(clk) v(clkc) v(kl) v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(f1) v(f2)
+ v(f3) v(f4) v(f5) v(f6) v(f7) v(xc1.vinp) v(xc1.vinn) v(xc2.vinp) v(xc2.vinn) v(xc3.vinp)
+ v(xc3.vinn) v(xc4.vinp) v(xc4.vinn) v(xc5.vinp) v(xc5.vinn) v(xc6.vinp) v(xc6.vinn) v(xc7.vinp)
+ v(xc7.vinn)
.endc
.end
