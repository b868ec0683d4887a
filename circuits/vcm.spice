* vcm
.subckt vcm vcm vdd vss

* feed
* rsil rises with temperature, which holds back the current as mobility falls
xfeed vdd vcm vss rsil w=0.5u l=767u

* replica of one input device and half the tail of cmp
* widths are 3/25 of cmp's, so the pair runs at this current density
xreplica vcm vcm replicatail vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xreplicatail replicatail vdd vss vss sg13_lv_nmos w=0.9u l=0.26u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* decoupling
* 5 pF keeps the ripple near 15 mV when a 1 pF load comes back 100 mV off vcm every cycle
xdecouple vcm vss cap_cmim w=58u l=58u

* wire load
xwirevcm vcm vss cparasitic c=20f
.ends
