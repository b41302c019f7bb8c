# peafly

SHELL   := /bin/bash
CONFIG  := signoff/peafly.toml
CORNER  ?= tt
BENCHES := vco div cp loop duty switching power
PYTHON  ?= python3

.PHONY: run test unit signoff lock-full plots $(addprefix bench-,$(BENCHES))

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
	signoff run $(CONFIG) 2>&1 | tee build/signoff.txt
	@$(PYTHON) scripts/cpu_table.py build/signoff/peafly/report.json
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'

# one bench at one corner, e.g. make bench-vco CORNER=ss
$(addprefix bench-,$(BENCHES)):
	signoff sim $(CONFIG) $(@:bench-%=%) --corner $(CORNER)

# whole transistor loop from preset to lock, outside CI
lock-full:
	$(PYTHON) scripts/lock_full.py
	$(PYTHON) scripts/plot_lock_full.py

# tuning curves of every band at tt, seven control voltages a band
plots:
	PEAFLY_VCO_POINTS=7 signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) scripts/plot_vco.py build/signoff/peafly.sim.vco/spec/vco/tt/vco_curves.csv doc/plots/vco_tuning_tt.png

# controller RTL: reset test and cocotb cases around the loop model
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py
