// SAR engine testbench
`timescale 1ns / 1ps

module tb_sar_engine;

  localparam real ClockPeriod = 1000.0;
  localparam real EnableDelay = 50.0;
  localparam real ClearDelay = 2.0;
  localparam real Lsb = 1.5625e-3;
  localparam real Step = 0.42e-3;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b0;
  logic ok = 1'b0;
  logic cmp_p = 1'b0;
  logic cmp_n = 1'b0;
  logic pd, go, sample, cal, ready, cal_done;
  logic [9:0] d, code;
  logic [6:0] trim;

  real vdiff = 0.0;
  real offset = 0.0;
  integer failures = 0;
  integer checks = 0;
  realtime deadline = 1.0e6;

  sar_engine dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // Count and report checks
  task automatic check(input bit condition, input string what);
    checks = checks + 1;
    if (!condition) begin
      failures = failures + 1;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Stop a stage that hangs
  always #(ClockPeriod) if ($realtime > deadline) $fatal(1, "timeout at %0.1f ns", $realtime);

  task automatic allow(input real nanoseconds);
    deadline = $realtime + nanoseconds;
  endtask

  // Behavioural comparator
  // The trip point rises one step per trim code. During cal the plates sit
  // at vcm, so the comparator sees no input.
  integer arm = 0;
  integer fire = 0;

  function automatic real trip_point(input logic [6:0] code_trim);
    return offset + ($itor(code_trim) - 64.0) * Step;
  endfunction

  always @(go) begin
    arm = arm + 1;
    if (go) fire <= #(EnableDelay) arm;
    else begin
      cmp_p <= #(ClearDelay) 1'b0;
      cmp_n <= #(ClearDelay) 1'b0;
    end
  end

  always @(fire)
    if (go && fire == arm) begin
      real input_level;
      input_level = cal ? 0.0 : vdiff - ($itor(d) - 512.0) * Lsb;
      if (input_level - trip_point(trim) > 0.0) cmp_p = 1'b1;
      else cmp_n = 1'b1;
    end

  // Watch the handshake
  realtime clk_rise = 0.0;
  realtime code_change = 0.0;
  integer decisions = 0;
  bit converting = 1'b0;

  always @(posedge clk) clk_rise = $realtime;

  always @(code) begin
    code_change = $realtime;
    if (rst_n && en) begin
      check(!ready, "code changed while ready was high");
      check(decisions == 10, $sformatf("code changed after decision %0d", decisions));
    end
  end

  always @(posedge go) check(!cmp_p && !cmp_n, "go rose before valid fell");

  always @(d or trim)
    if (dut.ok_sync && go && !(cmp_p || cmp_n))
      check(1'b0, "DAC or trim word moved while a decision was pending");

  always @(negedge sample) begin
    converting = !cal;
    decisions = 0;
    if (converting) begin
      check($realtime == clk_rise, "sample fell away from a rising clk edge");
      check(d == 10'b1000000000, "conversion did not start at the MSB trial");
    end
  end

  // Check the trial bit order
  // go rises with the fall of sample, so let that edge count first
  always @(posedge go) begin
    #0.001;
    if (converting && !cal) begin
      check(decisions < 10, "more than ten decisions in one conversion");
      if (decisions < 10) begin
        check(d[9-decisions] == 1'b1, $sformatf("trial bit %0d not set at decision %0d", 9 - decisions, decisions));
        if (decisions < 9)
          check((d & ((10'd1 << (9 - decisions)) - 10'd1)) == 10'd0, $sformatf("bits below %0d set early", 9 - decisions));
      end
    end
  end

  always @(posedge (cmp_p | cmp_n)) if (converting && !cal) decisions = decisions + 1;

  always @(posedge ready) check(code_change < $realtime, "code did not settle before ready rose");

  always @(negedge ready)
    if (rst_n && en && ok) begin
      check(decisions >= 1, "ready fell before the MSB was captured");
      check($realtime - clk_rise >= 45.0, $sformatf("ready fell %0.1f ns after clk", $realtime - clk_rise));
    end

  always @(posedge cal_done) check(!cal, "cal_done rose while cal was high");

  // Run one conversion and compare the code
  task automatic convert(input real level, input integer expected);
    vdiff = level;
    allow(3 * ClockPeriod);
    @(posedge ready);
    check(code == expected[9:0], $sformatf("vdiff %0.5f V gave code %0d, expected %0d", level, code, expected));
    $display("  vdiff %8.5f V  code %4d  expected %4d", level, code, expected);
  endtask

  function automatic integer ideal(input real level);
    return $rtoi($floor(level / Lsb)) + 512;
  endfunction

  function automatic real centre(input integer target);
    return ($itor(target) - 512.0 + 0.5) * Lsb;
  endfunction

  // Check the reset state
  task automatic check_idle(input string when);
    check((^{pd, go, sample, cal, d, trim, code, ready, cal_done}) !== 1'bx, {"unknown output ", when});
    $display("  pd %b go %b sample %b cal %b d %b trim %b code %b ready %b cal_done %b", pd, go, sample, cal, d, trim, code, ready, cal_done);
    check(pd && sample && !go && !cal && !ready && !cal_done, {"outputs not idle ", when});
    check(code == 10'd0 && d == 10'b1000000000 && trim == 7'b1000000, {"registers not cleared ", when});
  endtask

  // Power up, calibrate and check the trim found
  task automatic power_up(input real level);
    integer edges;

    offset = level;
    allow(10 * ClockPeriod);
    $display("power-up with comparator offset %0.2f mV", offset * 1.0e3);
    #(ClockPeriod * 0.37);
    en = 1'b1;
    rst_n = 1'b1;
    #1;
    check(!pd, "pd still high after en");
    check((^{pd, go, sample, cal, d, trim, code, ready, cal_done}) !== 1'bx, "unknown output after en");
    check(sample && !cal && !go, "engine left idle before ok");

    #(ClockPeriod * 1.7);
    check(!cal, "cal rose before ok");
    ok = 1'b1;
    edges = 0;
    while (!cal && edges < 5) begin
      @(posedge clk);
      edges = edges + 1;
      #0.001;
    end
    check(edges == 2, $sformatf("cal rose at clk edge %0d after ok", edges));
    check(sample == 1'b0 && d == 10'b1000000000, "plates not parked during cal");

    allow(5 * ClockPeriod);
    @(posedge cal_done);
    check(!cal, "cal still high at cal_done");
    check($abs(trip_point(trim)) <= Step, $sformatf("trim %0d leaves %0.3f mV", trim, trip_point(trim) * 1.0e3));
    check(offset > 0.0 ? trim < 7'd64 : trim > 7'd64, "trim moved the wrong way");
    $display("  trim %0d, residual trip point %0.3f mV", trim, trip_point(trim) * 1.0e3);

    edges = 0;
    while (sample && edges < 5) begin
      @(posedge clk);
      edges = edges + 1;
      #0.001;
    end
    check(edges == 2, $sformatf("first conversion started at clk edge %0d after cal_done", edges));
  endtask

  initial begin
    integer target;

    // Hold rst_n low from time zero, so only the clk edge clears the flops
    $display("reset");
    #(ClockPeriod * 0.7);
    check_idle("in reset");

    // Calibrate against a positive offset and convert
    power_up(7.3e-3);
    convert(0.749, 991);
    convert(-0.749, 32);
    check(ideal(0.749) == 991 && ideal(-0.749) == 32, "ideal transfer");
    for (target = 32; target <= 991; target = target + 137) convert(centre(target), target);
    convert(centre(10'b1010011001), 10'b1010011001);
    convert(centre(10'b0101100110), 10'b0101100110);
    convert(-0.8, 0);
    convert(0.8, 1023);

    // Drop ok and recalibrate against a negative offset
    $display("ok dropout");
    @(posedge ready);
    #(ClockPeriod * 0.1);
    ok = 1'b0;
    offset = -11.1e-3;
    allow(4 * ClockPeriod);
    @(negedge cal_done);
    #(ClockPeriod * 3);
    check(!pd && !cal && !go && sample, "engine not holding while ok is low");
    ok = 1'b1;
    allow(6 * ClockPeriod);
    @(posedge cal_done);
    check($abs(trip_point(trim)) <= Step && trim > 7'd64, $sformatf("trim %0d after ok returned", trim));
    $display("  trim %0d, residual trip point %0.3f mV", trim, trip_point(trim) * 1.0e3);
    convert(0.749, 991);
    convert(-0.749, 32);

    // Reset in the middle of a conversion
    $display("reset during a conversion");
    vdiff = 0.3;
    @(negedge sample);
    #(EnableDelay * 3);
    rst_n = 1'b0;
    ok = 1'b0;
    #1;
    check_idle("after rst_n");

    // Calibrate against a negative offset and convert
    power_up(-5.05e-3);
    convert(0.749, 991);
    convert(-0.749, 32);
    convert(centre(512), 512);

    // Disable, then use most of the trim range
    en = 1'b0;
    ok = 1'b0;
    #1;
    check_idle("after en fell");
    power_up(24.9e-3);
    convert(0.749, 991);
    convert(-0.749, 32);

    $display("%0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "sar_engine test failed");
    $display("sar_engine test passed");
    $finish;
  end

endmodule
