* pipsar trim DAC: trip point at every code

* supplies and static controls through 1 kohm
vsup vdda 0 {vdda}
vlog vdd 0 {vdd}
ven en0 0 {vdda}
vpd pd0 0 0
ren en0 en 1k
rpd pd0 pd 1k

* trim bits decoded from the code, each vdda or 0 through 1 kohm
* One DC source walks 23 points at each of the 128 codes in turn, so a single
* sweep covers every code without a fresh operating point. The bits and the
* input move to the next code over the first ten points, in steps small enough
* for the solver to follow, and the last 13 are the sweep.
vidx idx 0 0
vfix fix 0 -1
bcode code 0 v = v(fix) > -0.5 ? v(fix) : floor((v(idx) + 0.5) / 23)
bprev prev 0 v = v(fix) > -0.5 ? v(fix) : max(v(code) - 1, 0)
bpos pos 0 v = v(idx) - 23 * v(code)
bfrac frac 0 v = v(fix) > -0.5 ? 1 : min((v(pos) + 1) / 10, 1)
bt0 t0s 0 v = v(vdda) * ((floor(v(prev) / 1 + 0.001) - 2 * floor(v(prev) / 2 + 0.001)) + ((floor(v(code) / 1 + 0.001) - 2 * floor(v(code) / 2 + 0.001)) - (floor(v(prev) / 1 + 0.001) - 2 * floor(v(prev) / 2 + 0.001))) * v(frac))
bt1 t1s 0 v = v(vdda) * ((floor(v(prev) / 2 + 0.001) - 2 * floor(v(prev) / 4 + 0.001)) + ((floor(v(code) / 2 + 0.001) - 2 * floor(v(code) / 4 + 0.001)) - (floor(v(prev) / 2 + 0.001) - 2 * floor(v(prev) / 4 + 0.001))) * v(frac))
bt2 t2s 0 v = v(vdda) * ((floor(v(prev) / 4 + 0.001) - 2 * floor(v(prev) / 8 + 0.001)) + ((floor(v(code) / 4 + 0.001) - 2 * floor(v(code) / 8 + 0.001)) - (floor(v(prev) / 4 + 0.001) - 2 * floor(v(prev) / 8 + 0.001))) * v(frac))
bt3 t3s 0 v = v(vdda) * ((floor(v(prev) / 8 + 0.001) - 2 * floor(v(prev) / 16 + 0.001)) + ((floor(v(code) / 8 + 0.001) - 2 * floor(v(code) / 16 + 0.001)) - (floor(v(prev) / 8 + 0.001) - 2 * floor(v(prev) / 16 + 0.001))) * v(frac))
bt4 t4s 0 v = v(vdda) * ((floor(v(prev) / 16 + 0.001) - 2 * floor(v(prev) / 32 + 0.001)) + ((floor(v(code) / 16 + 0.001) - 2 * floor(v(code) / 32 + 0.001)) - (floor(v(prev) / 16 + 0.001) - 2 * floor(v(prev) / 32 + 0.001))) * v(frac))
bt5 t5s 0 v = v(vdda) * ((floor(v(prev) / 32 + 0.001) - 2 * floor(v(prev) / 64 + 0.001)) + ((floor(v(code) / 32 + 0.001) - 2 * floor(v(code) / 64 + 0.001)) - (floor(v(prev) / 32 + 0.001) - 2 * floor(v(prev) / 64 + 0.001))) * v(frac))
bt6 t6s 0 v = v(vdda) * (floor(v(prev) / 64 + 0.001) + (floor(v(code) / 64 + 0.001) - floor(v(prev) / 64 + 0.001)) * v(frac))
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rt6 t6s t6 1k

* complements, as the level shifters give them
bt0b t0bs 0 v = v(vdda) - v(t0s)
bt1b t1bs 0 v = v(vdda) - v(t1s)
bt2b t2bs 0 v = v(vdda) - v(t2s)
bt3b t3bs 0 v = v(vdda) - v(t3s)
bt4b t4bs 0 v = v(vdda) - v(t4s)
bt5b t5bs 0 v = v(vdda) - v(t5s)
bt6b t6bs 0 v = v(vdda) - v(t6s)
rt0b t0bs t0b 1k
rt1b t1bs t1b 1k
rt2b t2bs t2b 1k
rt3b t3bs t3b 1k
rt4b t4bs t4b 1k
rt5b t5bs t5b 1k
rt6b t6bs t6b 1k

* differential input about 0.4 V through 100 ohm
* Within a code the input steps 0.25 mV from 1.5 mV below a straight line in
* the code to 1.5 mV above it. During the move it returns from 1.5 mV above the
* line of the previous code to 1.5 mV below the line of this one. The line joins the trip points of codes 0 and 127.
vsw sw 0 0
vbase base 0 0
vslope slope 0 0
boff off 0 v = v(fix) > -0.5 ? v(sw) : v(pos) < 9.5 ? 1.5m - 3m * v(frac) : 0.25m * (v(pos) - 15)
bdif dif 0 v = v(off) + v(base) + v(slope) * (v(prev) + (v(code) - v(prev)) * v(frac))
bp inp 0 v = 0.4 + v(dif) / 2
bn inn 0 v = 0.4 - v(dif) / 2
rinp inp vinp 100
rinn inn vinn 100

xcore vinp vinn outp outn en pd ok t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b vdda 0 core

* next-stage loads
xdp outp outp1 vdd 0 lsdown
xdn outn outn1 vdd 0 lsdown
xdo ok ok1 vdd 0 lsdown

* A 1 Tohm shunt on every node lets the sweep pass the 63 to 64 carry at
* ss_cold, where nodes between two open devices of the segment networks float.
* It draws a few pA.
.option rshunt=1e12

.control
set num_threads=1
save v(xcore.xcmp.thp) v(xcore.xcmp.thn) v(off)

* find the ends of the range with coarse sweeps
alter vfix dc = 0
dc vsw -60m 20m 0.5m
let dth = v(xcore.xcmp.thp) - v(xcore.xcmp.thn)
meas dc trip_first when dth=0 cross=1
set first = $&trip_first
alter vfix dc = 127
dc vsw -20m 60m 0.5m
let dth = v(xcore.xcmp.thp) - v(xcore.xcmp.thn)
meas dc trip_last when dth=0 cross=1
set last = $&trip_last
alter vbase dc = $first
alter vslope dc = ($last - $first) / 127
alter vfix dc = -1

* walk every code
dc vidx 0 2943 1
let dth = v(xcore.xcmp.thp) - v(xcore.xcmp.thn)
let offs = v(off)
let line_first = $first
let line_slope = ($last - $first) / 127
let points = 13
let stride = 23
let code = 0
let prev = 0
let maxstep = 0
let minstep = 1
let missed = 0
let trip0 = 0
let trip64 = 0
let trip127 = 0

* interpolate the crossing in each code's block
while code lt 128
  let first = code * stride + 10
  let last = first + points - 1
  let block = dth[first, last]
  let below = mean(block lt 0) * points
  if below lt 1
    let missed = missed + 1
    let below = 1
  end
  if below gt points - 1
    let missed = missed + 1
    let below = points - 1
  end
  let ia = first + below - 1
  let ib = ia + 1
  set ia = $&ia
  set ib = $&ib
  let xa = offs[$ia]
  let xb = offs[$ib]
  let ya = dth[$ia]
  let yb = dth[$ib]
  let trip = line_first + line_slope * code + xa - ya * (xb - xa) / (yb - ya)
  if code gt 0
    let step = trip - prev
    let maxstep = max(maxstep, abs(step))
    let minstep = min(minstep, step)
  end
  if code eq 0
    let trip0 = trip
  end
  if code eq 64
    let trip64 = trip
  end
  if code eq 127
    let trip127 = trip
  end
  let prev = trip
  let code = code + 1
end

* figures
* min_step_mv at or below zero marks a non-monotonic code, and missed counts
* codes whose trip point fell outside their window.
let step_mv = maxstep * 1000
let min_step_mv = minstep * 1000
let range_mv = min(trip127 - trip64, trip64 - trip0) * 1000
let trip64_mv = trip64 * 1000
let monotonic = minstep gt 0
let missed_codes = missed
print step_mv min_step_mv range_mv trip64_mv monotonic missed_codes
.endc
