* SAR engine through d_cosim
.subckt engine clk en rst_n ok cmp_p cmp_n pd go sample cal
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ t0 t1 t2 t3 t4 t5 t6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ ready cal_done vdd vss

* Sense the inputs at half the core rail
asense [%vd(clk vss) %vd(en vss) %vd(rst_n vss) %vd(ok vss) %vd(cmp_p vss) %vd(cmp_n vss)]
+ [clk_d en_d rst_n_d ok_d cmp_p_d cmp_n_d] engine_sense
.model engine_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p

* Run the RTL in Icarus
* The output delay stands for a flop's clock to output plus one gate.
aengine [clk_d en_d rst_n_d ok_d cmp_p_d cmp_n_d]
+ [pd_d go_d sample_d cal_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d ready_d cal_done_d] engine_rtl
.model engine_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/engine/sar_engine.vvp"] delay=150p

* Drive the outputs between vss and vdd
adrive [pd_d go_d sample_d cal_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+ t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d ready_d cal_done_d]
+ [%vd(pd vss) %vd(go vss) %vd(sample vss) %vd(cal vss) %vd(d9 vss) %vd(d8 vss) %vd(d7 vss) %vd(d6 vss) %vd(d5 vss) %vd(d4 vss) %vd(d3 vss) %vd(d2 vss) %vd(d1 vss) %vd(d0 vss)
+ %vd(t6 vss) %vd(t5 vss) %vd(t4 vss) %vd(t3 vss) %vd(t2 vss) %vd(t1 vss) %vd(t0 vss)
+ %vd(code9 vss) %vd(code8 vss) %vd(code7 vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(ready vss) %vd(cal_done vss)] engine_drive
.model engine_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=70p t_fall=70p
.ends engine
