# Bench notes

Each entry is a first cut of a bench that missed, with its cause and the fix that was kept.

## Trip point read from the third stage did not match the decisions

The first trim bench read the trip point where the third stage's outputs thp and thn cross in a slow ramp, with the comparator idle. In one of five tt seeds this gave a residual of 3.55 mV at a code the search had found from the comparator's own decisions. The crossing leaves out the output latch, whose input pair adds its own offset at the third stage's output, so it is not the point at which the comparator decides. The bench now drives en from a steady 120 ns strobe once calibration has ended, records every decision while the input ramps up and down, and takes each trip point midway between the last decision of one sign and the first of the other. The tt seeds then gave residuals of 0.08 to 0.24 mV.

## Converter benches ran past the time-out

At reltol = 1e-4 the adc bench had not reached its end after 30 minutes at tt. During a conversion the median time step is about 20 ps, and each Newton iteration loads about a thousand PSP transistors. reltol was first raised to the ngspice default of 1e-3, which halves the run time, and the benches now stop once the last conversion they need has ended (adc at 12.85 us, ripple at 10.9 us). reltol later went back to 1e-4 with looser absolute and charge tolerances, as the last note says.

## Behavioural input sources stopped the trim bench

One trim seed stopped with 'timestep too small' at the branch of the B-source that formed the negative input. The two inputs are now plain PWL sources typed out from the same ramp.

## npn13G2 instances stopped runs at reltol 1e-3

With reltol = 1e-3 most trim seeds stopped during calibration with 'timestep too small' in a diode-connected npn13G2 (the vcasn reference xcs_q, a latch diode unit or the clamp replica), and the adc bench stopped at tt. rshunt = 1e12, gmin = 1e-11, trapezoidal integration, selft = 1 and an emitter resistor on xcs_q did not cure it. One tt seed that stopped at 1.15 us ran through to the end of the test window at reltol = 1e-4 with abstol = 1e-10 and chgtol = 1e-13, and took about as many time points as a plain reltol = 1e-3 run. Every simulation now uses these tolerances. abstol of 100 pA is under 1% of the 17 nA trim unit current, so it moves a trip point by far less than a trim step.

## Converter runs hit their time-out in CI

The landing CI stopped both the spec check and the fault check at about 1500 s, the 25-minute time-out of the adc bench: the adc run at tt, which took 24 minutes on this machine beside other runs, did not end in time there, so function_tt failed and the fault, which reruns it, could catch nothing. The adc and ripple benches now have the 30-minute maximum. That is a stop-gap, not a fix: CI then takes about an hour on 8 cores, twice the plan's 30 minutes. Two causes of the run time were found and neither is mended yet:

- ngspice lowers trtol from 7 to 1 whenever an XSPICE device is present ("Reducing trtol to 1 for xspice 'A' devices"), so with reltol = 1e-4 the truncation-error tolerance is ten times tighter than ngspice's own mixed-signal default. `set xtrtol=7` before `run` restores it; one adc run at tt with it stopped at 9.09 us with 'timestep too small', so it was not kept.
- The kit's cap_cmim puts 55 mohm in series with each capacitor, so the 2048 unit capacitors of the cdac add 2048 internal nodes, each held by an 18 S conductance, to a matrix whose smallest conductances are near 1e-12 S.

## 'Timestep too small' in the comparator's diode units, continued

The trim seeds that stop do so at the moment a decision is made: in tt sample 1 the enable-delay ramp had reached 1.53 V and was snapping to vdda while lata and latb stood still, so the failing Newton iteration is not driven by a fast change at the diode units themselves. By ngspice's vbicconv.c, the message names the first npn13G2 whose own convergence test (predicted against computed branch currents) fails after the node voltages have passed theirs. Tried on the stopping seeds: vntol = 1e-5 (six seeds), abstol = 1e-9 and abstol = 1e-8 (four seeds each), each run to the end of the bench; itl4 = 100 and trapezoidal integration only on tt sample 1 up to 2.2 us (itl4 = 100 stopped at the same 1.90 us; trapezoidal integration got past it). None of the full-length runs cured it; each moved the stop to another decision. Since abstol = 1e-8 did not help, a current tolerance too tight for the internal collector resistance is not the cause. Taking out the snap transistor, selft = 1, an ideal emitter resistor or 10 fF on the detector output each let tt sample 1 past its stop at 1.90 us in a 2.2 us run, which shows only that the stop moves with any change. In the adc bench at ff_hot, a .nodeset of the top plates and of lata and latb let the operating point through once (transient operating point after failed gmin and source stepping), and failed again with xtrtol = 7, so it was not kept either. The cause is still open and stays in signoff/pending.

## Converter run time and the convergence stops, third round

All runs here are hand reruns of signoff's run folders with the comparator fix of doc/notes/core.md ("Enable delay fired at once after a short reset") patched into cells.spice, each ngspice on one thread, eight cores shared by up to eleven runs. Nothing in this entry cured the stops; the tolerances stay as they were.

- Where the time goes: a profile of the adc bench at tt (perf, first 0.8 us) puts about half the time in the PSP transistor model (psp103.osdi and its pow and log calls) and the matrix load at 40 of 54 s; the circuit has 10256 equations. The 32878 accepted time points of the full run sit mostly in bursts of about 250 points in the 15 ns around each decision, about 60 ps apart, and the 2 ns maximum step sets the rest.
- The comparator fix makes each bit wait for the whole enable delay, which the glitch had skipped, so the first code now comes 5.10 us after enable instead of 3.92 us (adc at tt with the project's tolerances, 28.5 minutes beside ten other runs; every code error 0 LSB).
- Looser settings on the adc bench at tt, each one run: xtrtol = 7 stopped at 7.29 us; reltol = 1e-3 at 2.06 us; both at 6.05 us; reltol = 1e-3 with pivtol = 1e-11 at 7.29 us (trouble at node xda1.e); reltol = 1e-3 with pivtol = 1e-10 at 6.11 us; xtrtol = 7 with pivtol = 1e-11 at 6.41 us; all three with pivtol = 1e-11 at 10.17 us, about 20 minutes in. Judged from how far each had got against the clock beside the others, none ran faster than about 1.4 times the project's settings. So the adc and ripple benches keep the project's tolerances, and the configuration doubles signoff's time-outs (patience = 2) so that a converter run beside the other benches is not cut off at 30 minutes.
- Every stop reports a time step of one eighth of 1e-11 of the maximum step. Read against ngspice's dctran.c, niiter.c and vbicload.c (public source, not rebuilt here), that was taken for a Newton failure at the smallest step. The next entry corrects this: the smallest step is only where the run gives up after a chain of failed solves that starts at a normal step, and the npn13G2 named only flagged the last iteration. On the stopping trim seed (tt sample 1, 1.90 us, stops mid-ramp of the enable delay with no digital event pending) these let it past that point in a 2.2 us run: xtrtol = 1000, maxord = 1, pivtol = 1e-11 and 1e-10, abstol = 1e-6 and 1e-5, and replaying the engine's outputs from PWL sources instead of d_cosim. These did not: pivrel = 0.1 and 0.5, pivtol = 1e-9, bypass = 0. Run to the end of the trim bench on the fixed comparator, pivtol = 1e-11 stopped on tt samples 1, 2 and 3 (0.52, 1.89 and 1.05 us) and the project's settings on samples 2, 3 and 4 (5.83, 1.59 and 6.67 us), so pivtol is no cure. A plain 45 kohm resistor in place of the rppd in every cmp_unit stopped all four seeds tried, three of them earlier than with the rppd, so the kit resistor is not the cause either.
- The KLU solver fails the adc operating point with 'singular matrix' at the internal source node of the cdac switch-driver NMOS xsgn1.

The cause of the stops was still open then, and the trim rows and the converter rows at ss_cold and ff_hot stayed in signoff/pending.

## Transient stops at the enable-delay snap

Every run here is a hand rerun of a signoff run folder with stock ngspice 45, one thread each, with eight to eleven runs sharing the eight cores, so the CPU times are those of a loaded machine.

- Where the runs stop: every node of trim tt sample 3 (project settings, stop at 1.58632 us) and 38 nodes of the adc at tt started from a supply ramp (2 ns maximum step, stop at 5.17324 us) were saved up to the stop. Both stop at the enable-delay snap. The ramp rmp stood at 1.57 and 1.67 V and the detector output dl1 was falling through 2.69 and 2.37 V, with rdy still low and the output latch idle. The last accepted steps were 5 ns and 5 ns in the trim run, 2 ns and 0.97 ns in the adc run, so the regeneration began inside a long step. An earlier snap of the same adc run passed because the step control rejected a 1.62 ns step and went on at 0.33 ns before dl1 fell.
- More Newton iterations do not help: with itl4 = 100 trim tt sample 3 stopped at the same 1.58632 us.
- Reading of ngspice's dctran.c, niiter.c and osdiload.c (public source, not rebuilt here): after a failed Newton solve the step is cut by eight and the solve restarts, and the OSDI devices (every PSP transistor and rppd) take their starting point from the last iterate of the failed solve, not from the last accepted time point. This may be why no smaller step recovers once a solve at the snap has failed; it was not confirmed by an instrumented build. The instance named in the message is the last one that flagged non-convergence in the last iteration (its junction limiting or its own current test), so it is a symptom.
- The supply ramp alone does not cure the stops: started from a 50 ns ramp with `uic`, the adc at tt stopped at 5.17 us (2 ns maximum step) and trim tt sample 3 at 6.43 us (5 ns).
- A 0.5 ns maximum step with the ramp start cured every stop seen: the adc finished at tt (every code error 0 LSB, first code 5.10 us, 289.9 uW, 2108 s CPU) and at ff_hot (0 LSB, 5.15 us, 2017 s), and all fifteen trim runs finished (tt, ss_cold and ff_hot, samples 1 to 5, 545 to 644 s CPU each). Their residuals were 0.0004 to 0.4007 mV, every one under 0.8 mV. These settings are now in the adc, ripple and trim benches. At tt the adc figures are those of the last CI run from an operating point with the 2 ns step (0 LSB, 5.10 us, 290 uW), so the change moved none of them.
- Looser settings with the 0.5 ns step and the ramp start were tried for speed and not kept. xtrtol = 7 (ngspice's trtol without XSPICE devices) ran the adc about 1.5 times faster and finished at ss_cold (0 LSB, 1491 s) and ff_hot (1 LSB, against 0 LSB without it, 1386 s), but stopped at tt at 5.177 us, at the same snap as the 2 ns run. reltol = 1e-3 stopped trim tt sample 3 at 1.18 us.
- A limit only where it is needed was tried on trim tt sample 3: two 45 MHz sines in quadrature across 1 pF, gated by B-sources while go_h was high and neither output had risen, hold the step near 0.5 ns in that window alone. The run finished but took 711 s of CPU against 583 s for the plain 0.5 ns limit, because the enable delay fills most of each 120 ns strobe period and the sines add their own step cuts, so it was not kept.

The cure sits in the benches, not in the circuit. A gentler snap in the one-shot (a weaker xsn, or a detector with less gain) might let the step control follow the regeneration without the global limit, and was not tried. The cost is run time. In the CI run that first used these settings, a trim run took 8 to 13 minutes beside the other benches (3 to 8 before), an adc or ripple run 31 to 36 minutes, and the faulted adc run 31 minutes alone. The whole .ci/run took 80 minutes and 369 CPU-minutes on 8 cores, well over the 30 minutes and 200 CPU-minutes planned.

## Run time, fourth round

Every run here is a hand rerun of a signoff run folder of the comparator with the one-hot output filter and without the enable-delay snap (doc/notes/core.md), stock ngspice 45 on one thread, with six to eleven runs sharing the eight cores. CPU times are those of that loaded machine. The project's settings are gear integration, reltol 1e-4, the supply-ramp start and a 0.5 ns maximum step.

- Reference at the project's settings: the adc at tt took 1775 s (code error 0 LSB, first code 5.108 us, 291.0 uW), trim tt sample 3 525 s (code 59, residual 0.32 mV, hysteresis 0.15 mV) and sample 4 568 s (code 74, 0.16 mV).
- Without the snap and with a 5 ns maximum step, the adc at tt finished in 1404 s with the same figures (0 LSB, 5.107 us, 291.3 uW), but trim tt sample 3 stopped at 3.355 us. Its saved nodes show the same place as before: the ramp at 1.66 V, dl1 falling through 2.1 V, rdy starting to rise and the output latch idle, after steps of 5 ns. Without the snap nothing there regenerates, so the stop does not need positive feedback, only a high-gain point entered with a long step.
- xtrtol = 7 stopped every run tried: the adc at tt at 37 ns and trim tt sample 3 at 3.41 us with a 5 ns step, the adc at 3.03 us and the trim seed at 10.4 us with 0.5 ns.
- Trapezoidal integration with a 5 ns step finished trim tt samples 1 and 3 (323 and 333 s), but stopped samples 2, 4 and 5 at 1.51, 2.22 and 2.12 us and the adc at ss_cold at 14 ns. It also moved sample 3's residual from 0.32 to 0.24 mV and its hysteresis from 0.15 to -0.01 mV.
- The KLU solver made the adc slower: it had not finished after 2940 s, against 1775 s with the default solver, and was stopped.
- Kept: the trim bench's two ramps at the found code now span ±1 mV at the same slope (1.33 mV/us, one decision per 0.16 mV), which shortens the run from 11.7 to 8.7 us. The slow-vdda variant uses the same ramps. On tt samples 3 and 4 the short bench found the same codes (59 and 74) and residuals of 0.36 and 0.20 mV against 0.32 and 0.16 mV, and hysteresis of -0.01 and -0.01 mV against 0.15 and 0.15 mV. Each trip point is read midway between two decisions 0.16 mV apart, and the shorter ramps place the decisions differently, so these figures move by up to one decision step between the two benches. The planted fault aims at a short polarity check of the analog top (4 minutes) in place of the adc run (30 minutes), which it fails as well.

So the 0.5 ns step stays, because it is the only setting under which every run tried has finished, and the converter runs cannot reach the 8 CPU-minutes planned for the adc: even the 5 ns run that finished took 23 minutes. The adc and ripple runs spend their time in about 250 steps of about 60 ps around each of the roughly 110 decisions, and each step loads 1129 PSP transistors and 2077 cap_cmim.

## Model bench: the DC trip point is not where the comparator decides

The first model bench gave the model the trip point of each trim code from the trimdac walk, the crossing of the third stage at DC. Its delay run then took the wrong rail at 0.2 mV and at 0.05 mV in two of five tt seeds, and at tt seed 3 the model's search ended at code 65 where the transistors' ended at 66. The output latch adds its own offset behind the third stage, divided by the gain to the third stage (114 at tt, 431 at ss_cold, 26.5 at ff_hot), so the comparator decides up to 1.7 mV (ff_hot) away from the DC crossing.

Second cut: the delay run first bisects the decision point at code 64 with ten real decisions (a behavioural offset held on a capacitor in the testbench moves against each decision by a step that halves each cycle, 1.28 mV first), and the model's table is the DC walk shifted by that amount. 13 of 15 runs then agreed exactly. ss_cold seed 3 missed by 0.24 mV because the model's noise tipped its last bit, ff_hot seed 2 missed by 0.45 mV (model code 56, transistors 55), and ff_hot seed 4 took the other rail at 0.05 mV right after the bisection.

Third cut: the same with the bisection at the code the transistors found, behind the top-plate switch and the 6.3 pF load as in the search, and the model's search for the agreement run without noise, because ngspice's transient has none (the spectrum keeps the noise). ff_hot seed 2 still missed by 0.45 mV. A rerun of its search with the rails saved showed three unanimous cmp_n votes at code 56, where the bisection at code 55 put the decision point of code 56 at -0.045 mV. The shift is not the same at every code: at a carry the steering changes which devices load lata and latb.

Fourth cut, kept: the bisection runs at the found code and at the next code up, the two codes that settle the search's last bit, and the model takes each one's own decision point there and the found code's shift elsewhere. Either rail may win below 0.5 mV of overdrive in the delay run, because the previous decision can still tip the comparator there. The 15 runs (`signoff sim signoff/pipsar.toml model --corner tt,ss_cold,ff_hot`) then agreed exactly in 14, and ff_hot seed 2 still missed by 0.455 mV: the bisection at code 56 itself gives -0.045 mV, so the static decision point keeps code 56, while the search drops it with three unanimous votes that follow three cmp_p votes at code 48 (about 3.9 mV of overdrive). The comparator therefore carries a memory of its previous decision of at least 0.045 mV at ff_hot, where the gain to the third stage is 26. The model has no memory term, and the row stays open in signoff/pending with this figure. A memory term would need its own bisection after primed decisions of each sign.

Fifth attempt, a hand study of ff_hot seed 2 with no change kept. The run folder came from `signoff sim signoff/pipsar.toml model --corner ff_hot --samples 2 -j 2` on the commit that adds the model bench to sign-off; its search, delay and trip decks were edited and rerun by hand with stock ngspice 45 on one thread. All figures are decision points at code 56 in mV, where a positive one drops the code:

- The bench as it is (20 ns with go low, 130 ns high, from an operating point): -0.045.
- go low for 3.4 ns, the time the engine leaves it low in the search (its rails clear 3.2 ns after go falls): -0.020 with go high for 146.6 ns, -0.035 with 95 ns.
- Each bisection decision right after a decision at +4 mV or at -4 mV (3.4 ns low, 95 ns high): -0.035 and -0.0275. The memory of the previous decision is therefore under 0.01 mV, and the fourth cut's reading of it was wrong.
- The bisection started 2.27 us after a 50 ns supply ramp, where the search reaches code 56: -0.010; started 12 us after it: -0.030. The bias still settling after power-up moves the point by about 0.02 mV.
- go made by a kit NOR gate from the two rails, so that it falls right after each decision and rises once the rails clear, as the engine makes it, 2.27 us after a supply ramp, with the held offset stepped by each rail pulse: -0.06.
- The trim ports driven through kit buffers and lsup from 1.26 V sources, as the engine drives them, in place of ideal 3.6 V sources (3.4 ns low, 95 ns high, from an operating point): -0.105.
- The search itself with a differential input offset: at -0.1, -0.05 and +0.05 mV it votes cmp_n three times at code 56 and ends at code 55, as at zero; at +0.1 mV it votes cmp_n, cmp_p, cmp_n and still ends at 55. Inside the search the decision point of code 56 therefore lies near +0.1 mV.

The search's own context puts the decision point about 0.1 mV above any of the static bisections, and of the effects tried, the short reset, the previous decision and the time since power-up move it towards the search by about a third of the gap, and the engine's way of driving go and the trim ports moves it away: with the short reset and the power-up timing together, the bisection still gives -0.010 against +0.05 to +0.1 in the search. Driving go and the trim ports as the engine does moves the bisection the other way, to -0.06 and -0.105. The decision point thus moves by up to about 0.1 mV with how the comparator is driven, in directions that do not add up to the search's; the code changing 3.4 ns before the first vote at it was not isolated. The row stays open with 0.455 mV. A model that fits the search by rerunning it with offsets would only copy the transistor result, so it was not built.

## Run time, fifth round

Every run here is a hand rerun of a signoff run folder (`rusage all` added after `run`), stock ngspice 45 on one thread, with six to ten runs sharing the eight cores, so the CPU times are those of a loaded machine. Each block of the adc run has this many devices, counted in the run's netlist:

| Block | Instances | MOS each | Other devices each |
|---|---|---|---|
| core (extracted) | 1 | 515 (68 sg13_hv_nmos, 447 sg13_hv_pmos, 255 of them trim DAC units) | 21 npn13G2, 23 rppd, 4 rhigh, 6 cap_cmim, about 1500 extracted capacitors |
| cdac | 1 | 388 | 2050 cap_cmim, 4 rhigh |
| lsup | 21 | 12 | 1 cap_cmim |
| sg13g2_buf_2 | 21 | 4 | |
| lsdown | 3 | 4 | |

That is 1251 MOS in all, 41% of them in the core. The cap_cmim add a node each behind their 55 mohm series resistor, which is why the matrix has 11257 equations.

| Run | Equations | Time points accepted, rejected | Newton iterations | Analysis CPU | Load, factor, solve |
|---|---|---|---|---|---|
| adc at tt, whole, 0.5 ns maximum step | 11257 | 52776, 12339 | 214755 | 3434 s | 73%, 16%, 6% |
| adc at tt, whole, 2 ns maximum step | 11257 | 34726, 13006 | 175735 | 2686 s | 74%, 15%, 6% |
| trim tt sample 1, whole (the bench since dropped) | 5162 | 29105, 5625 | 114758 | 905 s | 78%, 13%, 4% |
| model tt sample 1, search deck | 5136 | 10044, 1826 | 38718 | 291 s | 79%, 13%, 3% |
| model tt sample 1, delay deck | 4433 | 22871, 749 | 62262 | 395 s | 77%, 14%, 4% |

The model seed spends 109 s in its trip deck, 4 s in caps, 20 s in noise and 24 s building and running the model besides these two decks.

Where the steps go: a 3.6 us window of the adc at tt, with 60 inner nodes saved, was split into 2 ns bins after each fall of go in the trim search, and each step was given to the saved node with the largest third divided difference over its level (a proxy for the truncation error). A search vote takes about 78 ns and about 330 accepted steps. About 150 of them fall in the 6 ns from go falling to the comparator's reset being complete, on the go path (the kit buffer's inner node, its output, the lsup latch nodes and go_h) and the comparator's rst, rmp and rdy, and about 50 in the 6 ns around the output latch's decision and the outputs. The 0.5 ns maximum step sets the other 130, from the end of the reset to the detector's crossing. The cdac is parked during the search, and in a conversion each bit adds the switching of its group lines and bottom plates.

Changes tried on that window, one at a time (points accepted, Newton iterations):

| Change | Points | Iterations |
|---|---|---|
| none, 0.5 ns maximum step | 9023 | 26912 |
| the engine's output edges 500 ps in place of 70 ps | 9059 | 27458 |
| 2 ns maximum step | 3914 | 16357 |
| 2 ns maximum step and itl4 = 30 | 3914 | 16357 |
| 2 ns maximum step and maxord = 3 | 3914 | 16357 |

Slower engine edges change nothing, because the kit buffer restores a fast edge at its output. itl4 and maxord change nothing either, so no solve reached ten iterations and the rejected points are rejected on truncation error.

The 2 ns maximum step was then run whole. The adc finished at tt, ss_cold and ff_hot with every code error 0 LSB, first codes of 6.279, 6.236 and 6.348 us and power of 366.8, 312.4 and 431.3 uW, against 0 LSB, 6.280, 6.24 and 6.35 us and 366.6, 312 and 431 uW at 0.5 ns. ripple gave a quiet code of 512 and a shift of 0 LSB at all three corners, as before. trim_ramp gave residuals of 0.2003, 0.2002 and 0.3604 mV and waits of 1.371, 1.238 and 1.438 us after ok at tt, ss_cold and ff_hot, against 0.20, 0.20 and 0.36 mV and 1.37, 1.24 and 1.44 us. The adc run at tt took 2679 s of CPU against 3412 s: 34% fewer points, but 18% fewer iterations, because the rejected points did not fall. The adc, ripple and trim_ramp benches now hold the step to 2 ns.

The model bench's decks keep their steps. With a 2 ns step in the delay deck the bisection's decision point at tt sample 1 moved from +0.085 to +0.145 mV about the DC trip point, so the model's code moved from 63 to 62 and the agreement from 0 to 0.36 mV. The transient decision point therefore depends on the step by about 0.06 mV, which is as large as the search-context shift of the ff_hot sample 2 agreement miss, and the search (0.5 ns) and the bisection (0.25 ns) do not share a step. With a 2 ns step in the search the codes of tt samples 1 and 2 did not move (63 and 55), but the search decides at the same small overdrives, so it keeps its 0.5 ns.

## Merged trim DAC arrays exposed two model bench failures

The trim DAC's 112 reference units and 8 sense units set no step of their own, so each group was drawn as one PMOS of L 20 um with a single finger (Magic extracts every finger as a device of its own). A wide channel carries less current per um than the 0.4 um units (0.78, 0.66 and 0.88 of it at 44.8 um at tt, ss_cold and ff_hot, in a nominal DC deck that was not kept), so the reference was made 57.6 um wide to keep the unit current at tt. The binary units and the segments stayed units: drawn as one device each, a segment carried about 6.3 units and the smallest step of each of 30 tt seeds fell to 0.13 to 0.22 mV (schematic). The extracted core went from 569 to 449 devices, signoff/core.toml passed once a trim riser was moved two pitches away from lata (the first cut gave core_delay 25.08 ns at ff_hot through 3.5 fF of coupling), and `make mismatch-30-trimdac` gave a worst step of 0.483 mV (sample 4) with a mean of 0.426 mV.

Magic numbers the devices of the new core differently, so every seed's mismatch falls on other devices. The model bench at tt, ss_cold and ff_hot (`signoff sim signoff/pipsar.toml model --corner tt,ss_cold,ff_hot --samples 5`) then failed at three seeds. At tt sample 5 the delay deck's operating point failed ('timestep too small' in a diode-connected npn13G2), which a 1 Tohm rshunt cured in a rerun of the operating point alone. At ff_hot samples 2 and 4 every bisection decision took one rail, because the decision point lay more than 2.56 mV, the bisection's range, below the DC trip point: the output latch's offset, divided by a gain of about 25 to the third stage, gave shifts of -1.18, +1.55 and -1.36 mV at the other three ff_hot seeds and 0.33 mV in the nominal ff_hot run. Every other run of the model bench agreed exactly (agreement 0 mV). The bisection needs a wider range, for example a first step of 5.12 mV with two more cycles for the same resolution, before the merged core can go in, so the merge was taken out again and the core is drawn as before.


## Run time, sixth round

The model bench was run whole at tt, ss_cold and ff_hot (`signoff sim signoff/pipsar.toml model --corner C -j 4`, the nominal run and samples 1 to 5), once as committed (search deck 0.5 ns maximum step, delay deck 0.25 ns) and once from a copy with the search's maximum step at 2 ns, as in the adc bench, and the delay deck's at 0.5 ns. The two ran side by side, four runs each on the eight cores, so the CPU times below are those of a loaded machine.

| Deck | As committed, CPU a run | 2 ns search, 0.5 ns delay deck |
|---|---|---|
| trip, caps, noise, model | about 78 to 102, 3, 13 to 21 and 13 s | the same decks |
| search at tt, ss_cold, ff_hot | 224 to 242, 214 to 265, 221 to 233 s | 160 to 197, 137 to 170, 155 to 187 s |
| delay at tt, ss_cold, ff_hot | 256 to 279, 545 to 653 s, (ff_hot below) | 177 to 206, 392 to 511, 176 to 206 s |

A seed at ss_cold takes about 950 s of CPU, two thirds of it in the delay deck, where cold decisions are slow. The variant saves about a fifth of a seed, but it moves figures:

| Run | transistor code | bisected shift at that code (mV) | transistor residual (mV) | model code | agreement (mV) |
|---|---|---|---|---|---|
| tt sample 1 | 63, 63 | +0.085, +0.115 | 0.038, 0.008 | 63, 63 | 0, 0 |
| tt sample 2 | 55, 55 | -0.305, -0.315 | 0.131, 0.141 | 55, 55 | 0, 0 |
| tt sample 3 | 66, 66 | -0.155, -0.180 | 0.087, 0.112 | 66, 66 | 0, 0 |
| tt sample 4 | 62, 62 | -0.095, -0.155 | 0.348, 0.408 | 62, 63 | 0, 0.381 |
| tt sample 5 | 59, 59 | +0.120, +0.135 | 0.199, 0.184 | 59, 59 | 0, 0 |
| ss_cold samples 1 to 4 | 62, 56, 63, 61 in both | moved by +0.010, -0.005, -0.005, -0.020 | moved by at most 0.02 | the same | 0 in both |
| ff_hot sample 1 | 62, 62 | +0.905, +1.540 | 0.235, 0.400 | 62, 61 | 0, 0.307 |
| ff_hot sample 2 | 55, 55 | -1.710, -2.315 | 0.500, 1.105 | 56, 57 | 0.455, 0.939 |
| ff_hot sample 3 | 71, 70 | -1.085 (code 71), -1.280 (code 70) | 0.131, 0.794 | 71, 71 | 0, 0.681 |
| ff_hot sample 4 | 64, 64 | -0.195, -0.225 | 0.126, 0.156 | 64, 64 | 0, 0 |
| ff_hot sample 5 | 56, 56 | +0.470, +0.515 | 0.188, 0.143 | 56, 56 | 0, 0 |

Each cell gives the committed run first. Two things follow. With the 2 ns step the search ends one code lower at ff_hot sample 3 (70 against 71), so the search keeps its 0.5 ns. And the decision point that the delay deck bisects depends on its step: by up to 0.06 mV at tt and ss_cold, in either direction, but by 0.6 mV at ff_hot samples 1 and 2, where the shift about the DC trip point is largest (+0.9 and -1.7 mV at 0.25 ns) and grows by a third to a half at 0.5 ns. At 0.5 ns the ff_hot residual reached 1.1 mV, over the 0.8 mV limit. So the delay deck keeps 0.25 ns, and neither change was taken. The ff_hot figures also show that the bisected shift is not converged in the step at 0.25 ns; a run of the ff_hot sample 2 delay deck at 0.125 ns is below.

Two changes that move no figure were made instead. sndr_nominal, the project's own row behind the planted cdac fault, read a nominal model bench run at tt, the only model run that no other row needed (about 620 s of CPU at tt in the runs above), and the fault stage ran it once more. It now reads the cdac bench (benches/cdac_sndr.py): the model bench's caps deck on the cdac at the corner and the real-number model on those capacitances with the comparator that the architecture budgets (no offset, the 0.42 mV trim step, no noise, every decision within a 50 ns enable delay). It took 18 s alone (`signoff sim signoff/pipsar.toml cdac --corner tt`) and gave 60.95 dB, the quantization limit of 60.96 dB, against 60.61 dB for the whole nominal model run, which adds the comparator's noise; with the fault's patch applied to a copy it gave 27.59 dB, as the whole model bench did (27.6 dB). The sndr row still takes its fifteen model bench runs. And .ci/run now starts signoff/core.toml and signoff/pipsar.toml together, each printing once it has ended, so the core's five minutes no longer come before the converter's runs.

The delay deck was then rerun by hand at a 0.125 ns maximum step from the run folders above (ngspice with signoff's start-up file, one thread), at the two seeds whose shifts moved most:

| Seed | 0.125 ns | 0.25 ns (committed) | 0.5 ns |
|---|---|---|---|
| tt sample 4, codes 63 and 62 | -0.0725, -0.0700 mV | -0.0725, -0.0950 mV | -0.1675, -0.1550 mV |
| ff_hot sample 2, codes 56 and 55 | -1.6725, -1.6750 mV | -1.7025, -1.7099 mV | -2.3175, -2.3150 mV |

So the bisected decision point is within 0.025 to 0.035 mV of its 0.125 ns value at 0.25 ns, and 0.1 to 0.6 mV away at 0.5 ns: 0.25 ns is the coarsest of the three steps that the figures can stand on, and the model bench's residual and agreement carry about 0.03 mV of step error.

The same question was put to the ff_hot sample 2 agreement miss, where the search (0.5 ns) drops code 56 that the bisection (0.25 ns) keeps by 0.045 mV. Rerun by hand at a 0.25 ns maximum step, the search deck of that seed still ended at code 55 (3.302 us, 21 votes, none with both rails high, against 3.301 us at 0.5 ns), and at 0.125 ns the bisection keeps code 56 by about 0.015 mV instead of 0.045 mV. So the step explains at most a third of the gap, and the search-context shift of about 0.1 mV remains; this is the sixth recorded attempt on that row.

With these two changes a `.ci/run` on a fresh clone with an empty HOME (commit "Read sndr_nominal from a cdac bench of about a minute, ...") took 63.7 minutes, against 89 minutes before the trim bench was dropped. Its spec check took 3545 s and its faults 201 s, with signoff/core.toml beside them (436 s of spec). Every figure that the README's results table gave from the CI run before came out the same, read row by row from its values.csv and logs; the residual, offset-before-trim and two-rail rows, which the trim bench gave then, now come from the model bench, whose fifteen runs gave per seed exactly the committed figures in the table above. The adc runs took 37 to 39 minutes, the ripple runs 30 to 31, the trim_ramp runs 7 to 9, and the model runs 9 to 16 minutes (186 run-minutes in all); the runs added up to about 470 run-minutes. Up to four hand runs of the model decks shared the machine in its first 20 minutes. A second fresh-clone `.ci/run`, of the commit that brought the ci_time row up to date, with nothing else on the machine, took 64.2 minutes (spec 3562 s, faults 213 s: polarity_errors 4, the cdac bench's SNDR 27.588 dB and 36 logic bench failures under the three planted faults).

## Where a conversion's time steps go

The adc deck of the CI run above (tt) was rerun by hand to 6.85 us, its first conversion after calibration (6.0 to 6.78 us, ten decisions, twenty edges of go), saving every node voltage from 5.99 us (ngspice with signoff's start-up file, one thread, two to five runs on the eight cores). The window holds 3247 accepted points, about 325 a decision, 309 of them at the 2 ns floor, with a median step of 31 ps. Each step was given to the node whose third divided difference times the step cubed, over a tolerance, was largest, a proxy for the truncation error that sets the step (ngspice itself bounds the error of each device's charges, so this points at places, not at exact counts). With one tolerance for every node (1e-4 of 3.3 V), 1671 steps fall on circuit nets and 1382 on the PSP devices' internal nodes, most of them the internal gate node, which follows its gate net; with each node's own tolerance the internal nodes take more. The nets that lead are the comparator's reset and enable-delay chain (dl1 147 steps, rstb 104, rd1 91, rdy 59, dn and dp 150, lka and lkb 87, lt 38), the go level shifter's output go_hb (140) and inner nodes, the output latch and the outputs (cmp_p and cmp_n 112, outp and outn 62), and the go buffer's inner net (25). By block, of the 2937 steps below the floor, the cdac takes about 1000 (34%, spread over hundreds of nets: its drivers' NOR stacks, the switch gates and the unit capacitors' inner nodes, a few steps each), the core 850 to 920 (30%), the go level shifter about 400 (14%), the output latch's outputs and lsdown 250 to 310, the other level shifters 100 to 240 and the go buffer 60 to 110, whichever of the two tolerances is used. No one net or stage holds most of them.

Then one thing was changed at a time on the same deck, each run to 6.85 us (points in the window from 5.99 us, then points, Newton iterations and analysis CPU from time zero):

| Change | Window points | Points, iterations, CPU from 0 |
|---|---|---|
| none | 3247 | 15060, 53451, 617 s |
| 100 fF more on every cdac switch gate (hi and lo of each bit), slower switch drivers | 3198 | 15022, 53142, 599 s |
| 50 fF more on both outputs of every lsup | 3352 | 15204, 53107, 604 s |
| the go line's kit buffer taken out, the engine's bridge driving lsup | 3203 | 14672, 51621, 591 s |
| 50 fF more on the output latch's outputs outp and outn | 3457 | 16137, 55959, 627 s |

None moves the count by more than 7%: slower edges take as many steps as fast ones under the error control, and one stage fewer on the go path saves about 4 steps a decision. The steps are spread over some twenty-five switching nets that each decision drives in turn, so fewer time points would need fewer switching stages per decision or fewer decisions per run, not slower edges. These were throwaway runs; nothing in the circuit was changed.

## Comp bench timed an en-low pulse that the engine does not give

The comp bench gave the core a fixed 5 ns en-low pulse between steps from ideal sources, and timed the enable delay after it. The engine releases go through lsdown, the OR of the two rails, three kit delay cells and a pair of flops, so the core's en is low between bits for as long as that path takes, and a bit lasts from one rise of en to the next. The bench now builds that release path from kit cells as the engine's RTL has it (sg13g2_or2_1, three sg13g2_dlygate4sd3_1, sg13g2_dfrbp_1 for taken and released, sg13g2_xnor2_1 and sg13g2_and2_1), and drives the core's en from it through sg13g2_buf_2 and lsup. delay_ns is read at the last crossing of thp and thn before rdy, the one that the output latch reads. The bench prints en_low_ns (4.5, 5.4 and 4.0 ns at tt, ss_cold and ff_hot, and 3.0 to 6.8 ns over the crossings), enable_ns, bit_ns and delay_ns over five bits. Each comparator input is a 6.5 pF top plate with 50 fF of wiring behind 40 ohm, which settles a 400 mV step to half an LSB in 1.6 ns, as the cdac's own MSB step does from its drivers (benches/blocks/cdac_settle.sp gives 1.0 to 1.7 ns over the corners). Three first cuts missed:

- With the kit-cell loop running freely, the transient stopped with 'timestep too small' at late, the delay chain's output. Three more flops (phase, ended, stop) now count the bits and stop the loop after the fifth, and from 600 ns the loop is held cleared and the bench's open-loop steps follow as before.
- The operating point did not converge with the flops in the loop. A .nodeset of every flop output at its cleared state and a 1 Tohm shunt on every node let it through, and the transient's operating point starts from +400 mV, since at the trip point the output latch has no single solution.
- The input step taken straight from the flop outputs carried their overshoot through zero, so the 0.8 mV step briefly took the other sign. The step now follows the flop outputs through a tanh threshold.

The 30 fF line load on en that the converter's go line carries is left off in the comp bench, because with it the 1.5 ns en-low pulse of enable_after_short_reset reaches the core at tt only as a partial dip; the engine's own pulse at the core, en_low_ns above, is 3 to 7 ns.

The bench also prints bit_ns, from one rise of en at the core to the next, which the project's row bit_time holds to 80 ns, so that ten bits and the engine's sampling leave tracking time in the 1 us period, and adc_post.py prints conversion_us, from sample falling to ready, which the project's row conversion_time holds to 0.85 us.

## Bisection range of the model bench, again

The one-shot and the push-pull equalizers of doc/notes/core.md add devices to the core, so Magic numbers them differently and every seed's mismatch falls on other devices again. In the landing CI run of that core the delay deck of ff_hot sample 4 took one rail in every cycle of its bisection, and every model row there had no value: the decision point lay beyond the 2.56 mV that a first step of 1.28 mV reaches. The bisection now starts at 5.12 mV and takes twelve cycles, as the note on the merged trim DAC arrays proposed, so it reaches 10.2 mV either way and ends at the same 2.5 uV step; each seed's delay run is 0.6 us longer. In the CI run of the change the bisected shifts about the DC trip point at the found code were -0.37 to +0.20 mV at tt, -0.07 to +0.06 mV at ss_cold and -2.72 to +1.26 mV at ff_hot, where sample 4 gave -2.72 mV and sample 1 -2.47 mV (`.ci/run` on a fresh clone of the change). The agreement then missed at tt sample 1 (0.401 mV) and ff_hot sample 4 (0.453 mV), in each at a code whose decision point lies within 0.025 mV of zero, and met exactly in the other 13 runs; ff_hot sample 2, the seed of the six attempts above, now agrees, since its mismatch falls on other devices.
