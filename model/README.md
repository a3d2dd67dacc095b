# Converter model

pipsar_model is a real-number model of the converter that runs in Verilator 5 with `--timing`. The unchanged engine rtl/sar_engine.sv runs the trim search and the conversions, and the model supplies the two cap arrays and the comparator around it. Every figure of the analog part comes from a parameter file, so the same model stands for any corner and mismatch seed once the blocks have been simulated there.

## Equations

While sample is high the P bottom plates follow vinp, the N bottom plates follow vinn, and both top plates sit at vcm. The falling edge of sample stores vinp and vinn. During a conversion P group k is driven to vref when d[k] is 1 and to ground when it is 0, and the N group the other way round. The P dummy goes to ground and the N dummy to vref. Charge conservation on each top plate gives

    topp = vcm + sum_k Cp_k (Vbp_k - vinp) / (sum_k Cp_k + Ctop_p)

where k runs over the ten groups and the dummy, and topn follows with the N values. During cal both top plates stay at vcm.

The comparator sees topn - topp. When go rises, one Gaussian value of rms noise_mv is drawn, and cmp_p wins when (topn - topp) exceeds (trip_mv[trim] + noise) / 1000. The winning rail rises after the delay read from the delay table at the overdrive, and both rails fall clear_ns after go falls. The trim DAC is a table of the trip point at each of the 128 codes, so the step of a code is the difference of its neighbours.

With ideal groups (2^k units each, one dummy unit) and a zero trip point, code = floor((vinp - vinn) / 1.5625 mV) + 512, so +0.749 V gives 991 and -0.749 V gives 32.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| clk, en, rst_n | in | logic | as the engine's |
| ok | in | logic | bias ready, driven by the testbench |
| vinp, vinn | in | real | input voltages in volts, 0.4 V common mode, ±0.8 V differential full scale |
| code[9:0], ready, cal_done | out | logic | the engine's |
| trim[6:0], d[9:0], pd, go, sample, cal | out | logic | the engine's, for observation |
| cmp_p, cmp_n | out | logic | the model comparator's dual-rail outputs |

## Parameter file

The model loads its parameters at time zero from the plusarg `+params=PATH`, and again whenever a testbench calls its task `load(path)` hierarchically. Each line holds a key and its values. A `#` starts a comment, and blank lines are ignored. A missing file, a missing or repeated key, an unknown key, a wrong count or a value that is not a number stops the simulation with `$fatal`. The model also stops when go rises before any parameters are loaded.

| Key | Values | Meaning |
|---|---|---|
| trip_mv | 128 | comparator trip point at trim codes 0 to 127, in mV of topn - topp |
| noise_mv | 1 | input-referred rms noise of one decision (an estimate from .noise) |
| delay_mv | n | overdrive points in mV, positive and increasing |
| delay_ns | n | time from go rising to the winning rail at each overdrive, enable delay included, interpolated on a log scale of overdrive and clamped at the ends |
| clear_ns | 1 | time from go falling to both rails low |
| cap_p_ff | 11 | P group capacitances for bits 0 to 9, then the dummy, in fF |
| cap_n_ff | 11 | N groups, the same |
| cap_top_ff | 2 | other capacitance on topp and on topn (switches, comparator input), in fF |
| vref_v | 1 | reference, 0.8 V |
| vcm_v | 1 | top-plate common mode, 0.4 V |
| seed | 1 | integer seed of the noise generator, 0 to 4294967295 |

The noise comes from a splitmix64 generator seeded from `seed` at each load, through a Box-Muller transform, so the same seed and inputs give the same codes in every run. tests/cases/model_params_nominal.txt holds round typed figures for the tests.

## Building

`make model` builds the SNDR executable build/model/sndr_top. From Python, `build.build(out_dir)` in model/build.py does the same into any folder and returns the executable's path, and `build.run(executable, params, codes, points=..., cycles=..., dc=..., dbfs=...)` runs it and raises `BuildError` on a non-zero exit. From a shell:

    python3 model/build.py OUT_DIR

runs

    verilator --binary --timing -j 2 --top-module sndr_top -Mdir OUT_DIR/obj -o OUT_DIR/sndr_top \
        model/verilator.vlt model/cells.sv rtl/sar_engine.sv model/pipsar_model.sv model/sndr_top.sv

and writes its messages to OUT_DIR/build.log. The build takes about 6 s on two cores. model/verilator.vlt waives one width warning in the engine, and model/cells.sv replaces the kit's delay cell, whose Verilog model is built from UDPs that Verilator cannot read, by a 0.6 ns continuous assignment.

## Running an SNDR record

sndr_top powers the model up (en and rst_n high at 2 us, ok high at 3 us), waits for the trim search, and then converts a coherent sine at 1 MS/s. The inputs are updated every 1 ns, half a nanosecond away from the clk edges. One record of 8192 points takes about 2 s.

| Plusarg | Default | Meaning |
|---|---|---|
| +params=PATH | required | parameter file |
| +codes=PATH | required | codes file to write |
| +points=N | 8192 | conversions in the record |
| +cycles=M | 1021 | sine periods in the record, between 1 and N/2 |
| +dbfs=L | -1 | sine peak relative to 0.8 V differential |
| +dc=V | none | a constant differential input of V volts instead of the sine |

The run stops with `$fatal` when the trim search has not ended 40 clk cycles after time zero, when a conversion gives no code or a conversion does not start at the next clk edge, or when the record runs past N + 56 clk cycles.

## Codes file

| Line | Meaning |
|---|---|
| `# ...` | comment, ignored |
| `points N` | conversions in the record |
| `cycles M` | sine periods in the record, 0 for a constant input |
| `code C` | one line per conversion, the code at the rising edge of ready, 0 to 1023 |
| `trim T` | trim code found by the search |
| `cal_done_ns T` | time at which cal_done rose, in ns |
| `end` | written last, so a cut-off run is recognised |

## Spectrum

    python3 model/spectrum.py CODES

checks the codes file and prints `sndr_db`, `enob`, `trim_code` and `cal_done_us`. The spectrum is the FFT of the whole record with a rectangular window. Bin M and its mirror hold the signal, and every other bin except DC counts as noise and distortion. ENOB is (SNDR - 1.76) / 6.02. M and N must share no factor. The script exits with 1 when the file is missing, cut off or garbled, when the count of codes differs from N, or when a code lies outside 0 to 1023.

With the nominal file the model gives 60.06 dB (trim code 64, cal_done at 5.78 us). An ideal 10-bit quantiser gives 60.96 dB for the same sine, and 0.2 mV of comparator noise, 0.21 mV at the input behind the 300 fF of top-plate load, accounts for the difference.

## Notes

The engine clears its bit loop on a falling edge of ok_sync. In a four-state simulator the first clk edge in reset takes ok_sync from X to 0, which is such an edge, but Verilator starts every variable at 0. The model therefore pulses the engine's ok_sync high for 1 ps at time zero. A testbench must hold en or rst_n low at time zero, so that pd is high during this pulse and the comparator ignores it.

Each decision is taken 1 ps after go rises, so the inputs stored at the falling edge of sample in the same time step are settled whatever the event order.
