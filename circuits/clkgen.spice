* clkgen
.subckt clkgen clk skip done top topb trk trkb cnv cnvb clkc clkf clkd vdd vss

* input clock
xbc0 clki clk vdd vss sg13g2_buf_2
xbd0 clkd0 clk vdd vss sg13g2_buf_2
xbd1 clkd clkd0 vdd vss sg13g2_buf_8

* conversion flag
* skip comes from a falling-edge register in the logic, so it is stable at this rising edge
* and suppresses exactly the cycle that it was meant for
xisk skipb skip vdd vss sg13g2_inv_1
xff x xb clki skipb doneb vdd vss sg13g2_dfrbp_1

* done clears the flag with a short pulse, not a level: the fine comparators stay
* decided until clkf falls, and a held reset would swallow the next rising edge
xdd0 dd0 done vdd vss sg13g2_inv_1
xdd1 dd1 dd0 vdd vss sg13g2_inv_1
xdd2 dd2 dd1 vdd vss sg13g2_inv_1
xdd3 dd3 dd2 vdd vss sg13g2_inv_1
xdd4 ddn dd3 vdd vss sg13g2_inv_1
xdrs doneb done ddn vdd vss sg13g2_nand2_1

* top plates open first: one gate after the flag
xtp0 top0 x vdd vss sg13g2_inv_2
xtp1 topb top0 vdd vss sg13g2_inv_4
xtp2 top topb vdd vss sg13g2_inv_8

* non-overlapping track and conversion phases
* the flag is delayed two gates for trk, so bottom plates open after the top plates
* cnv waits for trk to fall (break before make) and falls as soon as the flag clears
xdx0 xd0 x vdd vss sg13g2_inv_1
xdx1 xd xd0 vdd vss sg13g2_inv_1
xntr trk0 xd cnvd vdd vss sg13g2_nor2_1
xncv cnv0 xb trkd vdd vss sg13g2_nor2_1
xftr0 trkd0 trk0 vdd vss sg13g2_inv_1
xftr1 trkd trkd0 vdd vss sg13g2_inv_1
xfcv0 cnvd0 cnv0 vdd vss sg13g2_inv_1
xfcv1 cnvd cnvd0 vdd vss sg13g2_inv_1

* phase drivers
xtr1 trk1 trk0 vdd vss sg13g2_inv_4
xtr2 trk trk1 vdd vss sg13g2_inv_16
xtr3 trkb trk vdd vss sg13g2_inv_16
xcv1 cnvb0 cnv0 vdd vss sg13g2_inv_4
xcv2 cnv cnvb0 vdd vss sg13g2_inv_8
xcv3 cnvb cnv vdd vss sg13g2_inv_8

* coarse strobe, after the bottom plates have reached the references
xcc0 cc0 cnv vdd vss sg13g2_buf_1
xcc1 cc1 cc0 vdd vss sg13g2_buf_1
xcc2 clkc cc1 vdd vss sg13g2_buf_8

* fine strobe on the falling clock edge, in converting cycles only
xick clkn clki vdd vss sg13g2_inv_1
xfa0 cf0 clkn cnv vdd vss sg13g2_and2_1
xfb0 clkf cf0 vdd vss sg13g2_buf_8

* clock wiring to seven slices each
xwt top vss cparasitic c=30f
xwtb topb vss cparasitic c=30f
xwk trk vss cparasitic c=40f
xwkb trkb vss cparasitic c=40f
xwc cnv vss cparasitic c=30f
xwcb cnvb vss cparasitic c=30f
xwcc clkc vss cparasitic c=20f
xwcf clkf vss cparasitic c=20f
.ends clkgen
