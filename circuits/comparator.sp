* pipsar comparator
.subckt comparator vinp vinn outp outn en pd lata latb vbp vbc vcasn vdda vss

* enable logic
* rst is high while en is low or pd is high.
xpi_p pdb pd vdda vdda sg13_hv_pmos w=1u l=0.45u $ logic, minimum length
xpi_n pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u $ logic, minimum length
xrs_p1 rst en vdda vdda sg13_hv_pmos w=1u l=0.45u $ NAND pull-up
xrs_p2 rst pdb vdda vdda sg13_hv_pmos w=1u l=0.45u $ NAND pull-up
xrs_n1 rst en rs1 vss sg13_hv_nmos w=1u l=0.45u $ series pair, doubled width
xrs_n2 rs1 pdb vss vss sg13_hv_nmos w=1u l=0.45u $ series pair, doubled width

* input stage: cascoded tail and PMOS pair
xtl_s tl1 vbp vdda vdda sg13_hv_pmos w=20u l=4u ng=4 $ ten core units, 20 uA
xtl_c tail vbc tl1 vdda sg13_hv_pmos w=40u l=1u ng=4 $ wide for low Vds at 20 uA
xina lata vinp tail tail sg13_hv_pmos w=40u l=2u ng=8 $ gm/Id near 9.5 for the trim step; 80 um2 for matching
xinb latb vinn tail tail sg13_hv_pmos w=40u l=2u ng=8 $ matches xina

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
xkxa lata vcasn cxa vss sg13_hv_nmos w=4u l=0.5u $ triode at balance, keeps cxa at lata
xkxb latb vcasn cxb vss sg13_hv_nmos w=4u l=0.5u $ matches xkxa

* bleed, about a tenth of the branch
xbla_s bla1 vbp vdda vdda sg13_hv_pmos w=1u l=4u $ half a core unit, 1 uA
xbla_c lata vbc bla1 vdda sg13_hv_pmos w=2u l=1u $ cascode at the source density
xblb_s blb1 vbp vdda vdda sg13_hv_pmos w=1u l=4u $ matches xbla_s
xblb_c latb vbc blb1 vdda sg13_hv_pmos w=2u l=1u $ matches xbla_c

* latch-node clamp
* xcta and xctb hold a starved latch node about 0.2 V under its rest level,
* so a large overdrive neither collapses it nor saturates the cross-coupled
* units. vcat is one NMOS Vgs over a unit carrying an eighth of the rest
* current, which leaves the clamps at tens of nA when balanced.
xcr_s cr1 vbp vdda vdda sg13_hv_pmos w=0.5u l=8u $ an eighth of a unit, 0.25 uA
xcr_c vcat vbc cr1 vdda sg13_hv_pmos w=1u l=2u $ cascode at the source density
xcr_n vcat vcat nrep vss sg13_hv_nmos w=1u l=1u $ Vgs replica of the clamps
xcr_q nrep nrep vss cmp_unit $ unit at an eighth of its rest current
xcr_k nrep vss cap_cmim w=6u l=6u $ about 55 fF, keeps the transient from stalling at the diode
xcr_pd vcat pd vss vss sg13_hv_nmos w=0.5u l=0.45u $ holds vcat low in power-down
xcta vdda vcat lata vss sg13_hv_nmos w=4u l=1u $ four times the replica density
xctb vdda vcat latb vss sg13_hv_nmos w=4u l=1u $ matches xcta

* equalizer
* Shorting lata to latb while en is low clears the previous decision.
xeq lata rst latb vss sg13_hv_nmos w=2u l=0.45u $ a few kohm, settles lata and latb in 1 ns

* push-pull stage
* Two units pull each output down and one unit of the other side pushes it up
* through a PMOS mirror. The diode-connected PMOS clamp the swing after a large
* overdrive, so the stage recovers within a few ns.
xpa1 cpa lata vss cmp_unit
xpa2 cpa lata vss cmp_unit
xpb1 cpb latb vss cmp_unit
xpb2 cpb latb vss cmp_unit
xkpa s2a vcasn cpa vss sg13_hv_nmos w=2u l=0.5u $ density of the vcasn reference
xkpb s2b vcasn cpb vss sg13_hv_nmos w=2u l=0.5u $ matches xkpa
xua cua lata vss cmp_unit
xub cub latb vss cmp_unit
xkua mua vcasn cua vss sg13_hv_nmos w=1u l=0.5u $ half of xkpa for half the current
xkub mub vcasn cub vss sg13_hv_nmos w=1u l=0.5u $ matches xkua
xmua mua mua vdda vdda sg13_hv_pmos w=1u l=1u $ push mirror input, 1.75 uA
xmub mub mub vdda vdda sg13_hv_pmos w=1u l=1u $ matches xmua
xmsa s2b mua vdda vdda sg13_hv_pmos w=1u l=1u $ 1:1 push mirror
xmsb s2a mub vdda vdda sg13_hv_pmos w=1u l=1u $ 1:1 push mirror
xr2a vdda s2a vss rhigh w=0.5u l=37u $ 100 kohm, 0.18 V drop at rest
xr2b vdda s2b vss rhigh w=0.5u l=37u $ matches xr2a
xcla s2a s2a vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ clamp, off within 0.4 V of vdda
xclb s2b s2b vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ matches xcla

* push-pull equalizers
* While en is low, s2a is shorted to s2b and the mirror input mua to mub, so
* the stage starts the next bit with no memory of a large decision. Its own
* recovery, about 3.5 ns through the 100 kohm loads, set the delay at 0.8 mV.
* Each equalizer is two halves in series about the middle node, so it can sit
* on the axis of its mirrored row.
xesa s2a rstb esm vdda sg13_hv_pmos w=2u l=0.45u $ with xesb about 5 kohm, settles the stage within the shortest reset
xesb s2b rstb esm vdda sg13_hv_pmos w=2u l=0.45u $ matches xesa
xema mua rstb emm vdda sg13_hv_pmos w=2u l=0.45u $ as xesa
xemb mub rstb emm vdda sg13_hv_pmos w=2u l=0.45u $ matches xema

* third stage, long-tailed NMOS pair
* thp and thn are the continuous-time decision: thp above thn means outp wins.
xb3_s b31 vbp vdda vdda sg13_hv_pmos w=2u l=4u $ one core unit, 2 uA
xb3_c nb3 vbc b31 vdda sg13_hv_pmos w=4u l=1u $ cascode at the source density
xb3_n nb3 nb3 vss vss sg13_hv_nmos w=1u l=2u $ tail mirror input
xt3 t3 nb3 vss vss sg13_hv_nmos w=3u l=2u $ three times xb3_n, 6 uA
xm3a thn s2a t3 vss sg13_hv_nmos w=2u l=0.5u $ small gate load on s2a
xm3b thp s2b t3 vss sg13_hv_nmos w=2u l=0.5u $ matches xm3a
xr3p vdda thp vss rhigh w=0.5u l=37u $ 100 kohm, 0.3 V drop at rest
xr3n vdda thn vss rhigh w=0.5u l=37u $ matches xr3p

* enable delay
* A one-shot: reset holds the ramp at vdda and the detector output low, and
* while en is high a cascoded copy of the bias unit pulls the ramp down. The
* detector is a PMOS at the density of the bias core's xm1 against a unit
* current, so it switches once the ramp has fallen by about the source-gate
* voltage that sets the bias current across xr1. The delay is then close to
* the ramp capacitance times that resistor, whatever vdda. The capacitance is
* gate oxide, which the passive corners do not move. Nothing feeds the
* detector back onto the ramp, because a snap there regenerated inside one
* long time step and stopped the converter runs.
xos_s os1 vbp vdda vdda sg13_hv_pmos w=2u l=4u $ one core unit, 2 uA
xos_c nos vbc os1 vdda sg13_hv_pmos w=4u l=1u $ cascode at the source density
xos_n nos nos vss vss sg13_hv_nmos w=1u l=2u $ the one-shot's own reference, so the detector edge disturbs no other stage
xrm_r rmp en vdda vdda sg13_hv_pmos w=4u l=0.45u $ restores the ramp from vss within a 1 ns en-low pulse; gated by en itself, since rstb lags a short pulse and left the ramp low
xrm_p rmp pdb vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ holds the ramp in power-down
xrm_s rm1 nos vss vss sg13_hv_nmos w=1u l=2u $ 1:1 with xos_n, 2 uA
xrm_c rmp vcasn rm1 vss sg13_hv_nmos w=2u l=1u $ holds the mirror at the reference's drain voltage over the ramp
xrm_k vss rmp vss vss sg13_hv_nmos w=2.8u l=1.8u $ gate oxide, with the detector gate and wiring about 45 fF
xd1_p dl rmp vdda vdda sg13_hv_pmos w=2u l=4u $ xm1's size and current
xdl_s dl nos vss vss sg13_hv_nmos w=1u l=2u $ 1:1 with xos_n, the detector's 2 uA threshold current
xdl_r dl rst vss vss sg13_hv_nmos w=2u l=0.45u $ clears dl at once in reset, so the latch resets with the ramp even when a short en-low pulse reaches the core only in part
xri_p rstb rst vdda vdda sg13_hv_pmos w=1u l=0.45u $ logic, minimum length
xri_n rstb rst vss vss sg13_hv_nmos w=0.5u l=0.45u $ logic, minimum length
xdi_p dl1 dl vdda vdda sg13_hv_pmos w=1u l=0.45u $ logic, minimum length
xdi_n dl1 dl vss vss sg13_hv_nmos w=0.5u l=0.45u $ logic, minimum length
xrd_p1 rd1 dl1 vdda vdda sg13_hv_pmos w=0.5u l=0.8u $ weak NOR pull-up: rdy rises over about 6 ns, since the output latch took the wrong rail at 0.8 mV at ff_hot after a 1.6 ns edge
xrd_p2 rdy rst rd1 vdda sg13_hv_pmos w=0.5u l=0.8u $ as xrd_p1
xrd_n1 rdy dl1 vss vss sg13_hv_nmos w=0.5u l=0.45u $ NOR pull-down
xrd_n2 rdy rst vss vss sg13_hv_nmos w=0.5u l=0.45u $ NOR pull-down

* output latch
* la and lb rest at vdda until rdy. The first side to fall wins, and the
* cross-coupled NMOS then cut the input pair off the held side. The weak
* keepers hold the low side against the input pair and leakage.
xlt lt rdy vss vss sg13_hv_nmos w=1u l=2u ng=2 $ slow tail, the inputs act for about 1 ns; two fingers put its drain on the axis of the mirrored latch
xlip dp thp lt vss sg13_hv_nmos w=1u l=1u $ latch input, 1 um2 against offset
xlin dn thn lt vss sg13_hv_nmos w=1u l=1u $ matches xlip
xlxa la lb dp vss sg13_hv_nmos w=0.5u l=1u $ regenerative pair, slowed
xlxb lb la dn vss sg13_hv_nmos w=0.5u l=1u $ regenerative pair, slowed
xlpa la lb vdda vdda sg13_hv_pmos w=0.5u l=1u $ regenerative pair, slowed
xlpb lb la vdda vdda sg13_hv_pmos w=0.5u l=1u $ regenerative pair, slowed
xlra la rdy vdda vdda sg13_hv_pmos w=1u l=0.45u $ reset to vdda
xlrb lb rdy vdda vdda sg13_hv_pmos w=1u l=0.45u $ reset to vdda
xlrp dp rdy vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ reset of the internal node
xlrn dn rdy vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ reset of the internal node
xlka la lb lka vss sg13_hv_nmos w=0.3u l=2u $ weak keeper, long channel
xlkb lb la lkb vss sg13_hv_nmos w=0.3u l=2u $ weak keeper, long channel
xlkc lka rdy vss vss sg13_hv_nmos w=0.3u l=2u $ keeper enable
xlkd lkb rdy vss vss sg13_hv_nmos w=0.3u l=2u $ keeper enable

* one-hot filter
* la and lb fall together for a while after rdy before they part. Each filter
* PMOS takes its source from the other side's node, so it conducts only once
* its own node is a PMOS threshold below the other, and the losing side's
* output stays low however long the latch takes to resolve.
xfa_p fa la lb vdda sg13_hv_pmos w=0.5u l=0.45u $ only charges the buffer gate
xfa_n fa la vss vss sg13_hv_nmos w=0.3u l=0.45u $ holds fa low while la is high
xfb_p fb lb la vdda sg13_hv_pmos w=0.5u l=0.45u $ matches xfa_p
xfb_n fb lb vss vss sg13_hv_nmos w=0.3u l=0.45u $ matches xfa_n

* output drivers
xfi_pa fab fa vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ logic, minimum length
xfi_na fab fa vss vss sg13_hv_nmos w=0.5u l=0.45u $ strong pull-down sets a low threshold on fa
xfi_pb fbb fb vdda vdda sg13_hv_pmos w=0.5u l=0.45u $ matches xfi_pa
xfi_nb fbb fb vss vss sg13_hv_nmos w=0.5u l=0.45u $ matches xfi_na
xop_p outp fab vdda vdda sg13_hv_pmos w=2u l=0.45u $ drives lsdown and wire
xop_n outp fab vss vss sg13_hv_nmos w=1u l=0.45u $ drives lsdown and wire
xon_p outn fbb vdda vdda sg13_hv_pmos w=2u l=0.45u $ drives lsdown and wire
xon_n outn fbb vss vss sg13_hv_nmos w=1u l=0.45u $ drives lsdown and wire
.ends comparator

* degenerated npn13G2 unit
* selft=0: at microamperes self-heating is negligible, and the kit's thermal
* node stalls the transient at low current.
.subckt cmp_unit c b vss
xq c b e vss npn13G2 Nx=1 selft=0 $ one emitter: the Is spread does not shrink with size
xr e vss vss rppd w=0.5u l=87u $ about 80 mV at 1.75 uA
.ends cmp_unit
