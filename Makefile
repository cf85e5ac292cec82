# ----------------------------------------------------------------------------
# Makefile  Build, simulate and sign off the SRAM macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
VDD     ?= 1.50
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff sf fs

.PHONY: all generated typ margins check test signoff pending slice datasheet clean

all: generated

# ============================================================================
# Generated netlists and decks
# ============================================================================

generated:
	$(PYTHON) tools/gen_array.py
	$(PYTHON) tools/gen_benches.py

# ============================================================================
# Simulation while designing
# ============================================================================

typ: generated
	$(SIGNOFF) sim signoff/sram.toml pattern --corner tt

margins: generated
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/sram.toml snm write --corner $$corner --at vdd=$(VDD) --at temp=-40,85 --samples 50 || exit 1; \
	  $(SIGNOFF) sim signoff/sram.toml offset --corner $$corner --at vdd=$(VDD) --samples 30 || exit 1; \
	done

slice datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

# ============================================================================
# Sign-off
# ============================================================================

test:
	$(PYTHON) -m pytest -q tests

signoff: generated
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
