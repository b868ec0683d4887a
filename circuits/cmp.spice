* cmp
.subckt cmp inp inn clk cal outp outn valid fired dp dn trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd vss

* input pair
* about 1 um2 a side for the offset budget, wide for moderate inversion
xinp dp inp tail vss sg13_lv_nmos w=4.5u l=0.22u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xinn dn inn tail vss sg13_lv_nmos w=4.5u l=0.22u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u

* tail
* same ratio to the pair as the replica in vcm
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* Holds the tail at one level through long resets, so that a skipped cycle does not move
* the next threshold. Long, so that only about 3 uA flow through the pair in reset.
xkeep tail vdd vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch
* not minimum length: the halo raises the threshold of 0.13 um devices so far that at the
* slow corner nmos and pmos are both nearly off where the latch nodes meet
xlatchnn latn latp dp vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchnp latp latn dn vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchpn latn latp vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlatchpp latp latn vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
* drain nodes settle within 0.2 ns at the slow corner with the banks behind them
xresetdp dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetdn dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetlatn latn clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xresetlatp latp clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* p bank, takes the complement
* Bits 5 to 3 sit behind a large scaling capacitor and bits 2 to 0 behind a small one with a
* fixed load, which makes an lsb unit worth 1/8 of an msb unit at the drain node. 105 fF keeps
* the msb steps even. The small pair sets the lsb weight: 10 nm on its side moves every carry
* step by about 5 %, so it is set for carry steps just under the average at the fast corner.
* The bank nodes reset to the drain node, not to vdd, so each scaling capacitor starts every
* decision empty however short the reset. Reset to vdd, the 105 fF recharges through the
* drain reset for nanoseconds and the threshold follows.
* Every bank node is on the top plates of its capacitors, so one topmetal1 plate carries it,
* and the drain and switched nodes are on metal5 bottom plates.
xscalehighp bankhighp dp cap_cmim w=8.31u l=8.31u
xscalelowp banklowp dp cap_cmim w=3.30u l=3.30u
xfixedlowp banklowp vss cap_cmim w=3.69u l=3.69u
xresethighp bankhighp clk dp vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xresetlowp banklowp clk dp vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* units are the smallest cmim that meets the area rule, switches and bottom-plate resets
* 0.15 um with m equal to the bit weight and drains shared
xunitp5_0 bankhighp bottomp5 cap_cmim w=1.15u l=1.15u
xunitp5_1 bankhighp bottomp5 cap_cmim w=1.15u l=1.15u
xunitp5_2 bankhighp bottomp5 cap_cmim w=1.15u l=1.15u
xunitp5_3 bankhighp bottomp5 cap_cmim w=1.15u l=1.15u
xswitchp5 bottomp5 trimb5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xresetbottomp5 bottomp5 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xunitp4_0 bankhighp bottomp4 cap_cmim w=1.15u l=1.15u
xunitp4_1 bankhighp bottomp4 cap_cmim w=1.15u l=1.15u
xswitchp4 bottomp4 trimb4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xresetbottomp4 bottomp4 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xunitp3_0 bankhighp bottomp3 cap_cmim w=1.15u l=1.15u
xswitchp3 bottomp3 trimb3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xresetbottomp3 bottomp3 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xunitp2_0 banklowp bottomp2 cap_cmim w=1.15u l=1.15u
xunitp2_1 banklowp bottomp2 cap_cmim w=1.15u l=1.15u
xunitp2_2 banklowp bottomp2 cap_cmim w=1.15u l=1.15u
xunitp2_3 banklowp bottomp2 cap_cmim w=1.15u l=1.15u
xswitchp2 bottomp2 trimb2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xresetbottomp2 bottomp2 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xunitp1_0 banklowp bottomp1 cap_cmim w=1.15u l=1.15u
xunitp1_1 banklowp bottomp1 cap_cmim w=1.15u l=1.15u
xswitchp1 bottomp1 trimb1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xresetbottomp1 bottomp1 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xunitp0_0 banklowp bottomp0 cap_cmim w=1.15u l=1.15u
xswitchp0 bottomp0 trimb0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xresetbottomp0 bottomp0 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
* half-step unit, taken off while cal is high
xhalfp banklowp bottomhalfp cap_cmim w=1.15u l=1.15u
xswitchhalfp bottomhalfp cal vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xresetbottomhalfp bottomhalfp clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u

* n bank, takes the code
xscalehighn bankhighn dn cap_cmim w=8.31u l=8.31u
xscalelown banklown dn cap_cmim w=3.30u l=3.30u
xfixedlown banklown vss cap_cmim w=3.69u l=3.69u
xresethighn bankhighn clk dn vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xresetlown banklown clk dn vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xunitn5_0 bankhighn bottomn5 cap_cmim w=1.15u l=1.15u
xunitn5_1 bankhighn bottomn5 cap_cmim w=1.15u l=1.15u
xunitn5_2 bankhighn bottomn5 cap_cmim w=1.15u l=1.15u
xunitn5_3 bankhighn bottomn5 cap_cmim w=1.15u l=1.15u
xswitchn5 bottomn5 trim5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xresetbottomn5 bottomn5 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xunitn4_0 bankhighn bottomn4 cap_cmim w=1.15u l=1.15u
xunitn4_1 bankhighn bottomn4 cap_cmim w=1.15u l=1.15u
xswitchn4 bottomn4 trim4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xresetbottomn4 bottomn4 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xunitn3_0 bankhighn bottomn3 cap_cmim w=1.15u l=1.15u
xswitchn3 bottomn3 trim3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xresetbottomn3 bottomn3 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xunitn2_0 banklown bottomn2 cap_cmim w=1.15u l=1.15u
xunitn2_1 banklown bottomn2 cap_cmim w=1.15u l=1.15u
xunitn2_2 banklown bottomn2 cap_cmim w=1.15u l=1.15u
xunitn2_3 banklown bottomn2 cap_cmim w=1.15u l=1.15u
xswitchn2 bottomn2 trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xresetbottomn2 bottomn2 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xunitn1_0 banklown bottomn1 cap_cmim w=1.15u l=1.15u
xunitn1_1 banklown bottomn1 cap_cmim w=1.15u l=1.15u
xswitchn1 bottomn1 trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xresetbottomn1 bottomn1 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xunitn0_0 banklown bottomn0 cap_cmim w=1.15u l=1.15u
xswitchn0 bottomn0 trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xresetbottomn0 bottomn0 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
* the matching half unit always stays in
xhalfn banklown vdd cap_cmim w=1.15u l=1.15u

* valid and fired
* valid is high once either latch node has fallen, and fired once latn has, so both come
* one gate after the decision; the sr latch output follows two gates later
* pmos long enough to switch before the latch nodes reach 0.4 V at the slow corner
xvalidpn valid latn vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvalidpp valid latp vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvalidnn valid latn stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvalidnp stack latp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sr latch
* minimum inverters keep the nor latch, whose load depends on its state, off the latch nodes
xbufferpn fired latn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufferpp fired latn vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xbuffernn setn latp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbuffernp setn latp vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xnorp outp setn outn vdd vss sg13g2_nor2_1
xnorn outn fired outp vdd vss sg13g2_nor2_1
.ends
