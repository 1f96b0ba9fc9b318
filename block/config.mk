# ixora_block on sky130hd with the ixora row cells
# IXORA_ROOT is the project's root, given by the project's Makefile.

export DESIGN_NAME = ixora_block
export DESIGN_NICKNAME = ixora_block
export PLATFORM = sky130hd

export VERILOG_FILES = $(IXORA_ROOT)/block/ixora_block.v
export SDC_FILE = $(IXORA_ROOT)/block/constraint.sdc

# the row cells as now drawn and characterised
export ADDITIONAL_LEFS = $(sort $(wildcard $(IXORA_ROOT)/build/hd/lef/*.lef))
export ADDITIONAL_LIBS = $(IXORA_ROOT)/build/lib/ixora__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(sort $(wildcard $(IXORA_ROOT)/build/hd/gds/*.gds))

# Keep every kit cell that holds logic or state out of the block, so that synthesis maps onto the row
# cells and every register onto ixora__dfxtp_1. Buffers, clock buffers, delay buffers, ties, diodes,
# taps, fills and decaps stay usable, because repair_design, buffer_ports and clock-tree synthesis need
# buffers.
export DONT_USE_CELLS = \
    sky130_fd_sc_hd__a2* sky130_fd_sc_hd__a3* sky130_fd_sc_hd__a4* sky130_fd_sc_hd__and* \
    sky130_fd_sc_hd__o2* sky130_fd_sc_hd__o3* sky130_fd_sc_hd__o4* sky130_fd_sc_hd__or* \
    sky130_fd_sc_hd__nand* sky130_fd_sc_hd__nor* sky130_fd_sc_hd__xor* sky130_fd_sc_hd__xnor* \
    sky130_fd_sc_hd__inv_* sky130_fd_sc_hd__clkinv* sky130_fd_sc_hd__bufinv* \
    sky130_fd_sc_hd__mux* sky130_fd_sc_hd__maj3* sky130_fd_sc_hd__fa_* sky130_fd_sc_hd__fah* \
    sky130_fd_sc_hd__ha_* sky130_fd_sc_hd__ebufn* sky130_fd_sc_hd__einv* \
    sky130_fd_sc_hd__dlclkp* sky130_fd_sc_hd__sdlclkp* sky130_fd_sc_hd__dlr* sky130_fd_sc_hd__dlx* \
    sky130_fd_sc_hd__df* sky130_fd_sc_hd__edfx* sky130_fd_sc_hd__sedfx* sky130_fd_sc_hd__sdf* \
    sky130_fd_sc_hd__macro_sparecell*

# no kit adder cells
export ADDER_MAP_FILE :=

# a small fixed floorplan, wide enough for the met4 and met5 straps
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.45

# fixed seed, so that two runs give the same result
export OR_SEED = 1

# keep the structural buffer through buffer removal, but let the power grid connect it
export PRE_FLOORPLAN_TCL = $(IXORA_ROOT)/block/keep_cells.tcl
export PRE_PDN_TCL = $(IXORA_ROOT)/block/connect_kept.tcl
export POST_PDN_TCL = $(IXORA_ROOT)/block/keep_cells.tcl
