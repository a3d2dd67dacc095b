Design review
=============

The plan was reviewed before any circuit was drawn, by reads that saw only the
specification and the plan. A second read of the plan added cases S1 to S4, and a read of the first
landing added cases R1 to R6.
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
       function_tt catches (code error 991 LSB in the faulted adc run)
   * - O2, L3, B2
     - The kit's 10% Is sigma on every npn13G2 instance gives about 10 mV of
       offset sigma with plain HBT loads, so about one run in ten clips the
       trim range.
     - serious
     - Every offset-setting HBT is a unit of one npn13G2 with its own rppd
       emitter resistor of about 80 mV, repeated four and three times per
       side. A 36-seed DC run at tt gave 1.9 mV sigma, largest 4.2 mV.
     - ``trim`` offset_mv over 5 seeds at tt, ss_cold and ff_hot; the
       30-seed make target is not built yet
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
     - The enable delay is a one-shot that en low resets within 1 ns. A
       first cut restarted its ramp but not its detector output, so after
       the engine's 1.5 ns go-low pulse the latch fired at once; xdl_r now
       holds the detector output high during reset (doc/notes/core.md).
     - ``comp`` 5 ns en-low pulse between a 400 mV step and a 0.8 mV step;
       ``comp`` 1.5 ns en-low pulse, row enable_after_short_reset of
       signoff/pipsar.toml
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
       ss_cold and ff_hot on the schematic (``trimdac``). The crossings are
       not run yet.
     - ``trimdac`` at every corner; crossings listed in signoff/pending
   * - B4
     - The search starts before the bias settles.
     - serious
     - The engine waits for ok and two clk edges.
     - ``trim`` and ``adc`` first_code_us
   * - B5
     - CI time over the CPU limit.
     - moderate
     - Not met. An adc or ripple run takes 31 to 36 minutes beside the
       other benches and a trim run 8 to 13, and CI took 80 minutes and 369
       CPU-minutes on 8 cores. The speed-ups tried are in
       doc/notes/benches.md. Each bench's run time is in the README.
     - CI run time
   * - S1
     - Calibration can run on a half-risen vdda, and the wrong code stays.
     - serious
     - ok also requires vdda above a threshold, which the bias bench put at
       2.63, 2.73 and 2.48 V at tt, ss_cold and ff_hot, and ok falls again
       below 2.59 to 2.78 V. The engine calibrates again when ok falls.
     - ``bias`` ok_vdda_v; a trim run during a slow vdda ramp is not built
       yet and is listed in signoff/pending
   * - S2
     - Rows that need the extracted core can pass on its schematic.
     - serious
     - The core layout and its analog configuration are not built yet. The
       rows hold the schematic until then, and the drawn core is listed in
       signoff/pending.
     - not built yet (signoff/pending)
   * - S3
     - Model agreement measured at the model's own trim code hides search
       errors.
     - serious
     - The model bench must run the engine's search on the transistor core
       and compare residuals at each one's own code.
     - not built yet (signoff/pending)
   * - S4
     - The width of ready was undefined, so logic sampling on the next clk
       edge could miss it.
     - moderate
     - code is stable before ready rises, ready holds until the MSB of the
       next conversion is captured (at least the enable delay past the next
       clk edge), and code holds until the next update.
     - ``make test-engine`` ready and code timing checks
   * - R1
     - At ff_hot both dual-rail outputs rise together at small overdrive.
       The losing rail reached 0.8 V at 0.8 mV and 2.6 V at 0 V, above
       lsdown's threshold, so a vote can be taken from the losing rail.
     - serious
     - Not made yet.
     - not built yet (signoff/pending)
   * - R2
     - The capture flops are clocked by valid, the OR of the rails they
       sample, with less delay than their setup time at the slow corner.
     - serious
     - Not made yet.
     - not built yet (signoff/pending)
   * - R3
     - Under mismatch the 63 to 64 carry of the trim DAC reached 0.67 mV at
       ff_hot, against 0.6 mV. The trimdac bench runs nominal devices only.
     - serious
     - Not made yet.
     - not built yet (signoff/pending)
   * - R4
     - comp.delay_ns stops at the third stage, the output latch's resolve
       time is not printed, and wrong decisions gate nothing.
     - moderate
     - Not made yet.
     - not built yet (signoff/pending)
   * - R5
     - Transient runs stop with 'timestep too small' at comparator
       decisions, and the converter's operating point fails at ss_cold and
       ff_hot, so those corners gave no figures.
     - serious
     - The adc, ripple and trim runs start from a 50 ns supply ramp with no
       operating point and hold the step to 0.5 ns. Every stop seen was at
       the enable-delay snap entered with a step of 1 to 5 ns
       (doc/notes/benches.md). Whether the 0.40 mV residual of trim tt
       sample 4 comes from a vote taken from the losing rail is not
       investigated yet.
     - every ``adc``, ``ripple`` and ``trim`` run finishing at tt, ss_cold
       and ff_hot in ``signoff run signoff/pipsar.toml``
   * - R6
     - The bias core's loop stability is shown only by transients.
     - moderate
     - Not made yet.
     - not built yet (signoff/pending)
