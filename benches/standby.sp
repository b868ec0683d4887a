standby: ladder and refmux with cal low

* supplies and references
vsupply vpwr 0 {vdd}
vsourcep refp_src 0 {vrefp}
rsourcep refp_src refp_r 5
lsourcep refp_r refp 1n
vsourcen refn_src 0 {vrefn}
rsourcen refn_src refn_r 5
lsourcen refn_r refn 1n

* logic outputs after the search
vcal cal_src 0 0
rcal cal_src cal 100
vcalb calb_src 0 {vdd}
rcalb calb_src calb 100
vsel3 sel3_src 0 {vdd}
rsel3 sel3_src sel3 100
vsel2 sel2_src 0 {vdd}
rsel2 sel2_src sel2 100
vsel1 sel1_src 0 0
rsel1 sel1_src sel1 100
vsel0 sel0_src 0 {vdd}
rsel0 sel0_src sel0 100

xladder refp refn cal calb t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56 0 vpwr ladder
xmux t8 t16 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t48 t56 sel3 sel2 sel1 sel0 cal vcalp vcaln vpwr 0 refmux

.save i(vsupply) i(vsourcep) i(vsourcen) v(t32) v(vcalp)
.option method=gear reltol=1e-4

.control
* a transient, not an operating point, so that a failed operating point cannot
* pass unnoticed; the first microsecond is left for the floating ladder to settle
tran 1n 2u
let supply = 1e3
let refpcur = 1e3
let refncur = 1e3
meas tran supply avg i(vsupply) from=1u to=2u
meas tran refpcur avg i(vsourcep) from=1u to=2u
meas tran refncur avg i(vsourcen) from=1u to=2u
let supplyua = abs(supply)*1e6
let refpua = abs(refpcur)*1e6
let refnua = abs(refncur)*1e6
let total = supplyua + refpua + refnua
echo "current_ua = $&total"
echo "vdd_ua = $&supplyua"
echo "vrefp_ua = $&refpua"
echo "vrefn_ua = $&refnua"
.endc
.end
