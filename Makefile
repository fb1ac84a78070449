PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.stamp
SIZES := sizes/default.json
SIZES_6T := sizes/sram6t.json
CONFIGS := signoff/hard11t.toml

export PDK_ROOT ?= /opt/pdk

KIT_SOURCES := virsel/__init__.py virsel/kit.py virsel/sizes.py
NETLIST_SOURCES := $(KIT_SOURCES) virsel/netlist.py virsel/templates/cell.spice.j2
LAYOUT_SOURCES := $(KIT_SOURCES) virsel/prims.py
BENCH_SOURCES := $(SIZES) $(SIZES_6T) virsel/benches.py virsel/refreshbench.py virsel/strike.py virsel/strike6t.py virsel/netlist.py virsel/kit.py virsel/sizes.py $(wildcard virsel/templates/*.j2)

.PHONY: all schematic schematic-check benches benches-check klvs datasheet test signoff clean
.DELETE_ON_ERROR:

all: build/hard11t.gds build/sram6t.gds build/refresh_gen.gds build/hard11t.spice build/sram6t.spice build/refresh_gen.spice schematic-check benches-check

# virtual environment
$(STAMP): pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -e '.[test]'
	touch $@

# layouts
build/hard11t.gds: $(STAMP) $(SIZES) $(LAYOUT_SOURCES) virsel/cells/hard11t.py
	@mkdir -p $(@D)
	$(PY) -m virsel.cells.hard11t --sizes $(SIZES) --out $@

build/refresh_gen.gds: $(STAMP) sizes/refresh_gen.json virsel/refresh_gen.py $(LAYOUT_SOURCES) virsel/cells/refresh_gen.py
	@mkdir -p $(@D)
	$(PY) -m virsel.cells.refresh_gen --sizes sizes/refresh_gen.json --out $@

build/sram6t.gds: $(STAMP) $(SIZES_6T) $(LAYOUT_SOURCES) virsel/cells/sram6t.py
	@mkdir -p $(@D)
	$(PY) -m virsel.cells.sram6t --sizes $(SIZES_6T) --out $@

# netlists
build/hard11t.spice: $(STAMP) $(SIZES) $(NETLIST_SOURCES)
	@mkdir -p $(@D)
	$(PY) -m virsel.netlist --cell hard11t --sizes $(SIZES) --out $@

build/sram6t.spice: $(STAMP) $(SIZES_6T) $(NETLIST_SOURCES)
	@mkdir -p $(@D)
	$(PY) -m virsel.netlist --cell sram6t --sizes $(SIZES_6T) --out $@

build/refresh_gen.spice: $(STAMP) sizes/refresh_gen.json virsel/refresh_gen.py $(KIT_SOURCES)
	@mkdir -p $(@D)
	$(PY) -m virsel.refresh_gen --sizes sizes/refresh_gen.json --out $@

schematic-check: build/hard11t.spice build/sram6t.spice build/refresh_gen.spice
	@for cell in hard11t sram6t refresh_gen; do \
	  cmp -s build/$$cell.spice signoff/$$cell.spice || { \
	    echo "make: signoff/$$cell.spice is missing or differs from the netlist rendered from its sizes." >&2; \
	    echo "make: run 'make schematic' to rewrite it, then commit it." >&2; \
	    exit 1; }; \
	done

schematic: $(STAMP)
	$(PY) -m virsel.netlist --cell hard11t --sizes $(SIZES) --out signoff/hard11t.spice
	$(PY) -m virsel.netlist --cell sram6t --sizes $(SIZES_6T) --out signoff/sram6t.spice
	$(PY) -m virsel.refresh_gen --sizes sizes/refresh_gen.json --out signoff/refresh_gen.spice

# benches: every deck that virsel.benches renders, and no other, is committed
build/benches/.stamp: $(STAMP) $(BENCH_SOURCES)
	rm -rf $(@D)
	@mkdir -p $(@D)
	$(PY) -m virsel.benches --out $(@D)
	touch $@

benches-check: build/benches/.stamp
	@for deck in build/benches/*.sp benches/*.sp; do \
	  name=$$(basename $$deck); \
	  cmp -s build/benches/$$name benches/$$name || { \
	    echo "make: benches/$$name is missing, left over or differs from the deck rendered by virsel.benches." >&2; \
	    echo "make: run 'make benches' to rewrite the decks, then commit them." >&2; \
	    exit 1; }; \
	done

benches: $(STAMP)
	rm -f benches/*.sp
	$(PY) -m virsel.benches --out benches

# kit LVS
klvs: $(STAMP) build/hard11t.gds build/sram6t.gds
	$(PY) -m virsel.klvs --all

# datasheet from the last sign-off run
datasheet: $(STAMP)
	$(PY) -m virsel.datasheet --report build/signoff/hard11t --out doc/datasheet.rst

# tests
# one pytest worker for each core this make may use; tests that share the strike bench's tt run stay on one worker
test: $(STAMP)
	@$(PY) -m pytest -q -n $$(nproc) --dist loadgroup tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "make: pytest collected no tests" >&2; fi; \
	exit $$status

# sign-off
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=$$?; \
	done; exit $$status

clean:
	rm -rf build
