clkgen: conversion timing with the switch gates of the slices and the cdac

* supplies and channel levels of the switches
vsupply vpwr 0 {vdd}
vbus bus 0 0.6
vlow low 0 0.4
vhigh high 0 0.8

* clock, 200 MHz at 50% duty, rising edges at 1, 6, 11 and 16 ns
vclock clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclock clk_src clk 50

* skip from the logic's falling-edge register, high for the edge at 11 ns
* conversion mode; calibration only lengthens the two deadlines
vcal cal_src 0 0
xical cal cal_src_n vpwr 0 sg13g2_inv_1
xical0 cal_src_n cal_src vpwr 0 sg13g2_inv_1
vskip skip_src 0 pwl(0 {vdd} 8.8n {vdd} 8.85n 0 13.8n 0 13.85n {vdd})
xskip skip skip_src vpwr 0 sg13g2_inv_1

xclk clk skip cal co1 co2 co3 co4 co5 co6 co7 cv1 cv2 cv3 cv4 cv5 cv6 cv7
+ fv1 fv2 fv3 fv4 fv5 fv6 fv7 top topb trk trkb cnv cnvb kl k1 k2 k3 k4 k5 k6 k7
+ kb1 kb2 kb3 kb4 kb5 kb6 kb7 clkc clkf clkd vpwr 0 clkgen

* comparators
* no comparator decides at the 1 ns edge; at 6 ns each decides two to five gates after its
* strobe, with coarse 3 last, so the early close must wait for a fired latch; the fine
* comparators decide early enough that done, not the deadline, ends that conversion
* coarse 1..3 fire at 6 ns and not at 16 ns, so the latches must clear; 4..7 never fire
* kit gates stand in for the latch nodes; valid and fired come from the comparator's own
* output gates, with the wiring of the drawn cmp, so the clock generator sees their drive
* and edges
.subckt cmpout latn latp valid fired vdd vss
xvalidpn valid latn vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvalidpp valid latp vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xvalidnn valid latn stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvalidnp stack latp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfiredn fired latn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfiredp fired latn vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xwv valid vss cparasitic c=0.5f
xwf fired vss cparasitic c=0.8f
.ends

vdecide decide 0 pwl(0 0 5.5n 0 5.55n {vdd})
vfire fire 0 pwl(0 {vdd} 14n {vdd} 14.05n 0)
xfiren fire_n fire vpwr 0 sg13g2_inv_1
xtc1 tapc1 clkc vpwr 0 sg13g2_buf_1
xtc2 tapc2 tapc1 vpwr 0 sg13g2_buf_1
xcna cna tapc1 decide vpwr 0 sg13g2_nand2_1
xcnb cnb tapc2 decide vpwr 0 sg13g2_nand2_1
xdca deca cna vpwr 0 sg13g2_inv_1
xdcb decb cnb vpwr 0 sg13g2_inv_1

* coarse 1..3 take fire; the slices add 5 fF on valid and fired
xln1 latn1 deca fire vpwr 0 sg13g2_nand2_1
xlp1 latp1 deca fire_n vpwr 0 sg13g2_nand2_1
xln2 latn2 deca fire vpwr 0 sg13g2_nand2_1
xlp2 latp2 deca fire_n vpwr 0 sg13g2_nand2_1
xln3 latn3 decb fire vpwr 0 sg13g2_nand2_1
xlp3 latp3 decb fire_n vpwr 0 sg13g2_nand2_1
xo1 latn1 latp1 cv1 co1 vpwr 0 cmpout
xo2 latn2 latp2 cv2 co2 vpwr 0 cmpout
xo3 latn3 latp3 cv3 co3 vpwr 0 cmpout
xo4 vpwr cna cv4 co4 vpwr 0 cmpout
xo5 vpwr cna cv5 co5 vpwr 0 cmpout
xo6 vpwr cna cv6 co6 vpwr 0 cmpout
xo7 vpwr cna cv7 co7 vpwr 0 cmpout
xwcv1 cv1 0 cparasitic c=5f
xwcv2 cv2 0 cparasitic c=5f
xwcv3 cv3 0 cparasitic c=5f
xwcv4 cv4 0 cparasitic c=5f
xwcv5 cv5 0 cparasitic c=5f
xwcv6 cv6 0 cparasitic c=5f
xwcv7 cv7 0 cparasitic c=5f
xwco1 co1 0 cparasitic c=5f
xwco2 co2 0 cparasitic c=5f
xwco3 co3 0 cparasitic c=5f
xwco4 co4 0 cparasitic c=5f
xwco5 co5 0 cparasitic c=5f
xwco6 co6 0 cparasitic c=5f
xwco7 co7 0 cparasitic c=5f

* fine comparators, valid only
xfn1 fn1 clkf decide vpwr 0 sg13g2_nand2_1
xfn2 fn2 clkf decide vpwr 0 sg13g2_nand2_1
xfn3 fn3 clkf decide vpwr 0 sg13g2_nand2_1
xfn4 fn4 clkf decide vpwr 0 sg13g2_nand2_1
xfn5 fn5 clkf decide vpwr 0 sg13g2_nand2_1
xfn6 fn6 clkf decide vpwr 0 sg13g2_nand2_1
xfn7 fn7 clkf decide vpwr 0 sg13g2_nand2_1
xf1 fn1 vpwr fv1 ff1 vpwr 0 cmpout
xf2 fn2 vpwr fv2 ff2 vpwr 0 cmpout
xf3 fn3 vpwr fv3 ff3 vpwr 0 cmpout
xf4 vpwr fn4 fv4 ff4 vpwr 0 cmpout
xf5 vpwr fn5 fv5 ff5 vpwr 0 cmpout
xf6 vpwr fn6 fv6 ff6 vpwr 0 cmpout
xf7 vpwr fn7 fv7 ff7 vpwr 0 cmpout

* loads of the slices and the cdac, to be updated when those are resized
* top plates: 2 switches in each of 7 coarse slices, 2 in the cdac
xltn bus top bus 0 sg13_lv_nmos w=4u l=0.35u ng=2 m=14 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xltnc bus top bus 0 sg13_lv_nmos w=16u l=0.35u ng=4 m=2 as=4.24p ad=3.04p ps=23.4u pd=17.5u
xltp bus topb bus bus sg13_lv_pmos w=4u l=0.13u ng=2 m=14 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xltpc bus topb bus bus sg13_lv_pmos w=16u l=0.13u ng=4 m=2 as=4.24p ad=3.04p ps=23.4u pd=17.5u
* track: 4 in each coarse slice, 16 and the half unit's in the cdac
xlkn bus trk bus 0 sg13_lv_nmos w=4u l=0.35u ng=2 m=44 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlkns low trk low 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlkp bus trkb bus bus sg13_lv_pmos w=4u l=0.13u ng=2 m=44 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlkps high trkb high vpwr sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* reference switches: in each coarse slice 3 um of pmos and 1.5 um of nmos for each of
* its 8 units, in the cdac those of unit 8 and the half unit
xlcn low cnv low 0 sg13_lv_nmos w=1.5u l=0.13u m=56 as=0.5p ad=0.5p ps=3.68u pd=3.68u
xlcnc low cnv low 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlcp high cnvb high vpwr sg13_lv_pmos w=3u l=0.13u m=56 as=1p ad=1p ps=6.68u pd=6.68u
xlcpc high cnvb high vpwr sg13_lv_pmos w=8u l=0.13u ng=2 m=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* comparator clock pins, 7 on each strobe, as in cmp: tail, drain and latch resets, 4 bank
* resets of 0.4 um, 29 bottom-plate resets of 0.15 um, and the 52 fF of clk wiring that
* the extraction of the drawn cmp gives (layout of 2026-12-21)
xlcct 0 clkc 0 0 sg13_lv_nmos w=12u l=0.13u ng=6 m=7 as=2.72p ad=2.04p ps=18.72u pd=14.28u
xlccr vpwr clkc vpwr vpwr sg13_lv_pmos w=1u l=0.13u m=14 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlccl vpwr clkc vpwr vpwr sg13_lv_pmos w=0.4u l=0.13u m=42 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlccb vpwr clkc vpwr vpwr sg13_lv_pmos w=0.15u l=0.13u m=203 as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xlccw clkc 0 cparasitic c=363f
xlcft 0 clkf 0 0 sg13_lv_nmos w=12u l=0.13u ng=6 m=7 as=2.72p ad=2.04p ps=18.72u pd=14.28u
xlcfr vpwr clkf vpwr vpwr sg13_lv_pmos w=1u l=0.13u m=14 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcfl vpwr clkf vpwr vpwr sg13_lv_pmos w=0.4u l=0.13u m=42 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlcfb vpwr clkf vpwr vpwr sg13_lv_pmos w=0.15u l=0.13u m=203 as=0.051p ad=0.0285p ps=0.98u pd=0.53u
xlcfw clkf 0 cparasitic c=363f
* cdac unit gating (kl on 14 nand inputs of 2 um nmos and 1.5 um pmos, k and kb on one
* each) and the encoder's input on k, as the input devices of those gates
xlkln 0 kl 0 0 sg13_lv_nmos w=2u l=0.13u m=14 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlklp vpwr kl vpwr vpwr sg13_lv_pmos w=1.5u l=0.13u m=14 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlk1n 0 k1 0 0 sg13_lv_nmos w=2.74u l=0.13u as=0.93p ad=0.93p ps=6.16u pd=6.16u
xlk1p vpwr k1 vpwr vpwr sg13_lv_pmos w=2.62u l=0.13u as=0.89p ad=0.89p ps=5.92u pd=5.92u
xlb1n 0 kb1 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb1p vpwr kb1 vpwr vpwr sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlk2n 0 k2 0 0 sg13_lv_nmos w=2.74u l=0.13u as=0.93p ad=0.93p ps=6.16u pd=6.16u
xlk2p vpwr k2 vpwr vpwr sg13_lv_pmos w=2.62u l=0.13u as=0.89p ad=0.89p ps=5.92u pd=5.92u
xlb2n 0 kb2 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb2p vpwr kb2 vpwr vpwr sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlk3n 0 k3 0 0 sg13_lv_nmos w=2.74u l=0.13u as=0.93p ad=0.93p ps=6.16u pd=6.16u
xlk3p vpwr k3 vpwr vpwr sg13_lv_pmos w=2.62u l=0.13u as=0.89p ad=0.89p ps=5.92u pd=5.92u
xlb3n 0 kb3 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb3p vpwr kb3 vpwr vpwr sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlk4n 0 k4 0 0 sg13_lv_nmos w=2.74u l=0.13u as=0.93p ad=0.93p ps=6.16u pd=6.16u
xlk4p vpwr k4 vpwr vpwr sg13_lv_pmos w=2.62u l=0.13u as=0.89p ad=0.89p ps=5.92u pd=5.92u
xlb4n 0 kb4 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb4p vpwr kb4 vpwr vpwr sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlk5n 0 k5 0 0 sg13_lv_nmos w=2.74u l=0.13u as=0.93p ad=0.93p ps=6.16u pd=6.16u
xlk5p vpwr k5 vpwr vpwr sg13_lv_pmos w=2.62u l=0.13u as=0.89p ad=0.89p ps=5.92u pd=5.92u
xlb5n 0 kb5 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb5p vpwr kb5 vpwr vpwr sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlk6n 0 k6 0 0 sg13_lv_nmos w=2.74u l=0.13u as=0.93p ad=0.93p ps=6.16u pd=6.16u
xlk6p vpwr k6 vpwr vpwr sg13_lv_pmos w=2.62u l=0.13u as=0.89p ad=0.89p ps=5.92u pd=5.92u
xlb6n 0 kb6 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb6p vpwr kb6 vpwr vpwr sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xlk7n 0 k7 0 0 sg13_lv_nmos w=2.74u l=0.13u as=0.93p ad=0.93p ps=6.16u pd=6.16u
xlk7p vpwr k7 vpwr vpwr sg13_lv_pmos w=2.62u l=0.13u as=0.89p ad=0.89p ps=5.92u pd=5.92u
xlb7n 0 kb7 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlb7p vpwr kb7 vpwr vpwr sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* logic clock root
xlcd lcd clkd vpwr 0 sg13g2_inv_4
* end of loads

.save v(clk) v(top) v(topb) v(trk) v(trkb) v(cnv) v(cnvb) v(clkc) v(clkf) v(kl)
.save v(cv1) v(cv2) v(cv3) v(cv4) v(cv5) v(cv6) v(cv7) v(fv1) v(fv2) v(fv3) v(fv4) v(fv5) v(fv6) v(fv7)
.save v(co1) v(co2) v(co3) v(co4) v(co5) v(co6) v(co7)
.save v(k1) v(k2) v(k3) v(k4) v(k5) v(k6) v(k7) v(kb1) v(kb2) v(kb3) v(kb4) v(kb5) v(kb6) v(kb7)
.save v(xclk.window) v(xclk.end_pos) v(xclk.done_n) v(xclk.fine_g_n)
.option klu

* power-up state: no conversion running
.ic v(xclk.flag)=0

.control
tran 10p 21.5n

define mx(a, b) (a + b + abs(a - b))/2
define mn(a, b) (a + b - abs(a - b))/2
let supply = @vsupply[dc]
let half = supply/2
let on = 0.9*supply
let onb = 0.1*supply
* the switches' channels sit near 0.6 V, where their gate drive is zero
let level = 0.6
let fail = 0

* cycles: 1 ns both deadlines, 6 ns every comparator decides, 11 ns skipped,
* 16 ns the first conversion after the skip
let edge = vector(4)
let edge[0] = 1n
let edge[1] = 6n
let edge[2] = 11n
let edge[3] = 16n

* sampling instant (both top switches off), clk to clkc, and the order of the switches
let topns = 0
let clkcns = 0
let sample = vector(4)
let n = 0
while n lt 4
  if n ne 2
    let ta = edge[n] - 0.5n
    let tb = edge[n] + 0.8n
    let tclk = -1e3
    let ttop = -1e3
    let ttopb = -1e3
    let tc = -1e3
    let ttrk = -1e3
    let ttrkb = -1e3
    let tcnv = -1e3
    let tcnvb = -1e3
    meas tran tclk when v(clk)=$&half rise=1 from=$&ta to=$&tb
    meas tran ttop when v(top)=$&level fall=1 from=$&ta to=$&tb
    meas tran ttopb when v(topb)=$&level rise=1 from=$&ta to=$&tb
    meas tran ttrk when v(trk)=$&half fall=1 from=$&ta to=$&tb
    meas tran ttrkb when v(trkb)=$&half rise=1 from=$&ta to=$&tb
    if tclk lt -1 or ttop lt -1 or ttopb lt -1 or ttrk lt -1 or ttrkb lt -1
      echo "error: the conversion did not start at edge $&n"
      let fail = 1
    else
      let sample[n] = mx(ttop, ttopb)
      if sample[n] - tclk gt topns
        let topns = sample[n] - tclk
      end
      if sample[n] gt mn(ttrk, ttrkb)
        echo "error: a track switch opened before the top plates at edge $&n"
        let fail = 1
      end
    end
    if n lt 3
      let tb = edge[n] + 2n
      meas tran tc when v(clkc)=$&half rise=1 from=$&ta to=$&tb
      meas tran tcnv when v(cnv)=$&half rise=1 from=$&ta to=$&tb
      meas tran tcnvb when v(cnvb)=$&half fall=1 from=$&ta to=$&tb
      if tc lt -1 or tcnv lt -1 or tcnvb lt -1
        echo "error: no coarse strobe at edge $&n"
        let fail = 1
      else
        if tc - tclk gt clkcns
          let clkcns = tc - tclk
        end
        if mx(ttrk, ttrkb) gt mn(tcnv, tcnvb)
          echo "error: a reference switch closed before the track switches opened at edge $&n"
          let fail = 1
        end
      end
    end
  end
  let n = n + 1
end

* end of conversion: fine deadline at 1 ns, done at 6 ns; track and top switches at
* their switch-on levels, with the reference switches off before any track switch closes
let trackns = 0
let ontime = vector(2)
let pathns = vector(2)
let n = 0
while n lt 2
  let ta = edge[n] + 1n
  let tb = edge[n] + 4.9n
  let tstart = -1e3
  let tk = -1e3
  let tkb = -1e3
  let tt = -1e3
  let ttb = -1e3
  let tcnv = -1e3
  let tcnvb = -1e3
  let tkh = -1e3
  let tkbh = -1e3
  meas tran tk when v(trk)=$&on rise=1 from=$&ta to=$&tb
  meas tran tkb when v(trkb)=$&onb fall=1 from=$&ta to=$&tb
  meas tran tt when v(top)=$&on rise=1 from=$&ta to=$&tb
  meas tran ttb when v(topb)=$&onb fall=1 from=$&ta to=$&tb
  meas tran tcnv when v(cnv)=$&half fall=1 from=$&ta to=$&tb
  meas tran tcnvb when v(cnvb)=$&half rise=1 from=$&ta to=$&tb
  meas tran tkh when v(trk)=$&half rise=1 from=$&ta to=$&tb
  meas tran tkbh when v(trkb)=$&half fall=1 from=$&ta to=$&tb
  if n eq 0
    meas tran tstart when v(xclk.end_pos)=$&half rise=1 from=$&ta to=$&tb
  else
    let j = 1
    while j le 7
      let tv = -1e3
      meas tran tv when v(fv$&j)=$&half rise=1 from=$&ta to=$&tb
      if tv lt -1
        let tstart = -1e3
        break
      end
      let tstart = mx(tstart, tv)
      let j = j + 1
    end
    let tend = -1e3
    meas tran tend when v(xclk.done_n)=$&half fall=1 from=$&ta to=$&tb
    if tend lt -1
      echo "error: done did not end the conversion of edge $&n"
      let fail = 1
    else
      meas tran deadlow min v(xclk.fine_g_n) from=$&ta to=$&tend
      if deadlow lt half
        echo "error: the deadline, not done, ended the conversion of edge $&n"
        let fail = 1
      end
    end
  end
  if tstart lt -1 or tk lt -1 or tkb lt -1 or tt lt -1 or ttb lt -1 or tcnv lt -1 or tcnvb lt -1 or tkh lt -1 or tkbh lt -1
    echo "error: the conversion of edge $&n did not end"
    let fail = 1
  else
    if mx(tk, tkb) - tstart gt trackns
      let trackns = mx(tk, tkb) - tstart
    end
    let pathns[n] = (mx(tk, tkb) - tstart)*1e9
    let ontime[n] = mx(mx(tk, tkb), mx(tt, ttb))
    if mx(tcnv, tcnvb) gt mn(tkh, tkbh)
      echo "error: a track switch closed before the reference switches opened, edge $&n"
      let fail = 1
    end
  end
  let n = n + 1
end
let windowns = sample[1] - ontime[0]

* deadlines, from the strobes to the capture and to the end of conversion
let ta = edge[0]
let tb = edge[0] + 4.9n
let tc = -1e3
let tcap = -1e3
let tf = -1e3
let tend = -1e3
meas tran tc when v(clkc)=$&half rise=1 from=$&ta to=$&tb
meas tran tcap when v(xclk.window)=$&half fall=1 from=$&ta to=$&tb
meas tran tf when v(clkf)=$&half rise=1 from=$&ta to=$&tb
meas tran tend when v(xclk.end_pos)=$&half rise=1 from=$&ta to=$&tb
if tc lt -1 or tcap lt -1 or tf lt -1 or tend lt -1
  echo "error: a deadline event is missing"
  let fail = 1
end
let coarsens = tcap - tc
let finens = tend - tf

* last coarse valid to clkf, in the cycle where every comparator decides
let ta = edge[1]
let tb = edge[1] + 3n
let lastcv = -1e3
let i = 1
while i le 7
  let tv = -1e3
  meas tran tv when v(cv$&i)=$&half rise=1 from=$&ta to=$&tb
  if tv lt -1
    echo "error: coarse valid $&i missing"
    let fail = 1
  end
  let lastcv = mx(lastcv, tv)
  let i = i + 1
end
let tf = -1e3
meas tran tf when v(clkf)=$&half rise=1 from=$&ta to=$&tb
if tf lt -1 or lastcv lt -1
  echo "error: valid to clkf not measured"
  let fail = 1
end
let validns = tf - lastcv

* skipped cycle: no strobe, and the track and top switches held on
let ta = edge[2] - 0.5n
let tb = edge[3]
meas tran skipc max v(clkc) from=$&ta to=$&tb
meas tran skipf max v(clkf) from=$&ta to=$&tb
meas tran skipcnv max v(cnv) from=$&ta to=$&tb
meas tran skiptrk min v(trk) from=$&ta to=$&tb
meas tran skiptop min v(top) from=$&ta to=$&tb
meas tran skiptrkb max v(trkb) from=$&ta to=$&tb
meas tran skiptopb max v(topb) from=$&ta to=$&tb
if skipc gt onb or skipf gt onb or skipcnv gt onb or skiptrk lt on or skiptop lt on or skiptrkb gt onb or skiptopb gt onb
  echo "error: the skipped cycle switched"
  let fail = 1
end

* captured decisions: k = co and cv at the capture, held through the next rising edge
compose expected values 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let n = 0
while n lt 4
  if n eq 2
    let n = 3
  end
  let ta = edge[n]
  let tb = edge[n] + 3n
  let tcap = -1e3
  let tkl = -1e3
  meas tran tcap when v(xclk.window)=$&half fall=1 from=$&ta to=$&tb
  meas tran tkl when v(kl)=$&half rise=1 from=$&ta to=$&tb
  if tcap lt -1 or tkl lt -1
    echo "error: no capture at edge $&n"
    let fail = 1
  end
  let tafter = mx(tkl, tcap) + 0.1n
  let thold = edge[n] + 5.15n
  let i = 1
  while i le 7
    let co = -1e3
    let cv = -1e3
    let kn = -1e3
    let kh = -1e3
    let kbn = -1e3
    meas tran co find v(co$&i) at=$&tcap
    meas tran cv find v(cv$&i) at=$&tcap
    meas tran kn find v(k$&i) at=$&tafter
    meas tran kbn find v(kb$&i) at=$&tafter
    meas tran kh find v(k$&i) at=$&thold
    let want = (co gt half) & (cv gt half)
    if co lt -1 or cv lt -1 or kn lt -1 or kh lt -1 or kbn lt -1
      echo "error: decision $&i not measured"
      let fail = 1
    else
      if (kn gt half) ne want or (kh gt half) ne want or (kbn gt half) eq want or want ne expected[7*n + i - 1]
        echo "error: k$&i wrong in the cycle of edge $&n"
        let fail = 1
      end
    end
    let i = i + 1
  end
  let n = n + 1
end

let x = topns*1e9
echo "clk_to_top_ns = $&x"
let x = clkcns*1e9
echo "clk_to_clkc_ns = $&x"
let x = validns*1e9
echo "valid_to_clkf_ns = $&x"
let x = trackns*1e9
echo "done_to_track_ns = $&x"
let x = pathns[0]
echo "deadline_to_track_ns = $&x"
let x = pathns[1]
echo "last_valid_to_track_ns = $&x"
let x = windowns*1e9
echo "track_window_ns = $&x"
let x = coarsens*1e9
echo "coarse_deadline_ns = $&x"
let x = finens*1e9
echo "fine_deadline_ns = $&x"
if fail gt 0
  quit 1
end
.endc
.end
