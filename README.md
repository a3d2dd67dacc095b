# pipsar

pipsar is a 10-bit, 1 MS/s asynchronous successive-approximation ADC macro for IHP SG13G2. A differential binary cap_cmim DAC samples the input on its bottom plates, a BiCMOS comparator on the 3.3 V rail decides each bit, and a SystemVerilog engine on the 1.2 V rail runs the search. At every enable the engine ties both comparator inputs to vcm and searches a 7-bit current trim that nulls the comparator offset, before the first conversion starts. The macro runs from a 1.14 to 1.26 V core rail (vdd) and a 3.0 to 3.6 V rail shared with the I/O drivers (vdda), over -55 to 125 C. Full scale is ±0.8 V differential about a 0.4 V common mode, so 1 LSB is 1.5625 mV.

```
                 1.2 V domain (vdd)                      3.3 V domain (vdda)
  clk   ──▶┌──────────────┐ sample, cal, d[9:0] ┌──────┐ ┌──────────────────────────┐
  en    ──▶│  sar_engine  │────────────────────▶│ lsup │▶│ cdac: two binary halves, │◀── vinp, vinn
  rst_n ──▶│ SystemVerilog│                     └──────┘ │ vcm divider, switch drive│◀── vref
           │              │ trim[6:0], go, pd  ┌──────┐  └────────────┬─────────────┘
           │              │───────────────────▶│ lsup │──┐    topp, topn
           │              │                    └──────┘  │ ┌──────────▼───────────────┐
           │              │◀─ cmp_p, cmp_n, ok ┌────────┐ └▶│ core: bias, trimdac,     │
           └──────┬───────┘                    │ lsdown │◀──│ comparator (outp, outn)  │
      code[9:0], ready, cal_done               └────────┘   └──────────────────────────┘
```

## Results

Every transistor figure below comes from the drawn core's extracted netlist with the cdac, level shifters and engine around it, simulated by `signoff run signoff/pipsar.toml` and `signoff run signoff/core.toml` as `.ci/run` calls them, in a run on a fresh clone of commit "Read sndr_nominal from a cdac bench of about a minute, the cdac's capacitances in the model with the budgeted comparator, in place of a whole nominal model bench run". The model figures come from the model bench in the same run, on parameters that it measured on the extracted core at the same corner and seed. doc/datasheet.md gives the same figures with plots.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code error of eight DC inputs after calibration | at most 2 LSB | 0 | 0 | 0 |
| first valid code after enable | at most 10 us | 6.28 | 6.24 | 6.35 |
| power from both rails at 1 MS/s | at most 400 uW | 367 (296 simulated plus the 71 uW engine allowance; vref 9.2 uW beside it) | 312 | 431 |
| mid-scale code shift under 20 mVpp, 10 MHz ripple | at most 1 LSB | 0 | 0 | 0 |
| residual offset after trim, largest of 5 seeds (model bench: the bisected decision point at the code of the transistors' search) | at most 0.8 mV (stretch 0.4 mV) | 0.35 (0.04 to 0.35) | 0.28 (0.14 to 0.28) | 0.50 (0.13 to 0.50; stretch missed by sample 2) |
| offset before trim at code 64, 5 seeds (reported only, model bench) | | -0.87 to 3.40 | 0.04 to 2.36 | -3.46 to 3.79 |
| trim search votes with both rails high (model bench's search) | 0 (the project's own row) | 0 | 0 | 0 |
| residual offset after a search during a 10 us vdda ramp | at most 0.8 mV (the project's own row) | 0.20 | 0.20 | 0.36 |
| time from ok to the search start during that ramp | at least 0 (the project's own row) | 1.37 us | 1.24 us | 1.44 us |
| comparator delay at 0.8 mV (delay_ns, to the third stage's crossing) | at most 25 ns | 22.0 | 23.9 | 22.7 |
| output latch resolve time after rdy at 0.8 mV (reported only) | | 4.0 | 2.8 | 6.3 |
| output level before the enable delay ends | at most 0.3 V | 9 uV | 0.29 mV | 23 uV |
| lower output after the enable delay (the project's own row) | at most 0.3 V | 51 uV | 42 uV | 62 uV |
| wrong decisions in the comp bench (the project's own row) | 0 | 0 | 0 | 0 |
| enable delay after a 1.5 ns en-low pulse (the project's own row) | at least 45 ns | 60.9 | 52.8 | 64.7 |
| highest npn13G2 Vce | at most 1.5 V | 1.15 | 1.19 | 1.09 |
| largest trim step | at most 0.6 mV | 0.40 | 0.33 | 0.49 |
| largest trim step, 5 mismatch seeds (the project's own row) | at most 0.6 mV | 0.45 (0.41 to 0.45) | 0.37 (0.34 to 0.37) | 0.54 (0.50 to 0.54) |
| trim range about code 64 | at least 18 mV | 25.0 | 20.7 | 30.5 |
| bias start-up to 5% | at most 1 us | 0.48 | 0.56 | 0.40 |
| bias loop phase margin (the project's own row) | at least 45 degrees | 71.0 | 71.8 | 71.0 |
| first decision of the analog top for +0.2 V and -0.2 V (the project's own row) | 0 wrong | 0 | | |
| model SNDR, -1 dBFS sine, worst of 5 seeds (model) | at least 56 dB (stretch 59 dB) | 60.53 (60.53 to 60.62) | 60.66 (60.66 to 60.78) | 60.06 (60.06 to 60.18) |
| model ENOB, worst of 5 seeds (model) | | 9.76 | 9.78 | 9.69 |
| Walden figure of merit, P / (2^ENOB fs), with the adc bench's power (model ENOB) | | 422 fJ/step | 354 fJ/step | 524 fJ/step |
| model SNDR with the cdac's nominal capacitances and the budgeted comparator (the project's own row, for the planted cdac fault; cdac bench, not the converter's SNDR, which the row above gives) | at least 56 dB | 60.95 dB | | |
| residual after trim, model against transistors, each at its own code, largest of 5 seeds | at most 0.4 mV | 0 (0 in every seed) | 0 (0 in every seed) | 0.455, not met (0 in the other four seeds) |
| logic bench failures, reset test unknown outputs | 0, 0 | 0 failures in 22890 checks, 0 unknown bits | | |
| flow: routing and design-rule violations, worst slack slow and fast with a 5% derate | 0, at least 0 ns | 0, 0.106 ns (fast hold; capture setup 1.11 ns slow, 0.49 ns fast) | | |
| drawn core: DRC errors, LVS, delay at 0.8 mV (signoff/core.toml) | 0, match, at most 25 ns | 0, match, 22.0 | 23.9 | 22.8 |

delay_ns runs from the input step to the crossing of the third stage's outputs thp and thn. The output latch then decides once the enable delay ends, and resolve_ns is the time from rdy to the winning output at half vdda. The rows of the residual, the offset before trim and the two-rail votes read the model bench, whose search is the engine's search on the same circuit, and whose residual is the bisected decision point at the found code. Until the trim bench was dropped they read that bench, which put the residual at the midpoint of two ramp decisions 0.16 mV apart and gave 0.36, 0.36 and 0.52 mV at tt, ss_cold and ff_hot. The adc, ripple and trim_ramp runs start from a 50 ns supply ramp with no operating point and hold their time step to 2 ns, which lets every run finish at every corner, and the model bench's search and bisection hold theirs to 0.5 and 0.25 ns (doc/notes/benches.md). The residual after trim is the decision point, found by the model bench's bisection of real decisions, at the code that the engine's search finds on the transistors, and the offset before trim is the DC trip point at code 64 shifted by the output latch's offset that the same bisection finds at the found code. Every steering pair of the trim DAC switches both sides, from the two outputs of the trim bit's lsup, so a unit's drain keeps its level whichever latch node takes its current (doc/notes/core.md). The bias bench puts the vdda threshold of ok at 2.63, 2.73 and 2.48 V at tt, ss_cold and ff_hot.

The adc bench adds 71 uW for the engine, which draws nothing in ngspice: the flow's report_power gives 70.5 uW at 1 MS/s at the typical corner (vectorless, with each comparator rail toggling 11 times a microsecond), above the plan's 20 uW, so the allowance was raised to it. The same 71 uW is in the ss_cold and ff_hot power, where the flow was not asked for the engine's power. The figure of merit uses each corner's adc power and the worst seed's ENOB. The flow gives the engine 4621 um2 of standard cells.

The model's noise is an estimate from .noise (0.125, 0.085 and 0.19 mV rms at tt, ss_cold and ff_hot), because ngspice has no periodic noise analysis and its transient has no device noise. The model's trim table is the DC trip point of every code from the trimdac walk, shifted by the output latch's own offset, which the bench bisects with ten real decisions at the code the transistors found and at the next one up (doc/notes/benches.md). The model's search for the agreement runs without noise, as the transistors' does. In ff_hot seed 2 the transistors' search drops code 56 after three unanimous votes, where the bisection of real decisions at that code keeps it by 0.045 mV. Rerun by hand with offsets at its input, the search puts that decision point near +0.1 mV, and a shorter reset, a primed previous decision and the time since power-up explain only about a third of the difference, and hand reruns at half the time step leave the search at code 55 (doc/notes/benches.md). The model has no term for it, the agreement there is 0.455 mV against 0.4 mV, and the row stands in signoff/pending.

The planted faults are each caught by their rows: the comparator's inputs swapped by input_polarity (polarity_errors 4), a block of 64 unit capacitors lost from the P half of bit 8 by sndr_nominal (the cdac bench's SNDR falls to 27.6 dB in a hand run of the patched copy, as the whole model bench's did), the first two votes of each trim bit written to one slot by logic_bench (36 failures), and the vias of the core's substrate and well ties left out by the core's LVS.

## Getting started

You need the tools of this machine kind: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Icarus Verilog 13, Verilator 5, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout 0.30 with its Python module behind `$PYTHON_EXE`, GNU make, python3 with NumPy, and the sign-off command `signoff`. The datasheet plots also need matplotlib (`python3 -m pip install matplotlib`). `signoff` is a tool this project needs and does not contain. It judges every row of the specification, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | builds the engine, the generated netlists, the drawn core and the model, then runs the whole converter on transistors at the typical corner (calibration and eight DC inputs) and prints each code |
| `make test` | installs pytest and NumPy if they are missing, runs the engine's Icarus test and the Python tests of the measurement scripts and of the model |

`make signoff` runs `signoff run signoff/pipsar.toml` on every bench, corner and mismatch sample, and `bash .ci/run` is the whole continuous-integration job.

## Ports

The analog top `pipsar_analog` (circuits/pipsar_analog.sp) takes the engine's outputs at 1.2 V through kit `sg13g2_buf_2` cells and `lsup` shifters.

| Port | Direction | Domain | Function |
|---|---|---|---|
| vinp, vinn | in | analog | differential input, 0.4 V common mode |
| vref | in | analog | 0.8 V reference |
| sample, cal, go, pd | in | vdd | engine controls |
| d0 to d9 | in | vdd | DAC word |
| t0 to t6 | in | vdd | trim code |
| cmp_p, cmp_n | out | vdd | dual-rail decision, both low (NULL) until the enable delay ends |
| ok | out | vdd | bias current within 10% and vdda high enough for calibration |
| vdd, vdda, vss | supply | | 1.2 V, 3.3 V, ground |

The engine `sar_engine` (rtl/sar_engine.sv) has these ports:

| Port | Direction | Function |
|---|---|---|
| clk | in | conversion start, 1 MHz, one conversion per rising edge |
| en, rst_n | in | either low clears the engine and powers the core down |
| ok, cmp_p, cmp_n | in | from the analog top |
| pd, go, sample, cal, d[9:0], trim[6:0] | out | to the analog top |
| code[9:0] | out | last conversion result |
| ready | out | code valid |
| cal_done | out | trim search finished |

## Operation

When en rises, pd falls and the engine waits for ok and then for two rising edges of clk. It then raises cal, which closes the top-plate switches and parks the bottom plates, and searches the seven trim bits from code 64 with a majority of three comparisons per bit. A higher trim code raises the comparator trip point by one step. After the search cal_done rises, and the first conversion starts at the second rising edge of clk after it. If ok falls, the engine holds and calibrates again once ok returns.

Each rising edge of clk ends tracking (sample falls) and starts a conversion. Each bit is timed by the comparator's dual-rail valid (cmp_p or cmp_n), so the engine needs no clock faster than clk. The code transfer is code = floor((vinp - vinn) / 1.5625 mV) + 512, clipped to 0 and 1023, so +0.749 V gives 991 and -0.749 V gives 32.

code changes only when the tenth decision is captured. ready rises on the next falling edge of valid, so code is stable when ready rises. ready stays high until the MSB of the next conversion has been captured, which is at least the comparator's enable delay (45 ns) after the next rising edge of clk. code holds until the tenth decision of that next conversion. When ok falls, ready falls at the next falling edge of clk after the synchronised ok has fallen, so no old code is offered during the hold and the new calibration. Read code at the rising edge of ready, or at any rising edge of clk while ready is high.

## Benches

Each row of the specification is printed by one bench. Every bench takes its supplies from the corner (`{vdd}` and `{vdda}`), drives the logic through the real engine where one is needed, and loads each block with its next stage.

| Bench | Deck | What it runs | Figures | Wall time of one run in CI |
|---|---|---|---|---|
| adc | benches/adc.sp, benches/adc_post.py | pipsar_analog with the engine through d_cosim, inputs through 50 ohm, vref behind 10 ohm with 100 nF, a full-scale 490 kHz sine until calibration ends, then the centres of codes 32, 169, 306, 443, 580, 717, 854 and 991 in turn at 1 MS/s | code_error_lsb, first_code_us, power_uw (with the 71 uW engine allowance from vdd added), vref_power_uw | 37 to 39 minutes |
| ripple | benches/ripple.sp, benches/ripple_post.py | the same converter at the centre of code 512, three conversions on a quiet vdda, then one at each of three phases of a 20 mVpp, 10 MHz square ripple with 2 ns edges | code_shift_lsb, quiet_code | 30 to 31 minutes |
| trim_ramp | benches/trim_ramp.sp, benches/trim_post.py --ramp | core with level shifters and the engine, both inputs from vcm through the top-plate switch and loaded by 6.3 pF, vdda rising from 0 over 10 us while en is high and clk runs, the engine's search, then one decision every 120 ns while the input ramps up and down at the found code | residual_mv, cal_wait_us (ok rising to cal rising), cal_vdda_v, two_rail_votes | 7 to 9 minutes |
| polarity | benches/polarity.sp | pipsar_analog with its controls held by sources, one MSB decision after sampling +0.2 V and one after -0.2 V | polarity_errors | 3.4 minutes |
| comp | benches/comp.sp | core, 400 mV to 0.8 mV steps both ways with a 5 ns en-low pulse, 0 V and 50 uV, a 1.5 ns en-low pulse, a vdda step while en is high, power-up and power-down with an overdrive | delay_ns, resolve_ns, null_leak_v, both_high_v, wrong_decisions, vce_max_v, enable_short_ns | 2 to 4.4 minutes |
| trimdac | benches/trimdac.sp | core at DC, trip point at each of the 128 trim codes | step_mv, range_mv | 1.1 to 2.5 minutes, five mismatch seeds at each corner besides the nominal run |
| bias_loop | benches/bias_loop.py | bias core with its loop opened at the gate of xm2 (found by its nets in the drawn core), voltage and current injection (Middlebrook), 1 Hz to 100 GHz | phase_margin_deg, unity_gain_mhz, loop_gain_db | 11 to 27 seconds |
| bias | benches/bias.sp | power-up from pd, and a 10 us ramp of vdda | startup_us, ok_vdda_v | 3 seconds |
| model | benches/model.py with its decks in benches/model/, model/ | at each corner and seed: the trim DAC's DC trip point at every code (trip.sp, the trimdac walk), the cdac unit capacitances (caps.sp), the comparator's input-referred noise from .noise and its input capacitance (noise.sp), the engine's trim search on the transistor core with the core's level shifters, both inputs from vcm through the top-plate switch and loaded by 6.3 pF (search.sp), the decision point by a bisection of ten real decisions at the found code and the next one up and the delay at eight overdrives (delay.sp); then the real-number model on these parameters, its own search and a -1 dBFS coherent sine of 8192 conversions | sndr_db, agreement_mv, transistor_residual_mv, model_residual_mv, offset_mv (decision point at code 64), two_rail_votes (search votes taken while both rails were high), enob, model_code, transistor_code, noise_mv, latch_shift_mv, delay_ns | 9 to 16 minutes (tt 10.5 to 15, ss_cold 15 to 16, ff_hot 9 to 10) |
| cdac | benches/cdac_sndr.py with the model bench's caps.sp, model/ | the cdac unit capacitances at the corner (caps.sp), then the real-number model on them with the comparator that the architecture budgets (no offset, the 0.42 mV trim step, no noise, every decision within a 50 ns enable delay, 140 fF on each top plate) converting the model bench's -1 dBFS sine; the short run behind the planted cdac fault | sndr_db, enob, model_code | 16 seconds |
| logic | benches/logic.py, tests/logic/ | the engine inside the model in Verilator, a self-checking bench of calibrations, conversions, en, rst_n and ok dropped mid-way and the ready and code timing, then the reset test in Icarus | failures, reset_unknowns | 30 seconds |
| flow | flow/flow.py | the kit's OpenROAD-flow-scripts flow on sar_engine through routing, then OpenSTA on the routed design at the slow and the fast corner alone with a 5% derate, and report_power at the typical corner | violations, worst_slack_ns, capture_setup_slack_ns, area_um2, power_uw | 80 seconds |

The trimdac and model benches run five fixed mismatch seeds at each corner besides, for trimdac at every corner, the nominal run, and every other bench one run at each corner (polarity and cdac at tt only). The times in the table are the wall times of each run in the CI run that made the results above, a `.ci/run` on a fresh clone with an empty HOME, each ngspice on one thread with up to eight runs sharing the eight cores, and up to four hand runs of the model bench's decks beside them in its first 20 minutes. That .ci/run took 63.7 minutes (3824 s): the converter's spec check 59 minutes and its planted faults 3.4 minutes, with signoff/core.toml beside them. Its runs added up to about 470 run-minutes (spec about 457, faults about 4, the core about 7), and `time` gave 436 minutes of user CPU. The CI run before the trim bench was dropped took 89 minutes and, in the CI run before that, about 606 run-minutes, when the trim bench still ran fifteen seeds of 10 to 11 minutes, the adc, ripple and trim_ramp runs held their step to 0.5 ns, a whole nominal model run at tt fed sndr_nominal and ran again for the cdac fault, and the two configurations ran one after the other. The budget of 30 minutes and 200 run-minutes is still far off: an adc run alone takes longer than 30 minutes beside the others, the fifteen model runs take about 186 run-minutes, and on a machine with two cores about 470 run-minutes would take about four hours, beyond CI's 120-minute limit; ci_time stands in `signoff/pending`. signoff/pipsar.toml doubles every time-out (patience = 2) so that a converter run beside the others is not cut off. The planted faults rerun the polarity bench, the cdac bench at tt and the logic bench. Until sndr_nominal read the cdac bench, it read a nominal model bench run at tt, the only model run that no other row needed, and it ran again for the cdac fault (about 620 s of CPU each time in a hand run at tt).

## Layout

The core (bias, trim DAC and comparator) is drawn by layout/core.py, a klayout.db script that places the kit's PCells row by row from a table and wires each net on Metal3 tracks with Metal2 straps and Metal4 risers. The output latch and third-stage rows are wired as mirror images of themselves, so the paired nets see equal coupling. `make layout` writes build/layout/core.gds, and `make picture` redraws doc/core_layout.png from it. The core is 144.5 um by 648.0 um (0.094 mm2). signoff/core.toml checks it on its own (DRC in the kit's KLayout deck, LVS, and core_delay on the extracted core), and signoff/pipsar.toml simulates its extracted netlist in every converter and comparator bench. doc/notes/layout.md gives the floorplan, the matching and the failures met.

The planted layout fault floating_ties (tests/faults/floating_ties.patch) leaves out the Via1 of every substrate and well tie, and LVS catches it.

## Rule scripts

Two of the kit's rules are also measured by the project's own scripts, because the kit's KLayout deck checks them only in part (doc/notes/rules.md). layout/rules/latchup.py checks LU.b: every part of an N+ area outside NWell lies within 20 um of a substrate tie. layout/rules/wide_space.py checks the space beside wide lines: 0.22 um on Metal1 wider than 0.3 um and 0.24 um on Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 wider than 5 um over a run above 50 um. Each takes a GDS file and a top cell, reads the layer numbers from the kit's sg13g2.lyp, prints each violation with its location in um, and ends with one figure.

| Command | What it does |
|---|---|
| `make rules` | runs both scripts on build/layout/core.gds (top cell core) and fails when either finds a violation or cannot run, or when the file is missing |
| `$PYTHON_EXE layout/rules/latchup.py GDS TOP` | prints `lub_violations` |
| `$PYTHON_EXE layout/rules/wide_space.py GDS TOP` | prints `wide_space_violations` |

Each script exits with 0 when clean, 1 on a violation and 2 when it cannot run (a missing or unreadable layout or layer map, a missing or empty top cell, or none of its layers drawn). `make test` runs their tests, which build small layouts at test time through `$PYTHON_EXE`.

## Sweeps outside CI

`make -k crossings` runs the comp, trimdac, bias and bias_loop benches, and two seeds of the model bench, at four crossings defined in benches/crossings/crossings.toml. Each crossing pairs a transistor corner with passives of the other side: ss_hot (ss, 125 C, 1.14 V, 3.0 V, bcs), ff_cold (ff, -55 C, 1.26 V, 3.6 V, wcs), ff_hot_low (ff, 125 C, 1.14 V, 3.0 V, wcs) and ss_cold_high (ss, -55 C, 1.14 V, 3.6 V, bcs). `signoff sim` takes no fewer than two samples, so the model part runs two seeds. `make -k mismatch-30` runs the model and trimdac benches with 30 fixed seeds at tt and prints the offset sigma and largest offset, the worst residual and the worst step.

The crossings below come from `make -k crossings` on the drawn core (extracted layout), the core as committed with this README, when the trim seeds still came from the trim bench, which the model bench has since replaced. The model bench has not been run at the crossings.

| Crossing | trimdac step, range | bias start-up, ok threshold | bias loop margin | comp | trim, two seeds |
|---|---|---|---|---|---|
| ss_hot | 0.53, 33.0 mV | 0.39 us, 2.88 V | 71.5 deg | no figures: the 1.5 ns en-low pulse does not reach the comparator through the level shifter, so no enable delay follows it (before it, delay 20.2 ns, enable delay 61.9 ns, no wrong decision) | codes 66 and 60, residuals 0.04 and 0.12 mV |
| ff_cold | 0.31, 19.2 mV | 0.54 us, 2.38 V | 71.3 deg | delay 24.5 ns, enable delay 80.6 ns and 74.9 ns after the short reset, no wrong decision, Vce at most 1.10 V | codes 63 and 66, residuals 0.20 and 0.04 mV |
| ff_hot_low | 0.44, 27.3 mV | 0.46 us, 2.29 V | 73.6 deg | no figures, as at ss_hot; before it, delay 29.3 ns against 25 ns, an enable delay of 89 ns, and 7 wrong decisions, because both outputs are still low when en falls 95 ns after it rose | no figures: at about 97 ns a comparison the search ends at 3.60 us, after the bench's strobe train takes over at 3.5 us |
| ss_cold_high | 0.37, 23.1 mV | 0.43 us, 2.86 V | 68.7 deg | no figures, as at ss_hot; before it, delay 18.4 ns and no wrong decision | codes 64 and 65, residuals 0.20 and 0.12 mV |

The enable delay follows the bias current and the ramp capacitor, so the wcs passives lengthen it. At ff_cold and ff_hot_low it exceeds the 65 ns that the conversion budget allows, and at ff_hot_low ten decisions of about 100 ns each would no longer fit in the 1 us conversion period. Neither crossing is a signoff corner, and the converter was not simulated there.

`make -k mismatch-30` was run on the drawn core (extracted layout), the core as committed with this README, at tt, when its offset and residual rows still came from the trim bench. It has not been rerun with the model bench.

| Figure over 30 seeds | Value |
|---|---|
| offset before trim, sigma | 1.96 mV |
| offset before trim, largest | 4.51 mV (sample 7) |
| residual after trim, worst | 0.44 mV (sample 28), against 0.8 mV |
| search votes taken with both rails high | 0 in every seed |
| largest trim step, worst | 0.460 mV (sample 22), against 0.6 mV |
| largest trim step, mean and sigma | 0.426 mV, 0.016 mV |

## Open items

`signoff/pending` lists every row that is not met yet, and every part of the specification that is not built yet, each with its reason. CI prints it at the end of every run.

## Documents

- doc/datasheet.md is the datasheet: pins, power-up, operation and timing, and every row of the specification with its figure at each corner and where it comes from. Its plots in doc/plots/ are drawn by `python3 doc/plots.py --run FOLDER`, where FOLDER is the output folder of `signoff run signoff/pipsar.toml` (build/signoff/pipsar by default), from that run and from `make mismatch-30`.
- model/README.md describes the real-number model, its equations and its parameter and codes files.
- doc/design_review.rst holds the review of the plan with the case, fix and covering run of each finding.
- doc/notes/ holds a short note for each design failure met, with its cause and fix.
- The comparator follows B. R. Sissons, "Silicon Germanium BiCMOS Comparator Designed for Use in An Extreme Environment Analog to Digital Converter" (M.S. thesis, University of Arkansas, 2017), Chapters 3 to 5. The offset search follows P. Rella, J. Fernandes, D. Brito, "Radiation Hardened Comparator", Section II.
