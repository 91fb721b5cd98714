// Testbench of the reset bench (benches/reset.py): jormash_dig from an undefined start.
//
// Icarus starts every register at x. For 3 cycles the clock runs with rst_n high and y1, y2
// unknown (x), so that x reaches every register; rst_n then falls between edges and stays low
// for 3 cycles, and rises between two edges; from then on y1 and y2 are seeded pseudo-random
// bits, set at clk's rising edge as the macro sets them. trim_in is a fixed code, as the macro's
// pins tie it. Outputs are read a quarter period after every falling edge (the core's): just
// before the release (during reset) and for +cycles=N cycles after it.
// Printed: unknown_during_reset (output bits x or z just before the release) and
// unknown_outputs (output bits that are x or z at any edge after the release), of the 27
// output bits dout[20:0], dvalid and trim_out[4:0].
`timescale 1ns / 1ps
module reset_tb;
    localparam real T = 390.625;  // 2.56 MHz

    logic clk = 1'b0, rst_n = 1'b1, y1 = 1'bx, y2 = 1'bx;
    logic [4:0]  trim_in = 5'b10110, trim_out;
    logic signed [20:0] dout;
    logic dvalid;

    jormash_dig dut (.*);

    always #(T / 2) clk = ~clk;

    wire [26:0] outs = {dout, dvalid, trim_out};
    logic [26:0] ever_unknown = '0;
    integer cycles, n, seed = 20260701, words = 0, during;

    function automatic integer unknown_bits(input logic [26:0] v);
        integer i, c;
        c = 0;
        for (i = 0; i < 27; i = i + 1) if (v[i] === 1'bx || v[i] === 1'bz) c = c + 1;
        return c;
    endfunction

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) begin
            $display("reset_tb: needs +cycles=");
            $fatal(1);
        end
        repeat (3) @(negedge clk);
        #(T / 4) rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #(T / 4) during = unknown_bits(outs);
        rst_n = 1'b1;
        for (n = 0; n < cycles; n = n + 1) begin
            @(posedge clk);
            y1 = $random(seed);
            y2 = $random(seed);
            @(negedge clk);
            #(T / 4);
            for (int i = 0; i < 27; i = i + 1)
                if (outs[i] === 1'bx || outs[i] === 1'bz) ever_unknown[i] = 1'b1;
            if (dvalid === 1'b1) words = words + 1;
        end
        $display("cycles_after_release = %0d", cycles);
        $display("words_after_release = %0d", words);
        $display("unknown_during_reset = %0d", during);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end
endmodule
