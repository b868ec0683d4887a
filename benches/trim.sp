trim
.include circuits/fine_slice.spice
.option method=gear reltol=1e-4 klu

* supply and clock
vpwr vpwr 0 {vdd}
vclock clock 0 pulse(0 {vdd} 50p 50p 50p 2n 4n)

* common mode
* the vcm block runs unloaded and the bench copies its level onto cm, so the kickback of
* 69 comparators does not move the common mode they all share
xvcm vcmblock vpwr 0 vcm
vcm cm 0 0.6

* one comparator with its own input, code and cal
.subckt slot cm clock vdd params: code=0 cal=0
vinp sp cm dc 0
vinn sn cm dc 0
rinp sp inp 100
rinn sn inn 100
rclk clock clk 50
vcal cal 0 {vdd*cal}
vtrim5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
vtrimb5 trimb5 0 {vdd*(1 - floor(code/32) + 2*floor(code/64))}
vtrimb4 trimb4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
vtrimb3 trimb3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vtrimb2 trimb2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vtrimb1 trimb1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vtrimb0 trimb0 0 {vdd*(1 - code + 2*floor(code/2))}
xdut inp inn clk cal outp outn valid fired dp dn trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd 0 cmp
.ends

* the same around a fine slice with the largest Cbi
.subckt fineslot cm clock vdd params: code=0
vinp sp cm dc 0
vinn sn cm dc 0
rinp sp inp 100
rinn sn inn 100
rclk clock clk 50
vcal cal 0 0
vtrim5 trim5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
vtrimb5 trimb5 0 {vdd*(1 - floor(code/32) + 2*floor(code/64))}
vtrimb4 trimb4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
vtrimb3 trimb3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vtrimb2 trimb2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vtrimb1 trimb1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vtrimb0 trimb0 0 {vdd*(1 - code + 2*floor(code/2))}
xdut inp inn clk cal outp outn valid trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 vdd 0 fine_slice j=7
.ends

* slots 0 to 63 take codes 0 to 63, 64 and 65 codes 32 and 31 with cal,
* 66 to 68 the fine slice at codes 0, 32 and 63
x0 cm clock vpwr slot code=0
x1 cm clock vpwr slot code=1
x2 cm clock vpwr slot code=2
x3 cm clock vpwr slot code=3
x4 cm clock vpwr slot code=4
x5 cm clock vpwr slot code=5
x6 cm clock vpwr slot code=6
x7 cm clock vpwr slot code=7
x8 cm clock vpwr slot code=8
x9 cm clock vpwr slot code=9
x10 cm clock vpwr slot code=10
x11 cm clock vpwr slot code=11
x12 cm clock vpwr slot code=12
x13 cm clock vpwr slot code=13
x14 cm clock vpwr slot code=14
x15 cm clock vpwr slot code=15
x16 cm clock vpwr slot code=16
x17 cm clock vpwr slot code=17
x18 cm clock vpwr slot code=18
x19 cm clock vpwr slot code=19
x20 cm clock vpwr slot code=20
x21 cm clock vpwr slot code=21
x22 cm clock vpwr slot code=22
x23 cm clock vpwr slot code=23
x24 cm clock vpwr slot code=24
x25 cm clock vpwr slot code=25
x26 cm clock vpwr slot code=26
x27 cm clock vpwr slot code=27
x28 cm clock vpwr slot code=28
x29 cm clock vpwr slot code=29
x30 cm clock vpwr slot code=30
x31 cm clock vpwr slot code=31
x32 cm clock vpwr slot code=32
x33 cm clock vpwr slot code=33
x34 cm clock vpwr slot code=34
x35 cm clock vpwr slot code=35
x36 cm clock vpwr slot code=36
x37 cm clock vpwr slot code=37
x38 cm clock vpwr slot code=38
x39 cm clock vpwr slot code=39
x40 cm clock vpwr slot code=40
x41 cm clock vpwr slot code=41
x42 cm clock vpwr slot code=42
x43 cm clock vpwr slot code=43
x44 cm clock vpwr slot code=44
x45 cm clock vpwr slot code=45
x46 cm clock vpwr slot code=46
x47 cm clock vpwr slot code=47
x48 cm clock vpwr slot code=48
x49 cm clock vpwr slot code=49
x50 cm clock vpwr slot code=50
x51 cm clock vpwr slot code=51
x52 cm clock vpwr slot code=52
x53 cm clock vpwr slot code=53
x54 cm clock vpwr slot code=54
x55 cm clock vpwr slot code=55
x56 cm clock vpwr slot code=56
x57 cm clock vpwr slot code=57
x58 cm clock vpwr slot code=58
x59 cm clock vpwr slot code=59
x60 cm clock vpwr slot code=60
x61 cm clock vpwr slot code=61
x62 cm clock vpwr slot code=62
x63 cm clock vpwr slot code=63
x64 cm clock vpwr slot code=32 cal=1
x65 cm clock vpwr slot code=31 cal=1
x66 cm clock vpwr fineslot code=0
x67 cm clock vpwr fineslot code=32
x68 cm clock vpwr fineslot code=63

.control
set slots = 69

* latch nodes and outputs only
save vpwr vcmblock
let k = 0
while k < $slots
  set slot = "x$&k"
  if k < 66
    save {$slot}.xdut.latp {$slot}.xdut.latn {$slot}.outp
  else
    save {$slot}.xdut.xcmp.latp {$slot}.xdut.xcmp.latn {$slot}.outp
  end
  let k = k + 1
end

* common mode from the vcm block
op
let level = v(vcmblock)
alter vcm dc = $&level
echo "vcm_v = $&level"
setplot const
let vdd = op1.vpwr

* first guesses
* the gain and the shift by Cbi both grow with the supply through I/gm. Cbi lowers the
* bank's gain to 0.92 above code 32 and to 0.86 below it.
let stretch = vdd - 1.08
let slope = 1.415e-3 + 1.8e-3*stretch + 2.9e-3*stretch*stretch
let shift = 17.4 - 1.7*stretch + 28*stretch*stretch
let stop = 1.15e-9 - 1.6e-9*stretch
let code = vector(69)
let code[64] = 32
let code[65] = 31
let code[66] = 0
let code[67] = 32
let code[68] = 63
let guess = slope*(code - 31.5)
let guess[64] = guess[64] - slope/2 - 0.4e-3
let guess[65] = guess[65] - slope/2 - 0.4e-3
let guess[66] = slope*(shift - 0.86*32)
let guess[67] = slope*shift
let guess[68] = slope*(shift + 0.92*31)

* search state: bracket and the extrapolated latch differences at its ends
let lo = vector(69)*0
let hi = vector(69)*0
let hlo = vector(69)*0
let hhi = vector(69)*0
let haslo = vector(69)*0
let hashi = vector(69)*0
let probe = guess
let step = 0*guess + 1.5e-3
let tau = 0*guess + 60e-12
let result = vector(69)*0
let k = 0
let x = 0
let y = 0
let h = 0
let t5 = 0
let t50 = 0
let n5 = 0
let n50 = 0
let last = 0
let early = 0
let low = 0.05*vdd
let high = 0.5*vdd
setplot

* five rounds reach every bracket at the locked corners; away from them the first guesses
* are poorer, so rounds go on while a bracket is open, up to twenty
let iteration = 0
let open = $slots
while iteration < 5 | (open > 0 & iteration < 20)

  * inputs
  let k = 0
  while k < $slots
    set slot = "x$&k"
    let y = probe[k]/2
    alter @v.{$slot}.vinp[dc] = $&y
    let y = -probe[k]/2
    alter @v.{$slot}.vinn[dc] = $&y
    let k = k + 1
  end
  tran 20p $&stop

  * Each probe's latch difference grows as exp(t/tau) from a start that is close to linear in
  * the input's distance from the threshold. Extrapolating back from the time it reaches 5 % of
  * vdd, with tau from there to 50 %, gives h, which is linear near the threshold.
  let last = length(time) - 1
  let early = floor(mean(time lt stop - 0.2e-9)*length(time) + 0.5) - 1
  let k = 0
  while k < $slots
    set slot = "x$&k"
    if k < 66
      let difference = v({$slot}.xdut.latp) - v({$slot}.xdut.latn)
    else
      let difference = v({$slot}.xdut.xcmp.latp) - v({$slot}.xdut.xcmp.latn)
    end
    let size = abs(difference)
    let n5 = floor(mean(size lt low)*length(size) + 0.5)
    let n50 = floor(mean(size lt high)*length(size) + 0.5)
    if n5 < 1
      echo "error: latch difference of slot $&k does not start near zero"
      quit 1
    end
    let h = 0
    if n5 <= last
      let t5 = time[n5-1] + (low - size[n5-1])*(time[n5] - time[n5-1])/(size[n5] - size[n5-1])
      if n50 <= last
        let t50 = time[n50-1] + (high - size[n50-1])*(time[n50] - time[n50-1])/(size[n50] - size[n50-1])
        let tau[k] = (t50 - t5)/ln(high/low)
      end
      let h = exp(-(t5 - 0.4e-9)/tau[k])
      if difference[last] lt 0
        let h = -h
      end
    end

    * a latch decided 0.2 ns before the end must show on the sr latch output
    let y = v({$slot}.outp)
    if abs(difference[early]) gt 0.8*vdd & (y[last] gt vdd/2) <> (difference[early] gt 0)
      echo "error: outp of slot $&k disagrees with its latch"
      quit 1
    end

    * bracket
    let x = probe[k]
    if h gt 0
      if hashi[k] = 0 | x lt hi[k]
        let hi[k] = x
        let hhi[k] = h
        let hashi[k] = 1
      end
    end
    if h lt 0
      if haslo[k] = 0 | x gt lo[k]
        let lo[k] = x
        let hlo[k] = h
        let haslo[k] = 1
      end
    end
    if h = 0
      let lo[k] = x
      let hi[k] = x
      let hlo[k] = 0
      let hhi[k] = 0
      let haslo[k] = 1
      let hashi[k] = 1
    end

    * next probe: outward in doubling steps until bracketed, then just past the point where h
    * interpolates to zero, on the side of the bracket end farther from it, so that the far
    * end is replaced each time
    if haslo[k] = 0
      let probe[k] = hi[k] - step[k]
      let step[k] = 2*step[k]
    end
    if hashi[k] = 0
      let probe[k] = lo[k] + step[k]
      let step[k] = 2*step[k]
    end
    if haslo[k] = 1 & hashi[k] = 1
      let y = (lo[k] + hi[k])/2
      if hhi[k] - hlo[k] gt 0
        let y = (lo[k]*hhi[k] - hi[k]*hlo[k])/(hhi[k] - hlo[k])
      end
      let x = 0.05*(hi[k] - lo[k]) + 5e-6
      if hi[k] - y gt y - lo[k]
        let y = y + x
      else
        let y = y - x
      end
      let probe[k] = max(lo[k] + 1e-6, min(hi[k] - 1e-6, y))
    end
    let k = k + 1
  end
  destroy all
  let iteration = iteration + 1

  * brackets still open or wider than 0.15 mV
  let open = 0
  let k = 0
  while k < $slots
    if haslo[k] = 0 | hashi[k] = 0 | hi[k] - lo[k] gt 1.5e-4
      let open = open + 1
    end
    let k = k + 1
  end
end

* threshold by interpolation inside the final bracket, which must be narrow
let k = 0
while k < $slots
  if haslo[k] = 0 | hashi[k] = 0 | hi[k] - lo[k] gt 1.5e-4
    let a = 1000*lo[k]
    let b = 1000*hi[k]
    echo "error: search of slot $&k did not converge (bracket $&a to $&b mV)"
    quit 1
  end
  let result[k] = (lo[k] + hi[k])/2
  if hhi[k] - hlo[k] gt 0
    let result[k] = (lo[k]*hhi[k] - hi[k]*hlo[k])/(hhi[k] - hlo[k])
  end
  let y = 1000*result[k]
  echo "slot $&k threshold $&y mV"
  let k = k + 1
end

* figures
let millivolt = 1000*result
let up = millivolt[63] - millivolt[32]
let down = millivolt[32] - millivolt[0]
let range = min(up, down)
let steps = millivolt[1,63] - millivolt[0,62]
let step = vecmax(steps)
if vecmin(steps) le 0
  echo "error: thresholds do not rise with the code"
  quit 1
end
let gain = (millivolt[63] - millivolt[0])/63
let halfstep = (millivolt[32] - millivolt[64] + millivolt[31] - millivolt[65])/2
* Cbi lowers the gain of the bank on its own side most, so both sides are checked
let up = millivolt[68] - millivolt[67]
let down = millivolt[67] - millivolt[66]
let rangecbi = min(up, down)
echo "range_mv = $&range"
echo "step_mv = $&step"
echo "range_cbi_mv = $&rangecbi"
echo "half_step_mv = $&halfstep"
echo "gain_mv = $&gain"
let middle = millivolt[32]
echo "threshold_code32_mv = $&middle"
.endc
.end
