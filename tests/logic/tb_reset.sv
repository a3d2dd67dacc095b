// Engine reset test
`timescale 1ns / 1ps

module tb_reset;

  localparam real Period = 1000.0;
  localparam real EnableDelay = 50.0;
  localparam real ClearDelay = 2.0;
  localparam real Step = 5.0;
  localparam int Modes = 6;

  // Leave every input unknown at first
  logic clk;
  logic en;
  logic rst_n;
  logic ok;
  logic cmp_p;
  logic cmp_n;
  logic pd, go, sample, cal, ready, cal_done;
  logic [9:0] d, code;
  logic [6:0] trim;

  sar_engine dut (.*);

  wire [32:0] outputs = {pd, go, sample, cal, d, trim, code, ready, cal_done};

  // Answer go like the comparator
  // The search ends at trim 83 and every conversion gives code 600. An
  // unknown trim or DAC word takes cmp_n.
  bit running = 1'b0;
  int arm = 0;
  int fire = 0;

  always @(go)
    if (running) begin
      arm = arm + 1;
      if (go === 1'b1) fire <= #(EnableDelay) arm;
      else begin
        cmp_p <= #(ClearDelay) 1'b0;
        cmp_n <= #(ClearDelay) 1'b0;
      end
    end

  always @(fire)
    if (go === 1'b1 && fire == arm) begin
      if (cal === 1'b1 ? trim <= 7'd83 : d <= 10'd600) cmp_p = 1'b1;
      else cmp_n = 1'b1;
    end

  // Collect the unknown bits of each mode
  string names[Modes] = '{"powered down by rst_n", "waiting for ok", "calibrating", "converting",
                          "powered down by en", "waiting for ok again"};
  logic [32:0] unknown[Modes];
  int samples[Modes];
  int mode = -1;

  initial foreach (unknown[index]) begin
    unknown[index] = '0;
    samples[index] = 0;
  end

  // Sample every 5 ns and at every output change
  task automatic sample_outputs();
    if (mode >= 0) begin
      samples[mode] = samples[mode] + 1;
      for (int position = 0; position < 33; position++)
        if (outputs[position] === 1'bx || outputs[position] === 1'bz) unknown[mode][position] = 1'b1;
    end
  endtask

  always #(Step) sample_outputs();

  always @(outputs) sample_outputs();

  function automatic int count_ones(input logic [32:0] word);
    int total = 0;
    for (int position = 0; position < 33; position++) if (word[position] === 1'b1) total = total + 1;
    return total;
  endfunction

  initial begin
    int total;

    $display("unknown inputs");
    #(3 * Period);

    // Apply reset with every input defined
    $display("reset");
    rst_n = 1'b0;
    en = 1'b1;
    ok = 1'b0;
    cmp_p = 1'b0;
    cmp_n = 1'b0;
    clk = 1'b0;
    running = 1'b1;
    fork
      forever #(Period / 2) clk = ~clk;
    join_none
    #1;
    mode = 0;
    #(3 * Period);

    mode = 1;
    rst_n = 1'b1;
    #(3 * Period);

    mode = 2;
    ok = 1'b1;
    for (int wait_steps = 0; wait_steps < 1600 && cal_done !== 1'b1; wait_steps++) #(Step);
    if (cal_done === 1'b1) $display("search ended at trim %0d", trim);
    else $display("note: the search did not end within 8 us");

    mode = 3;
    #(4 * Period);

    $display("last code %0d", code);

    mode = 4;
    en = 1'b0;
    ok = 1'b0;
    #(2 * Period);

    mode = 5;
    en = 1'b1;
    #(3 * Period);
    mode = -1;

    total = 0;
    foreach (names[index]) begin
      $display("mode %s: %0d samples, %0d unknown output bits %b", names[index], samples[index],
               count_ones(unknown[index]), unknown[index]);
      total = total + count_ones(unknown[index]);
    end
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
