# ixora-shift build

PYTHON ?= python3
SIGNOFF ?= signoff
STICKS := $(wildcard cells/*.stick.toml)
CELLS := $(patsubst cells/%.stick.toml,%,$(STICKS))

SETUP_STAMP := build/setup.stamp

.PHONY: all setup cells views bench test signoff check clean

# run a recipe and print its wall time
define timed
	@start=$$(date +%s.%N); $(2); status=$$?; \
	awk -v a=$$start -v b=$$(date +%s.%N) -v s="$(1)" 'BEGIN { printf "stage %s: %.1f s\n", s, b - a }'; \
	exit $$status
endef

all: cells

# install gdstk and pytest from the registry once per pyproject.toml
setup: $(SETUP_STAMP)

$(SETUP_STAMP): pyproject.toml
	$(call timed,setup,$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]")
	@mkdir -p $(dir $@) && touch $@

cells: $(SETUP_STAMP) $(STICKS) ixora/*.py rules/sky130.tsv templates/hd.toml
	$(call timed,cells,$(PYTHON) -m ixora.draw $(STICKS) --template templates/hd.toml --rules rules/sky130.tsv --out build/hd)

# refresh the committed LEF from a fresh drawing
views: cells
	cp $(patsubst %,build/hd/lef/%.lef,$(CELLS)) lef/

# GDI bench on the extracted gdif1, every corner
bench: cells
	$(SIGNOFF) extract signoff/ixora.toml ixora__gdif1_1 --to build/bench/extracted --out build/bench/extract
	$(PYTHON) benches/gdi_bench.py --netlists build/bench/extracted --out build/bench/gdi_bench_extracted.md

test: $(SETUP_STAMP)
	$(call timed,pytest,$(PYTHON) -m pytest -q -rxs tests)

signoff: cells
	$(call timed,signoff,$(SIGNOFF) run signoff/ixora.toml)

check: cells test signoff

clean:
	rm -rf build
