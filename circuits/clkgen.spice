* clkgen
.subckt clkgen clk skip cal co1 co2 co3 co4 co5 co6 co7 cv1 cv2 cv3 cv4 cv5 cv6 cv7
+ fv1 fv2 fv3 fv4 fv5 fv6 fv7 top topb trk trkb cnv cnvb kl k1 k2 k3 k4 k5 k6 k7
+ kb1 kb2 kb3 kb4 kb5 kb6 kb7 clkc clkf clkd vdd vss

* logic clock
xclkd clkd clk vdd vss sg13g2_buf_4

* arming
* armed rises while clk is low and no conversion runs, and falls once the conversion has
* started, so exactly one conversion starts on each rising edge whatever the duty cycle
xskip skip_n skip vdd vss sg13g2_inv_1
xhold hold idle skip_n vdd vss sg13g2_nand2_1
xarm armed clk armed_n hold vdd vss sg13g2_a21oi_1
xarmn armed_n armed vdd vss sg13g2_inv_1
xarmb armed_d0 armed vdd vss sg13g2_inv_4
* armed_d: about 200 fF of gate in the four clk gates below
xarmd armed_d armed_d0 vdd vss sg13g2_inv_16 m=2

* conversion flag
* idle falls one gate after the edge and rises one gate after end_n, and the flag holds
* it low in between; idle_t, top and top_x are copies of the same gate, each sized for a
* fanout of about three
xidle idle clk armed_d flag end_n vdd vss sg13g2_a22oi_1 m=12
xflag flag idle vdd vss sg13g2_inv_16 m=2
xidlet idle_t clk armed_d flag end_n vdd vss sg13g2_a22oi_1 m=24
xrun run idle end_pos vdd vss sg13g2_nor2_2 m=12

* top plates
* top: 160 fF of switch gates and wiring; topb: 130 fF
xtop top clk armed_d flag end_n vdd vss sg13g2_a22oi_1 m=24
xtopx top_x clk armed_d flag end_n vdd vss sg13g2_a22oi_1 m=16
xtopb topb top_x vdd vss sg13g2_inv_16 m=3

* track switches
* trk opens one gate after topb and trkb one gate after trk; trk closes one gate after
* the reference switches open and three after kl falls, for the cdac's own two gates
* trk: 300 fF of switch gates and wiring plus the trkb driver; trkb: 230 fF
xtrk0 track_x cnvb_s idle_t vdd vss sg13g2_nand2_2 m=16
xtrk1 trk track_x vdd vss sg13g2_inv_16 m=3
xtrk2 trkb trk vdd vss sg13g2_inv_16 m=3

* reference switches
* they close one gate after trkb and open one gate after run falls; run also keeps the
* track and reference gates from holding a conversion state of their own at power-up
xcnv0 cnvb trkb run vdd vss sg13g2_nand2_2 m=8
xcnv1 cnvb_s trkb run vdd vss sg13g2_nand2_2 m=8
xcnv2 convert_n trkb run vdd vss sg13g2_nand2_2 m=4
xcnv3 cnv convert_n vdd vss sg13g2_inv_16

* coarse strobe
* two gates after cnv, for the reference settling; 170 fF of comparator clock pins
xcs0 cnv_n cnv vdd vss sg13g2_inv_8
xcs1 clkc cnv_n vdd vss sg13g2_inv_16 m=2

* coarse deadline
* the same in calibration and conversion: a comparator that decides late counts as not
* fired in both, so the search trims that margin out of its threshold
xcd0 coarse_d0 clkc vdd vss sg13g2_dlygate4sd3_1
xcd1 coarse_d1 coarse_d0 vdd vss sg13g2_dlygate4sd1_1
xcd2 coarse_d2 coarse_d1 vdd vss sg13g2_buf_1
xcd3 coarse_dead coarse_d2 vdd vss sg13g2_buf_4

* coarse capture
* the window closes on all_valid or the deadline; both rise only while clkc is high and
* stay high until the comparators reset, so they hold the capture without a latch
* the latches clear from cnv until a delay cell past clkc, long enough for the nand2_2
* latches at every corner and still before any comparator can decide
xclr0 clkc_n clkc vdd vss sg13g2_inv_2
xclr2 clkc_late clkc vdd vss sg13g2_dlygate4sd1_1
xclr3 clkc_late_n clkc_late vdd vss sg13g2_inv_1
xclr1 clear_n cnv clkc_late_n vdd vss sg13g2_nand2_2 m=2
xall0 valid_a cvd1 cvd2 cvd3 cvd4 vdd vss sg13g2_nand4_1 m=4
xall1 valid_b cvd5 cvd6 cvd7 vdd vss sg13g2_nand3_1 m=4
xall2 all_valid valid_a valid_b vdd vss sg13g2_nor2_2 m=4
xcap0 window coarse_dead all_valid clkc_n vdd vss sg13g2_nor3_1 m=4
xcap1 take_n coarse_dead all_valid run vdd vss sg13g2_o21ai_1 m=10
* kl: 14 cdac gate inputs, wiring and the fine strobe delay
xkl kl end_pos take_n vdd vss sg13g2_nor2_2 m=8

* decision bits
* each latch is cleared between cnv and clkc and set while the window is open once valid
* and co are both high; the valid is taken two gates late, so co has settled
xd1 cvd1 cv1 vdd vss sg13g2_buf_2
xs1 set1_n cvd1 co1 window vdd vss sg13g2_nand3_1 m=2
xq1 fired1 set1_n held1_n vdd vss sg13g2_nand2_2
xr1 held1_n fired1 clear_n vdd vss sg13g2_nand2_2
xk1 k1 held1_n vdd vss sg13g2_inv_2
xkb1 kb1 fired1 vdd vss sg13g2_inv_1
xd2 cvd2 cv2 vdd vss sg13g2_buf_2
xs2 set2_n cvd2 co2 window vdd vss sg13g2_nand3_1 m=2
xq2 fired2 set2_n held2_n vdd vss sg13g2_nand2_2
xr2 held2_n fired2 clear_n vdd vss sg13g2_nand2_2
xk2 k2 held2_n vdd vss sg13g2_inv_2
xkb2 kb2 fired2 vdd vss sg13g2_inv_1
xd3 cvd3 cv3 vdd vss sg13g2_buf_2
xs3 set3_n cvd3 co3 window vdd vss sg13g2_nand3_1 m=2
xq3 fired3 set3_n held3_n vdd vss sg13g2_nand2_2
xr3 held3_n fired3 clear_n vdd vss sg13g2_nand2_2
xk3 k3 held3_n vdd vss sg13g2_inv_2
xkb3 kb3 fired3 vdd vss sg13g2_inv_1
xd4 cvd4 cv4 vdd vss sg13g2_buf_2
xs4 set4_n cvd4 co4 window vdd vss sg13g2_nand3_1 m=2
xq4 fired4 set4_n held4_n vdd vss sg13g2_nand2_2
xr4 held4_n fired4 clear_n vdd vss sg13g2_nand2_2
xk4 k4 held4_n vdd vss sg13g2_inv_2
xkb4 kb4 fired4 vdd vss sg13g2_inv_1
xd5 cvd5 cv5 vdd vss sg13g2_buf_2
xs5 set5_n cvd5 co5 window vdd vss sg13g2_nand3_1 m=2
xq5 fired5 set5_n held5_n vdd vss sg13g2_nand2_2
xr5 held5_n fired5 clear_n vdd vss sg13g2_nand2_2
xk5 k5 held5_n vdd vss sg13g2_inv_2
xkb5 kb5 fired5 vdd vss sg13g2_inv_1
xd6 cvd6 cv6 vdd vss sg13g2_buf_2
xs6 set6_n cvd6 co6 window vdd vss sg13g2_nand3_1 m=2
xq6 fired6 set6_n held6_n vdd vss sg13g2_nand2_2
xr6 held6_n fired6 clear_n vdd vss sg13g2_nand2_2
xk6 k6 held6_n vdd vss sg13g2_inv_2
xkb6 kb6 fired6 vdd vss sg13g2_inv_1
xd7 cvd7 cv7 vdd vss sg13g2_buf_2
xs7 set7_n cvd7 co7 window vdd vss sg13g2_nand3_1 m=2
xq7 fired7 set7_n held7_n vdd vss sg13g2_nand2_2
xr7 held7_n fired7 clear_n vdd vss sg13g2_nand2_2
xk7 k7 held7_n vdd vss sg13g2_inv_2
xkb7 kb7 fired7 vdd vss sg13g2_inv_1

* fine strobe after the residue settling delay
xfs0 kl_d0 kl vdd vss sg13g2_buf_1
xfsd kl_d1 kl_d0 vdd vss sg13g2_buf_1
xfs1 kl_late kl_d1 vdd vss sg13g2_buf_4
xfs2 strobe_f_n kl_late kl vdd vss sg13g2_nand2_2 m=4
xfs3 clkf strobe_f_n vdd vss sg13g2_inv_16 m=2
xfs4 clkf_g strobe_f_n vdd vss sg13g2_inv_8

* fine deadline
* an undecided fine comparator keeps its last output, which in calibration would hand the
* search the previous trial's decision; the searched comparator sits within a trim step of
* its threshold and decides slowly, and the cycle after a judged conversion is always
* skipped, so cal adds about 0.4 ns here
xcal cal_n cal vdd vss sg13g2_inv_1
xfd0 fine_d0 clkf vdd vss sg13g2_dlygate4sd3_1
xfd3 fine_l0 fine_d0 vdd vss sg13g2_dlygate4sd3_1
xfd4 fine_dl_n fine_l0 cal_n fine_d0 vdd vss sg13g2_o21ai_1
xfd1 fine_dl fine_dl_n vdd vss sg13g2_inv_8
xfd2 fine_g_n fine_dl clkf_g vdd vss sg13g2_nand2_2 m=8

* end of conversion
* end_pos rises once every fine valid is high while clkf is (done) or at the deadline;
* clkf_g in the done tree keeps a valid stuck high from holding the converter
* done tree sized for a fanout of about three from 11 fF valid pins to end_pos's 220 fF
xdn0 pair1_n fv1 fv2 vdd vss sg13g2_nand2_2 m=2
xdn1 pair2_n fv3 fv4 vdd vss sg13g2_nand2_2 m=2
xdn2 pair3_n fv5 fv6 vdd vss sg13g2_nand2_2 m=2
xdn3 pair4_n fv7 clkf_g vdd vss sg13g2_nand2_2 m=2
xdn4 half_a pair1_n pair2_n vdd vss sg13g2_nor2_2 m=3
xdn5 half_b pair3_n pair4_n vdd vss sg13g2_nor2_2 m=3
xdn6 done_n half_a half_b vdd vss sg13g2_nand2_2 m=6
xend end_pos done_n fine_g_n vdd vss sg13g2_nand2_2 m=12
xendn end_n end_pos vdd vss sg13g2_inv_16 m=2

* wiring to seven slices and the cdac
xwt top vss cparasitic c=40f
xwtb topb vss cparasitic c=40f
xwk trk vss cparasitic c=50f
xwkb trkb vss cparasitic c=50f
xwc cnv vss cparasitic c=30f
xwcb cnvb vss cparasitic c=30f
xwcc clkc vss cparasitic c=30f
xwcf clkf vss cparasitic c=30f
xwkl kl vss cparasitic c=20f
xwcd clkd vss cparasitic c=10f
xwk1 k1 vss cparasitic c=10f
xwk2 k2 vss cparasitic c=10f
xwk3 k3 vss cparasitic c=10f
xwk4 k4 vss cparasitic c=10f
xwk5 k5 vss cparasitic c=10f
xwk6 k6 vss cparasitic c=10f
xwk7 k7 vss cparasitic c=10f
xwb1 kb1 vss cparasitic c=5f
xwb2 kb2 vss cparasitic c=5f
xwb3 kb3 vss cparasitic c=5f
xwb4 kb4 vss cparasitic c=5f
xwb5 kb5 vss cparasitic c=5f
xwb6 kb6 vss cparasitic c=5f
xwb7 kb7 vss cparasitic c=5f
.ends clkgen
