* vcm
.subckt vcm vcm vdd vss

* feed
* rsil rises with temperature and rhigh falls, so the pair raises vcm when hot, where the
* comparator is slowest against the capture window: 0.68 V at the slow and typical corners,
* 0.72 V at the fast one. A higher vcm when cold tilts the trim banks' carries negative.
xfeed vdd vcmf vss rsil w=0.5u l=150u
xfeedhot vcmf vcm vss rhigh w=1u l=2.6u

* replica of one finger of an input device on a tail a third of that finger's share of the cmp tail
xreplica vcm vcm replicatail vss sg13_lv_nmos w=2.25u l=0.22u as=0.765p ad=0.765p ps=5.18u pd=5.18u
xreplicatail replicatail vdd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling
* 5 pF keeps the ripple near 15 mV when a 1 pF load comes back 100 mV off vcm every cycle
xdecouple vcm vss cap_cmim w=58u l=58u

* wire load
xwirevcm vcm vss cparasitic c=20f
.ends
