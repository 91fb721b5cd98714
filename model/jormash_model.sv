// ------------------------------------------------------------------------
// jormash_model.sv: MASH 1-1 modulator as real numbers, one cycle a step
// ------------------------------------------------------------------------
// A comparator slower than t_budget_ns has not latched when phi2 begins, so its DAC still
// uses the previous decision; such cycles are counted in late1 and late2.
`timescale 1ns / 1ps
module jormash_model (
    input  logic    clk,          // rising edge: phi1's, the comparators' decision
    input  logic    rst_n,        // asynchronous, active low: states to their start, bits to -1
    input  real     u,            // input of this cycle, full-scale units
    input  real     a1u, a1y, eps1, off1,
    input  real     alpha, beta, gamma, eps2, off2,
    input  real     vref,         // volts, differential
    input  real     n1_rms, n2_rms,
    input  real     t_cmp1_ns, t_cmp2_ns, t_budget_ns,
    input  real     v1_start, v2_start,   // the states at reset (volts; zero for a cold start)
    input  longint unsigned noise_seed,
    output logic    y1, y2,       // the bits the DACs use this cycle (1 = +1, 0 = -1)
    output real     v1, v2,       // the integrators' states after this cycle's step
    output int      late1, late2  // decisions that missed the budget so far
);
    import jormash_rng::*;

    longint unsigned noise_state;
    real n1, n2, s1, s2, a, b;
    logic d1, d2;          // this cycle's decisions
    logic d1_was, d2_was;  // the previous cycle's, which a late latch still holds

    function automatic real level(input logic bit_in);
        return bit_in ? 1.0 : -1.0;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            v1 = v1_start;
            v2 = v2_start;
            y1 = 1'b0;
            y2 = 1'b0;
            d1_was = 1'b0;
            d2_was = 1'b0;
            late1 = 0;
            late2 = 0;
            noise_state = seed_state(noise_seed, 1);
        end else begin
            d1 = (v1 >= 0.0);
            d2 = (v2 >= 0.0);
            if (t_cmp1_ns > t_budget_ns) begin y1 = d1_was; late1 = late1 + 1; end else y1 = d1;
            if (t_cmp2_ns > t_budget_ns) begin y2 = d2_was; late2 = late2 + 1; end else y2 = d2;
            d1_was = d1;
            d2_was = d2;
            // Four draws a cycle from the noise stream, two for each Gaussian sample.
            noise_state = next(noise_state);  a = unit(noise_state);
            noise_state = next(noise_state);  b = unit(noise_state);
            n1 = n1_rms * box_muller(a, b);
            noise_state = next(noise_state);  a = unit(noise_state);
            noise_state = next(noise_state);  b = unit(noise_state);
            n2 = n2_rms * box_muller(a, b);
            s1 = level(y1);
            s2 = level(y2);
            // v2 first: it takes v1[n], before v1 steps.
            v2 = v2 + alpha * v1 - beta * s1 * vref - gamma * s2 * vref - eps2 * v2 + off2 + n2;
            v1 = v1 + a1u * u * vref - a1y * s1 * vref - eps1 * v1 + off1 + n1;
        end
    end
endmodule
