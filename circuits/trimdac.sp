* pipsar trim DAC
.subckt trimdac t0 t1 t2 t3 t4 t5 t6 lata latb vbp vbc vdda vss

* reference, one core source spread over 112 units
xrf_s rf1 vbp vdda vdda sg13_hv_pmos w=2u l=4u $ one core unit, 2 uA
xrf_c rf vbc rf1 vdda sg13_hv_pmos w=4u l=1u $ cascode at the source density
xrn rf rf vss vss sg13_hv_nmos w=2u l=4u $ long for mirror accuracy
xrm vg rf vss vss sg13_hv_nmos w=2u l=4u $ 1:1 with xrn
xrd64 vg vg vdda trim_u64
xrd32 vg vg vdda trim_u32
xrd16 vg vg vdda trim_u16
xwg vg vss cparasitic c=10f $ gate wire

* start-up boost
* The unit gates hold about 2 pF, which 2 uA would slew for a microsecond.
* While eight sense units carry less than about 60% of their current, sb rises
* and xbs1 pulls vg down. xbs2 opens the path only while the reference runs, so
* power-down draws nothing.
xsen sd vg vdda trim_u8
xsd sd sd vss vss sg13_hv_nmos w=0.5u l=4u $ sense mirror input
xsm sb sd vss vss sg13_hv_nmos w=0.5u l=4u $ 1:1 with xsd
xsp sb vbp vdda vdda sg13_hv_pmos w=0.3u l=15u $ about 100 nA against the sense current
xbs1 vg sb bs vss sg13_hv_nmos w=0.3u l=2u $ boost, a few uA
xbs2 bs rf vss vss sg13_hv_nmos w=4u l=0.5u $ on only while the reference runs

* unit arrays, bit i holds 2^i units
xs0 s0 vg vdda trim_u1
xs1 s1 vg vdda trim_u2
xs2 s2 vg vdda trim_u4
xs3 s3 vg vdda trim_u8
xs4 s4 vg vdda trim_u16
xs5 s5 vg vdda trim_u32
xs6 s6 vg vdda trim_u64

* steering
* t high sends the bit into lata, which raises the trip point.
xw0 s0 t0 lata latb vbc vdda trim_sw
xw1 s1 t1 lata latb vbc vdda trim_sw
xw2 s2 t2 lata latb vbc vdda trim_sw
xw3 s3 t3 lata latb vbc vdda trim_sw
xw4 s4 t4 lata latb vbc vdda trim_sw
xw5 s5 t5 lata latb vbc vdda trim_sw
xw6 s6 t6 lata latb vbc vdda trim_sw
.ends trimdac

* unit current source, about 20 nA in strong inversion
.subckt trim_u1 d g vdda
xp d g vdda vdda sg13_hv_pmos w=0.3u l=15u $ 20 nA in moderate-to-strong inversion, 4.5 um2 for matching
.ends trim_u1

.subckt trim_u2 d g vdda
xa d g vdda trim_u1
xb d g vdda trim_u1
.ends trim_u2

.subckt trim_u4 d g vdda
xa d g vdda trim_u2
xb d g vdda trim_u2
.ends trim_u4

.subckt trim_u8 d g vdda
xa d g vdda trim_u4
xb d g vdda trim_u4
.ends trim_u8

.subckt trim_u16 d g vdda
xa d g vdda trim_u8
xb d g vdda trim_u8
.ends trim_u16

.subckt trim_u32 d g vdda
xa d g vdda trim_u16
xb d g vdda trim_u16
.ends trim_u32

.subckt trim_u64 d g vdda
xa d g vdda trim_u32
xb d g vdda trim_u32
.ends trim_u64

* steering pair
* xa sits at vbc, so it takes the current only once t rises and turns xb off.
.subckt trim_sw s t lata latb vbc vdda
xa lata vbc s vdda sg13_hv_pmos w=0.5u l=0.45u $ small, the bit current is at most 1.3 uA
xb latb t s vdda sg13_hv_pmos w=0.5u l=0.45u $ small, the bit current is at most 1.3 uA
.ends trim_sw
