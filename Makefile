# peafly

SHELL   := /bin/bash
CONFIG  := signoff/peafly.toml
CORNER  ?= tt
BENCHES := vco div cp model loop duty switching power logic
PYTHON  ?= python3

# Keep ngspice runs at most one a core: signoff's parallel benches times each bench's workers.
CORES        := $(shell nproc)
BENCH_JOBS   := $(if $(filter 1,$(CORES)),1,2)
SIGNOFF_JOBS := $(shell echo $$(( $(CORES) / $(BENCH_JOBS) > 0 ? $(CORES) / $(BENCH_JOBS) : 1 )))
export PEAFLY_JOBS := $(BENCH_JOBS)

# signoff starts the flow bench after every other bench, so it takes every core.
export PEAFLY_FLOW_THREADS := $(CORES)

.PHONY: run test unit signoff lock-full plots plot-duty crossings $(addprefix bench-,$(BENCHES))

# closed loop at tt with its figures and the lock-transient plot
run:
	$(PYTHON) scripts/run_loop.py

# what CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@echo "== signoff/pending"; cat signoff/pending
	@echo "== $(SIGNOFF_JOBS) benches at once, $(PEAFLY_JOBS) ngspice runs each, on $(CORES) cores"
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG) 2>&1 | tee build/signoff.txt
	@$(PYTHON) scripts/cpu_table.py build/signoff/peafly/report.json
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# one bench at one corner, e.g. make bench-vco CORNER=ss
$(addprefix bench-,$(BENCHES)):
	signoff sim $(CONFIG) $(@:bench-%=%) --corner $(CORNER)

# whole transistor loop from preset to lock, outside CI
lock-full:
	$(PYTHON) scripts/lock_full.py
	$(PYTHON) scripts/plot_lock_full.py

# tuning curves of every band at tt, seven control voltages a band, and phase noise by source at ss
plots:
	PEAFLY_VCO_POINTS=7 signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) scripts/plot_vco.py build/signoff/peafly.sim.vco/spec/vco/tt/vco_curves.csv doc/plots/vco_tuning_tt.png
	signoff sim $(CONFIG) model --corner ss
	$(PYTHON) scripts/plot_phase_noise.py build/signoff/peafly.sim.model/spec/model/ss/phase_noise.json doc/plots/phase_noise_ss.png

# duty error by Dmode at tt, ss and ff, from the duty runs of the last make test
plot-duty:
	$(PYTHON) scripts/plot_duty.py build/signoff/peafly/spec doc/plots/duty_error.png

# each block's shortest bench once at the crossings, outside CI; doc/crossings.md is written from them
CROSSINGS          ?= vco div cp switching model
CROSSINGS_PASSIVES ?= cp model
COLD     := --corner ss --at temp=-40
HOT_LOW  := --corner ff --at temp=125 --at vdd=0.665
PASS_LOW := --corner ss --at res_scale=0.8 --at cap_scale=0.8
PASS_HI  := --corner ff --at res_scale=1.2 --at cap_scale=1.2
# The rows of the configuration at settings of their own are left out, so each run is one crossing.
crossings:
	@mkdir -p build/crossings
	$(PYTHON) scripts/plain_config.py build/crossings/plain.toml
	@set -u; run() { \
	    echo "== $$1 at $$2"; \
	    signoff sim build/crossings/plain.toml $$1 $$3 --out build/crossings/$$1.$$2 > build/crossings/$$1.$$2.txt 2>&1; \
	    echo "exit $$?" >> build/crossings/$$1.$$2.txt; tail -n 4 build/crossings/$$1.$$2.txt; }; \
	for bench in $(CROSSINGS); do \
	  run $$bench ss_cold "$(COLD)"; run $$bench ff_hot_low "$(HOT_LOW)"; \
	done; \
	for bench in $(CROSSINGS_PASSIVES); do \
	  run $$bench ss_passives_low "$(PASS_LOW)"; run $$bench ff_passives_high "$(PASS_HI)"; \
	done
	$(PYTHON) scripts/crossings_table.py build/crossings doc/crossings.md

# controller RTL: reset test and cocotb cases around the loop model
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py

# every circuit bench and the model at the default and the doubled wire load, outside CI; doc/margins.md is written from them.
# Each run is a target of its own, and SIGNOFF_JOBS of them run at once, so ngspice keeps one run a core.
# MARGIN_BENCHES lists the longest benches first, so the last runs to start are short.
CORNERS        ?= tt ss ff
MARGIN_BENCHES := duty switching loop model vco div power cp
MARGIN_LOADS   := w015 w030
MARGIN_CAP_w015 := 0.15e-15
MARGIN_CAP_w030 := 0.3e-15
MARGIN_RUNS := $(foreach b,$(filter $(BENCHES),$(MARGIN_BENCHES)),$(foreach c,$(CORNERS),$(foreach l,$(MARGIN_LOADS),build/margins/$(b).$(c).$(l).txt)))
MARGIN_COMMIT := $(shell git describe --always --dirty --abbrev=12)

.PHONY: margins margin-runs FORCE
margins:
	$(MAKE) -j $(SIGNOFF_JOBS) margin-runs
	$(PYTHON) scripts/margins_table.py build/margins doc/margins.md
	$(PYTHON) scripts/plot_margins.py build/margins doc/plots/margins.png

margin-runs: $(MARGIN_RUNS)

build/margins/%.txt: FORCE
	@mkdir -p build/margins
	@set -u; bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); load=$(word 3,$(subst ., ,$*)); \
	cap=$(MARGIN_CAP_$(word 3,$(subst ., ,$*))); \
	echo "== $$bench at $$corner, wire_cap=$$cap"; \
	rm -rf build/margins/$*; \
	{ echo "commit $(MARGIN_COMMIT)"; echo "wire_cap $$cap"; } > $@; \
	/usr/bin/time -f "cpu %U %S" -a -o $@ \
	  signoff sim $(CONFIG) $$bench --corner $$corner --at wire_cap=$$cap --out build/margins/$* >> $@ 2>&1; \
	echo "exit $$?" >> $@; echo "== $* done"; tail -n 3 $@

FORCE:

# controller through the stock OpenROAD flow on asap7, then the routed layout's plot
.PHONY: flow
flow:
	$(PYTHON) flow/flow.py
	$(PYTHON) scripts/plot_layout.py build/flow/orfs/results/asap7/peafly_ctrl/base/6_final.gds doc/plots/controller_layout.png
