// Logic bench around the converter model
`timescale 1ns / 1ps

module tb_logic;

  localparam real Period = 1000.0;
  localparam real Lsb = 1.5625e-3;
  localparam real CommonMode = 0.4;
  localparam real BiasStart = 480.0;
  localparam real EnableDelay = 45.0;
  localparam real CodeSettle = 1.0;
  localparam real ClearTime = 1.0;
  localparam real SearchLimit = 6.0 * Period;
  localparam real StepMv = 0.42;
  localparam real NominalNoiseMv = 0.2;
  localparam real HeavyNoiseMv = 3.0;
  localparam real BenchLimit = 5.0e6;
  localparam int TrimCodes = 128;
  localparam int SearchVotes = 21;
  localparam int NoTransferCheck = -1;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b0;
  logic ok;
  real vinp = CommonMode;
  real vinn = CommonMode;
  logic [9:0] code, d;
  logic [6:0] trim;
  logic ready, cal_done, pd, go, sample, cal, cmp_p, cmp_n;
  logic valid;

  pipsar_model model (.*);

  assign valid = cmp_p | cmp_n;

  always #(Period / 2) clk = ~clk;

  // Count and report checks
  int checks = 0;
  int failures = 0;

  function automatic void check(input bit condition, input string what, input string expected);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f ns: %s, expected %s", $realtime, what, expected);
    end
  endfunction

  // Start the bias after pd falls
  // ok follows the bias core, which needs about 0.5 us after pd falls and
  // drops ok as soon as pd rises. ok_allowed lets a stage pull ok low alone.
  bit bias_up = 1'b0;
  bit ok_allowed = 1'b1;
  int unsigned pd_changes = 0;

  assign ok = bias_up & ok_allowed;

  task automatic start_bias(input int unsigned id);
    #(BiasStart);
    if (id == pd_changes && !pd) bias_up = 1'b1;
  endtask

  always @(pd) begin
    pd_changes++;
    bias_up = 1'b0;
    if (!pd)
      fork
        automatic int unsigned id = pd_changes;
        start_bias(id);
      join_none
  end

  // Drive the input
  real vdiff = 0.0;
  int tolerance = 1;

  task automatic apply(input real level, input int allowed);
    vdiff = level;
    tolerance = allowed;
    vinp = CommonMode + level / 2.0;
    vinn = CommonMode - level / 2.0;
  endtask

  function automatic int ideal(input real level);
    int result;
    result = $rtoi($floor(level / Lsb)) + 512;
    if (result < 0) result = 0;
    if (result > 1023) result = 1023;
    return result;
  endfunction

  function automatic real centre(input int target);
    return (real'(target) - 512.0 + 0.5) * Lsb;
  endfunction

  // Follow the search vote by vote
  // Every third vote decides one trim bit, so the trial word at each go
  // follows from the decisions seen on cmp_p.
  bit disturbed = 1'b1;
  int search_votes = 0;
  logic [6:0] search_bits = 7'd0;
  bit group[3];
  int split_groups = 0;
  int searches = 0;

  always @(posedge cal) begin
    search_votes = 0;
    search_bits = 7'd0;
  end

  function automatic logic [6:0] search_trial();
    return search_bits | (7'b1000000 >> (search_votes / 3));
  endfunction

  // Follow each conversion bit by bit
  bit converting = 1'b0;
  bit finished = 1'b0;
  int decisions = 0;
  logic [9:0] decided = 10'd0;
  real held_level = 0.0;
  realtime conversion_start = 0.0;
  int held_tolerance = 0;
  int conversions = 0;
  int transfer_checks = 0;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit on_clk_edge(input realtime when);
    real cycles;
    cycles = (when - Period / 2.0) / Period;
    return magnitude(cycles - $floor(cycles + 0.5)) < 1.0e-6;
  endfunction

  always @(negedge sample)
    if (!cal) begin
      if (converting) check(disturbed, "a conversion started before the last one ended", "ten decisions first");
      converting = 1'b1;
      finished = 1'b0;
      decisions = 0;
      decided = 10'd0;
      held_level = vdiff;
      held_tolerance = tolerance;
      check(on_clk_edge($realtime), "sample fell away from a rising clk edge", "sample to fall at a rising clk edge");
      if (!disturbed) check(cal_done, "a conversion started before cal_done", "conversions only once calibrated");
      conversion_start = $realtime;
    end

  // Note a start that ends in zero time
  // ok_sync falling on a clk edge resets the request toggled by that edge,
  // so sample and go can pulse for zero time when ok is lost.
  always @(posedge sample)
    if (converting) begin
      if ($realtime == conversion_start) $display("  note at %0.3f ns: sample fell and rose in zero time", $realtime);
      converting = 1'b0;
      if (decisions == 10) finished = 1'b1;
      else check(disturbed, $sformatf("conversion ended after %0d decisions", decisions), "ten decisions");
    end

  always @(posedge valid) begin
    if (cal) begin
      group[search_votes % 3] = cmp_p;
      search_votes++;
      if (search_votes % 3 == 0) begin
        if (group[0] != group[1] || group[1] != group[2]) split_groups++;
        if ((group[0] + group[1] + group[2]) >= 2) search_bits |= 7'b1000000 >> (search_votes / 3 - 1);
      end
    end else if (converting) begin
      if (decisions < 10) decided[9-decisions] = cmp_p;
      decisions++;
    end
  end

  // Check the trial word at every go
  // The words settle on the capture edge before go falls, so a short wait
  // lets sample and the conversion state of the same edge settle first.
  int go_rises = 0;

  always @(posedge go) begin
    go_rises++;
    check(!cmp_p && !cmp_n, "go rose while a comparator rail was high", "both rails low");
    #0.01;
    if (cal) begin
      check(trim == search_trial(),
            $sformatf("trim %b at search vote %0d", trim, search_votes),
            $sformatf("%b from the votes seen", search_trial()));
      check(d == 10'b1000000000, $sformatf("d %b during the search", d), "the parked MSB trial 1000000000");
    end else if (converting) begin
      check(decisions < 10, "go rose after the tenth decision", "ten decisions per conversion");
      check(d == (decided | (10'b1000000000 >> decisions)),
            $sformatf("d %b at decision %0d", d, decisions),
            $sformatf("%b from the decisions seen", decided | (10'b1000000000 >> decisions)));
    end
  end

  always @(posedge cal_done) begin
    searches++;
    check(!cal, "cal still high at cal_done", "cal low");
    check(search_votes == SearchVotes, $sformatf("search ended after %0d votes", search_votes),
          $sformatf("%0d votes", SearchVotes));
    check(trim == search_bits, $sformatf("trim %0d at cal_done", trim),
          $sformatf("%0d, the majority of each group of votes", search_bits));
  end

  always @(trim)
    if (cal_done && !disturbed) check(1'b0, $sformatf("trim moved to %0d after the search", trim), "trim held");

  // Watch code and ready on every conversion
  realtime code_change = 0.0;
  real shortest_settle = 1.0e9;
  real shortest_hold = 1.0e9;
  realtime read_edge = -1.0;
  bit offered = 1'b0;
  bit stale = 1'b0;

  always @(code)
    if (en && rst_n) begin
      code_change = $realtime;
      check(!ready, $sformatf("code changed to %0d while ready was high", code), "code to hold while ready is high");
      check(decisions == 10, $sformatf("code changed after decision %0d", decisions),
            "code to change at the tenth decision");
    end

  always @(posedge ready) begin
    check(finished, "ready rose with no conversion finished", "ready only after a conversion");
    check($realtime - code_change >= CodeSettle,
          $sformatf("code settled %0.3f ns before ready rose", $realtime - code_change),
          $sformatf("at least %0.1f ns", CodeSettle));
    if (finished) begin
      conversions++;
      if ($realtime - code_change < shortest_settle) shortest_settle = $realtime - code_change;
      check(code == decided, $sformatf("code %0d", code), $sformatf("%0d from the ten decisions", decided));
      if (held_tolerance >= 0) begin
        int error;
        transfer_checks++;
        error = int'(code) - ideal(held_level);
        check(error <= held_tolerance && error >= -held_tolerance,
              $sformatf("vdiff %0.6f V gave code %0d", held_level, code),
              $sformatf("%0d within %0d", ideal(held_level), held_tolerance));
      end
    end
    finished = 1'b0;
    offered = 1'b1;
    stale = 1'b0;
  end

  always @(posedge clk) begin
    if (finished) begin
      check(disturbed, "a conversion ended and ready stayed low until the next clk edge", "ready before the next clk edge");
      finished = 1'b0;
    end
    if (ready) begin
      if (offered) begin
        offered = 1'b0;
        read_edge = $realtime;
      end else if (!stale) begin
        stale = 1'b1;
        check(1'b0, $sformatf("ready still high at a clk edge with no conversion since the edge before (code %0d)", code),
              "one clk edge with ready high for each code");
      end
    end
  end

  always @(negedge ready)
    if (!(en && rst_n)) offered = 1'b0;
    else begin
      check(!offered, "ready fell before a clk edge read the code", "ready high at the next clk edge");
      check(read_edge >= 0.0 && $realtime - read_edge >= EnableDelay,
            $sformatf("ready fell %0.1f ns after the clk edge that read the code", $realtime - read_edge),
            $sformatf("at least %0.1f ns", EnableDelay));
      if (!disturbed)
        check(converting && decisions >= 1, "ready fell before the MSB of the next conversion", "ready held until the MSB");
      if (read_edge >= 0.0 && $realtime - read_edge < shortest_hold) shortest_hold = $realtime - read_edge;
      offered = 1'b0;
    end

  // Count the edges the stimulus waits for
  typedef enum int {CalRise, CalFall, CalDoneRise, CalDoneFall, ReadyRise, ConversionStart, Decision, OkRise} watched_t;
  int unsigned seen[8];

  always @(posedge cal) seen[CalRise]++;
  always @(negedge cal) seen[CalFall]++;
  always @(posedge cal_done) seen[CalDoneRise]++;
  always @(negedge cal_done) seen[CalDoneFall]++;
  always @(posedge ready) seen[ReadyRise]++;
  always @(negedge sample) if (!cal) seen[ConversionStart]++;
  always @(posedge valid) seen[Decision]++;
  always @(posedge ok) seen[OkRise]++;

  // Await one edge with a time limit
  // The timer runs in its own process, because a fork in the long stimulus
  // process breaks Verilator's code generation.
  bit reached;
  bit late = 1'b0;
  bit timing = 1'b0;
  int unsigned timer_id = 0;
  real timer_limit = 0.0;

  task automatic expire(input int unsigned id, input real limit);
    /* verilator lint_off ZERODLY */
    #(limit);
    /* verilator lint_on ZERODLY */
    if (id == timer_id) late = 1'b1;
  endtask

  always @(timer_id)
    if (timing)
      fork
        automatic int unsigned id = timer_id;
        automatic real limit = timer_limit;
        expire(id, limit);
      join_none

  task automatic await(input watched_t what, input real limit, input string name);
    int unsigned start;
    start = seen[what];
    late = 1'b0;
    timing = 1'b1;
    timer_limit = limit;
    timer_id++;
    wait (seen[what] != start || late);
    reached = seen[what] != start;
    timing = 1'b0;
    timer_id++;
    check(reached, $sformatf("no %s within %0.0f ns", name, limit), name);
  endtask

  task automatic count_edges(input bit level, output int edges);
    edges = 0;
    while (cal != level && edges < 5) begin
      @(posedge clk);
      #0.01;
      edges++;
    end
  endtask

  // Write a parameter file from the nominal one
  // Every line but trip_mv, noise_mv and seed is copied, so the bench runs
  // on the nominal delays and capacitors.
  string nominal;
  string run_dir;
  real trip_table[TrimCodes];

  task automatic write_params(input string name, input real noise_mv, input int seed, output string path);
    int source, target;
    string line, key;
    path = {run_dir, "/logic_params_", name, ".txt"};
    source = $fopen(nominal, "r");
    if (source == 0) $fatal(1, "cannot open the nominal parameters %s", nominal);
    target = $fopen(path, "w");
    if (target == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(target, "# model parameters of the logic bench, %s, written by tests/logic/tb_logic.sv from %s", name, nominal);
    while ($fgets(line, source) > 0) begin
      key = "";
      void'($sscanf(line, "%s", key));
      if (key != "trip_mv" && key != "noise_mv" && key != "seed") $fwrite(target, "%s", line);
    end
    $fclose(source);
    $fwrite(target, "\ntrip_mv");
    foreach (trip_table[index]) $fwrite(target, " %0.5f", trip_table[index]);
    $fdisplay(target, "\nnoise_mv %0.4f", noise_mv);
    $fdisplay(target, "seed %0d", seed);
    $fclose(target);
  endtask

  // Build trip tables
  function automatic void even_table(input real offset_mv);
    foreach (trip_table[index]) trip_table[index] = (real'(index) - 64.0) * StepMv + offset_mv;
  endfunction

  // The binary weights are off by up to 3%, which gives a monotonic table
  // with a 0.81 mV step at the 63 to 64 carry.
  function automatic void uneven_table(input real offset_mv);
    real weights[7] = '{1.00, 2.04, 3.92, 8.24, 16.16, 32.64, 65.92};
    foreach (trip_table[index]) begin
      trip_table[index] = offset_mv - weights[6] * StepMv;
      for (int position = 0; position < 7; position++)
        if (((index >> position) & 1) != 0) trip_table[index] += weights[position] * StepMv;
    end
  endfunction

  task automatic load(input string name, input real noise_mv, input int seed);
    string path;
    write_params(name, noise_mv, seed, path);
    model.load(path);
  endtask

  // Judge the code the search found
  function automatic real largest_step();
    real step = 0.0;
    for (int index = 1; index < TrimCodes; index++)
      if (magnitude(model.trip_mv[index] - model.trip_mv[index-1]) > step)
        step = magnitude(model.trip_mv[index] - model.trip_mv[index-1]);
    return step;
  endfunction

  function automatic int best_code();
    int best = 0;
    for (int index = 1; index < TrimCodes; index++)
      if (magnitude(model.trip_mv[index]) < magnitude(model.trip_mv[best])) best = index;
    return best;
  endfunction

  // Without noise the search must end at the last code whose trip point is
  // below zero. Noise can flip a vote near the trip point, so the residual
  // may then exceed the best one by a step plus three times the noise.
  function automatic int bracket_code();
    int found = 0;
    for (int index = 0; index < TrimCodes; index++)
      if (model.trip_mv[index] < 0.0) found = index;
    return found;
  endfunction

  task automatic judge_search(input string name, input int expected);
    int best;
    real step, margin;
    best = best_code();
    step = largest_step();
    margin = step + 3.0 * model.noise_mv;
    $display("  %s: trim %0d, residual %0.3f mV, best code %0d at %0.3f mV", name, trim, model.trip_mv[trim], best,
             model.trip_mv[best]);
    if (expected >= 0) check(int'(trim) == expected, $sformatf("%s: search ended at trim %0d", name, trim), $sformatf("trim %0d", expected));
    if (model.noise_mv == 0.0)
      check(int'(trim) == bracket_code(), $sformatf("%s: search without noise ended at trim %0d", name, trim),
            $sformatf("trim %0d, the last with its trip point below zero", bracket_code()));
    check(magnitude(model.trip_mv[trim]) <= magnitude(model.trip_mv[best]) + margin + 1.0e-9,
          $sformatf("%s: trim %0d leaves %0.3f mV", name, trim, model.trip_mv[trim]),
          $sformatf("within %0.3f mV of %0.3f mV at trim %0d", margin, magnitude(model.trip_mv[best]), best));
  endtask

  // Power down and up
  task automatic power_down();
    disturbed = 1'b1;
    en = 1'b0;
    #(ClearTime);
    check_cleared("after en fell");
    #(2.0 * Period);
  endtask

  task automatic check_cleared(input string when);
    check(pd, {"pd low ", when}, "pd high");
    check(!go && !cal && sample, $sformatf("go %b cal %b sample %b %s", go, cal, sample, when), "go 0 cal 0 sample 1");
    check(!ready && !cal_done, $sformatf("ready %b cal_done %b %s", ready, cal_done, when), "ready 0 cal_done 0");
    check(code == 10'd0, $sformatf("code %0d %s", code, when), "code 0");
    check(d == 10'b1000000000 && trim == 7'b1000000, $sformatf("d %b trim %b %s", d, trim, when),
          "d 1000000000 trim 1000000");
  endtask

  // Release the engine between clk edges, calibrate and wait for the first
  // conversion, checking the power-up sequence on the way.
  task automatic release_engine(input string name);
    @(posedge clk);
    #(0.37 * Period);
    ok_allowed = 1'b1;
    en = 1'b1;
    rst_n = 1'b1;
    #(ClearTime);
    check(!pd, {name, ": pd still high after en"}, "pd low");
    check(!cal && sample && !go, {name, ": engine left idle before ok"}, "no search before ok");
    await(OkRise, 2.0 * BiasStart, "ok after power-up");
  endtask

  task automatic power_up(input string name, input int expected, input bit judge);
    int edges;
    release_engine(name);
    count_edges(1'b1, edges);
    check(edges == 2, $sformatf("%s: cal rose at clk edge %0d after ok", name, edges), "the second clk edge");
    await(CalDoneRise, SearchLimit, {name, ": cal_done"});
    if (judge && reached) judge_search(name, expected);
    finish_search(name);
  endtask

  task automatic finish_search(input string name);
    int edges;
    edges = 0;
    while (sample && edges < 5) begin
      @(posedge clk);
      #0.01;
      edges++;
    end
    check(edges == 2, $sformatf("%s: first conversion at clk edge %0d after cal_done", name, edges), "the second clk edge");
    disturbed = 1'b0;
  endtask

  // Convert a list of inputs, one per clk edge
  task automatic convert(input real levels[$], input int allowed);
    int earlier;
    earlier = conversions;
    foreach (levels[index]) begin
      @(posedge clk);
      #(0.3 * Period);
      apply(levels[index], allowed);
    end
    @(posedge clk);
    await(ReadyRise, 2.0 * Period, "ready after the last input");
    check(conversions - earlier >= levels.size(), $sformatf("%0d conversions", conversions - earlier),
          $sformatf("at least %0d", levels.size()));
  endtask

  task automatic convert_signs(input int allowed);
    real levels[$];
    levels = '{0.749, -0.749, 0.0};
    convert(levels, allowed);
  endtask

  // Calibrate once and convert a few inputs
  // An offset beyond the trim range leaves a residual of several LSB, so
  // those conversions are checked against the decisions only.
  task automatic calibration(input string name, input bit uneven, input real offset_mv, input int expected,
                             input real noise_mv);
    if (uneven) uneven_table(offset_mv);
    else even_table(offset_mv);
    power_down();
    apply(0.0, expected >= 0 ? NoTransferCheck : 1);
    load(name, noise_mv, 7);
    power_up(name, expected, 1'b1);
    if (offset_mv > 0.0) check(trim <= 7'd64, $sformatf("%s: trim %0d for a positive offset", name, trim), "64 or below");
    if (offset_mv < 0.0) check(trim >= 7'd64, $sformatf("%s: trim %0d for a negative offset", name, trim), "64 or above");
    convert_signs(expected >= 0 ? NoTransferCheck : 1);
  endtask

  // Interrupt the engine in a chosen state
  typedef enum int {DuringSearch, DuringConversion} state_t;

  task automatic reach(input string name, input state_t state, input int votes);
    if (state == DuringSearch) begin
      release_engine(name);
      await(CalRise, 4.0 * Period, "search start");
    end else begin
      power_up(name, -1, 1'b0);
      await(ConversionStart, 2.0 * Period, "conversion start");
    end
    repeat (votes) await(Decision, Period, "decision");
    #20;
  endtask

  task automatic drop_clear(input string name, input bit by_rst_n, input state_t state, input real offset_mv);
    int earlier;
    $display("%s", name);
    even_table(offset_mv);
    power_down();
    load(name, NominalNoiseMv, 21);
    reach(name, state, state == DuringSearch ? 8 : 4);
    disturbed = 1'b1;
    if (by_rst_n) rst_n = 1'b0;
    else en = 1'b0;
    #(ClearTime);
    check_cleared({"after ", by_rst_n ? "rst_n" : "en", " fell in ", name});
    check(!ok, {name, ": ok still high after pd rose"}, "ok low");
    earlier = go_rises;
    #(2.5 * Period);
    check(go_rises == earlier, $sformatf("%s: go rose %0d times while cleared", name, go_rises - earlier), "no go");
    check_cleared({"while cleared in ", name});

    // Recalibrate against another offset and convert
    even_table(-offset_mv);
    load({name, "_again"}, NominalNoiseMv, 22);
    power_up({name, " again"}, -1, 1'b1);
    convert_signs(1);
  endtask

  task automatic drop_ok(input string name, input string when, input real offset_mv);
    int earlier;
    $display("%s", name);
    disturbed = 1'b1;
    if (when == "search") begin
      // Let ok fall before the search starts, so that ok_sync falls one clk
      // edge into the search.
      power_down();
      load(name, NominalNoiseMv, 31);
      release_engine(name);
      @(posedge clk);
      #(0.3 * Period);
      ok_allowed = 1'b0;
      await(CalRise, 2.0 * Period, "search start");
      await(CalFall, 2.0 * Period, "search stop after ok fell");
      check(!cal_done && search_votes < SearchVotes,
            $sformatf("%s: cal fell after %0d votes with cal_done %b", name, search_votes, cal_done),
            "a search stopped before its last vote");
      $display("  search stopped after %0d votes", search_votes);
    end else begin
      if (when == "conversion") await(ConversionStart, 2.0 * Period, "conversion start");
      else await(ReadyRise, 2.0 * Period, "ready");
      #100;
      ok_allowed = 1'b0;
      await(CalDoneFall, 2.0 * Period + 1.0, "cal_done fall after ok fell");
    end

    // Hold while ok is low
    earlier = go_rises;
    #(3.0 * Period);
    check(go_rises == earlier, $sformatf("%s: go rose %0d times while ok was low", name, go_rises - earlier), "no go");
    check(!pd && !cal && !go && sample && !cal_done,
          $sformatf("%s: pd %b cal %b go %b sample %b cal_done %b while ok was low", name, pd, cal, go, sample, cal_done),
          "pd 0 cal 0 go 0 sample 1 cal_done 0");
    check(trim == 7'b1000000 && d == 10'b1000000000, $sformatf("%s: trim %b d %b while ok was low", name, trim, d),
          "trim 1000000 d 1000000000");

    // Let ok return and recalibrate against another offset
    even_table(offset_mv);
    load({name, "_again"}, NominalNoiseMv, 32);
    @(posedge clk);
    #(0.6 * Period);
    ok_allowed = 1'b1;
    begin
      int edges;
      count_edges(1'b1, edges);
      check(edges == 2, $sformatf("%s: cal rose at clk edge %0d after ok returned", name, edges), "the second clk edge");
    end
    await(CalDoneRise, SearchLimit, {name, ": cal_done after ok returned"});
    if (reached) judge_search({name, " again"}, -1);
    finish_search(name);
    convert_signs(1);
  endtask

  // Stop a bench that hangs
  initial begin
    #(BenchLimit);
    check(1'b0, "the bench did not finish", $sformatf("the end within %0.0f ns", BenchLimit));
    summary();
  end

  function automatic void summary();
    $display("shortest code settling before ready: %0.3f ns", shortest_settle);
    $display("shortest ready hold after the clk edge that read the code: %0.3f ns", shortest_hold);
    $display("conversions = %0d", conversions);
    $display("transfer_checks = %0d", transfer_checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endfunction

  // Offsets of the search sweep
  // They cover both signs, the middle of a step and the codes next to both
  // ends of the trim range (1 and 126 without noise).
  real sweep_noise_mv[2] = '{0.0, NominalNoiseMv};
  real sweep_offsets_mv[8] = '{7.3, -11.1, -5.05, 0.21, 26.38, -26.36, 24.9, -25.2};

  initial begin
    real levels[$];
    int state;

    if (!$value$plusargs("nominal=%s", nominal)) $fatal(1, "+nominal=PATH is missing");
    if (!$value$plusargs("run_dir=%s", run_dir)) run_dir = ".";
    apply(0.0, 1);

    // Search from both ends of the trim range and inside it
    foreach (sweep_noise_mv[round]) begin
      string suffix;
      suffix = round == 0 ? "quiet" : "noisy";
      $display("searches with %0.1f mV noise", sweep_noise_mv[round]);
      calibration({"offset_high_", suffix}, 1'b0, 30.0, 0, sweep_noise_mv[round]);
      calibration({"offset_low_", suffix}, 1'b0, -30.0, 127, sweep_noise_mv[round]);
      foreach (sweep_offsets_mv[index])
        calibration($sformatf("offset_%0.2f_mv_%s", sweep_offsets_mv[index], suffix), 1'b0, sweep_offsets_mv[index], -1, sweep_noise_mv[round]);
      calibration({"uneven_at_carry_", suffix}, 1'b1, 0.3, -1, sweep_noise_mv[round]);
      calibration({"uneven_low_", suffix}, 1'b1, -13.0, -1, sweep_noise_mv[round]);
    end

    // Split the votes with heavy noise
    // Near the trip point the three votes of a bit disagree, so the trial
    // words show whether the engine takes the majority.
    $display("searches with %0.1f mV noise", HeavyNoiseMv);
    split_groups = 0;
    even_table(0.1);
    for (int seed = 41; seed < 47; seed++) begin
      power_down();
      apply(0.0, NoTransferCheck);
      load($sformatf("noisy_%0d", seed), HeavyNoiseMv, seed);
      power_up($sformatf("noisy seed %0d", seed), -1, 1'b0);
      $display("  noisy seed %0d: trim %0d", seed, trim);
    end
    check(split_groups >= 10, $sformatf("%0d vote groups split", split_groups), "at least 10");
    $display("  %0d of the vote groups split", split_groups);

    // Convert across the range without noise
    // Every residual trip point is within one step of zero, which moves a
    // decision by at most 0.28 LSB, so code centres convert exactly.
    $display("transfer without noise");
    power_down();
    apply(centre(512), 0);
    even_table(3.1);
    load("transfer_quiet", 0.0, 3);
    power_up("transfer_quiet", -1, 1'b1);
    levels = {};
    for (int target = 0; target < 1024; target += 11) levels.push_back(centre(target));
    levels.push_back(centre(1));
    levels.push_back(centre(2));
    levels.push_back(centre(511));
    levels.push_back(centre(512));
    levels.push_back(centre(513));
    levels.push_back(centre(1021));
    levels.push_back(centre(1022));
    levels.push_back(centre(1023));
    levels.push_back(centre(int'(10'b1010101010)));
    levels.push_back(centre(int'(10'b0101010101)));
    levels.push_back(0.749);
    levels.push_back(-0.749);
    levels.push_back(0.8);
    levels.push_back(-0.8);
    levels.push_back(0.85);
    levels.push_back(-0.85);
    levels.push_back(1.2);
    levels.push_back(-1.2);
    convert(levels, 0);

    // Convert random inputs with the nominal noise
    // One step of residual trip point and 0.2 mV of noise can move a code
    // by one.
    $display("transfer with %0.1f mV noise", NominalNoiseMv);
    load("transfer_noisy", NominalNoiseMv, 5);
    levels = {};
    state = 12345;
    for (int index = 0; index < 200; index++) begin
      state = state * 1103515245 + 12345;
      levels.push_back((real'((state >> 8) & 32'hffffff) / 16777216.0 * 2.0 - 1.0) * 0.82);
    end
    convert(levels, 1);

    // Clear the engine in the middle of its work
    drop_clear("en_during_search", 1'b0, DuringSearch, 9.7);
    drop_clear("en_during_conversion", 1'b0, DuringConversion, -6.4);
    drop_clear("rst_n_during_search", 1'b1, DuringSearch, -17.5);
    drop_clear("rst_n_during_conversion", 1'b1, DuringConversion, 13.3);

    // Drop ok and let it return
    drop_ok("ok_during_search", "search", -8.2);
    power_down();
    even_table(4.4);
    load("ok_base", NominalNoiseMv, 33);
    power_up("ok_base", -1, 1'b1);
    drop_ok("ok_during_conversion", "conversion", 15.9);
    drop_ok("ok_while_ready", "ready", -2.7);

    $display("%0d searches, %0d conversions", searches, conversions);
    check(conversions >= 300, $sformatf("%0d conversions", conversions), "at least 300");
    summary();
  end

endmodule
