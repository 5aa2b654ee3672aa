# MASH co-simulation build and checks

# Targets are named from the project root, where make runs, because make splits an absolute
# path at every space.
COSIM_DIR := build/cosim

IVERILOG ?= iverilog
IVERILOG_FLAGS ?= -g2012 -Wall
VVP ?= vvp
NGSPICE ?= ngspice
PYTHON ?= python3

MASH_RTL := rtl/mash.sv
LOGIC_BENCHES := benches/logic

COSIM_TOPS := $(COSIM_DIR)/loop_logic.vvp

.PHONY: cosim cosim-check mash-reset mash-test logic-lint logic-synth logic-reset logic-bench

# co-simulation libraries
cosim: $(COSIM_TOPS)

$(COSIM_DIR):
	mkdir -p $@

$(COSIM_DIR)/loop_logic.vvp: $(LOGIC_BENCHES)/loop_logic.sv $(MASH_RTL) | $(COSIM_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s loop_logic -o $@ $^

$(COSIM_DIR)/divider_states.txt: benches/behavioural.py | $(COSIM_DIR)
	$(PYTHON) $< divider-states $@

$(COSIM_DIR)/mash_reset_tb.vvp: $(LOGIC_BENCHES)/mash_reset_tb.sv $(MASH_RTL) | $(COSIM_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s mash_reset_tb -o $@ $^

# The decks name the libraries from the project root. The second deck sets NINT 28 and NFRAC
# 12345 in its sim_args.
cosim-check: $(COSIM_TOPS) $(COSIM_DIR)/divider_states.txt
	$(NGSPICE) -b benches/logic/cosim_check.sp > build/cosim/cosim_check.log 2>&1
	$(PYTHON) benches/logic/cosim_check.py divider build/cosim/cosim_check.log --nint 27 --frac 49152
	$(NGSPICE) -b benches/logic/cosim_check_codes.sp > build/cosim/cosim_check_codes.log 2>&1
	$(PYTHON) benches/logic/cosim_check.py codes build/cosim/cosim_check_codes.log --nint 28 --frac 12345

# reset test and unit tests
mash-reset: $(COSIM_DIR)/mash_reset_tb.vvp
	$(VVP) -n $<

mash-test:
	$(PYTHON) -m pytest -q tests/test_mash.py

# pll_ctrl
LOGIC_RTL := $(addprefix rtl/,pll_ctrl.sv pll_sync.sv pll_reset_sync.sv mash.sv)
LOGIC_DIR := build/logic

$(LOGIC_DIR):
	mkdir -p $@

logic-lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(LOGIC_RTL)

# Yosys's abc needs a writable TMPDIR.
logic-synth: | $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/synth.log -p "read_slang $(LOGIC_RTL) --top pll_ctrl; synth -top pll_ctrl; check -assert; stat"
	@grep -m1 " cells$$" $(LOGIC_DIR)/synth.log

$(LOGIC_DIR)/pll_ctrl_reset_tb.vvp: $(LOGIC_BENCHES)/pll_ctrl_reset_tb.sv $(LOGIC_RTL) | $(LOGIC_DIR)
	$(IVERILOG) $(IVERILOG_FLAGS) -s pll_ctrl_reset_tb -o $@ $^

logic-reset: $(LOGIC_DIR)/pll_ctrl_reset_tb.vvp
	$(VVP) -n $< | tee $(LOGIC_DIR)/reset.log
	@grep -q "^reset_unknowns 0 in [1-9]" $(LOGIC_DIR)/reset.log

# the logic bench through signoff, about 4 minutes of one core
logic-bench:
	signoff sim signoff/pll.toml logic --corner tt
