PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG = signoff/zaptile.toml
LOOP_RUN = build/signoff/zaptile.sim.loop/spec/loop/tt

.PHONY: all lock plots check build test signoff pending clean

all: lock

# closed loop at the typical corner, then its plot
lock:
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN)/lock.csv doc/plots/lock.png

plots:
	signoff sim $(CONFIG) osc --corner tt
	$(PYTHON) benches/plot_tuning.py doc/plots/tuning.png tt=build/signoff/zaptile.sim.osc/spec/osc/tt/tuning.csv

# what CI runs
check: build test signoff pending

# the model's oscillator; the loop bench compiles its own copy into its run folder
build: build/model/zaptile_vco.osdi

build/model/zaptile_vco.osdi: model/zaptile_vco.va
	mkdir -p build/model
	openvaf model/zaptile_vco.va -o $@

test:
	$(PYTHON) -m pytest

signoff:
	signoff validate $(CONFIG)
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

# pfdcp bench at tt with the window's thresholds for every wsel
window-thresholds:
	PFDCP_WINDOW=1 signoff sim $(CONFIG) pfdcp --corner tt
