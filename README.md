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

RESULTS_TABLE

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

BENCH_TABLE

## Open items

`signoff/pending` lists every row that is not met yet, and every part of the specification that is not built yet, each with its reason. CI prints it at the end of every run.

## Documents

- doc/design_review.rst holds the review of the plan with the case, fix and covering run of each finding.
- doc/notes/ holds a short note for each design failure met, with its cause and fix.
- The comparator follows B. R. Sissons, "Silicon Germanium BiCMOS Comparator Designed for Use in An Extreme Environment Analog to Digital Converter" (M.S. thesis, University of Arkansas, 2017), Chapters 3 to 5. The offset search follows P. Rella, J. Fernandes, D. Brito, "Radiation Hardened Comparator", Section II.
