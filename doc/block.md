# Routed block

ixora_block proves that the row cells work in a real block. It is a registered 4-bit adder with a carry in, a parity tree over its nine inputs, and one structural instance of each row cell, all between the kit's D flip-flops. OpenROAD-flow-scripts places and routes it on the sky130hd platform, and `signoff run signoff/ixora.toml` holds the routed GDS to DRC and LVS in its routed check.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | clock of every register |
| a, b | input | 4 | addends, registered |
| cin | input | 1 | carry in, registered |
| sum | output | 4 | a + b + cin, registered |
| cout | output | 1 | carry out, registered |
| parity | output | 1 | XOR of a, b and cin, registered |
| mix | output | 1 | the chain of structural instances (inv, nand2, nor2, a21oi, gdif1, buf), registered |

## Building it

`make block` draws the cells, characterises them, removes build/block and runs the flow from `$FLOW_HOME` with the design configuration in block/ (RTL, config.mk and constraint.sdc). The project's LEF, Liberty (tt) and GDS come in through ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS, from build/hd and build/lib, so the block uses the cells as they are now drawn. The flow's results are in build/block/results/sky130hd/ixora_block/base, and nothing of the run is committed. After the flow, `make block` prints the flow's stage times, checks the final netlist with `python3 -m ixora.block_cells`, and times the block with OpenSTA (block/sta.tcl) into build/block/sta.txt.

DONT_USE_CELLS holds every kit cell that carries logic the library replaces: the AND-OR and OR-AND families, and, or, nand, nor, xor, xnor, inverters, clock inverters, muxes, majority and adder cells, tristate cells, latches, clock gates and the flip-flops with enables or scan muxes. The kit's buffers, clock buffers, delay buffers, tie, diode, tap, fill and decap cells and the plain D flip-flops stay usable, because repair_design, buffer_ports and clock-tree synthesis need buffers (design-review finding DR1). The floorplan is fixed at a 70 x 70 um die with a 50 x 50 um core, and OR_SEED is 1.

The flow's buffer removal would take out the structural ixora__buf_1, so block/keep_cells.tcl marks it dont_touch before the floorplan. global_connect skips a dont_touch instance, so block/connect_kept.tcl lifts the mark for the power grid step and keep_cells.tcl sets it again after it.

## Results

The figures are from `make block` on 2026-12-20 at commit 222f717, on 8 cores (build/block/sta.txt and the flow's reports).

| Cell | Instances |
|---|---|
| ixora__inv_1 | 14 |
| ixora__buf_1 | 1 |
| ixora__nand2_1 | 18 |
| ixora__nor2_1 | 17 |
| ixora__a21oi_1 | 9 |
| ixora__gdif1_1 | 9 |
| sky130_fd_sc_hd__dfxtp_1 | 16 |
| sky130_fd_sc_hd__clkbuf_4 | 3 |
| sky130_fd_sc_hd__clkbuf_8 | 1 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 (port buffers) | 16 |

The counts are those of the final netlist, which holds no tap, fill or decap cell. Synthesis mapped the adder and the parity tree onto the row cells alone, with gdif1 used wherever ABC found A | !B useful.

| Figure | Value |
|---|---|
| clock period | 5.0 ns |
| cell area | 856 um2 |
| utilisation of the core | 35 % |
| worst setup slack at tt | 2.929 ns |
| worst hold slack at tt | 0.534 ns |
| shortest period that OpenSTA reports | 1.55 ns |

The slack comes from OpenSTA (block/sta.tcl) with the kit's and the project's tt Liberty, the final netlist, the flow's SPEF and its final SDC, with clocks propagated. The worst setup path runs from a register through its port buffer to an output, so the 1 ns output delay of the constraints sets it, not the row cells. The shortest period is that of the register-to-register paths through the adder.

## What it does not cover

Only tt timing is reported, because the project has Liberty at tt and ss and the flow times one corner. signoff's routed check covers DRC and LVS of the block, not its timing, antennas or density. The registers are the kit's dfxtp_1 until the project's own flip-flop exists.
