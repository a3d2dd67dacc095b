* lsdown: vdda to 1.2 V level shifter

.subckt lsdown a y vdd vss

* invert on thick oxide, input up to vdda
xinhp ab a vdd vdd sg13_hv_pmos w=1u l=0.4u
xinhn ab a vss vss sg13_hv_nmos w=0.5u l=0.45u

* restore polarity on thin oxide
xoutp y ab vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xoutn y ab vss vss sg13_lv_nmos w=0.74u l=0.13u

.ends lsdown
