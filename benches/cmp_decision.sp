cmp: decision time for a 1 mV input at code 32

.include circuits/vcm.spice

* supply and clock, 200 MHz with rising edges at 1 and 6 ns
vpwr vpwr 0 {vdd}
vclock clock 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclock clock clk 50

* common mode
* the vcm block runs unloaded and its level is copied onto cm, as in the trim bench
xvcm vcmblock vpwr 0 vcm
vcm cm 0 0.6

* inputs, set by the search below
vinp sp cm dc 0.5m
vinn sn cm dc -0.5m
rinp sp inp 100
rinn sn inn 100

* code 32 and cal low from static drivers
vhigh high 0 {vdd}
rtrim5 high trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
rtrimb5 0 trimb5 1k
rtrimb4 high trimb4 1k
rtrimb3 high trimb3 1k
rtrimb2 high trimb2 1k
rtrimb1 high trimb1 1k
rtrimb0 high trimb0 1k
rcal 0 cal 1k

xdut inp inn clk cal outp outn valid fired dp dn trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vpwr 0 cmp

* next stage on every output
xloadp outp_load outp vpwr 0 sg13g2_inv_1
xloadn outn_load outn vpwr 0 sg13g2_inv_1
xloadvalid valid_load valid vpwr 0 sg13g2_inv_1
xloadfired fired_load fired vpwr 0 sg13g2_inv_1

.control
save clk valid outp vpwr vcmblock
op
let level = v(vcmblock)
alter vcm dc = $&level
echo "vcm_v = $&level"
setplot const
let half = op1.vpwr/2
let low = -10m
let high = 10m
let middle = 0
let input = 0
let decided = 0
setplot

* threshold at code 32 by bisection on the sign of the first decision
let step = 0
while step < 10
  let middle = (low + high)/2
  let input = middle/2
  alter vinp dc = $&input
  let input = -middle/2
  alter vinn dc = $&input
  tran 5p 2.4n
  meas tran decided find v(outp) at=2.3n
  if decided gt half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
if low le -9.9m | high ge 9.9m
  echo "error: threshold at code 32 outside +-10 mV"
  quit 1
end
let threshold = (low + high)/2
let millivolt = 1000*threshold
echo "threshold_mv = $&millivolt"

* Decision 1 mV above and 1 mV below the threshold, timed on the second clock edge. The
* time is that of the first sample with valid above half the supply, so a valid that never
* rises gives a time near 1 s rather than a failed measure.
let input = (threshold + 1m)/2
alter vinp dc = $&input
let input = -(threshold + 1m)/2
alter vinn dc = $&input
tran 5p 9n
meas tran clock_rise when v(clk)=$&half rise=2
meas tran outp_above find v(outp) at=8.4n
let high = (v(valid) gt half) & (time gt clock_rise)
let above = vecmin(time + 1 - high) - clock_rise
let decided = outp_above gt half
set above = "$&above"
set decided_above = "$&decided"
destroy all

let input = (threshold - 1m)/2
alter vinp dc = $&input
let input = -(threshold - 1m)/2
alter vinn dc = $&input
tran 5p 9n
meas tran clock_fall when v(clk)=$&half rise=2
meas tran outp_below find v(outp) at=8.4n
let high = (v(valid) gt half) & (time gt clock_fall)
let below = vecmin(time + 1 - high) - clock_fall
let decided = outp_below lt half

if $decided_above & decided
  let worst = 1e9*max($above, below)
  echo "time_ns = $&worst"
else
  echo "error: outp does not follow the sign of the input"
end
.endc
.end
