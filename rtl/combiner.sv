// ---------------------------------------------------------------------------
// combiner.sv: MASH 1-1 digital cancellation network
// ---------------------------------------------------------------------------
//
//   y[n] = y1[n-1] + c*(y2[n] - y2[n-1]),  c = 1
//
// y1 and y2 are the comparators' bits (1 = +1, 0 = -1). Stage one's quantisation
// error q1 reaches stage two as -alpha*a1*q1, so stage two's stream carries -z^-1*Q1;
// delaying y1 by one cycle and differentiating y2 cancels Q1 and leaves
// z^-2*U + (1 - z^-1)^2*Q2. The output takes the levels -3, -1, 1, 3 as a 3-bit
// two's-complement word.
//
// Registers take clk's falling edge, clk being the macro's own clock pin. y1 and y2
// change a few ns after clk's rising edge, so the falling edge finds them half a
// period from either change.
`timescale 1ns / 1ps
module combiner (
    input  logic              clk,
    input  logic              rst_n,   // asynchronous, active low
    input  logic              y1,
    input  logic              y2,
    output logic signed [2:0] y
);
    logic y1_d, y2_d;  // y1[n-1], y2[n-1]

    // A bit as a signed level: 1 -> +1, 0 -> -1.
    function automatic logic signed [2:0] level(input logic bit_in);
        return bit_in ? 3'sd1 : -3'sd1;
    endfunction

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y1_d <= 1'b0;
            y2_d <= 1'b0;
            y    <= 3'sd0;
        end else begin
            y1_d <= y1;
            y2_d <= y2;
            y    <= level(y1_d) + level(y2) - level(y2_d);
        end
    end
endmodule
