# jormash

jormash is a trimmed MASH 1-1 switched-capacitor sigma-delta modulator, a hard macro on SKY130
for an industrial sensor interface: a 20 kHz band at 2.56 MHz (OSR 64), a 1.62-1.98 V supply and
-40 to 125 C. Two fully differential first-order SC loops (folded-cascode OTAs with SC
common-mode feedback, StrongARM comparators, transmission-gate switches on a two-phase
non-overlapping clock) feed a digital combiner that cancels stage one's quantisation error. A
5-bit binary cap_mim_m3_1 array in stage two trims the inter-stage gain over about +-8 %, so that
the cancellation holds after trim. Every analog block is hand-written SPICE on the kit's devices.
The trim array is drawn common-centroid with dummies by `layout/trim_array.py`, and every bench
that holds stage two simulates its extraction. A real-number SystemVerilog model (`model/`)
takes its parameters from block simulations at the same corner and mismatch sample; the part
is trimmed on the model and then measured on its transistors. The logic (`rtl/`: combiner,
sinc3 decimator by 64, trim code as static pins) goes through the kit's stock OpenROAD flow.
The datasheet is `doc/datasheet.md`; the design review's table is `doc/design_review.rst` and
the design notes are `doc/design-notes.md`.

![The drawn trim array](doc/img/trim_array.png)

## Block diagram

```
 vinp/vinn -Rsrc-+                                              y1 ---------+
                 |  +---------------- stage one ---------------+            |  combiner (rtl/combiner.sv)
                 +->| Cs1 (input and DAC) -> OTA1 -> v1 -> CMP1 +-> y1       +-> y[n] = y1[n-1] + y2[n] - y2[n-1]
                    | Cf1, SC CMFB                |             |            |   sinc3 by 64 -> dout[20:0]
                    +-----------------------------|-------------+            |
                    +---------------- stage two --v-------------+            |
                    | Cs2 = Cfix + trim array t[4:0] samples v1 |            |
                    | Cy2 subtracts a1*y1*Vref, Cd2 its own DAC |            |
                    | -> OTA2 -> v2 -> CMP2 ---------------------+-> y2 ------+
                    +-------------------------------------------+
 clk -Rsrc-> clkgen -> phi1 phi1d phi2 phi2d and complements     ibias -> bias -> vbn vbp vcasn vcasp
```

Cells (`cells/`, one block a file): `ota`, `bias`, `comparator`, `clkgen`, `tgate`,
`tgate_trim` and `trim_array` are the leaves; `stage1`, `stage2` and `jormash_mod` (the macro's
analog top) are levels that hold the integrator capacitors, the switches and the estimated wire
loads.

## Running it

- The main job, the trimmed macro at typical: `make macro` runs bench `macro` (stage record,
  the model's pick, the whole circuit at the picked code under a DC input) over its five
  mismatch samples and the tone bench (five whole-circuit records side by side) at tt, about
  25 minutes on 8 cores.
- The tests, as CI runs them: `make test`. It runs the measurement code's tests (pytest), draws
  the trim array (`make layout`), runs the whole sign-off of both configurations
  (`signoff run signoff/trim_array.toml`, then `signoff run signoff/jormash.toml`), prints each
  bench's core-minutes and cycles (`tools/ci_time.py`) and then the open items.
- Also: `make blocks` (each block's bench, `CORNER=tt`, `ss_cold` or `ff_hot`), `make trim`
  (bench `macro` at three corners under 20 mismatch samples each, outside CI, about 750
  core-minutes; it writes `runs/trim.md`), `make logic`, `make flow` (the stock OpenROAD flow on
  the logic, about 2.5 minutes), `make crossings` (every block bench and the macro at the
  crossing corners of `crossings/crossings.toml`; figures in `crossings/README.md`) and
  `python3 tools/plot_datasheet.py` (the datasheet's plots; matplotlib).

## Tools it needs

- ngspice 45 with XSPICE and the Icarus bridge (`d_cosim`, `ivlng.so`), Icarus Verilog 13 and
  Verilator 5 (the model).
- Magic, Netgen, KLayout and a Python with the klayout module (`$PYTHON_EXE`), for the drawn array.
- Yosys (read_slang built in), OpenROAD and the OpenROAD flow scripts at `$FLOW_HOME` (sky130hd).
- The SKY130 kit at `$PDK_ROOT/sky130A`.
- Python 3 with numpy and pytest (`.ci/run` installs them); matplotlib for the plots only.
- `signoff`, the project's sign-off tool, which judges the benches' figures against the locked
  specification (`signoff/*.limits.toml`, unchanged copies of the lock). Its last line is the
  verdict: only `SIGNOFF PASS` is signed off.

## Results

RESULTS_TABLE

## Open items

`signoff/pending` lists what stays open, and CI prints it at the end of `make test`: the tone
estimator's scatter against the architecture's +-2 dB (it holds +-3 dB), `make trim` not run on
the final circuit (`runs/trim.md` is the former trim bench's table on the earlier OTA), the bias
block's slow wake-up after the supply ramp, and a comparator misread in the settle bench at
ff_hot whose cause was not found.
