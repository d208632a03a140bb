SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
PYTHON_EXE ?= python3
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_PORTS := clk16 en gclk bias_en cmfb_en phase_en assist ready vddd vss
export TMPDIR := /tmp

.PHONY: all seq kit layout tt long test pytest signoff clean

all: seq kit cosim layout

# The drawn bank (klayout.db; generated, never committed).
layout: build/layout/navpf_bank.gds

build/layout/navpf_bank.gds: layout/navpf_bank.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

# The kit cells that the project uses, with junction areas (generated, not committed; signoff/navpf.toml includes it
# ahead of the kit's own copies, and ngspice keeps the first definition of a subcircuit).
kit: build/kit/hd_cells.spice

build/kit/hd_cells.spice: tools/kitcells.py build/seq/navpf_seq.spice $(wildcard spice/*.spice benches/include/*.sp)
	@mkdir -p $(@D)
	$(PYTHON) tools/kitcells.py $(HD)/spice/sky130_fd_sc_hd.spice $@ $(filter-out tools/kitcells.py,$^)

# The sequencer: SystemVerilog -> Yosys -> kit cells -> one SPICE subcircuit (generated, not committed).
seq: build/seq/navpf_seq.spice

build/seq/navpf_seq.v: rtl/navpf_seq.sv
	@mkdir -p $(@D)
	yosys -q -l build/seq/synth.log -p "read_liberty -lib $(LIB); read_slang $< --top navpf_seq; \
	  synth -top navpf_seq -flatten; dfflibmap -liberty $(LIB); abc -liberty $(LIB); opt_clean -purge; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; setundef -zero; \
	  insbuf -buf sky130_fd_sc_hd__buf_1 A X; opt_clean -purge; tee -q -o build/seq/stat.txt stat -liberty $(LIB); \
	  write_verilog -noattr -noexpr $@"

build/seq/navpf_seq.spice: build/seq/navpf_seq.v tools/v2spice.py
	$(PYTHON) tools/v2spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@ --ports "$(SEQ_PORTS)"

# The sequencer for co-simulation (benches/include/seq_cosim.sp, in the wake and trim benches): the synthesised
# netlist on the kit's functional cell models, compiled for Icarus, and the d_cosim model that loads it (generated,
# not committed). The flops' models get a clock-to-output delay of 0.3 ns, about the cell's, so no zero-delay race can
# reach a flop's data input.
.PHONY: cosim
cosim: build/seq/navpf_seq_cosim.spice

build/seq/navpf_seq.vvp: tools/navpf_seq_cosim.v build/seq/navpf_seq.v
	iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.3' -s navpf_seq_cosim -o $@ $^ \
	  $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v

build/seq/navpf_seq_cosim.spice: build/seq/navpf_seq.vvp
	echo '.model navpf_seq_logic d_cosim simulation="ivlng" delay=1p sim_args=["$(abspath $<)"]' > $@

# The main job: the whole circuit at the typical corner as production leaves it (production bench), printing its
# codes and figures.
tt: all
	signoff sim signoff/navpf.toml trim --corner tt --out build/work/tt

# Benches too long for CI's budget (benches/long.toml): the two bandwidth methods side by side at every corner, in
# parallel, and the sequencer's block deck at tt. Their figures are recorded in the README with the run.
long: all
	mkdir -p build/long
	for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/long.toml band5 --corner $$corner --out build/long/band5_$$corner > build/long/band5_$$corner.log 2>&1 & \
	done; wait; tail -n 30 build/long/band5_*.log
	signoff sim benches/long.toml blk_seq --corner tt --out build/long/blk_seq

pytest:
	$(PYTHON) -m pytest -q tests

# What .ci/run calls: the project's tests, then the whole sign-off. The production bench runs four simulations at
# once, so signoff gets a quarter of the cores: a simulation that shares its core costs more CPU (an 11 us run took
# 5.8 CPU-minutes alone and 8.6 in CI run 13, with 13 runs on 8 cores; doc/notes/ci-budget.md).
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n / 4 > 0 ? n / 4 : 1 )))
test: all pytest
	signoff run signoff/bank.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/navpf.toml
	@echo "--- signoff/pending ---"; cat signoff/pending

clean:
	rm -rf build
