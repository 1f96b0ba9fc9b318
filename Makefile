# ixora-shift build

# every recipe runs Python from this tree's own virtual environment
BASE_PYTHON ?= python3
VENV := $(CURDIR)/build/venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
STICKS := $(wildcard cells/*.stick.toml)
CELLS := $(patsubst cells/%.stick.toml,%,$(STICKS))

SETUP_STAMP := build/setup.stamp

.PHONY: all setup cells slice slice-lib slice-bench lib block report views bench test signoff signoff-row signoff-dp10 check clean

# run a recipe and print its wall time
define timed
	@start=$$(date +%s.%N); $(2); status=$$?; \
	awk -v a=$$start -v b=$$(date +%s.%N) -v s="$(1)" 'BEGIN { printf "stage %s: %.1f s\n", s, b - a }'; \
	exit $$status
endef

all: cells

# install the package with gdstk and pytest into build/venv once per pyproject.toml
setup: $(SETUP_STAMP)

$(VENV)/pyvenv.cfg:
	$(BASE_PYTHON) -m venv $(VENV)

$(SETUP_STAMP): pyproject.toml $(VENV)/pyvenv.cfg
	$(call timed,setup,$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e ".[test]")
	@mkdir -p $(dir $@) && touch $@

cells: $(SETUP_STAMP) $(STICKS) ixora/layout/*.py rules/sky130.tsv templates/hd.toml
	$(call timed,cells,$(PYTHON) -m ixora.layout.draw $(STICKS) --template templates/hd.toml --rules rules/sky130.tsv --out build/hd)

# the row cells that the slice uses, retargeted onto dp10, and the dp10 test array that puts each
# beside and across the rails from each other
SLICE_CELLS := ixora__inv_1 ixora__nand2_1 ixora__nor2_1 ixora__a21oi_1 ixora__gdif1_1

SLICE_STICKS := $(SLICE_CELLS:%=cells/%.stick.toml)

# Draw only the row cells that the slice uses, so that a rule-table fault planted for the slice is judged
# on them alone.
slice: $(SETUP_STAMP) $(SLICE_STICKS) ixora/layout/*.py rules/sky130.tsv templates/hd.toml templates/dp10.toml
	$(call timed,slice,$(PYTHON) -m ixora.layout.draw $(SLICE_STICKS) --template templates/hd.toml --rules rules/sky130.tsv \
	  --out build/hd \
	  && $(PYTHON) -m ixora.layout.retarget $(SLICE_CELLS:%=build/hd/gds/%.gds) \
	  --schematic $(SLICE_CELLS:%=cells/%.spice) --template templates/dp10.toml --rules rules/sky130.tsv --out build/dp10 \
	  && $(PYTHON) -m ixora.layout.tile build/dp10/array/plan.toml --test-array $(SLICE_CELLS:ixora__%=ixora_dp10__%) \
	     --template templates/dp10.toml --cells build/dp10 --out build/dp10/array)

# Liberty of the extracted slice cells at tt and ss, and Verilog models from the tt Liberty
slice-lib: slice cells/library.toml
	$(call timed,slice-lib,$(PYTHON) -m ixora.models.characterize --config signoff/ixora_dp10.toml --prefix ixora_dp10__ \
	  --target "make slice-lib" --out build/dp10/lib \
	  && $(PYTHON) -m ixora.models.verilog build/dp10/lib/ixora_dp10__tt_025C_1v80.lib --load-cell ixora_dp10__inv_1 \
	     --target "make slice-lib" --out build/dp10/lib/verilog)

# the GDI bench deck for the slice's gdif1, written from the row cell's deck
slice-bench: slice
	$(PYTHON) benches/gdi_bench.py --write-deck build/dp10/bench/gdi_bench.sp \
	  --cell ixora_dp10__gdif1_1 --schematic build/dp10/spice/ixora_dp10__gdif1_1.spice

# Liberty at tt and ss from the extracted cells, and Verilog models from the tt Liberty
LIB_CELLS := ixora__inv_1 ixora__buf_1 ixora__nand2_1 ixora__nor2_1 ixora__a21oi_1 ixora__gdif1_1 ixora__dfxtp_1

lib: cells cells/library.toml
	$(call timed,lib,$(PYTHON) -m ixora.models.characterize --config signoff/ixora.toml --cells cells/library.toml \
	  --only $(LIB_CELLS) --out build/lib \
	  && $(PYTHON) -m ixora.models.verilog build/lib/ixora__tt_025C_1v80.lib --out build/lib/verilog)

# routed block from OpenROAD-flow-scripts on sky130hd, in build/block
FLOW_HOME ?= /opt/orfs/flow
BLOCK_FLOW = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
  DESIGN_CONFIG=$(CURDIR)/block/config.mk IXORA_ROOT=$(CURDIR) WORK_HOME=$(CURDIR)/build/block

# the flow does not track the cells' views, so every build starts afresh
block: cells lib
	rm -rf build/block
	$(call timed,block,$(BLOCK_FLOW))
	$(BLOCK_FLOW) elapsed
	$(PYTHON) -m ixora.block_cells build/block/results/sky130hd/ixora_block/base/6_final.v --cells cells/library.toml --registers 16
	IXORA_ROOT=$(CURDIR) sta -exit block/sta.tcl > build/block/sta.txt
	@grep -E "^worst slack|period_min" build/block/sta.txt

# comparison with the kit's cells at tt and ss, and of the slice cells with their row cells, into doc/results.md
# The slice cells are drawn and characterised by a make slice-lib whose output is kept, so that the
# retargeter's printed widths, bounds and times come from the run that drew the cells measured.
report: cells lib
	@mkdir -p build/report && rm -f build/report/slice.log build/report/slice.status
	{ $(MAKE) --no-print-directory slice-lib; echo $$? > build/report/slice.status; } 2>&1 | tee build/report/slice.log; \
	  exit $$(cat build/report/slice.status 2>/dev/null || echo 1)
	$(call timed,report,$(PYTHON) -m ixora.report --config signoff/ixora.toml --liberty build/lib \
	  --slice-config signoff/ixora_dp10.toml --slice-log build/report/slice.log --slice-lef build/dp10/lef \
	  --slice-liberty build/dp10/lib --out build/report --doc doc/results.md)

# refresh the committed LEF, Liberty and Verilog from a fresh build
views: cells lib slice slice-lib
	cp $(patsubst %,build/hd/lef/%.lef,$(CELLS)) lef/
	cp build/dp10/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/lib/verilog/*.v verilog/
	cp build/dp10/lib/*.lib lib/
	cp build/dp10/lib/verilog/*.v verilog/

# GDI bench on the extracted gdif1, every corner
bench: cells
	$(SIGNOFF) extract signoff/ixora.toml ixora__gdif1_1 --to build/bench/extracted --out build/bench/extract
	$(PYTHON) benches/gdi_bench.py --netlists build/bench/extracted --out build/bench/gdi_bench_extracted.md

# flip-flop bench on the schematic of ixora__dfxtp_1, every corner, three at once
.PHONY: dff-bench
dff-bench: $(SETUP_STAMP)
	$(call timed,dff-bench,$(PYTHON) benches/dff_bench.py -j 3 --work build/dff_bench/runs --out build/dff_bench/dff_bench.md)

test: $(SETUP_STAMP)
	$(call timed,pytest,$(PYTHON) -m pytest -q -rxs tests)

# both configurations, each whole
signoff: signoff-row signoff-dp10

signoff-row: cells lib block
	$(call timed,signoff,$(SIGNOFF) run signoff/ixora.toml)

signoff-dp10: slice slice-lib slice-bench
	$(call timed,signoff dp10,$(SIGNOFF) run signoff/ixora_dp10.toml)

check: cells lib block slice slice-lib slice-bench signoff test

clean:
	rm -rf build
