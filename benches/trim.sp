* pipsar comparator offset before and after the trim search
.include $ROOT/benches/engine.inc
.options num_threads=1

* supplies, ramped from zero
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda 0 pwl(0 0 50n {vdda})

* reset, enable and six clk edges
* The clock stops at 3 us, so no conversion follows the search. From 3.5 us the
* comparator's en comes from a steady 120 ns pulse train instead of the engine,
* which gives one decision every 120 ns while the input ramps.
vrst rst_n 0 pwl(0 0 0.05u 0 0.051u {vdd})
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd})
vclk clk 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0 1u 0 1.001u {vdd} 1.25u {vdd} 1.251u 0
+ 1.5u 0 1.501u {vdd} 1.75u {vdd} 1.751u 0 2u 0 2.001u {vdd} 2.25u {vdd} 2.251u 0
+ 2.5u 0 2.501u {vdd} 2.75u {vdd} 2.751u 0 3u 0 3.001u {vdd} 3.25u {vdd} 3.251u 0)
vfree free 0 pwl(0 0 3.5u 0 3.501u 1)
vstrobe strobe 0 pulse(0 {vdd} 3.5u 0.1n 0.1n 100n 120n)
bgo go_f 0 v = v(free) > 0.5 ? v(strobe) : v(go)

* input: both sides at vcm through the top-plate switches during the search,
* then slow ramps of the difference, at the found code and then at code 64
vramp ramp 0 pwl(0u 0m 3.5u 0m 3.501u -1m 5u 1m 6.5u -1m 6.7u -20m 8.7u 20m)
vinp inp_source 0 pwl(0u 0.4 3.5u 0.4 3.501u 0.3995 5u 0.4005 6.5u 0.3995 6.7u 0.39 8.7u 0.41)
vinn inn_source 0 pwl(0u 0.4 3.5u 0.4 3.501u 0.4005 5u 0.3995 6.5u 0.4005 6.7u 0.41 8.7u 0.39)
xswp vinp vdda inp_source 0 sg13_hv_nmos w=10u l=0.45u ng=3
xswn vinn vdda inn_source 0 sg13_hv_nmos w=10u l=0.45u ng=3
xcdp vinp 0 cap_cmim w=65u l=65u
xcdn vinn 0 cap_cmim w=65u l=65u

* trim code: the engine's, or code 64 from 6.5 us
vforce force 0 pwl(0 0 6.5u 0 6.501u 1)
btf0 tf0 0 v = v(force) > 0.5 ? 0 : v(t0)
btf1 tf1 0 v = v(force) > 0.5 ? 0 : v(t1)
btf2 tf2 0 v = v(force) > 0.5 ? 0 : v(t2)
btf3 tf3 0 v = v(force) > 0.5 ? 0 : v(t3)
btf4 tf4 0 v = v(force) > 0.5 ? 0 : v(t4)
btf5 tf5 0 v = v(force) > 0.5 ? 0 : v(t5)
btf6 tf6 0 v = v(force) > 0.5 ? {vdd} : v(t6)

* logic buffers and level shifters into the core
xbpd pd_b pd vdd 0 sg13g2_buf_2
xbgo go_b go_f vdd 0 sg13g2_buf_2
xbt0 t0_b tf0 vdd 0 sg13g2_buf_2
xbt1 t1_b tf1 vdd 0 sg13g2_buf_2
xbt2 t2_b tf2 vdd 0 sg13g2_buf_2
xbt3 t3_b tf3 vdd 0 sg13g2_buf_2
xbt4 t4_b tf4 vdd 0 sg13g2_buf_2
xbt5 t5_b tf5 vdd 0 sg13g2_buf_2
xbt6 t6_b tf6 vdd 0 sg13g2_buf_2
xupd pd_b pd_h pd_hb vdd vdda 0 lsup
xugo go_b go_h go_hb vdd vdda 0 lsup
xut0 t0_b t0_h t0_hb vdd vdda 0 lsup
xut1 t1_b t1_h t1_hb vdd vdda 0 lsup
xut2 t2_b t2_h t2_hb vdd vdda 0 lsup
xut3 t3_b t3_h t3_hb vdd vdda 0 lsup
xut4 t4_b t4_h t4_hb vdd vdda 0 lsup
xut5 t5_b t5_h t5_hb vdd vdda 0 lsup
xut6 t6_b t6_h t6_hb vdd vdda 0 lsup

* core and its output shifters
xcore vinp vinn outp outn go_h pd_h ok_h t0_h t1_h t2_h t3_h t4_h t5_h t6_h
+ t0_hb t1_hb t2_hb t3_hb t4_hb t5_hb t6_hb vdda 0 core
xdp outp cmp_p vdd 0 lsdown
xdn outn cmp_n vdd 0 lsdown
xdk ok_h ok vdd 0 lsdown

* engine
xeng clk en rst_n ok cmp_p cmp_n pd go sample cal d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t0 t1 t2 t3 t4 t5 t6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ready cal_done vdd 0 engine

.save v(en) v(cal_done) v(free) v(force) v(ramp) v(cmp_p) v(cmp_n) v(vinp) v(vinn)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)

* Start from the supply ramp with no operating point, and hold the step to
* 0.5 ns, because a run that enters the enable-delay detector with a longer step
* stops (doc/notes/benches.md).
.tran 0.5n 8.7u 0 0.5n uic

.control
run

* write the trace for trim_post.py
set wr_singlescale
set wr_vecnames
wrdata trim_trace.txt v(en) v(cal_done) v(free) v(force) v(ramp) v(cmp_p) v(cmp_n) v(vinp) v(vinn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
