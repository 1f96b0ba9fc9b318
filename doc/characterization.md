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

The flip-flop ixora__dfxtp_1 runs in the same way, one ngspice process for each corner, but every one of its measurements starts from a clocked lead-in, as the section The flip-flop describes. The rest of this section is about the combinational cells.

The arcs and side states come from the cell's function in cells/library.toml. An input edge is an arc wherever toggling that input moves the output, and every state of the other inputs that lets it is simulated. The table value is that of the slowest side state at each point, so the tables hold for any state that the arc's (absent) `when` allows. Delay, slew and internal energy are each the greatest over the side states.

| Item | How it is made |
|---|---|
| table size and indices | 7 x 7, with the index values of the kit cell that each cell is compared with, at the same corner (input slew in ns, load in pF) |
| thresholds | read from the kit Liberty's header: delay at 50 %, slew from 20 % to 80 %, slew derate 1.0 |
| input edge | a straight ramp whose 20 % to 80 % time is the table's slew (gdif1's B is driven through an inverter, as below) |
| start | the DC operating point of the arc's initial input state, with no lead-in |
| simulation window | sized from the previous point (one slew lower, or one load lower in the first row), and grown threefold up to three times when the output has not crossed its thresholds or settled within 2 % of its rail |
| time step | at most 1/500 of the window. For a driven input it is 1/500 of the window less the part of the driver's input ramp that exceeds a straight ramp of the table's slew, so the point steps as finely as it would behind a source |
| internal energy | energy from VPWR over the window, less the static current of the start state up to the input's midpoint and of the final state after it, and less the charge that VPWR put on the load on a rising output |
| pin capacitance | charge into the input over its swing, at the fourth slew and the fourth load of the table, the greatest over side states, for the rising and the falling input |
| leakage | power from every source (VPWR and the inputs held high) at the operating point of each input state, and the mean of the states as the cell's figure |
| area | the SIZE of the cell's LEF in lef/, the committed view |
| simulator options | those of `[spice]` in the configuration, so gmin is 1e-15 S in both |

A point whose output never crosses its thresholds within the last window stops the run. The characteriser then names the cell, corner, arc, side state, slew and load, and writes no Liberty at all. It also deletes any older Liberty of the same names before it reads the cells, so a failed run never leaves a stale or partial file in the out folder.

gdif1's B is a diffusion input. It drives the source of the pass pMOS, so whatever drives B also supplies the charge of the unrestored node, when B switches and when A falls with B held at 1. gdif1's tables are therefore taken with B behind the library's weakest output stage, ixora__inv_1 (ixora_dp10__inv_1 for the slice cell), on a supply of its own, and that driver is a condition of the tables. A stronger driver on B gives a shorter delay than the tables, and an ideal source the shortest.

| gdif1's B | How it is driven |
|---|---|
| held, for the A arcs | the inverter's input is held at the opposite level |
| switched, for the B arcs | a first ngspice run finds, for each edge and table slew, the straight ramp at the inverter's input that gives B the table's slew within 0.5 %, at the first load, by bisection over at most 40 runs. The table run then uses that ramp |
| faster than the inverter can switch it | where even a 1 ps ramp gives B a slower edge than the table's slew, the row holds that fastest edge. These are the first three rows of B rising and the first row of B falling, at tt and ss. B's fastest rising edge is 62 ps at tt and 88 ps at ss, and its fastest falling edge 20 ps and 22 ps, in the row library (`make lib`, commit 7c24ba4) |

B's capacitance is the charge through B over its swing, which includes the unrestored node and the restorer's gates while A is 0. Because every arc starts from the DC point, B rising finds N at its lowest level and gives the slower delay (design-review finding DR12).

## Slice cells

A slice cell takes its function, its kit cell and its pin names from the row cell of the same name under the prefix ixora__ in cells/library.toml (ixora_dp10__nand2_1 from ixora__nand2_1), so its tables have the indices of the kit cell that its row cell is compared with. `make slice-lib` passes `--prefix ixora_dp10__`, which also names the library, and `--config signoff/ixora_dp10.toml`, whose `[library]` names the five slice cells, their schematics in build/dp10/spice (written by `make slice`) and their LEF in lef/.

The tap strips tie a slice cell's bulks to its rails inside the cell, so its schematic and its extracted netlist have no VNB or VPB port. The characteriser takes each cell's supplies from its schematic and drives only the ports that the cell has. In the Liberty a slice cell has the pg_pins VGND and VPWR alone, with no related_bias_pin, and the slice library maps only VPWR and VGND to a voltage. Every cell must have VGND and VPWR.

The run stops before any simulation, and leaves no Liberty of the library's names, for a cell that has no row cell in cells/library.toml, no schematic or no LEF. A configuration in which a `[[cell]]` sets its own schematic or LEF is refused, because the characteriser reads only the patterns of `[library]`.

## The flip-flop

ixora__dfxtp_1 is characterised by `make lib` together with the combinational cells, in one ngspice process for each corner. That process runs every lead-in, delay point, bisection and leakage state of the corner, and moves the CLK and D sources between runs with `alter`, because a process for each step would spend most of its time loading the kit's models. Its entry in cells/library.toml gives what a flip-flop needs besides its kit cell and output:

| Key | Value | Use |
|---|---|---|
| `function` | IQ | Q's function, the state of the `ff` group |
| `clocked_on` | CLK | the clock, on whose rising edge Q takes the next state |
| `next_state` | D | the data input |
| `storage` | m, mb, s, sb | the latch nodes, by the schematic's names, which `signoff extract` keeps |

The cell's Liberty holds these groups:

| Group | Pin | Tables |
|---|---|---|
| `ff ("IQ","IQ_N")` | cell | clocked_on CLK, next_state D |
| `timing`, rising_edge, non_unate | Q, related to CLK | cell_rise, cell_fall, rise_transition, fall_transition, 7 x 7 on the kit cell's delay grid |
| `internal_power` | Q, related to CLK | rise_power, fall_power, 7 x 7 |
| `internal_power` | CLK and D | rise_power, fall_power over the input slew, 7 values |
| `timing`, setup_rising and hold_rising | D, related to CLK | rise_constraint (D rising) and fall_constraint (D falling), 3 x 3, clock slew as index_1 and D's slew as index_2 |
| `timing`, min_pulse_width | CLK | rise_constraint (CLK high) and fall_constraint (CLK low), 3 values over the clock slew |
| `leakage_power` | cell | one for each state of CLK, D and Q |

The constraint groups carry `violation_delay_degrade_pct : 10`, which the library declares with a `define`, as the kit's Liberty does.

### Lead-in

No measurement of the flip-flop starts from a DC operating point. A latch holds its state only through its feedback, so an operating point gives one of its two states at most, or its metastable point. On the extracted cell with this ngspice, the operating point at tt with CLK = 0 and D = 1 came out with Q at 0 V, so the state with Q = 1 could not be reached that way at all. Every transient therefore begins with a clocked lead-in:

1. D holds the value to be stored from time 0. CLK rises at 0.1 ns on the kit's fastest edge (0.01 ns slew), stays high for one settling time and falls.
2. One settling time later, D (or CLK, for a state with CLK high) moves into the start state of the measurement on the same fast edge.
3. One more settling time later (for a leakage state, when its averaging begins), every storage node is read. A node that lies more than 10 % of VDD from both rails stops the run with an error that names the node and the measurement. Q must also lie within 2 % of VDD of its rail, else the run stops too.

The settling time is three times the kit cell's clock-to-Q delay at its first slew and load (0.81 ns at tt and 1.83 ns at ss). A delay point waits a further four times the kit cell's output transition at its load before its clock edge, so that Q has reached its rail even into the largest load.

### Clock to Q

Each point of the 7 x 7 grid is one transient. The lead-in stores the old value, D takes the new one, and CLK rises as a straight ramp whose 20 % to 80 % time is the table's slew. Thresholds, load and the growing window are those of the combinational cells. The step is capped at 1/500 of the window and also at a fifth of Q's transition at the same load one slew lower (the kit cell's in the first row), because the lead-in makes the window long against a fast output edge.

### Setup and hold

A constraint is the kit's definition, a 10 % push-out of Q's delay. At every table point a reference run is made first, with D long settled, at the point's clock slew, D slew and the kit's least load (0.5 fF). A trial then passes when all of these hold:

- Q's delay from CLK's 50 % point to its own 50 % point is at most 1.10 times the reference's,
- Q ends within 10 % of VDD of the right rail,
- Q crosses 50 % of VDD no more than once after the storage nodes are read.

The offset that is bisected runs from D's 50 % point to CLK's for setup and from CLK's to D's for hold, so that a longer offset is always the safer one. For setup, D takes the new value and Q follows it. For hold, the lead-in stores one value, D moves to the other well before the edge, and the trial moves D back after (or before) the edge, so Q must take the value that D held across the edge. rise_constraint is D rising and fall_constraint is D falling in both groups.

The bracket reaches half the clock ramp plus half the D ramp plus one settling time either side of the edge. Its long end must pass and its short end must fail, else the run stops with an error that names the kind, D's edge, the clock slew and the data slew. The bisection then halves the bracket until it is 0.5 ps wide, and the table takes its passing end. Each trial caps its step at 1/250 of its window and at 10 ps, so that a point converges at slow clock slews too, where the window with its lead-in is long.

The tables are 3 x 3 on the kit cell's own constraint index for the corner, read from its setup and hold tables, which must all agree with each other and with its minimum pulse width table. An index given in place of the kit's is refused if any of its values lies outside the kit's.

| Corner | Clock slews (index_1, ns) | D slews (index_2, ns) |
|---|---|---|
| tt | 0.01, 0.5, 1.5 | 0.01, 0.5, 1.5 |
| ss | 0.01, 2.5, 5.0 | 0.01, 2.5, 5.0 |

### Minimum pulse width

The high pulse (rise_constraint) is bisected as a CLK pulse of width w between its 50 % points after a lead-in with CLK low, and the low pulse (fall_constraint) as a low pulse after a lead-in that leaves CLK high. In both, D has taken the new value before the pulse, and the trial passes by the same three rules, with the delay taken from the rising edge of the pulse. A pulse narrower than its ramp turns back before it reaches the rail, with the same 50 % points, so at slow slews the width can be shorter than the ramp. Each phase is run with Q rising and with Q falling, and the table holds the greater width. The bracket runs from 0 to the ramp plus one settling time, and the reference uses a pulse two settling times longer.

### Pin capacitance, energy and leakage

| Figure | How it is made |
|---|---|
| CLK energy | a rising and a falling CLK edge with D equal to Q, so that Q does not move, the greater of D = Q = 0 and D = Q = 1 |
| D energy | D toggles and returns with Q still, the greatest over CLK and Q |
| Q energy | a rising CLK edge that moves Q, less the CLK rise energy at the same slew with D at Q's new value, and less the load's C V^2 when Q rises, so that Q's and CLK's rise_power together give the whole edge |
| pin capacitance | charge into the pin over its swing at the fourth slew of the delay table, the greatest over the states |
| leakage | each state of CLK, D and Q reached by a lead-in, held for 1 s so that the nodes between two off devices settle, and its currents averaged over the second half. The power is that of VPWR and of the inputs held high, and the cell's figure is the mean of the eight states. |

Energies are taken from VPWR over each edge's window, less the leakage of the states before and after the edge.

### Figures

The figures come from `taskset -c 0,1 make lib` on 2026-12-21 at commit d97a43b (the two runs of the flip-flop took 184.3 s at tt and 491.9 s at ss, in 772 and 837 trials). `make lib` at commit 065bbaf, which wrote the committed Liberty, gave the flip-flop the same tables.

| Figure | tt | ss |
|---|---|---|
| CLK to Q, rise / fall, at the kit's first slew and load (ps) | 341.7 / 342.9 | 668.8 / 627.1 |
| CLK to Q, rise / fall, at 0.1 ns into four ixora__inv_1 inputs (ps) | 451.6 / 435.3 | 841.2 / 745.8 |
| Q transition, rise / fall, at 0.1 ns into four ixora__inv_1 inputs (ps) | 125.3 / 75.2 | 213.1 / 99.7 |
| CLK capacitance (fF) | 1.630 | 1.535 |
| D capacitance (fF) | 1.617 | 1.531 |
| CLK energy, rise / fall, at the first slew (fJ) | 19.80 / 27.06 | 15.52 / 21.14 |
| D energy, rise / fall, at the first slew (fJ) | 12.06 / 17.38 | 9.49 / 13.42 |
| Q energy, rise / fall, at the first slew and load (fJ) | 20.05 / 20.80 | 15.77 / 16.17 |
| Minimum pulse width high, at the three clock slews (ps) | 179.5, 340.9, 492.6 | 402.0, 1597.0, 2500.4 |
| Minimum pulse width low, at the three clock slews (ps) | 327.2, 633.0, 1176.2 | 681.5, 3124.5, 5308.6 |
| Leakage, mean and range of the eight states (pW) | 17.40 (12.93 to 23.37) | 3.76 (2.88 to 5.20) |

Setup and hold at tt:

| Clock slew (ns) | D slew (ns) | Setup, D rising (ps) | Setup, D falling (ps) | Hold, D rising (ps) | Hold, D falling (ps) |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 76.1 | 129.2 | -30.6 | -40.7 |
| 0.01 | 0.5 | 186.0 | 351.2 | -124.9 | -249.2 |
| 0.01 | 1.5 | 256.5 | 677.2 | -161.9 | -520.3 |
| 0.5 | 0.01 | -5.4 | 10.5 | 30.4 | 68.9 |
| 0.5 | 0.5 | 92.9 | 229.6 | -58.9 | -143.8 |
| 0.5 | 1.5 | 148.3 | 554.6 | -97.0 | -433.1 |
| 1.5 | 0.01 | -14.6 | -68.3 | 32.0 | 137.2 |
| 1.5 | 0.5 | 77.9 | 150.7 | -55.0 | -75.2 |
| 1.5 | 1.5 | 126.0 | 473.2 | -93.7 | -369.0 |

Setup and hold at ss:

| Clock slew (ns) | D slew (ns) | Setup, D rising (ps) | Setup, D falling (ps) | Hold, D rising (ps) | Hold, D falling (ps) |
|---|---|---|---|---|---|
| 0.01 | 0.01 | 155.8 | 322.0 | -47.9 | -70.0 |
| 0.01 | 2.5 | 865.3 | 1751.7 | -660.7 | -1327.7 |
| 0.01 | 5.0 | 1318.4 | 2967.9 | -1010.7 | -2304.5 |
| 2.5 | 0.01 | -353.6 | -423.1 | 403.9 | 560.1 |
| 2.5 | 2.5 | 302.1 | 984.7 | -205.8 | -810.1 |
| 2.5 | 5.0 | 724.3 | 2191.0 | -585.6 | -1943.9 |
| 5.0 | 0.01 | -615.7 | -872.8 | 661.6 | 986.1 |
| 5.0 | 2.5 | 27.1 | 526.9 | 54.8 | -398.6 |
| 5.0 | 5.0 | 444.3 | 1725.7 | -329.5 | -1555.7 |

For every pair of a D rising edge's setup and hold (and likewise falling), the setup plus the hold is not negative, so no table point claims that D may move on both sides of the same instant.

`signoff run signoff/ixora.toml --only liberty,arcs,logic,rebuilt` on this Liberty on 2026-12-21 at commit d97a43b passed every item of the flip-flop (the arcs check stays open on gdif1's timing items, which signoff/pending holds). Its arcs check simulates the flip-flop's setup, hold and both pulse widths at the kit's first clock slew (and its second D slew), and at both corners the cell worked 5 % beyond each table value and was disturbed 30 % short of it.

### Run time

`taskset -c 0,1 make lib` took 496.7 s in that run (14 ngspice starts, 491.9 s of characterisation). The flip-flop's run at ss sets it, because its setup, hold and pulse trials at slow clock slews have long windows and each trial's step is at most 10 ps. The characteriser starts the flip-flop's two runs first, and the combinational cells fill the two cores after them.

### Tests

tests/test_characterize_sequential.py runs the flip-flop's points at tt on the extracted cell, three ngspice runs at a time, each in its own folder on one thread (41 s and 60 s in two runs with `taskset -c 0,1` on 2026-12-21, the second while other jobs loaded the machine). It holds:

| Case | What it shows |
|---|---|
| setup against a swept curve | the bisected setup of D rising at 10 ps slews lies within 1 ps of the point where Q's delay, swept over setup offsets in 0.5 ps steps in the same deck, crosses 1.10 times the reference (76.07 against 75.95 ps) |
| lead-in with CLK = 0 and D = 1 | Q stands at its rail after the lead-in with either stored value, and no storage node stops the run |
| planted short end | a patch to a copy of the package that puts the bracket's short end at its long end stops the run, naming setup, D rising, 0.01 ns and 0.01 ns |
| index range | the kit's own constraint index is accepted, and one just past either end of it, for the clock or D, is refused. An index given in place of the kit's takes the kit's output transition at its loads, and a load outside the kit's is refused |
| cell entry | an entry without storage nodes, with a clock that is no input or with the output as data is refused, and so is a storage node that the netlist lacks |
| storage limit | stand-in netlists with node m at 9 % and 11 % of VDD pass and stop the run, naming m |
| worst of two | the Verilog model takes the greater setup and hold of D rising and falling in both orders, and writes a negative hold as 0. The writer takes the greater of two values in both orders. |
| result lines | a missing line of each kind, a garbled number, a short line, an unset vector, a missing end and each stop line fail with the point named |
| pulse width | the low pulse at the slowest clock slew, simulated again in a deck of its own 5 % above and below the table value, works above it and fails below it |
| leakage | the state CLK = 0, D = 1, Q = 1 agrees within 5 % with an operating point started with `.nodeset` from the levels of a separate lead-in (15.30 against 15.27 pW) |

tests/test_characterize_convergence.py bisects two points with the characteriser's own deck, at the trial step and at a step ten times finer (2500 steps a window and 1 ps), and holds each pair within the specification's 5 % or 2 ps. The ss hold of D rising at a 5.0 ns clock and a 2.5 ns D slew gave 54.76 ps both ways, and the tt setup of D rising at 1.5 ns and 0.01 ns gave -14.63 against -13.87 ps (135 s on 2026-12-21 at commit d97a43b).

Run as a script, the same module bisects every setup, hold and pulse width at each corner's slowest clock slew both ways:

    build/venv/bin/python tests/test_characterize_convergence.py --out build/convergence

All 32 points lay within the allowance in a run with `taskset -c 0,1` on 2026-12-21 at commit 0157cb8 (1513 s). The largest difference was 2.57 ps (ss hold of D falling at 5.0 ns and 0.01 ns, against 49.2 ps allowed), and the largest share of the allowance 0.45 (tt setup of D falling at 1.5 ns and 0.01 ns, 1.51 of 3.34 ps).

The same module runs one of gdif1's driven points with the characteriser's own deck, at its step and at a step ten times finer: B falling at ss, at the slowest slew (5.0 ns) and the least load (0.0005 pF), with B behind ixora__inv_1. The delay gave 1409.72 against 1409.83 ps and the rise transition 489.15 against 489.06 ps, each within 5 % or 2 ps (44 s on 2026-12-21 at commit 065bbaf). With `--driven` and a configuration, the script runs every point of gdif1's two B arcs at tt and ss both ways:

    build/venv/bin/python tests/test_characterize_convergence.py --driven signoff/ixora.toml --out build/sweep/row
    build/venv/bin/python tests/test_characterize_convergence.py --driven signoff/ixora_dp10.toml --out build/sweep/dp10

In the runs on 2026-12-21 at commit 065bbaf, all 392 delays and transitions of each library lay within the allowance (223 s for the row cell, 213 s for the slice cell). The largest difference was 2.92 ps for the row cell and 3.35 ps for the slice cell, both delays of B falling at ss at the largest load, against about 180 ps allowed. The largest share of the allowance was 0.03.

## Verilog models

`python3 -m ixora.models.verilog` writes one model per cell from the tt Liberty of its library. The model's function is the Liberty function, and each specify path gives the rise and fall delays of the tables at 0.1 ns input slew into the capacitance of four inv_1 inputs of the same library. That load is 10.10 fF at tt for the row cells (ixora__inv_1) and 9.89 fF for the slice cells (ixora_dp10__inv_1, through `--load-cell`). The lookup refuses a slew or load outside the table's indices.

The flip-flop's model stores D in Q at CLK's rising edge. Its specify block gives (CLK => Q) at the same point, and a $setup and a $hold of D, each the greater of D rising and D falling at 0.1 ns on both the clock and D. A hold that is negative there is written as 0, because $hold takes no negative limit. At tt the greater hold there is -36.5 ps, so the model's is 0, and its setup is 148 ps.

## Figures at the specify point

The tables give the figures of the committed Liberty files, read at 0.1 ns input slew into four inv_1 inputs of the same library. Delays are rise and fall of the output.

The row cells' figures are from `make lib` on 2026-12-21 (commit 065bbaf), into four ixora__inv_1 inputs (10.10 fF at tt and 9.38 fF at ss).

| Cell | Pin capacitance, tt (fF) | Arc delays, tt (ps) | Arc delays, ss (ps) | Leakage, mean of states, tt (pW) |
|---|---|---|---|---|
| ixora__inv_1 | A 2.53 | A 137.3 / 77.8 | A 222.4 / 93.5 | 1.46 |
| ixora__buf_1 | A 2.70 | A 147.8 / 139.1 | A 242.1 / 205.2 | 2.92 |
| ixora__nand2_1 | A 2.52, B 2.43 | A 140.6 / 105.0, B 149.8 / 105.3 | A 228.9 / 128.2, B 245.2 / 131.8 | 1.45 |
| ixora__nor2_1 | A 2.45, B 2.51 | A 247.6 / 83.8, B 232.4 / 79.1 | A 456.1 / 99.5, B 429.7 / 95.9 | 1.49 |
| ixora__a21oi_1 | A1 2.59, A2 2.37, B1 2.52 | A1 259.9 / 116.4, A2 278.5 / 116.2, B1 253.8 / 79.5 | A1 476.8 / 138.9, A2 513.1 / 141.9, B1 472.7 / 96.0 | 1.51 |
| ixora__gdif1_1 | A 2.96, B 6.57 | A 158.7 / 187.7, B 147.6 / 178.3 | A 256.6 / 265.3, B 245.5 / 239.8 | 1123 |

The slice cells' figures are from `make slice-lib` on 2026-12-21 (commit 065bbaf), into four ixora_dp10__inv_1 inputs (9.89 fF at tt and 9.17 fF at ss).

| Cell | Pin capacitance, tt (fF) | Arc delays, tt (ps) | Arc delays, ss (ps) | Leakage, mean of states, tt (pW) |
|---|---|---|---|---|
| ixora_dp10__inv_1 | A 2.47 | A 136.1 / 77.3 | A 220.2 / 92.8 | 1.46 |
| ixora_dp10__nand2_1 | A 2.62, B 2.43 | A 139.8 / 104.5, B 148.4 / 104.3 | A 227.3 / 127.5, B 242.7 / 130.5 | 1.45 |
| ixora_dp10__nor2_1 | A 2.52, B 2.53 | A 245.5 / 83.3, B 230.1 / 78.5 | A 451.9 / 99.0, B 425.0 / 95.3 | 1.49 |
| ixora_dp10__a21oi_1 | A1 2.70, A2 2.42, B1 2.50 | A1 259.3 / 116.1, A2 278.7 / 116.2, B1 252.9 / 79.1 | A1 475.7 / 138.6, A2 513.4 / 141.9, B1 471.1 / 95.5 | 1.51 |
| ixora_dp10__gdif1_1 | A 3.02, B 6.61 | A 157.4 / 187.1, B 146.4 / 177.5 | A 254.3 / 264.2, B 242.8 / 239.0 | 1123 |

Every slice cell has the transistors of its row cell, and its pin capacitances lie within 5 % and its delays within 2 % of its row cell's. Part of the difference in delay is the smaller specify load.

gdif1's leakage is dominated by one state. With A = 1 and B = 1 the lvt pass pMOS has its gate and source at VDD and its drain on the grounded N, and the cell leaks 4.48 nW at tt. The other three states leak between 0.22 and 5.6 pW. At ss (-40 C) the mean is 0.27 pW. The slice cell gives the same figures.

## What the views do not hold

gdif1's B capacitance is its charge over the whole swing, which includes the unrestored node behind the pass device. An inverter that drives B sees less of it during its own edge, so STA gives that inverter a longer delay and B a slower edge than a simulation of the two cells does, and a path through B times long. The Liberty has no internal power on input pins for input edges that do not move the output, no conditional (`when`) timing arcs, and no output max_transition beyond the table's last slew. Only tt and ss are characterised. The comparison with the kit cells in area, delay, energy and pin access is a separate report, for the row cells only. The flip-flop's constraints are taken at the kit's least load alone, its constraint arcs have no `when`, it has no recovery or removal because it has no set or reset, and its D pin has no energy table for edges that move Q.
