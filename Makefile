# habfcg: simulation and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/habfcg.toml
# the drawn core: sim and plots draw it when it is missing or older than its script,
# while make layout always redraws it
GDS := build/gds/tia_core.gds
# every configuration in signoff/, the drawn core first
CONFIGS := signoff/tia_core.toml $(filter-out signoff/tia_core.toml %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test pending signoff sim plots clean

check: test layout pending signoff

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# whole circuit at tt from power-up: kept code, output level and eye
sim: $(GDS)
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# the README's plots, from runs at tt; needs matplotlib
plots: $(GDS)
	$(SIGNOFF) sim $(CONFIG) trim --corner tt
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(BUDGET_CONFIG) budget_noise --corner tt,ff_hot --out $(BUDGETS)/noise
	$(PYTHON) doc/plots.py
	$(PYTHON_EXE) layout/plot.py

# crossings of the specification's ranges, outside CI; rewrites doc/notes/crossings.md
CROSSINGS := ss_cold_low_rc ff_hot_high_rc ff_hot_low_supply ss_cold_high_supply ff_cold_low_supply_high_rc
.PHONY: crossings
crossings:
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/habfcg_crossings.toml dc startup trim loop_sink loop_level observation --corner $$corner \
	    --samples 0 --out build/crossings/$$corner -j $(or $(JOBS),2); \
	done
	$(PYTHON) crossings/table.py build/crossings doc/notes/crossings.md

clean:
	rm -rf build

# the drawn core; devices come from Magic's generator
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/tia_core.py

$(GDS): layout/tia_core.py
	$(PYTHON_EXE) layout/tia_core.py

# the datasheet's gain and noise budgets, outside CI; rewrites doc/budgets.md
BUDGET_CONFIG := doc/budgets.toml
BUDGETS := build/budgets
.PHONY: budgets
budgets:
	$(SIGNOFF) sim $(BUDGET_CONFIG) budget_gain ac --corner tt,ff_cold --samples 0 --out $(BUDGETS)/gain -j $(or $(JOBS),2)
	$(SIGNOFF) sim $(BUDGET_CONFIG) budget_noise --corner tt,ff_hot --schematic --out $(BUDGETS)/noise_schematic -j $(or $(JOBS),2)
	$(SIGNOFF) sim $(BUDGET_CONFIG) budget_noise --corner tt,ff_hot --out $(BUDGETS)/noise -j $(or $(JOBS),2)
	$(PYTHON) doc/budgets.py $(BUDGETS) doc/budgets.md
