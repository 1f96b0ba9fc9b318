# ixora-shift

ixora-shift is a SKY130 standard-cell library for datapath teams, with a Python layout retargeter that moves its cells into pitch-matched datapath slices. Every cell is drawn once on the 2.72 um row of sky130_fd_sc_hd from a stick description, checked against a schematic written by hand, and signed off there.

This release holds the five central row cells, a buffer and a D flip-flop:

| Cell | Function | Transistors | Width (sites of 0.46 um) | Kit cell compared |
|---|---|---|---|---|
| ixora__inv_1 | Y = !A | 2 | 3 | sky130_fd_sc_hd__inv_1 |
| ixora__buf_1 | X = A | 4 | 4 | sky130_fd_sc_hd__buf_1 |
| ixora__nand2_1 | Y = !(A & B) | 4 | 3 | sky130_fd_sc_hd__nand2_1 |
| ixora__nor2_1 | Y = !(A \| B) | 4 | 3 | sky130_fd_sc_hd__nor2_1 |
| ixora__a21oi_1 | Y = !((A1 & A2) \| B1) | 6 | 4 | sky130_fd_sc_hd__a21oi_1 |
| ixora__gdif1_1 | Y = !(!A & B), a GDI stage with a restoring inverter and a swing assist | 5 | 6 | sky130_fd_sc_hd__nand2b_1 |
| ixora__dfxtp_1 | Q = D at the rising edge of CLK | 24 | 20 | sky130_fd_sc_hd__dfxtp_1 |

The widths are those of `make cells`. Every cell but gdif1 and the buffer meets the area of the kit cell it is compared with. gdif1 needs 6 sites where its locked goal allows 5, because the swing assist adds a poly column, and the buffer needs 4 sites against the kit's 3. Both goals stand open in signoff/pending. The flip-flop needs 20 sites against the kit's 16, and its goal stands open there too, with the bound that the Draw stage gives. The routed block uses it for every register, with every kit flip-flop and latch in DONT_USE. The buffer is there so that synthesis can map a block onto the row cells alone, because ABC's mapper stopped when the libraries it was given held no buffer, and ABC left out the kit's library, whose buffers were usable, once its inverters were dont_use. Every port is on li1, the rails are met1 with li1 under them, and each cell has the ports VGND, VNB, VPB and VPWR as the kit's cells do. The cells have no well taps, so you place the kit's `sky130_fd_sc_hd__tapvpwrvgnd_1` in every row. gdif1's LEF declares `SYMMETRY Y`, so a placer puts it only in N rows: its lvt pass device leaves a gap in hvtp at the n-well edge, and two such gaps facing each other across a shared n-well break hvtp.1 or hvtp.2.

## Building

You need Python 3.11 with its venv module and access to PyPI, GNU Make, ngspice, OpenROAD, Yosys and OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` (sky130A), and the `signoff` command, which is the project's sign-off tool. Two commands do all the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | makes a virtual environment in build/venv and installs the `ixora` package there, editable, with gdstk and pytest from PyPI (once, and again whenever pyproject.toml changes), then draws the row cells into build/hd/gds and their LEF into build/hd/lef |
| `make check` | does the same, characterises the row cells (`make lib`), routes the block (`make block`), retargets and characterises the slice cells (`make slice`, `make slice-lib`), then runs `signoff run` on both configurations and the tests, some of which read sign-off's report |

These targets are also useful on their own:

| Command | What it does |
|---|---|
| `make setup` | makes build/venv and installs the Python packages there only |
| `make lib` | extracts the row cells (LIB_CELLS in the Makefile) with `signoff extract`, characterises them with ngspice into Liberty at tt and ss in build/lib (the flip-flop with its clock-to-Q arcs, 3 x 3 setup and hold tables, minimum pulse widths, pin energy and leakage per state, each from a clocked lead-in), and writes Verilog models from the tt Liberty into build/lib/verilog |
| `make slice` | retargets the slice's row cells onto dp10 into build/dp10 (gds, lef, spice and the recovered sticks in read/), printing each cell's width, compaction bound and time, and tiles the dp10 test array into build/dp10/array |
| `make slice-lib` | does the same for the slice cells of `make slice`, into build/dp10/lib and build/dp10/lib/verilog |
| `make slice-bench` | writes the GDI bench deck for the slice cell ixora_dp10__gdif1_1 into build/dp10/bench |
| `make views` | copies the freshly built LEF, Liberty and Verilog into lef/, lib/ and verilog/, the committed views |
| `make block` | routes the block in block/ with OpenROAD-flow-scripts on sky130hd into build/block, checks its netlist for kit logic cells and times it with OpenSTA |
| `make report` | characterises the row cells and the kit cells they are compared with at one point (the flip-flop and the kit's dfxtp_1 by clock-to-Q, setup and hold, with the kit cell's setup and hold at every tt index point beside its own tables as a reference for the method), counts their pin access and transistors, does the same for the slice cells beside their row cells with their widths, goals, compaction bounds and retarget times, and writes the comparison into doc/results.md |
| `make bench` | extracts gdif1 with `signoff extract` into build/bench and runs the GDI bench on it at the six corners |
| `make dff-bench` | runs the flip-flop bench on the schematic of ixora__dfxtp_1 at the six corners, three at once, and writes its tables into build/dff_bench |

Every target that runs Python uses the interpreter of build/venv (the make variable PYTHON), and `python3` (BASE_PYTHON) only makes the environment. Each clone therefore has its own install, and the `python3` of the machine is left as it was. To run a module or the tests by hand, call build/venv/bin/python (for example `build/venv/bin/python -m pytest -q tests`). `make clean` removes the environment with the rest of build/.

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. While work is still open, the run ends with `SIGNOFF OPEN` and lists every open item, each of which stands with its reason in signoff/pending.

## How a cell is drawn

A stick description (`cells/NAME.stick.toml`) lists the cell's slots from left to right. A slot is a diffusion column with a net in the n and p rows, a gate (across both rows or one), a gate contact or a routing position. Every net that the description draws must be one of its `ports` or be listed in `internal`, and every port must be drawn, so a description that leaves an input or an output out of `ports` is refused when it is read. Wires name the slots and the levels (n_low, n, n_high, pad, p_low, p_mid, p, p_high) that they join. A gate contact can also list `tracks`, the consecutive met1 tracks over which its li1 runs up and down its column, and at the first contact level the list must hold the pad track (3). A contact at the second level lies between tracks, and its column joins it from the tracks that the list names. The column is one mcon wide and is spaced from other nets like any other shape, so a router can reach the input from each of those tracks. The Draw stage (`build/venv/bin/python -m ixora.layout.draw`) takes every height from the template and the rule table, builds the spacing constraints between the shapes of different slots, and places the slots by the longest path through them (the Compact stage, `ixora/layout/compact.py`, which keeps at least one 0.005 um grid step between any two shapes that a rule separates). It then writes the GDS with the kit's layers and the LEF. No module but the rule reader holds a design-rule value.

For cells like the flip-flop, a description can also give:

| Key | Where | What it draws |
|---|---|---|
| `n_offset`, `p_offset` | diffusion slot | the island that holds the slot, moved that far (um) from its band edge |
| `n_break`, `p_break` | diffusion slot | the end of the island at this slot, so that the next island can have devices of another width |
| `level = "high"` | gate contact | the contact at the second level, 0.54 um above the first on hd (licon.8a on both and poly.2 between them); it needs a psdm cut-out, and a pMOS island that its poly crosses must be raised clear of it |
| `n_gate`, `p_gate` | gate slot | a split column, an nMOS and a pMOS of different nets, each half contacted by a pad slot, the two at different levels |
| `[[strap]]` (net, track, slots) | cell | a met1 strap on a pin track, kept m1.2 from the rails, with an mcon on the li1 of its net in each slot it names |
| `[[cutout]]` (layer, from, to, edge) | cell | nsdm or psdm cut back to the height `edge` (um) around the slots from `from` to `to`, licon.9 beyond their contacts |

Read refuses a split gate, a strap, a contact at the second level, an offset island and a cut-out, naming the first that it meets. The trial master latch in tests/cases/sticks, a transmission gate, a forward inverter and a clocked feedback inverter drawn with these features, is 9 sites wide (`build/venv/bin/python -m pytest tests/test_draw_features.py` on 2026-12-20).

The package has two parts with one direction of import: `ixora/layout` (rule table, templates, stick format, Compact, Draw, LEF, Read, the retargeter and the pin-access count) and `ixora/models` (ngspice set-up, characteriser, Liberty reader and writer, Verilog models). The comparison report and the block's netlist check sit above both.

| File | Contents |
|---|---|
| rules/sky130.tsv | one design rule a row: name as in the SkyWater periphery rules, kind, layers, value in um, section |
| templates/hd.toml | row height, site, rails, tracks, and the well and implant heights that abutment depends on |
| templates/dp10.toml | the slice template: its stated numbers only (bit pitch, width quantum, rails, taps, tracks, pad track and pin plans) |
| cells/NAME.spice | the schematic, with the kit's device names |
| cells/library.toml | each cell's function, the kit cell it is compared with, and the kit's pin names where they differ |
| lef/NAME.lef | the committed LEF of the row and slice cells, generated by `make views` |
| lib/ixora__CORNER.lib, lib/ixora_dp10__CORNER.lib | the committed Liberty of the row and slice cells at tt (tt_025C_1v80) and ss (ss_n40C_1v60), generated by `make views` |
| verilog/NAME.v | the Verilog model with specify delays from the tt Liberty of its library, generated by `make views` |
| signoff/ixora.toml | the row library's sign-off configuration, which includes the locked specification signoff/ixora.limits.toml |
| signoff/ixora_dp10.toml | the slice library's sign-off configuration, which includes the locked signoff/ixora_dp10.limits.toml |
| signoff/pending | every item that does not pass yet, and every planned cell, block and fault not built yet |

## GDI cells

ixora__gdif1_1 passes B through an lvt pMOS (pfet_01v8_lvt, L 0.35 um) while A is low and pulls the unrestored node N to ground while A is high. A restoring inverter drives Y = !N. A low B reaches N only as a weak 0, which at sf, -40 C, 1.60 V stays above the restorer's trip point, so the cell also carries a swing assist: a pfet_01v8_hvt from VPWR to Y with its gate on B. It is on whenever B is low, which covers every state in which N can hold only a weak 0, and in every such state Y must be 1, the level that the restorer would reach. It never touches N, and its gate is a cell input, so it cannot latch.

gdif1's Liberty holds for B driven by ixora__inv_1, the inverter that its tables are taken behind, and bounds the delay from above only for a stronger cell on B (Liberty and Verilog views of the row and slice cells, section How the cells are characterised).

With the assist, gdif1 passes signoff's logic check at all six corners with the default logic step, and the GDI bench (bench `gdi` in signoff/ixora.toml) holds the swing on N and both restore times at every corner. The bench's figures, the candidates without the assist and the current tail after a weak-0 edge are in the GDI datasheet of ixora__gdif1_1 in doc/.

The same bench runs on the extracted slice cell ixora_dp10__gdif1_1 as bench `gdi` of signoff/ixora_dp10.toml, with the row cell's rows, limits and stretch rows. `make slice-bench` writes its deck from benches/gdi_bench.sp with the slice cell's name and ports, so the bench has one source. In `signoff run signoff/ixora_dp10.toml` on 2026-12-20 at commit ff2801d every binding row held at all six corners, and the worst figure of each binding row lay within 1 % of the row cell's (the B-falling restore time, for example, is 0.536 ns at sf_cold against 0.534 ns for the row cell in signoff's spec check at commit 754fd69). The stretch rows miss at sf_cold as they do for the row cell.

## Slice cells

The retargeter moves a row cell into the dp10 slice template, a bit pitch of 3.40 um (10 met1 tracks) with a width quantum of 0.34 um, one vertical track. It reads the row cell's GDS and schematic, never its stick description:

    build/venv/bin/python -m ixora.layout.retarget build/hd/gds/ixora__nand2_1.gds --schematic cells/ixora__nand2_1.spice \
        --template templates/dp10.toml --rules rules/sky130.tsv --out build/dp10

Read (`ixora/layout/read.py`) turns the GDS back into the stick description that the Draw stage takes, matches its devices to the schematic by net, W, L and model, draws it again on hd and refuses the cell unless the result equals the GDS shape for shape. It writes what it recovered into build/dp10/read. The Draw stage then places the same slots on dp10 and writes build/dp10/gds, build/dp10/lef (CLASS BLOCK) and build/dp10/spice, the row schematic under the slice cell's name with the bulks on the rails. `make slice` does this for the cells below and prints each cell's width, its compaction bound (the right edge of its shapes before rounding to the quantum) and the time it took.

| Cell | Width | Compaction bound | Locked goal | Pins (tracks) |
|---|---|---|---|---|
| ixora_dp10__inv_1 | 1.02 um | 0.94 um | 1.36 um | A 4, Y 2 |
| ixora_dp10__nand2_1 | 1.36 um | 1.36 um | 1.36 um | A 5, B 4, Y 2 |
| ixora_dp10__nor2_1 | 1.36 um | 1.36 um | 1.36 um | A 5, B 4, Y 2 |
| ixora_dp10__a21oi_1 | 2.04 um | 2.00 um | 2.04 um | A1 2, A2 3, B1 4, Y 5 |
| ixora_dp10__gdif1_1 | 3.06 um | 2.735 um | 2.72 um | A 5, B 4, Y 2 |

The widths and bounds are from `make slice` on 2026-12-20 at commit ff2801d, where each cell took under 0.4 s. gdif1 misses its goal: its lvt pass pMOS stands at the left end of the row cell's slot order, and its lvtn keeps lvtn.9 (0.38 um) from that edge, where a neighbour's hvtp can reach.

A slice cell differs from its row cell in three ways:
- The rails are met1, 0.48 um wide, centred on the bit boundaries, because bits alternate MX and share their rails. Under VGND lies a ptap strip and under VPWR an ntap strip, each one licon high, ending 0.135 um inside both side edges, with a licon on every vertical track that lies licon.7 inside the strip's ends. The strip's implant runs to the side edges, so it encloses the strip by 0.135 um there (nsd.5b and psd.5b ask 0.125 um), and the strips of two cells side by side stand 0.27 um apart (difftap.3). The cells therefore have no VNB or VPB port.
- Every signal pin is a met1 pad, 0.23 um across its track and 0.37 um along it, with an mcon on the li1 column of its net. Pins are on tracks 2 to 7. Tracks 1 and 8 stay free for routes through the bit. The pin plan in templates/dp10.toml gives the track of each pin by its position in the port list, one plan for each number of pins, and `--pins A=4,B=6,Y=5` overrides it for one cell. An input's gate contact runs from the pad track (4) to its pin track, and the output's pin goes on whichever column of its net gives the narrowest cell.
- The heights come from the same code as on hd: the tap strips set the lowest n diffusion (0.355 um) and the highest p diffusion (3.045 um), and the pad level, bands and wire levels follow from the implant and well edges, which the template loader computes from the template's stated numbers and the rule table (see A new bit pitch below). Above the keep-out around an lvt device, a band of hvtp at least hvtp.1 high stays whole across the cell, so that the hvtp of two mirrored bits meets with no gap across VPWR.

The pin-track test checks the built slice cells against the template and the rule table:

    build/venv/bin/python -m ixora.layout.pin_tracks --template templates/dp10.toml build/dp10/lef/*.lef --gds build/dp10/gds/*.gds

It prints a line for each cell and fails (exit 1), naming the cell, the pin and its offset in um, when a signal pin is not centred on a pin track, when its met1 is not as high across its track or is shorter along it than the pad that ct.1, m1.4, m1.5 and m1.6 give (the rule table is read with `--rules`), or when two pins of a cell share a track. It also fails when the met1 under a pin's label in the GDS differs from the pin in the LEF, and on any LEF or GDS that it cannot read. The fault in tests/faults/pin_off_track.patch draws pin A of ixora_dp10__nand2_1 half a track above its track, and the test then fails on that pin.

signoff's drc does not hold nsdm and psdm to their enclosure of diffusion and tap: it passes a slice cell whose tap strip runs to the side edges, where its nsdm or psdm ends, and the kit's KLayout decks have no nsd.5 or psd.5 rule. The implant check stands in for nsd.5a, nsd.5b, psd.5a and psd.5b, with their values from the rule table:

    build/venv/bin/python -m ixora.layout.implants build/hd/gds/*.gds build/dp10/gds/*.gds build/dp10/array/gds/*.gds

It grows every diffusion and tap shape of each GDS's top cell by its rule, with round corners, and fails (exit 1) where the grown shape leaves the implant that the shape lies under, naming the cell, the rule, the least enclosure in um and each place on the shape. It also fails on a shape under neither implant, a cell with no diffusion or tap, a table without one of the four rules, and a GDS that it cannot read or that has more than one top cell. A shape under both implants is held to the larger rule against their union. In `make test` it runs on every row cell, slice cell and the test array, built afresh, and all pass. The fault in tests/faults/tap_to_side_edge.patch draws the tap strips to the side edges again, and the check then fails on nsd.5b and psd.5b with an enclosure of 0.000 um at both edges of each slice cell.

`make slice` also tiles the dp10 test array, ixora_dp10__test_array, with the tiler (`ixora/layout/tile.py`). Its plan puts every slice cell beside every other in both flips, and under and over every other across both rails with the cell below and the cell above each in R0 and in MY, 168 cells in 18 bits (`make slice` on 2026-12-21 at commit 8ece701), and the array's schematic, Verilog model and bench deck are written from the same plan, never from the layout. For a template named NAME the tiler names the array ixora_NAME__test_array and writes it to build/NAME/array, unless `--name` and `--out` are given. A slice cell draws its li1 and met1 rails but no mcon between them, because the 0.34 um width quantum is under the least mcon pitch and no set of rail mcons drawn by the cells would suit every placement across a shared rail. The tiler draws the rail mcons on every other vertical track of the whole slice, and signoff takes a lone cell's two rail pieces as one port that the level above joins.

`signoff run signoff/ixora_dp10.toml` passes drc, lvs, pex, lef, original, logic, liberty, spec and rebuilt for the five cells, and arcs for every cell but gdif1, whose timing items fail against signoff's ideal sources and stand as tool rows in signoff/pending. It passes drc and lvs for the test array, whose bench (every input low and then high, every output against its cell's level) stands in for the logic check that signoff cannot make on its 326 inputs. The fault that removes poly.2 from the rule table fails drc on ixora_dp10__a21oi_1, the pin fault fails the pin-track test and the tap fault fails the implant check, as they must. The run ends `SIGNOFF OPEN`: signoff measures a block by the bounding box of all its layers, which takes in the half rails, taps and nwell that the cell shares with its neighbours, so the area goals stand as tool rows in signoff/pending, and a test of the LEF size against the same goals stands in. gdif1 is 3.06 um wide against its goal of 2.72 um, and that miss stands in signoff/pending too.

## A new bit pitch

A slice template states only what the datapath fixes. To make a new pitch, copy templates/dp10.toml and change its name, its height and its pin tracks. The retargeter then draws the slice cells on it with no other edit, and writes them into build/NAME unless you give `--out`. The test case tests/cases/templates/dp12.toml is such a copy at 12 tracks:

    build/venv/bin/python -m ixora.layout.retarget build/hd/gds/ixora__inv_1.gds --schematic cells/ixora__inv_1.spice \
        --template tests/cases/templates/dp12.toml

| Key | What you state | dp10 |
|---|---|---|
| `name` | the template's name, which goes into every cell name (ixora_NAME__inv_1) and the output folders | dp10 |
| `height` | the bit pitch in um, a whole number of 0.34 um tracks | 3.40 (10 tracks) |
| `tracks.pins` | the met1 tracks that may carry a pin | 2 to 7 |
| `tracks.pad` | the track of the gate contacts | 4 |
| `pins.plans` | the track of each pin by its position in the port list, one plan for each number of pins | [4, 2], [5, 4, 2], [2, 3, 4, 5] |
| `rails.layer`, `rails.width` | the rail layer and width | met1, 0.48 um |
| `pull_up`, `pull_down` | the device models | pfet_01v8_hvt, nfet_01v8 |

The template states no well, implant, hvtp or tap edge. The template loader computes each one from the height, the pad track and the rule table. The dp10 column is what the loader gives, and tests/test_retarget.py holds it against a derivation from the rules:

| Edge | Computed from | dp10 (um) |
|---|---|---|
| tap strips | one licon high, centred on each rail | -0.085 to 0.085, 3.315 to 3.485 |
| tap strip ends | inside each side edge by nsd.5b and psd.5b, and by half of difftap.3 to a neighbour's strip | 0.135 |
| lowest n and highest p diffusion | difftap.3 from the tap strips | 0.355, 3.045 |
| nsdm bottom (top of the ptap's psdm) | midway between psd.5b around the ptap and nsd.5a under the n band | 0.22 |
| psdm top (bottom of the ntap's nsdm) | midway between psd.5a over the p band and nsd.5b around the ntap | 3.18 |
| p band bottom | li.3 above the li1 that holds the mcon on the pad track | 1.785 |
| gate contact | as high as the p band (licon.9 and psd.5a, licon.14, poly.4 and licon.8a) and the pad's li1 (li.5) allow | 1.365 to 1.535 |
| psdm bottom | licon.9 above the gate contact | 1.645 |
| nwell and hvtp bottom | difftap.8 (with hvtp.3 and lvtn.4b) under the p band | 1.605 |
| n band top | licon.14 under the gate contact, poly.4 from its poly and difftap.9 from the nwell | 1.175 |
| nsdm top | nsd.5a above the n band | 1.30 |
| nwell top, and nwell past the side edges | difftap.10 around the ntap strip, and difftap.10 past the side edges, which is more than the strips and p diffusions, 0.135 um or more inside, need | 3.665, 0.18 |
| hvtp top | the rail, where it meets the hvtp of the mirrored bit | 3.40 |

Where the rules leave a choice, two rules decide. The p band starts at the lowest li1 of the p row, because a p contact cannot reach diffusion below it, and the gate contact then lies as high as the rules allow, which leaves the n band the most room. The edge between a tap implant and a device implant lies midway in the range that its two enclosures leave. With the pad track on 4, a taller pitch adds all its height to the p band (1.785 to 3.385 um at 11 tracks, 1.785 to 3.725 um at 12).

The loader refuses a template that cannot be drawn, and names the key and the value needed: a height that is not a whole number of tracks, a pin or pad track outside the bit or so close to a rail that its met1 pin would not keep m1.2 from it (tracks 1 to 8 on dp10), a pad track that leaves the n or p band under difftap.2 (0.42 um), and a slice template that types its own well or implant edges. The retargeter refuses a device wider than its band, naming the slice cell, the device, its W and the band's height. It refuses a cell whose hvtp band above an lvt device would be under hvtp.1, because two bits mirrored across VPWR would break that band. A diffusion contact with no room is refused with the rule or edge that sets each end of its window. Folding a device into fingers is not built, so a pitch of 8 tracks refuses every slice cell, and a pitch of 9 refuses each cell's 1.0 um pMOS (a 0.92 um p band).

## Tests

`make test` runs the project's own tests with pytest: the rule-table reader, the Compact stage (a two-gate stack that keeps poly.2, and one grid step when the rule is missing), Read (the round trip of the six row cells and its refusals), the retargeter (template and pin-plan cases, the slice schematic, the band check, the pin's column choice, and the slice cells' LEF size against the locked goals), the pin-track test (its cases of misplaced, misshapen and garbled pins, a GDS that disagrees with its LEF, and the freshly built slice cells), the implant check (each of its four rules met and a grid step short, a tap strip to the side edges, a shape outside or under neither implant, a butted shape, the worst finding first in both drawing orders, a rule value from the table, a missing rule, missing, garbled and unsuitable GDS, and every freshly built cell with the slice cells' tap strip ends), the tiler (its plan cases, the pairs that the test array's plan covers, the mirrored placement, the rail mcons of the slice and the array's schematic from its plan), the rule that every pMOS with a terminal on VPWR is pfet_01v8_hvt, the Draw stage on good and broken stick descriptions (with one listed miss, a same-net li1 notch under li.3 that the Draw stage does not see, held as a strict xfail), the Draw stage's features for the flip-flop (each drawn, each misuse refused, Read's refusal of each, and the trial master latch), the GDI bench's reader, its deck for the slice cell and its cross-checks (the restorer's trip point and VIL against a second simulation, and the B-falling restore time at tt against a hand estimate from the assist's current), the GDI study's transistor count, lead-in spread and leakage reader, the comparison report (its tables and picks from made-up figures, the slice table with the retarget log it reads, the flip-flop's tables and the kit reference's count, and cross-checks of its delays against signoff's arcs figure, a hand RC estimate, the slice Liberty and, for the flip-flop's clock-to-Q, the row Liberty), and the characteriser: its refusal of a missing or garbled netlist and of a point that never crosses (with no Liberty left behind), the slice cells' row cells, supplies and Liberty supply pins and the refusal of a slice cell with no schematic or LEF, the side-state picker, the table range, the Liberty reader and the Verilog writer, and cross-checks of the inverter's pin capacitance against its gate area (on the row cell's run and on the committed slice Liberty) and of its energy against C V^2, with gdif1's lead-in spread, and gdif1's input B behind the driver (the refusals of a driver entry, the deck with B behind the inverter, the driver runs' results and B's slews against the index at tt). The gdi_driven bench's reader, allowance and Liberty lookup have tests of their own. Checks that `signoff` makes (DRC, LVS, abutment, LEF, extraction, logic, Liberty and arcs) are not repeated there.

It also tests the flip-flop's characteriser (tests/test_characterize_sequential.py): a setup point at tt against a swept push-out curve of the same deck, Q at a rail after the lead-in with CLK = 0 and D = 1, a planted bracket that passes at its short end, a constraint index just past the kit's, the storage-node limit on two stand-in netlists, the worst of two sides in the Verilog model and the pulse table, missing and garbled result lines, and cross-checks of the minimum pulse width against a second simulation just above and below it and of one leakage state against an operating point with `.nodeset`. tests/test_characterize_convergence.py bisects two of its setup and hold points at the trial step and at a step ten times finer and holds them within 5 % or 2 ps. It does the same for gdif1's delay and rise transition with B falling behind ixora__inv_1 at ss, at the slowest slew and the least load.

`make test` also runs the flip-flop's bench at tt on the schematic of ixora__dfxtp_1 (tests/test_dff_bench.py) with its limits, three planted faults, a failing measure and cross-checks of each kind of figure, with one listed miss (the slow rise and fall delays at tt are 2.3 % apart, where the waveform check needs 3 % to catch a swap of their names, held as a strict xfail). It also tests the bench's sign-off mode: its refusals of a missing SIGNOFF_* variable, a missing netlist and a corner with no kit Liberty, the deck it writes, and two of its figures at tt against the runner's. The same bench runs on the extracted cell at all six corners as bench `dff` of signoff/ixora.toml, whose spec rows hold capture of both values at the corner's slowest kit clock slew, Q's movement at a 1.5 ns falling clock edge and every storage node within 10 % of VDD of a rail after the clocked lead-in. The flip-flop's datasheet, with its layout, is in doc/.

The Liberty and Verilog views, how they are made and their figures at tt and ss are described in the document Liberty and Verilog views of the row and slice cells, and the routed block, its settings and its figures in the document Routed block, both in doc/.
