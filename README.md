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

Every figure below is from the schematic (no layout is drawn yet), simulated by `signoff run signoff/pipsar.toml` as `.ci/run` calls it, in a run on a fresh clone of commit "Copy the drawn core's locked limits". The model rows, the logic bench and the flow are not built yet.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code error of eight DC inputs after calibration | at most 2 LSB | 0 | 0 | 0 |
| first valid code after enable | at most 10 us | 5.10 | 5.06 | 5.15 |
| power from both rails at 1 MS/s | at most 400 uW | 290 (270 simulated plus the 20 uW engine allowance; vref 9.4 uW beside it) | | |
| mid-scale code shift under 20 mVpp, 10 MHz ripple | at most 1 LSB | 0 | 0 | 0 |
| residual offset after trim, largest of 5 seeds | at most 0.8 mV | 0.40 (0.08 to 0.40) | 0.16 (0.0004 to 0.16) | 0.40 (0.0005 to 0.40) |
| offset before trim at code 64, 5 seeds (reported only) | | -4.9 to 2.3 | -2.6 to 2.2 | -7.2 to 2.4 |
| comparator delay at 0.8 mV | at most 25 ns | 12.5 | 15.5 | 10.3 |
| output level before the enable delay ends | at most 0.3 V | 0.10 mV | 0.09 mV | 0.09 mV |
| enable delay after a 1.5 ns en-low pulse (the project's own row) | at least 45 ns | 56.1 | 53.7 | 62.8 |
| highest npn13G2 Vce | at most 1.5 V | 1.18 | 1.22 | 1.13 |
| largest trim step | at most 0.6 mV | 0.40 | 0.33 | 0.49 |
| trim range about code 64 | at least 18 mV | 25.1 | 20.7 | 30.6 |
| bias start-up to 5% | at most 1 us | 0.48 | 0.56 | 0.40 |

The adc, ripple and trim runs start from a 50 ns supply ramp with no operating point and hold their time step to 0.5 ns, which lets every run finish at every corner (doc/notes/benches.md). The offset before trim is read from a fast ramp, one decision per 2.4 mV, so it is coarse. The stretch goal of 0.4 mV residual offset is missed by 0.0007 mV (0.4007 mV at ff_hot sample 2, and 0.4006 mV at tt samples 1 and 4). The planted fault, the comparator's inputs swapped, is caught by function_tt: its adc run gives code 0 for every positive input and 1023 for every negative one (code error 991 LSB). The bias bench puts the vdda threshold of ok at 2.63, 2.73 and 2.48 V at tt, ss_cold and ff_hot.

## Getting started

You need the tools of this machine kind: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Icarus Verilog 13, GNU make, python3 with NumPy, and the sign-off command `signoff`. `signoff` is a tool this project needs and does not contain. It judges every row of the specification, and only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | builds the engine and the generated netlists, then runs the whole converter on transistors at the typical corner (calibration and eight DC inputs) and prints each code |
| `make test` | installs pytest and NumPy if they are missing, runs the engine's Icarus test and the Python tests of the measurement scripts |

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

code changes only when the tenth decision is captured. ready rises on the next falling edge of valid, so code is stable when ready rises. ready stays high until the MSB of the next conversion has been captured, which is at least the comparator's enable delay (45 ns) after the next rising edge of clk. code holds until the tenth decision of that next conversion. Read code at the rising edge of ready, or at any rising edge of clk while ready is high.

## Benches

Each row of the specification is printed by one bench. Every bench takes its supplies from the corner (`{vdd}` and `{vdda}`), drives the logic through the real engine where one is needed, and loads each block with its next stage.

| Bench | Deck | What it runs | Figures | CPU time of one run |
|---|---|---|---|---|
| adc | benches/adc.sp, benches/adc_post.py | pipsar_analog with the engine through d_cosim, inputs through 50 ohm, vref behind 10 ohm with 100 nF, a full-scale 490 kHz sine until calibration ends, then the centres of codes 32, 169, 306, 443, 580, 717, 854 and 991 in turn at 1 MS/s | code_error_lsb, first_code_us, power_uw (with the 20 uW engine allowance from vdd added), vref_power_uw | about 36 minutes beside the other benches |
| ripple | benches/ripple.sp, benches/ripple_post.py | the same converter at the centre of code 512, three conversions on a quiet vdda, then one at each of three phases of a 20 mVpp, 10 MHz square ripple with 2 ns edges | code_shift_lsb, quiet_code | about 31 minutes beside the other benches |
| trim | benches/trim.sp, benches/trim_post.py | core with level shifters and the engine, both inputs from vcm through the top-plate switch and loaded by 6.3 pF, the engine's search, then one decision every 120 ns while the input ramps up and down at the found code and up at code 64 | residual_mv, offset_mv, hysteresis_mv, trim_code | 8 to 13 minutes beside the other benches |
| comp | benches/comp.sp | core, 400 mV to 0.8 mV steps both ways with a 5 ns en-low pulse, 0 V and 50 uV, a 1.5 ns en-low pulse, a vdda step while en is high, power-up and power-down with an overdrive | delay_ns, null_leak_v, vce_max_v, enable_short_ns | about 1 minute |
| trimdac | benches/trimdac.sp | core at DC, trip point at each of the 128 trim codes | step_mv, range_mv | 0.5 to 1.5 minutes |
| bias | benches/bias.sp | power-up from pd, and a 10 us ramp of vdda | startup_us, ok_vdda_v | 4 seconds |

The trim bench runs five fixed mismatch seeds at each corner, every other bench one run at each corner. The times in the table are the wall times of each run in the CI run that made the results above, each ngspice on one thread with up to eight runs sharing the eight cores: 357 minutes in all for the 30 runs. The 0.5 ns step limit that lets every run finish costs time, and the speed-ups tried (doc/notes/benches.md) made runs stop, so the whole .ci/run took 80 minutes and 369 CPU-minutes on 8 cores, against the plan's 30 minutes and 200 CPU-minutes. The fault check reruns the adc bench at tt alone after the other runs, and that run took 31 minutes. This budget is not met and stands in `signoff/pending`; on a machine with two cores CI would exceed its 120-minute limit. signoff/pipsar.toml doubles every time-out (patience = 2) so that a converter run beside the others is not cut off.

## Open items

`signoff/pending` lists every row that is not met yet, and every part of the specification that is not built yet, each with its reason. CI prints it at the end of every run.

## Documents

- doc/design_review.rst holds the review of the plan with the case, fix and covering run of each finding.
- doc/notes/ holds a short note for each design failure met, with its cause and fix.
- The comparator follows B. R. Sissons, "Silicon Germanium BiCMOS Comparator Designed for Use in An Extreme Environment Analog to Digital Converter" (M.S. thesis, University of Arkansas, 2017), Chapters 3 to 5. The offset search follows P. Rella, J. Fernandes, D. Brito, "Radiation Hardened Comparator", Section II.
