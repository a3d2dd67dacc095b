* pipsar converter: calibration, then eight DC inputs at 1 MS/s
.include $ROOT/circuits/pipsar_analog.sp
.include $ROOT/benches/engine.inc
.options num_threads=1

* supplies, ramped from zero
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda 0 pwl(0 0 50n {vdda})
vvref vref_source 0 0.8
rref vref_source vref 10
cref vref 0 100n ic=0.8

* reset, enable and conversion clock
vrst rst_n 0 pwl(0 0 0.1u 0 0.101u {vdd})
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd})
vclk clk 0 pulse(0 {vdd} 0 1n 1n 499n 1u)

* input: full-scale 490 kHz sine until calibration ends, then code centres 32 169 306 443 580 717 854 991
* The levels repeat every 8 us, and the run lasts for nine conversions, so all
* eight levels are converted even when ok misses a clk edge and the search
* ends a microsecond late.
vsine sine 0 sin(0 0.8 490k)
vlevels levels 0 pwl(0.000u 0.749219 0.500u 0.749219 0.501u -0.749219 1.500u -0.749219 1.501u -0.535156
+ 2.500u -0.535156 2.501u -0.321094 3.500u -0.321094 3.501u -0.107031 4.500u -0.107031 4.501u 0.107031
+ 5.500u 0.107031 5.501u 0.321094 6.500u 0.321094 6.501u 0.535156 7.500u 0.535156 7.501u 0.749219
+ 8.000u 0.749219) r=0
bdiff vdiff 0 v = v(cal_done) > {vdd/2} ? v(levels) : v(sine)
binp inp_source 0 v = 0.4 + v(vdiff)/2
binn inn_source 0 v = 0.4 - v(vdiff)/2
rinp inp_source vinp 50
rinn inn_source vinn 50

* converter and engine
xadc vinp vinn vref sample cal go pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t0 t1 t2 t3 t4 t5 t6
+ cmp_p cmp_n ok vdd vdda 0 pipsar_analog
xeng clk en rst_n ok cmp_p cmp_n pd go sample cal d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t0 t1 t2 t3 t4 t5 t6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ready cal_done vdd 0 engine

.save v(en) v(sample) v(ready) v(cal_done) v(vinp) v(vinn)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.save i(vvdd) i(vvdda) i(vvref)

.csparam vdd_rail={vdd}
.csparam vdda_rail={vdda}
* Start from the supply ramp with no operating point, because the operating
* point fails at ss_cold and ff_hot, and hold the step to 2 ns, because a run
* that enters the enable-delay detector with a 5 ns step stops (doc/notes/benches.md).
.tran 0.5n 13.85u 0 2n uic

.control
run

* measure power over four conversions at 1 MS/s
meas tran idd avg i(vvdd) from=8u to=12u
meas tran idda avg i(vvdda) from=8u to=12u
meas tran iref avg i(vvref) from=8u to=12u
let core_power = -(idd*vdd_rail + idda*vdda_rail)*1e6
* The engine is event-driven here and draws nothing, so its power from the
* flow at 1 MS/s (70.5 uW, typical library, vectorless) is added, rounded up.
let power = core_power + 71
let ref_power = -iref*0.8*1e6
echo "engine allowance of 71 uW from vdd added to the simulated power"
echo "power_uw = $&power"
echo "vref_power_uw = $&ref_power"

* write the trace for adc_post.py
set wr_singlescale
set wr_vecnames
wrdata adc_trace.txt v(en) v(sample) v(ready) v(cal_done) v(vinp) v(vinn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
