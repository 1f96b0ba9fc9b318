# Liberty and Verilog views of the row cells

The row cells have Liberty at two corners of the locked specification, tt and ss, and Verilog models whose specify delays come from the tt Liberty. You get them from `make lib`, which writes build/lib, and `make views` copies them into lib/ and verilog/, where they are committed. The Liberty files are named as the kit names its own.

| File | Corner | Process | Temperature | VDD |
|---|---|---|---|---|
| lib/ixora__tt_025C_1v80.lib | tt | tt | 25 C | 1.80 V |
| lib/ixora__ss_n40C_1v60.lib | ss | ss | -40 C | 1.60 V |

The other four locked corners (ss_hot, sf_cold, fs_cold and ff) have no Liberty. signoff's logic check and the GDI bench cover them on the transistors.

## How the cells are characterised

`make lib` runs `signoff extract` for the six row cells, so the netlist that is characterised is the one that signoff's own checks simulate (C-only extraction of the drawn layout). Each netlist is checked before any simulation: its subcircuit must have exactly the schematic's ports, every device must be one of the kit's 1.8 V MOSFETs, and every other line must be a capacitor. The characteriser (`python3 -m ixora.characterize`) then starts one ngspice process per cell and corner, with one thread, its own run folder under build/lib/work, and the kit's combined models and spinit. A control loop in that process runs every arc, side state and table point, and the standard output carries one result line per point. It prints one line per cell and corner as each finishes, and at the end the number of ngspice starts and the wall time.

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

`python3 -m ixora.verilog` writes one model per cell from the tt Liberty. The model's function is the Liberty function, and each specify path gives the rise and fall delays of the tables at 0.1 ns input slew into the capacitance of four ixora__inv_1 inputs (9.62 fF at tt). The lookup refuses a slew or load outside the table's indices.

## Figures at the specify point

The table gives the figures of the Liberty files written by `make lib` on 2026-12-20 (commit dd768c1), read at 0.1 ns input slew into four ixora__inv_1 inputs (9.62 fF at tt and 8.91 fF at ss). Delays are rise and fall of the output.

| Cell | Pin capacitance, tt (fF) | Arc delays, tt (ps) | Arc delays, ss (ps) | Leakage, mean of states, tt (pW) |
|---|---|---|---|---|
| ixora__inv_1 | A 2.41 | A 133.7 / 76.2 | A 215.5 / 91.4 | 1.46 |
| ixora__buf_1 | A 2.58 | A 143.8 / 136.9 | A 234.7 / 201.8 | 2.92 |
| ixora__nand2_1 | A 2.47, B 2.38 | A 136.9 / 102.3, B 146.0 / 102.5 | A 221.6 / 124.5, B 238.0 / 128.1 | 1.45 |
| ixora__nor2_1 | A 2.39, B 2.46 | A 239.8 / 82.0, B 224.6 / 77.2 | A 440.0 / 97.4, B 413.6 / 93.7 | 1.49 |
| ixora__a21oi_1 | A1 2.40, A2 2.34, B1 2.46 | A1 250.7 / 113.0, A2 270.6 / 113.4, B1 245.6 / 77.6 | A1 457.6 / 134.5, A2 496.9 / 138.3, B1 455.6 / 93.8 | 1.51 |
| ixora__gdif1_1 | A 2.90, B 6.49 | A 153.9 / 147.4, B 149.8 / 150.5 | A 248.6 / 194.5, B 242.3 / 183.0 | 1123 |

gdif1's leakage is dominated by one state. With A = 1 and B = 1 the lvt pass pMOS has its gate and source at VDD and its drain on the grounded N, and the cell leaks 4.48 nW at tt. The other three states leak between 0.22 and 5.6 pW. At ss (-40 C) the mean is 0.27 pW.

## What the views do not hold

The Liberty has no internal power on input pins for input edges that do not move the output, no conditional (`when`) timing arcs, and no output max_transition beyond the table's last slew. Only tt and ss are characterised. The comparison with the kit cells in area, delay, energy and pin access is a separate report.
