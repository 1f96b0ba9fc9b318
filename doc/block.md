# Routed block

ixora_block proves that the row cells work in a real block. It is a registered 4-bit adder with a carry in, a parity tree over its nine inputs, and one structural instance of each row cell, all between registers of the library's own flip-flop, ixora__dfxtp_1. OpenROAD-flow-scripts places and routes it on the sky130hd platform, and `signoff run signoff/ixora.toml` holds the routed GDS to DRC and LVS in its routed check.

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

`make block` draws the cells, characterises them, removes build/block and runs the flow from `$FLOW_HOME` with the design configuration in block/ (RTL, config.mk and constraint.sdc). The project's LEF, Liberty (tt) and GDS come in through ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS, from build/hd and build/lib, so the block uses the cells as they are now drawn. The flow's results are in build/block/results/sky130hd/ixora_block/base, and nothing of the run is committed. After the flow, `make block` prints the flow's stage times, checks the final netlist with `ixora.block_cells` (run by the Python of build/venv), and times the block with OpenSTA (block/sta.tcl) into build/block/sta.txt. The timing report lists the worst setup and hold paths, every register-to-register endpoint with its slack, and the worst register-to-register path.

DONT_USE_CELLS holds every kit cell that carries logic or state the library replaces: the AND-OR and OR-AND families, and, or, nand, nor, xor, xnor, inverters, clock inverters, muxes, majority and adder cells, tristate cells, latches, clock gates and every flip-flop (the patterns df\*, edfx\*, sedfx\* and sdf\*, and dlr\* and dlx\* for the latches). The kit's buffers, clock buffers, delay buffers, tie, diode, tap, fill and decap cells stay usable, because repair_design, buffer_ports and clock-tree synthesis need buffers (design-review finding DR1). Synthesis therefore maps every register onto ixora__dfxtp_1, and `make block` counts them: `ixora.block_cells` fails unless the final netlist holds exactly one ixora__dfxtp_1 for each of the RTL's 16 register bits, and it refuses every kit flip-flop and latch as a kit logic cell (design-review finding DR17).

The library has no flip-flop with a set, a reset, an enable or a scan input, so a design that needs one cannot be mapped with this list. The block's registers have none.

The floorplan is fixed at a 70 x 70 um die with a 50 x 50 um core, and OR_SEED is 1.

The flow's buffer removal would take out the structural ixora__buf_1, so block/keep_cells.tcl marks it dont_touch before the floorplan. global_connect skips a dont_touch instance, so block/connect_kept.tcl lifts the mark for the power grid step and keep_cells.tcl sets it again after it.

## Results

The figures are from `make block` on 2026-12-21 at commit 065bbaf, on 8 cores (the flow's NUM_CORES), from build/block/sta.txt, the final netlist and the flow's reports.

| Cell | Instances |
|---|---|
| ixora__dfxtp_1 | 16 |
| ixora__inv_1 | 15 |
| ixora__buf_1 | 1 |
| ixora__nand2_1 | 18 |
| ixora__nor2_1 | 17 |
| ixora__a21oi_1 | 9 |
| ixora__gdif1_1 | 9 |
| sky130_fd_sc_hd__clkbuf_4 | 3 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 (port buffers) | 16 |

The counts are those of the final netlist (6_final.v), which holds no tap, fill or decap cell, because the flow writes it without physical-only cells. The placed design also holds 30 sky130_fd_sc_hd__tapvpwrvgnd_1, counted in 6_final.def and reported by the flow's tap cell step. Synthesis mapped the adder and the parity tree onto the row cells alone, with gdif1 used wherever ABC found A | !B useful, and every register onto ixora__dfxtp_1.

| Figure | Value |
|---|---|
| clock period | 5.0 ns |
| cell area of the final netlist, without taps | 888.4 um2 |
| cell area with the 30 tap cells | 925.9 um2 |
| utilisation of the core, taps included | 38 % |
| worst setup slack at tt | 2.875 ns |
| worst hold slack at tt | 0.636 ns |
| shortest period that OpenSTA reports | 1.68 ns |

The cell area without taps is the sum over the 104 instances of 6_final.v of the SIZE of each cell's LEF, from build/hd/lef for the row cells and from the platform's sky130_fd_sc_hd_merged.lef for the kit cells. The row cells take 705.7 um2 of it, of which the 16 flip-flops take 400.4 um2. Each tap cell is 0.46 x 2.72 um (1.2512 um2), so the 30 taps add 37.5 um2. The sum with them is the design area that the flow's final report gives (926 um2).

The slack comes from OpenSTA (block/sta.tcl) with the kit's and the project's tt Liberty, the final netlist, the flow's SPEF and its final SDC, with clocks propagated. The worst setup path runs from the mix register through its port buffer to an output, so the 1 ns output delay of the constraints sets it, not the row cells. The worst hold path runs from a_q[3] through an inverter and an a21oi into cout, against the flip-flop's hold of -37 ps from its Liberty.

The shortest period comes from the parity tree, not from the adder. The worst register-to-register path runs from b_q[1] to the parity register through eight row cells (three gdif1, three nand2 and two nor2), after a clock-to-Q of 552 ps. The reported period is 5.0 ns less that path's slack in the table below.

| Register-to-register endpoint | Setup slack at 5.0 ns |
|---|---|
| parity | 3.318 ns |
| sum[3] | 3.430 ns |
| cout | 3.499 ns |
| sum[2] | 3.580 ns |
| sum[1] | 3.758 ns |
| mix | 3.901 ns |

## What it does not cover

Only tt timing is reported, because the project has Liberty at tt and ss and the flow times one corner. signoff's routed check covers DRC and LVS of the block, not its timing, antennas or density.
