Engine harness: sar_engine through d_cosim with a behavioural analog stand-in

.options num_threads=1
.param offset=6m step=0.42m lsb=1.5625m
.include $ROOT/benches/engine.inc

* Supplies and stimuli
vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 50
vreset rst_source 0 pwl(0 0 0.3u 0 0.301u {vdd})
rreset rst_source rst_n 50
venable en_source 0 pwl(0 0 1.05u 0 1.051u {vdd})
renable en_source en 50
vinp vinp_source 0 pwl(0 0.4 6.300u 0.400000 6.301u 0.025391 7.300u 0.025391 7.301u 0.132422 8.300u 0.132422 8.301u 0.239453 9.300u 0.239453 9.301u 0.346484 10.300u 0.346484 10.301u 0.453516 11.300u 0.453516 11.301u 0.560547 12.300u 0.560547 12.301u 0.667578 13.300u 0.667578 13.301u 0.774609)
rinp vinp_source vinp 50
vinn vinn_source 0 pwl(0 0.4 6.300u 0.400000 6.301u 0.774609 7.300u 0.774609 7.301u 0.667578 8.300u 0.667578 8.301u 0.560547 9.300u 0.560547 9.301u 0.453516 10.300u 0.453516 10.301u 0.346484 11.300u 0.346484 11.301u 0.239453 12.300u 0.239453 12.301u 0.132422 13.300u 0.132422 13.301u 0.025391)
rinn vinn_source vinn 50
cinp vinp 0 1p
cinn vinn 0 1p

* Engine and its output buffers
xengine clk en rst_n ok cmp_p cmp_n pd go sample cal d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t0 t1 t2 t3 t4 t5 t6 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ready cal_done vdd 0 engine
xbuf_go go_b go vdd 0 sg13g2_buf_2
xbuf_cal cal_b cal vdd 0 sg13g2_buf_2
xbuf_sample sample_b sample vdd 0 sg13g2_buf_2
xbuf_d0 d0_b d0 vdd 0 sg13g2_buf_2
xbuf_d1 d1_b d1 vdd 0 sg13g2_buf_2
xbuf_d2 d2_b d2 vdd 0 sg13g2_buf_2
xbuf_d3 d3_b d3 vdd 0 sg13g2_buf_2
xbuf_d4 d4_b d4 vdd 0 sg13g2_buf_2
xbuf_d5 d5_b d5 vdd 0 sg13g2_buf_2
xbuf_d6 d6_b d6 vdd 0 sg13g2_buf_2
xbuf_d7 d7_b d7 vdd 0 sg13g2_buf_2
xbuf_d8 d8_b d8 vdd 0 sg13g2_buf_2
xbuf_d9 d9_b d9 vdd 0 sg13g2_buf_2
xbuf_t0 t0_b t0 vdd 0 sg13g2_buf_2
xbuf_t1 t1_b t1 vdd 0 sg13g2_buf_2
xbuf_t2 t2_b t2 vdd 0 sg13g2_buf_2
xbuf_t3 t3_b t3 vdd 0 sg13g2_buf_2
xbuf_t4 t4_b t4 vdd 0 sg13g2_buf_2
xbuf_t5 t5_b t5 vdd 0 sg13g2_buf_2
xbuf_t6 t6_b t6 vdd 0 sg13g2_buf_2
cload_go go_b 0 5f
cload_cal cal_b 0 5f
cload_sample sample_b 0 5f
cload_d0 d0_b 0 5f
cload_d1 d1_b 0 5f
cload_d2 d2_b 0 5f
cload_d3 d3_b 0 5f
cload_d4 d4_b 0 5f
cload_d5 d5_b 0 5f
cload_d6 d6_b 0 5f
cload_d7 d7_b 0 5f
cload_d8 d8_b 0 5f
cload_d9 d9_b 0 5f
cload_t0 t0_b 0 5f
cload_t1 t1_b 0 5f
cload_t2 t2_b 0 5f
cload_t3 t3_b 0 5f
cload_t4 t4_b 0 5f
cload_t5 t5_b 0 5f
cload_t6 t6_b 0 5f

* Bias stand-in: ok about 1 us after pd falls
bbias bias_drive 0 v = {vdd} - v(pd)
rbias bias_drive bias 100k
cbias bias 0 5p
.ic v(bias)=0
bok ok_drive 0 v = {vdd} * 0.5 * (1 + tanh((v(bias) - 0.86 * {vdd}) / 0.01))
rok ok_drive ok 1k
cok ok 0 50f

* Comparator stand-in
* A one-shot of about 50 ns starts when go rises and clears within 1 ns
* when it falls. The decision is latched when the one-shot ends, so the
* DAC word may move as soon as valid rises.
btimer 0 timer i = 20u * 0.5 * (1 + tanh((v(go_b) - {vdd} / 2) / 0.02)) * (2 - v(timer)) / 2
+ - v(timer) / 100 * 0.5 * (1 - tanh((v(go_b) - {vdd} / 2) / 0.02))
ctimer timer 0 1p
bdecision decision 0 v = (v(cal_b) > {vdd} / 2 ? 0 : v(vinp) - v(vinn) - ((1*v(d0_b) + 2*v(d1_b) + 4*v(d2_b) + 8*v(d3_b) + 16*v(d4_b) + 32*v(d5_b) + 64*v(d6_b) + 128*v(d7_b) + 256*v(d8_b) + 512*v(d9_b)) / {vdd} - 512) * lsb)
+ - offset - ((1*v(t0_b) + 2*v(t1_b) + 4*v(t2_b) + 8*v(t3_b) + 16*v(t4_b) + 32*v(t5_b) + 64*v(t6_b)) / {vdd} - 64) * step
btrim trim_word 0 v = (1*v(t0_b) + 2*v(t1_b) + 4*v(t2_b) + 8*v(t3_b) + 16*v(t4_b) + 32*v(t5_b) + 64*v(t6_b)) / {vdd}
adecide [decision] [above] standin_sense
.model standin_sense adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
.model standin_threshold adc_bridge in_low=0.787 in_high=0.787 rise_delay=100p fall_delay=100p
afire [timer] [armed] standin_threshold
alatch above armed null null decided decided_bar standin_latch
.model standin_latch d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=50p fall_delay=50p
aarmed armed armed_late standin_buffer
.model standin_buffer d_buffer rise_delay=200p fall_delay=50p
apass [armed_late decided] rail_p standin_and
anull [armed_late decided_bar] rail_n standin_and
.model standin_and d_and rise_delay=100p fall_delay=100p
adrive [rail_p rail_n] [cmp_p cmp_n] standin_drive
.model standin_drive dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
set num_threads=1
tran 0.5n 14.5u
set wr_singlescale
set wr_vecnames
wrdata adc_trace.txt v(en) v(sample) v(ready) v(cal_done) v(vinp) v(vinn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
meas tran trim_code find v(trim_word) at=14u

* Time ready and code around the conversion started at 7.5 us
meas tran start_edge when v(clk)={vdd/2} rise=8
meas tran ready_fall when v(ready)={vdd/2} fall=1
meas tran code_move when v(code0)={vdd/2} rise=1
meas tran ready_rise when v(ready)={vdd/2} rise=2
let ready_hold_ns = (ready_fall - start_edge) * 1e9
let code_setup_ns = (ready_rise - code_move) * 1e9
print ready_hold_ns code_setup_ns
.endc
.end
