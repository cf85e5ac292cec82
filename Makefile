# ----------------------------------------------------------------------------
# Makefile  Build, simulate and sign off the SRAM macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
VDD     ?= 1.50
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff sf fs

.PHONY: all generated layout typ margins check test signoff pending slice datasheet clean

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

datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

# ============================================================================
# Layout of the read column slice
# ============================================================================

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SLICE   := build/layout/sram_column.gds

layout: $(SLICE)

$(SLICE): layout/sram_column.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sram_column.tcl > build/layout/draw.log 2>&1 \
	  || { tail -20 build/layout/draw.log; exit 1; }
	@grep "^SLICE" build/layout/draw.log

# The access bench at tt and ss on the extracted slice, beside the
# schematic, each at its corner's own supply and temperature. The two runs
# of a corner go side by side, one core each. A missed row still prints its
# figures, so only a run without figures stops the target.
SLICE_CORNERS := tt:1.80:27 ss:1.50:-40
ACCESS_FIGURES := t_access_ns|bl_diff_mv|wl_lag_ps|read_energy_pj

slice: $(SLICE)
	mkdir -p build/slice
	$(SIGNOFF) extract signoff/sram_column.toml sram_column
	for point in $(SLICE_CORNERS); do \
	  corner=$${point%%:*}; rest=$${point#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
	  $(SIGNOFF) sim signoff/sram.toml access --corner $$corner --at vdd=$$vdd --at temp=$$temp -j 1 \
	    --out build/slice/$$corner.extracted > build/slice/$$corner.extracted.log 2>&1 & \
	  $(SIGNOFF) sim signoff/sram.toml access --corner $$corner --at vdd=$$vdd --at temp=$$temp -j 1 \
	    --schematic --out build/slice/$$corner.schematic > build/slice/$$corner.schematic.log 2>&1 & \
	  wait; \
	done
	@for point in $(SLICE_CORNERS); do \
	  corner=$${point%%:*}; \
	  for view in extracted schematic; do \
	    echo "== access at $$corner, $$view slice"; \
	    logs=$$(find build/slice/$$corner.$$view/spec/access -name run.log); \
	    grep -hE "^($(ACCESS_FIGURES)) *=" $$logs /dev/null | grep . \
	      || { echo "no access figures in build/slice/$$corner.$$view"; exit 1; }; \
	  done; \
	done

# ============================================================================
# Sign-off
# ============================================================================

test:
	$(PYTHON) -m pytest -q tests

signoff: generated $(SLICE)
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
