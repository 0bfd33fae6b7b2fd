# MASH CO-SIMULATION

N0 ?= 9.37
COSIM_WORDS = $(shell $(PYTHON) model/mash.py $(N0) --words)

.PHONY: cosim-n0

# The ratio is kept in a file so that a new N0 rebuilds the model.
cosim-n0:
	@mkdir -p build/cosim
	@echo $(N0) | cmp -s - build/cosim/n0 || echo $(N0) > build/cosim/n0
build/cosim/n0: cosim-n0

build/cosim/sq_loop_cosim.vvp: rtl/sq_loop_cosim.sv rtl/sq_mash11.sv model/mash.py build/cosim/n0
	iverilog -g2012 -Wall -Wno-timescale -o $@ \
	  -P sq_loop_cosim.N_INT=$(word 1,$(COSIM_WORDS)) \
	  -P sq_loop_cosim.FRACTION=$(word 2,$(COSIM_WORDS)) \
	  rtl/sq_loop_cosim.sv rtl/sq_mash11.sv

# BUFFERED P AGAINST THE MODEL
build/cosim/chain.txt: build/cosim/sq_loop_cosim.vvp benches/dev/loop_chain.py model/mash.py \
                       build/corner/tt_27C_1v80.spice build/sc_hd.spice
	@mkdir -p build/run/cosim
	$(PYTHON) benches/dev/loop_chain.py --n0 $(N0) --folder build/run/cosim \
	  --vvp build/cosim/sq_loop_cosim.vvp --build build > $@.part
	mv $@.part $@
	cat $@
