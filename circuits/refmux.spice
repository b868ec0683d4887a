* refmux
.subckt refmux_switches t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56
+ gaten0 gaten1 gaten2 gaten3 gaten4 gaten5 gaten6 gaten7 gaten8 gaten9 gaten10 gaten11 gaten12 gaten13
+ gatep0 gatep1 gatep2 gatep3 gatep4 gatep5 gatep6 gatep7 gatep8 gatep9 gatep10 gatep11 gatep12 gatep13
+ vcalp vcaln vss

* transmission gates, vcalp side then vcaln side, code 0..13
* 140 ohm at the slow corner on every tap, split between the devices for the least width
* nmos at l=0.35u to 0.5u, where the halo implant leaves a lower threshold: at 0.55 V and
* -40 C it has a sixteenth of the resistance of a minimum-length device
* pmos nwell on the tap to avoid the body effect
xcalpn0 vcalp gaten0 t8 vss sg13_lv_nmos w=37.4u l=0.35u ng=8 ad=7.106p as=8.883p pd=40.44u ps=50.55u
xcalpp0 vcalp gatep0 t8 t8 sg13_lv_pmos w=9.3u l=0.18u ng=2 ad=1.767p as=3.534p pd=10.06u ps=20.12u
xcalpn1 vcalp gaten1 t16 vss sg13_lv_nmos w=57.4u l=0.35u ng=12 ad=10.906p as=12.724p pd=61.96u ps=72.29u
xcalpp1 vcalp gatep1 t16 t16 sg13_lv_pmos w=14.3u l=0.18u ng=4 ad=2.717p as=4.076p pd=15.82u ps=23.73u
xcalpn2 vcalp gaten2 t24 vss sg13_lv_nmos w=91.9u l=0.5u ng=18 ad=17.461p as=19.401p pd=98.74u ps=109.71u
xcalpp2 vcalp gatep2 t24 t24 sg13_lv_pmos w=23u l=0.18u ng=6 ad=4.37p as=5.827p pd=25.28u ps=33.71u
xcalpn3 vcalp gaten3 t32 vss sg13_lv_nmos w=29u l=0.5u ng=6 ad=5.51p as=7.347p pd=31.28u ps=41.71u
xcalpp3 vcalp gatep3 t32 t32 sg13_lv_pmos w=115.9u l=0.18u ng=24 ad=22.021p as=23.856p pd=125.02u ps=135.44u
xcalpn4 vcalp gaten4 t40 vss sg13_lv_nmos w=21.7u l=0.5u ng=4 ad=4.123p as=6.184p pd=23.22u ps=34.83u
xcalpp4 vcalp gatep4 t40 t40 sg13_lv_pmos w=86.9u l=0.18u ng=18 ad=16.511p as=18.346p pd=93.74u ps=104.16u
xcalpn5 vcalp gaten5 t48 vss sg13_lv_nmos w=16.4u l=0.5u ng=4 ad=3.116p as=4.674p pd=17.92u ps=26.88u
xcalpp5 vcalp gatep5 t48 t48 sg13_lv_pmos w=65.7u l=0.18u ng=14 ad=12.483p as=14.266p pd=71.02u ps=81.17u
xcalpn6 vcalp gaten6 t56 vss sg13_lv_nmos w=13u l=0.5u ng=4 ad=2.47p as=3.705p pd=14.52u ps=21.78u
xcalpp6 vcalp gatep6 t56 t56 sg13_lv_pmos w=51.9u l=0.18u ng=10 ad=9.861p as=11.833p pd=55.7u ps=66.84u
xcalpn7 vcalp gaten7 t33 vss sg13_lv_nmos w=28u l=0.5u ng=6 ad=5.32p as=7.093p pd=30.28u ps=40.37u
xcalpp7 vcalp gatep7 t33 t33 sg13_lv_pmos w=111.9u l=0.18u ng=22 ad=21.261p as=23.194p pd=120.26u ps=131.19u
xcalpn8 vcalp gaten8 t34 vss sg13_lv_nmos w=27u l=0.5u ng=6 ad=5.13p as=6.84p pd=29.28u ps=39.04u
xcalpp8 vcalp gatep8 t34 t34 sg13_lv_pmos w=108.1u l=0.18u ng=22 ad=20.539p as=22.406p pd=116.46u ps=127.05u
xcalpn9 vcalp gaten9 t35 vss sg13_lv_nmos w=26.1u l=0.5u ng=6 ad=4.959p as=6.612p pd=28.38u ps=37.84u
xcalpp9 vcalp gatep9 t35 t35 sg13_lv_pmos w=104.3u l=0.18u ng=22 ad=19.817p as=21.619p pd=112.66u ps=122.9u
xcalpn10 vcalp gaten10 t36 vss sg13_lv_nmos w=25.1u l=0.5u ng=6 ad=4.769p as=6.359p pd=27.38u ps=36.51u
xcalpp10 vcalp gatep10 t36 t36 sg13_lv_pmos w=100.6u l=0.18u ng=20 ad=19.114p as=21.025p pd=108.2u ps=119.02u
xcalpn11 vcalp gaten11 t37 vss sg13_lv_nmos w=24.2u l=0.5u ng=6 ad=4.598p as=6.131p pd=26.48u ps=35.31u
xcalpp11 vcalp gatep11 t37 t37 sg13_lv_pmos w=97u l=0.18u ng=20 ad=18.43p as=20.273p pd=104.6u ps=115.06u
xcalpn12 vcalp gaten12 t38 vss sg13_lv_nmos w=23.4u l=0.5u ng=6 ad=4.446p as=5.928p pd=25.68u ps=34.24u
xcalpp12 vcalp gatep12 t38 t38 sg13_lv_pmos w=93.5u l=0.18u ng=20 ad=17.765p as=19.541p pd=101.1u ps=111.21u
xcalpn13 vcalp gaten13 t39 vss sg13_lv_nmos w=22.5u l=0.5u ng=4 ad=4.275p as=6.412p pd=24.02u ps=36.03u
xcalpp13 vcalp gatep13 t39 t39 sg13_lv_pmos w=90.1u l=0.18u ng=18 ad=17.119p as=19.021p pd=96.94u ps=107.71u
xcalnn0 vcaln gaten0 t56 vss sg13_lv_nmos w=13u l=0.5u ng=4 ad=2.47p as=3.705p pd=14.52u ps=21.78u
xcalnp0 vcaln gatep0 t56 t56 sg13_lv_pmos w=51.9u l=0.18u ng=10 ad=9.861p as=11.833p pd=55.7u ps=66.84u
xcalnn1 vcaln gaten1 t48 vss sg13_lv_nmos w=16.4u l=0.5u ng=4 ad=3.116p as=4.674p pd=17.92u ps=26.88u
xcalnp1 vcaln gatep1 t48 t48 sg13_lv_pmos w=65.7u l=0.18u ng=14 ad=12.483p as=14.266p pd=71.02u ps=81.17u
xcalnn2 vcaln gaten2 t40 vss sg13_lv_nmos w=21.7u l=0.5u ng=4 ad=4.123p as=6.184p pd=23.22u ps=34.83u
xcalnp2 vcaln gatep2 t40 t40 sg13_lv_pmos w=86.9u l=0.18u ng=18 ad=16.511p as=18.346p pd=93.74u ps=104.16u
xcalnn3 vcaln gaten3 t32 vss sg13_lv_nmos w=29u l=0.5u ng=6 ad=5.51p as=7.347p pd=31.28u ps=41.71u
xcalnp3 vcaln gatep3 t32 t32 sg13_lv_pmos w=115.9u l=0.18u ng=24 ad=22.021p as=23.856p pd=125.02u ps=135.44u
xcalnn4 vcaln gaten4 t24 vss sg13_lv_nmos w=91.9u l=0.5u ng=18 ad=17.461p as=19.401p pd=98.74u ps=109.71u
xcalnp4 vcaln gatep4 t24 t24 sg13_lv_pmos w=23u l=0.18u ng=6 ad=4.37p as=5.827p pd=25.28u ps=33.71u
xcalnn5 vcaln gaten5 t16 vss sg13_lv_nmos w=57.4u l=0.35u ng=12 ad=10.906p as=12.724p pd=61.96u ps=72.29u
xcalnp5 vcaln gatep5 t16 t16 sg13_lv_pmos w=14.3u l=0.18u ng=4 ad=2.717p as=4.076p pd=15.82u ps=23.73u
xcalnn6 vcaln gaten6 t8 vss sg13_lv_nmos w=37.4u l=0.35u ng=8 ad=7.106p as=8.883p pd=40.44u ps=50.55u
xcalnp6 vcaln gatep6 t8 t8 sg13_lv_pmos w=9.3u l=0.18u ng=2 ad=1.767p as=3.534p pd=10.06u ps=20.12u
xcalnn7 vcaln gaten7 t31 vss sg13_lv_nmos w=30u l=0.5u ng=6 ad=5.7p as=7.6p pd=32.28u ps=43.04u
xcalnp7 vcaln gatep7 t31 t31 sg13_lv_pmos w=119.8u l=0.18u ng=24 ad=22.762p as=24.659p pd=128.92u ps=139.66u
xcalnn8 vcaln gaten8 t30 vss sg13_lv_nmos w=31u l=0.5u ng=6 ad=5.89p as=7.853p pd=33.28u ps=44.37u
xcalnp8 vcaln gatep8 t30 t30 sg13_lv_pmos w=123.8u l=0.18u ng=26 ad=23.522p as=25.331p pd=133.68u ps=143.96u
xcalnn9 vcaln gaten9 t29 vss sg13_lv_nmos w=32u l=0.5u ng=6 ad=6.08p as=8.107p pd=34.28u ps=45.71u
xcalnp9 vcaln gatep9 t29 t29 sg13_lv_pmos w=127.8u l=0.18u ng=26 ad=24.282p as=26.15p pd=137.68u ps=148.27u
xcalnn10 vcaln gaten10 t28 vss sg13_lv_nmos w=120.5u l=0.5u ng=24 ad=22.895p as=24.803p pd=129.62u ps=140.42u
xcalnp10 vcaln gatep10 t28 t28 sg13_lv_pmos w=30.1u l=0.18u ng=6 ad=5.719p as=7.625p pd=32.38u ps=43.17u
xcalnn11 vcaln gaten11 t27 vss sg13_lv_nmos w=112.3u l=0.5u ng=22 ad=21.337p as=23.277p pd=120.66u ps=131.63u
xcalnp11 vcaln gatep11 t27 t27 sg13_lv_pmos w=28.1u l=0.18u ng=6 ad=5.339p as=7.119p pd=30.38u ps=40.51u
xcalnn12 vcaln gaten12 t26 vss sg13_lv_nmos w=104.8u l=0.5u ng=22 ad=19.912p as=21.722p pd=113.16u ps=123.45u
xcalnp12 vcaln gatep12 t26 t26 sg13_lv_pmos w=26.2u l=0.18u ng=6 ad=4.978p as=6.637p pd=28.48u ps=37.97u
xcalnn13 vcaln gaten13 t25 vss sg13_lv_nmos w=98.1u l=0.5u ng=20 ad=18.639p as=20.503p pd=105.7u ps=116.27u
xcalnp13 vcaln gatep13 t25 t25 sg13_lv_pmos w=24.5u l=0.18u ng=6 ad=4.655p as=6.207p pd=26.78u ps=35.71u
.ends refmux_switches

.subckt refmux t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56 sel3 sel2 sel1 sel0 en vcalp vcaln vdd vss

* input inverters
* every logic device is minimum width, for leakage at the fast corner
xpdisable disable en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xndisable disable en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpnsel3 nsel3 sel3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnnsel3 nsel3 sel3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpnsel2 nsel2 sel2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnnsel2 nsel2 sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpnsel1 nsel1 sel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnnsel1 nsel1 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpnsel0 nsel0 sel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnnsel0 nsel0 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u

* predecode
* en enters every gate, so with en low each output sits behind a stack of off devices
xpupperb0_0 upperb0 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupperb0_1 upperb0 nsel3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupperb0_2 upperb0 nsel2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb0_0 upperb0 en upperb0_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb0_1 upperb0_s1 nsel3 upperb0_s2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb0_2 upperb0_s2 nsel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper0_0 upper0_s1 disable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper0_1 upper0_s2 sel3 upper0_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper0_2 upper0 sel2 upper0_s2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper0_0 upper0 disable vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper0_1 upper0 sel3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper0_2 upper0 sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupperb1_0 upperb1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupperb1_1 upperb1 nsel3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupperb1_2 upperb1 sel2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb1_0 upperb1 en upperb1_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb1_1 upperb1_s1 nsel3 upperb1_s2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb1_2 upperb1_s2 sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper1_0 upper1_s1 disable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper1_1 upper1_s2 sel3 upper1_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper1_2 upper1 nsel2 upper1_s2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper1_0 upper1 disable vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper1_1 upper1 sel3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper1_2 upper1 nsel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupperb2_0 upperb2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupperb2_1 upperb2 sel3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupperb2_2 upperb2 nsel2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb2_0 upperb2 en upperb2_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb2_1 upperb2_s1 sel3 upperb2_s2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb2_2 upperb2_s2 nsel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper2_0 upper2_s1 disable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper2_1 upper2_s2 nsel3 upper2_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper2_2 upper2 sel2 upper2_s2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper2_0 upper2 disable vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper2_1 upper2 nsel3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper2_2 upper2 sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupperb3_0 upperb3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupperb3_1 upperb3 sel3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupperb3_2 upperb3 sel2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb3_0 upperb3 en upperb3_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb3_1 upperb3_s1 sel3 upperb3_s2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupperb3_2 upperb3_s2 sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper3_0 upper3_s1 disable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper3_1 upper3_s2 nsel3 upper3_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xpupper3_2 upper3 nsel2 upper3_s2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper3_0 upper3 disable vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper3_1 upper3 nsel3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnupper3_2 upper3 nsel2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb0_0 lowerb0 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb0_1 lowerb0 nsel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb0_2 lowerb0 nsel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb0_0 lowerb0 en lowerb0_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb0_1 lowerb0_s1 nsel1 lowerb0_s2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb0_2 lowerb0_s2 nsel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower0_0 lower0_s1 disable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower0_1 lower0_s2 sel1 lower0_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower0_2 lower0 sel0 lower0_s2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower0_0 lower0 disable vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower0_1 lower0 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower0_2 lower0 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb1_0 lowerb1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb1_1 lowerb1 nsel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb1_2 lowerb1 sel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb1_0 lowerb1 en lowerb1_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb1_1 lowerb1_s1 nsel1 lowerb1_s2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb1_2 lowerb1_s2 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower1_0 lower1_s1 disable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower1_1 lower1_s2 sel1 lower1_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower1_2 lower1 nsel0 lower1_s2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower1_0 lower1 disable vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower1_1 lower1 sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower1_2 lower1 nsel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb2_0 lowerb2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb2_1 lowerb2 sel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb2_2 lowerb2 nsel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb2_0 lowerb2 en lowerb2_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb2_1 lowerb2_s1 sel1 lowerb2_s2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb2_2 lowerb2_s2 nsel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower2_0 lower2_s1 disable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower2_1 lower2_s2 nsel1 lower2_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower2_2 lower2 sel0 lower2_s2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower2_0 lower2 disable vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower2_1 lower2 nsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower2_2 lower2 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb3_0 lowerb3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb3_1 lowerb3 sel1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplowerb3_2 lowerb3 sel0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb3_0 lowerb3 en lowerb3_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb3_1 lowerb3_s1 sel1 lowerb3_s2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlowerb3_2 lowerb3_s2 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower3_0 lower3_s1 disable vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower3_1 lower3_s2 nsel1 lower3_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xplower3_2 lower3 nsel0 lower3_s2 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower3_0 lower3 disable vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower3_1 lower3 nsel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnlower3_2 lower3 nsel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u

* code decode, pick active high and pickb active low
xppickb0_0 pickb0 upper0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb0_1 pickb0 lower0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb0_0 pickb0 upper0 pickb0_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb0_1 pickb0_s1 lower0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick0_0 pick0_s1 upperb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick0_1 pick0 lowerb0 pick0_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick0_0 pick0 upperb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick0_1 pick0 lowerb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb1_0 pickb1 upper0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb1_1 pickb1 lower1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb1_0 pickb1 upper0 pickb1_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb1_1 pickb1_s1 lower1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick1_0 pick1_s1 upperb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick1_1 pick1 lowerb1 pick1_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick1_0 pick1 upperb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick1_1 pick1 lowerb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb2_0 pickb2 upper0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb2_1 pickb2 lower2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb2_0 pickb2 upper0 pickb2_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb2_1 pickb2_s1 lower2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick2_0 pick2_s1 upperb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick2_1 pick2 lowerb2 pick2_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick2_0 pick2 upperb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick2_1 pick2 lowerb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb3_0 pickb3 upper0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb3_1 pickb3 lower3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb3_0 pickb3 upper0 pickb3_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb3_1 pickb3_s1 lower3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick3_0 pick3_s1 upperb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick3_1 pick3 lowerb3 pick3_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick3_0 pick3 upperb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick3_1 pick3 lowerb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb4_0 pickb4 upper1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb4_1 pickb4 lower0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb4_0 pickb4 upper1 pickb4_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb4_1 pickb4_s1 lower0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick4_0 pick4_s1 upperb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick4_1 pick4 lowerb0 pick4_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick4_0 pick4 upperb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick4_1 pick4 lowerb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb5_0 pickb5 upper1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb5_1 pickb5 lower1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb5_0 pickb5 upper1 pickb5_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb5_1 pickb5_s1 lower1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick5_0 pick5_s1 upperb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick5_1 pick5 lowerb1 pick5_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick5_0 pick5 upperb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick5_1 pick5 lowerb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb6_0 pickb6 upper1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb6_1 pickb6 lower2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb6_0 pickb6 upper1 pickb6_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb6_1 pickb6_s1 lower2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick6_0 pick6_s1 upperb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick6_1 pick6 lowerb2 pick6_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick6_0 pick6 upperb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick6_1 pick6 lowerb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb7_0 pickb7 upper1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb7_1 pickb7 lower3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb7_0 pickb7 upper1 pickb7_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb7_1 pickb7_s1 lower3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick7_0 pick7_s1 upperb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick7_1 pick7 lowerb3 pick7_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick7_0 pick7 upperb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick7_1 pick7 lowerb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb8_0 pickb8 upper2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb8_1 pickb8 lower0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb8_0 pickb8 upper2 pickb8_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb8_1 pickb8_s1 lower0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick8_0 pick8_s1 upperb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick8_1 pick8 lowerb0 pick8_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick8_0 pick8 upperb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick8_1 pick8 lowerb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb9_0 pickb9 upper2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb9_1 pickb9 lower1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb9_0 pickb9 upper2 pickb9_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb9_1 pickb9_s1 lower1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick9_0 pick9_s1 upperb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick9_1 pick9 lowerb1 pick9_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick9_0 pick9 upperb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick9_1 pick9 lowerb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb10_0 pickb10 upper2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb10_1 pickb10 lower2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb10_0 pickb10 upper2 pickb10_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb10_1 pickb10_s1 lower2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick10_0 pick10_s1 upperb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick10_1 pick10 lowerb2 pick10_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick10_0 pick10 upperb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick10_1 pick10 lowerb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb11_0 pickb11 upper2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb11_1 pickb11 lower3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb11_0 pickb11 upper2 pickb11_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb11_1 pickb11_s1 lower3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick11_0 pick11_s1 upperb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick11_1 pick11 lowerb3 pick11_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick11_0 pick11 upperb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick11_1 pick11 lowerb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb12_0 pickb12 upper3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb12_1 pickb12 lower0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb12_0 pickb12 upper3 pickb12_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb12_1 pickb12_s1 lower0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick12_0 pick12_s1 upperb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick12_1 pick12 lowerb0 pick12_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick12_0 pick12 upperb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick12_1 pick12 lowerb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb13_0 pickb13 upper3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppickb13_1 pickb13 lower1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb13_0 pickb13 upper3 pickb13_s1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpickb13_1 pickb13_s1 lower1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick13_0 pick13_s1 upperb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xppick13_1 pick13 lowerb1 pick13_s1 vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick13_0 pick13 upperb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u
xnpick13_1 pick13 lowerb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.114p as=0.114p pd=1.36u ps=1.36u

* gate drivers
* the devices that turn a gate on share one header and one footer, both off with en low,
* so the fourteen drivers leak like a single one; the devices that turn a gate off are
* on outside calibration and need no such care
xheader railp disable vdd vdd sg13_lv_pmos w=24u l=0.35u ng=6 ad=4.56p as=6.08p pd=26.28u ps=35.04u
xfooter railn en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=3.04p pd=8.76u ps=17.52u
xponn0 gaten0 pickb0 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn0 gaten0 pickb0 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp0 gatep0 pick0 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp0 gatep0 pick0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn1 gaten1 pickb1 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn1 gaten1 pickb1 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp1 gatep1 pick1 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp1 gatep1 pick1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn2 gaten2 pickb2 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn2 gaten2 pickb2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp2 gatep2 pick2 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp2 gatep2 pick2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn3 gaten3 pickb3 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn3 gaten3 pickb3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp3 gatep3 pick3 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp3 gatep3 pick3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn4 gaten4 pickb4 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn4 gaten4 pickb4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp4 gatep4 pick4 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp4 gatep4 pick4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn5 gaten5 pickb5 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn5 gaten5 pickb5 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp5 gatep5 pick5 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp5 gatep5 pick5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn6 gaten6 pickb6 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn6 gaten6 pickb6 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp6 gatep6 pick6 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp6 gatep6 pick6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn7 gaten7 pickb7 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn7 gaten7 pickb7 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp7 gatep7 pick7 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp7 gatep7 pick7 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn8 gaten8 pickb8 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn8 gaten8 pickb8 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp8 gatep8 pick8 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp8 gatep8 pick8 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn9 gaten9 pickb9 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn9 gaten9 pickb9 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp9 gatep9 pick9 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp9 gatep9 pick9 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn10 gaten10 pickb10 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn10 gaten10 pickb10 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp10 gatep10 pick10 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp10 gatep10 pick10 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn11 gaten11 pickb11 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn11 gaten11 pickb11 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp11 gatep11 pick11 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp11 gatep11 pick11 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn12 gaten12 pickb12 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn12 gaten12 pickb12 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp12 gatep12 pick12 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp12 gatep12 pick12 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xponn13 gaten13 pickb13 railp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.52p pd=4.76u ps=9.52u
xoffn13 gaten13 pickb13 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u
xonp13 gatep13 pick13 railn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u
xoffp13 gatep13 pick13 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.14p pd=3.76u ps=7.52u

* transmission gates
xswitches t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56
+ gaten0 gaten1 gaten2 gaten3 gaten4 gaten5 gaten6 gaten7 gaten8 gaten9 gaten10 gaten11 gaten12 gaten13
+ gatep0 gatep1 gatep2 gatep3 gatep4 gatep5 gatep6 gatep7 gatep8 gatep9 gatep10 gatep11 gatep12 gatep13
+ vcalp vcaln vss refmux_switches

* wiring to the sampler
xwirep vcalp vss cparasitic c=40f
xwiren vcaln vss cparasitic c=40f
.ends refmux
