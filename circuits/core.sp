* pipsar comparator core
.include bias.sp
.include trimdac.sp
.include comparator.sp

.subckt core vinp vinn outp outn en pd ok t0 t1 t2 t3 t4 t5 t6 vdda vss
xbias pd ok vbp vbc vcasn vdda vss bias
xtrim t0 t1 t2 t3 t4 t5 t6 lata latb vbp vbc vdda vss trimdac
xcmp vinp vinn outp outn en pd lata latb vbp vbc vcasn vdda vss comparator
xwvbp vbp vss cparasitic c=20f
xwvbc vbc vss cparasitic c=20f
xwvcn vcasn vss cparasitic c=20f
.ends core
