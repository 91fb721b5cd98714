// ------------------------------------------------------------------------
// jormash_model.sv: MASH 1-1 modulator as real numbers, one cycle a step
// ------------------------------------------------------------------------
// A comparator slower than t_budget_ns has not latched when phi2 begins, so its DAC still
// uses the previous decision; such cycles are counted in late1 and late2.
// OTA1's flicker noise, kf1/f (V^2/Hz, referred to stage one's input), is the sum of 16
// first-order sections, two a decade from 0.01 Hz, each driven by its own uniform draws from
// noise stream 2; their sum follows kf1/f within 0.15 dB from 0.1 Hz to 2 kHz and 0.6 dB to
// 30 kHz. Each section starts from its stationary spread, so a record begins with the slow
// drift already present.
`timescale 1ns / 1ps
module jormash_model (
    input  logic    clk,          // rising edge: phi1's, the comparators' decision
    input  logic    rst_n,        // asynchronous, active low: states to their start, bits to -1
    input  real     u,            // input of this cycle, full-scale units
    input  real     a1u, a1y, eps1, off1,
    input  real     alpha, beta, gamma, eps2, off2,
    input  real     vref,         // volts, differential
    input  real     n1_rms, n2_rms,
    input  real     kf1_v2,       // OTA1's flicker coefficient, input-referred, differential
    input  real     t_cmp1_ns, t_cmp2_ns, t_budget_ns,
    input  real     v1_start, v2_start,   // the states at reset (volts; zero for a cold start)
    input  longint unsigned noise_seed,
    output logic    y1, y2,       // the bits the DACs use this cycle (1 = +1, 0 = -1)
    output real     v1, v2,       // the integrators' states after this cycle's step
    output int      late1, late2  // decisions that missed the budget so far
);
    import jormash_rng::*;

    localparam int  SECTIONS = 16;
    localparam real F_LOW_HZ = 0.01;
    localparam real PER_DECADE = 2.0;
    localparam real FS_HZ = 2.56e6;

    longint unsigned noise_state, flicker_state;
    real section [SECTIONS];
    real pole [SECTIONS];
    real drive [SECTIONS];
    real flicker;
    real n1, n2, s1, s2, a, b;
    logic d1, d2;          // this cycle's decisions
    logic d1_was, d2_was;  // the previous cycle's, which a late latch still holds

    function automatic real level(input logic bit_in);
        return bit_in ? 1.0 : -1.0;
    endfunction

    // A uniform draw of unit variance
    function automatic real spread(input longint unsigned state);
        return 3.4641016151377544 * (unit(state) - 0.5);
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
            flicker_state = seed_state(noise_seed, 2);
            flicker = 0.0;
            for (int k = 0; k < SECTIONS; k++) begin
                real corner;
                corner = F_LOW_HZ * 10.0 ** (real'(k) / PER_DECADE);
                pole[k] = $exp(-TWO_PI * corner / FS_HZ);
                drive[k] = $sqrt(2.0 * TWO_PI * $ln(10.0) * kf1_v2 * corner / (PER_DECADE * FS_HZ));
                section[k] = 0.0;
                if (kf1_v2 > 0.0) begin
                    flicker_state = next(flicker_state);
                    section[k] = drive[k] / $sqrt(1.0 - pole[k] * pole[k]) * spread(flicker_state);
                end
            end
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
            if (kf1_v2 > 0.0) begin
                flicker = 0.0;
                for (int k = 0; k < SECTIONS; k++) begin
                    flicker_state = next(flicker_state);
                    section[k] = pole[k] * section[k] + drive[k] * spread(flicker_state);
                    flicker = flicker + section[k];
                end
            end
            s1 = level(y1);
            s2 = level(y2);
            // v2 first: it takes v1[n], before v1 steps.
            v2 = v2 + alpha * v1 - beta * s1 * vref - gamma * s2 * vref - eps2 * v2 + off2 + n2;
            v1 = v1 + a1u * (u * vref + flicker) - a1y * s1 * vref - eps1 * v1 + off1 + n1;
        end
    end
endmodule
