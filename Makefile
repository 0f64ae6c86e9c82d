PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG = signoff/zaptile.toml
LOOP_RUN = build/signoff/zaptile.sim.loop/spec/loop/tt

.PHONY: all lock plots check build test signoff pending clean deps

all: lock

# python packages that the benches, the model and the tests import
DEPS = build/deps.stamp

deps: $(DEPS)

$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

# closed loop at the typical corner and its plot; a missed row still leaves the plot, and only a
# run that did not finish (no loop.json) fails
lock: $(DEPS)
	rm -rf $(LOOP_RUN)
	mkdir -p build
	signoff sim $(CONFIG) loop --corner tt 2>&1 | tee build/lock.log
	$(PYTHON) benches/plot_lock.py $(LOOP_RUN)/lock.csv doc/plots/lock.png
	-$(PYTHON) benches/plot_lock.py $(LOOP_RUN)/step.csv doc/plots/step.png
	@test -f $(LOOP_RUN)/loop.json || { echo "lock: the loop bench did not finish, see build/lock.log" >&2; exit 1; }

plots: tuning

# what CI runs
check: deps build test signoff pending

# the model's oscillator; the loop bench compiles its own copy into its run folder
build: build/model/zaptile_vco.osdi

build/model/zaptile_vco.osdi: model/zaptile_vco.va
	mkdir -p build/model
	openvaf model/zaptile_vco.va -o $@

test: $(DEPS)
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

SWEEPS = build/sweeps

.PHONY: osc-sweep divider-search tuning

# every band at seven control levels at each of TUNING_CORNERS, and the divider's whole search at
# the typical corner; the verdict is not the point here (the sweep prints only the tuning rows, so
# the others read as not measured), the tables and logs are
TUNING_CORNERS := tt ss ff ss_cold

osc-sweep: $(TUNING_CORNERS:%=osc-sweep-%)

osc-sweep-%:
	-OSC_SWEEP=full signoff sim $(CONFIG) osc --corner $* --out $(SWEEPS)/osc-$*

divider-search:
	-DIVIDER_SEARCH=full signoff sim $(CONFIG) divider --corner tt --out $(SWEEPS)/divider-tt

tuning: osc-sweep
	$(PYTHON) benches/plot_tuning.py doc/plots/tuning.png "make tuning on $$(git describe --always --dirty)" \
		$(foreach c,$(TUNING_CORNERS),$(c)=$(SWEEPS)/osc-$(c)/spec/osc/$(c)/tuning.csv)

# pfdcp bench at tt with the window's thresholds for every wsel
window-thresholds:
	PFDCP_WINDOW=1 signoff sim $(CONFIG) pfdcp --corner tt

# fb counter against the fb edges across both wraps of its top bit, a few CPU seconds
.PHONY: fbcount-check
fbcount-check:
	mkdir -p build/tb
	iverilog -g2012 -o build/tb/fbcount.vvp tb/zaptile_fbcount_tb.sv rtl/zaptile_fbcount.sv
	vvp -n build/tb/fbcount.vvp

LOOP_SIGNS = build/loop-signs
SIGN_CORNERS = tt ss ff ss_cold

.PHONY: loop-signs $(SIGN_CORNERS:%=loop-signs-%)

# the loop bench at every corner with the reference step of the other sign (early at tt and ff,
# late at ss and ss_cold), so that with CI's runs both signs are compared at every corner; each
# corner's run and log are kept under build/loop-signs. A corner is a target of its own: its
# settling and whole-top runs are one ngspice process each, so `make -j4 loop-signs` runs the
# corners side by side, while each run's short fits size their pools by the cores they have.
loop-signs: $(SIGN_CORNERS:%=loop-signs-%)

$(SIGN_CORNERS:%=loop-signs-%): loop-signs-%:
	rm -rf $(LOOP_SIGNS)/$*
	mkdir -p $(LOOP_SIGNS)
	LOOP_STEP_OPPOSITE=1 signoff sim $(CONFIG) loop --corner $* --out $(LOOP_SIGNS)/$* > $(LOOP_SIGNS)/$*.log 2>&1 || true
	@test -n "$$(find $(LOOP_SIGNS)/$* -name loop.json 2>/dev/null)" || \
	  { echo "loop-signs: the loop bench did not finish at $*, see $(LOOP_SIGNS)/$*.log" >&2; exit 1; }
	@grep -h 'edge errors\|model_error_pct\|correction_ok\|cpu by stage' $(LOOP_SIGNS)/$*/spec/loop/$*/command.log

FMAX_CORNERS = tt ss ff

.PHONY: divider-fmax $(FMAX_CORNERS:%=divider-fmax-%)

# highest input frequency at which K = 13 divides right, from 13.2 GHz up to a failing point, a
# corner a target so that `make -j3 divider-fmax` runs them side by side; WLOAD=1 sets the
# prescaler's wire-load factor for the run (its subcircuit's default of 2 otherwise). The low-bound
# and reload rows get no value in this mode, so only the printed bound is read.
divider-fmax: $(FMAX_CORNERS:%=divider-fmax-%)

$(FMAX_CORNERS:%=divider-fmax-%): divider-fmax-%:
	mkdir -p $(SWEEPS)
	DIVIDER_SEARCH=fmax DIVIDER_WLOAD=$(WLOAD) signoff sim $(CONFIG) divider --corner $* \
	  --out $(SWEEPS)/divider-fmax$(if $(WLOAD),-w$(WLOAD))-$* > $(SWEEPS)/divider-fmax$(if $(WLOAD),-w$(WLOAD))-$*.log 2>&1 || true
	@grep -h 'K = 13 passes\|fails at\|s cpu' $(SWEEPS)/divider-fmax$(if $(WLOAD),-w$(WLOAD))-$*/spec/divider/$*/command.log

ISF_KICKS = build/isf-kicks
ISF_CORNERS = tt ss ff ss_cold
KICK_COUNTS = 21 42 84 168
KICK_OFFSETS = 0

.PHONY: isf-kicks

# the ring's share of the jitter from each kick count at each corner, every count at the operating
# point that one model bench run fitted at that corner; the model bench runs once a corner and is
# kept, so that a second study with other counts reuses the same fit
isf-kicks: $(ISF_CORNERS:%=$(ISF_KICKS)/model-%.done)
	$(PYTHON) model/noise_budget.py --kicks $(KICK_COUNTS) --offsets $(KICK_OFFSETS) --out $(ISF_KICKS)/study \
	  $(foreach c,$(ISF_CORNERS),$(ISF_KICKS)/model-$(c)/spec/model/$(c)/noise) 2> $(ISF_KICKS)/study.log

$(ISF_KICKS)/model-%.done:
	rm -rf $(ISF_KICKS)/model-$*
	mkdir -p $(ISF_KICKS)
	signoff sim $(CONFIG) model --corner $* --out $(ISF_KICKS)/model-$* > $(ISF_KICKS)/model-$*.log 2>&1 || true
	@test -f $(ISF_KICKS)/model-$*/spec/model/$*/noise/operating_point.json || \
	  { echo "isf-kicks: the model bench kept no operating point at $*, see $(ISF_KICKS)/model-$*.log" >&2; exit 1; }
	touch $@

OSC_GRID = build/osc-grid
OSC_GRID_CASES = $(foreach p,tt ss ff,$(foreach t,-40 125,$(foreach v,0.665 0.735,$(p)_$(t)_$(v))))
OSC_MISMATCH = build/osc-mismatch
osc_case = $(word $(2),$(subst _, ,$(1)))

.PHONY: osc-grid $(OSC_GRID_CASES:%=osc-grid-%) osc-mismatch osc-mismatch-ff osc-mismatch-ss-cold

# the osc bench at both temperature ends and both supply ends at each process, outside CI; a case
# is a target of its own (osc-grid-ss_-40_0.665), so `make -j2 osc-grid` runs two side by side.
# Rows that a case misses are in its log; the target fails only when the bench prints no figures.
osc-grid: $(OSC_GRID_CASES:%=osc-grid-%)

$(OSC_GRID_CASES:%=osc-grid-%): osc-grid-%:
	rm -rf $(OSC_GRID)/$*
	mkdir -p $(OSC_GRID)
	signoff sim $(CONFIG) osc --corner $(call osc_case,$*,1) --at temp=$(call osc_case,$*,2) \
	  --at vdd=$(call osc_case,$*,3) --out $(OSC_GRID)/$* > $(OSC_GRID)/$*.log 2>&1 || true
	@grep -h '^osc at' $(OSC_GRID)/$*/spec/osc/*/command.log || \
	  { echo "osc-grid: the osc bench stopped at $*, see $(OSC_GRID)/$*.log" >&2; exit 1; }
	@grep -h '^osc \|^row' $(OSC_GRID)/$*.log

# the reach at ff and the floor at ss and -40 C over ten seeds of threshold offsets on every
# regulator device, each seed's figures in mismatch.csv; ring_reach and ring_floor are judged on the
# worst seed
osc-mismatch: osc-mismatch-ff osc-mismatch-ss-cold

osc-mismatch-ff:
	rm -rf $(OSC_MISMATCH)/ff
	mkdir -p $(OSC_MISMATCH)
	OSC_SWEEP=mismatch signoff sim $(CONFIG) osc --corner ff --out $(OSC_MISMATCH)/ff > $(OSC_MISMATCH)/ff.log 2>&1 || true
	@grep -h '^seed\|over 10 seeds\|^osc at' $(OSC_MISMATCH)/ff/spec/osc/*/command.log

osc-mismatch-ss-cold:
	rm -rf $(OSC_MISMATCH)/ss-cold
	mkdir -p $(OSC_MISMATCH)
	OSC_SWEEP=mismatch signoff sim $(CONFIG) osc --corner ss --at temp=-40 --out $(OSC_MISMATCH)/ss-cold > $(OSC_MISMATCH)/ss-cold.log 2>&1 || true
	@grep -h '^seed\|over 10 seeds\|^osc at' $(OSC_MISMATCH)/ss-cold/spec/osc/*/command.log

CROSSINGS = build/crossings
CROSSING_BENCHES = osc divider pfdcp pfdcp_mismatch preset model loop
CROSSING_CASES = ff-hot-low ss-passives ff-passives
crossing_ff-hot-low = --corner ff --at temp=125 --at vdd=0.665
crossing_ss-passives = --corner ss --at rspread=0.8 --at cspread=0.9
crossing_ff-passives = --corner ff --at rspread=1.2 --at cspread=1.1
CROSSING_RUNS = $(foreach b,$(CROSSING_BENCHES),$(foreach x,$(CROSSING_CASES),crossing-$(b)-$(x)))
crossing_bench = $(firstword $(subst -, ,$(1)))

.PHONY: crossings $(CROSSING_RUNS)

# every bench once at each crossing outside the sign-off corners, a run a target
# (crossing-pfdcp_mismatch-ff-hot-low); each run's rows are in its log, and a target fails only when
# its bench prints no row at all
crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): crossing-%:
	rm -rf $(CROSSINGS)/$*
	mkdir -p $(CROSSINGS)
	signoff sim $(CONFIG) $(call crossing_bench,$*) $(crossing_$(patsubst $(call crossing_bench,$*)-%,%,$*)) \
	  --out $(CROSSINGS)/$* > $(CROSSINGS)/$*.log 2>&1 || true
	@grep -h '^row' $(CROSSINGS)/$*.log || \
	  { echo "crossings: $* printed no row, see $(CROSSINGS)/$*.log" >&2; exit 1; }

# bring-up code against the model through libngspice; SW_OUT moves the build (the bench builds its own)
SW_OUT ?= build/sw
SW_SOURCES = $(wildcard sw/*.cpp)
SW_HEADERS = $(wildcard sw/*.hpp)
SW_CXX = g++
SW_FLAGS = -std=c++17 -O2 -Wall -Wextra

.PHONY: sw bringup

sw: $(SW_OUT)/zaptile-bringup

$(SW_OUT)/zaptile-bringup: $(SW_SOURCES) $(SW_HEADERS)
	mkdir -p $(SW_OUT)
	$(SW_CXX) $(SW_FLAGS) -o $@ $(SW_SOURCES) -lngspice

bringup:
	signoff sim $(CONFIG) bringup --corner tt

# the logic through the kit's stock OpenROAD flow, routed and timed at the slow and fast corners
.PHONY: flow
flow:
	signoff sim $(CONFIG) flow --corner tt --out build/flow
