lsdown check: delay and static current
.options num_threads=1

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vsense vdd vdd_ls 0

* vdda-level input from an sg13_hv inverter, as the core drives it
vin src 0 pwl(0 {vdda} 20n {vdda} 20.2n 0 60n 0 60.2n {vdda})
rin src a_in 1k
xdrvp a a_in vdda vdda sg13_hv_pmos w=1u l=0.4u
xdrvn a a_in 0 0 sg13_hv_nmos w=0.5u l=0.45u
xdut a y vdd_ls 0 lsdown

* engine input load
xload yl y vdd 0 sg13g2_buf_2
xwire y 0 cparasitic c=10f

.control
save a y i(vsense) vdd vdda
tran 0.1n 120n

* delays
let half = v(vdd)[0]/2
let halfa = v(vdda)[0]/2
meas tran t_in_rise when v(a)=$&halfa rise=1
meas tran t_y_rise when v(y)=$&half rise=1
meas tran t_in_fall when v(a)=$&halfa fall=1
meas tran t_y_fall when v(y)=$&half fall=1
let delay_rise = (t_y_rise - t_in_rise)*1e9
let delay_fall = (t_y_fall - t_in_fall)*1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"

* static current from vdd in both states
meas tran i_high avg i(vsense) from=90n to=119n
meas tran i_low avg i(vsense) from=50n to=59n
let high_na = abs(i_high)*1e9
let low_na = abs(i_low)*1e9
echo "static_high_na = $&high_na"
echo "static_low_na = $&low_na"
.endc
.end
