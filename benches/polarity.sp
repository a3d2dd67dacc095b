* pipsar analog top: sign of the first decision for each input polarity
.include $ROOT/circuits/pipsar_analog.sp
.options num_threads=1

* supplies ramped from zero
vvdd vdd 0 pwl(0 0 50n {vdd})
vvdda vdda 0 pwl(0 0 50n {vdda})
vvref vref_source 0 0.8
rref vref_source vref 10
cref vref 0 100n ic=0.8

* engine outputs held by sources: MSB trial, trim code 64
* Two samples end at 2.0 and 3.0 us, each followed by one decision on go. The
* trim DAC settles about 1.8 us after power-up, so the first sample ends after it.
vpd pd 0 0
vcal cal 0 0
vsample sample 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 2.3u 0 2.301u {vdd} 3u {vdd} 3.001u 0)
vgo go 0 pwl(0 0 2.02u 0 2.021u {vdd} 2.3u {vdd} 2.301u 0 3.02u 0 3.021u {vdd})
vd9 d9 0 {vdd}
vd8 d8 0 0
vd7 d7 0 0
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vt6 t6 0 {vdd}
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* input: +0.2 V for the first sample, -0.2 V for the second
vinp inp_source 0 pwl(0 0.5 2.3u 0.5 2.4u 0.3)
vinn inn_source 0 pwl(0 0.3 2.3u 0.3 2.4u 0.5)
rinp inp_source vinp 50
rinn inn_source vinn 50

xadc vinp vinn vref sample cal go pd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t0 t1 t2 t3 t4 t5 t6
+ cmp_p cmp_n ok vdd vdda 0 pipsar_analog

.save v(cmp_p) v(cmp_n) v(ok)
.csparam vdd_rail={vdd}
.tran 0.5n 3.3u 0 0.5n uic

.control
run

* count wrong or missing decisions: positive input wants cmp_p, negative cmp_n
meas tran p1 find v(cmp_p) at=2.28u
meas tran n1 find v(cmp_n) at=2.28u
meas tran p2 find v(cmp_p) at=3.28u
meas tran n2 find v(cmp_n) at=3.28u
meas tran ok1 find v(ok) at=2u
let half = vdd_rail / 2
let polarity_errors = (p1 lt half) + (n1 gt half) + (p2 gt half) + (n2 lt half) + (ok1 lt half)
print polarity_errors
.endc
.end
