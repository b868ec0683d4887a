* sampler
.subckt sampler vinp vinn vcalp vcaln cal busp busn vdd vss

* cal inverter
xpi calb cal vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xni calb cal vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input path, on in conversion
* near 0.55 V both minimum-length devices sit at threshold, so the nmos is long (lower
* threshold under the halo) and the pmos well follows its input (no body effect)
* about 30 ohm at typical over 0.4 to 0.8 V; about 120 ohm at 0.6 V at the slow corner
xnip busp calb vinp vss sg13_lv_nmos w=120u l=0.35u ng=24 as=24.3p ad=22.8p ps=140u pd=129u
xpip busp cal vinp vinp sg13_lv_pmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=140u pd=129u
xnin busn calb vinn vss sg13_lv_nmos w=120u l=0.35u ng=24 as=24.3p ad=22.8p ps=140u pd=129u
xpin busn cal vinn vinn sg13_lv_pmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=140u pd=129u

* calibration path, on with cal
* about 130 ohm at 0.6 V at the slow corner, so the judged sample settles within 0.5 mV
xncp busp cal vcalp vss sg13_lv_nmos w=100u l=0.5u ng=20 as=20.3p ad=19p ps=118u pd=107u
xpcp busp calb vcalp vcalp sg13_lv_pmos w=100u l=0.13u ng=20 as=20.3p ad=19p ps=118u pd=107u
xncn busn cal vcaln vss sg13_lv_nmos w=100u l=0.5u ng=20 as=20.3p ad=19p ps=118u pd=107u
xpcn busn calb vcaln vcaln sg13_lv_pmos w=100u l=0.13u ng=20 as=20.3p ad=19p ps=118u pd=107u

* bus wiring to seven coarse slices and the cdac
xwp busp vss cparasitic c=60f
xwn busn vss cparasitic c=60f
.ends sampler
