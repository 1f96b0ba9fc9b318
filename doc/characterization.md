# Liberty and Verilog views of the row cells

The row cells have Liberty at two corners of the locked specification, tt and ss, and Verilog models whose specify delays come from the tt Liberty. You get them from `make lib`, which writes build/lib, and `make views` copies them into lib/ and verilog/, where they are committed. The Liberty files are named as the kit names its own.

| File | Corner | Process | Temperature | VDD |
|---|---|---|---|---|
| lib/ixora__tt_025C_1v80.lib | tt | tt | 25 C | 1.80 V |
| lib/ixora__ss_n40C_1v60.lib | ss | ss | -40 C | 1.60 V |

The other four locked corners (ss_hot, sf_cold, fs_cold and ff) have no Liberty. signoff's logic check and the GDI bench cover them on the transistors.

## How the cells are characterised

`make lib` runs `signoff extract` for the six row cells, so the netlist that is characterised is the one that signoff's own checks simulate (C-only extraction of the drawn layout). Each netlist is checked before any simulation: its subcircuit must have exactly the schematic's ports, every device must be one of the kit's 1.8 V MOSFETs, and every other line must be a capacitor. The characteriser (`python3 -m ixora.models.characterize`) then starts one ngspice process per cell and corner, with one thread, its own run folder under build/lib/work, and the kit's combined models and spinit. A control loop in that process runs every arc, side state and table point, and the standard output carries one result line per point. It prints one line per cell and corner as each finishes, and at the end the number of ngspice starts and the wall time.

The arcs and side states come from the cell's function in cells/library.toml. An input edge is an arc wherever toggling that input moves the output, and every state of the other inputs that lets it is simulated. The table value is that of the slowest side state at each point, so the tables hold for any state that the arc's (absent) `when` allows. Delay, slew and internal energy are each the greatest over the side states.

| Item | How it is made |
|---|---|
| table size and indices | 7 x 7, with the index values of the kit cell that each cell is compared with, at the same corner (input slew in ns, load in pF) |
| thresholds | read from the kit Liberty's header: delay at 50 %, slew from 20 % to 80 %, slew derate 1.0 |
| input edge | a straight ramp whose 20 % to 80 % time is the table's slew |
| start | the DC operating point of the arc's initial input state, with no lead-in |
| simulation window | sized from the previous point (one slew lower, or one load lower in the first row), and grown threefold up to three times when the output has not crossed its thresholds or settled within 2 % of its rail |
| internal energy | energy from VPWR over the window, less the static current of the start state up to the input's midpoint and of the final state after it, and less the charge that VPWR put on the load on a rising output |
| pin capacitance | charge into the input over its swing, at the fourth slew and the fourth load of the table, the greatest over side states, for the rising and the falling input |
| leakage | power from every source (VPWR and the inputs held high) at the operating point of each input state, and the mean of the states as the cell's figure |
| simulator options | those of `[spice]` in signoff/ixora.toml, so gmin is 1e-15 S in both |

A point whose output never crosses its thresholds within the last window stops the run. The characteriser then names the cell, corner, arc, side state, slew and load, and writes no Liberty at all. It also deletes any older Liberty of the same names before it starts, so a failed run never leaves a stale or partial file in build/lib.

gdif1's B is a diffusion input. It drives the source of the pass pMOS, so its capacitance is the charge into that source over its swing, which includes the unrestored node and the restorer's gates while A is 0. Its arcs use the same ramp as every gate input. Because every arc starts from the DC point, B rising finds N at its lowest level and gives the slower delay (design-review finding DR12).

## Verilog models

`python3 -m ixora.models.verilog` writes one model per cell from the tt Liberty. The model's function is the Liberty function, and each specify path gives the rise and fall delays of the tables at 0.1 ns input slew into the capacitance of four ixora__inv_1 inputs (10.10 fF at tt). The lookup refuses a slew or load outside the table's indices.

## Figures at the specify point

The table gives the figures of the Liberty files written by `make lib` on 2026-12-20 (commit 222f717), read at 0.1 ns input slew into four ixora__inv_1 inputs (10.10 fF at tt and 9.38 fF at ss). Delays are rise and fall of the output.

| Cell | Pin capacitance, tt (fF) | Arc delays, tt (ps) | Arc delays, ss (ps) | Leakage, mean of states, tt (pW) |
|---|---|---|---|---|
| ixora__inv_1 | A 2.53 | A 137.3 / 77.8 | A 222.4 / 93.5 | 1.46 |
| ixora__buf_1 | A 2.70 | A 147.8 / 139.1 | A 242.1 / 205.2 | 2.92 |
| ixora__nand2_1 | A 2.52, B 2.43 | A 140.6 / 105.0, B 149.8 / 105.3 | A 228.9 / 128.2, B 245.2 / 131.8 | 1.45 |
| ixora__nor2_1 | A 2.45, B 2.51 | A 247.6 / 83.8, B 232.4 / 79.1 | A 456.1 / 99.5, B 429.7 / 95.9 | 1.49 |
| ixora__a21oi_1 | A1 2.59, A2 2.37, B1 2.52 | A1 259.9 / 116.4, A2 278.5 / 116.2, B1 253.8 / 79.5 | A1 476.8 / 138.9, A2 513.1 / 141.9, B1 472.7 / 96.0 | 1.51 |
| ixora__gdif1_1 | A 2.96, B 6.54 | A 157.6 / 149.4, B 153.1 / 152.5 | A 255.6 / 197.3, B 249.3 / 185.8 | 1123 |

gdif1's leakage is dominated by one state. With A = 1 and B = 1 the lvt pass pMOS has its gate and source at VDD and its drain on the grounded N, and the cell leaks 4.48 nW at tt. The other three states leak between 0.22 and 5.6 pW. At ss (-40 C) the mean is 0.27 pW.

## What the views do not hold

The Liberty has no internal power on input pins for input edges that do not move the output, no conditional (`when`) timing arcs, and no output max_transition beyond the table's last slew. Only tt and ss are characterised. The comparison with the kit cells in area, delay, energy and pin access is a separate report.
