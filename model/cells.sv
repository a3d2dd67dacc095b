// Kit cell stand-ins
`timescale 1ns / 1ps

// The kit's own model of this delay cell is built from UDPs, which Verilator
// cannot read, so the model uses this stand-in with the cell's typical delay.
module sg13g2_dlygate4sd3_1 (
    output logic X,
    input  logic A
);

  assign #0.6 X = A;

endmodule
