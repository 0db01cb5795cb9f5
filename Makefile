# habfcg: simulation and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/habfcg.toml

.PHONY: check test pending signoff sim plots clean

check: test pending signoff

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff:
	$(SIGNOFF) run $(CONFIG)

# whole circuit at tt from power-up: kept code, output level and eye
sim:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# the README's plots, from runs at tt; needs matplotlib
plots:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
