// ---------------------------------------------------------------------------
// jormash_dig.sv: combiner, sinc3 decimator and trim code pins
// ---------------------------------------------------------------------------
//
// clk is the macro's clock pin, and every register takes its falling edge: y1 and y2
// change a few ns after the rising edge and hold for the rest of the period, so the
// falling edge sits half a period from either change. The logic needs no clock from
// inside the analog macro.
//
// dout is a 21-bit two's-complement word at fs/64 (40 kS/s at 2.56 MHz), full scale of the
// modulator's input u = +-1 at +-2^18; dvalid is high for one clock cycle after each word.
//
// rst_n asserts asynchronously; its release passes two registers (rst_sync) before it reaches
// the combiner and the decimator, so that every register leaves reset on the same clock edge
// whenever rst_n rises. The first edge that samples y1 and y2 is the third after the release.
//
// trim_in -> trim_out is a plain pass-through (a wire in the routed block): the code is
// static, tied at the macro's pins, and the array's switches must see it during reset too;
// a register would force code 0 while rst_n is low and tie a static control to the clock,
// with nothing gained in timing.
`timescale 1ns / 1ps
module jormash_dig (
    input  logic               clk,       // the macro's clock pin; falling edge
    input  logic               rst_n,     // asynchronous, active low
    input  logic               y1,        // stage one's comparator bit, 1 = +1
    input  logic               y2,        // stage two's comparator bit, 1 = +1
    input  logic        [4:0]  trim_in,   // static trim code from the pins
    output logic        [4:0]  trim_out,  // to the trim array's switches
    output logic signed [20:0] dout,
    output logic               dvalid
);
    logic signed [2:0] y;         // the combined word, -3..3
    logic        [1:0] rst_sync;  // reset release synchroniser
    wire               rst_core_n = rst_sync[1];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    combiner u_combiner (
        .clk   (clk),
        .rst_n (rst_core_n),
        .y1    (y1),
        .y2    (y2),
        .y     (y)
    );

    sinc3_dec64 u_sinc3 (
        .clk    (clk),
        .rst_n  (rst_core_n),
        .x      (y),
        .dout   (dout),
        .dvalid (dvalid)
    );

    assign trim_out = trim_in;
endmodule
