# jormash: trimmed MASH 1-1 switched-capacitor sigma-delta modulator, SKY130.
# Every target runs from the project's root. Logs and results go to build/.
SHELL    := /bin/bash
CONFIG   := signoff/jormash.toml
PYTHON   ?= python3
PYTHON_EXE ?= python3
IVERILOG ?= iverilog

.PHONY: all rtl test measure-tests signoff macro blocks trim crossings pending layout logic flow clean

all: rtl

RTL_SV := rtl/combiner.sv rtl/sinc3_dec64.sv rtl/jormash_dig.sv

# The combiner as Icarus code for d_cosim in the whole-circuit decks; the logic top compiled by
# Icarus and read by Yosys (read_slang, as the flow reads it) and mapped to generic gates: a
# check that it elaborates and synthesises, with its cell count in the log.
rtl: build/rtl/combiner.vvp build/rtl/jormash_dig.vvp build/rtl/jormash_dig.yosys.log
build/rtl/combiner.vvp: rtl/combiner.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<
build/rtl/jormash_dig.vvp: $(RTL_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s jormash_dig -o $@ $^
build/rtl/jormash_dig.yosys.log: $(RTL_SV)
	@mkdir -p $(@D)
	yosys -q -l $@ -p 'read_slang $^ --top jormash_dig; synth -top jormash_dig; check -assert; stat'

# What CI runs: the measurement code's tests, then the whole sign-off of both configurations,
# then the open items.
test: measure-tests signoff pending

measure-tests:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Both configurations: the drawn trim array's own (kind analog: DRC, LVS, extraction, its range)
# first, since it is short, then the macro's. Both run even if the first fails; make fails at the end.
signoff: rtl layout
	status=0; signoff run signoff/trim_array.toml || status=1; \
	signoff run $(CONFIG) || status=1; exit $$status

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

# The main job: the macro at typical, the dc and tone benches on transistors, with their table.
macro: rtl layout
	signoff sim $(CONFIG) dc tone --corner tt
	@cat build/signoff/jormash.sim.dc+tone/spec/table.md

# The drawn trim array (klayout.db, the kit's Python in $PYTHON_EXE): build/gds/trim_array.gds,
# never committed, and its picture docs/img/trim_array.png.
layout:
	$(PYTHON_EXE) layout/trim_array.py

# Each block's own bench at typical (CORNER=ss_cold or ff_hot for the others).
CORNER ?= tt
blocks: layout
	signoff sim $(CONFIG) comparator_blk clkgen_blk tgate_blk bias_blk stage_blk --corner $(CORNER)

# Inter-stage gain from the block simulations at one corner (the model's search comes later).
trim: layout
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0

# The logic's benches: Icarus against the model's streams, and reset from an undefined start.
logic: rtl
	signoff sim $(CONFIG) logic reset --out build/logic

# The logic's stock OpenROAD flow (ORFS at $(FLOW_HOME), sky130hd) with its timing at the slow
# and fast corners; everything it writes goes to build/flow.
flow:
	bash flow/run.sh

# Each block's shortest bench once at the crossings (crossings/crossings.toml), outside CI;
# the figures are written up in crossings/README.md.
CROSSINGS := ff_hot_lowv ss_hot_lowv ss_cold_caplow ff_hot_caphigh ff_cold_highv
# Every corner runs even after a miss; the target fails at the end if any run missed or failed.
crossings: rtl layout
	status=0; for corner in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml ota1 ota2 settle startup comparator_blk clkgen_blk \
	    tgate_blk bias_blk stage_blk --corner $$corner --out build/crossings/$$corner || status=1; \
	  signoff sim crossings/crossings.toml trim --samples 0 --corner $$corner \
	    --out build/crossings/trim_$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf build
