// Testbench of the logic bench (benches/logic.py): drives jormash_dig with a stream of y1, y2
// bits read from a file, and writes every word that dvalid marks.
//
// Plusargs: +stream=FILE (one line a cycle: "y1 y2", bits), +cycles=N, +words=FILE.
// The core takes clk's falling edge. After reset's release and the two edges of the reset
// synchroniser, cycle n's bits are set at clk's rising edge, as the macro changes y1 and y2,
// half a period before the core's edge n (n = 0 .. N-1) that samples them. A line of the output
// is "n dout" for each edge n after which dvalid is high, dout as a signed decimal (x if unknown).
`timescale 1ns / 1ps
module logic_tb;
    localparam real T = 390.625;  // 2.56 MHz

    logic clk = 1'b0, rst_n = 1'b0, y1 = 1'b0, y2 = 1'b0;
    logic [4:0]  trim_in = 5'd16, trim_out;
    logic signed [20:0] dout;
    logic dvalid;

    jormash_dig dut (.*);

    always #(T / 2) clk = ~clk;

    integer fin, fout, cycles, n, got, b1, b2;
    string stream_file, words_file;

    initial begin
        if (!$value$plusargs("stream=%s", stream_file) || !$value$plusargs("words=%s", words_file)
            || !$value$plusargs("cycles=%d", cycles)) begin
            $display("logic_tb: needs +stream= +words= +cycles=");
            $fatal(1);
        end
        fin = $fopen(stream_file, "r");
        fout = $fopen(words_file, "w");
        if (fin == 0 || fout == 0) begin
            $display("logic_tb: cannot open %s or %s", stream_file, words_file);
            $fatal(1);
        end
        // Reset over three edges, released between two edges; then the synchroniser's two.
        repeat (3) @(negedge clk);
        #(T / 4) rst_n = 1'b1;
        repeat (2) @(negedge clk);
        for (n = 0; n < cycles; n = n + 1) begin
            @(posedge clk);
            got = $fscanf(fin, "%d %d\n", b1, b2);
            if (got != 2) begin
                $display("logic_tb: %s: line %0d unreadable", stream_file, n + 1);
                $fatal(1);
            end
            y1 = b1[0];
            y2 = b2[0];
            @(negedge clk);  // core edge n
            #(T / 4);
            if (dvalid !== 1'b0) $fwrite(fout, "%0d %0d\n", n, dout);
        end
        $fclose(fout);
        $finish;
    end
endmodule
