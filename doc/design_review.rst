Design review
=============

The plan was reviewed before any circuit was drawn, by reads that saw only the
specification and the plan. A second read of the plan added cases S1 to S4, and a read of the first
landing added cases R1 to R6, and the crossings of the supply and temperature ranges added case C1.
Each row names the run that covers it. A bench row such as ``comp`` is run
with ``signoff sim signoff/pipsar.toml comp --corner CORNER`` or as part of
``signoff run signoff/pipsar.toml``.

.. list-table::
   :header-rows: 1
   :widths: 8 34 9 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Decision and shifter polarity undefined. At +0.75 V the kept-bit rule
       gave code 0 instead of 991, and an inverting lsdown turned NULL into
       both rails high.
     - serious
     - Polarity table in the datasheet. lsdown is non-inverting, the
       comparator's vinp is topn, and cmp_p = 1 keeps the bit in both
       searches.
     - ``adc`` inputs at codes 32 and 991; ``make test-engine`` sign cases;
       planted fault swapped_comparator_inputs of signoff/pipsar.toml, which
       input_polarity catches (polarity_errors 4 in the faulted polarity
       run of the latest fresh-clone CI run; it first aimed at function_tt,
       whose faulted adc run gave a code error of 991 LSB)
   * - O2, L3, B2
     - The kit's 10% Is sigma on every npn13G2 instance gives about 10 mV of
       offset sigma with plain HBT loads, so about one run in ten clips the
       trim range.
     - serious
     - Every offset-setting HBT is a unit of one npn13G2 with its own rppd
       emitter resistor of about 80 mV, repeated four and three times per
       side. A 36-seed DC run at tt gave 1.9 mV sigma, largest 4.2 mV.
     - ``trim`` offset_mv over 5 seeds at tt, ss_cold and ff_hot;
       ``make mismatch-30`` on the extracted core: 1.96 mV sigma, largest
       4.51 mV over 30 seeds at tt
   * - O3
     - Latch hysteresis under mismatch. A cross-coupled loop gain near one
       makes decisions depend on the previous bit.
     - serious
     - Four diode units against three cross-coupled units per side, a loop
       gain of 0.75 by count. The trim bench reports hysteresis.
     - ``trim`` hysteresis_mv over 5 seeds at each corner
   * - O4
     - A ripple edge flips a continuous-time output after valid, and the
       engine stores the other rail as the next bit.
     - serious
     - Output latch in which the first rail wins and holds until en falls,
       with weak keepers. go rises only after valid has fallen. The comp
       bench counted no wrong decision at any corner.
     - ``comp`` ripple edge while en is high; ``ripple`` bench
   * - O5, L5
     - Calibration sees the live input through the top-plate switches.
     - serious
     - cal closes the top-plate switches, opens the input switches and
       parks the bottom plates. The first conversion waits for the second
       clk edge after cal_done.
     - ``adc`` with a full-scale 490 kHz sine until calibration ends
   * - L1
     - Two separate third stages leave no decision near zero input, and the
       engine waits forever.
     - serious
     - One third stage feeds a regenerative output latch that always
       decides. DC inputs sit at code centres.
     - ``comp`` at 0 V and 50 uV; ``adc`` inputs at code centres
   * - L2
     - A symmetric enable delay swallows the short go-low pulse between
       bits, so the previous bit passes.
     - serious
     - The enable delay is a one-shot that en low resets within 1 ns: xrm_r,
       gated by en itself, restores the ramp and xdl_r clears the detector
       output. A first cut restarted the ramp but not the detector output,
       so after a 1.5 ns en-low pulse the latch fired at once
       (doc/notes/core.md). The engine's own en-low at the core lasts 3.0 to
       6.8 ns over the crossings.
     - ``comp`` five bits with en from the engine's release path built from
       kit cells (en_low_ns, enable_ns); ``comp`` 1.5 ns en-low pulse, row
       enable_after_short_reset of signoff/pipsar.toml
   * - L4
     - Calibration and reset assume both rails are up.
     - serious
     - ok waits for the bias current and for vdda, the engine recalibrates
       when ok falls, rst_n clears the engine, and every lsup rests with y
       high when vdd is absent.
     - ``bias`` vdda ramp (ok_vdda_v); ``make test-engine``
   * - B1
     - The starved latch node needs 12 to 35 ns to recover from 400 mV.
     - serious
     - Bleed current on each latch node, clamp followers that hold a
       starved node about 0.2 V under its rest level, and diode clamps on the
       push-pull outputs. Delay 12.5, 15.5 and 10.2 ns at tt, ss_cold and
       ff_hot on the schematic (``comp``).
     - ``comp`` delay_ns from 400 mV of the other sign at every corner
   * - B3
     - The trim step spreads by 1.58 over corners.
     - moderate
     - Step 0.40, 0.33 and 0.49 mV and range 25.1, 20.7 and 30.6 mV at tt,
       ss_cold and ff_hot on the schematic (``trimdac``). At the 28
       crossings the extracted core gives 0.31 to 0.53 mV and 19.2 to
       33.0 mV (``make crossings``).
     - ``trimdac`` at every corner; ``make crossings``
   * - B4
     - The search starts before the bias settles.
     - serious
     - The engine waits for ok and two clk edges.
     - ``model`` (its search) and ``adc`` first_code_us
   * - B5
     - CI time over the CPU limit.
     - moderate
     - Not met. A fresh-clone CI run took 103.6 minutes and about 780
       run-minutes on 8 cores with the current core (63.7 minutes and
       about 470 run-minutes on the core before the enable-delay change),
       with adc runs of 58 to 61 minutes and ripple runs of 45 to 48 beside
       the other benches. The trim bench is dropped, since the
       model bench runs the same search; the converter benches hold their
       step to 2 ns instead of 0.5 ns, which saves about a fifth of an adc
       run's CPU time; sndr_nominal reads a cdac bench of 16 s in place of
       a whole nominal model run; and CI runs the core's and the
       converter's configurations together. The model decks keep their
       steps, because longer ones moved the residual and the search's code
       at ff_hot. The speed-ups tried are in doc/notes/benches.md. Each
       bench's run time is in the README.
     - CI run time
   * - S1
     - Calibration can run on a half-risen vdda, and the wrong code stays.
     - serious
     - ok also requires vdda above a threshold, which the bias bench put at
       2.63, 2.73 and 2.48 V at tt, ss_cold and ff_hot, and ok falls again
       below 2.59 to 2.78 V. The engine calibrates again when ok falls.
     - ``bias`` ok_vdda_v; ``trim_ramp``, a trim run with en high and clk
       running while vdda rises over 10 us, rows vdda_ramp_calibration and
       vdda_ramp_waits_for_ok at every corner (cal rose 1.41 to 1.61 us
       after ok, residual 0.20 to 0.24 mV, schematic)
   * - S2
     - Rows that need the extracted core can pass on its schematic.
     - serious
     - The core is drawn by layout/core.py. signoff/pipsar.toml gives the
       core its layout key, so every converter, comparator and model bench
       simulates its extracted netlist, and signoff/core.toml checks it on
       its own.
     - ``signoff run signoff/core.toml`` (DRC, LVS, core_delay on the
       extracted core); every bench of ``signoff run signoff/pipsar.toml``
   * - S3
     - Model agreement measured at the model's own trim code hides search
       errors.
     - serious
     - The model bench runs the engine's search on the transistor core at
       the same corner and seed, and compares the residual at the code it
       finds with the model's residual at the model's own code. Both use the
       decision point of each code: the DC trip point of the third stage plus
       the output latch's shift, which a bisection of real decisions measures
       in the same bench.
     - ``model`` agreement_mv, row model_agreement, five seeds at every
       corner. 14 of 15 runs agree exactly; ff_hot seed 2 misses by
       0.455 mV, because inside the search the decision point of code 56
       lies about 0.1 mV above the bisection's (a shorter reset, a primed
       previous decision and the power-up timing explain about a third of
       it; halving the step of the search and of the bisection leaves the
       search at code 55 and the bisection keeping code 56 by 0.015 mV,
       so the step is not the cause), and is listed in signoff/pending
   * - S4
     - The width of ready was undefined, so logic sampling on the next clk
       edge could miss it.
     - moderate
     - code is stable before ready rises, ready holds until the MSB of the
       next conversion is captured (at least the enable delay past the next
       clk edge), and code holds until the next update. The logic bench found
       that ready stayed high with an old code after ok fell, so ready now
       falls half a clk period after the synchronised ok (doc/notes/engine.md).
     - ``make test-engine`` ready and code timing checks; ``logic``
       failures, row logic_bench, which checks the timing at every conversion
   * - R1
     - At ff_hot both dual-rail outputs rise together at small overdrive.
       The losing rail reached 0.8 V at 0.8 mV and 2.6 V at 0 V, above
       lsdown's threshold, so a vote can be taken from the losing rail.
     - serious
     - A filter after the output latch: each output's PMOS takes its source
       from the other latch node, so it conducts only once its own node is a
       threshold below the other. The new comp bench figure both_high_v was
       2.09 V at ff_hot on the old comparator and 26 to 39 uV on the new one
       at the three corners (schematic).
     - ``comp`` both_high_v, row one_hot_outputs, at every corner
   * - R2
     - The capture flops are clocked by valid, the OR of the rails they
       sample, with less delay than their setup time at the slow corner.
     - serious
     - The capture clock passes three instantiated sg13g2_dlygate4sd3_1
       cells, about 1.7 ns in the slow library against 1.0 ns of OR gate and
       setup. Icarus runs them without delay, so the benches are unchanged.
       The flow keeps the cells (dont_touch, joined to the supplies after the
       grid is built) and times the capture as a same-edge check from the
       rail's rise, and its hold from the rail's fall after go falls.
     - ``make test-engine``; ``flow`` capture_setup_slack_ns and
       worst_slack_ns, row flow_slack, slow and fast corners with a 5% derate
   * - R3
     - Under mismatch the 63 to 64 carry of the trim DAC reached 0.67 mV at
       ff_hot, against 0.6 mV. The trimdac bench ran nominal devices only.
     - serious
     - Bits 3 to 6 drive 15 unary segments of eight units, so a carry swaps
       one segment for seven units, and each unit is W 0.4 um, L 20 um. The
       largest step under mismatch was 0.41 to 0.44, 0.34 to 0.38 and 0.50
       to 0.53 mV over five seeds at tt, ss_cold and ff_hot, and at most
       0.553 mV over 30 seeds at ff_hot (schematic). On the extracted core
       the worst of 30 seeds at tt is 0.460 mV (``make mismatch-30``).
     - row trim_step_mismatch (five seeds at every corner);
       ``make mismatch-30``
   * - R4
     - comp.delay_ns stops at the third stage, the output latch's resolve
       time is not printed, and wrong decisions gate nothing.
     - moderate
     - The README says that delay_ns ends at the third stage's crossing. The
       comp bench prints resolve_ns, from rdy to the winning output at half
       vdda at 0.8 mV (1.1 to 2.3 ns), and the row comparator_decisions holds
       wrong_decisions at 0.
     - ``comp`` resolve_ns and wrong_decisions at every corner
   * - R5
     - Transient runs stop with 'timestep too small' at comparator
       decisions, and the converter's operating point fails at ss_cold and
       ff_hot, so those corners gave no figures.
     - serious
     - The adc, ripple and trim_ramp runs start from a 50 ns supply ramp
       with no operating point and hold the step to 2 ns, the model bench's
       search to 0.5 ns. Every stop seen was at the enable-delay detector
       entered with a step of 5 ns, or at the snap it once had
       (doc/notes/benches.md). The 0.40 mV residual of trim tt sample 4 did
       come from the losing rail: in the CI trace all three votes at code 76
       had both rails high with cmp_n first, so bit 2 was cleared and the
       search ended at 75. The trim bench then counted such votes
       (two_rail_votes): 3 of 21 in four tt seeds and 8 to 10 of 21 in every
       ff_hot seed of that CI run. The model bench's search counts them now. With the one-hot outputs the same seed
       ends at code 74 with 0.16 mV, within half a step plus the hysteresis,
       and no such vote.
     - every ``adc``, ``ripple``, ``trim_ramp`` and ``model`` run finishing
       at tt, ss_cold and ff_hot in ``signoff run signoff/pipsar.toml``;
       ``model`` two_rail_votes, row search_votes_one_rail
   * - R6
     - The bias core's loop stability is shown only by transients.
     - moderate
     - No circuit change was needed. The loop gain, opened at the gate of xm2
       with voltage and current injection, has a phase margin of 74.3, 75.1
       and 74.2 degrees at tt, ss_cold and ff_hot and 72 to 77 degrees at the
       crossings (schematic). Without xcc the same bench gives -42 degrees.
     - ``bias_loop``, row bias_loop_margin at every corner
   * - C1
     - ss and wcs at 125 C: bits up to 105 ns, 0.8 mV delay 28 ns, a code
       every other period.
     - serious
     - Ramp from a bias-unit copy, xm1-sized detector; push-pull equalized
       in reset.
     - rows bit_time, conversion_time; ``make crossings``
   * - L1
     - Wire loads of the drawn core. The schematic allowed 5 fF on s2a, s2b,
       thp and thn and 20 fF on lata and latb. The first extracted core
       carried 15 to 35 fF on the second and third stage, the reset coupled
       more into latb than into lata, the ramp of the enable delay carried
       8 fF more, and unequal coupling from dn and dp into la and lb turned
       the output latch the wrong way at -0.8 mV.
     - serious
     - Signal nets keep an empty track on either side and lie next to their
       devices, and the differential rows are mirrored. The ramp's own
       gate-oxide capacitor is sized with its drawn load of about 8 fF
       (row C1). The output latch wiring is made symmetric
       (doc/notes/layout.md).
     - ``comp`` in signoff/core.toml (core_delay) and in signoff/pipsar.toml
       on the extracted core at every corner
   * - T1
     - On the drawn core with the segmented trim DAC, the trim search of tt
       samples 2, 3 and 5 and ff_hot samples 1, 4 and 5, and of the slow
       vdda ramp at ff_hot, ended with the trip more than 1 mV from zero. The
       lata side of each steering pair had its gate at vbc, so a unit drain
       moved by about 1 V when steered, and the unit current slewed its
       24 to 70 fF of wiring in 0.5 to 1.4 us, longer than a search step of
       240 ns. A start 2 us later missed the same way (doc/notes/core.md).
     - serious
     - Both sides of every steering pair now switch, from the two outputs
       of each trim bit's level shifter, and each segment's lata path is the
       dual of its latb network. Residuals are in the README.
     - ``trim`` and ``trim_ramp`` rows trim_residual, search_votes_one_rail
       and vdda_ramp_calibration at every corner;
       tests/test_trimdac_networks.py for the steering logic