* cdac
.subckt cdac busp busn vrefp vrefn vcm top topb trk trkb cnv cnvb
+ c7 c6 c5 c4 c3 c2 c1 cb7 cb6 cb5 cb4 cb3 cb2 cb1 v7 v6 v5 v4 v3 v2 v1 resp resn vdd vss

* units of 45 fF: G = 8 Cu / (8.5 Cu + Cpar) stays near 0.78 with seven fine input pairs on each plate
* the p-side array sits on resn, so resp - resn = G (vin - (100 k - 350 mV))
* unit i goes to the reference that coarse comparator i picks, only while cnv is high and
* that comparator is valid, so the previous sample's latched code never reaches the references
* unit 1
xcp1 resn bp1 cap_cmim w=5.48u l=5.48u
xcn1 resp bn1 cap_cmim w=5.48u l=5.48u
xtnp1 bp1 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp1 bp1 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn1 bn1 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn1 bn1 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xga1 ha1 cnv v1 c1 vdd vss sg13g2_nand3_1
xgb1 hb1 cnv v1 cb1 vdd vss sg13g2_nand3_1
xia1 la1 ha1 vdd vss sg13g2_inv_1
xib1 lb1 hb1 vdd vss sg13g2_inv_1
xrpp1 bp1 ha1 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpn1 bp1 lb1 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnn1 bn1 la1 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnp1 bn1 hb1 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unit 2
xcp2 resn bp2 cap_cmim w=5.48u l=5.48u
xcn2 resp bn2 cap_cmim w=5.48u l=5.48u
xtnp2 bp2 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp2 bp2 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn2 bn2 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn2 bn2 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xga2 ha2 cnv v2 c2 vdd vss sg13g2_nand3_1
xgb2 hb2 cnv v2 cb2 vdd vss sg13g2_nand3_1
xia2 la2 ha2 vdd vss sg13g2_inv_1
xib2 lb2 hb2 vdd vss sg13g2_inv_1
xrpp2 bp2 ha2 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpn2 bp2 lb2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnn2 bn2 la2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnp2 bn2 hb2 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unit 3
xcp3 resn bp3 cap_cmim w=5.48u l=5.48u
xcn3 resp bn3 cap_cmim w=5.48u l=5.48u
xtnp3 bp3 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp3 bp3 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn3 bn3 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn3 bn3 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xga3 ha3 cnv v3 c3 vdd vss sg13g2_nand3_1
xgb3 hb3 cnv v3 cb3 vdd vss sg13g2_nand3_1
xia3 la3 ha3 vdd vss sg13g2_inv_1
xib3 lb3 hb3 vdd vss sg13g2_inv_1
xrpp3 bp3 ha3 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpn3 bp3 lb3 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnn3 bn3 la3 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnp3 bn3 hb3 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unit 4
xcp4 resn bp4 cap_cmim w=5.48u l=5.48u
xcn4 resp bn4 cap_cmim w=5.48u l=5.48u
xtnp4 bp4 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp4 bp4 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn4 bn4 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn4 bn4 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xga4 ha4 cnv v4 c4 vdd vss sg13g2_nand3_1
xgb4 hb4 cnv v4 cb4 vdd vss sg13g2_nand3_1
xia4 la4 ha4 vdd vss sg13g2_inv_1
xib4 lb4 hb4 vdd vss sg13g2_inv_1
xrpp4 bp4 ha4 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpn4 bp4 lb4 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnn4 bn4 la4 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnp4 bn4 hb4 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unit 5
xcp5 resn bp5 cap_cmim w=5.48u l=5.48u
xcn5 resp bn5 cap_cmim w=5.48u l=5.48u
xtnp5 bp5 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp5 bp5 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn5 bn5 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn5 bn5 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xga5 ha5 cnv v5 c5 vdd vss sg13g2_nand3_1
xgb5 hb5 cnv v5 cb5 vdd vss sg13g2_nand3_1
xia5 la5 ha5 vdd vss sg13g2_inv_1
xib5 lb5 hb5 vdd vss sg13g2_inv_1
xrpp5 bp5 ha5 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpn5 bp5 lb5 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnn5 bn5 la5 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnp5 bn5 hb5 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unit 6
xcp6 resn bp6 cap_cmim w=5.48u l=5.48u
xcn6 resp bn6 cap_cmim w=5.48u l=5.48u
xtnp6 bp6 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp6 bp6 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn6 bn6 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn6 bn6 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xga6 ha6 cnv v6 c6 vdd vss sg13g2_nand3_1
xgb6 hb6 cnv v6 cb6 vdd vss sg13g2_nand3_1
xia6 la6 ha6 vdd vss sg13g2_inv_1
xib6 lb6 hb6 vdd vss sg13g2_inv_1
xrpp6 bp6 ha6 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpn6 bp6 lb6 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnn6 bn6 la6 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnp6 bn6 hb6 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unit 7
xcp7 resn bp7 cap_cmim w=5.48u l=5.48u
xcn7 resp bn7 cap_cmim w=5.48u l=5.48u
xtnp7 bp7 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp7 bp7 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn7 bn7 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn7 bn7 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xga7 ha7 cnv v7 c7 vdd vss sg13g2_nand3_1
xgb7 hb7 cnv v7 cb7 vdd vss sg13g2_nand3_1
xia7 la7 ha7 vdd vss sg13g2_inv_1
xib7 lb7 hb7 vdd vss sg13g2_inv_1
xrpp7 bp7 ha7 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpn7 bp7 lb7 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnn7 bn7 la7 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnp7 bn7 hb7 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unit 8, the "not fired" reference
xcp8 resn bp8 cap_cmim w=5.48u l=5.48u
xcn8 resp bn8 cap_cmim w=5.48u l=5.48u
xtnp8 bp8 trk busp vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpp8 bp8 trkb busp busp sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtnn8 bn8 trk busn vss sg13_lv_nmos w=4u l=0.35u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xtpn8 bn8 trkb busn busn sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrpn8 bp8 cnv vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrnp8 bn8 cnvb vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* half units track the opposite reference and flip in conversion
* this moves the residue to the segment centre (-50 mV)
xchp resn hp cap_cmim w=5.48u l=2.74u
xchn resp hn cap_cmim w=5.48u l=2.74u
xhtp hp trk vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhcp hp cnvb vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhtn hn trkb vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhcn hn cnv vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
