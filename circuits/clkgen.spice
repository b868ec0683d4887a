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
* idle falls one gate after the edge and rises one gate after end_late_n, and the flag
* holds it low in between; idle_t, top and top_x are copies of the same gate, each sized
* for a fanout of about three
* idle_t alone takes the lightly loaded end_n, so the track switches close first
xidle idle clk armed_d flag end_late_n vdd vss sg13g2_a22oi_1 m=12
xflag flag idle vdd vss sg13g2_inv_16 m=2
xidlet idle_t clk armed_d flag end_n vdd vss sg13g2_a22oi_1 m=24
* m=8 leaves less load on end_pos, at a fanout of about 2.5 into the reference gates
xrun run idle end_pos vdd vss sg13g2_nor2_2 m=8

* top plates
* top: 160 fF of switch gates and wiring; topb: 130 fF
* kept small: top still falls 0.15 ns before trk at the slow corner, and the later
* sampling instant lengthens the track window there
xtop top clk armed_d flag end_late_n vdd vss sg13g2_a22oi_1 m=16
xtopx top_x clk armed_d flag end_late_n vdd vss sg13g2_a22oi_1 m=12
xtopb topb top_x vdd vss sg13g2_inv_16 m=3

* track switches
* trk opens one gate after topb and trkb one gate after trk; trk closes one gate after
* the reference switches open and three after kl falls, for the cdac's own two gates
* trk: 300 fF of switch gates and wiring plus the trkb driver; trkb: 230 fF
* the three track gates are skewed toward the end of conversion, the path that
* done_to_track times; the opening edges keep enough drive for clk to clkc
* track_x: 24 um nmos stack for the fall, 20 um pmos for the rise
xtrk0a track_x cnvb_s trka vss sg13_lv_nmos w=24u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0
xtrk0b trka idle_t vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0
xtrk0c track_x cnvb_s vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0
xtrk0d track_x idle_t vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0
* trk: 72 um pmos to close, 24 um nmos to open
xtrk1p trk track_x vdd vdd sg13_lv_pmos w=72u l=0.13u ng=36 as=0 ad=0 ps=0 pd=0
xtrk1n trk track_x vss vss sg13_lv_nmos w=24u l=0.13u ng=12 as=0 ad=0 ps=0 pd=0
* trkb: 56 um nmos to close, 44 um pmos to open
xtrk2p trkb trk vdd vdd sg13_lv_pmos w=44u l=0.13u ng=22 as=0 ad=0 ps=0 pd=0
xtrk2n trkb trk vss vss sg13_lv_nmos w=56u l=0.13u ng=28 as=0 ad=0 ps=0 pd=0

* reference switches
* they close one gate after trkb and open one gate after run falls; run also keeps the
* track and reference gates from holding a conversion state of their own at power-up
xcnv0 cnvb trkb run vdd vss sg13g2_nand2_2 m=8
* cnvb_s only gates track_x: 20 um pmos for the rise after run falls, a small nmos stack
xcnv1a cnvb_s run cnva vss sg13_lv_nmos w=6u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xcnv1b cnva trkb vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xcnv1c cnvb_s run vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0
xcnv1d cnvb_s trkb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0
xcnv2 convert_n trkb run vdd vss sg13g2_nand2_2 m=4
xcnv3 cnv convert_n vdd vss sg13g2_inv_16

* coarse strobe
* two gates after cnv, for the reference settling; about 600 fF of comparator clock pins
* and their wiring in the drawn comparator, so inv_16 and m=3 for fanouts of 3 to 5
xcs0 cnv_n cnv vdd vss sg13g2_inv_16
xcs1 clkc cnv_n vdd vss sg13g2_inv_16 m=3

* coarse deadline
* the same in calibration and conversion: a comparator that decides late counts as not
* fired in both, so the search trims that margin out of its threshold
* short-channel delay cells, which keep their delay from -40 to 125 C like the gates
* around them; dlygate4sd3 stretched the deadlines by 0.12 ns at ss and 125 C, where
* the comparator decides 0.2 ns sooner than cold
* the last 70 ps are 1.4 kohm of rsil into the loads of coarse_dead. rsil rises with
* temperature as the gates speed up, so this delay is about the same at every corner; a
* gate of the same delay at typical adds 60% more at the slow corner, where the track
* window is short
* the window closes a buf_2 after coarse_dead, as kl rises: at the slow corner a fired
* output up to 0.88 ns after clkc is latched, and its k settles within 0.05 ns of kl.
* A k that changes later than that moves its cdac unit twice and leaves the residue
* unsettled at clkf
xcd0 coarse_d0 clkc vdd vss sg13g2_dlygate4sd1_1
xcd1 coarse_d1 coarse_d0 vdd vss sg13g2_dlygate4sd1_1
xcd2 coarse_d2 coarse_d1 vdd vss sg13g2_dlygate4sd1_1
xcd3 coarse_d3 coarse_d2 vdd vss sg13g2_buf_4
xcd5 coarse_d3 coarse_dead vss rsil w=0.5u l=100u
xcd4 coarse_late coarse_dead vdd vss sg13g2_buf_2

* coarse capture
* the window closes on all_valid or coarse_late; both rise only while clkc is high and
* stay high until the comparators reset, so they hold the capture without a latch
* the latches clear from cnv until a delay cell past clkc, long enough for the latches
* to reset at every corner and still before any comparator can decide
xclr0 clkc_n clkc vdd vss sg13g2_inv_2
xclr2 clkc_late clkc vdd vss sg13g2_dlygate4sd1_1
xclr3 clkc_late_n clkc_late vdd vss sg13g2_inv_1
xclr1 clear_n cnv clkc_late_n vdd vss sg13g2_nand2_2 m=2
* single inputs on the valid pins: the comparator's valid gate has a 0.6 um pmos
xall0 valid_a cv1 cv2 cv3 cv4 vdd vss sg13g2_nand4_1
xall1 valid_b cv5 cv6 cv7 vdd vss sg13g2_nand3_1
xall2 all_valid valid_a valid_b vdd vss sg13g2_nor2_2 m=2
* window: 56 um of set gates in the seven latches
xcap0 window coarse_late all_valid clkc_n vdd vss sg13g2_nor3_1 m=6
xcap1 take_n coarse_dead all_valid run vdd vss sg13g2_o21ai_1 m=10

* kl: 14 cdac gate inputs, wiring and the fine strobe delay
* 24 um nmos on end_pos, so the cdac's reference switches open 0.12 ns before its track
* switches close at the slow corner; the pmos stack matches the nor2_2 m=8 it replaced
xkl0 kl end_pos vss vss sg13_lv_nmos w=24u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0
xkl1 kl take_n vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xkl2 kl end_pos kla vdd sg13_lv_pmos w=18u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0
xkl3 kla take_n vdd vdd sg13_lv_pmos w=18u l=0.13u ng=8 as=0 ad=0 ps=0 pd=0

* decision bits
* each latch is kb (low once fired) and its inverter k; it is cleared between cnv and
* clkc and set while the window is open once co is high. co is the comparator's fired
* output, low through reset and raised only by a fired decision, so it needs no valid
* beside it
* only the set is timed: 4 um nmos on co and 8 um on window take kb down one gate after
* co, a 0.3 um pmos on co keeps 4.3 um on the pin, and the 2 um pmos on window and clear_n
* restore kb within the clear pulse. co to k takes 0.21 ns at the slow corner
xs1a kb1 co1 s1a vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xs1b s1a window vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0
xs1c kb1 k1 s1c vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs1d s1c clear_n vss vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs1e kb1 k1 s1e vdd sg13_lv_pmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs1f kb1 clear_n s1e vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xs1g s1e co1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0 ad=0 ps=0 pd=0
xs1h s1e window vdd vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
* k: cdac gate, encoder input and 10 fF of wire
xk1 k1 kb1 vdd vss sg13g2_inv_4
xs2a kb2 co2 s2a vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xs2b s2a window vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0
xs2c kb2 k2 s2c vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs2d s2c clear_n vss vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs2e kb2 k2 s2e vdd sg13_lv_pmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs2f kb2 clear_n s2e vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xs2g s2e co2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0 ad=0 ps=0 pd=0
xs2h s2e window vdd vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xk2 k2 kb2 vdd vss sg13g2_inv_4
xs3a kb3 co3 s3a vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xs3b s3a window vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0
xs3c kb3 k3 s3c vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs3d s3c clear_n vss vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs3e kb3 k3 s3e vdd sg13_lv_pmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs3f kb3 clear_n s3e vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xs3g s3e co3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0 ad=0 ps=0 pd=0
xs3h s3e window vdd vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xk3 k3 kb3 vdd vss sg13g2_inv_4
xs4a kb4 co4 s4a vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xs4b s4a window vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0
xs4c kb4 k4 s4c vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs4d s4c clear_n vss vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs4e kb4 k4 s4e vdd sg13_lv_pmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs4f kb4 clear_n s4e vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xs4g s4e co4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0 ad=0 ps=0 pd=0
xs4h s4e window vdd vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xk4 k4 kb4 vdd vss sg13g2_inv_4
xs5a kb5 co5 s5a vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xs5b s5a window vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0
xs5c kb5 k5 s5c vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs5d s5c clear_n vss vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs5e kb5 k5 s5e vdd sg13_lv_pmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs5f kb5 clear_n s5e vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xs5g s5e co5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0 ad=0 ps=0 pd=0
xs5h s5e window vdd vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xk5 k5 kb5 vdd vss sg13g2_inv_4
xs6a kb6 co6 s6a vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xs6b s6a window vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0
xs6c kb6 k6 s6c vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs6d s6c clear_n vss vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs6e kb6 k6 s6e vdd sg13_lv_pmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs6f kb6 clear_n s6e vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xs6g s6e co6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0 ad=0 ps=0 pd=0
xs6h s6e window vdd vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xk6 k6 kb6 vdd vss sg13g2_inv_4
xs7a kb7 co7 s7a vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xs7b s7a window vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0
xs7c kb7 k7 s7c vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs7d s7c clear_n vss vss sg13_lv_nmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs7e kb7 k7 s7e vdd sg13_lv_pmos w=1u l=0.13u as=0 ad=0 ps=0 pd=0
xs7f kb7 clear_n s7e vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xs7g s7e co7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0 ad=0 ps=0 pd=0
xs7h s7e window vdd vdd sg13_lv_pmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xk7 k7 kb7 vdd vss sg13g2_inv_4

* fine strobe after the residue settling delay
xfs0 kl_d0 kl vdd vss sg13g2_buf_1
xfsd kl_d1 kl_d0 vdd vss sg13g2_buf_1
xfs1 kl_late kl_d1 vdd vss sg13g2_buf_4
* clkf carries the same 600 fF as clkc
xfs2 strobe_f_n kl_late kl vdd vss sg13g2_nand2_2 m=6
xfs3 clkf strobe_f_n vdd vss sg13g2_inv_16 m=3
xfs4 clkf_g strobe_f_n vdd vss sg13g2_inv_8

* fine deadline
* end_pos rises 0.73 ns after clkf at the slow corner and the top plates start to
* close 0.93 ns after clkf, so a comparator gets 0.8 ns and more to decide; the same
* short-channel cells keep it above the comparator's 1 mV decision time at the other
* corners
* an undecided fine comparator keeps its last output, which in calibration would hand the
* search the previous trial's decision; the searched comparator sits within a trim step of
* its threshold and decides slowly, and the cycle after a judged conversion is always
* skipped, so cal adds 0.4 to 0.6 ns here
xcal0 fine_l0_n fine_l0 vdd vss sg13g2_inv_1
xcal1 fine_sel fine_l0_n cal vdd vss sg13g2_nand2_1
xfd0 fine_a clkf vdd vss sg13g2_dlygate4sd1_1
xfd1 fine_d0 fine_a vdd vss sg13g2_dlygate4sd1_1
xfd2 fine_l0 fine_d0 vdd vss sg13g2_dlygate4sd3_1
xfd3 fine_g_n fine_d0 fine_sel clkf_g vdd vss sg13g2_nand3_1 m=6

* end of conversion
* end_pos rises once every fine valid is high while clkf is (done) or at the deadline;
* clkf_g in the done tree keeps a valid stuck high from holding the converter
* done tree
* only the rising valids are timed, so every stage is skewed toward that edge: wide nmos
* stacks, pull-ups of 0.42 to 0.5 um, and 2.4 um of gate on each valid pin
xg1n0 group1_n fv1 g1a vss sg13_lv_nmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xg1n1 g1a fv2 g1b vss sg13_lv_nmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xg1n2 g1b fv3 g1c vss sg13_lv_nmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xg1n3 g1c fv4 vss vss sg13_lv_nmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xg1p0 group1_n fv1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0 ad=0 ps=0 pd=0
xg1p1 group1_n fv2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0 ad=0 ps=0 pd=0
xg1p2 group1_n fv3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0 ad=0 ps=0 pd=0
xg1p3 group1_n fv4 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0 ad=0 ps=0 pd=0
xg1ip group1 group1_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=0 ad=0 ps=0 pd=0
xg1in group1 group1_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0 ps=0 pd=0
xg2n0 group2_n fv5 g2a vss sg13_lv_nmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xg2n1 g2a fv6 g2b vss sg13_lv_nmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xg2n2 g2b fv7 g2c vss sg13_lv_nmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xg2n3 g2c clkf_g vss vss sg13_lv_nmos w=2u l=0.13u as=0 ad=0 ps=0 pd=0
xg2p0 group2_n fv5 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0 ad=0 ps=0 pd=0
xg2p1 group2_n fv6 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0 ad=0 ps=0 pd=0
xg2p2 group2_n fv7 vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0 ad=0 ps=0 pd=0
xg2p3 group2_n clkf_g vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0 ad=0 ps=0 pd=0
xg2ip group2 group2_n vdd vdd sg13_lv_pmos w=3u l=0.13u as=0 ad=0 ps=0 pd=0
xg2in group2 group2_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0 ad=0 ps=0 pd=0
xdnn0 done_n group1 dna vss sg13_lv_nmos w=4u l=0.13u as=0 ad=0 ps=0 pd=0
xdnn1 dna group2 vss vss sg13_lv_nmos w=4u l=0.13u as=0 ad=0 ps=0 pd=0
xdnp0 done_n group1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0 ad=0 ps=0 pd=0
xdnp1 done_n group2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0 ad=0 ps=0 pd=0

* end_pos: 14 um pmos on each input for about 100 um of gate on kl, run and the end_n pair
xendp0 end_pos done_n vdd vdd sg13_lv_pmos w=14u l=0.13u ng=6 as=0 ad=0 ps=0 pd=0
xendp1 end_pos fine_g_n vdd vdd sg13_lv_pmos w=14u l=0.13u ng=6 as=0 ad=0 ps=0 pd=0
xendn0 end_pos done_n ena vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xendn1 ena fine_g_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
* end_n drives idle_t alone; end_late_n the other three copies, whose closing edges have slack
xendnp end_n end_pos vdd vdd sg13_lv_pmos w=3u l=0.13u as=0 ad=0 ps=0 pd=0
xendnn end_n end_pos vss vss sg13_lv_nmos w=9u l=0.13u ng=4 as=0 ad=0 ps=0 pd=0
xendlp end_late_n end_pos vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=0 ad=0 ps=0 pd=0
xendln end_late_n end_pos vss vss sg13_lv_nmos w=18u l=0.13u ng=6 as=0 ad=0 ps=0 pd=0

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
