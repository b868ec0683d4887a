* coarse channel

* One coarse comparator as in a lean deck of its own: input, references, ladder, mux switches,
* sampler and slice. Only the channel's own tap pair is switched, from cal, and the other
* switches stay in as off loads.
.subckt channel vdiff vpwr rp0 rn0 vcm top topb trk trkb cnv cnvb clkc b_cal valid fired
+ s5 s4 s3 s2 s1 s0 sb5 sb4 sb3 sb2 sb1 sb0 params: i=4 calibration=1

* input vdiff (volts, differential) through 100 ohm a side
bip ip 0 v=0.6 + 0.5*v(vdiff)
bin in 0 v=0.6 - 0.5*v(vdiff)
rip ip vinp 100
rin in vinn 100

* references through 5 ohm and 1 nH, with the core's decoupling
lrp rp0 rp1 1n
rrp rp1 refp 5
lrn rn0 rn1 1n
rrn rn1 refn 5
xdrp refp 0 cap_cmim w=81.6u l=81.6u
xdrn refn 0 cap_cmim w=81.6u l=81.6u
xwrp refp 0 cparasitic c=100f
xwrn refn 0 cparasitic c=100f

* calibration path
xdcal cal b_cal vpwr 0 sg13g2_inv_1
xical calb cal vpwr 0 sg13g2_inv_2
xsamp vinp vinn vcalp vcaln cal busp busn vpwr 0 sampler
* With calibration=0 the ladder and the mux switches, which are off while cal is low, are
* left out to save simulation time, and the sampler's calibration inputs float.
.if (calibration == 1)
xlad refp refn cal calb t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40
+ t48 t56 0 vpwr ladder
.if (i == 1)
xswitches t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56
+ cal 0 0 0 0 0 0 0 0 0 0 0 0 0
+ calb vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vcalp vcaln 0 refmux_switches
.elseif (i == 2)
xswitches t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56
+ 0 cal 0 0 0 0 0 0 0 0 0 0 0 0
+ vpwr calb vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vcalp vcaln 0 refmux_switches
.elseif (i == 3)
xswitches t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56
+ 0 0 cal 0 0 0 0 0 0 0 0 0 0 0
+ vpwr vpwr calb vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vcalp vcaln 0 refmux_switches
.elseif (i == 4)
xswitches t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56
+ 0 0 0 cal 0 0 0 0 0 0 0 0 0 0
+ vpwr vpwr vpwr calb vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vcalp vcaln 0 refmux_switches
.elseif (i == 5)
xswitches t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56
+ 0 0 0 0 cal 0 0 0 0 0 0 0 0 0
+ vpwr vpwr vpwr vpwr calb vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vcalp vcaln 0 refmux_switches
.elseif (i == 6)
xswitches t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56
+ 0 0 0 0 0 cal 0 0 0 0 0 0 0 0
+ vpwr vpwr vpwr vpwr vpwr calb vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vcalp vcaln 0 refmux_switches
.elseif (i == 7)
xswitches t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56
+ 0 0 0 0 0 0 cal 0 0 0 0 0 0 0
+ vpwr vpwr vpwr vpwr vpwr vpwr calb vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vcalp vcaln 0 refmux_switches
.endif
.endif

* slice, trim lines through 1 kohm
xslice busp busn refp refn vcm top topb trk trkb cnv cnvb clkc cal outp outn valid fired
+ trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vpwr 0 coarse_slice i={i}
rtrim5 s5 trim5 1k
rtrim4 s4 trim4 1k
rtrim3 s3 trim3 1k
rtrim2 s2 trim2 1k
rtrim1 s1 trim1 1k
rtrim0 s0 trim0 1k
rtrimb5 sb5 trimb5 1k
rtrimb4 sb4 trimb4 1k
rtrimb3 sb3 trimb3 1k
rtrimb2 sb2 trimb2 1k
rtrimb1 sb1 trimb1 1k
rtrimb0 sb0 trimb0 1k
.ends channel
