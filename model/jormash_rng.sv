// ------------------------------------------------------------------------
// jormash_rng.sv: seeded random numbers, identical in Icarus and Verilator
// ------------------------------------------------------------------------
// xorshift64* streams seeded through splitmix64: the stimulus (stream 0) and the noise
// (stream 1) of one seed never share samples.
`timescale 1ns / 1ps
package jormash_rng;
    localparam longint unsigned GOLDEN = 64'h9E3779B97F4A7C15;
    localparam real TWO_PI = 6.283185307179586;

    function automatic longint unsigned splitmix64(input longint unsigned x);
        longint unsigned z;
        z = x + GOLDEN;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    function automatic longint unsigned seed_state(input longint unsigned seed, input longint unsigned stream);
        longint unsigned s;
        s = splitmix64(seed ^ (GOLDEN * (stream + 64'd1)));
        return (s == 0) ? GOLDEN : s;   // xorshift's state must not be zero
    endfunction

    // One draw is two steps: next() moves a stream's state on (xorshift64*'s shifts) and
    // unit() reads a uniform sample in (0, 1) from the new state (its top 53 bits after the
    // multiply). Functions of values only: with a task and an inout state, the Verilator
    // build drew no noise (the stream stayed at its seed) while Icarus drew it.
    function automatic longint unsigned next(input longint unsigned state);
        longint unsigned s;
        s = state ^ (state >> 12);
        s = s ^ (s << 25);
        return s ^ (s >> 27);
    endfunction

    function automatic real unit(input longint unsigned state);
        longint unsigned bits;
        bits = (state * 64'h2545F4914F6CDD1D) >> 11;
        return (real'(bits) + 0.5) * 1.1102230246251565e-16;   // (bits + 1/2) / 2**53
    endfunction

    // A standard Gaussian sample from two uniform samples (Box-Muller, cosine branch).
    function automatic real box_muller(input real a, input real b);
        return $sqrt(-2.0 * $ln(a)) * $cos(TWO_PI * b);
    endfunction
endpackage
