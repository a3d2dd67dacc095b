// SAR engine
`timescale 1ns / 1ps

module sar_engine (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       ok,
    input  logic       cmp_p,
    input  logic       cmp_n,
    output logic       pd,
    output logic       go,
    output logic       sample,
    output logic       cal,
    output logic [9:0] d,
    output logic [6:0] trim,
    output logic [9:0] code,
    output logic       ready,
    output logic       cal_done
);

  logic       clear_n;
  logic       alive;
  logic       ok_held, ready_clear_n;
  logic       valid;
  logic       valid_1, valid_2, valid_late;
  logic       ok_meta, ok_sync;
  logic       done_meta;
  logic       request, acknowledge, busy;
  logic       taken, released;
  logic       calibrated, finish;
  logic [3:0] position;
  logic [1:0] vote;
  logic [1:0] votes;
  logic       majority;

  assign clear_n = rst_n & en;
  assign valid = cmp_p | cmp_n;
  assign busy = request ^ acknowledge;
  assign majority = (votes[0] & votes[1]) | (votes[0] & cmp_p) | (votes[1] & cmp_p);

  // Drive the analog part
  assign pd = ~clear_n;
  assign cal = ok_sync & ~calibrated;
  assign sample = ~(cal | busy);
  assign go = (cal | busy) & (taken == released);

  // Delay the capture clock
  // The decided rail reaches the capture flops one OR gate ahead of valid,
  // which is less than their setup time in the slow library. Three kit delay
  // cells put the clock about 1.7 ns behind the data there (0.54 to 0.66 ns
  // each at 1.08 V and 125 C, against 0.25 ns of OR gate and 0.76 ns of
  // setup). The flow must keep them (dont_touch).
  (* keep *) sg13g2_dlygate4sd3_1 capture_delay_1 (.X(valid_1), .A(valid));
  (* keep *) sg13g2_dlygate4sd3_1 capture_delay_2 (.X(valid_2), .A(valid_1));
  (* keep *) sg13g2_dlygate4sd3_1 capture_delay_3 (.X(valid_late), .A(valid_2));

  // Release the reset on a clk edge
  // The flops clocked by valid see no clk, so they are cleared by alive,
  // which also leaves reset at the first clk edge when rst_n is held low
  // from time zero and never falls.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) alive <= 1'b0;
    else alive <= 1'b1;

  // Synchronise ok
  // ok is still low when en or rst_n is released, so these flops see no
  // reset recovery hazard. The second stage is the second clk edge that the
  // power-up sequence waits for, and its output resets the bit loop.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      ok_meta <= 1'b0;
      ok_sync <= 1'b0;
    end else begin
      ok_meta <= ok;
      ok_sync <= ok_meta;
    end

  // Start a conversion at every clk edge once calibrated
  // cal_done passes one flop before it is used, so the first conversion
  // starts at the second rising edge of clk after cal_done.
  always_ff @(posedge clk or negedge ok_sync)
    if (!ok_sync) begin
      done_meta <= 1'b0;
      request <= 1'b0;
    end else begin
      done_meta <= cal_done;
      if (done_meta && !busy) request <= ~request;
    end

  // Capture each decision
  // The late valid is the clock here. The decided rail is high before it
  // rises, and the comparator holds it until go falls, which this same edge
  // causes, so the data is stable around the edge.
  always_ff @(posedge valid_late or negedge ok_sync)
    if (!ok_sync) begin
      taken <= 1'b0;
      calibrated <= 1'b0;
      acknowledge <= 1'b0;
      position <= 4'd6;
      vote <= 2'd0;
      votes <= 2'b00;
      trim <= 7'b1000000;
      d <= 10'b1000000000;
    end else if (cal) begin
      taken <= ~taken;
      if (vote != 2'd2) begin
        votes[vote[0]] <= cmp_p;
        vote <= vote + 2'd1;
      end else begin
        vote <= 2'd0;
        trim[position] <= majority;
        if (position == 4'd0) begin
          calibrated <= 1'b1;
          position <= 4'd9;
        end else begin
          trim[position-1] <= 1'b1;
          position <= position - 4'd1;
        end
      end
    end else if (busy) begin
      taken <= ~taken;
      if (position == 4'd0) begin
        d <= 10'b1000000000;
        acknowledge <= ~acknowledge;
        position <= 4'd9;
      end else begin
        d[position] <= cmp_p;
        d[position-1] <= 1'b1;
        position <= position - 4'd1;
      end
    end

  // Update the code after the tenth decision
  always_ff @(posedge valid_late or negedge alive)
    if (!alive) code <= 10'd0;
    else if (busy && position == 4'd0) code <= {d[9:1], cmp_p};

  // Withdraw ready half a clk period after ok falls
  // No old code may be offered while the engine holds and calibrates again.
  // ok_sync itself would drop ready at the clk edge that reads the last code,
  // so it is sampled on the falling edge first.
  always_ff @(negedge clk or negedge clear_n)
    if (!clear_n) ok_held <= 1'b0;
    else ok_held <= ok_sync;

  assign ready_clear_n = alive & ok_held;

  always_ff @(posedge valid_late or negedge ready_clear_n)
    if (!ready_clear_n) finish <= 1'b0;
    else if (busy) finish <= position == 4'd0;

  // Rearm go once valid has fallen
  always_ff @(negedge valid_late or negedge ok_sync)
    if (!ok_sync) begin
      released <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      released <= taken;
      cal_done <= calibrated;
    end

  // Raise ready after the code, drop it after the next MSB
  // ready moves on the falling edge of valid, so code has settled for the
  // comparator's clear time before ready rises.
  always_ff @(negedge valid_late or negedge ready_clear_n)
    if (!ready_clear_n) ready <= 1'b0;
    else ready <= finish;

endmodule
