* cmp
.subckt cmp inp inn clk cal outp outn valid fired dp dn trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd vss

* input pair
* about 1 um2 a side for the offset budget, wide for moderate inversion
xinp dp inp tail vss sg13_lv_nmos w=4.5u l=0.22u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u
xinn dn inn tail vss sg13_lv_nmos w=4.5u l=0.22u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u

* tail
* Three times the pair's width, so that the tail drops little of the supply and the pair runs
* at a larger overdrive: the drain nodes discharge sooner and I/gm, hence the trim gain, rises.
xtail tail clk vss vss sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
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
* fixed load, which makes an lsb unit worth 1/8 of an msb unit at the drain node. About 170 fF
* keeps the msb steps even. The small pair sets the lsb weight, and the carry steps are most
* sensitive to the side of the small scaling capacitor: 0.1 um moves them by about 1 mV at
* the fast corner. Both capacitors of the small pair are kept small, because the low bank
* loads the drain node through them. Their ratio sets the lsb weight.
* The lsb group gains on bit 3 as the common mode rises, so the bit 3 carries are set to at
* least half a plain step at the slow corner.
* Units are 1.6 um rather than the smallest cmim, because the drawn bank nodes and bottom
* plates carry several femtofarads of wiring each that would otherwise halve the trim gain.
* An open unit still adds Cu*Cw/(Cu+Cw) through the wiring Cw on its bottom plate, and a
* lone unit has the most of it per unit, so the bit 3 and bit 0 units are drawn at 1.68 and
* 1.64 um to stay half of bits 4 and 1.
* Bit 5 units are 1.59 um, which holds the step from 31 to 32 under 2.5 mV at the fast
* corner once the lsb group is light enough.
* The bank nodes reset to the drain node, not to vdd, so each scaling capacitor starts every
* decision empty however short the reset. Reset to vdd, the large scaling capacitor recharges
* through the drain reset for nanoseconds and the threshold follows.
* Every bank node is on the top plates of its capacitors, so one topmetal1 plate carries it,
* and the drain and switched nodes are on metal5 bottom plates.
xscalehighp bankhighp dp cap_cmim w=10.5u l=10.5u
xscalelowp banklowp dp cap_cmim w=3.885u l=3.885u
xfixedlowp banklowp vss cap_cmim w=4.05u l=4.05u
xresethighp bankhighp clk dp vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xresetlowp banklowp clk dp vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* switches and bottom-plate resets 0.15 um with m equal to the bit weight and drains shared
xunitp5_0 bankhighp bottomp5 cap_cmim w=1.59u l=1.59u
xunitp5_1 bankhighp bottomp5 cap_cmim w=1.59u l=1.59u
xunitp5_2 bankhighp bottomp5 cap_cmim w=1.59u l=1.59u
xunitp5_3 bankhighp bottomp5 cap_cmim w=1.59u l=1.59u
xswitchp5 bottomp5 trimb5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xresetbottomp5 bottomp5 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xunitp4_0 bankhighp bottomp4 cap_cmim w=1.6u l=1.6u
xunitp4_1 bankhighp bottomp4 cap_cmim w=1.6u l=1.6u
xswitchp4 bottomp4 trimb4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xresetbottomp4 bottomp4 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xunitp3_0 bankhighp bottomp3 cap_cmim w=1.68u l=1.68u
xswitchp3 bottomp3 trimb3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xresetbottomp3 bottomp3 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xunitp2_0 banklowp bottomp2 cap_cmim w=1.6u l=1.6u
xunitp2_1 banklowp bottomp2 cap_cmim w=1.6u l=1.6u
xunitp2_2 banklowp bottomp2 cap_cmim w=1.6u l=1.6u
xunitp2_3 banklowp bottomp2 cap_cmim w=1.6u l=1.6u
xswitchp2 bottomp2 trimb2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xresetbottomp2 bottomp2 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xunitp1_0 banklowp bottomp1 cap_cmim w=1.6u l=1.6u
xunitp1_1 banklowp bottomp1 cap_cmim w=1.6u l=1.6u
xswitchp1 bottomp1 trimb1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xresetbottomp1 bottomp1 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xunitp0_0 banklowp bottomp0 cap_cmim w=1.64u l=1.64u
xswitchp0 bottomp0 trimb0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xresetbottomp0 bottomp0 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
* half-step unit, taken off while cal is high
xhalfp banklowp bottomhalfp cap_cmim w=1.6u l=1.6u
xswitchhalfp bottomhalfp cal vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xresetbottomhalfp bottomhalfp clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u

* n bank, takes the code
xscalehighn bankhighn dn cap_cmim w=10.5u l=10.5u
xscalelown banklown dn cap_cmim w=3.885u l=3.885u
xfixedlown banklown vss cap_cmim w=4.05u l=4.05u
xresethighn bankhighn clk dn vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xresetlown banklown clk dn vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xunitn5_0 bankhighn bottomn5 cap_cmim w=1.59u l=1.59u
xunitn5_1 bankhighn bottomn5 cap_cmim w=1.59u l=1.59u
xunitn5_2 bankhighn bottomn5 cap_cmim w=1.59u l=1.59u
xunitn5_3 bankhighn bottomn5 cap_cmim w=1.59u l=1.59u
xswitchn5 bottomn5 trim5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xresetbottomn5 bottomn5 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xunitn4_0 bankhighn bottomn4 cap_cmim w=1.6u l=1.6u
xunitn4_1 bankhighn bottomn4 cap_cmim w=1.6u l=1.6u
xswitchn4 bottomn4 trim4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xresetbottomn4 bottomn4 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xunitn3_0 bankhighn bottomn3 cap_cmim w=1.68u l=1.68u
xswitchn3 bottomn3 trim3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xresetbottomn3 bottomn3 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xunitn2_0 banklown bottomn2 cap_cmim w=1.6u l=1.6u
xunitn2_1 banklown bottomn2 cap_cmim w=1.6u l=1.6u
xunitn2_2 banklown bottomn2 cap_cmim w=1.6u l=1.6u
xunitn2_3 banklown bottomn2 cap_cmim w=1.6u l=1.6u
xswitchn2 bottomn2 trim2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xresetbottomn2 bottomn2 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=4
xunitn1_0 banklown bottomn1 cap_cmim w=1.6u l=1.6u
xunitn1_1 banklown bottomn1 cap_cmim w=1.6u l=1.6u
xswitchn1 bottomn1 trim1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xresetbottomn1 bottomn1 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u m=2
xunitn0_0 banklown bottomn0 cap_cmim w=1.64u l=1.64u
xswitchn0 bottomn0 trim0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xresetbottomn0 bottomn0 clk vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u
* the matching half unit always stays in
xhalfn banklown vdd cap_cmim w=1.6u l=1.6u

* valid and fired
* valid is high once either latch node has fallen, and fired once latn has, so both come
* one gate after the decision; the sr latch output follows two gates later
* pmos long enough to switch before the latch nodes reach 0.4 V at the slow corner, and wide,
* because valid rises on one of them alone
xvalidpn valid latn vdd vdd sg13_lv_pmos w=1.2u l=0.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xvalidpp valid latp vdd vdd sg13_lv_pmos w=1.2u l=0.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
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
