* adc6_core
.subckt adc6_core vinp vinn vrefp vrefn clk clkd skip cal sel3 sel2 sel1 sel0
+ k1 k2 k3 k4 k5 k6 k7
+ fo1 fo2 fo3 fo4 fo5 fo6 fo7
+ tc1_5 tc1_4 tc1_3 tc1_2 tc1_1 tc1_0 tc2_5 tc2_4 tc2_3 tc2_2 tc2_1 tc2_0 tc3_5 tc3_4 tc3_3 tc3_2 tc3_1 tc3_0 tc4_5 tc4_4 tc4_3 tc4_2 tc4_1 tc4_0 tc5_5 tc5_4 tc5_3 tc5_2 tc5_1 tc5_0 tc6_5 tc6_4 tc6_3 tc6_2 tc6_1 tc6_0 tc7_5 tc7_4 tc7_3 tc7_2 tc7_1 tc7_0 
+ tf1_5 tf1_4 tf1_3 tf1_2 tf1_1 tf1_0 tf2_5 tf2_4 tf2_3 tf2_2 tf2_1 tf2_0 tf3_5 tf3_4 tf3_3 tf3_2 tf3_1 tf3_0 tf4_5 tf4_4 tf4_3 tf4_2 tf4_1 tf4_0 tf5_5 tf5_4 tf5_3 tf5_2 tf5_1 tf5_0 tf6_5 tf6_4 tf6_3 tf6_2 tf6_1 tf6_0 tf7_5 tf7_4 tf7_3 tf7_2 tf7_1 tf7_0 
+ tcb1_5 tcb1_4 tcb1_3 tcb1_2 tcb1_1 tcb1_0 tcb2_5 tcb2_4 tcb2_3 tcb2_2 tcb2_1 tcb2_0 tcb3_5 tcb3_4 tcb3_3 tcb3_2 tcb3_1 tcb3_0 tcb4_5 tcb4_4 tcb4_3 tcb4_2 tcb4_1 tcb4_0 tcb5_5 tcb5_4 tcb5_3 tcb5_2 tcb5_1 tcb5_0 tcb6_5 tcb6_4 tcb6_3 tcb6_2 tcb6_1 tcb6_0 tcb7_5 tcb7_4 tcb7_3 tcb7_2 tcb7_1 tcb7_0 
+ tfb1_5 tfb1_4 tfb1_3 tfb1_2 tfb1_1 tfb1_0 tfb2_5 tfb2_4 tfb2_3 tfb2_2 tfb2_1 tfb2_0 tfb3_5 tfb3_4 tfb3_3 tfb3_2 tfb3_1 tfb3_0 tfb4_5 tfb4_4 tfb4_3 tfb4_2 tfb4_1 tfb4_0 tfb5_5 tfb5_4 tfb5_3 tfb5_2 tfb5_1 tfb5_0 tfb6_5 tfb6_4 tfb6_3 tfb6_2 tfb6_1 tfb6_0 tfb7_5 tfb7_4 tfb7_3 tfb7_2 tfb7_1 tfb7_0 
+ vdd vss

* input and calibration path
xsamp vinp vinn vcalp vcaln cal busp busn vdd vss sampler
xical calb cal vdd vss sg13g2_inv_2
xlad vrefp vrefn cal calb t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56 vss vdd ladder
xmux t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56 sel3 sel2 sel1 sel0 cal vcalp vcaln vdd vss refmux
xvcm vcm vdd vss vcm

* clocks and the coarse deadline latch
xclk clk skip cal co1 co2 co3 co4 co5 co6 co7 cv1 cv2 cv3 cv4 cv5 cv6 cv7 fv1 fv2 fv3 fv4 fv5 fv6 fv7
+ top topb trk trkb cnv cnvb kl k1 k2 k3 k4 k5 k6 k7 kb1 kb2 kb3 kb4 kb5 kb6 kb7 clkc clkf clkd vdd vss clkgen

* coarse comparators, thresholds (i - 4) x 100 mV
xc1 busp busn vrefp vrefn vcm top topb trk trkb cnv cnvb clkc cal out1 cn1 cv1 co1
+ tc1_5 tc1_4 tc1_3 tc1_2 tc1_1 tc1_0 tcb1_5 tcb1_4 tcb1_3 tcb1_2 tcb1_1 tcb1_0 vdd vss coarse_slice i=1
xc2 busp busn vrefp vrefn vcm top topb trk trkb cnv cnvb clkc cal out2 cn2 cv2 co2
+ tc2_5 tc2_4 tc2_3 tc2_2 tc2_1 tc2_0 tcb2_5 tcb2_4 tcb2_3 tcb2_2 tcb2_1 tcb2_0 vdd vss coarse_slice i=2
xc3 busp busn vrefp vrefn vcm top topb trk trkb cnv cnvb clkc cal out3 cn3 cv3 co3
+ tc3_5 tc3_4 tc3_3 tc3_2 tc3_1 tc3_0 tcb3_5 tcb3_4 tcb3_3 tcb3_2 tcb3_1 tcb3_0 vdd vss coarse_slice i=3
xc4 busp busn vrefp vrefn vcm top topb trk trkb cnv cnvb clkc cal out4 cn4 cv4 co4
+ tc4_5 tc4_4 tc4_3 tc4_2 tc4_1 tc4_0 tcb4_5 tcb4_4 tcb4_3 tcb4_2 tcb4_1 tcb4_0 vdd vss coarse_slice i=4
xc5 busp busn vrefp vrefn vcm top topb trk trkb cnv cnvb clkc cal out5 cn5 cv5 co5
+ tc5_5 tc5_4 tc5_3 tc5_2 tc5_1 tc5_0 tcb5_5 tcb5_4 tcb5_3 tcb5_2 tcb5_1 tcb5_0 vdd vss coarse_slice i=5
xc6 busp busn vrefp vrefn vcm top topb trk trkb cnv cnvb clkc cal out6 cn6 cv6 co6
+ tc6_5 tc6_4 tc6_3 tc6_2 tc6_1 tc6_0 tcb6_5 tcb6_4 tcb6_3 tcb6_2 tcb6_1 tcb6_0 vdd vss coarse_slice i=6
xc7 busp busn vrefp vrefn vcm top topb trk trkb cnv cnvb clkc cal out7 cn7 cv7 co7
+ tc7_5 tc7_4 tc7_3 tc7_2 tc7_1 tc7_0 tcb7_5 tcb7_4 tcb7_3 tcb7_2 tcb7_1 tcb7_0 vdd vss coarse_slice i=7

* residue
xcdac busp busn vrefp vrefn vcm top topb trk trkb cnv cnvb kl k1 k2 k3 k4 k5 k6 k7 kb1 kb2 kb3 kb4 kb5 kb6 kb7 resp resn vdd vss cdac

* fine comparators, thresholds G (j - 4) x 12.5 mV on the residue
xf1 resp resn clkf cal fo1 fn1 fv1
+ tf1_5 tf1_4 tf1_3 tf1_2 tf1_1 tf1_0 tfb1_5 tfb1_4 tfb1_3 tfb1_2 tfb1_1 tfb1_0 vdd vss fine_slice j=1
xf2 resp resn clkf cal fo2 fn2 fv2
+ tf2_5 tf2_4 tf2_3 tf2_2 tf2_1 tf2_0 tfb2_5 tfb2_4 tfb2_3 tfb2_2 tfb2_1 tfb2_0 vdd vss fine_slice j=2
xf3 resp resn clkf cal fo3 fn3 fv3
+ tf3_5 tf3_4 tf3_3 tf3_2 tf3_1 tf3_0 tfb3_5 tfb3_4 tfb3_3 tfb3_2 tfb3_1 tfb3_0 vdd vss fine_slice j=3
xf4 resp resn clkf cal fo4 fn4 fv4
+ tf4_5 tf4_4 tf4_3 tf4_2 tf4_1 tf4_0 tfb4_5 tfb4_4 tfb4_3 tfb4_2 tfb4_1 tfb4_0 vdd vss fine_slice j=4
xf5 resp resn clkf cal fo5 fn5 fv5
+ tf5_5 tf5_4 tf5_3 tf5_2 tf5_1 tf5_0 tfb5_5 tfb5_4 tfb5_3 tfb5_2 tfb5_1 tfb5_0 vdd vss fine_slice j=5
xf6 resp resn clkf cal fo6 fn6 fv6
+ tf6_5 tf6_4 tf6_3 tf6_2 tf6_1 tf6_0 tfb6_5 tfb6_4 tfb6_3 tfb6_2 tfb6_1 tfb6_0 vdd vss fine_slice j=6
xf7 resp resn clkf cal fo7 fn7 fv7
+ tf7_5 tf7_4 tf7_3 tf7_2 tf7_1 tf7_0 tfb7_5 tfb7_4 tfb7_3 tfb7_2 tfb7_1 tfb7_0 vdd vss fine_slice j=7

* reference decoupling, 10 pF each
xdrp vrefp vss cap_cmim w=81.6u l=81.6u
xdrn vrefn vss cap_cmim w=81.6u l=81.6u

* wiring between blocks
xwvcm vcm vss cparasitic c=50f
xwcp vcalp vss cparasitic c=20f
xwcn vcaln vss cparasitic c=20f
xwrp vrefp vss cparasitic c=100f
xwrn vrefn vss cparasitic c=100f
.ends adc6_core
