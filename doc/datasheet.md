# pipsar datasheet

pipsar is a 10-bit, 1 MS/s asynchronous successive-approximation ADC macro for IHP SG13G2. A differential binary cap_cmim DAC samples the input on its bottom plates, a BiCMOS comparator on the 3.3 V rail decides each bit, and a SystemVerilog engine on the 1.2 V rail runs the search and times each bit from the comparator's dual-rail outputs. At every enable the engine ties both comparator inputs to vcm and searches a 7-bit current trim that nulls the comparator offset before the first conversion starts. The macro runs from a 1.14 to 1.26 V core rail and a 3.0 to 3.6 V rail shared with the I/O drivers, over -55 to 125 C.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vinp, vinn | in | analog | differential input, ±0.8 V full scale about a 0.4 V common mode; each input samples about 6.5 pF (the cdac's bottom plates) during tracking, and the figures below were made with each input driven through 50 ohm |
| vref | in | analog | 0.8 V reference (the benches drive it through 10 ohm with 100 nF to ground) |
| clk | in | vdd | conversion start, 1 MHz, one conversion per rising edge |
| en | in | vdd | enable; low powers the core down and clears the engine |
| rst_n | in | vdd | reset, active low, same effect as en low |
| code[9:0] | out | vdd | last conversion result |
| ready | out | vdd | code valid |
| cal_done | out | vdd | trim search finished |
| vdd | supply | | 1.14 to 1.26 V core rail |
| vdda | supply | | 3.0 to 3.6 V rail, shared with the I/O drivers |
| vss | supply | | ground |

The transfer is code = floor((vinp - vinn) / 1.5625 mV) + 512, clipped to 0 and 1023, so +0.749 V gives 991 and -0.749 V gives 32.

## Supplies and power-up

The benches raise both rails together from zero in 50 ns, and one raises vdda over 10 us with en high and clk running, where the search waits for ok. While vdd is absent, the power-down shifter rests high, so the core stays powered down. Hold en or rst_n low until both rails are up, and give clk at least one rising edge while en or rst_n is low, because the engine leaves reset on a clk edge.

When en rises, pd falls and the bias starts. The bias asserts ok once its current is within 10% of nominal and vdda is above about 2.6 V (2.63, 2.73 and 2.48 V at tt, ss_cold and ff_hot). The engine waits for ok, then for two rising edges of clk, and runs the trim search. If ok falls at any time, for example during a dip of vdda, the engine holds, withdraws ready and calibrates again once ok returns.

## Operation

**Calibration.** cal ties both top plates to vcm and opens the input switches. The engine searches the seven trim bits from code 64, each bit decided by the majority of three comparisons. A higher trim code raises the comparator's trip point by one step (0.33 to 0.54 mV). After the search cal_done rises, and the first conversion starts at the second rising edge of clk.

**Conversion.** The plates track the input from the end of one conversion to the next rising edge of clk. At that edge sample falls, the top plates are released first and the input switches about 1 ns later, and the engine raises go for the MSB trial. The comparator's outputs stay low for its enable delay (52.6, 51.5 and 54.6 ns at tt, ss_cold and ff_hot after the en-low pulse that the engine gives between bits, comp bench), which covers the sampling sequence, the DAC's settling and the decision. The rising rail is captured by the engine, go falls, and the next trial follows once the rail has cleared. After the tenth decision the code register is updated.

**Timing.** ready rises on the falling edge of the tenth decision, so code is stable when ready rises. ready stays high until the MSB of the next conversion has been captured, at least the enable delay after the next rising edge of clk, and code holds until the tenth decision of that conversion. Read code at the rising edge of ready, or at a rising edge of clk while ready is high. A conversion takes at most 0.605, 0.599 and 0.635 us from sample falling to ready at tt, ss_cold and ff_hot, which leaves at least 399, 406 and 369 ns of tracking in the 1 us period (adc bench, extracted core).

```
clk      ___/‾‾‾‾‾‾‾‾‾‾\__________________/‾‾‾‾‾‾‾‾‾‾‾\____________
sample   ‾‾‾\____________________________/‾‾‾‾‾‾‾‾‾‾‾‾\___________   tracking between conversions
go       ____/‾‾‾‾\_/‾‾‾\_/‾‾ ... ‾\_/‾‾‾\________________/‾‾‾‾\_   ten trials, one per bit
cmp_p|n  _________/‾\____/‾\_ ... _____/‾\_________________________   after the enable delay
code     ===== N-1 ===================X============ N ==============
ready    ‾‾‾‾‾‾‾‾‾\_____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____   falls after the next MSB
         |<- MSB captured, at least the enable delay after clk
```

The figures below say where each comes from: the extracted core (the drawn core's extracted netlist, with the cdac, level shifters, kit buffers and the engine around it in ngspice), the model (the real-number model on parameters from block runs of the extracted core), or the flow.

## Performance

The rows of the specification and their figures follow. Transistor figures come from `signoff run signoff/pipsar.toml` and `signoff run signoff/core.toml` as `.ci/run` calls them, in a `.ci/run` on a fresh clone of commit "Widen the model bench's bisection to 10.2 mV either way of the DC trip point", with the drawn core's extracted netlist. Model figures come from the model bench in the same run: the real-number model on parameters that the bench measured on the extracted core at the same corner and mismatch seed. Its noise is an estimate from .noise, because ngspice has no periodic noise analysis and its transient has no device noise. Rows with five seeds give the worst seed, with the range in parentheses.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Codes of eight DC inputs across ±0.75 V after calibration, error | at most ±2 LSB | 0 | 0 | 0 | extracted core, adc bench |
| Residual offset after trim at the code the search finds, 5 seeds | at most 0.8 mV | 0.41 (0.09 to 0.41) | 0.18 (0.01 to 0.18) | 0.32 (0.02 to 0.32) | extracted core, model bench |
| Residual offset after trim, stretch | at most 0.4 mV | missed by one seed (0.41) | met | met | extracted core, model bench |
| Offset before trim at code 64, 5 seeds | reported | -0.88 to 1.58 mV | -0.34 to 1.46 mV | -3.80 to 1.79 mV | extracted core, model bench |
| Calibration finished and first valid code, from enable | at most 10 us | 6.11 | 6.10 | 6.13 | extracted core, adc bench |
| Mid-scale code shift under a 20 mVpp, 10 MHz square ripple on vdda | at most 1 LSB | 0 | 0 | 0 | extracted core, ripple bench |
| Comparator delay at 0.8 mV overdrive, from the input step to the third stage's decision (internal); cmp_p or cmp_n follows when the enable delay ends | at most 25 ns | 13.3 | 15.3 | 20.4 | extracted core, comp bench (13.35, 15.35, 20.42 in signoff/core.toml) |
| Power from both rails at 1 MS/s | at most 400 uW at tt | 382 | 328 | 444 | extracted core, adc bench, with 71 uW for the engine from the flow |
| Model SNDR, -1 dBFS coherent sine, 5 seeds | at least 56 dB | 60.44 (60.44 to 60.60) | 60.67 (60.67 to 60.78) | 60.08 (60.08 to 60.19) | model |
| Model SNDR, stretch | at least 59 dB | met | met | met | model |
| Model ENOB, worst seed | | 9.75 | 9.79 | 9.69 | model |
| Walden figure of merit, P / (2^ENOB fs) | | 445 fJ/step | 371 fJ/step | 538 fJ/step | model ENOB, adc power |
| Residual after trim, model against transistors, each at its own code, 5 seeds | at most 0.4 mV | 0.401, not met | 0 | 0.453, not met | model and extracted core, model bench |
| Trim step, input-referred, largest | at most 0.6 mV | 0.40 | 0.33 | 0.49 | extracted core, trimdac bench |
| Trim step under mismatch, largest of 5 seeds | at most 0.6 mV | 0.46 | 0.39 | 0.54 | extracted core, trimdac bench |
| Trim range on either side of code 64 | at least 18 mV | 25.0 | 20.7 | 30.5 | extracted core, trimdac bench |
| Highest npn13G2 collector-emitter voltage | at most 1.5 V | 1.15 | 1.17 | 1.10 | extracted core, comp bench |
| Dual-rail outputs before the enable delay ends | at most 0.3 V | 36 uV | 23 uV | 47 uV | extracted core, comp bench |
| Bias within 5% after power-up | at most 1 us | 0.48 | 0.56 | 0.40 | extracted core, bias bench |

Corners: tt is 1.2 V, 3.3 V and 27 C; ss_cold is the ss devices at 1.14 V, 3.0 V and -55 C with the high-resistance, high-capacitance and slow HBT passives (wcs); ff_hot is the ff devices at 1.26 V, 3.6 V and 125 C with the bcs passives.

The model is the real-number SystemVerilog model in model/ run in Verilator, with the unchanged engine running its searches. Its comparator is a trip point at each trim code, an input-referred Gaussian noise and a delay against overdrive, and its cap arrays are the group capacitances that the kit's cap_cmim mismatch gives at the run's seed. The bench measures each of these on the extracted core at the corner and seed of the run: the DC trip point of every trim code, the output latch's shift of the decision point by a bisection of real decisions, the delay at eight overdrives, the noise from .noise (0.125, 0.085 and 0.19 mV rms at tt, ss_cold and ff_hot, an estimate), the comparator's input capacitance and the unit capacitances. The power in the figure of merit is the adc bench's at each corner, with the 71 uW of the engine from the flow's typical corner at every corner.

### Not met

- Model agreement at tt seed 1 (0.401 mV) and ff_hot seed 4 (0.453 mV), against 0.4 mV. In each the model's search and the transistors' end one code apart, at a code whose decision point lies within 0.025 mV of zero (0.004 mV at code 60 in tt seed 1, 0.023 mV at code 72 in ff_hot seed 4), so the last bit follows a shift of the decision point inside the search that the model has no term for. Six hand attempts on an earlier seed of the same kind put that shift near 0.1 mV (doc/notes/benches.md). The other 13 runs agree exactly, and the transistors' residual meets the residual row in every seed.
- Stretch residual after trim (0.4 mV): missed by tt seed 1 at 0.41 mV, where the transistors' search ended at code 59 and code 60 lies 0.004 mV from zero.
- CI time: 103.6 minutes and about 780 run-minutes on 8 cores in the run that made these figures, against 30 minutes and 200 CPU-minutes.
- Crossings outside the signoff corners (README, "Sweeps outside CI"): the 1.5 ns en-low pulse of the project's row enable_after_short_reset does not pass lsup at every 125 C crossing but ff_hot_1v26_3v6 and at ss_cold_1v14_3v6, so no enable delay follows it there, while the engine's own en-low at the core lasts 3.0 to 6.8 ns; the bias bench's vdda ramp stopped at three cold crossings at 3.6 V; and the model bench has not been run at the crossings with the current core.

## Logic and flow

The engine (rtl/sar_engine.sv) is checked by a self-checking testbench around the model and a reset test in Icarus, and goes through the kit's OpenROAD-flow-scripts flow with sg13g2_stdcell. The figures are from the same CI run.

| Figure | Limit | Value |
|---|---|---|
| Self-checking bench around the model: failures | 0 | 0 of 22890 checks, 477 conversions |
| Reset test in Icarus: unknown output bits after reset | 0 | 0 |
| Routing and design-rule violations after the flow | 0 | 0 |
| Worst setup or hold slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, 5% derate | at least 0 ns | 0.106 ns (fast hold) |
| Setup slack of the capture flops against the delayed valid, slow and fast | | 1.11 ns, 0.49 ns |
| Standard-cell area | | 4621 um2 |
| Power at 1 MS/s, typical library, vectorless | | 70.5 uW |

## Plots

The plots are drawn by doc/plots.py from the runs named in each title and below it.

| Plot | Source |
|---|---|
| ![code error](plots/code_error.png) | code error of the eight DC inputs at each corner, adc bench, extracted core |
| ![residual](plots/residual_30.png) | residual offset after trim of 30 mismatch seeds at tt, `make mismatch-30`, extracted core, from an earlier core before the enable-delay change and the trim bench that the model bench replaced; not rerun |
| ![spectrum](plots/spectrum.png) | spectrum of the model's -1 dBFS sine, tt, first seed |
| ![delay](plots/delay.png) | shows go to the decided rail (cmp_p or cmp_n) against overdrive, the enable delay included, from the model bench's block run, extracted core |
| ![trim DAC](plots/trimdac.png) | decision point at every trim code, from the model bench's block run, extracted core |
| ![layout](core_layout.png) | layout of the core, 144.5 um by 654.8 um |
