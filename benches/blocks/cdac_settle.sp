cdac check: MSB settling, transfer sign, switch sequence
.options num_threads=1

* supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}
vsensea vdda vdda_dac 0

* reference behind 10 ohm with 100 nF
vref refsrc 0 0.8
rref refsrc refdec 10
cref refdec 0 100n
vsenser refdec ref 0

* inputs through 50 ohm, vdiff = +0.3 V, stepped by +0.2 V while cal is high
vinp inpsrc 0 pwl(0 0.55 520n 0.55 600n 0.65)
vinn innsrc 0 pwl(0 0.25 520n 0.25 600n 0.15)
rinp inpsrc inp 50
rinn innsrc inn 50
vsensei inp inp_dac 0

* engine outputs through buffers and level shifters
.subckt driven src y vdd vdda vss
rsrc src a 1k
xbuf ab a vdd vss sg13g2_buf_2
xls ab y yb vdd vdda vss lsup
.ends
vsample s_sample 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 650n 0 650.1n {vdd})
vcal s_cal 0 pwl(0 0 500n 0 500.1n {vdd} 620n {vdd} 620.1n 0)
vd9 s_d9 0 {vdd}
vd8 s_d8 0 0
vd7 s_d7 0 pwl(0 0 200n 0 200.1n {vdd})
vd6 s_d6 0 pwl(0 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0)
vd5 s_d5 0 pwl(0 0 400n 0 400.1n {vdd})
vd4 s_d4 0 pwl(0 0 400n 0 400.1n {vdd})
vd3 s_d3 0 pwl(0 0 400n 0 400.1n {vdd})
vd2 s_d2 0 pwl(0 0 400n 0 400.1n {vdd})
vd1 s_d1 0 pwl(0 0 400n 0 400.1n {vdd})
vd0 s_d0 0 pwl(0 0 300n 0 300.1n {vdd})
xlsample s_sample sample vdd vdda 0 driven
xlcal s_cal cal vdd vdda 0 driven
xld9 s_d9 d9 vdd vdda 0 driven
xld8 s_d8 d8 vdd vdda 0 driven
xld7 s_d7 d7 vdd vdda 0 driven
xld6 s_d6 d6 vdd vdda 0 driven
xld5 s_d5 d5 vdd vdda 0 driven
xld4 s_d4 d4 vdd vdda 0 driven
xld3 s_d3 d3 vdd vdda 0 driven
xld2 s_d2 d2 vdd vdda 0 driven
xld1 s_d1 d1 vdd vdda 0 driven
xld0 s_d0 d0 vdd vdda 0 driven

* device under test
xdut inp_dac inn ref topp topn sample cal d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vdda_dac 0 cdac

* comparator input pair as load, with top-plate wiring
xloadp vdda topn vdda vdda sg13_hv_pmos w=20u l=1u
xloadn vdda topp vdda vdda sg13_hv_pmos w=20u l=1u
xwirep topp 0 cparasitic c=50f
xwiren topn 0 cparasitic c=50f

.control
save topp topn ref sample xdut.topg xdut.ing xdut.hi9 xdut.lo9 xdut.lo8 xdut.dum xdut.vcm xdut.bp9 xdut.bp8 xdut.bn9 xdut.bn8 i(vsensea) i(vsenser) i(vsensei) vdda
tran 0.1n 700n
let vt = v(topp) - v(topn)
let cm = (v(topp) + v(topn))/2 - v(ref)/2
let va = v(vdda)[0]
let half = va/2

* transfer at D = 704, 705, 703
meas tran v704 find vt at=295n
meas tran v705 find vt at=395n
meas tran v703 find vt at=495n
let lsb_gain = (v705 - v703)/2/1.5625e-3
let t704 = v704*1e3
let t705 = v705*1e3
let t703 = v703*1e3
echo "top_704_mv = $&t704"
echo "top_705_mv = $&t705"
echo "top_703_mv = $&t703"
echo "attenuation = $&lsb_gain"

* MSB settling to half an LSB at the top plates
meas tran vmsb find vt at=195n
let err = abs(vt - vmsb)
let limit = 0.5*1.5625e-3*lsb_gain
meas tran t_sample_fall when v(sample)=$&half fall=1
meas tran t_drive when v(xdut.hi9)=$&half rise=1
meas tran t_settled when err=$&limit fall=last from=100n to=195n
let settle_ns = (t_settled - t_sample_fall)*1e9
let settle_drive_ns = (t_settled - t_drive)*1e9
let msb_v = vmsb
echo "msb_top_v = $&msb_v"
echo "settle_ns = $&settle_ns"
echo "settle_from_drive_ns = $&settle_drive_ns"

* top-plate common mode against vref/2 while converting
meas tran cm_max max cm from=150n to=495n
meas tran cm_min min cm from=150n to=495n
let cm_max_mv = cm_max*1e3
let cm_min_mv = cm_min*1e3
echo "cm_max_mv = $&cm_max_mv"
echo "cm_min_mv = $&cm_min_mv"

* sampling sequence at the falling edge
let lo = 0.1*va
let hi = 0.9*va
meas tran t_top_off when v(xdut.topg)=$&lo fall=1
meas tran t_in_start when v(xdut.ing)=$&hi fall=1
meas tran t_top_half when v(xdut.topg)=$&half fall=1
meas tran t_in_half when v(xdut.ing)=$&half fall=1
meas tran t_in_off when v(xdut.ing)=0.3 fall=1
meas tran t_hi9_on when v(xdut.hi9)=0.3 rise=1
meas tran t_lo8_on when v(xdut.lo8)=0.3 rise=1
meas tran t_dum_on when v(xdut.dum)=0.3 rise=1
let gap_strict = (t_in_start - t_top_off)*1e9
let gap_half = (t_in_half - t_top_half)*1e9
let bbm_hi9 = (t_hi9_on - t_in_off)*1e9
let bbm_lo8 = (t_lo8_on - t_in_off)*1e9
let bbm_dum = (t_dum_on - t_in_off)*1e9
let sequence = (t_hi9_on - t_sample_fall)*1e9
echo "top_to_input_ns = $&gap_strict"
echo "top_to_input_half_ns = $&gap_half"
echo "input_to_hi9_ns = $&bbm_hi9"
echo "input_to_lo8_ns = $&bbm_lo8"
echo "input_to_dummy_ns = $&bbm_dum"
echo "sample_to_drive_ns = $&sequence"

* drive released before the input switches close at the rising edge
meas tran t_hi9_off when v(xdut.hi9)=0.3 fall=last
meas tran t_in_on when v(xdut.ing)=0.3 rise=last
let release = (t_in_on - t_hi9_off)*1e9
echo "hi9_to_input_ns = $&release"

* parked plates while cal is high
meas tran cal_top find vt at=600n
meas tran cal_bp9 find v(xdut.bp9) at=600n
meas tran cal_bp8 find v(xdut.bp8) at=600n
meas tran cal_bn9 find v(xdut.bn9) at=600n
meas tran cal_bn8 find v(xdut.bn8) at=600n
let cal_top_mv = cal_top*1e3
echo "cal_top_mv = $&cal_top_mv"

* static currents while converting, input current while cal is high
meas tran i_vref avg i(vsenser) from=450n to=495n
meas tran i_vdda avg i(vsensea) from=450n to=495n
meas tran i_input avg i(vsensei) from=530n to=600n
let vref_ua = abs(i_vref)*1e6
let vdda_na = abs(i_vdda)*1e9
let input_na = abs(i_input)*1e9
echo "vref_static_ua = $&vref_ua"
echo "vdda_static_na = $&vdda_na"
echo "input_cal_na = $&input_na"
.endc
.end
