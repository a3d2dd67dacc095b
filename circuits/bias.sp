* pipsar bias
.subckt bias pd ok vbp vbc vcasn vdda vss

* power-down inverter
xpdi_p pdb pd vdda vdda sg13_hv_pmos w=1u l=0.45u
xpdi_n pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u

* zero-TC core
* The current is the source-gate voltage of xm1 over the rppd xr1. xm1 runs at the
* density where its source-gate voltage follows the small positive TC of rppd.
xr1 vdda ra vss rppd w=0.5u l=1200u
xm1 rb ra vdda vdda sg13_hv_pmos w=2u l=4u
xm2 rc rb ra ra sg13_hv_pmos w=4u l=1u
xn1 rc rc vss vss sg13_hv_nmos w=2u l=4u
xn2 rb rc vss vss sg13_hv_nmos w=2u l=4u

* core loop compensation
* The loop through xm1 and the follower xm2 has its slow pole at ra, so rb
* carries the dominant pole.
xcc vdda rb cap_cmim w=14u l=14u

* start-up
* xsu_p holds su high while the core is off, so xsu_n pulls rb down and xm2
* conducts. Once the core runs, xsu_d drowns the pull-up.
xsu_p su sv vdda vdda sg13_hv_pmos w=0.5u l=4u
xsu_d su rc vss vss sg13_hv_nmos w=2u l=4u
xsu_n rb su vss vss sg13_hv_nmos w=1u l=1u
xsu_pd su pd vss vss sg13_hv_nmos w=0.5u l=0.45u

* core power-down
xpd_a ra pdb vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xpd_b rb pdb vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xpd_c rc pd vss vss sg13_hv_nmos w=0.5u l=0.45u

* wide-swing cascode master
xn3 vbp rc vss vss sg13_hv_nmos w=2u l=4u
xpm pm vbp vdda vdda sg13_hv_pmos w=2u l=4u
xpc vbp vbc pm vdda sg13_hv_pmos w=4u l=1u
xn4 vbc rc vss vss sg13_hv_nmos w=1u l=4u
xpb vbc vbc vdda vdda sg13_hv_pmos w=0.5u l=12u
xpd_p vbp pdb vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xpd_q vbc pdb vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* NMOS cascode bias
* selft=0 on every npn13G2: at microamperes self-heating is negligible, and the
* kit's thermal node stalls the transient at low current.
* vcasn sits one npn13G2 Vbe plus one NMOS Vgs up, so every cascoded collector
* rests near one Vbe.
xcs_p cs1 vbp vdda vdda sg13_hv_pmos w=1u l=4u
xcs_c vcasn vbc cs1 vdda sg13_hv_pmos w=2u l=1u
xcs_n vcasn vcasn cs2 vss sg13_hv_nmos w=4u l=1u
xcs_q cs2 cs2 vss vss npn13G2 Nx=1 selft=0
xpd_n vcasn pd vss vss sg13_hv_nmos w=0.5u l=0.45u

* output-current check
* ci rises once the cascoded copy of the core current beats 0.9 of the core current.
xoi_p oi1 vbp vdda vdda sg13_hv_pmos w=1u l=4u
xoi_c ci vbc oi1 vdda sg13_hv_pmos w=2u l=1u
xoi_n ci rc vss vss sg13_hv_nmos w=0.9u l=4u
xoi_pd ci pd vss vss sg13_hv_nmos w=0.5u l=0.45u

* supply check
* xsv runs at the density of xm1, so cv rises once vdda exceeds
* Vsg * (1 + xrv / xr1), near 2.7 V, at every corner.
xsv sv sv vdda vdda sg13_hv_pmos w=2u l=4u
xrv sv rv0 vss rppd w=0.5u l=1550u
xsw rv0 pdb vss vss sg13_hv_nmos w=1u l=0.45u
xov_p cv sv vdda vdda sg13_hv_pmos w=1u l=4u
xov_n cv rc vss vss sg13_hv_nmos w=1u l=4u

* ok = ci and cv and not su and not pd
xci_p cib ci vdda vdda sg13_hv_pmos w=1u l=0.45u
xci_n cib ci vss vss sg13_hv_nmos w=0.5u l=0.45u
xcv_p cvb cv vdda vdda sg13_hv_pmos w=1u l=0.45u
xcv_n cvb cv vss vss sg13_hv_nmos w=0.5u l=0.45u
xok_p1 ok1 cib vdda vdda sg13_hv_pmos w=2u l=0.45u
xok_p2 ok2 cvb ok1 vdda sg13_hv_pmos w=2u l=0.45u
xok_p3 ok3 su ok2 vdda sg13_hv_pmos w=2u l=0.45u
xok_p4 ok pd ok3 vdda sg13_hv_pmos w=2u l=0.45u
xok_n1 ok cib vss vss sg13_hv_nmos w=0.5u l=0.45u
xok_n2 ok cvb vss vss sg13_hv_nmos w=0.5u l=0.45u
xok_n3 ok su vss vss sg13_hv_nmos w=0.5u l=0.45u
xok_n4 ok pd vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends bias
