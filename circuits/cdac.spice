* cdac
.subckt cdac busp busn vrefp vrefn vcm top topb trk trkb cnv cnvb kl
+ k1 k2 k3 k4 k5 k6 k7 kb1 kb2 kb3 kb4 kb5 kb6 kb7 resp resn vdd vss

* units of 45 fF: G = 8 Cu / (8.5 Cu + Cpar) stays near 0.78 with seven fine input pairs on each plate
* the p-side array sits on resn, so resp - resn = G (vin - (100 k - 350 mV))
* unit i takes the reference that the latched decision of coarse comparator i picks, only
* while kl is high, so neither the previous sample's code nor a comparator still deciding
* reaches the references
* reference switches of 8 um and 4 um settle a unit within about 50 ps at typical, so the
* residue is within a quarter of a fine step when clkf fires. their gates are driven by
* nands and inverters of their own, sized for those switches

* unit 1
xcp1 resn bp1 cap_cmim w=5.48u l=5.48u
xcn1 resp bn1 cap_cmim w=5.48u l=5.48u
xtnp1 bp1 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp1 bp1 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn1 bn1 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn1 bn1 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgap1k ha1 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgap1c ha1 k1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgan1k ha1 kl sa1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgan1c sa1 k1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbp1k hb1 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbp1c hb1 kb1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbn1k hb1 kl sb1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbn1c sb1 kb1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiap1 la1 ha1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xian1 la1 ha1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xibp1 lb1 hb1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xibn1 lb1 hb1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpp1 bp1 ha1 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrpn1 bp1 lb1 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnn1 bn1 la1 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnp1 bn1 hb1 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* unit 2
xcp2 resn bp2 cap_cmim w=5.48u l=5.48u
xcn2 resp bn2 cap_cmim w=5.48u l=5.48u
xtnp2 bp2 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp2 bp2 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn2 bn2 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn2 bn2 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgap2k ha2 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgap2c ha2 k2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgan2k ha2 kl sa2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgan2c sa2 k2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbp2k hb2 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbp2c hb2 kb2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbn2k hb2 kl sb2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbn2c sb2 kb2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiap2 la2 ha2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xian2 la2 ha2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xibp2 lb2 hb2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xibn2 lb2 hb2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpp2 bp2 ha2 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrpn2 bp2 lb2 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnn2 bn2 la2 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnp2 bn2 hb2 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* unit 3
xcp3 resn bp3 cap_cmim w=5.48u l=5.48u
xcn3 resp bn3 cap_cmim w=5.48u l=5.48u
xtnp3 bp3 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp3 bp3 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn3 bn3 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn3 bn3 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgap3k ha3 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgap3c ha3 k3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgan3k ha3 kl sa3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgan3c sa3 k3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbp3k hb3 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbp3c hb3 kb3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbn3k hb3 kl sb3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbn3c sb3 kb3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiap3 la3 ha3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xian3 la3 ha3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xibp3 lb3 hb3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xibn3 lb3 hb3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpp3 bp3 ha3 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrpn3 bp3 lb3 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnn3 bn3 la3 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnp3 bn3 hb3 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* unit 4
xcp4 resn bp4 cap_cmim w=5.48u l=5.48u
xcn4 resp bn4 cap_cmim w=5.48u l=5.48u
xtnp4 bp4 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp4 bp4 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn4 bn4 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn4 bn4 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgap4k ha4 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgap4c ha4 k4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgan4k ha4 kl sa4 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgan4c sa4 k4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbp4k hb4 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbp4c hb4 kb4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbn4k hb4 kl sb4 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbn4c sb4 kb4 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiap4 la4 ha4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xian4 la4 ha4 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xibp4 lb4 hb4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xibn4 lb4 hb4 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpp4 bp4 ha4 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrpn4 bp4 lb4 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnn4 bn4 la4 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnp4 bn4 hb4 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* unit 5
xcp5 resn bp5 cap_cmim w=5.48u l=5.48u
xcn5 resp bn5 cap_cmim w=5.48u l=5.48u
xtnp5 bp5 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp5 bp5 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn5 bn5 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn5 bn5 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgap5k ha5 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgap5c ha5 k5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgan5k ha5 kl sa5 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgan5c sa5 k5 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbp5k hb5 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbp5c hb5 kb5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbn5k hb5 kl sb5 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbn5c sb5 kb5 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiap5 la5 ha5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xian5 la5 ha5 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xibp5 lb5 hb5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xibn5 lb5 hb5 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpp5 bp5 ha5 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrpn5 bp5 lb5 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnn5 bn5 la5 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnp5 bn5 hb5 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* unit 6
xcp6 resn bp6 cap_cmim w=5.48u l=5.48u
xcn6 resp bn6 cap_cmim w=5.48u l=5.48u
xtnp6 bp6 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp6 bp6 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn6 bn6 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn6 bn6 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgap6k ha6 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgap6c ha6 k6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgan6k ha6 kl sa6 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgan6c sa6 k6 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbp6k hb6 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbp6c hb6 kb6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbn6k hb6 kl sb6 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbn6c sb6 kb6 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiap6 la6 ha6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xian6 la6 ha6 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xibp6 lb6 hb6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xibn6 lb6 hb6 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpp6 bp6 ha6 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrpn6 bp6 lb6 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnn6 bn6 la6 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnp6 bn6 hb6 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* unit 7
xcp7 resn bp7 cap_cmim w=5.48u l=5.48u
xcn7 resp bn7 cap_cmim w=5.48u l=5.48u
xtnp7 bp7 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp7 bp7 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn7 bn7 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn7 bn7 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xgap7k ha7 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgap7c ha7 k7 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgan7k ha7 kl sa7 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgan7c sa7 k7 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbp7k hb7 kl vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbp7c hb7 kb7 vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xgbn7k hb7 kl sb7 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgbn7c sb7 kb7 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiap7 la7 ha7 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xian7 la7 ha7 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xibp7 lb7 hb7 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xibn7 lb7 hb7 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrpp7 bp7 ha7 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrpn7 bp7 lb7 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnn7 bn7 la7 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnp7 bn7 hb7 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* unit 8, the "not fired" reference
xcp8 resn bp8 cap_cmim w=5.48u l=5.48u
xcn8 resp bn8 cap_cmim w=5.48u l=5.48u
xtnp8 bp8 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp8 bp8 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn8 bn8 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn8 bn8 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrpn8 bp8 cnv vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrnp8 bn8 cnvb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* half units track the opposite reference and flip in conversion
* this moves the residue to the segment centre (-50 mV)
xchp resn hp cap_cmim w=5.48u l=2.74u
xchn resp hn cap_cmim w=5.48u l=2.74u
xhtp hp trk vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xhcp hp cnvb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xhtn hn trkb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xhcn hn cnv vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* top plates to vcm while tracking
* about 200 ohm at typical, so 0.5 pF of plate returns to vcm well inside the track phase
xnsp resp top vcm vss sg13_lv_nmos w=16u l=0.35u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xpsp resp topb vcm vcm sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xnsn resn top vcm vss sg13_lv_nmos w=16u l=0.35u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xpsn resn topb vcm vcm sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* residue wiring to seven fine slices
xwrp resp vss cparasitic c=20f
xwrn resn vss cparasitic c=20f
.ends cdac
