* pipsar analog top
.include core.sp
.include cdac.sp
.include lsup.sp
.include lsdown.sp

.subckt pipsar_analog vinp vinn vref sample cal go pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t0 t1 t2 t3 t4 t5 t6 cmp_p cmp_n ok vdd vdda vss

* shift engine outputs to vdda
xbuf_sample sample_buf sample vdd vss sg13g2_buf_2
xls_sample sample_buf sample_h sample_hb vdd vdda vss lsup
xbuf_cal cal_buf cal vdd vss sg13g2_buf_2
xls_cal cal_buf cal_h cal_hb vdd vdda vss lsup
xbuf_go go_buf go vdd vss sg13g2_buf_2
xls_go go_buf go_h go_hb vdd vdda vss lsup
xbuf_pd pd_buf pd vdd vss sg13g2_buf_2
xls_pd pd_buf pd_h pd_hb vdd vdda vss lsup
xbuf_d0 d0_buf d0 vdd vss sg13g2_buf_2
xls_d0 d0_buf d0_h d0_hb vdd vdda vss lsup
xbuf_d1 d1_buf d1 vdd vss sg13g2_buf_2
xls_d1 d1_buf d1_h d1_hb vdd vdda vss lsup
xbuf_d2 d2_buf d2 vdd vss sg13g2_buf_2
xls_d2 d2_buf d2_h d2_hb vdd vdda vss lsup
xbuf_d3 d3_buf d3 vdd vss sg13g2_buf_2
xls_d3 d3_buf d3_h d3_hb vdd vdda vss lsup
xbuf_d4 d4_buf d4 vdd vss sg13g2_buf_2
xls_d4 d4_buf d4_h d4_hb vdd vdda vss lsup
xbuf_d5 d5_buf d5 vdd vss sg13g2_buf_2
xls_d5 d5_buf d5_h d5_hb vdd vdda vss lsup
xbuf_d6 d6_buf d6 vdd vss sg13g2_buf_2
xls_d6 d6_buf d6_h d6_hb vdd vdda vss lsup
xbuf_d7 d7_buf d7 vdd vss sg13g2_buf_2
xls_d7 d7_buf d7_h d7_hb vdd vdda vss lsup
xbuf_d8 d8_buf d8 vdd vss sg13g2_buf_2
xls_d8 d8_buf d8_h d8_hb vdd vdda vss lsup
xbuf_d9 d9_buf d9 vdd vss sg13g2_buf_2
xls_d9 d9_buf d9_h d9_hb vdd vdda vss lsup
xbuf_t0 t0_buf t0 vdd vss sg13g2_buf_2
xls_t0 t0_buf t0_h t0_hb vdd vdda vss lsup
xbuf_t1 t1_buf t1 vdd vss sg13g2_buf_2
xls_t1 t1_buf t1_h t1_hb vdd vdda vss lsup
xbuf_t2 t2_buf t2 vdd vss sg13g2_buf_2
xls_t2 t2_buf t2_h t2_hb vdd vdda vss lsup
xbuf_t3 t3_buf t3 vdd vss sg13g2_buf_2
xls_t3 t3_buf t3_h t3_hb vdd vdda vss lsup
xbuf_t4 t4_buf t4 vdd vss sg13g2_buf_2
xls_t4 t4_buf t4_h t4_hb vdd vdda vss lsup
xbuf_t5 t5_buf t5 vdd vss sg13g2_buf_2
xls_t5 t5_buf t5_h t5_hb vdd vdda vss lsup
xbuf_t6 t6_buf t6 vdd vss sg13g2_buf_2
xls_t6 t6_buf t6_h t6_hb vdd vdda vss lsup

* load the long lines
xw_sample sample_h vss cparasitic c=40f
xw_cal cal_h vss cparasitic c=40f
xw_go go_h vss cparasitic c=30f
xw_d0 d0_h vss cparasitic c=25f
xw_d1 d1_h vss cparasitic c=25f
xw_d2 d2_h vss cparasitic c=25f
xw_d3 d3_h vss cparasitic c=25f
xw_d4 d4_h vss cparasitic c=25f
xw_d5 d5_h vss cparasitic c=25f
xw_d6 d6_h vss cparasitic c=25f
xw_d7 d7_h vss cparasitic c=25f
xw_d8 d8_h vss cparasitic c=25f
xw_d9 d9_h vss cparasitic c=25f
xw_t0 t0_h vss cparasitic c=20f
xw_t1 t1_h vss cparasitic c=20f
xw_t2 t2_h vss cparasitic c=20f
xw_t3 t3_h vss cparasitic c=20f
xw_t4 t4_h vss cparasitic c=20f
xw_t5 t5_h vss cparasitic c=20f
xw_t6 t6_h vss cparasitic c=20f

* sample and convert
xcdac vinp vinn vref topp topn sample_h cal_h d0_h d1_h d2_h d3_h d4_h d5_h d6_h d7_h d8_h d9_h vdda vss cdac
xw_topp topp vss cparasitic c=50f
xw_topn topn vss cparasitic c=50f

* compare, vinp on topn
xcore topn topp outp outn go_h pd_h ok_h t0_h t1_h t2_h t3_h t4_h t5_h t6_h
+ t0_hb t1_hb t2_hb t3_hb t4_hb t5_hb t6_hb vdda vss core

* shift results to vdd
xld_p outp cmp_p vdd vss lsdown
xld_n outn cmp_n vdd vss lsdown
xld_ok ok_h ok vdd vss lsdown

.ends pipsar_analog
