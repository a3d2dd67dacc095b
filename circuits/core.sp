* pipsar comparator core
.include bias.sp
.include trimdac.sp
.include comparator.sp

.subckt core vinp vinn outp outn en pd ok t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b vdda vss
xbias pd ok vbp vbc vcasn vdda vss bias
xtrim t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b lata latb vbp vbc vdda vss trimdac
xcmp vinp vinn outp outn en pd lata latb vbp vbc vcasn vdda vss comparator

* bias decoupling
* Hold vcasn, vbp and vbc against the edges that the latch cascodes couple in.
xdvcn vcasn vss cap_cmim w=11.5u l=11.5u
xdvbp vbp vdda cap_cmim w=8u l=8u
xdvbc vbc vdda cap_cmim w=8u l=8u
.ends core
