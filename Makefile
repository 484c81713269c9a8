# Jurtick: benches, tests and sign-off
CONFIG  := signoff/jurtick.toml
VENV    := build/venv
PY      := $(VENV)/bin/python
CORNER  ?= tt

.PHONY: all venv test loop settle-bench dline plots signoff pending clean model model-params model-bench logic logic-bench logic-lint logic-synth cosim

all: test

$(PY):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

venv: $(PY)

# project tests: measurement scripts, the logic's bridges and the netlist rules
test: $(PY) cosim
	$(PY) -m pytest -q tests

# closed loop at one corner, with its lock transient plot
loop: $(PY) cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PY) bench/plot/plot_lock.py build/signoff/jurtick.sim.loop/spec/loop/$(CORNER) doc/img/lock_$(CORNER).png "loop bench, $(CORNER), schematic"

# the settling run's command, run by signoff in the corner's folder
settle-bench: $(PY) cosim
	$(PY) bench/loop/run.py

# tuning curves of every band
dline: $(PY)
	signoff sim $(CONFIG) dline --corner $(CORNER)
	$(PY) bench/plot/plot_bands.py build/signoff/jurtick.sim.dline/spec/dline/$(CORNER)/bands.txt "dline bench, $(CORNER), schematic" doc/img/tuning_$(CORNER).png

bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

# model bench at one corner: block runs, fit, lock and bandwidth in Verilator
model: $(PY)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/sim-$(CORNER) -j 1

# the committed typical fit, model/mdll_params.svh, from the model bench's block runs
model-params: $(PY)
	-$(MAKE) model CORNER=tt
	$(PY) model/fit.py build/model/sim-tt/spec/model/tt/blocks.json model/mdll_params.svh

# the model bench's command, run by signoff in the corner's folder
model-bench: $(PY)
	$(PY) bench/model/run.py

# Pull-in on transistors from the worst start of each sign at tt and ff (CI runs
# it at ss). Each corner's result goes into build/pull-in/results.txt, a failed
# run's too.
.PHONY: pull-in
pull-in: $(PY)
	rm -rf build/pull-in && mkdir -p build/pull-in
	for corner in tt ff; do \
	  ( AGREE_PULL_IN=1 signoff sim $(CONFIG) agree --corner $$corner --out build/pull-in/$$corner -j 1 \
	      > build/pull-in/$$corner.log 2>&1; echo $$? > build/pull-in/$$corner.exit ) & \
	done; wait
	for corner in tt ff; do \
	  echo "== $$corner, signoff sim exit $$(cat build/pull-in/$$corner.exit)"; \
	  grep -h -A14 "^pull-in\|^agree bench\|^step_error_pct\|^G on" build/pull-in/$$corner/spec/agree/$$corner/agree.txt \
	    || echo "no agree summary was written"; \
	done > build/pull-in/results.txt
	cat build/pull-in/results.txt

# logic: bench around the model and Icarus reset test, lint, synthesis check
LOGIC_RTL := rtl/jurtick_pkg.sv rtl/jurtick_sync.sv rtl/jurtick_reset_sync.sv rtl/jurtick_lor.sv \
             rtl/jurtick_seq.sv rtl/jurtick_regs.sv rtl/jurtick_ctrl.sv

logic:
	signoff sim $(CONFIG) logic --out build/logic/sim -j 1

logic-bench:
	sh bench/logic/run.sh

logic-lint:
	verilator --lint-only -Wall --top-module jurtick_ctrl $(LOGIC_RTL)

logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang --ignore-assertions $(LOGIC_RTL) --top jurtick_ctrl; synth -top jurtick_ctrl; stat"

# the logic, and the settling run's behavioural delay line, as shared libraries
# for d_cosim, built by ngspice's vlnggen script
# vlnggen names its output after a .v file and takes relative paths badly, so the
# sources are copied flat into a build folder and the library renamed. ngspice
# takes options ahead of "--" as its own.
# The installed verilator_shim.cpp frees its VerilatedContext as Cosim_setup
# returns, and a library built with --timing then writes to freed memory (ngspice
# stopped with "double free detected"). vlnggen takes the shim from its working
# folder first, so a copy that keeps the context is put there. d_cosim loads every
# library with RTLD_GLOBAL, and both libraries define the same Verilator classes,
# so a deck with both crashed; each library therefore exports Cosim_setup alone.
COSIM_SRC  := $(LOGIC_RTL) bench/cosim/jurtick_cosim.sv
COSIM_LIB  := build/cosim/jurtick_cosim.so
RING_LIB   := build/cosim/jurtick_ring.so
NGSPICE_SRC = $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

define vlnggen
	rm -rf $(1) $(4)
	mkdir -p $(1)
	cp $(2) $(1)/
	cp -r $(NGSPICE_SRC)/ngspice $(NGSPICE_SRC)/verilator_main.cpp $(1)/
	sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
	    -e 's/^extern "C" void Cosim_setup/extern "C" __attribute__((visibility("default"))) void Cosim_setup/' \
	    $(NGSPICE_SRC)/verilator_shim.cpp > $(1)/verilator_shim.cpp
	grep -q 'VerilatedContext \*contextp = new' $(1)/verilator_shim.cpp
	grep -q 'visibility("default"))) void Cosim_setup' $(1)/verilator_shim.cpp
	cd $(1) && ngspice -- vlnggen $(3) -CFLAGS -fvisibility=hidden -CFLAGS -fvisibility-inlines-hidden $(notdir $(2)) > vlnggen.log 2>&1
	test -f $(1)/.so || { cat $(1)/vlnggen.log; exit 1; }
	mv $(1)/.so $(4)
endef

cosim: $(COSIM_LIB) $(RING_LIB)

$(COSIM_LIB): $(COSIM_SRC)
	$(call vlnggen,build/cosim/lib,$(COSIM_SRC),,$@)

$(RING_LIB): bench/cosim/jurtick_ring.sv
	$(call vlnggen,build/cosim/ring,$<,--timing,$@)

# every check, every corner
signoff: cosim
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
