* cmp
.subckt cmp inp inn clk cal outp outn valid dp dn trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* input pair and tail
* wl 6.5 um2 a side keeps the pair's share of the offset sigma near 2 mV
xinp dp inp tail vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
xinn dn inn tail vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
* same ratio to the pair as the replica tail in vcm, so the pair runs at the replica density
xtail tail clk vss vss sg13_lv_nmos w=15u l=0.26u ng=6 as=3.6p ad=2.85p ps=22.88u pd=17.28u
* keeper of a few uA, holds the tail node at a fixed level in reset so that a long
* reset (a skipped cycle) does not move the next threshold
xkeep tail vdd vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch
* sized for 0.8 ns decisions at 1.08 V and -40 C
xlatchnn latn latp dp vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xlatchnp latp latn dn vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xlatchpn latn latp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlatchpp latp latn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* reset
* recharges dp, dn and the bank behind them within 1 ns at the slow corner
xresetdp dp clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xresetdn dn clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* small, to keep the latch nodes light
xresetlatn latn clk vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xresetlatp latp clk vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
* the bank nodes only need their dc level restored
xresetbankp bankp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xresetbankn bankn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* p bank, takes the code
* scaling cap 411 fF and fixed load 19 fF keep the steps within 1.3 to 1 across codes
xscalep dp bankp cap_cmim w=16.5u l=16.5u
xfixedp bankp vss cap_cmim w=3.5u l=3.5u
* units are the smallest cmim (2.13 fF), switches and bottom-plate resets
* scale by m with the bit weight so that open units load the bank in binary steps
xunitp5_0 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_1 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_2 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_3 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_4 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_5 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_6 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_7 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_8 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_9 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_10 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_11 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_12 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_13 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_14 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_15 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_16 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_17 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_18 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_19 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_20 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_21 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_22 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_23 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_24 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_25 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_26 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_27 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_28 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_29 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_30 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xunitp5_31 bottomp5 bankp cap_cmim w=1.14u l=1.14u
xswitchp5 bottomp5 trimb5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
xresetbottomp5 bottomp5 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
xunitp4_0 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_1 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_2 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_3 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_4 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_5 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_6 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_7 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_8 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_9 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_10 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_11 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_12 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_13 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_14 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xunitp4_15 bottomp4 bankp cap_cmim w=1.14u l=1.14u
xswitchp4 bottomp4 trimb4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
xresetbottomp4 bottomp4 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
xunitp3_0 bottomp3 bankp cap_cmim w=1.14u l=1.14u
xunitp3_1 bottomp3 bankp cap_cmim w=1.14u l=1.14u
xunitp3_2 bottomp3 bankp cap_cmim w=1.14u l=1.14u
xunitp3_3 bottomp3 bankp cap_cmim w=1.14u l=1.14u
xunitp3_4 bottomp3 bankp cap_cmim w=1.14u l=1.14u
xunitp3_5 bottomp3 bankp cap_cmim w=1.14u l=1.14u
xunitp3_6 bottomp3 bankp cap_cmim w=1.14u l=1.14u
xunitp3_7 bottomp3 bankp cap_cmim w=1.14u l=1.14u
xswitchp3 bottomp3 trimb3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
xresetbottomp3 bottomp3 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
xunitp2_0 bottomp2 bankp cap_cmim w=1.14u l=1.14u
xunitp2_1 bottomp2 bankp cap_cmim w=1.14u l=1.14u
xunitp2_2 bottomp2 bankp cap_cmim w=1.14u l=1.14u
xunitp2_3 bottomp2 bankp cap_cmim w=1.14u l=1.14u
xswitchp2 bottomp2 trimb2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
xresetbottomp2 bottomp2 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
xunitp1_0 bottomp1 bankp cap_cmim w=1.14u l=1.14u
xunitp1_1 bottomp1 bankp cap_cmim w=1.14u l=1.14u
xswitchp1 bottomp1 trimb1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
xresetbottomp1 bottomp1 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
xunitp0_0 bottomp0 bankp cap_cmim w=1.14u l=1.14u
xswitchp0 bottomp0 trimb0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xresetbottomp0 bottomp0 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* n bank, takes the complement
* scaling cap 411 fF and fixed load 19 fF keep the steps within 1.3 to 1 across codes
xscalen dn bankn cap_cmim w=16.5u l=16.5u
xfixedn bankn vss cap_cmim w=3.5u l=3.5u
* units are the smallest cmim (2.13 fF), switches and bottom-plate resets
* scale by m with the bit weight so that open units load the bank in binary steps
xunitn5_0 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_1 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_2 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_3 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_4 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_5 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_6 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_7 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_8 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_9 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_10 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_11 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_12 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_13 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_14 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_15 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_16 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_17 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_18 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_19 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_20 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_21 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_22 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_23 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_24 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_25 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_26 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_27 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_28 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_29 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_30 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xunitn5_31 bottomn5 bankn cap_cmim w=1.14u l=1.14u
xswitchn5 bottomn5 trim5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
xresetbottomn5 bottomn5 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
xunitn4_0 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_1 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_2 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_3 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_4 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_5 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_6 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_7 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_8 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_9 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_10 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_11 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_12 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_13 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_14 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xunitn4_15 bottomn4 bankn cap_cmim w=1.14u l=1.14u
xswitchn4 bottomn4 trim4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
xresetbottomn4 bottomn4 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
xunitn3_0 bottomn3 bankn cap_cmim w=1.14u l=1.14u
xunitn3_1 bottomn3 bankn cap_cmim w=1.14u l=1.14u
xunitn3_2 bottomn3 bankn cap_cmim w=1.14u l=1.14u
xunitn3_3 bottomn3 bankn cap_cmim w=1.14u l=1.14u
xunitn3_4 bottomn3 bankn cap_cmim w=1.14u l=1.14u
xunitn3_5 bottomn3 bankn cap_cmim w=1.14u l=1.14u
xunitn3_6 bottomn3 bankn cap_cmim w=1.14u l=1.14u
xunitn3_7 bottomn3 bankn cap_cmim w=1.14u l=1.14u
xswitchn3 bottomn3 trim3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
xresetbottomn3 bottomn3 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
xunitn2_0 bottomn2 bankn cap_cmim w=1.14u l=1.14u
xunitn2_1 bottomn2 bankn cap_cmim w=1.14u l=1.14u
xunitn2_2 bottomn2 bankn cap_cmim w=1.14u l=1.14u
xunitn2_3 bottomn2 bankn cap_cmim w=1.14u l=1.14u
xswitchn2 bottomn2 trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
xresetbottomn2 bottomn2 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
xunitn1_0 bottomn1 bankn cap_cmim w=1.14u l=1.14u
xunitn1_1 bottomn1 bankn cap_cmim w=1.14u l=1.14u
xswitchn1 bottomn1 trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
xresetbottomn1 bottomn1 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
xunitn0_0 bottomn0 bankn cap_cmim w=1.14u l=1.14u
xswitchn0 bottomn0 trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xresetbottomn0 bottomn0 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* half-step unit, taken off the p side while cal is high, the n side copy always stays in
xhalfp bottomhalfp bankp cap_cmim w=1.14u l=1.14u
* as the lsb switch
xswitchhalfp bottomhalfp cal vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xresetbottomhalfp bottomhalfp clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhalfn bottomhalfn bankn cap_cmim w=1.14u l=1.14u
* as the lsb switch
xswitchhalfn bottomhalfn vss vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* p bank switches are active low
xinvert5 trimb5 trim5 vdd vss sg13g2_inv_1
xinvert4 trimb4 trim4 vdd vss sg13g2_inv_1
xinvert3 trimb3 trim3 vdd vss sg13g2_inv_1
xinvert2 trimb2 trim2 vdd vss sg13g2_inv_1
xinvert1 trimb1 trim1 vdd vss sg13g2_inv_1
xinvert0 trimb0 trim0 vdd vss sg13g2_inv_1

* valid
xvalid valid latn latp vdd vss sg13g2_xor2_1

* sr latch
* buffered, because a latch input loads latn and latp according to its own state
* (1.7 mV of hysteresis with the nand latch directly on them)
xbufferp setp latn vdd vss sg13g2_inv_1
xbuffern setn latp vdd vss sg13g2_inv_1
xnorp outp setn outn vdd vss sg13g2_nor2_1
xnorn outn setp outp vdd vss sg13g2_nor2_1

* wire loads
xwireinp inp vss cparasitic c=1f
xwireinn inn vss cparasitic c=1f
xwireclk clk vss cparasitic c=4f
xwiredp dp vss cparasitic c=2f
xwiredn dn vss cparasitic c=2f
xwireoutp outp vss cparasitic c=1.5f
xwireoutn outn vss cparasitic c=1.5f
xwirevalid valid vss cparasitic c=1.5f
.ends
