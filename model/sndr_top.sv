// Converter model with a coherent sine
`timescale 1ns / 1ps

module sndr_top;

  localparam real Period = 1000.0;
  localparam real FullScale = 0.8;
  localparam real CommonMode = 0.4;
  localparam real Pi = 3.14159265358979323846;
  localparam int SearchCycles = 40;
  localparam int SpareCycles = 16;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b0;
  logic ok = 1'b0;
  real vinp = CommonMode;
  real vinn = CommonMode;
  logic [9:0] code, d;
  logic [6:0] trim;
  logic ready, cal_done, pd, go, sample, cal, cmp_p, cmp_n;

  pipsar_model model (.*);

  int points;
  int cycles;
  real dbfs = -1.0;
  real dc_v = 0.0;
  bit dc = 1'b0;
  real points_value = 8192.0;
  real cycles_value = 1021.0;
  real amplitude;
  string codes_path;
  int codes_file;

  int unsigned edges = 0;
  int unsigned starts = 0;
  int unsigned readies = 0;
  int unsigned written = 0;
  realtime cal_done_ns = 0.0;
  realtime last_start = 0.0;
  logic [6:0] trim_found;

  always #(Period / 2) clk = ~clk;

  // Read the run settings
  function automatic bit number(input string name, output real value);
    string text;
    value = 0.0;
    if (!$value$plusargs({name, "=%s"}, text)) return 1'b0;
    if (!model.is_number(text)) $fatal(1, "sndr_top: +%s=%s is not a number", name, text);
    value = text.atoreal();
    return 1'b1;
  endfunction

  initial begin
    string params_path;
    real value;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "sndr_top: +params=PATH is missing");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "sndr_top: +codes=PATH is missing");
    if (number("points", value)) points_value = value;
    if (number("cycles", value)) cycles_value = value;
    if (number("dbfs", value)) dbfs = value;
    dc = number("dc", dc_v);
    if (points_value < 1.0 || points_value > 1048576.0 || points_value != $floor(points_value))
      $fatal(1, "sndr_top: points %0g must be an integer from 1 to 1048576", points_value);
    if (cycles_value < 0.0 || cycles_value > 1048576.0 || cycles_value != $floor(cycles_value))
      $fatal(1, "sndr_top: cycles %0g must be an integer from 0 to 1048576", cycles_value);
    points = int'(points_value);
    cycles = int'(cycles_value);
    if (!dc && (cycles < 1 || 2 * cycles >= points))
      $fatal(1, "sndr_top: cycles %0d must lie between 1 and points/2", cycles);
    if (dc) cycles = 0;
    amplitude = FullScale * 10.0 ** (dbfs / 20.0);

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "sndr_top: cannot write %s", codes_path);
    $fdisplay(codes_file, "# codes of the converter model, one per conversion, from model/sndr_top.sv");
    $fdisplay(codes_file, "points %0d", points);
    $fdisplay(codes_file, "cycles %0d", cycles);
  end

  // Drive the input between clk edges
  initial begin
    real vdiff;
    #(0.5);
    forever begin
      vdiff = dc ? dc_v : amplitude * $sin(2.0 * Pi * cycles * $realtime / (points * Period));
      vinp = CommonMode + vdiff / 2.0;
      vinn = CommonMode - vdiff / 2.0;
      #1;
    end
  end

  // Power up, then wait for the search
  // clk rises twice while en and rst_n are low, so the engine leaves reset
  // on a clk edge.
  initial begin
    #(2 * Period);
    en = 1'b1;
    rst_n = 1'b1;
    #(Period);
    ok = 1'b1;
  end

  always @(posedge cal_done)
    if (cal_done_ns == 0.0) begin
      cal_done_ns = $realtime;
      trim_found = trim;
      $display("sndr_top: trim search ended at %0.1f ns with code %0d", cal_done_ns, trim);
    end

  // Stop a run that hangs
  always @(posedge clk) begin
    edges++;
    if (cal_done_ns == 0.0 && edges > SearchCycles)
      $fatal(1, "sndr_top: trim search did not end within %0d clk cycles", SearchCycles);
    if (edges > SearchCycles + points + SpareCycles)
      $fatal(1, "sndr_top: %0d codes after %0d clk cycles, %0d expected", written, edges, points);
  end

  // Expect a conversion at every clk edge and one code from each
  always @(negedge sample)
    if (cal_done) begin
      if (readies < starts) $fatal(1, "sndr_top: conversion %0d gave no code", starts);
      if (starts > 0 && $realtime - last_start != Period)
        $fatal(1, "sndr_top: conversion %0d started %0.3f ns after the one before", starts,
               $realtime - last_start);
      last_start = $realtime;
      starts++;
    end

  always @(posedge ready) begin
    readies++;
    if (readies > starts) $fatal(1, "sndr_top: ready rose with no conversion started");
    $fdisplay(codes_file, "code %0d", code);
    written++;
    if (written % 1024 == 0) $display("sndr_top: %0d of %0d codes", written, points);

    if (written == points) begin
      $fdisplay(codes_file, "trim %0d", trim_found);
      $fdisplay(codes_file, "cal_done_ns %0.3f", cal_done_ns);
      $fdisplay(codes_file, "end");
      $fclose(codes_file);
      $finish;
    end
  end

endmodule
