* pipsar bias: start-up from pd and from a vdda ramp
.include ../circuits/bias.sp

* supplies
* vdda stays up while pd falls at 2 us, then drops to 0 V and ramps back up
* from 13 us to 23 us with pd held low.
vsup vdda 0 pwl(0 {vdda} 10u {vdda} 11u 0 13u 0 23u {vdda})
vlog vdd 0 {vdd}

* pd from a 1.2 V source through sg13g2_buf_2 and lsup
* The operating point is taken with pd low, and pd rises at once to start the
* run powered down.
vpd pd0 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
xbpd pd1 pd0 vdd 0 sg13g2_buf_2
xupd pd1 pd pdb vdd vdda 0 lsup

xbias pd ok vbp vbc vcasn vdda 0 bias

* loads: a tail-sized mirror leg, the other core sources, the cascode gates
* and the decoupling that the core puts on vbp, vbc and vcasn
xlp leg1 vbp vdda vdda sg13_hv_pmos w=20u l=4u ng=4
xlc leg2 vbc leg1 vdda sg13_hv_pmos w=40u l=1u ng=4
vleg leg2 leg3 0
xrleg leg3 0 0 rppd w=1u l=200u
xop other1 vbp vdda vdda sg13_hv_pmos w=8u l=4u
xoc other2 vbc other1 vdda sg13_hv_pmos w=16u l=1u
xrother other2 0 0 rppd w=1u l=200u
xcn vcasn 0 cap_cmim w=4u l=4u
xdcn vcasn 0 cap_cmim w=11.5u l=11.5u
xdbp vbp vdda cap_cmim w=8u l=8u
xdbc vbc vdda cap_cmim w=8u l=8u
xdo ok ok1 vdd 0 lsdown

* A 1 Tohm shunt on every node lets the operating point converge at ss_cold,
* where it otherwise fails with lsdown on ok. It draws a few pA.
.option rshunt=1e12

.control
set num_threads=1
save v(ok) v(vdda) i(vleg)
tran 10n 28u
let ileg = i(vleg)

* settling after pd falls and after the ramp ends
meas tran final_pd avg ileg from=9u to=9.9u
meas tran final_ramp avg ileg from=27u to=27.9u
let outside_pd = abs(ileg - final_pd) gt 0.05 * final_pd
let outside_ramp = abs(ileg - final_ramp) gt 0.05 * final_ramp
let window_pd = (time ge 2u) * (time le 10u)
let window_ramp = (time ge 23u) * (time le 28u)
let last_pd = vecmax(time * outside_pd * window_pd)
let last_ramp = vecmax(time * outside_ramp * window_ramp)
let settle_pd_us = max(last_pd - 2u, 0) * 1e6
let settle_ramp_us = max(last_ramp - 23u, 0) * 1e6
let startup_us = max(settle_pd_us, settle_ramp_us)
let leg_ua = final_pd * 1e6
print leg_ua settle_pd_us settle_ramp_us startup_us

* supply levels where ok rises on the ramp and falls on the drop
let okhalf = v(ok) - 0.5 * v(vdda)
meas tran ok_rise when okhalf=0 rise=1 from=13u
meas tran ok_vdda_v find v(vdda) at=ok_rise
meas tran ok_fall when okhalf=0 fall=1 from=10u
meas tran ok_drop_vdda_v find v(vdda) at=ok_fall
meas tran ok_after_pd when okhalf=0 rise=1 from=2u
let ok_delay_us = (ok_after_pd - 2u) * 1e6
print ok_vdda_v ok_drop_vdda_v ok_delay_us
.endc
