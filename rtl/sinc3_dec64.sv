// jormash decimator: sinc3, decimation by 64 (Hogenauer's cascaded integrator-comb).
//
//   H(z) = ((1 - z^-64) / (1 - z^-1))^3,  gain 64^3 = 2^18
//
// Three integrators run at fs on the combiner's 3-bit signed word x; every 64th cycle the
// third integrator's value enters three combs at fs/64, which give one 21-bit word dout and
// a one-cycle pulse on dvalid. The registers are 3 + 3*log2(64) = 21 bits wide and wrap
// modulo 2^21 by design: the output |dout| <= 3*2^18 < 2^20 is exact in two's complement
// whatever the integrators' wraps, since the combs' differences undo them modulo 2^21.
//
// Registers take clk's falling edge, as the rest of the logic does.
//
// Timing, counted in clock edges after reset (the edge at which x[n] is sampled is n + 1):
// the integrators are registered one after the other, so the third holds
// z^-3 / (1 - z^-1)^3 of x; the combs are one combinational chain into the dout register.
// The word that dvalid marks after edge 64k + 63 is
//   dout[k] = sum_{j=0..189} h[j] * x[64k + 59 - j],  x[n] = 0 before reset's release,
// with h the 190 coefficients of H(z); x[n] is the word that the combiner registers at edge n.
`timescale 1ns / 1ps
module sinc3_dec64 (
    input  logic               clk,
    input  logic               rst_n,   // asynchronous, active low
    input  logic signed [2:0]  x,       // the combiner's word, -3..3
    output logic signed [20:0] dout,    // one word every 64 cycles
    output logic               dvalid   // high for the one cycle after a new word
);
    localparam int W = 21;              // 3 + 3*log2(64)

    logic signed [W-1:0] i1, i2, i3;    // integrators, wrap modulo 2^21
    logic signed [W-1:0] s_d, d1_d, d2_d;  // comb delays (previous decimated values)
    logic        [5:0]   phase;         // cycle within the decimation period
    logic signed [W-1:0] d1, d2, d3;    // comb outputs, combinational

    wire take = (phase == 6'd63);       // the cycle whose edge takes a word

    assign d1 = i3 - s_d;
    assign d2 = d1 - d1_d;
    assign d3 = d2 - d2_d;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            i1     <= '0;
            i2     <= '0;
            i3     <= '0;
            phase  <= '0;
            s_d    <= '0;
            d1_d   <= '0;
            d2_d   <= '0;
            dout   <= '0;
            dvalid <= 1'b0;
        end else begin
            i1     <= i1 + W'(x);       // sign-extended
            i2     <= i2 + i1;
            i3     <= i3 + i2;
            phase  <= phase + 6'd1;
            dvalid <= take;
            if (take) begin
                s_d  <= i3;
                d1_d <= d1;
                d2_d <= d2;
                dout <= d3;
            end
        end
    end
endmodule
