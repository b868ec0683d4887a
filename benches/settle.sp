settle: ladder and refmux through the calibration search

* supplies and references
vsupply vpwr 0 {vdd}
vsourcep refp_src 0 {vrefp}
rsourcep refp_src refp_r 5
lsourcep refp_r refp 1n
vsourcen refn_src 0 {vrefn}
rsourcen refn_src refn_r 5
lsourcen refn_r refn 1n
xdecapp refp 0 cap_cmim w=81.6u l=81.6u
xdecapn refn 0 cap_cmim w=81.6u l=81.6u

* logic and clock generator outputs, waveforms set in the control block
vcal cal_src 0 0
rcal cal_src cal 100
vcalb calb_src 0 {vdd}
rcalb calb_src calb 100
vsel3 sel3_src 0 0
rsel3 sel3_src sel3 100
vsel2 sel2_src 0 0
rsel2 sel2_src sel2 100
vsel1 sel1_src 0 0
rsel1 sel1_src sel1 100
vsel0 sel0_src 0 0
rsel0 sel0_src sel0 100
vtrk trk_src 0 {vdd}
rtrk trk_src trk 20
vtrkb trkb_src 0 0
rtrkb trkb_src trkb 20
vcnv cnv_src 0 0
rcnv cnv_src cnv 20
vcnvb cnvb_src 0 {vdd}
rcnvb cnvb_src cnvb 20

* input held at mid-scale
vinput vin_src 0 0.6
rinp vin_src vinp 100
rinn vin_src vinn 100

* blocks under test
xladder refp refn cal calb t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56 0 vpwr ladder
xmux t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56 sel3 sel2 sel1 sel0 cal vcalp vcaln vpwr 0 refmux
xsampler vinp vinn vcalp vcaln cal busp busn vpwr 0 sampler

* sampled load of the seven coarse slices and the cdac, lumped
* track switch about 100 ohm at 0.55 V at the slow corner
xtrackpn busp trk loadp 0 sg13_lv_nmos w=100u l=0.5u ng=20 ad=19p as=20.9p pd=107.6u ps=118.36u
xtrackpp busp trkb loadp busp sg13_lv_pmos w=100u l=0.18u ng=20 ad=19p as=20.9p pd=107.6u ps=118.36u
xtracknn busn trk loadn 0 sg13_lv_nmos w=100u l=0.5u ng=20 ad=19p as=20.9p pd=107.6u ps=118.36u
xtracknp busn trkb loadn busn sg13_lv_pmos w=100u l=0.18u ng=20 ad=19p as=20.9p pd=107.6u ps=118.36u
xloadp loadp 0 cap_cmim w=27.1u l=27.1u
xloadn loadn 0 cap_cmim w=27.1u l=27.1u

* conversion phase: bottom plates to reference-like levels
* as strong as the track switch, so the load reaches its return level at every corner
xreturnpn retp cnv loadp 0 sg13_lv_nmos w=100u l=0.5u ng=20 ad=19p as=20.9p pd=107.6u ps=118.36u
xreturnpp retp cnvb loadp retp sg13_lv_pmos w=100u l=0.18u ng=20 ad=19p as=20.9p pd=107.6u ps=118.36u
xreturnnn retn cnv loadn 0 sg13_lv_nmos w=100u l=0.5u ng=20 ad=19p as=20.9p pd=107.6u ps=118.36u
xreturnnp retn cnvb loadn retn sg13_lv_pmos w=100u l=0.18u ng=20 ad=19p as=20.9p pd=107.6u ps=118.36u
vretp retp_src 0 0.6
rretp retp_src retp 5
vretn retn_src 0 0.6
rretn retn_src retn 5

.save v(loadp) v(loadn) v(refp) v(refn) v(xladder.t64) v(xladder.t0)
.save v(t8) v(t16) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32)
.save v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40) v(t48) v(t56)
.option method=gear reltol=1e-4

.control
* the search runs in two pieces to keep the bench short: its start, where cal
* rises one cycle before coarse 1, and coarse 6, coarse 7 and fine 1, which
* take the largest recharge and the largest mux step; the second piece enters
* on the last two cycles of coarse 5, with cal rising one cycle before them
* each comparator is cut to its first two bits (5 of its 13 cycles): from the
* second judged conversion on, the bus sees the same recharge every bit
let period = 5n
let first = 2n
let slew = 50p
let logic = 0.3n
let hold = 10n
let cycles = 5
let supply = @vsupply[dc]

* ideal thresholds and return levels, coarse 1..7 then fine 1..7
* in conversion the load returns from the references, 190 mV short of the
* +-300 mV tap pairs, from 0.6 V for the inner coarse ones and 87.5 mV short
* of every fine pair
let threshold = vector(14)*0
let back = vector(14)*0
let c = 0
while c < 14
  if c < 7
    let threshold[c] = (c - 3)*0.1
    if threshold[c] gt 0.19
      let back[c] = threshold[c] - 0.19
    end
    if threshold[c] lt -0.19
      let back[c] = threshold[c] + 0.19
    end
  else
    let threshold[c] = 0.05 + (c - 10)*0.0125
    let back[c] = threshold[c] - 0.0875
  end
  let c = c + 1
end

let worst = 0
let worstcode = -1
let worsttime = 0
let count = 0
let drop = 0
let piece = 1
while piece <= 2
  setplot const
* the first list is padded because ngspice will not index a one-element vector
  if piece eq 1
    compose sequence values 0 0
    let units = 1
    let prelude = 0
    let presel = 0
  else
    compose sequence values 5 6 7
    let units = 3
    let prelude = 2
    let presel = 4
  end
  let start = 2 + prelude
  let lastedge = start + cycles*units
  let tstop = first + lastedge*period + hold

* converting cycles: edges 0 and 1, every other prelude edge, then offsets
* 2 and 4 of every comparator
  let conv = vector(lastedge)*0
  let conv[0] = 1
  let conv[1] = 1
  let k = 3
  while k < start
    let conv[k] = 1
    let k = k + 2
  end
  let u = 0
  while u < units
    let c = 2
    while c < cycles
      let conv[start + cycles*u + c] = 1
      let c = c + 2
    end
    let u = u + 1
  end

* track and return switches
* a trk point at every sampling instant makes the solver step on it
  let trkw = vector(2 + 10*lastedge)*0
  let cnvw = vector(2 + 8*lastedge)*0
  let trkw[1] = supply
  let k = 0
  while k < lastedge
    let tk = first + k*period
    let low = supply*(1 - conv[k])
    let high = supply*conv[k]
    let i = 2 + 10*k
    let trkw[i] = tk + 0.1n
    let trkw[i+1] = supply
    let trkw[i+2] = tk + 0.2n
    let trkw[i+3] = supply
    let trkw[i+4] = tk + 0.2n + slew
    let trkw[i+5] = low
    let trkw[i+6] = tk + 3.55n - slew
    let trkw[i+7] = low
    let trkw[i+8] = tk + 3.55n
    let trkw[i+9] = supply
    let i = 2 + 8*k
    let cnvw[i] = tk + 0.25n
    let cnvw[i+1] = 0
    let cnvw[i+2] = tk + 0.25n + slew
    let cnvw[i+3] = high
    let cnvw[i+4] = tk + 3.45n - slew
    let cnvw[i+5] = high
    let cnvw[i+6] = tk + 3.45n
    let cnvw[i+7] = 0
    let k = k + 1
  end
  let trkbw = trkw
  let cnvbw = cnvw
  let i = 1
  while i < length(trkw)
    let trkbw[i] = supply - trkw[i]
    let i = i + 2
  end
  let i = 1
  while i < length(cnvw)
    let cnvbw[i] = supply - cnvw[i]
    let i = i + 2
  end
  alter @vtrk[pwl] = trkw
  alter @vtrkb[pwl] = trkbw
  alter @vcnv[pwl] = cnvw
  alter @vcnvb[pwl] = cnvbw

* cal
  let tcal = first + period + logic
  let tcalon = tcal + slew
  alter @vcal[pwl] = [ 0 0 $&tcal 0 $&tcalon $&supply ]
  alter @vcalb[pwl] = [ 0 $&supply $&tcal $&supply $&tcalon 0 ]

* select and return levels, changed with the mux step of every comparator
  let selw = vector(2 + 4*units)*0
  let sel3w = selw
  let sel2w = selw
  let sel1w = selw
  let sel0w = selw
  let code = presel
  let sel0w[1] = supply*(code - 2*floor(code/2))
  let code = floor(code/2)
  let sel1w[1] = supply*(code - 2*floor(code/2))
  let code = floor(code/2)
  let sel2w[1] = supply*(code - 2*floor(code/2))
  let code = floor(code/2)
  let sel3w[1] = supply*(code - 2*floor(code/2))
  let retpw = selw + 0.6 + back[presel]/2
  let retnw = selw + 0.6 - back[presel]/2
  let retpw[0] = 0
  let retnw[0] = 0
  let u = 0
  while u < units
    let code = sequence[u]
    let tu = first + (start + cycles*u)*period + logic
    let i = 2 + 4*u
    let sel3w[i] = tu
    let sel2w[i] = tu
    let sel1w[i] = tu
    let sel0w[i] = tu
    let retpw[i] = tu
    let retnw[i] = tu
    let sel3w[i+2] = tu + slew
    let sel2w[i+2] = tu + slew
    let sel1w[i+2] = tu + slew
    let sel0w[i+2] = tu + slew
    let retpw[i+2] = tu + slew
    let retnw[i+2] = tu + slew
    let sel3w[i+1] = sel3w[i-1]
    let sel2w[i+1] = sel2w[i-1]
    let sel1w[i+1] = sel1w[i-1]
    let sel0w[i+1] = sel0w[i-1]
    let retpw[i+1] = retpw[i-1]
    let retnw[i+1] = retnw[i-1]
    let retpw[i+3] = 0.6 + back[code]/2
    let retnw[i+3] = 0.6 - back[code]/2
    let sel0w[i+3] = supply*(code - 2*floor(code/2))
    let code = floor(code/2)
    let sel1w[i+3] = supply*(code - 2*floor(code/2))
    let code = floor(code/2)
    let sel2w[i+3] = supply*(code - 2*floor(code/2))
    let code = floor(code/2)
    let sel3w[i+3] = supply*(code - 2*floor(code/2))
    let u = u + 1
  end
  alter @vsel3[pwl] = sel3w
  alter @vsel2[pwl] = sel2w
  alter @vsel1[pwl] = sel1w
  alter @vsel0[pwl] = sel0w
  alter @vretp[pwl] = retpw
  alter @vretn[pwl] = retnw

  tran 10p $&tstop 0 50p

* settled values: the tap pairs at the end of the hold, when no current flows
* through the mux
  let last = length(time) - 1
  let final = vector(14)*0
  let final[0] = v(t8)[last] - v(t56)[last]
  let final[1] = v(t16)[last] - v(t48)[last]
  let final[2] = v(t24)[last] - v(t40)[last]
  let final[3] = v(t32)[last] - v(t32)[last]
  let final[4] = v(t40)[last] - v(t24)[last]
  let final[5] = v(t48)[last] - v(t16)[last]
  let final[6] = v(t56)[last] - v(t8)[last]
  let final[7] = v(t33)[last] - v(t31)[last]
  let final[8] = v(t34)[last] - v(t30)[last]
  let final[9] = v(t35)[last] - v(t29)[last]
  let final[10] = v(t36)[last] - v(t28)[last]
  let final[11] = v(t37)[last] - v(t27)[last]
  let final[12] = v(t38)[last] - v(t26)[last]
  let final[13] = v(t39)[last] - v(t25)[last]

* judged samples
* value is reset before each measurement, so a failed one shows as a 1 kV error
  let sampled = v(loadp) - v(loadn)
  let pieceworst = 0
  let piececode = -1
  let piecetime = 0
  let u = 0
  while u < units
    let code = sequence[u]
    let c = 2
    while c < cycles
      let ts = first + (start + cycles*u + c)*period + 0.1n
      let value = 1e3
      meas tran value find sampled at=$&ts
      let error = abs(value - final[code])
      if error gt pieceworst
        let pieceworst = error
        let piececode = code
        let piecetime = ts
      end
      let c = c + 2
    end
    let u = u + 1
  end
  let piecedrop = v(refp)[last] - v(xladder.t64)[last] + v(xladder.t0)[last] - v(refn)[last]
  set carryworst = $&pieceworst
  set carrycode = $&piececode
  set carrytime = $&piecetime
  set carrydrop = $&piecedrop
  set carrycount = $&units

  setplot const
  let count = count + floor((cycles - 1)/2)*$carrycount
  if $carryworst gt worst
    let worst = $carryworst
    let worstcode = $carrycode
    let worsttime = $carrytime
  end
  if $carrydrop gt drop
    let drop = $carrydrop
  end
  let piece = piece + 1
end

let errormv = worst*1e3
let dropmv = drop*1e3
let worstns = worsttime*1e9
echo "error_mv = $&errormv"
echo "switch_drop_mv = $&dropmv"
echo "samples = $&count"
echo "worst_select = $&worstcode"
echo "worst_time_ns = $&worstns"
.endc
.end
