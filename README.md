# jormash

jormash is a trimmed MASH 1-1 switched-capacitor sigma-delta modulator hard macro on SKY130
for an industrial sensor interface: a 20 kHz band at 2.56 MHz (OSR 64), a 1.62-1.98 V supply
and -40 to 125 C. Two fully differential first-order SC loops (folded-cascode OTAs with
switched-capacitor common-mode feedback, StrongARM comparators, transmission-gate switches on a
two-phase non-overlapping clock) feed a digital combiner that cancels stage one's quantisation
error; a 5-bit binary cap_mim_m3_1 array in stage two trims the inter-stage gain over about
-8% to +7%, so that the cancellation holds after trim. Every analog block is hand-written SPICE
on the kit's devices; the combiner is synthesisable SystemVerilog that runs inside the
whole-circuit decks through ngspice's d_cosim with Icarus. This first cut is the whole circuit
on transistors at every corner; the model, the decimator, the logic's flow and the drawn array
come next (see "Open items").

## Block diagram

```
 vinp/vinn -Rsrc-+                                              y1 ---------+
                 |  +---------------- stage one ---------------+            |  combiner (rtl/combiner.sv)
                 +->| Cs1 (input and DAC) -> OTA1 -> v1 -> CMP1 +-> y1       +-> y[n] = y1[n-1] + y2[n] - y2[n-1]
                    | Cf1, SC CMFB                |             |            |   levels -3 -1 1 3
                    +-----------------------------|-------------+            |
                    +---------------- stage two --v-------------+            |
                    | Cs2 = Cfix + trim array t[4:0] samples v1 |            |
                    | Cy2 subtracts a1*y1*Vref, Cd2 its own DAC |            |
                    | -> OTA2 -> v2 -> CMP2 ---------------------+-> y2 ------+
                    +-------------------------------------------+
 clk -Rsrc-> clkgen -> phi1 phi1d phi2 phi2d and complements     ibias -> bias -> vbn vbp vcasn vcasp
```

Cells (one block a file, `cells/`): `ota`, `bias`, `comparator`, `clkgen`, `tgate`,
`tgate_trim`, `trim_array` are the leaves; `stage1`, `stage2` and `jormash_mod` (the macro's
analog top, ports `vinp vinn clk ibias vrefp vrefn vcm t0..t4 y1 y2 vdda vssa`) are levels that
hold the integrator capacitors, the switches and the estimated wire loads.

## Results

Every figure below is from ngspice on the schematic netlists of all blocks (transistors, with
junction areas and estimated wire loads; no block is drawn yet). "Run" names the run that made
it: `ci` is `signoff run signoff/jormash.toml` in the CI run of this commit's clean clone,
`sim` a `signoff sim` of that bench during design.

RESULTS_TABLE

## Running it

- The main job, the macro at typical (the dc and tone benches on transistors, then their
  table): `make macro` (about 35 minutes on one core each, the two side by side).
- The tests, as CI runs them: `make test`: the measurement code's tests (pytest), then the
  whole sign-off, `signoff run signoff/jormash.toml`, then the open items.
- Also: `make blocks` (each block's own bench at `CORNER=tt`, `ss_cold` or `ff_hot`),
  `make trim` (the inter-stage gain from the block simulations at one corner).

## Tools it needs

- ngspice 45 with XSPICE and the Icarus bridge (`d_cosim`, `ivlng.so`); Icarus Verilog 13.
- The SKY130 kit (`$PDK_ROOT/sky130A`, its combined ngspice models).
- Python 3 with numpy and pytest (`.ci/run` installs them).
- `signoff`, the project's sign-off tool, which judges the benches' figures against the locked
  specification (`signoff/jormash.limits.toml`, an unchanged copy of the lock). Its last line
  is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is on the pending list.

## Open items

`signoff/pending` lists every row not met and every part of the specification not built yet
(the model and its trim search, the decimator and the logic's flow, the drawn array, the
crossings, three of the four planted faults); CI prints it at the end of `make test`.

## Runs

RUNS_TABLE
