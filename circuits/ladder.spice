* ladder
.subckt ladder vrefp vrefn en enb t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56 vss vdd

* end switches
* under 0.45 ohm each at the slow corner, so the pair shrinks every tap pair by 0.1 %
* nwell on vrefp to avoid the body effect
xtop t64 gatep vrefp vrefp sg13_lv_pmos w=11600u l=0.13u ng=1160 ad=2204p as=2207.8p pd=12040.8u ps=12061.56u
* l=0.18u gives the least gate area for the resistance at 0.68 V of drive
xbottom t0 gaten vrefn vss sg13_lv_nmos w=8500u l=0.18u ng=850 ad=1615p as=1618.8p pd=8823u ps=8843.76u

* gate drivers
* the turn-on devices bring the ladder up within 10 ns at the slow corner and set the
* standby leakage, so the pmos is long and the nmos is two in series
xpullup gaten enb vdd vdd sg13_lv_pmos w=48u l=0.35u ng=16 ad=9.12p as=10.26p pd=54.08u ps=60.84u
xpulldown gatep en foot vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.7p pd=27.04u ps=33.8u
xfooter foot en vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.7p pd=27.04u ps=33.8u
* hold the switches off
xholdn gaten enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.38p as=0.38p pd=2.76u ps=2.76u
xholdp gatep en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.38p as=0.38p pd=2.76u ps=2.76u

* segments
* 12.5 ohm each, 500 uA in calibration, one instance each for mismatch
xr1 t0 t1 vss rppd w=40u l=1.65u
xr2 t1 t2 vss rppd w=40u l=1.65u
xr3 t2 t3 vss rppd w=40u l=1.65u
xr4 t3 t4 vss rppd w=40u l=1.65u
xr5 t4 t5 vss rppd w=40u l=1.65u
xr6 t5 t6 vss rppd w=40u l=1.65u
xr7 t6 t7 vss rppd w=40u l=1.65u
xr8 t7 t8 vss rppd w=40u l=1.65u
xr9 t8 t9 vss rppd w=40u l=1.65u
xr10 t9 t10 vss rppd w=40u l=1.65u
xr11 t10 t11 vss rppd w=40u l=1.65u
xr12 t11 t12 vss rppd w=40u l=1.65u
xr13 t12 t13 vss rppd w=40u l=1.65u
xr14 t13 t14 vss rppd w=40u l=1.65u
xr15 t14 t15 vss rppd w=40u l=1.65u
xr16 t15 t16 vss rppd w=40u l=1.65u
xr17 t16 t17 vss rppd w=40u l=1.65u
xr18 t17 t18 vss rppd w=40u l=1.65u
xr19 t18 t19 vss rppd w=40u l=1.65u
xr20 t19 t20 vss rppd w=40u l=1.65u
xr21 t20 t21 vss rppd w=40u l=1.65u
xr22 t21 t22 vss rppd w=40u l=1.65u
xr23 t22 t23 vss rppd w=40u l=1.65u
xr24 t23 t24 vss rppd w=40u l=1.65u
xr25 t24 t25 vss rppd w=40u l=1.65u
xr26 t25 t26 vss rppd w=40u l=1.65u
xr27 t26 t27 vss rppd w=40u l=1.65u
xr28 t27 t28 vss rppd w=40u l=1.65u
xr29 t28 t29 vss rppd w=40u l=1.65u
xr30 t29 t30 vss rppd w=40u l=1.65u
xr31 t30 t31 vss rppd w=40u l=1.65u
xr32 t31 t32 vss rppd w=40u l=1.65u
xr33 t32 t33 vss rppd w=40u l=1.65u
xr34 t33 t34 vss rppd w=40u l=1.65u
xr35 t34 t35 vss rppd w=40u l=1.65u
xr36 t35 t36 vss rppd w=40u l=1.65u
xr37 t36 t37 vss rppd w=40u l=1.65u
xr38 t37 t38 vss rppd w=40u l=1.65u
xr39 t38 t39 vss rppd w=40u l=1.65u
xr40 t39 t40 vss rppd w=40u l=1.65u
xr41 t40 t41 vss rppd w=40u l=1.65u
xr42 t41 t42 vss rppd w=40u l=1.65u
xr43 t42 t43 vss rppd w=40u l=1.65u
xr44 t43 t44 vss rppd w=40u l=1.65u
xr45 t44 t45 vss rppd w=40u l=1.65u
xr46 t45 t46 vss rppd w=40u l=1.65u
xr47 t46 t47 vss rppd w=40u l=1.65u
xr48 t47 t48 vss rppd w=40u l=1.65u
xr49 t48 t49 vss rppd w=40u l=1.65u
xr50 t49 t50 vss rppd w=40u l=1.65u
xr51 t50 t51 vss rppd w=40u l=1.65u
xr52 t51 t52 vss rppd w=40u l=1.65u
xr53 t52 t53 vss rppd w=40u l=1.65u
xr54 t53 t54 vss rppd w=40u l=1.65u
xr55 t54 t55 vss rppd w=40u l=1.65u
xr56 t55 t56 vss rppd w=40u l=1.65u
xr57 t56 t57 vss rppd w=40u l=1.65u
xr58 t57 t58 vss rppd w=40u l=1.65u
xr59 t58 t59 vss rppd w=40u l=1.65u
xr60 t59 t60 vss rppd w=40u l=1.65u
xr61 t60 t61 vss rppd w=40u l=1.65u
xr62 t61 t62 vss rppd w=40u l=1.65u
xr63 t62 t63 vss rppd w=40u l=1.65u
xr64 t63 t64 vss rppd w=40u l=1.65u

* tap wiring to refmux
xwire8 t8 vss cparasitic c=20f
xwire16 t16 vss cparasitic c=20f
xwire24 t24 vss cparasitic c=20f
xwire25 t25 vss cparasitic c=20f
xwire26 t26 vss cparasitic c=20f
xwire27 t27 vss cparasitic c=20f
xwire28 t28 vss cparasitic c=20f
xwire29 t29 vss cparasitic c=20f
xwire30 t30 vss cparasitic c=20f
xwire31 t31 vss cparasitic c=20f
xwire32 t32 vss cparasitic c=20f
xwire33 t33 vss cparasitic c=20f
xwire34 t34 vss cparasitic c=20f
xwire35 t35 vss cparasitic c=20f
xwire36 t36 vss cparasitic c=20f
xwire37 t37 vss cparasitic c=20f
xwire38 t38 vss cparasitic c=20f
xwire39 t39 vss cparasitic c=20f
xwire40 t40 vss cparasitic c=20f
xwire48 t48 vss cparasitic c=20f
xwire56 t56 vss cparasitic c=20f
.ends ladder
