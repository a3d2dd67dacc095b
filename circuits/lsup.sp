* lsup: 1.2 V to vdda level shifter

.subckt lsup a y yb vdd vdda vss

* invert the input on vdd
xinvp ab a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xinvn ab a vss vss sg13_lv_nmos w=0.42u l=0.13u

* pull down from both phases
xpulla nb a vss vss sg13_hv_nmos w=2u l=0.45u ng=2
xpullb n ab vss vss sg13_hv_nmos w=2u l=0.45u ng=2

* cross-couple the loads
* The loads are long so the pull-downs still win at 1.14 V, -55 C and 3.6 V.
xloada n nb vdda vdda sg13_hv_pmos w=0.5u l=0.8u
xloadb nb n vdda vdda sg13_hv_pmos w=0.3u l=0.8u

* bias the rest state
* With vdd absent neither pull-down conducts. The wider load on n and this
* keeper on nb make the latch settle with n high, so y rests high and the core
* stays powered down. The keeper conducts only while nb is already low, so it
* draws no static current.
xkeep nb n vss vss sg13_hv_nmos w=0.3u l=1u
xcrest nb vss cap_cmim w=2u l=2u

* If vdd is lost while y is low, n is released and only leakage moves it. This
* off device outleaks the released pull-down, so y low is no DC state without
* vdd. It is fast only when hot.
xleak n vdda vdda vdda sg13_hv_pmos w=4u l=0.4u ng=2

* buffer both outputs
xoutyp y nb vdda vdda sg13_hv_pmos w=1u l=0.4u
xoutyn y nb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoutbp yb n vdda vdda sg13_hv_pmos w=1u l=0.4u
xoutbn yb n vss vss sg13_hv_nmos w=0.5u l=0.45u

.ends lsup
