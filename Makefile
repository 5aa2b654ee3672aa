# lakvane build, benches and sign-off

PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/pll.toml
BENCHES := vco pn startup divider buffer pump power vtune_mon model loop_gain loop
LOOP_STARTS := low-early low-late high-early high-late

.PHONY: all setup check test signoff pending crossings pn-plot loop loop-full loop-fraction loop-late $(addprefix loop-,$(LOOP_STARTS)) loop-behavioural lock-sweep $(addprefix bench-,$(BENCHES))

all: cosim

include mk/logic.mk

# install what the project imports
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# tests of the project's own code
test: cosim mash-reset cosim-check logic-lint logic-reset
	$(PYTHON) -m pytest -q tests

check: setup test

# one bench at one corner
$(addprefix bench-,$(BENCHES)): bench-%: cosim
	signoff sim $(CONFIG) $* --corner $(CORNER)

# the main job: the closed loop at the typical corner
loop: setup cosim
	signoff sim $(CONFIG) loop --corner tt

# every block behavioural, the MASH as RTL
loop-behavioural: setup cosim
	$(PYTHON) benches/loop_behavioural.py build/loop_behavioural

# full transistor loop, outside CI (FULL_SPAN_US=1.5 for the model comparison alone)
FULL_SPAN_US ?= 3.0
loop-full: setup cosim
	signoff sim sweeps/loop_full.toml loop_full --corner tt -D span_us=$(FULL_SPAN_US)

# loop bench at N = 27.21, outside CI
loop-fraction: setup cosim
	signoff sim sweeps/loop_fraction.toml loop_fraction --corner tt --out build/loop_fraction

# loop bench with the first divided edge 800 ps late, outside CI
loop-late: setup cosim
	signoff sim sweeps/loop_late.toml loop_late --corner tt --out build/loop_late

# loop bench about 1 ns early and late at N = 26.67 and 28.00, outside CI (NINT, NFRAC, start lag in ps)
start_low-early := 26 43691 -1370
start_low-late := 26 43691 630
start_high-early := 28 0 -1530
start_high-late := 28 0 810
$(addprefix loop-,$(LOOP_STARTS)): loop-%: setup cosim
	signoff sim sweeps/loop_start.toml loop_start --corner tt --out build/loop_$* \
		-D nint=$(word 1,$(start_$*)) -D nfrac=$(word 2,$(start_$*)) -D lag_ps=$(word 3,$(start_$*))

# crossings of the supply, temperature and passive ranges, outside CI
CROSSING_BENCHES ?= buffer vco model
crossings: setup cosim
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner tt,slow,fast,ss_bcs,ff_wcs --out build/crossings

# worst lock time of the event model over the N sweep, straight-line plant
lock-sweep: setup
	$(PYTHON) -m model.sequencer --cases 48

# phase noise by source at the typical corner, from the pn bench
pn-plot: setup
	signoff sim $(CONFIG) pn --corner tt --out build/pn_plot
	$(PYTHON) tools/plot_pn.py $$(find build/pn_plot -name pn_sources.csv | head -1) doc/plots/pn_sources.png

# every check of the configuration
signoff: cosim
	signoff run $(CONFIG)

pending:
	@cat signoff/pending
