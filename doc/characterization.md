# Liberty and Verilog views of the row and slice cells

The row cells and the dp10 slice cells have Liberty at two corners of the locked specification, tt and ss, and Verilog models whose specify delays come from the tt Liberty of their own library. `make lib` writes the row library into build/lib and `make slice-lib` writes the slice library into build/dp10/lib, each with its models in a verilog folder beside it. `make views` copies them into lib/ and verilog/, where they are committed. The Liberty files are named as the kit names its own.

| File | Cells | Corner | Process | Temperature | VDD |
|---|---|---|---|---|---|
| lib/ixora__tt_025C_1v80.lib | row | tt | tt | 25 C | 1.80 V |
| lib/ixora__ss_n40C_1v60.lib | row | ss | ss | -40 C | 1.60 V |
| lib/ixora_dp10__tt_025C_1v80.lib | slice | tt | tt | 25 C | 1.80 V |
| lib/ixora_dp10__ss_n40C_1v60.lib | slice | ss | ss | -40 C | 1.60 V |

The other four locked corners (ss_hot, sf_cold, fs_cold and ff) have no Liberty. signoff's logic check and the GDI bench cover them on the transistors, in both configurations.

## How the cells are characterised

The characteriser (`python3 -m ixora.models.characterize`) takes its cells, their schematics and their LEF from the `[library]` of a sign-off configuration, which is signoff/ixora.toml for the row cells and signoff/ixora_dp10.toml for the slice cells. It runs `signoff extract` on that configuration, so the netlist that is characterised is the one that signoff's own checks simulate (C-only extraction of the drawn layout). Each netlist is checked before any simulation: its subcircuit must have exactly the schematic's ports, every device must be one of the kit's 1.8 V MOSFETs, and every other line must be a capacitor. The characteriser then starts one ngspice process per cell and corner, with one thread, its own run folder under the out folder's work/, and the kit's combined models and spinit. A control loop in that process runs every arc, side state and table point, and the standard output carries one result line per point. It prints one line per cell and corner as each finishes, and at the end the number of ngspice starts and the wall time.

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
| area | the SIZE of the cell's LEF in lef/, the committed view |
| simulator options | those of `[spice]` in the configuration, so gmin is 1e-15 S in both |

A point whose output never crosses its thresholds within the last window stops the run. The characteriser then names the cell, corner, arc, side state, slew and load, and writes no Liberty at all. It also deletes any older Liberty of the same names before it reads the cells, so a failed run never leaves a stale or partial file in the out folder.

gdif1's B is a diffusion input. It drives the source of the pass pMOS, so its capacitance is the charge into that source over its swing, which includes the unrestored node and the restorer's gates while A is 0. Its arcs use the same ramp as every gate input. Because every arc starts from the DC point, B rising finds N at its lowest level and gives the slower delay (design-review finding DR12).

## Slice cells

A slice cell takes its function, its kit cell and its pin names from the row cell of the same name under the prefix ixora__ in cells/library.toml (ixora_dp10__nand2_1 from ixora__nand2_1), so its tables have the indices of the kit cell that its row cell is compared with. `make slice-lib` passes `--prefix ixora_dp10__`, which also names the library, and `--config signoff/ixora_dp10.toml`, whose `[library]` names the five slice cells, their schematics in build/dp10/spice (written by `make slice`) and their LEF in lef/.

The tap strips tie a slice cell's bulks to its rails inside the cell, so its schematic and its extracted netlist have no VNB or VPB port. The characteriser takes each cell's supplies from its schematic and drives only the ports that the cell has. In the Liberty a slice cell has the pg_pins VGND and VPWR alone, with no related_bias_pin, and the slice library maps only VPWR and VGND to a voltage. Every cell must have VGND and VPWR.

The run stops before any simulation, and leaves no Liberty of the library's names, for a cell that has no row cell in cells/library.toml, no schematic or no LEF. A configuration in which a `[[cell]]` sets its own schematic or LEF is refused, because the characteriser reads only the patterns of `[library]`.

## Verilog models

`python3 -m ixora.models.verilog` writes one model per cell from the tt Liberty of its library. The model's function is the Liberty function, and each specify path gives the rise and fall delays of the tables at 0.1 ns input slew into the capacitance of four inv_1 inputs of the same library. That load is 10.10 fF at tt for the row cells (ixora__inv_1) and 9.87 fF for the slice cells (ixora_dp10__inv_1, through `--load-cell`). The lookup refuses a slew or load outside the table's indices.

## Figures at the specify point

The tables give the figures of the committed Liberty files, read at 0.1 ns input slew into four inv_1 inputs of the same library. Delays are rise and fall of the output.

The row cells' figures are from `make lib` on 2026-12-20 (commit 222f717), into four ixora__inv_1 inputs (10.10 fF at tt and 9.38 fF at ss).

| Cell | Pin capacitance, tt (fF) | Arc delays, tt (ps) | Arc delays, ss (ps) | Leakage, mean of states, tt (pW) |
|---|---|---|---|---|
| ixora__inv_1 | A 2.53 | A 137.3 / 77.8 | A 222.4 / 93.5 | 1.46 |
| ixora__buf_1 | A 2.70 | A 147.8 / 139.1 | A 242.1 / 205.2 | 2.92 |
| ixora__nand2_1 | A 2.52, B 2.43 | A 140.6 / 105.0, B 149.8 / 105.3 | A 228.9 / 128.2, B 245.2 / 131.8 | 1.45 |
| ixora__nor2_1 | A 2.45, B 2.51 | A 247.6 / 83.8, B 232.4 / 79.1 | A 456.1 / 99.5, B 429.7 / 95.9 | 1.49 |
| ixora__a21oi_1 | A1 2.59, A2 2.37, B1 2.52 | A1 259.9 / 116.4, A2 278.5 / 116.2, B1 253.8 / 79.5 | A1 476.8 / 138.9, A2 513.1 / 141.9, B1 472.7 / 96.0 | 1.51 |
| ixora__gdif1_1 | A 2.96, B 6.54 | A 157.6 / 149.4, B 153.1 / 152.5 | A 255.6 / 197.3, B 249.3 / 185.8 | 1123 |

The slice cells' figures are from `make views` on 2026-12-20 at commit ff2801d, which ran `make slice-lib`, into four ixora_dp10__inv_1 inputs (9.87 fF at tt and 9.15 fF at ss).

| Cell | Pin capacitance, tt (fF) | Arc delays, tt (ps) | Arc delays, ss (ps) | Leakage, mean of states, tt (pW) |
|---|---|---|---|---|
| ixora_dp10__inv_1 | A 2.47 | A 135.9 / 77.2 | A 219.8 / 92.7 | 1.46 |
| ixora_dp10__nand2_1 | A 2.62, B 2.43 | A 139.6 / 104.3, B 148.2 / 104.1 | A 226.9 / 127.3, B 242.3 / 130.3 | 1.45 |
| ixora_dp10__nor2_1 | A 2.52, B 2.53 | A 245.1 / 83.2, B 229.7 / 78.4 | A 451.0 / 98.9, B 424.1 / 95.1 | 1.49 |
| ixora_dp10__a21oi_1 | A1 2.70, A2 2.42, B1 2.50 | A1 259.0 / 115.9, A2 278.3 / 116.1, B1 252.5 / 79.0 | A1 475.0 / 138.4, A2 512.7 / 141.8, B1 470.3 / 95.4 | 1.51 |
| ixora_dp10__gdif1_1 | A 3.01, B 6.57 | A 156.1 / 148.7, B 151.7 / 151.6 | A 252.9 / 196.3, B 246.4 / 184.5 | 1123 |

Every slice cell has the transistors of its row cell, and its pin capacitances lie within 5 % and its delays within 2 % of its row cell's. Part of the difference in delay is the smaller specify load.

gdif1's leakage is dominated by one state. With A = 1 and B = 1 the lvt pass pMOS has its gate and source at VDD and its drain on the grounded N, and the cell leaks 4.48 nW at tt. The other three states leak between 0.22 and 5.6 pW. At ss (-40 C) the mean is 0.27 pW. The slice cell gives the same figures.

## What the views do not hold

The Liberty has no internal power on input pins for input edges that do not move the output, no conditional (`when`) timing arcs, and no output max_transition beyond the table's last slew. Only tt and ss are characterised. The comparison with the kit cells in area, delay, energy and pin access is a separate report, for the row cells only.
