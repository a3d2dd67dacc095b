* pipsar bias
.subckt bias pd ok vbp vbc vcasn vdda vss

* power-down inverter
xpdi_p pdb pd vdda vdda sg13_hv_pmos w=1u l=0.45u $ logic, minimum length
xpdi_n pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u $ logic, minimum length

* zero-TC core
* The current is the source-gate voltage of xm1 over the rppd xr1. xm1 runs at the
* density where its source-gate voltage follows the small positive TC of rppd.
xr1 vdda ra vss rppd w=0.5u l=1200u $ 610 kohm, about 1.9 uA at tt
xm1 rb ra vdda vdda sg13_hv_pmos w=2u l=4u $ zero-TC density at 1.9 uA
xm2 rc rb ra ra sg13_hv_pmos w=4u l=1u $ follower, own well against body effect
xn1 rc rc vss vss sg13_hv_nmos w=2u l=4u $ long for mirror accuracy
xn2 rb rc vss vss sg13_hv_nmos w=2u l=4u $ matches xn1

* core loop compensation
* The loop through xm1 and the follower xm2 has its slow pole at ra, so rb
* carries the dominant pole.
xcc vdda rb cap_cmim w=14u l=14u $ 0.3 pF dominant pole

* start-up
* xsu_p holds su high while the core is off, so xsu_n pulls rb down and xm2
* conducts. Once the core runs, xsu_d drowns the pull-up.
xsu_p su sv vdda vdda sg13_hv_pmos w=0.5u l=4u $ a quarter of the supply-check current
xsu_d su rc vss vss sg13_hv_nmos w=2u l=4u $ core copy, drowns xsu_p
xsu_n rb su vss vss sg13_hv_nmos w=1u l=1u $ pulls rb down at start-up
xsu_pd su pd vss vss sg13_hv_nmos w=0.5u l=0.45u $ holds su low in power-down

* core power-down
xpd_a ra pdb vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ power-down switch
xpd_b rb pdb vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ power-down switch
xpd_c rc pd vss vss sg13_hv_nmos w=0.5u l=0.45u $ power-down switch

* wide-swing cascode master
xn3 vbp rc vss vss sg13_hv_nmos w=2u l=4u $ core copy into the master
xpm pm vbp vdda vdda sg13_hv_pmos w=2u l=4u $ core unit, 2 uA at vbp
xpc vbp vbc pm vdda sg13_hv_pmos w=4u l=1u $ cascode, wide for low Vds
xn4 vbc rc vss vss sg13_hv_nmos w=1u l=4u $ half a core copy
xpb vbc vbc vdda vdda sg13_hv_pmos w=0.5u l=12u $ long so vbc sits one Vdsat under the cascodes' need
xpd_p vbp pdb vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ power-down switch
xpd_q vbc pdb vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ power-down switch

* NMOS cascode bias
* selft=0 on every npn13G2: at microamperes self-heating is negligible, and the
* kit's thermal node stalls the transient at low current.
* vcasn sits two NMOS Vgs up, so every cascoded collector
* rests near one Vbe.
xcs_p cs1 vbp vdda vdda sg13_hv_pmos w=1u l=4u $ half a unit, 1 uA
xcs_c vcasn vbc cs1 vdda sg13_hv_pmos w=2u l=1u $ cascode at the source density
xcs_n vcasn vcasn cs2 vss sg13_hv_nmos w=4u l=1u $ wide, keeps vcasn low
xcs_q cs2 cs2 vss vss sg13_hv_nmos w=1u l=4u $ diode in place of an npn13G2, whose diode stalled the transient
xpd_n vcasn pd vss vss sg13_hv_nmos w=0.5u l=0.45u $ power-down switch

* output-current check
* ci rises once the cascoded copy of the core current beats 0.9 of the core current.
xoi_p oi1 vbp vdda vdda sg13_hv_pmos w=1u l=4u $ half a unit
xoi_c ci vbc oi1 vdda sg13_hv_pmos w=2u l=1u $ cascode at the source density
xoi_n ci rc vss vss sg13_hv_nmos w=0.9u l=4u $ 0.45 of the core current
xoi_pd ci pd vss vss sg13_hv_nmos w=0.5u l=0.45u $ holds ci low in power-down

* supply check
* xsv runs at the density of xm1, so cv rises once vdda exceeds
* Vsg * (1 + xrv / xr1), near 2.7 V, at every corner.
xsv sv sv vdda vdda sg13_hv_pmos w=2u l=4u $ density of xm1
xrv sv rv0 vss rppd w=0.5u l=1550u $ sets the threshold with xr1
xsw rv0 pdb vss vss sg13_hv_nmos w=1u l=0.45u $ cuts the check in power-down
xov_p cv sv vdda vdda sg13_hv_pmos w=1u l=4u $ half of the check current
xov_n cv rc vss vss sg13_hv_nmos w=1u l=4u $ half of the core current

* ok = ci and cv and not su and not pd
xci_p cib ci vdda vdda sg13_hv_pmos w=1u l=0.45u $ logic
xci_n cib ci vss vss sg13_hv_nmos w=0.5u l=0.45u $ logic
xcv_p cvb cv vdda vdda sg13_hv_pmos w=1u l=0.45u $ logic
xcv_n cvb cv vss vss sg13_hv_nmos w=0.5u l=0.45u $ logic
xok_p1 ok1 cib vdda vdda sg13_hv_pmos w=2u l=0.45u $ NOR4 pull-up, doubled for the series stack
xok_p2 ok2 cvb ok1 vdda sg13_hv_pmos w=2u l=0.45u $ NOR4 pull-up, doubled for the series stack
xok_p3 ok3 su ok2 vdda sg13_hv_pmos w=2u l=0.45u $ NOR4 pull-up, doubled for the series stack
xok_p4 ok pd ok3 vdda sg13_hv_pmos w=2u l=0.45u $ NOR4 pull-up, doubled for the series stack
xok_n1 ok cib vss vss sg13_hv_nmos w=0.5u l=0.45u $ NOR4 pull-down
xok_n2 ok cvb vss vss sg13_hv_nmos w=0.5u l=0.45u $ NOR4 pull-down
xok_n3 ok su vss vss sg13_hv_nmos w=0.5u l=0.45u $ NOR4 pull-down
xok_n4 ok pd vss vss sg13_hv_nmos w=0.5u l=0.45u $ NOR4 pull-down
.ends bias
