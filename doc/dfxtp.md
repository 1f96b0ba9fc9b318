# ixora__dfxtp_1 flip-flop datasheet

ixora__dfxtp_1 is a positive-edge D flip-flop with the ports of the kit's sky130_fd_sc_hd__dfxtp_1, with which it is compared. It is a static master-slave design of 24 transistors. A local clock inverter pair makes the two clock phases, a transmission gate feeds each latch, and a clocked inverter closes each latch's loop, so every storage node is driven to a rail in both clock phases. An input inverter isolates D from the master's gate and an output inverter drives Q. The schematic is cells/ixora__dfxtp_1.spice, and `make cells` draws the layout from cells/ixora__dfxtp_1.stick.toml.

| Device | Model | W / L (um) | Connection |
|---|---|---|---|
| XCNN, XCNP | nfet_01v8, pfet_01v8_hvt | 0.42, 0.42 / 0.15 | clock inverter, CLK to clkn |
| XCPN, XCPP | nfet_01v8, pfet_01v8_hvt | 0.65, 1.0 / 0.15 | clock inverter, clkn to clkp |
| XDN, XDP | nfet_01v8, pfet_01v8_hvt | 0.42, 0.42 / 0.15 | input inverter, D to db |
| XMTN, XMTP | nfet_01v8, pfet_01v8_hvt | 0.42, 0.42 / 0.15 | master transmission gate from db to m, gates clkn and clkp |
| XMIN, XMIP | nfet_01v8, pfet_01v8_hvt | 0.42, 0.42 / 0.15 | master inverter, m to mb |
| XMFN, XMCN | nfet_01v8 | 0.42 / 0.15 | master feedback pull-down to m, gates mb and clkp |
| XMFP, XMCP | pfet_01v8_hvt | 0.42 / 0.15 | master feedback pull-up to m, gates mb and clkn |
| XSTN, XSTP | nfet_01v8, pfet_01v8_hvt | 0.42, 0.42 / 0.15 | slave transmission gate from mb to s, gates clkp and clkn |
| XSIN, XSIP | nfet_01v8, pfet_01v8_hvt | 0.42, 0.42 / 0.15 | slave inverter, s to sb |
| XSFN, XSCN | nfet_01v8 | 0.42 / 0.15 | slave feedback pull-down to s, gates sb and clkn |
| XSFP, XSCP | pfet_01v8_hvt | 0.42 / 0.15 | slave feedback pull-up to s, gates sb and clkp |
| XQN, XQP | nfet_01v8, pfet_01v8_hvt | 0.65, 1.0 / 0.15 | output inverter, sb to Q |

Every nMOS is nfet_01v8 at 0.42 um or wider, because the model has no bin under 0.42 um. Every pMOS is pfet_01v8_hvt, the pull-ups to VPWR included. The pMOS of the input, master and slave inverters (XDP, XMIP, XSIP) are 0.42 um wide, where they were 0.64 um, because they stand on the layout's raised pMOS island, which starts 0.535 um above the edge of the p band to clear the gate contacts at the second level and is 0.42 um high. The first clock inverter's pMOS (XCNP) stands on the same island and is 0.42 um wide too, and the second clock inverter (XCPN, XCPP) has the output inverter's widths, because the two share their rail contacts in the layout. Bulks are on VNB and VPB. In each feedback stack the clocked device sits next to the storage node.

## Ports

| Port | Direction | Use |
|---|---|---|
| CLK | input | clock, Q takes D on its rising edge |
| D | input | data |
| Q | output | the value of D at the last rising edge of CLK |
| VPWR, VGND | supply | power and ground rails |
| VPB, VNB | bulk | n-well and p-substrate, tied to the rails by the row's tap cells |

## Operation

| CLK | Master latch (m, mb) | Slave latch (s, sb) | Q |
|---|---|---|---|
| 0 | transparent, m = !D through the master gate, feedback off | holding, feedback on | holds |
| 1 | holding, feedback on | transparent, s = mb = D through the slave gate, feedback off | D as it was at the rising edge |

In each phase a latch is either driven through its gate or held by its clocked inverter, never both, so no latch has to overpower its own feedback and no node is stored on its capacitance alone. While CLK moves, clkn switches one inverter delay before clkp. At a falling edge the master's nMOS and the slave's nMOS therefore conduct together for that delay, and the new value that the master takes reaches s weakly. When s holds 1 it dips, because its feedback pull-up waits for clkp, and the feedback restores it before sb moves far. The race-through table under Results gives how far Q moves.

## Testbench

The deck benches/dff_bench.sp drives one instance with a clock and a data source, and Q drives one ixora__inv_1. It includes `../cells/ixora__dfxtp_1.spice` and `../cells/ixora__inv_1.spice`, so a folder that holds a netlist under the cell's name can replace the schematic. The corner runner benches/dff_bench.py sets the models, temperature, supply and the three clock ramps for each corner. Every corner is one `ngspice -b` run with one thread, in its own folder.

The transient runs in this order:

1. Lead-in. With D = 0, CLK pulses at 2, 6 and 12 ns on fast edges. The storage nodes are read at 11 ns (CLK low) and 15 ns (CLK high). The circuit is never measured from its DC operating point, because the slave latch can sit at its metastable point there.
2. Capture of D = 1. D rises at 18 ns, and CLK rises at 24 ns at the capture slew. Q and the storage nodes are read 1 ns before CLK falls again, and the storage nodes once more 1.5 ns after that fall with D still 1.
3. Capture of D = 0. D falls, and CLK rises again at the capture slew. Q is read 1 ns before D next moves.
4. Race-through. Four times, CLK falls at a 1.5 ns slew while Q holds the opposite value of D, which moved 4 ns or 0.2 ns before CLK's falling 50 % point (rising and falling D, each at both times). A fast rising edge between the blocks loads the next value into Q and gives the fast clock-to-Q delays.

| Figure | Definition |
|---|---|
| slew_capture, slew_race | CLK's 20 % to 80 % time on the first capture edge and the first race edge (ns) |
| NODE_STATE, for m, mb, s and sb | the level of each storage node in each state and clock phase: d0_low, d0_high, d1_high, d1_low (V) |
| q_capture1, q_capture0 | Q after the capture of D = 1 and D = 0 at the capture slew (V) |
| tcq_rise_slow, tcq_fall_slow | CLK's rising 50 % point to Q's 50 % point at the capture slew (ns) |
| tcq_rise_fast, tcq_fall_fast | the same at the fast slew (ns) |
| race_rise_4ns, race_fall_0p2ns, race_rise_0p2ns, race_fall_4ns | Q's peak-to-peak from 4.5 ns before to 5 ns after CLK's falling 50 % point, named by D's edge and its lead (mV) |

The clock slews are the kit's own index values of sky130_fd_sc_hd__dfxtp_1, read from the index_1 of its setup and hold tables in the kit's Liberty for the corner. The capture slew is the greatest value and the fast slew the least. The kit's slews run from 20 % to 80 % of the supply, so a straight edge takes 1 / 0.6 of the slew from rail to rail (2.5 ns for a 1.5 ns slew). The kit has no Liberty for the sf and fs processes. Their corners use the ss Liberty at the same temperature and supply (ss_n40C_1v60), whose index reaches 5.0 ns, the slower of the kit's two indices.

| Corner | Model | Temperature | VDD | Kit Liberty read | Capture slew | Fast slew |
|---|---|---|---|---|---|---|
| tt | tt | 25 C | 1.80 V | tt_025C_1v80 | 1.5 ns | 0.01 ns |
| ss | ss | -40 C | 1.60 V | ss_n40C_1v60 | 5.0 ns | 0.01 ns |
| ss_hot | ss | 100 C | 1.60 V | ss_100C_1v60 | 5.0 ns | 0.01 ns |
| sf_cold | sf | -40 C | 1.60 V | ss_n40C_1v60, standing in | 5.0 ns | 0.01 ns |
| fs_cold | fs | -40 C | 1.60 V | ss_n40C_1v60, standing in | 5.0 ns | 0.01 ns |
| ff | ff | -40 C | 1.95 V | ff_n40C_1v95 | 1.5 ns | 0.01 ns |

The runner judges every corner against these limits:

| Check | Limit |
|---|---|
| Q after each capture | within 10 % of VDD of its rail |
| Q at the falling edge, every race block | at most 5 mV peak to peak |
| Every storage node in every state and phase | within 10 % of VDD of a rail |
| CLK's measured slews | within 1 % of the planned slews |

Run it from the repository root with `PDK_ROOT` set. `make dff-bench` runs all six corners, three at once, into build/dff_bench/runs and writes the tables to build/dff_bench/dff_bench.md:

```
build/venv/bin/python benches/dff_bench.py -j 3 --work build/dff_bench/runs --out build/dff_bench/dff_bench.md
```

| Option | Use |
|---|---|
| `--deck FILE` | run this deck in place of benches/dff_bench.sp |
| `--pdk-root DIR` | PDK root holding sky130A (default `$PDK_ROOT`) |
| `--corner NAME` | run only this corner, can be repeated |
| `-j N` | run N corners at once (default 1) |
| `--netlists DIR` | take ixora__dfxtp_1.spice from DIR in place of cells/ |
| `--work DIR` | place the run folders under DIR (default a temporary folder, removed after a clean run) |
| `--keep` | keep the temporary folder after a clean run |
| `--out FILE` | write the tables as markdown to FILE |
| `--signoff` | run once at the corner that signoff sets, on its netlist (see In sign-off below), with no other option but `--deck` and `--pdk-root` |

The runner prints every figure of every corner as `name = value` lines. It exits non-zero, and writes no table, if a kit Liberty is missing or its clock index is garbled or differs between the tables, if ngspice fails or prints an error, if a measure fails, if a figure is missing or does not parse, or if a figure misses its limit.

### In sign-off

Bench `dff` of signoff/ixora.toml runs the same deck on the extracted cell at all six corners of signoff/ixora.limits.toml. It is a command bench, `build/venv/bin/python benches/dff_bench.py --signoff`, which signoff runs once for each corner with SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The mode writes $SIGNOFF_DIR/dff_bench.sp from benches/dff_bench.sp: signoff's header (the corner's models, temperature and options) is included after the title, the netlist takes the place of the schematic, and vdd and the corner's three ramps are set after the deck's defaults. The clock slews come from the kit's Liberty for the corner, as in the runner, so D is captured at the corner's slowest clock slew. The deck runs on one thread in $SIGNOFF_DIR, with its log in ngspice.log there.

Q's load is the ixora__inv_1 of the netlist where the netlist holds one, and the schematic in cells/ otherwise. signoff puts into $SIGNOFF_NETLIST only the cells that the bench names, so the bench names both ixora__dfxtp_1 and ixora__inv_1, and Q drives the inverter extracted from its own layout, as the flip-flop is.

The mode prints every figure of the runner and four more, each of which one limit holds at every corner:

| Figure | Spec row | Definition | Limit |
|---|---|---|---|
| q_capture1_gap_pct | dfxtp_capture1 | Q's distance from VDD after the capture of D = 1 at the capture slew (% of VDD) | at most 10 |
| q_capture0_gap_pct | dfxtp_capture0 | Q's distance from ground after the capture of D = 0 at the capture slew (% of VDD) | at most 10 |
| race_mv | dfxtp_race | the greatest of the four race-through figures (mV) | at most 5 |
| node_gap_pct | dfxtp_storage | the distance from a rail of the storage reading farthest from one, of the 16 after the lead-in (% of VDD) | at most 10 |

The limits are the runner's own. The mode judges no limit itself, because the spec rows do. It exits non-zero and prints no figure if a SIGNOFF_* variable is not set or the PDK root is not given, if the header or the netlist is missing, if the kit has no Liberty for the corner, if the deck does not include the two cells' schematics, if ngspice fails or prints an error, if a measure fails, if a figure is missing or does not parse, or if a clock slew misses its plan by more than 1 %.

To run the bench by hand, use `signoff sim signoff/ixora.toml dff` (optionally with `--corner tt`). It extracts the cells from build/hd/gds, so run `make cells` first.

## Results

The first three tables come from one run of `make dff-bench` on the schematic. Each corner took 7.4 to 11.3 s, and the whole run 21.2 s of wall time with three corners at once.

**Capture**

Made on 2026-12-21 at commit 0688b6d with 3 runs at once on a machine of 8 CPUs by `build/venv/bin/python benches/dff_bench.py -j 3 --work build/dff_bench/runs --out build/dff_bench/dff_bench.md` (`make dff-bench`).

| Corner | VDD (V) | Q after D = 1 (V) | Q after D = 0 (V) | CLK to Q rise, capture slew (ns) | CLK to Q fall, capture slew (ns) | CLK to Q rise, fast slew (ns) | CLK to Q fall, fast slew (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1.80 | 1.800 | 0.000 | 0.318 | 0.310 | 0.180 | 0.192 |
| ss | 1.60 | 1.600 | 0.000 | 1.332 | 1.299 | 0.319 | 0.324 |
| ss_hot | 1.60 | 1.600 | 0.000 | 0.888 | 0.812 | 0.302 | 0.315 |
| sf_cold | 1.60 | 1.600 | 0.000 | 0.312 | 0.277 | 0.267 | 0.289 |
| fs_cold | 1.60 | 1.600 | 0.000 | 1.389 | 1.365 | 0.225 | 0.230 |
| ff | 1.95 | 1.950 | 0.000 | 0.136 | 0.126 | 0.127 | 0.137 |

Q reaches its rail after both captures at every corner. At the 5.0 ns capture slew CLK takes 8.3 ns from rail to rail, and the delay from its 50 % point to Q's reaches 1.39 ns (fs_cold). At sf_cold the slow edge gives a shorter fall delay than the fast one (0.277 against 0.289 ns).

**Movement of Q at the 1.5 ns falling clock edge (mV peak to peak)**

Made on 2026-12-21 at commit 0688b6d with 3 runs at once on a machine of 8 CPUs by `build/venv/bin/python benches/dff_bench.py -j 3 --work build/dff_bench/runs --out build/dff_bench/dff_bench.md` (`make dff-bench`).

| Corner | D rising 4 ns before | D falling 0.2 ns before | D rising 0.2 ns before | D falling 4 ns before |
|---|---|---|---|---|
| tt | 0.231 | 1.203 | 0.248 | 1.205 |
| ss | 0.248 | 1.507 | 0.251 | 1.536 |
| ss_hot | 0.332 | 1.310 | 0.346 | 1.311 |
| sf_cold | 0.190 | 1.210 | 0.206 | 1.146 |
| fs_cold | 0.187 | 1.285 | 0.199 | 1.344 |
| ff | 0.194 | 1.129 | 0.206 | 1.145 |

No value races through at any corner. Q moves by 1.54 mV at most (ss), when D falls (so Q holds 1 and s dips during the phase overlap), against 0.35 mV at most when D rises. The lead of 4 ns or 0.2 ns changes the movement by 0.07 mV at most. The review of the plan saw under 0.5 mV on its own schematic flip-flop, so this cell's falling-D case moves about three times as far, still well under the 5 mV limit.

**Storage nodes after the lead-in, farthest from a rail**

Made on 2026-12-21 at commit 0688b6d with 3 runs at once on a machine of 8 CPUs by `build/venv/bin/python benches/dff_bench.py -j 3 --work build/dff_bench/runs --out build/dff_bench/dff_bench.md` (`make dff-bench`).

| Corner | Node and state | Level (V) | Distance from the rail (% of VDD) |
|---|---|---|---|
| tt | s_d1_low | 1.7998 | 0.013 |
| ss | s_d1_low | 1.5997 | 0.021 |
| ss_hot | s_d1_low | 1.5995 | 0.029 |
| sf_cold | s_d1_low | 1.5997 | 0.020 |
| fs_cold | s_d1_low | 1.5998 | 0.013 |
| ff | s_d1_low | 1.9499 | 0.007 |

All 16 node readings lie within 0.03 % of VDD of a rail at every corner, against the 10 % limit.

**The extracted cell in sign-off**

Made on 2026-12-21 at commit 0688b6d by `signoff run signoff/ixora.toml --only spec`, on the layout that `make cells` drew at that commit, with Q driving the extracted ixora__inv_1.

| Corner | Q after D = 1, from VDD (% of VDD) | Q after D = 0, from ground (% of VDD) | Q's movement, worst race block (mV) | Storage node farthest from a rail (% of VDD) | CLK to Q rise, fast slew (ns) | CLK to Q fall, fast slew (ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 3.4e-7 | 1.133 | 0.025 | 0.358 | 0.357 |
| ss | 0 | 3.1e-8 | 1.341 | 0.067 | 0.693 | 0.645 |
| ss_hot | 0 | 3.8e-7 | 1.262 | 0.082 | 0.634 | 0.606 |
| sf_cold | 0 | 4.3e-8 | 1.063 | 0.060 | 0.571 | 0.550 |
| fs_cold | 0 | 1.1e-7 | 1.176 | 0.027 | 0.459 | 0.445 |
| ff | 0 | 3.1e-7 | 1.105 | 0.012 | 0.241 | 0.247 |

The four spec rows hold at every corner. The nearest to its limit is the race-through, 1.34 mV at ss against 5 mV. The fast clock-to-Q of the extracted cell, whose netlist adds the wiring and diffusion capacitance that the schematic leaves out, is about twice the schematic's (0.358 against 0.180 ns at tt), and the D-rising race blocks move Q by up to 0.69 mV (ss_hot) against 0.35 mV on the schematic. The clock-to-Q delays are for reading only, and no row holds them.

## Tests

tests/test_dff_bench.py runs the bench at tt on the schematic as part of `make test`, and so of `make check`. It asserts the limits above at tt, and the runner must fail, with no table written, on each of these cases in tests/cases/dff_bench:

| Case | Fault | Checks that fail at tt |
|---|---|---|
| slave_feedback_swapped | the slave's feedback is clocked in the wrong phase, so it fights the slave gate | q_capture1 (Q stays at 0) and s_d0_low, s_d1_low (s floats and is pushed past ground) |
| master_phase_swapped | the master's gate and feedback are both clocked in the wrong phase, so both latches are transparent while CLK is high | all four race-through figures, each near the full swing |
| slave_gate_missing | the slave transmission gate is left out | q_capture1 (Q stays at 0) |
| never_crosses.sp | a deck whose measure never crosses | the run, on the failed measure and the missing figures |

Each faulty netlist is the schematic with its fault alone, the widths of the device table included.

The test also checks each kind of figure against a second method:

- The storage-node levels and both Q levels against an operating point of the cell in each state and clock phase, started with `.nodeset` from the lead-in's levels, within 10 mV.
- The fast rising clock-to-Q delay against a hand estimate of 7.46 FO1 delays of the cell's inner inverter (nMOS and pMOS 0.42 um), from its four stages weighted by fanout, within a factor of 0.7 to 1.4. At tt the bench's 0.180 ns is 0.83 times the estimate of 0.217 ns.
- The delays and both clock slews against the 50 % and 20 % to 80 % crossings read from the waveform, within 1 %.
- The race-through figures against Q's peak-to-peak read from the waveform, within 5 %, and on the flow-through case against the full swing of VDD, within 10 %.

The limits are also tested just past each edge, the Liberty reader on rising and falling indices and on missing, garbled and disagreeing tables, and the corner table against the kit's Liberty files.

One check misses on this schematic and stands as a strict xfail. The waveform check of the delays catches a swap of the two slow delays' names only if they differ by more than 3 %, and at tt they now differ by 2.3 % (0.318 against 0.310 ns). The fast delays, 0.180 and 0.192 ns, still differ by more than that.

The sign-off mode is tested with short runs of its own. It must exit non-zero and print no figure without each SIGNOFF_* variable, with a missing netlist, and at a corner for which the kit has no Liberty (tt at -40 C). Its deck must include the header after the title and the netlist and the load in place of the schematics, and leave the load out where the netlist holds it. At tt on the schematic, with a header of the kit's models, its race_mv and node_gap_pct must agree within 1 % with the same figures from the runner's run on the same netlist.

## Layout

The cell is drawn by the Draw stage from cells/ixora__dfxtp_1.stick.toml (`make cells`) and is 20 sites wide (9.20 um) against the kit's 16 (7.36 um). Its slots run from left to right in four groups, one n island and one p island per group but for the last two, which share theirs:

| Group | Columns from left to right | Devices |
|---|---|---|
| clock and input inverters | clkn, CLK gate, rails, D gate, db | XCNN, XCNP, XDN, XDP |
| master latch | transmission gate, m, feedback gate, stack, mb gate, rails, m gate, mb | XMTN to XMCP, XMIN, XMIP |
| slave latch | transmission gate, s, feedback gate, stack, sb gate, rails, s gate, sb | XSTN to XSCP, XSIN, XSIP |
| clkn inverter and output inverter | clkp, clkn gate, rails, sb gate, Q | XCPN, XCPP, XQN, XQP |

The four clocked columns (both transmission gates and both feedback devices) are split gates. The n half of each takes its gate contact at the first level, between the diffusion bands, and the p half at the second level, 0.54 um higher. The pMOS islands of the first three groups are therefore raised 0.535 um from their band edge, and one psdm cut-out runs over every second-level contact. The clock phases run on met1 straps, clkn on track 3 and clkp on track 5, and m, s and sb each run on a short strap on track 1. Straps on adjacent tracks cannot overlap, because a strap is 0.23 um across its track (the L1M1 via pad) and m1.2 asks 0.14 um between them, so the cell has three strap tracks at most. The master transmission gate and the slave feedback have their clkn half on the first level and their clkp half on the second, so both contacts stand on the gate's own column and reach their straps directly. The master feedback and the slave transmission gate have the opposite halves, so each needs two contact columns 0.34 um apart.

The layout sets the widths of the clock, input, master and slave inverters in the device table, because a raised pMOS island can be at most 0.565 um wide on hd and the clkn inverter shares its island with the output inverter.

| Figure | ixora__dfxtp_1 | sky130_fd_sc_hd__dfxtp_1 |
|---|---|---|
| Width | 9.20 um, 20 sites | 7.36 um, 16 sites |
| Area | 25.02 um2 | 20.02 um2 |
| Least width from the Draw stage | 9.130 um | |
| Transistors | 24 | 24 |
| Input pin access, by the comparison report's definition (tracks) | CLK 3, D 3 | CLK 2, D 3 |

The least width is the Compact stage's bound, which `build/venv/bin/python -m ixora.layout.draw` gives when the description allows 16 sites (make cells on 2026-12-21 at commit f289b78). The pin access counts the met1 tracks on which an mcon fits inside the pin's li1 (`build/venv/bin/python -m ixora.layout.pin_access`). It does not see the cell's own met1: the clkn strap on track 3 passes over both CLK and D, so a router reaches either input from track 5 only, because a via on track 4 would come within m1.2 of the strap. The kit cell's figures come from its LEF.

`signoff run signoff/ixora.toml --only drc,lvs,pex,lef,original,abutment,logic` passed on the cell on 2026-12-21 at commit f289b78. The cell's Liberty, its clocked arcs and its Verilog model with specify delays are described in the document Liberty and Verilog views of the row and slice cells, section The flip-flop, and the routed block uses the cell for every register (the document Routed block).

## What was not run

- Only the figures of the sign-off bench were taken on the extracted cell. The tables from `make dff-bench` are on the schematic, with no wiring capacitance.
- The bench measures no setup or hold time, pulse width, leakage, pin capacitance or energy. The characteriser measures them for the cell's Liberty.
- Q drove only one ixora__inv_1, and D moved only at the kit's fastest slew (0.01 ns).
- Race-through was tried only at the falling edge, where the slave closes. A hold race at the rising edge belongs to the hold measurement.
- The sf_cold and fs_cold corners use the ss Liberty's clock index, because the kit has none of their own.
- No mismatch or Monte Carlo run was made, and no corner beyond the six above.
