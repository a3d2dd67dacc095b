* pipsar trim search while vdda ramps up slowly
.include $ROOT/benches/engine.inc
.options num_threads=1

* supplies: vdda rises over 10 us with en high and clk running
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda 0 pwl(0 0 10u {vdda})

* reset, enable and thirteen clk edges
* The clock stops after 12.5 us, once ok has passed its synchronizer at every
* corner, so no conversion follows the search. From 14 us the comparator's en
* comes from a steady 120 ns pulse train instead of the engine.
vrst rst_n 0 pwl(0 0 0.05u 0 0.051u {vdd})
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd})
vclk clk 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.75u {vdd} 0.751u 0 1.5u 0 1.501u {vdd} 1.75u {vdd} 1.751u 0
+ 2.5u 0 2.501u {vdd} 2.75u {vdd} 2.751u 0 3.5u 0 3.501u {vdd} 3.75u {vdd} 3.751u 0 4.5u 0
+ 4.501u {vdd} 4.75u {vdd} 4.751u 0 5.5u 0 5.501u {vdd} 5.75u {vdd} 5.751u 0 6.5u 0 6.501u {vdd}
+ 6.75u {vdd} 6.751u 0 7.5u 0 7.501u {vdd} 7.75u {vdd} 7.751u 0 8.5u 0 8.501u {vdd} 8.75u {vdd}
+ 8.751u 0 9.5u 0 9.501u {vdd} 9.75u {vdd} 9.751u 0 10.5u 0 10.501u {vdd} 10.75u {vdd} 10.751u 0
+ 11.5u 0 11.501u {vdd} 11.75u {vdd} 11.751u 0 12.5u 0 12.501u {vdd} 12.75u {vdd} 12.751u 0)
vfree free 0 pwl(0 0 14u 0 14.001u 1)
vstrobe strobe 0 pulse(0 {vdd} 14u 0.1n 0.1n 100n 120n)
bgo go_f 0 v = v(free) > 0.5 ? v(strobe) : v(go)

* input: both sides at vcm through the top-plate switches during the search,
* then slow ramps of the difference at the found code
vramp ramp 0 pwl(0u 0m 14u 0m 14.001u -1m 15.5u 1m 17u -1m)
vinp inp_source 0 pwl(0u 0.4 14u 0.4 14.001u 0.3995 15.5u 0.4005 17u 0.3995)
vinn inn_source 0 pwl(0u 0.4 14u 0.4 14.001u 0.4005 15.5u 0.3995 17u 0.4005)
xswp vinp vdda inp_source 0 sg13_hv_nmos w=10u l=0.45u ng=3
xswn vinn vdda inn_source 0 sg13_hv_nmos w=10u l=0.45u ng=3
xcdp vinp 0 cap_cmim w=65u l=65u
xcdn vinn 0 cap_cmim w=65u l=65u

* logic buffers and level shifters into the core
xbpd pd_b pd vdd 0 sg13g2_buf_2
xbgo go_b go_f vdd 0 sg13g2_buf_2
xbt0 t0_b t0 vdd 0 sg13g2_buf_2
xbt1 t1_b t1 vdd 0 sg13g2_buf_2
xbt2 t2_b t2 vdd 0 sg13g2_buf_2
xbt3 t3_b t3 vdd 0 sg13g2_buf_2
xbt4 t4_b t4 vdd 0 sg13g2_buf_2
xbt5 t5_b t5 vdd 0 sg13g2_buf_2
xbt6 t6_b t6 vdd 0 sg13g2_buf_2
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

.save v(en) v(cal) v(cal_done) v(ok) v(vdda) v(free) v(ramp) v(cmp_p) v(cmp_n) v(vinp) v(vinn)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)

* Start from zero with no operating point, and hold the step to 2 ns, because
* a run that enters the enable-delay detector with a 5 ns step stops
* (doc/notes/benches.md).
.tran 0.5n 17u 0 2n uic

.control
run

* write the trace for trim_post.py
set wr_singlescale
set wr_vecnames
wrdata trim_ramp_trace.txt v(en) v(cal) v(cal_done) v(ok) v(vdda) v(free) v(ramp) v(cmp_p) v(cmp_n) v(vinp) v(vinn) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
