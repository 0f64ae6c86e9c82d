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

MODEL_RUN = build/signoff/zaptile.sim.model/spec/model/tt

.PHONY: phase-noise

# model bench at the typical corner; its phase-noise estimate is copied to the documents
phase-noise:
	rm -rf $(MODEL_RUN)
	mkdir -p build
	signoff sim $(CONFIG) model --corner tt 2>&1 | tee build/model.log
	@test -f $(MODEL_RUN)/phase_noise.png || { echo "phase-noise: the model bench wrote no plot, see build/model.log" >&2; exit 1; }
	cp $(MODEL_RUN)/phase_noise.png doc/plots/phase_noise.png

RTL = $(sort $(wildcard rtl/*.sv))

# logic: verilator lint, then a yosys synthesis that must infer no latch
.PHONY: rtl-lint
rtl-lint:
	verilator --lint-only -Wall --top-module zaptile_cosim $(RTL)
	yosys -q -p 'read_slang $(RTL) --top zaptile_ctrl; synth -top zaptile_ctrl; check -assert; select -assert-none t:$$dlatch t:$$_DLATCH*'

# the logic's cases around the behavioural loop, and its reset test
.PHONY: logic-bench
logic-bench:
	signoff sim $(CONFIG) logic --corner tt
