lsup check: delay, static current, rest state
.options num_threads=1

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vsense vdda vdda_ls 0

* input through the engine's buffer
vin src 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
rin src a_in 1k
xbuf a a_in vdd 0 sg13g2_buf_2
xdut a y yb vdd vdda_ls 0 lsup
xload y ly vdda 0 lsload
xloadb yb lyb vdda 0 lsload

* rest with vdd absent while vdda ramps up
vramp vdda_ramp 0 pwl(0 0 200n 0 1.2u {vdda})
xbufr ar 0 0 0 sg13g2_buf_2
xrest ar yr ybr 0 vdda_ramp 0 lsup
xloadr yr lyr vdda_ramp 0 lsload

* rest after vdd falls with the input low and y low
vfall vdd_fall 0 pwl(0 {vdd} 1u {vdd} 2u 0)
xbuff af 0 vdd_fall 0 sg13g2_buf_2
xfall af yf ybf vdd_fall vdda 0 lsup
xloadf yf lyf vdda 0 lsload

.subckt lsload in out vdda vss
xp out in vdda vdda sg13_hv_pmos w=1u l=0.4u
xn out in vss vss sg13_hv_nmos w=0.5u l=0.45u
xw in vss cparasitic c=10f
.ends

* DC rest with vdd absent, started from y low
vnovdd novdd 0 0
xbufd ad 0 novdd 0 sg13g2_buf_2
xdc ad yd ybd novdd vdda 0 lsup
.nodeset v(xdc.n)=0 v(xdc.nb)={vdda}

.control
op
let rest_dc = v(yd)
echo "rest_dc_v = $&rest_dc"
save a y i(vsense) yr yf vdd vdda
tran 0.5n 6u

* delays
let half = v(vdd)[0]/2
let halfa = v(vdda)[0]/2
meas tran t_in_rise when v(a)=$&half rise=1
meas tran t_y_rise when v(y)=$&halfa rise=1
meas tran t_in_fall when v(a)=$&half fall=1
meas tran t_y_fall when v(y)=$&halfa fall=1
let delay_rise = (t_y_rise - t_in_rise)*1e9
let delay_fall = (t_y_fall - t_in_fall)*1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"

* static current in both states
meas tran i_high avg i(vsense) from=50n to=59n
meas tran i_low avg i(vsense) from=150n to=1u
let high_na = abs(i_high)*1e9
let low_na = abs(i_low)*1e9
echo "static_high_na = $&high_na"
echo "static_low_na = $&low_na"

* rest states
meas tran fall_start_v find v(yf) at=0.9u
meas tran rest_fall_v find v(yf) at=6u
meas tran rest_ramp_v find v(yr) at=6u
.endc
.end
