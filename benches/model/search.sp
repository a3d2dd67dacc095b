* engine's trim search on the transistor core
.include @header@
.include @netlist@
.include @stdcells@
.include @engine@

* core first, so it takes the same mismatch draws as in the other runs
xcore vinp vinn outp outn go_h pd_h ok_h t0_h t1_h t2_h t3_h t4_h t5_h t6_h
+ t0_hb t1_hb t2_hb t3_hb t4_hb t5_hb t6_hb vdda 0 core

* supplies, ramped from zero
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda 0 pwl(0 0 50n {vdda})

* reset, enable and clk
* clk runs at 2 MHz to shorten the wait for two edges after ok. The search
* itself is timed by valid.
vrst rst_n 0 pwl(0 0 0.05u 0 0.051u {vdd})
ven en 0 pwl(0 0 0.1u 0 0.101u {vdd})
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.25u 0.5u)

* both inputs at vcm through the top-plate switches, loaded by the cdac
vcm cm 0 0.4
xswp vinp vdda cm 0 sg13_hv_nmos w=10u l=0.45u ng=3
xswn vinn vdda cm 0 sg13_hv_nmos w=10u l=0.45u ng=3
xcdp vinp 0 cap_cmim w=65u l=65u
xcdn vinn 0 cap_cmim w=65u l=65u

* logic buffers and level shifters into the core
xbpd pd_b pd vdd 0 sg13g2_buf_2
xbgo go_b go vdd 0 sg13g2_buf_2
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
xdp outp cmp_p vdd 0 lsdown
xdn outn cmp_n vdd 0 lsdown
xdk ok_h ok vdd 0 lsdown

xeng clk en rst_n ok cmp_p cmp_n pd go sample cal d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t0 t1 t2 t3 t4 t5 t6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ready cal_done vdd 0 engine

* Start from the supply ramp with no operating point and hold the step to
* 0.5 ns, because longer steps stop at decisions (doc/notes/benches.md).
* The search ends within 3.5 us at every corner, and the run stops at cal_done.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(cal_done) v(cmp_p) v(cmp_n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
stop when v(cal_done) > @half@
tran 0.5n 4u 0 0.5n uic
wrdata search_trace.txt v(en) v(cal_done) v(cmp_p) v(cmp_n) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
