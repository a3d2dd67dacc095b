* pipsar comparator core: delay, bit time, null outputs and npn13G2 Vce

* supply with a 20 mV dip after the 50 uV decision is held
vsup vdda 0 pwl(0 {vdda} 780n {vdda} 782n {vdda-0.02} 790n {vdda-0.02} 792n {vdda})
vlog vdd 0 {vdd}

* engine release path, from kit cells as the engine's RTL has it
* valid is the OR of the two rails, late valid toggles taken and, on its
* falling edge, copies taken into released, and go is busy while the two
* agree. busy stands for the engine's cal or busy: the loop runs five bits
* back to back and stops, and from 600 ns loop holds the flops cleared, so go
* follows run alone.
vrun run 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd} 600n {vdd} 600.1n 0 605n 0 605.1n {vdd}
+ 700n {vdd} 700.1n 0 705n 0 705.1n {vdd}
+ 800n {vdd} 800.1n 0 805n 0 805.1n {vdd}
+ 900n {vdd} 900.1n 0 901.5n 0 901.6n {vdd})
vloop loop 0 pwl(0 0 5n 0 5.1n {vdd} 600n {vdd} 600.1n 0)
xvalid valid outp1 outn1 vdd 0 sg13g2_or2_1
xlate1 valid1 valid vdd 0 sg13g2_dlygate4sd3_1
xlate2 valid2 valid1 vdd 0 sg13g2_dlygate4sd3_1
xlate3 late valid2 vdd 0 sg13g2_dlygate4sd3_1
xlateb lateb late vdd 0 sg13g2_inv_1
xtaken taken takenb late takenb loop vdd 0 sg13g2_dfrbp_1
xrelease released releasedb lateb taken loop vdd 0 sg13g2_dfrbp_1
xsame same taken released vdd 0 sg13g2_xnor2_1
xbusy busy run stopb vdd 0 sg13g2_and2_1
xgo go busy same vdd 0 sg13g2_and2_1

* The operating point with the kit flops in the loop converges only from a
* start at their cleared state and with a 1 Tohm shunt on every node, which
* draws a few pA.
.nodeset v(taken)=0 v(takenb)={vdd} v(released)=0 v(releasedb)={vdd} v(phase)=0 v(phaseb)={vdd}
.nodeset v(ended)=0 v(endedb)={vdd} v(stop)=0 v(stopb)={vdd} v(same)={vdd}
.options rshunt=1e12

* input sequence and bit count
* phase toggles with each rise of taken, so the loop's inputs run +400 mV,
* -0.8 mV, -400 mV, +0.8 mV, +400 mV about the trip point, each set on the
* edge that toggles taken, as the engine sets the DAC word. phase falls after
* the third decision and rises again after the fifth, which stops the loop.
xphase phase phaseb taken phaseb loop vdd 0 sg13g2_dfrbp_1
xended ended endedb phaseb vdd loop vdd 0 sg13g2_dfrbp_1
xstop stop stopb phase ended loop vdd 0 sg13g2_dfrbp_1

* control inputs
* Each control input comes from a 1.2 V source through sg13g2_buf_2 and lsup,
* as it does from the engine. en carries no line load, so that the 1.5 ns
* pulse below still reaches the core at tt; the converter's 30 fF on the go
* line narrows it to a partial dip there.
vpd pd0 0 dc 0 pwl(0 0 1000n 0 1000.1n {vdd} 1100n {vdd} 1100.1n 0)
vtl tl0 0 0
vth th0 0 {vdd}
xben en1 go vdd 0 sg13g2_buf_2
xbpd pd1 pd0 vdd 0 sg13g2_buf_2
xbtl tl1 tl0 vdd 0 sg13g2_buf_2
xbth th1 th0 vdd 0 sg13g2_buf_2
xuen en1 en enb vdd vdda 0 lsup
xupd pd1 pd pdb vdd vdda 0 lsup
xutl tl1 tl tlb vdd vdda 0 lsup
xuth th1 th thb vdd vdda 0 lsup

* differential input about 0.4 V
* In the loop the step follows taken and phase. From 600 ns the open-loop
* steps are 0 V, 50 uV and +400 mV, the first two without the trip point.
* Each input is a cdac top plate of 6.5 pF with 50 fF of wiring. Behind 40 ohm
* a 400 mV step settles to half an LSB in 1.6 ns, as the cdac's own MSB step
* does from its drivers at the slowest crossing (benches/blocks/cdac_settle.sp).
vopen open 0 dc {startv} pwl(0 0 600n 0 600.1n 0 700n 0 700.1n 50u 800n 50u 800.1n 0.4)
vsel sel 0 dc 1 pwl(0 1 600n 1 600.1n 0 800n 0 800.1n 1)
vinloop inloop 0 dc 0 pwl(0 1 600n 1 600.1n 0)
* The transient's operating point starts from +400 mV, which its first
* decision takes, since at the trip point the output latch will not converge.
.param tripv=0 startv=0
vtrip trip 0 dc {tripv}
* The flop outputs pass through a smooth threshold, so their overshoot
* cannot carry the step through zero.
bsmall small 0 v = 0.5 + 0.5 * tanh((v(taken) - {vdd / 2}) / 0.05)
bneg neg 0 v = 0.5 + 0.5 * tanh((v(phase) - {vdd / 2}) / 0.05)
bstep step 0 v = v(inloop) * (0.4 + (0.8m - 0.4) * v(small)) * (1 - 2 * v(neg)) + (1 - v(inloop)) * v(open)
bp inp 0 v = 0.4 + (v(step) + v(trip) * v(sel)) / 2
bn inn 0 v = 0.4 - (v(step) + v(trip) * v(sel)) / 2
rinp inp topn 40
rinn inn topp 40
ctopn topn 0 6.5p
ctopp topp 0 6.5p
xwtopn topn 0 cparasitic c=50f
xwtopp topp 0 cparasitic c=50f

xcore topn topp outp outn en pd ok tl tl tl tl tl tl th tlb tlb tlb tlb tlb tlb thb vdda 0 core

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
alterparam startv = 0.4
reset

* transient
save i(vsup) v(outp) v(outn) v(vdda) v(en) v(step) v(xcore.xcmp.thp) v(xcore.xcmp.thn) v(xcore.xcmp.rdy)
+ v(xcore.lata) v(xcore.latb) v(xcore.xcmp.cxa) v(xcore.xcmp.cxb)
+ v(xcore.xcmp.cpa) v(xcore.xcmp.cpb) v(xcore.xcmp.cua) v(xcore.xcmp.cub)
+ v(xcore.xcmp.xda1.e) v(xcore.xcmp.xda2.e) v(xcore.xcmp.xda3.e) v(xcore.xcmp.xda4.e)
+ v(xcore.xcmp.xdb1.e) v(xcore.xcmp.xdb2.e) v(xcore.xcmp.xdb3.e) v(xcore.xcmp.xdb4.e)
+ v(xcore.xcmp.xxa1.e) v(xcore.xcmp.xxa2.e) v(xcore.xcmp.xxa3.e)
+ v(xcore.xcmp.xxb1.e) v(xcore.xcmp.xxb2.e) v(xcore.xcmp.xxb3.e)
+ v(xcore.xcmp.xpa1.e) v(xcore.xcmp.xpa2.e) v(xcore.xcmp.xpb1.e) v(xcore.xcmp.xpb2.e)
+ v(xcore.xcmp.xua.e) v(xcore.xcmp.xub.e) v(xcore.xcmp.nrep) v(xcore.xcmp.xcr_q.e)
tran 0.25n 1900n
meas tran top find v(vdda) at=595n
let dth = v(xcore.xcmp.thp) - v(xcore.xcmp.thn)
let en_mid = v(en) - top / 2
let rdy_mid = v(xcore.xcmp.rdy) - top / 2

* the loop's first five bits: en edges at the core, rdy and valid
meas tran te1 when en_mid=0 rise=1 from=5n
meas tran te2 when en_mid=0 rise=2 from=5n
meas tran te3 when en_mid=0 rise=3 from=5n
meas tran te4 when en_mid=0 rise=4 from=5n
meas tran te5 when en_mid=0 rise=5 from=5n
meas tran tf1 when en_mid=0 fall=1 from=5n
meas tran tf2 when en_mid=0 fall=2 from=5n
meas tran tf3 when en_mid=0 fall=3 from=5n
meas tran tf4 when en_mid=0 fall=4 from=5n
meas tran tf5 when en_mid=0 fall=5 from=5n
meas tran tr1 when rdy_mid=0 rise=1 from=te1
meas tran tr2 when rdy_mid=0 rise=1 from=te2
meas tran tr3 when rdy_mid=0 rise=1 from=te3
meas tran tr4 when rdy_mid=0 rise=1 from=te4
meas tran tr5 when rdy_mid=0 rise=1 from=te5

* delay from each small-overdrive step to the third-stage crossing
* The step is set on the edge that toggles taken, while en is still high. The
* last crossing before the enable delay ends counts, in case the reset kicks
* the third stage across and back.
meas tran tdn when v(step)=0 fall=1 from=5n
meas tran tup when v(step)=0 rise=1 from=5n
meas tran xdn when dth=0 cross=last from=tdn to=tr2
meas tran xup when dth=0 cross=last from=tup to=tr4
let delay_dn_ns = (xdn - tdn) * 1e9
let delay_up_ns = (xup - tup) * 1e9
let delay_ns = max(delay_dn_ns, delay_up_ns)
print delay_dn_ns delay_up_ns delay_ns

* enable delay, en low time and bit time as the engine gives them
* The first bit follows a long reset, so the enable delay is taken from the
* second bit on.
let enable_ns = max(max(tr2 - te2, tr3 - te3), max(tr4 - te4, tr5 - te5)) * 1e9
let en_low_ns = max(max(te2 - tf1, te3 - tf2), max(te4 - tf3, te5 - tf4)) * 1e9
let bit_ns = max(max(te2 - te1, te3 - te2), max(te4 - te3, te5 - te4)) * 1e9
print enable_ns en_low_ns bit_ns

* enable delay after power-up and in the open cycles
meas tran tp6 when rdy_mid=0 rise=1 from=605.1n
meas tran tp7 when rdy_mid=0 rise=1 from=705.1n
meas tran tp8 when rdy_mid=0 rise=1 from=805.1n
meas tran tpu when rdy_mid=0 rise=1 from=1100n
let powerup_ns = (tpu - 1100.05n) * 1e9
print powerup_ns

* supply current while the +400 mV decision is held
meas tran isup avg i(vsup) from=882n to=898n
let idle_ua = -isup * 1e6
print idle_ua

* outputs while en is high and the enable delay runs
* The open cycles are watched from 3 ns after en rises and the power-up cycle
* from pd falling.
let outmax = max(v(outp), v(outn))
meas tran l1 max outmax from=te1 to=tr1
meas tran l2 max outmax from=te2 to=tr2
meas tran l3 max outmax from=te3 to=tr3
meas tran l4 max outmax from=te4 to=tr4
meas tran l5 max outmax from=te5 to=tr5
meas tran l6 max outmax from=608n to=tp6
meas tran l7 max outmax from=708n to=tp7
meas tran l8 max outmax from=808n to=tp8
meas tran l9 max outmax from=1105n to=tpu
let null_leak_v = max(max(max(l1, l2), max(l3, l4)), max(max(l5, l6), max(l7, l8)))
let null_leak_v = max(null_leak_v, l9)
print null_leak_v

* losing rail after each enable delay: both rails must never be high together
* The power-up cycle is left out, because its enable delay can outlast its window.
let both = min(v(outp), v(outn))
meas tran b1 max both from=tr1 to=tf1
meas tran b2 max both from=tr2 to=tf2
meas tran b3 max both from=tr3 to=tf3
meas tran b4 max both from=tr4 to=tf4
meas tran b5 max both from=tr5 to=tf5
meas tran b6 max both from=tp6 to=700n
meas tran b7 max both from=tp7 to=800n
meas tran b8 max both from=tp8 to=900n
let both_high_v = max(max(max(b1, b2), max(b3, b4)), max(max(b5, b6), max(b7, b8)))
print both_high_v

* output latch resolve time after rdy at 0.8 mV
let outn_mid = v(outn) - top / 2
let outp_mid = v(outp) - top / 2
meas tran ro2 when outn_mid=0 rise=1 from=tr2
meas tran ro4 when outp_mid=0 rise=1 from=tr4
let resolve_ns = max(ro2 - tr2, ro4 - tr4) * 1e9
print resolve_ns

* decisions: rail levels as en falls in the loop, at the end of each open
* cycle and after the supply dip
* With en held high through power-up, the enable delay can end before the
* bias has settled, so only a decision, not its sign, is required there. The
* engine holds en low until ok.
meas tran p1 find v(outp) at=tf1
meas tran n1 find v(outn) at=tf1
meas tran p2 find v(outp) at=tf2
meas tran n2 find v(outn) at=tf2
meas tran p3 find v(outp) at=tf3
meas tran n3 find v(outn) at=tf3
meas tran p4 find v(outp) at=tf4
meas tran n4 find v(outn) at=tf4
meas tran p5 find v(outp) at=tf5
meas tran n5 find v(outn) at=tf5
meas tran p6 find v(outp) at=695n
meas tran n6 find v(outn) at=695n
meas tran p7a find v(outp) at=778n
meas tran p7 find v(outp) at=795n
meas tran n7 find v(outn) at=795n
meas tran p8 find v(outp) at=895n
meas tran n8 find v(outn) at=895n
meas tran p9 find v(outp) at=1095n
meas tran n9 find v(outn) at=1095n
let hi = top * 0.6
let lo = top * 0.4
let wrong = (p1 lt hi) + (n1 gt lo) + (p2 gt lo) + (n2 lt hi) + (p3 gt lo) + (n3 lt hi)
let wrong = wrong + (p4 lt hi) + (n4 gt lo) + (p5 lt hi) + (n5 gt lo)
let wrong = wrong + ((p6 gt lo) eq (n6 gt lo)) + ((p7 gt lo) eq (n7 gt lo)) + ((p7a gt lo) ne (p7 gt lo))
let wrong = wrong + (p8 lt hi) + (n8 gt lo) + (p9 gt lo) + (n9 gt lo)
let wrong_decisions = wrong
print wrong_decisions

* enable delay after a 1.5 ns go-low pulse
* The pulse is far shorter than the engine's own, and the one-shot must still
* restart in full, keep both rails low meanwhile and then decide one rail. The
* figure is zero if any of these fails. At 125 C, and at ss with 1.14 V and
* 3.6 V, lsup swallows the pulse, so the held decision stays and the figure is
* zero.
let tps = 901.55n
meas tran tps when rdy_mid=0 rise=1 from=901.6n
meas tran short_leak_v max outmax from=905n to=940n
meas tran short_both_v max both from=975n to=998n
meas tran p10 find v(outp) at=998n
meas tran n10 find v(outn) at=998n
let short_ok = (short_leak_v lt 0.3) * (short_both_v lt 0.3) * ((p10 gt lo) ne (n10 gt lo))
let enable_short_ns = short_ok * (tps - 901.55n) * 1e9
print short_leak_v short_both_v enable_short_ns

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
