PYTHON ?= python3
CELLS := anp_schmitt33_x1
BENCH_CELL := anp_schmitt33_x1

PLANS := $(CELLS:%=build/plan/%.json)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/views/lef/%.lef)

SOURCES := $(wildcard anpitch/*.py)
MACROS := $(wildcard klayout/*.rb)
SHARED_INPUTS := template/slice.toml rules/sg13g2_rules.toml

.PHONY: all views test bench clean
.DELETE_ON_ERROR:

all: $(LEFS)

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

# committed views
views: all
	cp build/views/lef/*.lef lef/
	@for file in build/views/lib/*.lib; do \
		if [ -e "$$file" ]; then mkdir -p lib && cp "$$file" lib/ && echo "cp $$file lib/"; fi; \
	done
	@for file in build/views/verilog/*.v; do \
		if [ -e "$$file" ]; then mkdir -p verilog && cp "$$file" verilog/ && echo "cp $$file verilog/"; fi; \
	done

# pytest exits 5 when it collects nothing, and make stops on that as on any failure
test: all
	$(PYTHON) -m pytest -q
	signoff run signoff/slices.toml

bench:
	@rm -f build/plan/$(BENCH_CELL).json build/gds/$(BENCH_CELL).gds
	@mkdir -p build/plan build/gds
	@start=$$(date +%s.%N) && \
	$(PYTHON) -m anpitch plan $(BENCH_CELL) && \
	$(PYTHON) -m anpitch draw $(BENCH_CELL) && \
	end=$$(date +%s.%N) && \
	$(PYTHON) -c 'import sys; print(f"bench plan+draw {sys.argv[1]}: {float(sys.argv[3]) - float(sys.argv[2]):.2f} s")' \
		$(BENCH_CELL) $$start $$end

clean:
	rm -rf build
