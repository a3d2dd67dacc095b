* pipsar mid-scale code under a 10 MHz square ripple on vdda
.include $ROOT/circuits/pipsar_analog.sp
.include $ROOT/benches/engine.inc
.options num_threads=1

* supplies ramped from zero, vdda with a gated 20 mVpp square ripple at three phases
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda_quiet 0 pwl(0 0 50n {vdda})
vsquare0 square0 0 pulse(-1 1 0 2n 2n 48n 100n)
vsquare1 square1 0 pulse(-1 1 33.3n 2n 2n 48n 100n)
vsquare2 square2 0 pulse(-1 1 66.7n 2n 2n 48n 100n)
* Each window opens 70 ns before the clk edge that starts its conversion, and
* closes after ready, which comes 0.74 to 0.85 us after that edge on the drawn core.
vwindow0 window0 0 pwl(0 0 7.93u 0 7.932u 1 8.93u 1 8.932u 0)
vwindow1 window1 0 pwl(0 0 8.93u 0 8.932u 1 9.93u 1 9.932u 0)
vwindow2 window2 0 pwl(0 0 9.93u 0 9.932u 1 11u 1)
bripple vdda vdda_quiet v = 0.01*(v(square0)*v(window0) + v(square1)*v(window1) + v(square2)*v(window2))
vvref vref_source 0 0.8
rref vref_source vref 10
cref vref 0 100n ic=0.8

* reset, enable and conversion clock
vrst rst_n 0 pwl(0 0 0.1u 0 0.101u {vdd})
ven en 0 pwl(0 0 0.5u 0 0.501u {vdd})
vclk clk 0 pulse(0 {vdd} 0 1n 1n 499n 1u)

* input at the centre of code 512
vinp inp_source 0 0.40039
vinn inn_source 0 0.39961
rinp inp_source vinp 50
rinn inn_source vinn 50

* converter and engine
xadc vinp vinn vref sample cal go pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t0 t1 t2 t3 t4 t5 t6
+ cmp_p cmp_n ok vdd vdda 0 pipsar_analog
xeng clk en rst_n ok cmp_p cmp_n pd go sample cal d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t0 t1 t2 t3 t4 t5 t6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ready cal_done vdd 0 engine

.save v(en) v(sample) v(ready) v(cal_done) v(window0) v(window1) v(window2)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

* Start from the supply ramp with no operating point, because the operating
* point fails at ss_cold and ff_hot, and hold the step to 2 ns, because a run
* that enters the enable-delay detector with a 5 ns step stops (doc/notes/benches.md).
.tran 0.5n 10.95u 0 2n uic

.control
run

* write the trace for ripple_post.py
set wr_singlescale
set wr_vecnames
wrdata ripple_trace.txt v(en) v(sample) v(ready) v(cal_done) v(window0) v(window1) v(window2) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
