# ----------------------------------------------------------------------------
# Makefile  Build, simulate and sign off the SRAM macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
VDD     ?= 1.50
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff sf fs
JOBS    ?= 3
comma   := ,
CROSS   := build/crossings

.PHONY: all generated layout typ margins check test signoff pending slice datasheet cpu crossings clean model-corners

all: generated

# ============================================================================
# Generated netlists and decks
# ============================================================================

generated:
	$(PYTHON) tools/gen_array.py
	$(PYTHON) tools/gen_benches.py
	$(PYTHON) tools/gen_write_hold.py
	$(PYTHON) tools/supply_split.py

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

# The datasheet from the last `make signoff` and `make crossings`, outside CI.
# The area table comes first, from the schematics and the drawn GDS. The read
# energy split runs next, on the schematic slice at tt, with its commit
# written beside it. The slice's GDS must be the signed-off one, so it is
# checked for and never redrawn here.
SPLIT := build/datasheet/split_read

datasheet:
	@test -f $(SLICE) || { echo "make $@: no $(SLICE), run make signoff first"; exit 1; }
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  test -f build/signoff/$$name/report.json || { echo "make $@: no report of $$name, run make signoff"; exit 1; }; \
	done
	rm -rf $(SPLIT) $(SPLIT).log $(SPLIT).commit
	mkdir -p build/datasheet
	$(PYTHON) tools/area.py
	$(SIGNOFF) sim signoff/sram.toml split_read --corner tt --schematic --out $(SPLIT) > $(SPLIT).log 2>&1 \
	  || { cat $(SPLIT).log; exit 1; }
	@cat $(SPLIT).log
	git rev-parse --short HEAD > $(SPLIT).commit
	$(PYTHON) tools/plot_datasheet.py
	$(PYTHON) tools/datasheet.py --crossings $(CROSSINGS)

# ============================================================================
# Layout of the read column slice, the bit cell and the array
# ============================================================================

MAGIC     ?= magic
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAW      := $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC)
SLICE     := build/layout/sram_column.gds
CELL      := build/layout/sram_cell.gds
ARRAY     := build/layout/sram_array.gds
LAYOUTS   := $(SLICE) $(CELL) $(ARRAY)

layout: $(LAYOUTS)

$(SLICE): layout/sram_column.tcl
	mkdir -p build/layout
	$(DRAW) layout/sram_column.tcl > build/layout/draw.log 2>&1 \
	  || { tail -20 build/layout/draw.log; exit 1; }
	@grep "^SLICE" build/layout/draw.log

$(CELL): layout/sram_cell.tcl
	mkdir -p build/layout
	$(DRAW) layout/sram_cell.tcl > build/layout/sram_cell.log 2>&1 \
	  || { tail -20 build/layout/sram_cell.log; exit 1; }
	@grep "^CELL" build/layout/sram_cell.log

# The array places the cell's saved view, so it is redrawn with the cell.
$(ARRAY): layout/sram_array.tcl layout/sram_cell.tcl $(CELL)
	mkdir -p build/layout
	$(DRAW) layout/sram_array.tcl > build/layout/sram_array.log 2>&1 \
	  || { tail -20 build/layout/sram_array.log; exit 1; }
	@grep "^ARRAY" build/layout/sram_array.log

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
# Wire energy of the drawn slice, run once outside CI
# ============================================================================

# One access run at tt writes the nets of one slice over the read, and each
# extracted capacitance of the slice is weighed against them. WIRE_OUT must
# be a folder of its own, as signoff empties it.
EXTRACTED := build/extracted/sram_column.spice
WIRE_OUT  ?= build/wire_energy

.PHONY: wire-energy

# pictures of the drawn blocks for the README and the datasheet
.PHONY: pictures

pictures: $(LAYOUTS)
	$(PYTHON) tools/plot_slice.py --gds $(CELL) --png doc/sram_cell.png --pixels-per-um 80
	$(PYTHON) tools/plot_slice.py --gds $(ARRAY) --png doc/sram_array.png --pixels-per-um 12
	$(PYTHON) tools/plot_slice.py --gds $(SLICE) --png doc/sram_column.png

# each drawn block extracted by its own configuration
EXTRACTS := $(patsubst build/layout/%.gds,build/extracted/%.spice,$(LAYOUTS))

build/extracted/%.spice: build/layout/%.gds
	$(SIGNOFF) extract signoff/$*.toml $*

wire-energy: $(EXTRACTED)
	mkdir -p $(dir $(WIRE_OUT))
	$(SIGNOFF) sim signoff/sram.toml wire_energy --corner tt --at vdd=1.8 --at temp=27 -j 1 \
	  --out $(WIRE_OUT) > $(WIRE_OUT).log 2>&1 || { cat $(WIRE_OUT).log; exit 1; }
	@table=$$(find $(WIRE_OUT) -name wire_energy.md); \
	  test -n "$$table" || { echo "make $@: no table in $(WIRE_OUT)"; cat $(WIRE_OUT).log; exit 1; }; \
	  cat $$table; grep -h "^ngspice_cpu_s" $$(find $(WIRE_OUT) -name command.log)

# ============================================================================
# Read energy with the schematic array, run once outside CI
# ============================================================================

# The sign-off run simulates the drawn array, so this run takes a copy of
# the configuration without the array's layout. The schematic array carries
# no wire, where the specification's schematics carry estimated wire loads.
VIEWS := build/views

.PHONY: energy-views

energy-views: generated $(SLICE)
	mkdir -p $(VIEWS)
	$(PYTHON) -c 'import sys; text = open("signoff/sram.toml").read(); \
	  block = "[[cell]]\nname      = \"sram_array\"\nlayout    = \"build/layout/{cell}.gds\"\n"; \
	  sys.exit("no layout entry of sram_array in signoff/sram.toml") if block not in text else None; \
	  open("$(VIEWS)/sram.toml", "w").write(text.replace(block, "[[cell]]\nname      = \"sram_array\"\n"))'
	$(SIGNOFF) sim $(VIEWS)/sram.toml access --corner tt --at vdd=1.8 --at temp=27 -j 1 \
	  --out $(VIEWS)/access > $(VIEWS)/access.log 2>&1 || { cat $(VIEWS)/access.log; exit 1; }
	@grep -h "^row read_energy" $(VIEWS)/access.log

# ============================================================================
# Wire of the drawn array against its copies in the replica and the model
# ============================================================================

.PHONY: array-loads

array-loads: build/extracted/sram_array.spice
	$(PYTHON) tools/array_loads.py

# ============================================================================
# Model against transistors at the slow corners, run once outside CI
# ============================================================================

# The model bench at ss and fs, 1.50 V, both temperatures: each run makes its
# own block runs and its own transistor access run at that point, on the
# drawn slice as the sign-off run takes it. MODEL_VIEW=--schematic runs them
# on the schematic slice.
MODEL_RUN  ?= build/model
MODEL_VIEW ?=

model-corners: $(SLICE)
	mkdir -p $(dir $(MODEL_RUN))
	$(SIGNOFF) sim signoff/sram.toml model --corner ss --at vdd=1.5 --at temp=-40,85 -j $(JOBS) \
	  $(MODEL_VIEW) --out $(MODEL_RUN)/ss > $(MODEL_RUN).ss.log 2>&1 || { cat $(MODEL_RUN).ss.log; exit 1; }
	$(SIGNOFF) sim signoff/sram.toml model --corner fs --at vdd=1.5 --at temp=-40,85 -j $(JOBS) \
	  $(MODEL_VIEW) --out $(MODEL_RUN)/fs > $(MODEL_RUN).fs.log 2>&1 || { cat $(MODEL_RUN).fs.log; exit 1; }
	@grep -h '^model ' $(MODEL_RUN).ss.log $(MODEL_RUN).fs.log

# ============================================================================
# March C- engine through the stock ORFS flow
# ============================================================================

FLOW_RUN := build/flow

.PHONY: flow

flow:
	rm -rf $(FLOW_RUN)
	SIGNOFF_DIR=$(FLOW_RUN) $(PYTHON) -m model.flow_bench

# ============================================================================
# Sign-off
# ============================================================================

# The node test reads the drawn blocks' extracted netlists, as the benches
# simulate them.
test: $(EXTRACTS)
	$(PYTHON) -m pytest -q tests

# Four runs at a time: with eight on eight cores a macro run took up to
# twice its CPU alone, as the runs contend for memory.
SIGNOFF_JOBS ?= 4

signoff: generated $(LAYOUTS)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  mkdir -p build/signoff && git rev-parse --short HEAD > build/signoff/$$(basename $$config .toml).commit; \
	  $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

cpu:
	$(PYTHON) tools/cpu_table.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

# ============================================================================
# Crossings of the specification's ranges, run once outside CI
# ============================================================================

# Each crossing runs into its own folder, with signoff's output in a log
# beside it and the figure and row lines in a .figures file. A crossing that
# misses a row still leaves its figures, so every crossing is run and the
# target fails at the end.
CROSSINGS := pattern_ff_1v50_m40 pattern_ss_1v95_85 pattern_sf_1v95_85 pattern_fs_1v95_m40 \
             pattern_short_ff_1v95_m40 \
             $(foreach corner,$(CORNERS),snm_$(corner)_1v95 write_$(corner)_1v95) \
             offset_ss_1v95 offset_ff_1v95

pattern_ff_1v50_m40       := pattern --corner ff --at vdd=1.5 --at temp=-40
pattern_ss_1v95_85        := pattern --corner ss --at vdd=1.95 --at temp=85
pattern_sf_1v95_85        := pattern --corner sf --at vdd=1.95 --at temp=85
pattern_fs_1v95_m40       := pattern --corner fs --at vdd=1.95 --at temp=-40
pattern_short_ff_1v95_m40 := pattern_short --corner ff --at vdd=1.95 --at temp=-40
$(foreach corner,$(CORNERS),$(eval snm_$(corner)_1v95 := snm --corner $(corner) --at vdd=1.95 --at temp=-40$(comma)85 --samples 50))
$(foreach corner,$(CORNERS),$(eval write_$(corner)_1v95 := write --corner $(corner) --at vdd=1.95 --at temp=-40$(comma)85 --samples 50))
offset_ss_1v95            := offset --corner ss --at vdd=1.95 --samples 30
offset_ff_1v95            := offset --corner ff --at vdd=1.95 --samples 30

crossings: generated
	@mkdir -p $(CROSS)
	@status=0; \
	for crossing in $(CROSSINGS); do \
	  $(MAKE) --no-print-directory crossing-$$crossing || status=1; \
	done; \
	cat $(addprefix $(CROSS)/,$(addsuffix .figures,$(CROSSINGS))) > $(CROSS)/figures.log || status=1; \
	cat $(CROSS)/figures.log; \
	exit $$status

crossing-%:
	@mkdir -p $(CROSS)
	@rm -f $(CROSS)/$*.figures
	$(SIGNOFF) sim signoff/sram.toml $($*) -j $(JOBS) --out $(CROSS)/$* > $(CROSS)/$*.log 2>&1; \
	  status=$$?; \
	  cat $(CROSS)/$*.log; \
	  { echo "== $(SIGNOFF) sim signoff/sram.toml $($*) -j $(JOBS) --out $(CROSS)/$* (exit $$status)"; \
	    grep -E '^(row |$(firstword $($*)) )' $(CROSS)/$*.log; } > $(CROSS)/$*.figures; \
	  exit $$status

# ============================================================================
# Data retention voltage, run once outside CI
# ============================================================================

# The hold bench over the retention steps, one signoff call per corner into
# its own folder. Rows below V_RET miss, so signoff's exit status is ignored.
# tools/drv.py then reads every sample's figure, fails on any run or point
# that is missing, and chooses V_RET.
DRV_RUN      := build/drv
DRV_SUPPLIES := 1.00,0.95,0.90,0.85,0.80,0.75,0.70,0.65,0.60,0.55,0.50,0.45,0.40

.PHONY: drv

drv:
	rm -rf $(DRV_RUN)
	mkdir -p $(DRV_RUN)
	for corner in $(CORNERS); do \
	  /usr/bin/time -f "$$corner %U s user %S s system %e s wall" -o $(DRV_RUN)/$$corner.time \
	    $(SIGNOFF) sim signoff/sram.toml hold_snm --corner $$corner --at vdd=$(DRV_SUPPLIES) \
	      --at temp=-40,85 --samples 50 -j $(JOBS) --out $(DRV_RUN)/$$corner > $(DRV_RUN)/$$corner.log 2>&1; \
	  cat $(DRV_RUN)/$$corner.time; \
	done
	$(PYTHON) tools/drv.py --table $(DRV_RUN)/drv_table.rst --csv $(DRV_RUN)/drv.csv $(addprefix $(DRV_RUN)/,$(CORNERS))

# ============================================================================
# March C- pass on the transistor macro, run once outside CI
# ============================================================================

# The bist bench's own block runs give the model's parameters, the engine
# runs a pass of 8 words on the model to record the macro's inputs, the deck
# typed out from them runs at tt, and its strobed Q is replayed into the
# engine. /usr/bin/time gives the CPU of the transistor run, ngspice's
# own line its wall time.
BIST_RUN := build/bist_transistor

.PHONY: bist-transistor

bist-transistor: $(SLICE)
	rm -rf $(BIST_RUN)
	mkdir -p $(BIST_RUN)
	$(SIGNOFF) sim signoff/sram.toml bist --corner tt -j 1 --out $(BIST_RUN)/model
	$(PYTHON) tools/gen_bist_deck.py record --model $(BIST_RUN)/model --out $(BIST_RUN)
	/usr/bin/time -f "bist_transistor: signoff sim CPU %U s user, %S s system, %e s wall" \
	  $(SIGNOFF) sim signoff/sram.toml bist_transistor --corner tt -j 1 --out $(BIST_RUN)/deck
	$(PYTHON) tools/gen_bist_deck.py replay --run $(BIST_RUN)/deck --out $(BIST_RUN)

clean:
	rm -rf build
