* pipsar comparator core: delay, null outputs and npn13G2 Vce

* supply with a 20 mV dip after the 50 uV decision is held
vsup vdda 0 pwl(0 {vdda} 580n {vdda} 582n {vdda-0.02} 590n {vdda-0.02} 592n {vdda})

* logic rail and control inputs
* Each control input comes from a 1.2 V source through sg13g2_buf_2 and lsup,
* as it does from the engine.
vlog vdd 0 {vdd}
ven en0 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd}
+ 100n {vdd} 100.1n 0 105n 0 105.1n {vdd}
+ 200n {vdd} 200.1n 0 205n 0 205.1n {vdd}
+ 300n {vdd} 300.1n 0 305n 0 305.1n {vdd}
+ 400n {vdd} 400.1n 0 405n 0 405.1n {vdd}
+ 500n {vdd} 500.1n 0 505n 0 505.1n {vdd}
+ 600n {vdd} 600.1n 0 605n 0 605.1n {vdd}
+ 1450n {vdd} 1450.1n 0 1451.5n 0 1451.6n {vdd})
vpd pd0 0 dc 0 pwl(0 0 700n 0 700.1n {vdd} 800n {vdd} 800.1n 0)
vtl tl0 0 0
vth th0 0 {vdd}
xben en1 en0 vdd 0 sg13g2_buf_2
xbpd pd1 pd0 vdd 0 sg13g2_buf_2
xbtl tl1 tl0 vdd 0 sg13g2_buf_2
xbth th1 th0 vdd 0 sg13g2_buf_2
xuen en1 en enb vdd vdda 0 lsup
xupd pd1 pd pdb vdd vdda 0 lsup
xutl tl1 tl tlb vdd vdda 0 lsup
xuth th1 th thb vdd vdda 0 lsup

* differential input about 0.4 V through 100 ohm
* dif is the step plus, where sel is 1, the trip point found by the DC sweep.
vstep step 0 dc 0 pwl(0 0.4 100n 0.4 100.1n -0.8m 200n -0.8m 200.1n -0.4
+ 300n -0.4 300.1n 0.8m 400n 0.8m 400.1n 0 500n 0 500.1n 50u 600n 50u 600.1n 0.4)
vsel sel 0 dc 1 pwl(0 1 400n 1 400.1n 0 600n 0 600.1n 1)
.param tripv=0
vtrip trip 0 dc {tripv}
bp inp 0 v = 0.4 + (v(step) + v(trip) * v(sel)) / 2
bn inn 0 v = 0.4 - (v(step) + v(trip) * v(sel)) / 2
rinp inp vinp 100
rinn inn vinn 100

xcore vinp vinn outp outn en pd ok tl tl tl tl tl tl th tlb tlb tlb tlb tlb tlb thb vdda 0 core

* next-stage loads
xdp outp outp1 vdd 0 lsdown
xdn outn outn1 vdd 0 lsdown
xdo ok ok1 vdd 0 lsdown

.control
set num_threads=1

* find the trip point at code 64
save v(xcore.xcmp.thp) v(xcore.xcmp.thn)
dc vtrip -5m 5m 0.02m
let dth = v(xcore.xcmp.thp) - v(xcore.xcmp.thn)
meas dc trip when dth=0
let trip_mv = trip * 1000
print trip_mv
alterparam tripv = $&trip
reset

* transient
save i(vsup) v(outp) v(outn) v(vdda) v(xcore.xcmp.thp) v(xcore.xcmp.thn) v(xcore.xcmp.rdy)
+ v(xcore.lata) v(xcore.latb) v(xcore.xcmp.cxa) v(xcore.xcmp.cxb)
+ v(xcore.xcmp.cpa) v(xcore.xcmp.cpb) v(xcore.xcmp.cua) v(xcore.xcmp.cub)

+ v(xcore.xcmp.xda1.e) v(xcore.xcmp.xda2.e) v(xcore.xcmp.xda3.e) v(xcore.xcmp.xda4.e)
+ v(xcore.xcmp.xdb1.e) v(xcore.xcmp.xdb2.e) v(xcore.xcmp.xdb3.e) v(xcore.xcmp.xdb4.e)
+ v(xcore.xcmp.xxa1.e) v(xcore.xcmp.xxa2.e) v(xcore.xcmp.xxa3.e)
+ v(xcore.xcmp.xxb1.e) v(xcore.xcmp.xxb2.e) v(xcore.xcmp.xxb3.e)
+ v(xcore.xcmp.xpa1.e) v(xcore.xcmp.xpa2.e) v(xcore.xcmp.xpb1.e) v(xcore.xcmp.xpb2.e)
+ v(xcore.xcmp.xua.e) v(xcore.xcmp.xub.e) v(xcore.xcmp.nrep) v(xcore.xcmp.xcr_q.e)
tran 0.25n 1600n
let dth = v(xcore.xcmp.thp) - v(xcore.xcmp.thn)

* delay from each small-overdrive step to the third-stage crossing
meas tran tdn when dth=0 fall=1 from=100n to=200n
meas tran tup when dth=0 rise=1 from=300n to=400n
let delay_dn_ns = (tdn - 100n) * 1e9
let delay_up_ns = (tup - 300n) * 1e9
let delay_ns = max(delay_dn_ns, delay_up_ns)
print delay_dn_ns delay_up_ns delay_ns

* outputs while en is high and the enable delay runs
meas tran tr1 when v(xcore.xcmp.rdy)=1.5 rise=1 from=10n
meas tran tr2 when v(xcore.xcmp.rdy)=1.5 rise=1 from=105n
meas tran tr3 when v(xcore.xcmp.rdy)=1.5 rise=1 from=205n
meas tran tr4 when v(xcore.xcmp.rdy)=1.5 rise=1 from=305n
meas tran tr5 when v(xcore.xcmp.rdy)=1.5 rise=1 from=405n
meas tran tr6 when v(xcore.xcmp.rdy)=1.5 rise=1 from=505n
meas tran tr7 when v(xcore.xcmp.rdy)=1.5 rise=1 from=605n
meas tran tr8 when v(xcore.xcmp.rdy)=1.5 rise=1 from=700n
meas tran tr9 when v(xcore.xcmp.rdy)=1.5 rise=1 from=1451.6n
let enable_ns = (tr2 - 105.05n) * 1e9
let powerup_ns = (tr8 - 800.05n) * 1e9
print enable_ns powerup_ns

* enable delay after a 1.5 ns en-low pulse, as short as the engine's go-low
* pulse between bits: the one-shot must restart in full
let enable_short_ns = (tr9 - 1451.55n) * 1e9
print enable_short_ns

* supply current while the +0.8 mV decision is held
meas tran isup avg i(vsup) from=370n to=395n
let idle_ua = -isup * 1e6
print idle_ua
let outmax = max(v(outp), v(outn))
meas tran l1 max outmax from=10.1n to=tr1
meas tran l2 max outmax from=105.1n to=tr2
meas tran l3 max outmax from=205.1n to=tr3
meas tran l4 max outmax from=305.1n to=tr4
meas tran l5 max outmax from=405.1n to=tr5
meas tran l6 max outmax from=505.1n to=tr6
meas tran l7 max outmax from=605.1n to=tr7
meas tran l8 max outmax from=705n to=tr8
* The engine raises go only once valid has fallen; this fixed pulse does not
* wait, so the outputs are watched from 3.5 ns after it, once they have fallen.
meas tran l9 max outmax from=1455n to=tr9
let null_leak_v = max(max(max(l1, l2), max(l3, l4)), max(max(l5, l6), max(l7, l8)))
let null_leak_v = max(null_leak_v, l9)
print null_leak_v

* losing rail after each enable delay: both rails must never be high together
* The power-up cycle is left out, because its enable delay can outlast its window.
let both = min(v(outp), v(outn))
meas tran b1 max both from=tr1 to=100n
meas tran b2 max both from=tr2 to=200n
meas tran b3 max both from=tr3 to=300n
meas tran b4 max both from=tr4 to=400n
meas tran b5 max both from=tr5 to=500n
meas tran b6 max both from=tr6 to=600n
meas tran b7 max both from=tr7 to=700n
meas tran b9 max both from=tr9 to=1600n
let both_high_v = max(max(max(b1, b2), max(b3, b4)), max(max(b5, b6), max(b7, b9)))
print both_high_v

* output latch resolve time after rdy at 0.8 mV
meas tran top find v(vdda) at=95n
let outn_mid = v(outn) - top / 2
let outp_mid = v(outp) - top / 2
meas tran ro2 when outn_mid=0 rise=1 from=tr2
meas tran ro4 when outp_mid=0 rise=1 from=tr4
let resolve_ns = max(ro2 - tr2, ro4 - tr4) * 1e9
print resolve_ns

* decisions: rail levels at the end of each cycle and after the supply dip
* With en held high through power-up, the enable delay can end before the
* bias has settled, so only a decision, not its sign, is required there. The
* engine holds en low until ok.
meas tran p1 find v(outp) at=95n
meas tran n1 find v(outn) at=95n
meas tran p2 find v(outp) at=195n
meas tran n2 find v(outn) at=195n
meas tran p3 find v(outp) at=295n
meas tran n3 find v(outn) at=295n
meas tran p4 find v(outp) at=395n
meas tran n4 find v(outn) at=395n
meas tran p5 find v(outp) at=495n
meas tran n5 find v(outn) at=495n
meas tran p6a find v(outp) at=578n
meas tran p6 find v(outp) at=595n
meas tran n6 find v(outn) at=595n
meas tran p7 find v(outp) at=695n
meas tran n7 find v(outn) at=695n
meas tran p8 find v(outp) at=795n
meas tran n8 find v(outn) at=795n
meas tran p9 find v(outp) at=1595n
meas tran n9 find v(outn) at=1595n
let hi = top * 0.6
let lo = top * 0.4
let wrong = (p1 lt hi) + (n1 gt lo) + (p2 gt lo) + (n2 lt hi) + (p3 gt lo) + (n3 lt hi)
let wrong = wrong + (p4 lt hi) + (n4 gt lo) + (p7 lt hi) + (n7 gt lo) + (p8 gt lo) + (n8 gt lo)
let wrong = wrong + ((p9 gt lo) eq (n9 gt lo))
let wrong = wrong + ((p5 gt lo) eq (n5 gt lo)) + ((p6 gt lo) eq (n6 gt lo)) + ((p6a gt lo) ne (p6 gt lo))
let wrong_decisions = wrong
print wrong_decisions

* highest npn13G2 collector-emitter voltage over the whole run
let vce = v(xcore.lata) - v(xcore.xcmp.xda1.e)
let vce = max(vce, v(xcore.lata) - v(xcore.xcmp.xda2.e))
let vce = max(vce, v(xcore.lata) - v(xcore.xcmp.xda3.e))
let vce = max(vce, v(xcore.lata) - v(xcore.xcmp.xda4.e))
let vce = max(vce, v(xcore.latb) - v(xcore.xcmp.xdb1.e))
let vce = max(vce, v(xcore.latb) - v(xcore.xcmp.xdb2.e))
let vce = max(vce, v(xcore.latb) - v(xcore.xcmp.xdb3.e))
let vce = max(vce, v(xcore.latb) - v(xcore.xcmp.xdb4.e))
let vce = max(vce, v(xcore.xcmp.cxa) - v(xcore.xcmp.xxa1.e))
let vce = max(vce, v(xcore.xcmp.cxa) - v(xcore.xcmp.xxa2.e))
let vce = max(vce, v(xcore.xcmp.cxa) - v(xcore.xcmp.xxa3.e))
let vce = max(vce, v(xcore.xcmp.cxb) - v(xcore.xcmp.xxb1.e))
let vce = max(vce, v(xcore.xcmp.cxb) - v(xcore.xcmp.xxb2.e))
let vce = max(vce, v(xcore.xcmp.cxb) - v(xcore.xcmp.xxb3.e))
let vce = max(vce, v(xcore.xcmp.cpa) - v(xcore.xcmp.xpa1.e))
let vce = max(vce, v(xcore.xcmp.cpa) - v(xcore.xcmp.xpa2.e))
let vce = max(vce, v(xcore.xcmp.cpb) - v(xcore.xcmp.xpb1.e))
let vce = max(vce, v(xcore.xcmp.cpb) - v(xcore.xcmp.xpb2.e))
let vce = max(vce, v(xcore.xcmp.cua) - v(xcore.xcmp.xua.e))
let vce = max(vce, v(xcore.xcmp.cub) - v(xcore.xcmp.xub.e))
let vce = max(vce, v(xcore.xcmp.nrep) - v(xcore.xcmp.xcr_q.e))
let vce_max_v = vecmax(vce)
print vce_max_v
.endc
