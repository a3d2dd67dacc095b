* pipsar trim DAC
.subckt trimdac t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b lata latb vbp vbc vdda vss

* reference, one core source spread over 112 units
xrf_s rf1 vbp vdda vdda sg13_hv_pmos w=2u l=4u $ one core unit, 2 uA
xrf_c rf vbc rf1 vdda sg13_hv_pmos w=4u l=1u $ cascode at the source density
xrn rf rf vss vss sg13_hv_nmos w=4u l=8u $ 32 um2, its mismatch scales every step
xrm vg rf vss vss sg13_hv_nmos w=4u l=8u $ 1:1 with xrn
xrd1 vg vg vdda trim_u8
xrd2 vg vg vdda trim_u8
xrd3 vg vg vdda trim_u8
xrd4 vg vg vdda trim_u8
xrd5 vg vg vdda trim_u8
xrd6 vg vg vdda trim_u8
xrd7 vg vg vdda trim_u8
xrd8 vg vg vdda trim_u8
xrd9 vg vg vdda trim_u8
xrd10 vg vg vdda trim_u8
xrd11 vg vg vdda trim_u8
xrd12 vg vg vdda trim_u8
xrd13 vg vg vdda trim_u8
xrd14 vg vg vdda trim_u8

* start-up boost
* The unit gates hold about 4 pF, which 2 uA would slew for two microseconds.
* xbs1 pulls vg down with about 40 times the shortfall of the sense current
* against xsp, so the boost fades as the units reach about two thirds of their
* current instead of releasing late and driving vg past its final level. xbs2
* opens the path only while the reference runs, so power-down draws nothing.
xsen sd vg vdda trim_u8
xsd sd sd vss vss sg13_hv_nmos w=0.5u l=4u $ sense mirror input
xsm sb sd vss vss sg13_hv_nmos w=0.5u l=4u $ 1:1 with xsd
xsp sb vbp vdda vdda sg13_hv_pmos w=0.3u l=15u $ about 90 nA, 60 to 75% of the sense current
xbd sb sb vss vss sg13_hv_nmos w=0.5u l=4u $ carries the shortfall, keeps sb low-swing
xbs1 vg sb bs vss sg13_hv_nmos w=2.5u l=0.5u $ 40 times xbd, a few uA at most
xbs2 bs rf vss vss sg13_hv_nmos w=4u l=0.5u $ on only while the reference runs

* binary bits 0 to 2
* Both sides of every steering pair switch, from the level shifter's two
* outputs, so a unit drain keeps its level whichever side takes the current.
* A drain that moves has to be slewed by the unit current through tens of fF
* of wiring, which takes longer than a search step (doc/notes/core.md).
xs0 s0 vg vdda trim_u1
xs1 s1 vg vdda trim_u2
xs2 s2 vg vdda trim_u4
xw0 s0 t0 t0b lata latb vdda trim_sw
xw1 s1 t1 t1b lata latb vdda trim_sw
xw2 s2 t2 t2b lata latb vdda trim_sw

* unary segments for bits 3 to 6
* Segment j of eight units goes to lata once t6 t5 t4 t3 reads j or more. A
* carry then swaps one segment for seven units instead of 64 for 63, which
* keeps every step within 0.6 mV under the kit's width and threshold spread.
xg1 g1 vg vdda trim_u8
xg2 g2 vg vdda trim_u8
xg3 g3 vg vdda trim_u8
xg4 g4 vg vdda trim_u8
xg5 g5 vg vdda trim_u8
xg6 g6 vg vdda trim_u8
xg7 g7 vg vdda trim_u8
xg8 g8 vg vdda trim_u8
xg9 g9 vg vdda trim_u8
xg10 g10 vg vdda trim_u8
xg11 g11 vg vdda trim_u8
xg12 g12 vg vdda trim_u8
xg13 g13 vg vdda trim_u8
xg14 g14 vg vdda trim_u8
xg15 g15 vg vdda trim_u8
xv1 g1 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg1
xv2 g2 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg2
xv3 g3 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg3
xv4 g4 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg4
xv5 g5 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg5
xv6 g6 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg6
xv7 g7 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg7
xv8 g8 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg8
xv9 g9 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg9
xv10 g10 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg10
xv11 g11 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg11
xv12 g12 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg12
xv13 g13 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg13
xv14 g14 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg14
xv15 g15 t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda trim_seg15
.ends trimdac

* unit current source, about 18 nA in strong inversion
.subckt trim_u1 d g vdda
xp d g vdda vdda sg13_hv_pmos w=0.4u l=20u $ 8 um2, width and threshold spread each near 0.8% of 18 nA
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

* steering pair
.subckt trim_sw s t tb lata latb vdda
xa lata tb s vdda sg13_hv_pmos w=0.5u l=0.45u $ small, the bit current is at most 80 nA
xb latb t s vdda sg13_hv_pmos w=0.5u l=0.45u $ small, the bit current is at most 80 nA
.ends trim_sw

* segment steering
* The PMOS network to latb conducts while t6 t5 t4 t3 reads less than the
* segment's number, and its dual on the complements conducts otherwise, so each
* segment needs no decoder and no node in it jumps between the rails in a DC
* sweep. A network node that is cut from s drains through a PMOS under body
* effect. With one-sided steering this left a tail of about 0.1 step 40 ns
* after a carry, which has not been measured again since.
.subckt trim_seg1 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 lata t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 lata t5b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 lata t4b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa3 lata t3b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 n1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 n1 t5 n2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 n2 t4 n3 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb3 n3 t3 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg1

.subckt trim_seg2 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 lata t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 lata t5b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 lata t4b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 n1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 n1 t5 n2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 n2 t4 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg2

.subckt trim_seg3 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 lata t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 lata t5b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 m1 t4b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa3 lata t3b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 n1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 n1 t5 n2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 n2 t4 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb3 n2 t3 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg3

.subckt trim_seg4 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 lata t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 lata t5b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 n1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 n1 t5 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg4

.subckt trim_seg5 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 lata t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 m1 t5b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 lata t4b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa3 lata t3b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 n1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 n1 t5 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 n1 t4 n3 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb3 n3 t3 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg5

.subckt trim_seg6 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 lata t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 m1 t5b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 lata t4b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 n1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 n1 t5 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 n1 t4 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg6

.subckt trim_seg7 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 lata t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 m1 t5b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 m2 t4b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa3 lata t3b m2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 n1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 n1 t5 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 n1 t4 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb3 n1 t3 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg7

.subckt trim_seg8 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 lata t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg8

.subckt trim_seg9 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 m1 t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 lata t5b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 lata t4b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa3 lata t3b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 s t5 n2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 n2 t4 n3 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb3 n3 t3 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg9

.subckt trim_seg10 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 m1 t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 lata t5b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 lata t4b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 s t5 n2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 n2 t4 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg10

.subckt trim_seg11 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 m1 t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 lata t5b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 m2 t4b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa3 lata t3b m2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 s t5 n2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 n2 t4 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb3 n2 t3 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg11

.subckt trim_seg12 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 m1 t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 lata t5b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 s t5 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg12

.subckt trim_seg13 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 m1 t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 m2 t5b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 lata t4b m2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa3 lata t3b m2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 s t5 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 s t4 n3 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb3 n3 t3 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg13

.subckt trim_seg14 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 m1 t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 m2 t5b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 lata t4b m2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 s t5 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 s t4 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg14

.subckt trim_seg15 s t3 t4 t5 t6 t3b t4b t5b t6b lata latb vdda
xa6 m1 t6b s vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa5 m2 t5b m1 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa4 m3 t4b m2 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xa3 lata t3b m3 vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb6 s t6 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb5 s t5 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb4 s t4 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
xb3 s t3 latb vdda sg13_hv_pmos w=0.3u l=0.45u $ least width, so its nodes hold little charge
.ends trim_seg15
