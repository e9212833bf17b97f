PYTHON ?= python3
CONFIG := signoff/slices.toml
CELLS := anp_schmitt33_x1 anp_down33_x1 anp_up12_x1 anp_keeper33 anp_up12dd_x1 anp_iso12_x1 anp_schmitt12_x1 \
	anp_pullup33 anp_pulldown33 anp_secprot
# cells with logic; the pull and protection cells have none, and no Liberty
TIMED_CELLS := anp_schmitt33_x1 anp_down33_x1 anp_up12_x1 anp_keeper33 anp_up12dd_x1 anp_iso12_x1 anp_schmitt12_x1
THRESHOLD_CELLS := anp_schmitt33_x1 anp_down33_x1 anp_schmitt12_x1
CONFIG_FILES := $(CONFIG) signoff/slices.limits.toml signoff/cells.toml
BENCH_CELL := anp_schmitt33_x1
KIT := $(PDK_ROOT)/ihp-sg13g2

# the Liberty corners are those of the sign-off configuration and the files it includes
CORNERS := $(shell $(PYTHON) -m anpitch corners $(CONFIG))
ifneq ($(.SHELLSTATUS),0)
$(error cannot read the corners of $(CONFIG))
endif

PLANS := $(CELLS:%=build/plan/%.json)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/views/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/views/lib/anp_slices_%.lib)
VERILOG := build/views/verilog/anp_slices.v
RULES_VIEW := build/views/rules/sg13g2_rules.toml
TEMPLATE_VIEW := build/views/template/slice.toml
WINDOWS_VIEW := build/views/benches/windows.toml

SOURCES := $(wildcard anpitch/*.py anpitch/*/*.py)
MACROS := $(wildcard klayout/*.rb)
SHARED_INPUTS := template/slice.toml rules/sg13g2_rules.toml
CELL_SOURCES := $(foreach cell,$(CELLS),$(wildcard cells/$(cell)/$(cell).*))

.PHONY: all layouts views qa test bench corners clean
.DELETE_ON_ERROR:

all: $(LEFS) $(EXTRACTED) $(LIBS) $(VERILOG) $(RULES_VIEW) $(TEMPLATE_VIEW) $(WINDOWS_VIEW)

# the cell folder shares its name with the files, so the stem is expanded twice
.SECONDEXPANSION:
$(PLANS): build/plan/%.json: cells/$$*/$$*.cdl cells/$$*/$$*.toml $(SHARED_INPUTS) $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m anpitch plan $*

$(LAYOUTS): build/gds/%.gds: build/plan/%.json $(SHARED_INPUTS) $(SOURCES) $(MACROS)
	@mkdir -p $(@D)
	$(PYTHON) -m anpitch draw $*

$(LEFS): build/views/lef/%.lef: build/gds/%.gds build/plan/%.json $(SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m anpitch lef $*

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl $(CONFIG_FILES)
	signoff extract $(CONFIG) $*

# one characterisation a corner, each running its ngspice jobs on every core
$(LIBS): build/views/lib/anp_slices_%.lib: $(TIMED_CELLS:%=build/extracted/%.spice) $(CELL_SOURCES) $(SHARED_INPUTS) $(SOURCES) $(CONFIG_FILES)
	$(PYTHON) -m anpitch characterise --corner $* $(TIMED_CELLS)

$(VERILOG): $(LIBS) $(CELL_SOURCES) $(SOURCES) $(CONFIG_FILES)
	$(PYTHON) -m anpitch verilog $(CELLS)

# typical thresholds, the centres of the windows that the other corners step through
$(WINDOWS_VIEW): $(THRESHOLD_CELLS:%=build/extracted/%.spice) $(CELL_SOURCES) $(SOURCES) $(CONFIG_FILES)
	$(PYTHON) -m anpitch thresholds --windows $(THRESHOLD_CELLS)

# kit readers, rebuilt beside the committed copies
$(RULES_VIEW): rules/read_kit_rules.py $(KIT)/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
	$(PYTHON) rules/read_kit_rules.py --out $@

$(TEMPLATE_VIEW): template/read_io_lef.py template/slice.toml $(KIT)/libs.ref/sg13g2_io/lef/sg13g2_io.lef
	$(PYTHON) template/read_io_lef.py --out $@

# committed views, copied only where they differ so that make does not rebuild the rest
views: all
	@mkdir -p lib verilog
	@for pair in $(foreach file,$(LEFS),$(file):lef/) $(foreach file,$(LIBS),$(file):lib/) \
			$(VERILOG):verilog/ $(RULES_VIEW):rules/ $(TEMPLATE_VIEW):template/ $(WINDOWS_VIEW):benches/; do \
		built=$${pair%%:*}; folder=$${pair#*:}; \
		cmp -s "$$built" "$$folder$$(basename $$built)" || { cp "$$built" "$$folder" && echo "cp $$built $$folder"; }; \
	done

# every cell planned and drawn, nothing more, as a fault's build needs it
layouts: $(LAYOUTS)

# template conventions of every drawn slice, which the kit's DRC does not know
qa: $(LAYOUTS)
	$(PYTHON) -m anpitch qa $(CELLS)

# pytest exits 5 when it collects nothing, and make stops on that as on any failure
test: all qa
	$(PYTHON) -m pytest -q
	signoff run signoff/slices.toml

bench: build/extracted/$(BENCH_CELL).spice
	@rm -f build/plan/$(BENCH_CELL).json build/gds/$(BENCH_CELL).gds
	@mkdir -p build/plan build/gds
	@start=$$(date +%s.%N) && \
	$(PYTHON) -m anpitch plan $(BENCH_CELL) && \
	$(PYTHON) -m anpitch draw $(BENCH_CELL) && \
	end=$$(date +%s.%N) && \
	$(PYTHON) -c 'import sys; print(f"bench plan+draw {sys.argv[1]}: {float(sys.argv[3]) - float(sys.argv[2]):.2f} s")' \
		$(BENCH_CELL) $$start $$end
	@$(PYTHON) -m anpitch characterise --out build/bench/lib $(BENCH_CELL)

# sign-off at every corner, reported even when it fails
corners: all
	signoff run signoff/slices_pvt.toml; status=$$?; \
	$(PYTHON) -m anpitch report signoff/slices_pvt.toml && exit $$status

clean:
	rm -rf build
