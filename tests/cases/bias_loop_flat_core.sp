* drawn core, flat, cut down to the bias loop
.subckt core vinp vinn outp outn en pd ok t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b vdda vss
X10 xbias_rb xbias_ra vdda vdda sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X11 xbias_rc xbias_rb xbias_ra xbias_ra sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X12 xbias_rc xbias_rc vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X13 xbias_rb xbias_rc vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X14 xbias_ra xbias_rb xbias_rc vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=1u l=1u pre_layout=0
Cw1 xbias_rb vss 1.2e-15
.ends core
