# Comparator core notes

Each entry is a first cut of the bias, the trim DAC, the comparator or their benches that missed, with its cause and the fix that was kept.

## Bias core oscillated and stopped the transient

The zero-TC core (xm1 with its source-gate voltage across the rppd xr1, and the follower xm2) had no dominant pole. Its loop crosses unity gain near 2 Grad/s while the pole at ra sits near 200 Mrad/s, so the core rang, lost its operating point and ended the run with 'timestep too small'. A 0.3 pF cap_cmim from rb to vdda now sets the dominant pole.

## npn13G2 thermal node stalled the transient

The vdda ramp stopped at a diode-connected npn13G2 carrying almost no current. Every npn13G2 instance now has selft=0. At these microampere currents self-heating is negligible.

## ok rose at 1.5 V during the vdda ramp

The first supply check compared a resistor current against a copy of the core current and trusted weak long-channel pull-ups (W 0.5 um, L 200 um) to hold its nodes while the core was off. During the ramp the channel charge of those devices pulled their drains below ground, ci floated up, and ok followed vdda from about 1.5 V. The start-up flag su is now pulled up by a copy of the supply-check current, which flows from about 0.8 V of vdda, and ok needs su low. ok now rises at 2.63 V at tt, 2.73 V at ss_cold and 2.48 V at ff_hot.

## Bias drew 34 uA when powered down

ci floated to mid-rail with pd high and the inverter behind it conducted. ci is now pulled to vss while pd is high, and the bias draws 5 nA.

## Second stage recovered slowly from 400 mV

After 400 mV the push-pull outputs s2a and s2b sat near vdda and 2 V below it, and the 200 kohm loads with about 35 fF took 30 ns to bring them back, so the delay at 0.8 mV was 31 ns at tt. The loads are now 100 kohm, the devices on s2a and s2b are smaller, and diode-connected PMOS clamp each output within about one threshold of vdda. The delay fell to 13 ns at tt.

## Trim DAC reference took 10 us to settle

151 units of W 0.5 um, L 40 um hold about 5 pF on the unit gate vg, and the 0.5 uA reference slewed it at 0.1 V/us after power-up. A calibration started 2 us after ok would have searched with the unit current far from its final value. The units are now W 0.3 um, L 15 um, and the reference is 2 uA into 112 units, which also shortens the final time constant. A start-up boost pulls vg down while eight sense units carry less than about 60% of their current. The sense units' own channel charge delays the boost's release, so vg overshoots by about 0.3 V and recovers on the diode units. vg is within 2 mV (1.5% of the unit current) 1.3 to 1.8 us after pd falls, against about 0.4 us for ok.

## Starved latch node collapsed and slowed the next decision

With 400 mV of overdrive the cross-coupled units of the starved side pull its latch node to about 0.1 V and saturate. The en-low pulse at the core lasts about 4 ns, which was not enough to bring the common mode of the equalized latch nodes back, and the first ns after release still carried the old decision. The delay was 20 ns at ss_cold. The clamp followers xcta and xctb now hold a starved node about 0.2 V under its rest level. Their gate bias vcat is one NMOS Vgs over a unit carrying an eighth of the rest current, so they carry tens of nA at balance. The delay is now 15 ns at ss_cold.

## Offset before trim was 3.4 mV

With 52 mV on each unit's emitter resistor the 12-seed offset sigma at tt was 3.4 mV, against 3.5 mV planned. The load units dominate, because the kit gives each npn13G2 a 10% spread on Is whatever its size. The emitter resistors were lengthened to about 80 mV. The final core gives a sigma of 1.9 mV over 36 seeds at tt, with a largest offset of 4.2 mV, and the trip points of up and down DC sweeps agree in every seed.

## npn13G2 Vce reached 1.33 V at ss_cold

A stage-2 unit that is switched off lets its cascode's source rise to about vcasn less one threshold. The vcasn reference NMOS was widened from 1 um to 4 um, which lowers vcasn by about 0.1 V. The highest Vce over the comp bench is now 0.89 to 1.07 V.

## Every trim code needed a fresh operating point

The first trimdac bench swept each code separately, and each sweep began with gmin stepping. A single sweep that walks all codes still fell back to gmin stepping at almost every code change, because each steering cell held a CMOS inverter whose output jumps by vdda between two sweep points. The steering cells are now a PMOS pair, one side at vbc and the other at the trim bit, so no internal node jumps. Weak keepers hold the output latch in its decided state, so the held state no longer flips in a DC sweep either. The bench takes 30 to 95 s of CPU.

## Enable-delay detector drew 60 uA at every decision

The ramp rises at about 25 mV/ns, and a minimum-size inverter detected it. While the ramp crossed the inverter's threshold and crept on towards vdda, the inverter conducted up to 60 uA for about 50 ns at every decision, which at ten decisions per conversion and 1 MS/s would cost about 100 uW. The detector is now a long, narrow inverter (PMOS 0.3 um by 3 um, NMOS 0.3 um by 6 um) that conducts about 2 uA at its threshold, and xsn snaps the ramp to vdda once the detector has switched. The ramp capacitor was cut to 1.8 um by 1.8 um to make up for the detector's gate capacitance. The supply current while a decision is held is now 59 uA at tt.

## Output latch took the wrong rail at reltol 1e-3

With reltol raised to 1e-3 and 0.25 ns steps, the output latch resolved the small-overdrive cases the wrong way at tt although thp and thn were 98 mV apart the right way. The latch regenerated in about 0.3 ns, within two time steps, and the integration overshot to the other side. With 50 ps steps the same run decided correctly. The latch devices are now 1 um long and its tail 2 um long, so the input pair acts for about 1 ns and regeneration takes about 2 ns, which the default steps follow. The comp bench decides every case at all three corners.

## First decision after power-up took the wrong rail at ff_hot

The comp bench powers up with en already high and 400 mV on the input. At ff_hot the enable delay ended 276 ns after pd fell, while vcasn was still rising, so the push-pull stage had no output and the latch resolved the wrong way. No fix was made in the core. The engine holds en low until ok, which rises only once the bias is within 10%, and the bench now requires a decision there but not its sign.

## Transient after the trip sweep started from NaN

In the comp bench the transient that followed the DC trip sweep failed at its operating point with NaN on every node. The trip point now goes into the deck as a parameter with alterparam, and reset clears the circuit before the transient.

## Bias bench operating point failed at ss_cold

With lsdown loading ok, the operating point of the bias bench did not converge at ss_cold, through gmin and source stepping alike. The bench sets rshunt to 1 Tohm, which draws a few pA per node.

## Diode npn13G2 of vcasn stopped the converter benches

At reltol = 1e-3 the adc and trim benches stopped with 'timestep too small' in xcs_q, the diode-connected npn13G2 that sets vcasn. An rppd in its emitter, like the comparator's units, made it worse: ten of fifteen trim runs then stopped during calibration, and one tt seed that stopped at 1.52 us with the resistor ran through without it. The resistor was taken out again. vcasn is decoupled by 0.2 pF in the core. At reltol = 1e-4 three of fifteen trim runs still stopped in xcs_q, and a 55 fF cap_cmim on its node cs2 cured one seed but not the next two. xcs_q is now an sg13_hv NMOS diode, so vcasn sits two NMOS Vgs up instead of one Vgs and one Vbe. A 55 fF cap_cmim sits on nrep, the matching node of the clamp replica in the comparator, which stopped a run once at reltol = 1e-3.

## Enable delay fired at once after a short reset

Between bits the engine holds go low for only about 1.5 ns, since valid falls as soon as the latch resets. In a trim run at tt the ramp discharged within that pulse, but the starved detector (PMOS 0.3 um by 3 um) could not raise dl1 in time: the ramp's fall had kicked dl1 to about -1 V through the detector's gate capacitance, and dl1 was still near 0.3 V when rst fell. rdy, the NOR of dl1 and rst, then rose at once, and the output latch evaluated about 1 ns after go rose instead of after the enable delay. The comp bench missed it because its en-low pulses last 5 ns, long enough for dl1 to recover. An inverter now makes rstb, and a PMOS (xdl_r) holds dl1 at vdda while rst is high, so the one-shot restarts in full after any reset. The comp bench has a 1.5 ns en-low pulse, and the project's row enable_after_short_reset requires at least 45 ns of enable delay after it: 0.66 ns before the fix and 56 ns after it at tt (signoff sim comp --corner tt, schematic).

## Both output rails rose at small overdrive

At ff_hot the output latch nodes la and lb fell together to about 1.6 V after rdy before they parted, so both inverter drivers switched: the losing rail reached 0.78 and 0.88 V at ±0.8 mV and 1.9 to 2.6 V at 0 V and 50 uV. The engine takes cmp_p at the first rising edge of either rail, so a vote could be taken from the losing rail. In the trim runs of the CI run before the fix, four of five tt seeds had 3 of 21 search votes and every ff_hot seed 8 to 10 of 21 with both rails high, and tt sample 4 ended its search a whole step off (code 75, 0.40 mV). Each output now comes from a filter: a PMOS whose gate is its own latch node and whose source is the other node, with an NMOS that holds the output low while its own node is high. It conducts only once its own node is a PMOS threshold below the other, so a rail rises only for the side that is winning. The comp bench's both_high_v, the highest min(outp, outn) after each enable delay, was 2.09 V at ff_hot before and 26 to 39 uV at tt, ss_cold and ff_hot after (signoff sim comp, schematic). The output latch resolves 1.1 to 2.3 ns after rdy at 0.8 mV, and the same tt seed now ends at code 74 with 0.16 mV and no two-rail vote.

## Snap of the enable-delay ramp taken out

xsn pulled the ramp to vdda once the detector had switched. It was a regenerative loop, and the converter runs that met it inside a long time step stopped. It is taken out, so the ramp rises on its 0.5 uA source to near vdda and the starved detector's crowbar current fades as it goes. Taking it out did not stop the transient failures, which came at the same point of the ramp without it (doc/notes/benches.md). Power at tt rose from 289.9 to 291.0 uW, and the enable delays stayed 53 to 65 ns.
## A trim step exceeded 0.6 mV under mismatch

The binary trim DAC swapped 64 units for 63 at the carry from code 63 to 64, so that step carried the spread of 127 units. The kit gives every sg13_hv PMOS a width spread of 3 nm whatever its width, which was 1% of the 0.3 um unit, and with the threshold spread the unit current had a local sigma of 1.5%. In 24 copies at ff_hot the carry step reached 1.39 times the mean step, 0.67 mV. A throwaway deck that was not kept in the project drew 40 seeds at ff_hot of the reference and 127 separate units on a fixed drain voltage, and the steps of each arrangement were added up from the unit currents (largest step over mean step, worst seed):

| Units | Binary | 3 unary bits | 4 unary bits |
|---|---|---|---|
| W 0.3 um, L 15 um | 1.41 | 1.23 | 1.14 |
| W 0.4 um, L 20 um | 1.31 | 1.18 | 1.10 |
| W 0.6 um, L 30 um | 1.21 | 1.13 | 1.07 |

Larger units alone would need about nine times the gate area, and the time constant of the unit gate node grows with the square of L. Bits 3 to 6 now drive 15 unary segments of eight units, and bits 0 to 2 stay binary, so a carry swaps one segment for seven units. Each unit is W 0.4 um, L 20 um, at the same current density as before. A segment's path to latb is a series-parallel PMOS network on t3 to t6, which keeps the port list and needs no decoder. The reference is 14 of the same eight-unit arrays, and the reference NMOS mirror (xrn, xrm) is 4 um by 8 um because its mismatch scales every step.

The larger gate node held the reference back at start-up, and the first boost, which released late, drove the unit current to 5.5 times its final value. The boost now pulls vg with about 40 times the shortfall of the sense current against xsp, so it fades smoothly. With the latch nodes held at a fixed voltage, the DAC alone reaches 1% of its current 1.9 us after pd falls at ff_hot and ss_cold and 0.1% after 2.7 to 3.0 us, against 1.3 to 1.7 us and 1.7 to 2.3 us before.

Nodes of a segment network that are cut from the segment node as they join latb carry no current and drain through a PMOS under body effect, so the DAC output has a tail after a carry. At ff_hot the 63 to 64 change settles to 0.1 step in 37 ns and to 0.02 step in 160 ns, against 16 ns and 18 ns with the binary DAC. The first comparison after a trim change comes at least 45 ns later. The same floating nodes made the trimdac bench's sweep fail at the 63 to 64 carry in one seed at ss_cold, and the bench now puts a 1 Tohm shunt on every node.

The trim bench at ff_hot, samples 1 and 2, gave residuals of 0.4007 and 0.2408 mV with the final DAC (codes 68 and 61). With segment pass devices of W 0.5 um instead of 0.3 um the same seeds gave 0.0794 and 0.3209 mV (codes 69 and 61), so in sample 1 the search ended one step lower. Code 69 lies 0.08 mV from that seed's trip point, so the last vote had little margin. Whether the tail of the DAC or a vote taken from the losing rail (the comparator on this branch has both rails rising at small overdrive) decided it was not investigated.

## Enable delay stretched on the drawn core

The ramp of the enable delay picked up about 8 fF of wiring on the drawn core, on top of about 14 fF of capacitor and detector gates, and the delay grew from 56 to 81 ns at tt. The comp bench's fixed check times then fell before the decisions, and the power-up cycle ran into the 1.5 ns en-low pulse. The ramp current went first to 0.75 uA, which left 40.1 ns after the short pulse at ss_cold once the mirrored output latch was drawn, and then to 0.6 uA. On the extracted core the comp bench now gives 57.2, 47.5 and 63.0 ns after the short pulse and 21.3, 23.3 and 20.8 ns of delay at tt, ss_cold and ff_hot, with no wrong decision (signoff sim comp, extracted layout). The bench's short pulse moved from 1150 to 1450 ns, because power-up of the drawn core takes up to 440 ns. On the schematic, which no longer carries wire loads, the delay is shorter than on the drawn core.

## Search ended far from its trip on the drawn core

With the segmented trim DAC drawn, the trim search of tt samples 2, 3 and 5 and ff_hot samples 1, 4 and 5 found codes whose trip lay more than 1 mV away once measured, outside the ±1 mV measuring ramp, and the seeds that gave figures sat about one step off (0.44 mV at tt sample 1 and ff_hot sample 2). The votes of each bit agreed among themselves, so the DAC gave a different current during the search than in steady state.

The first guess was that the search started before the DAC reference settled. A trim run with every clk edge 2 us later (search from about 3.5 us) found the same codes with the same misses at tt samples 2 and 3 and ff_hot sample 1, and with the measuring strobe at a 78 ns period and 3 ns low, close to the engine's pulses, tt sample 2 missed the same way, so neither the start time nor the strobe timing was the cause.

The cause was the steering. The lata side of each steering pair and segment had its gate at vbc, so the unit drains sat at vbc plus a threshold while steered to lata and near the latch node while steered to latb, about 1 V apart (2.30 to 2.38 V against 1.27 to 1.38 V in an operating point of the bias and trim DAC at tt with the latch nodes held at 0.9 V). The drawn wiring puts 24 to 70 fF on each of those nodes (xtrim_s0 to xtrim_g15 in the extracted netlist), which 18 to 150 nA slew in 0.5 to 1.4 us, so a bit moved to lata delivered its current late. The search changes the code every 240 ns, saw too little current on lata at each trial, and kept bits it should have dropped.

Both sides now switch. Each lsup already gives both polarities, so the core takes the complements t0b to t6b as ports, each binary pair takes t on its latb side and the complement on its lata side, and each segment's lata path is the dual of its latb network on the complements (tests/test_trimdac_networks.py checks both networks at every code). In the same operating point the unit drains now sit at 1.25 to 1.38 V in either state. A first cut made the complements with seven inverters inside the trim DAC. Its trim runs met the residual at every corner, but each inverter output jumps between the rails in the trimdac bench's DC sweep of the codes, so the sweep fell back to gmin stepping about 400 times at ss_cold and a run took 14 minutes on the loaded machine against 1 to 2.5 minutes before.


## Enable delay followed vdda and the passives, not the preamplifier

The one-shot charged a small cap_cmim and the detector's gates from a 0.6 uA copy of vbp up to the threshold of a starved inverter near vdda/2. Its delay therefore grew with vdda, with the wcs capacitance and with temperature, and had nothing to do with the preamplifier's settling that it waits for. Timed with the engine's own release path at the core (doc/notes/benches.md), the core before this change gave enable delays of 69.9, 65.3 and 75.9 ns at tt, ss_cold and ff_hot, and 79.4 and 88.8 ns with ss devices at 125 C, 1.14 V and the wcs passives at vdda 3.0 and 3.6 V. At 3.6 V one bit took 105.4 ns there and three of the bench's decisions were wrong, so ten bits no longer fit in the 1 us period: the whole converter at that crossing took 1.012 us from sample falling to ready, the next rising edge of clk found the conversion still running, and a code came only every other period (`make crossings-adc` on the core before the change).

The ramp is now held at vdda in reset and pulled down while en is high by a cascoded 2 uA copy of the bias unit. The detector is a PMOS of xm1's size against a 2 uA sink, so it switches once the ramp has fallen by about the source-gate voltage that sets the bias current across xr1. The delay is about the ramp capacitance times xr1, whatever vdda, and it grows with xr1 as the preamplifier's own current falls. The ramp capacitance is NMOS gate oxide (xrm_k), which the capacitor corners do not move. The one-shot has its own 2 uA reference (xos_s, xos_c, xos_n), so the detector's edge disturbs no other stage's bias. On the extracted core the enable delay is now 52.6, 51.5 and 54.6 ns at tt, ss_cold and ff_hot and 43.7 to 64.2 ns over every crossing of benches/crossings/crossings.toml, and a bit takes at most 78.7 ns (`signoff sim benches/crossings/crossings.toml comp` on the extracted core, before and after). The whole converter at ss_hot_1v14_3v6 now takes at most 0.737 us from sample falling to ready, leaves at least 270 ns of tracking, and gives every one of its eight codes without error (the deck of `make crossings-adc` run by hand with ngspice).

Three first cuts of the new one-shot missed:

- A ramp sink that was neither cascoded nor the same size as its reference moved with the ramp's own voltage, so the delay still rose with vdda. The sink is now 1:1 with xos_n and cascoded from vcasn.
- The ramp was restored by a PMOS gated by rstb, which lags a short en-low pulse, so after the comp bench's 1.5 ns pulse the ramp was still low when en rose and the next enable delay was cut short. The restore PMOS xrm_r is now gated by en itself, and xdl_r, now 2 um wide, clears the detector output at once in reset, so a pulse that reaches the core only in part still resets the latch.
- Cutting the sink off once the detector had switched, to save its current, gave the circuit two DC states and the operating point did not converge, so it was dropped. The sink draws its 2 uA while en is high.

## The push-pull stage carried the last decision into the next bit

With the engine's own en-low of 4 to 7 ns at the core, the delay at 0.8 mV after 400 mV of the other sign was 21.7, 23.4 and 22.0 ns at tt, ss_cold and ff_hot, and 25.3 and 28.3 ns with ss devices at 125 C, 1.14 V and the wcs passives at vdda 3.0 and 3.6 V, against 25 ns allowed. The push-pull outputs s2a and s2b and the mirror inputs mua and mub recover from a large decision through the 100 kohm loads and the 1 um mirror devices, in about 3.5 ns, so a reset of a few ns left part of the previous decision on them. Two PMOS equalizers now short s2a to s2b (xesa, xesb) and mua to mub (xema, xemb) while en is low. The delay is now 13.3, 15.3 and 20.4 ns at tt, ss_cold and ff_hot and at most 24.1 ns over the crossings.

## Output latch took the wrong rail after a fast rdy edge

With the new one-shot's first NOR, rdy (the NOR of dl1 and rst) rose in 1.6 ns, and at ff_hot the output latch took the wrong rail at +0.8 mV: its slow tail is what gives the input pair time to act before the regenerative pair takes over, and the fast edge cut that time short. The NOR's pull-ups (xrd_p1, xrd_p2) are now 0.5 um by 0.8 um, so rdy rises over about 6 ns, and no decision of the comp bench is wrong at any corner or crossing.
