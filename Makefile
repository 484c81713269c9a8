# Jurtick: benches, tests and sign-off
CONFIG  := signoff/jurtick.toml
VENV    := build/venv
PY      := $(VENV)/bin/python
CORNER  ?= tt

.PHONY: all venv test loop dline plots signoff pending clean

all: test

$(PY):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy matplotlib pytest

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
	$(PY) bench/plot_bands.py build/signoff/jurtick.sim.dline/spec/dline/$(CORNER)/bands.txt doc/img/tuning_$(CORNER).png

bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

# every check, every corner
signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
