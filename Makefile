# ------------------------------------------------------------------------------
# Makefile   SOUBIQ simulation, tables and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
BENCHES := ac supply psrr thd noise power loop startup modes chip
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typ check test signoff gmid deps clean

# ------------------------------------------------------------------------------
# Typical corner: every bench, results table and five-response plot
# ------------------------------------------------------------------------------
typ: deps
	$(SIGNOFF) sim signoff/soubiq.toml $(BENCHES) --corner typ --samples 0 -j $(JOBS) --out build/typ
	$(PYTHON) scripts/results.py build/typ/spec/values.csv --run "make typ" > build/typ/results.md
	$(PYTHON) scripts/plot_modes.py build/typ/spec/modes/typ doc/responses_typ.png
	cat build/typ/results.md

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
check: test signoff

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------
gmid:
	$(PYTHON) scripts/gmid.py gmid --plot doc/gmid_typ.png

deps:
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

clean:
	rm -rf build
