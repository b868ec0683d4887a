* coarse_slice
.subckt coarse_slice busp busn vrefp vrefn vcm top topb trk trkb cnv cnvb clkc cal outp outn valid fired
+ trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd vss params: i=4

* split sampling capacitors, unit 10 fF
* eight units a side keep the attenuation by the comparator's gate load above 0.85
* units 1..i form CT (to vrefp on the p side), the rest CB (to vrefn)
.if (1 <= i)
xcp1 gp pt cap_cmim w=2.58u l=2.58u
xcn1 gn nt cap_cmim w=2.58u l=2.58u
.else
xcp1 gp pb cap_cmim w=2.58u l=2.58u
xcn1 gn nb cap_cmim w=2.58u l=2.58u
.endif
.if (2 <= i)
xcp2 gp pt cap_cmim w=2.58u l=2.58u
xcn2 gn nt cap_cmim w=2.58u l=2.58u
.else
xcp2 gp pb cap_cmim w=2.58u l=2.58u
xcn2 gn nb cap_cmim w=2.58u l=2.58u
.endif
.if (3 <= i)
xcp3 gp pt cap_cmim w=2.58u l=2.58u
xcn3 gn nt cap_cmim w=2.58u l=2.58u
.else
xcp3 gp pb cap_cmim w=2.58u l=2.58u
xcn3 gn nb cap_cmim w=2.58u l=2.58u
.endif
.if (4 <= i)
xcp4 gp pt cap_cmim w=2.58u l=2.58u
xcn4 gn nt cap_cmim w=2.58u l=2.58u
.else
xcp4 gp pb cap_cmim w=2.58u l=2.58u
xcn4 gn nb cap_cmim w=2.58u l=2.58u
.endif
.if (5 <= i)
xcp5 gp pt cap_cmim w=2.58u l=2.58u
xcn5 gn nt cap_cmim w=2.58u l=2.58u
.else
xcp5 gp pb cap_cmim w=2.58u l=2.58u
xcn5 gn nb cap_cmim w=2.58u l=2.58u
.endif
.if (6 <= i)
xcp6 gp pt cap_cmim w=2.58u l=2.58u
xcn6 gn nt cap_cmim w=2.58u l=2.58u
.else
xcp6 gp pb cap_cmim w=2.58u l=2.58u
xcn6 gn nb cap_cmim w=2.58u l=2.58u
.endif
.if (7 <= i)
xcp7 gp pt cap_cmim w=2.58u l=2.58u
xcn7 gn nt cap_cmim w=2.58u l=2.58u
.else
xcp7 gp pb cap_cmim w=2.58u l=2.58u
xcn7 gn nb cap_cmim w=2.58u l=2.58u
.endif
.if (8 <= i)
xcp8 gp pt cap_cmim w=2.58u l=2.58u
xcn8 gn nt cap_cmim w=2.58u l=2.58u
.else
xcp8 gp pb cap_cmim w=2.58u l=2.58u
xcn8 gn nb cap_cmim w=2.58u l=2.58u
.endif

* track switches, bottom plates to the bus
* long nmos and a pmos well on the bus, because both minimum devices are at threshold
* near 0.55 V at the slow corner; about 700 ohm at typical, 50 ps with 70 fF
xntpt pt trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xptpt pt trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xntpb pb trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xptpb pb trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xntnt nt trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xptnt nt trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xntnb nb trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xptnb nb trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* reference switches, on with cnv
* widths follow the units on each node, so every bottom plate settles at the same rate
* At the slow corner the pmos at 0.8 V and the nmos at 0.4 V have only 0.2 to 0.3 V of
* overdrive. With 1.2 and 0.6 um a unit the bottom plates were still far from the references
* at the coarse decision, and coarse 1 and 7 sat 60 mV outside their taps at code 32.
xrpt pt cnvb vrefp vdd sg13_lv_pmos w={3u*i} l=0.13u as={1p*i} ad={1p*i} ps={6u*i+0.68u} pd={6u*i+0.68u}
xrpb pb cnv vrefn vss sg13_lv_nmos w={1.5u*(8-i)} l=0.13u as={0.5p*(8-i)} ad={0.5p*(8-i)} ps={3u*(8-i)+0.68u} pd={3u*(8-i)+0.68u}
xrnt nt cnv vrefn vss sg13_lv_nmos w={1.5u*i} l=0.13u as={0.5p*i} ad={0.5p*i} ps={3u*i+0.68u} pd={3u*i+0.68u}
xrnb nb cnvb vrefp vdd sg13_lv_pmos w={3u*(8-i)} l=0.13u as={1p*(8-i)} ad={1p*(8-i)} ps={6u*(8-i)+0.68u} pd={6u*(8-i)+0.68u}

* top plates to vcm while tracking
* the plates must return to vcm within the track phase, or the last decision leaks into
* the next sample; injection is common to both sides
xnsp gp top vcm vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpsp gp topb vcm vcm sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnsn gn top vcm vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpsn gn topb vcm vcm sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* comparator
* the p-side array falls with vinp, so it drives inn: outp is high above the threshold
xcmp gn gp clkc cal outp outn valid fired dp dn trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd vss cmp


* wiring to the clock generator, which latches fired once valid is high; the sr latch
* outputs stay local
xwv valid vss cparasitic c=5f
xwf fired vss cparasitic c=5f
.ends coarse_slice
