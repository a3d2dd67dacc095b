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

Every transistor figure below comes from the drawn core's extracted netlist with the cdac, level shifters and engine around it, simulated by `signoff run signoff/pipsar.toml` and `signoff run signoff/core.toml` as `.ci/run` calls them, in a `.ci/run` on a fresh clone of commit "Widen the model bench's bisection to 10.2 mV either way of the DC trip point" with an empty HOME. The model figures come from the model bench in the same run, on parameters that it measured on the extracted core at the same corner and seed. doc/datasheet.md gives the same figures with plots.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code error of eight DC inputs after calibration | at most 2 LSB | 0 | 0 | 0 |
| first valid code after enable | at most 10 us | 6.11 | 6.10 | 6.13 |
| power from both rails at 1 MS/s | at most 400 uW | 382 (311 simulated plus the 71 uW engine allowance; vref 9.3 uW beside it) | 328 | 444 |
| longest conversion at 1 MS/s, sample falling to ready (the project's own row) | at most 0.85 us | 0.605 | 0.599 | 0.635 |
| shortest tracking time left of the 1 us period (reported only) |  | 399 ns | 406 ns | 369 ns |
| mid-scale code shift under 20 mVpp, 10 MHz ripple | at most 1 LSB | 0 | 0 | 0 |
| residual offset after trim, largest of 5 seeds (model bench: the bisected decision point at the code of the transistors' search) | at most 0.8 mV (stretch 0.4 mV) | 0.41 (0.09 to 0.41; stretch missed by sample 1) | 0.18 (0.01 to 0.18) | 0.32 (0.02 to 0.32) |
| offset before trim at code 64, 5 seeds (reported only, model bench) |  | -0.88 to 1.58 | -0.34 to 1.46 | -3.80 to 1.79 |
| trim search votes with both rails high (model bench's search) | 0 (the project's own row) | 0 | 0 | 0 |
| residual offset after a search during a 10 us vdda ramp | at most 0.8 mV (the project's own row) | 0.20 | 0.12 | 0.04 |
| time from ok to the search start during that ramp | at least 0 (the project's own row) | 1.36 us | 1.23 us | 1.43 us |
| comparator delay at 0.8 mV (delay_ns, to the third stage's crossing) | at most 25 ns | 13.3 | 15.3 | 20.4 |
| enable delay, en rising at the core to rdy, after the engine's own en-low (reported only) |  | 52.6 | 51.5 | 54.6 |
| en low at the core between bits, from the engine's release path (reported only) |  | 4.5 | 5.4 | 4.0 |
| longest bit, en rising to en rising at the core (the project's own row) | at most 80 ns | 63.6 | 63.0 | 67.0 |
| output latch resolve time after rdy at 0.8 mV (reported only) |  | 4.0 | 2.9 | 6.0 |
| output level before the enable delay ends | at most 0.3 V | 36 uV | 23 uV | 47 uV |
| lower output after the enable delay (the project's own row) | at most 0.3 V | 99 uV | 63 uV | 125 uV |
| wrong decisions in the comp bench (the project's own row) | 0 | 0 | 0 | 0 |
| enable delay after a 1.5 ns en-low pulse (the project's own row) | at least 45 ns | 55.0 | 54.2 | 56.6 |
| highest npn13G2 Vce | at most 1.5 V | 1.15 | 1.17 | 1.10 |
| largest trim step | at most 0.6 mV | 0.40 | 0.33 | 0.49 |
| largest trim step, 5 mismatch seeds (the project's own row) | at most 0.6 mV | 0.46 (0.41 to 0.46) | 0.39 (0.34 to 0.39) | 0.54 (0.50 to 0.54) |
| trim range about code 64 | at least 18 mV | 25.0 | 20.7 | 30.5 |
| bias start-up to 5% | at most 1 us | 0.48 | 0.56 | 0.40 |
| bias loop phase margin (the project's own row) | at least 45 degrees | 71.1 | 71.9 | 71.1 |
| first decision of the analog top for +0.2 V and -0.2 V (the project's own row) | 0 wrong | 0 |  |  |
| model SNDR, -1 dBFS sine, worst of 5 seeds (model) | at least 56 dB (stretch 59 dB) | 60.44 (60.44 to 60.60) | 60.67 (60.67 to 60.78) | 60.08 (60.08 to 60.19) |
| model ENOB, worst of 5 seeds (model) |  | 9.75 | 9.79 | 9.69 |
| Walden figure of merit, P / (2^ENOB fs), with the adc bench's power (model ENOB) |  | 445 fJ/step | 371 fJ/step | 538 fJ/step |
| model SNDR with the cdac's nominal capacitances and the budgeted comparator (the project's own row, for the planted cdac fault; cdac bench, not the converter's SNDR, which the row above gives) | at least 56 dB | 60.95 dB |  |  |
| residual after trim, model against transistors, each at its own code, largest of 5 seeds | at most 0.4 mV | 0.401, not met (0 in the other four seeds) | 0 (0 in every seed) | 0.453, not met (0 in the other four seeds) |
| logic bench failures, reset test unknown outputs | 0, 0 | 0 failures in 22890 checks, 0 unknown bits |  |  |
| flow: routing and design-rule violations, worst slack slow and fast with a 5% derate | 0, at least 0 ns | 0, 0.106 ns (fast hold; capture setup 1.11 ns slow, 0.49 ns fast) |  |  |
| drawn core: DRC errors, LVS, delay at 0.8 mV (signoff/core.toml) | 0, match, at most 25 ns | 0, match, 13.35 | 15.35 | 20.42 |

delay_ns runs from the input step to the last crossing of the third stage's outputs thp and thn before the enable delay ends, so it is internal to the core. The output latch then decides once the enable delay ends, and resolve_ns is the time from rdy to the winning output at half vdda. The comp bench drives the core's en from the engine's release path built from kit cells, so en is low between bits for as long as the engine holds it (en_low_ns); enable_ns runs from en rising at the core to rdy and bit_ns from one rise of en at the core to the next. The enable delay is about the ramp capacitance times the bias resistor, so it follows the preamplifier's bias rather than vdda (doc/notes/core.md). The rows of the residual, the offset before trim and the two-rail votes read the model bench, whose search is the engine's search on the same circuit, and whose residual is the bisected decision point at the found code. Until the trim bench was dropped they read that bench, which put the residual at the midpoint of two ramp decisions 0.16 mV apart and gave 0.36, 0.36 and 0.52 mV at tt, ss_cold and ff_hot. The adc, ripple and trim_ramp runs start from a 50 ns supply ramp with no operating point and hold their time step to 2 ns, which lets every run finish at every corner, and the model bench's search and bisection hold theirs to 0.5 and 0.25 ns (doc/notes/benches.md). The residual after trim is the decision point, found by the model bench's bisection of real decisions, at the code that the engine's search finds on the transistors, and the offset before trim is the DC trip point at code 64 shifted by the output latch's offset that the same bisection finds at the found code. Every steering pair of the trim DAC switches both sides, from the two outputs of the trim bit's lsup, so a unit's drain keeps its level whichever latch node takes its current (doc/notes/core.md). The bias bench puts the vdda threshold of ok at 2.63, 2.73 and 2.48 V at tt, ss_cold and ff_hot.

The adc bench adds 71 uW for the engine, which draws nothing in ngspice: the flow's report_power gives 70.5 uW at 1 MS/s at the typical corner (vectorless, with each comparator rail toggling 11 times a microsecond), above the plan's 20 uW, so the allowance was raised to it. The same 71 uW is in the ss_cold and ff_hot power, where the flow was not asked for the engine's power. The figure of merit uses each corner's adc power and the worst seed's ENOB. The flow gives the engine 4621 um2 of standard cells.

The model's noise is an estimate from .noise (0.125, 0.085 and 0.19 mV rms at tt, ss_cold and ff_hot), because ngspice has no periodic noise analysis and its transient has no device noise. The model's trim table is the DC trip point of every code from the trimdac walk, shifted by the output latch's own offset, which the bench bisects with twelve real decisions at the code the transistors found and at the next one up (doc/notes/benches.md). The model's search for the agreement runs without noise, as the transistors' does. In tt seed 1 and ff_hot seed 4 the two searches end one code apart, each at a code whose decision point lies within 0.025 mV of zero: at tt seed 1 the transistors end at code 59 and the model at 60, whose bisected decision point is 0.004 mV from zero, and at ff_hot seed 4 the transistors end at code 72, 0.023 mV from zero, and the model at 71. One trim step apart, the agreement there is 0.401 and 0.453 mV against 0.4 mV. An earlier seed of the same kind (ff_hot seed 2 on the core before the enable-delay change) was studied by hand in six recorded attempts, which put a shift of about 0.1 mV between the search's own context and the static bisection that the model has no term for (doc/notes/benches.md), and the row stands in signoff/pending.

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

code changes only when the tenth decision is captured. ready rises on the next falling edge of valid, so code is stable when ready rises. ready stays high until the MSB of the next conversion has been captured, which is at least the comparator's enable delay after the next rising edge of clk (51.5 to 54.6 ns at the signoff corners and 43.7 ns at the shortest of the crossings swept). code holds until the tenth decision of that next conversion. When ok falls, ready falls at the next falling edge of clk after the synchronised ok has fallen, so no old code is offered during the hold and the new calibration. Read code at the rising edge of ready, or at any rising edge of clk while ready is high.

## Benches

Each row of the specification is printed by one bench. Every bench takes its supplies from the corner (`{vdd}` and `{vdda}`), drives the logic through the real engine where one is needed, and loads each block with its next stage.

| Bench | Deck | What it runs | Figures | Wall time of one run in CI |
|---|---|---|---|---|
| adc | benches/adc.sp, benches/adc_post.py | pipsar_analog with the engine through d_cosim, inputs through 50 ohm, vref behind 10 ohm with 100 nF, a full-scale 490 kHz sine until calibration ends, then the centres of codes 32, 169, 306, 443, 580, 717, 854 and 991 in turn at 1 MS/s | code_error_lsb, first_code_us, power_uw (with the 71 uW engine allowance from vdd added), vref_power_uw, conversion_us (longest, sample falling to ready), tracking_us (shortest, sample rising to its next fall) | 58 to 61 minutes |
| ripple | benches/ripple.sp, benches/ripple_post.py | the same converter at the centre of code 512, three conversions on a quiet vdda, then one at each of three phases of a 20 mVpp, 10 MHz square ripple with 2 ns edges | code_shift_lsb, quiet_code | 45 to 48 minutes |
| trim_ramp | benches/trim_ramp.sp, benches/trim_post.py --ramp | core with level shifters and the engine, both inputs from vcm through the top-plate switch and loaded by 6.3 pF, vdda rising from 0 over 10 us while en is high and clk runs, the engine's search, then one decision every 120 ns while the input ramps up and down at the found code | residual_mv, cal_wait_us (ok rising to cal rising), cal_vdda_v, two_rail_votes | 12 to 14.5 minutes |
| polarity | benches/polarity.sp | pipsar_analog with its controls held by sources, one MSB decision after sampling +0.2 V and one after -0.2 V | polarity_errors | 5.1 minutes |
| comp | benches/comp.sp | core with its inputs on 6.5 pF top plates behind 40 ohm, en from the engine's release path built from kit cells (the OR of the two rails, three delay cells, the taken and released flops, XNOR and AND) through sg13g2_buf_2 and lsup, five bits back to back from +400 mV to -0.8 mV, -400 mV, +0.8 mV and +400 mV about the trip point, each step set on the edge that toggles taken; then 0 V and 50 uV, a 1.5 ns en-low pulse, a vdda step while en is high, power-up and power-down with an overdrive | delay_ns, enable_ns, en_low_ns, bit_ns, resolve_ns, null_leak_v, both_high_v, wrong_decisions, vce_max_v, enable_short_ns, idle_ua | 4.4 to 4.7 minutes |
| trimdac | benches/trimdac.sp | core at DC, trip point at each of the 128 trim codes | step_mv, range_mv | 1.7 to 3.6 minutes, five mismatch seeds at each corner besides the nominal run |
| bias_loop | benches/bias_loop.py | bias core with its loop opened at the gate of xm2 (found by its nets in the drawn core), voltage and current injection (Middlebrook), 1 Hz to 100 GHz | phase_margin_deg, unity_gain_mhz, loop_gain_db | 18 to 47 seconds |
| bias | benches/bias.sp | power-up from pd, and a 10 us ramp of vdda | startup_us, ok_vdda_v | 4 to 5 seconds |
| model | benches/model.py with its decks in benches/model/, model/ | at each corner and seed: the trim DAC's DC trip point at every code (trip.sp, the trimdac walk), the cdac unit capacitances (caps.sp), the comparator's input-referred noise from .noise and its input capacitance (noise.sp), the engine's trim search on the transistor core with the core's level shifters, both inputs from vcm through the top-plate switch and loaded by 6.3 pF (search.sp), the decision point by a bisection of twelve real decisions at the found code and the next one up, over 10.2 mV either way of the DC trip point and the delay at eight overdrives (delay.sp); then the real-number model on these parameters, its own search and a -1 dBFS coherent sine of 8192 conversions | sndr_db, agreement_mv, transistor_residual_mv, model_residual_mv, offset_mv (decision point at code 64), two_rail_votes (search votes taken while both rails were high), enob, model_code, transistor_code, noise_mv, latch_shift_mv, delay_ns | 16 to 33 minutes (tt 18 to 24, ss_cold 30 to 33, ff_hot 16 to 17) |
| cdac | benches/cdac_sndr.py with the model bench's caps.sp, model/ | the cdac unit capacitances at the corner (caps.sp), then the real-number model on them with the comparator that the architecture budgets (no offset, the 0.42 mV trim step, no noise, every decision within a 50 ns enable delay, 140 fF on each top plate) converting the model bench's -1 dBFS sine; the short run behind the planted cdac fault | sndr_db, enob, model_code | 24 seconds |
| logic | benches/logic.py, tests/logic/ | the engine inside the model in Verilator, a self-checking bench of calibrations, conversions, en, rst_n and ok dropped mid-way and the ready and code timing, then the reset test in Icarus | failures, reset_unknowns | 39 seconds |
| flow | flow/flow.py | the kit's OpenROAD-flow-scripts flow on sar_engine through routing, then OpenSTA on the routed design at the slow and the fast corner alone with a 5% derate, and report_power at the typical corner | violations, worst_slack_ns, capture_setup_slack_ns, area_um2, power_uw | 127 seconds |

The trimdac and model benches run five fixed mismatch seeds at each corner besides, for trimdac at every corner, the nominal run, and every other bench one run at each corner (polarity and cdac at tt only). The times in the table are the wall times of each run in the CI run that made the results above, a `.ci/run` on a fresh clone with an empty HOME, each ngspice on one thread with eight runs sharing the eight cores, one to four hand runs beside them in its first 15 minutes and one hand run of the adc deck in its last 45. That .ci/run took 103.6 minutes and 714 minutes of user CPU by `time`, the converter's spec check 5854 s and its planted faults 263 s, with signoff/core.toml beside them (spec 622 s); its runs added up to about 780 run-minutes. The adc runs took 37 to 39 minutes in the CI run before the enable-delay change. A model seed's search deck now takes 316 to 377 s of CPU and its delay deck 439 to 1185 s (tt sample 1, ss_cold sample 1 and ff_hot sample 1), against 214 to 265 s and 256 to 653 s on the core before that change (doc/notes/benches.md, sixth round); two more bisection cycles at each code add about a tenth to the delay deck's simulated time, and why the rest of the increase comes with the new core was not investigated. The budget of 30 minutes and 200 run-minutes is far off: an adc run alone takes longer than 30 minutes, and on a machine with two cores about 780 run-minutes would take about six and a half hours, beyond CI's 120-minute limit; ci_time stands in `signoff/pending`. signoff/pipsar.toml doubles every time-out (patience = 2) so that a converter run beside the others is not cut off; the adc runs ended about 20 minutes inside their 80. The planted faults rerun the polarity bench, the cdac bench at tt and the logic bench.

## Layout

The core (bias, trim DAC and comparator) is drawn by layout/core.py, a klayout.db script that places the kit's PCells row by row from a table and wires each net on Metal3 tracks with Metal2 straps and Metal4 risers. The output latch and third-stage rows are wired as mirror images of themselves, so the paired nets see equal coupling. `make layout` writes build/layout/core.gds, and `make picture` redraws doc/core_layout.png from it. The core is 144.5 um by 654.8 um (0.095 mm2). signoff/core.toml checks it on its own (DRC in the kit's KLayout deck, LVS, and core_delay on the extracted core), and signoff/pipsar.toml simulates its extracted netlist in every converter and comparator bench. doc/notes/layout.md gives the floorplan, the matching and the failures met.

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

benches/crossings/crossings.toml defines 28 crossings besides the three signoff corners. Its grid takes every crossing of vdd (1.14 and 1.26 V), vdda (3.0 and 3.6 V) and temperature (-55 and 125 C) with tt, ss and ff devices, each with the passives of its own side (typical, wcs with ss, bcs with ff), and is named like ss_hot_1v14_3v6. Four more pair the devices with passives of the other side: ss_hot (ss, 125 C, 1.14 V, 3.0 V, bcs), ff_cold (ff, -55 C, 1.26 V, 3.6 V, wcs), ff_hot_low (ff, 125 C, 1.14 V, 3.0 V, wcs) and ss_cold_high (ss, -55 C, 1.14 V, 3.6 V, bcs). `make -k crossings` runs the comp, trimdac, bias and bias_loop benches at all 28 (`make crossings-blocks`), two seeds of the model bench at the four passive-against crossings (`make crossings-trim`; `signoff sim` takes no fewer than two samples), and the whole converter at ss_hot_1v14_3v6 (`make crossings-adc`), where slow devices at 125 C with the wcs passives make the longest bits at the high vdda. `make -k mismatch-30` runs the model and trimdac benches with 30 fixed seeds at tt and prints the offset sigma and largest offset, the worst residual and the worst step.

The comp, trimdac, bias and bias_loop figures below come from `signoff sim benches/crossings/crossings.toml` with those benches at all 28 crossings, on the drawn core (extracted layout) as committed with this README, the comp bench in one run and the other three in another, with --samples 0. The comp bench's columns are delay_ns, enable_ns, bit_ns, en_low_ns and enable_short_ns. ss_cold_1v14_3v0 is the ss_cold corner and ff_hot_1v26_3v6 the ff_hot corner.

| Crossing | delay at 0.8 mV (ns) | enable delay (ns) | bit (ns) | en low at the core (ns) | enable delay after the 1.5 ns pulse (ns) | trim step, range | bias start-up, ok threshold | bias loop margin (deg) |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 15.4 | 49.8 | 69.0 | 6.7 | none, the pulse does not pass lsup | 0.53, 33.0 mV | 0.39 us, 2.88 V | 71.6 |
| ff_cold | 19.6 | 56.4 | 63.2 | 3.0 | 59.1 | 0.31, 19.2 mV | 0.54 us, 2.38 V | 71.4 |
| ff_hot_low | 24.1 | 64.2 | 78.7 | 4.8 | none, the pulse does not pass lsup | 0.44, 27.3 mV | 0.46 us, 2.29 V | 73.7 |
| ss_cold_high | 13.4 | 43.7 | 55.0 | 5.1 | 45.6 | 0.37, 23.1 mV | 0.43 us, 2.86 V | 68.8 |
| tt_cold_1v14_3v0 | 12.7 | 48.7 | 58.3 | 4.4 | 51.3 | 0.33, 20.8 mV | 0.50 us, 2.61 V | 70.5 |
| tt_cold_1v14_3v6 | 13.4 | 49.6 | 58.6 | 4.2 | 52.7 | 0.33, 21.0 mV | 0.35 us, no value: the vdda ramp stopped | 70.2 |
| tt_cold_1v26_3v0 | 11.8 | 49.0 | 57.7 | 3.7 | 51.2 | 0.33, 20.8 mV | 0.50 us, 2.61 V | 70.5 |
| tt_cold_1v26_3v6 | 16.1 | 50.0 | 57.9 | 3.5 | 52.6 | 0.33, 21.0 mV | 0.35 us, no value: the vdda ramp stopped | 70.2 |
| tt_hot_1v14_3v0 | 14.8 | 56.6 | 73.1 | 5.6 | none, the pulse does not pass lsup | 0.48, 29.9 mV | 0.43 us, 2.57 V | 72.7 |
| tt_hot_1v14_3v6 | 21.2 | 57.7 | 72.7 | 5.3 | none, the pulse does not pass lsup | 0.48, 30.2 mV | 0.41 us, 2.57 V | 72.4 |
| tt_hot_1v26_3v0 | 17.4 | 56.9 | 72.5 | 5.1 | none, the pulse does not pass lsup | 0.48, 29.9 mV | 0.43 us, 2.57 V | 72.7 |
| tt_hot_1v26_3v6 | 21.8 | 58.1 | 72.0 | 4.7 | none, the pulse does not pass lsup | 0.48, 30.2 mV | 0.41 us, 2.57 V | 72.4 |
| ss_cold_1v14_3v0 | 15.3 | 51.5 | 63.0 | 5.4 | 54.2 | 0.33, 20.7 mV | 0.56 us, 2.73 V | 71.9 |
| ss_cold_1v14_3v6 | 16.4 | 52.4 | 63.3 | 5.2 | none, the pulse does not pass lsup | 0.33, 20.9 mV | 0.55 us, 2.72 V | 71.6 |
| ss_cold_1v26_3v0 | 14.2 | 52.0 | 61.9 | 4.6 | 54.4 | 0.33, 20.7 mV | 0.56 us, 2.73 V | 71.9 |
| ss_cold_1v26_3v6 | 14.7 | 52.9 | 62.1 | 4.3 | 56.1 | 0.33, 20.9 mV | 0.55 us, 2.72 V | 71.6 |
| ss_hot_1v14_3v0 | 17.8 | 59.9 | 78.6 | 6.8 | none, the pulse does not pass lsup | 0.48, 29.8 mV | 0.45 us, 2.68 V | 73.8 |
| ss_hot_1v14_3v6 | 18.7 | 60.9 | 78.2 | 6.4 | none, the pulse does not pass lsup | 0.48, 30.1 mV | 0.43 us, 2.67 V | 73.6 |
| ss_hot_1v26_3v0 | 16.5 | 60.2 | 77.6 | 6.0 | none, the pulse does not pass lsup | 0.48, 29.8 mV | 0.45 us, 2.68 V | 73.8 |
| ss_hot_1v26_3v6 | 22.3 | 61.4 | 77.0 | 5.6 | none, the pulse does not pass lsup | 0.48, 30.1 mV | 0.43 us, 2.67 V | 73.6 |
| ff_cold_1v14_3v0 | 10.4 | 45.7 | 53.9 | 3.5 | 47.8 | 0.33, 20.9 mV | 0.41 us, 2.51 V | 68.9 |
| ff_cold_1v14_3v6 | 14.0 | 46.7 | 54.5 | 3.4 | 49.2 | 0.34, 21.2 mV | 0.31 us, no value: the vdda ramp stopped | 68.6 |
| ff_cold_1v26_3v0 | 10.0 | 45.9 | 53.5 | 3.2 | 47.7 | 0.33, 20.9 mV | 0.41 us, 2.51 V | 68.9 |
| ff_cold_1v26_3v6 | 15.2 | 47.0 | 54.0 | 3.0 | 49.2 | 0.34, 21.2 mV | 0.39 us, 2.51 V | 68.6 |
| ff_hot_1v14_3v0 | 17.0 | 53.1 | 67.9 | 4.8 | none, the pulse does not pass lsup | 0.48, 30.2 mV | 0.41 us, 2.48 V | 71.4 |
| ff_hot_1v14_3v6 | 20.1 | 54.3 | 67.6 | 4.4 | none, the pulse does not pass lsup | 0.49, 30.5 mV | 0.40 us, 2.48 V | 71.1 |
| ff_hot_1v26_3v0 | 17.6 | 53.3 | 67.5 | 4.4 | none, the pulse does not pass lsup | 0.48, 30.2 mV | 0.41 us, 2.48 V | 71.4 |
| ff_hot_1v26_3v6 | 20.4 | 54.6 | 67.0 | 4.0 | 56.6 | 0.49, 30.5 mV | 0.40 us, 2.48 V | 71.1 |

Every crossing meets the 25 ns delay at 0.8 mV, with 0.9 ns to spare at ff_hot_low, and the 80 ns of the project's bit_time row, with 1.3 ns to spare there; no comp decision is wrong and the highest npn13G2 Vce is 1.24 V (ss_cold_high). The 1.5 ns en-low pulse of the project's row enable_after_short_reset does not pass lsup at every 125 C crossing but ff_hot_1v26_3v6 and at ss_cold_1v14_3v6, so no enable delay follows it there; the engine's own en-low at the core is 3.0 to 6.8 ns. At tt_cold_1v14_3v6, tt_cold_1v26_3v6 and ff_cold_1v14_3v6 the bias bench's 10 us vdda ramp stopped with 'timestep too small' at the inner node of the pd buffer, so ok_vdda_v has no value there; its start-up from pd ran. Both stand in `signoff/pending` under crossings.

The whole converter at ss_hot_1v14_3v6 (`make crossings-adc`; this run was the same deck run by hand with ngspice, since the signoff run of it was cut off by its time-out on a loaded machine) gives a code error of 0 LSB at all eight inputs, a first code 6.24 us after enable, conversions of at most 0.737 us from sample falling to ready and at least 270 ns of tracking in each 1 us period, against conversions of 1.012 us and a code only every other period on the core before the enable-delay change (doc/notes/core.md).

`make -k mismatch-30` was last run at tt on an earlier drawn core (extracted layout), before the enable-delay change of doc/notes/core.md and while its offset and residual rows still came from the trim bench. It has not been rerun since, on the model bench or on the current core.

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
