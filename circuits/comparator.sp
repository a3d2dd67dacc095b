* pipsar comparator
.subckt comparator vinp vinn outp outn en pd lata latb vbp vbc vcasn vdda vss

* enable logic
* rst is high while en is low or pd is high.
xpi_p pdb pd vdda vdda sg13_hv_pmos w=1u l=0.45u
xpi_n pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u
xrs_p1 rst en vdda vdda sg13_hv_pmos w=1u l=0.45u
xrs_p2 rst pdb vdda vdda sg13_hv_pmos w=1u l=0.45u
xrs_n1 rst en rs1 vss sg13_hv_nmos w=1u l=0.45u
xrs_n2 rs1 pdb vss vss sg13_hv_nmos w=1u l=0.45u

* input stage: cascoded tail and PMOS pair
xtl_s tl1 vbp vdda vdda sg13_hv_pmos w=20u l=4u ng=4
xtl_c tail vbc tl1 vdda sg13_hv_pmos w=40u l=1u ng=4
xina lata vinp tail tail sg13_hv_pmos w=40u l=2u ng=8
xinb latb vinn tail tail sg13_hv_pmos w=40u l=2u ng=8
xwt tail vss cparasitic c=10f

* latch loads
* Four diode units against three cross-coupled units per side set the loop
* gain to 0.75 by count. Each unit carries its own rppd, so the 10% Is spread
* of each npn13G2 is divided by the unit count and by the degeneration.
xda1 lata lata vss cmp_unit
xda2 lata lata vss cmp_unit
xda3 lata lata vss cmp_unit
xda4 lata lata vss cmp_unit
xdb1 latb latb vss cmp_unit
xdb2 latb latb vss cmp_unit
xdb3 latb latb vss cmp_unit
xdb4 latb latb vss cmp_unit
xxa1 cxa latb vss cmp_unit
xxa2 cxa latb vss cmp_unit
xxa3 cxa latb vss cmp_unit
xxb1 cxb lata vss cmp_unit
xxb2 cxb lata vss cmp_unit
xxb3 cxb lata vss cmp_unit
xkxa lata vcasn cxa vss sg13_hv_nmos w=4u l=0.5u
xkxb latb vcasn cxb vss sg13_hv_nmos w=4u l=0.5u
xwa lata vss cparasitic c=20f
xwb latb vss cparasitic c=20f

* bleed, about a tenth of the branch
xbla_s bla1 vbp vdda vdda sg13_hv_pmos w=1u l=4u
xbla_c lata vbc bla1 vdda sg13_hv_pmos w=2u l=1u
xblb_s blb1 vbp vdda vdda sg13_hv_pmos w=1u l=4u
xblb_c latb vbc blb1 vdda sg13_hv_pmos w=2u l=1u

* latch-node clamp
* xcta and xctb hold a starved latch node about 0.2 V under its rest level,
* so a large overdrive neither collapses it nor saturates the cross-coupled
* units. vcat is one NMOS Vgs over a unit carrying an eighth of the rest
* current, which leaves the clamps at tens of nA when balanced.
xcr_s cr1 vbp vdda vdda sg13_hv_pmos w=0.5u l=8u
xcr_c vcat vbc cr1 vdda sg13_hv_pmos w=1u l=2u
xcr_n vcat vcat nrep vss sg13_hv_nmos w=1u l=1u
xcr_q nrep nrep vss cmp_unit
xcr_pd vcat pd vss vss sg13_hv_nmos w=0.5u l=0.45u
xcta vdda vcat lata vss sg13_hv_nmos w=4u l=1u
xctb vdda vcat latb vss sg13_hv_nmos w=4u l=1u

* equalizer
* Shorting lata to latb while en is low clears the previous decision.
xeq lata rst latb vss sg13_hv_nmos w=2u l=0.45u

* push-pull stage
* Two units pull each output down and one unit of the other side pushes it up
* through a PMOS mirror. The diode-connected PMOS clamp the swing after a large
* overdrive, so the stage recovers within a few ns.
xpa1 cpa lata vss cmp_unit
xpa2 cpa lata vss cmp_unit
xpb1 cpb latb vss cmp_unit
xpb2 cpb latb vss cmp_unit
xkpa s2a vcasn cpa vss sg13_hv_nmos w=2u l=0.5u
xkpb s2b vcasn cpb vss sg13_hv_nmos w=2u l=0.5u
xua cua lata vss cmp_unit
xub cub latb vss cmp_unit
xkua mua vcasn cua vss sg13_hv_nmos w=1u l=0.5u
xkub mub vcasn cub vss sg13_hv_nmos w=1u l=0.5u
xmua mua mua vdda vdda sg13_hv_pmos w=1u l=1u
xmub mub mub vdda vdda sg13_hv_pmos w=1u l=1u
xmsa s2b mua vdda vdda sg13_hv_pmos w=1u l=1u
xmsb s2a mub vdda vdda sg13_hv_pmos w=1u l=1u
xr2a vdda s2a vss rhigh w=0.5u l=37u
xr2b vdda s2b vss rhigh w=0.5u l=37u
xcla s2a s2a vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xclb s2b s2b vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xws2a s2a vss cparasitic c=5f
xws2b s2b vss cparasitic c=5f

* third stage, long-tailed NMOS pair
* thp and thn are the continuous-time decision: thp above thn means outp wins.
xb3_s b31 vbp vdda vdda sg13_hv_pmos w=2u l=4u
xb3_c nb3 vbc b31 vdda sg13_hv_pmos w=4u l=1u
xb3_n nb3 nb3 vss vss sg13_hv_nmos w=1u l=2u
xt3 t3 nb3 vss vss sg13_hv_nmos w=3u l=2u
xm3a thn s2a t3 vss sg13_hv_nmos w=2u l=0.5u
xm3b thp s2b t3 vss sg13_hv_nmos w=2u l=0.5u
xr3p vdda thp vss rhigh w=0.5u l=37u
xr3n vdda thn vss rhigh w=0.5u l=37u
xwtp thp vss cparasitic c=5f
xwtn thn vss cparasitic c=5f

* enable delay
* A one-shot: rst discharges the ramp at once, and the ramp recharges from a
* cascoded 0.5 uA source while en is high.
xrm_s rm1 vbp vdda vdda sg13_hv_pmos w=0.5u l=4u
xrm_c rmp vbc rm1 vdda sg13_hv_pmos w=1u l=1u
xrm_k rmp vss cap_cmim w=3u l=3u
xrm_r rmp rst vss vss sg13_hv_nmos w=1u l=0.45u
xd1_p dl1 rmp vdda vdda sg13_hv_pmos w=1u l=0.45u
xd1_n dl1 rmp vss vss sg13_hv_nmos w=0.5u l=0.45u
xrd_p1 rd1 dl1 vdda vdda sg13_hv_pmos w=2u l=0.45u
xrd_p2 rdy rst rd1 vdda sg13_hv_pmos w=2u l=0.45u
xrd_n1 rdy dl1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xrd_n2 rdy rst vss vss sg13_hv_nmos w=0.5u l=0.45u

* output latch
* la and lb rest at vdda until rdy. The first side to fall wins, and the
* cross-coupled NMOS then cut the input pair off the held side. The weak
* keepers hold the low side against the input pair and leakage.
xlt lt rdy vss vss sg13_hv_nmos w=2u l=0.45u
xlip dp thp lt vss sg13_hv_nmos w=2u l=0.45u
xlin dn thn lt vss sg13_hv_nmos w=2u l=0.45u
xlxa la lb dp vss sg13_hv_nmos w=1u l=0.45u
xlxb lb la dn vss sg13_hv_nmos w=1u l=0.45u
xlpa la lb vdda vdda sg13_hv_pmos w=1u l=0.45u
xlpb lb la vdda vdda sg13_hv_pmos w=1u l=0.45u
xlra la rdy vdda vdda sg13_hv_pmos w=1u l=0.45u
xlrb lb rdy vdda vdda sg13_hv_pmos w=1u l=0.45u
xlrp dp rdy vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xlrn dn rdy vdda vdda sg13_hv_pmos w=0.5u l=0.45u
xlka la lb lka vss sg13_hv_nmos w=0.3u l=2u
xlkb lb la lkb vss sg13_hv_nmos w=0.3u l=2u
xlkc lka rdy vss vss sg13_hv_nmos w=0.3u l=2u
xlkd lkb rdy vss vss sg13_hv_nmos w=0.3u l=2u

* output drivers
xop_p outp la vdda vdda sg13_hv_pmos w=2u l=0.45u
xop_n outp la vss vss sg13_hv_nmos w=1u l=0.45u
xon_p outn lb vdda vdda sg13_hv_pmos w=2u l=0.45u
xon_n outn lb vss vss sg13_hv_nmos w=1u l=0.45u
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f
.ends comparator

* degenerated npn13G2 unit
* selft=0: at microamperes self-heating is negligible, and the kit's thermal
* node stalls the transient at low current.
.subckt cmp_unit c b vss
xq c b e vss npn13G2 Nx=1 selft=0
xr e vss vss rppd w=0.5u l=87u
.ends cmp_unit
