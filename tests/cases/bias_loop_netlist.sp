* bias core loop, cut down from the bias subcircuit
.subckt bias pd ok vbp vbc vcasn vdda vss
xr1 vdda ra vss rppd w=0.5u l=1200u $ 610 kohm, about 1.9 uA at tt
xm1 rb ra vdda vdda sg13_hv_pmos w=2u l=4u $ zero-TC density at 1.9 uA
xm2 rc rb ra ra sg13_hv_pmos w=4u l=1u $ follower, own well against body effect
xn1 rc rc vss vss sg13_hv_nmos w=2u l=4u $ long for mirror accuracy
xn2 rb rc vss vss sg13_hv_nmos w=2u l=4u $ matches xn1
xcc vdda rb cap_cmim w=14u l=14u $ 0.3 pF dominant pole
.ends bias
