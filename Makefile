# Jurtick: benches, tests and sign-off
CONFIG  := signoff/jurtick.toml
VENV    := build/venv
PY      := $(VENV)/bin/python
CORNER  ?= tt

.PHONY: all venv test loop dline plots signoff pending clean model model-params model-bench logic logic-bench logic-lint logic-synth

all: test

$(PY):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

venv: $(PY)

# project tests: measurement scripts and the netlist rules
test: $(PY)
	$(PY) -m pytest -q tests

# closed loop at one corner, with its lock transient plot
loop: $(PY)
	signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PY) bench/plot_lock.py build/signoff/jurtick.sim.loop/spec/loop/$(CORNER) doc/img/lock_$(CORNER).png "loop bench, $(CORNER), schematic"

# tuning curves of every band
dline: $(PY)
	signoff sim $(CONFIG) dline --corner $(CORNER)
	$(PY) bench/plot_bands.py build/signoff/jurtick.sim.dline/spec/dline/$(CORNER)/bands.txt "dline bench, $(CORNER), schematic" doc/img/tuning_$(CORNER).png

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

# every check, every corner
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
