Design review
=============

ixora-shift draws every cell once on the sky130_fd_sc_hd row, signs it off there and retargets it into a
pitch-matched datapath slice, as the plan (ixora-shift architecture) describes. The table lists the findings
against that plan from Design review of the architecture (DR1 to DR10), from a second reading of the plan
(R2-1 to R2-3), from the review of the swing assist (DR11 to DR13) and from the review of the characteriser
the routed block and the comparison report (R3-1 to R3-12), from the review of the retargeter (R4-1 to R4-5)
from building the retargeter and the slice cells (R4-6 to R4-10), from a trial of the slice templates at other pitches (R4-11 to R4-19), from a check of the slice cells'
implants against nsd.5b and psd.5b (R4-20) and from drawing and characterising the flip-flop (R6-1 to R6-5), each with its fix, the test or run that covers it and its status in this repository. When the
covering test belongs to a later step of the plan (ixora-shift architecture, section Order of work), you will
find the item in signoff/pending until that step is built.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 24 19 18

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status in this repository
   * - DR1
     - The routed block puts every kit logic cell in DONT_USE. With no buffer left, repair_design, buffer_ports and
       clock-tree synthesis stop with RSZ-0022, and the routed check cannot pass.
     - high
     - Only the kit combinational cells that the library replaces go in DONT_USE. The kit's buf, clkbuf, conb
       and diode cells stay usable.
     - ``make block`` reaching 6_final.odb, and a test that the mapped netlist holds no kit logic cell beyond
       buffers, ties and diodes.
     - Fixed. The block's DONT_USE_CELLS leaves the kit's buffers, clock buffers, delay buffers, tie, diode,
       tap, fill and decap cells and every flip-flop without scan or enable (those with set or reset too)
       usable, ``make block`` reaches 6_final.odb, and
       tests/test_block_netlist.py checks the synthesised and the final netlist.
   * - DR2
     - The lvt pass pMOS of gdif1, drawn to the top of the p band (y 2.485 um), comes within 0.47 um of the hvt
       pull-ups of a mirrored kit row, where the full Magic rules need 0.74 um between an lvt FET and an hvt
       pFET. An hvtp drawn per device leaves 0.235 um to the band of a neighbour, under hvtp.2.
     - high
     - hvtp is a full-width band from y 1.25 to 2.72 um. The lvt p diffusion ends at y 2.215 um or lower, and
       lvtn keeps 0.38 um (lvtn.9 in the rule table) from every edge that the hvtp of a neighbour can reach. The
       same holds across the shared rails of the slice.
     - The signoff abutment check of gdif1 against the kit cells in every flip. A pytest case in
       tests/test_draw.py on the top of the lvt diffusion and the lvtn margins. The signoff drc on the
       mirrored bits of the slice.
     - Built in gdif1 (pfet_01v8_lvt, L 0.35 um, W 0.65 um, diffusion from y 1.485 to 2.135 um, lvtn 0.18 um
       around the gate). The lvtn keeps lvtn.9 from both side edges, the top edge and the hvtp of the
       restorer, and the hvtp band is left out only within lvtn.9 of the lvtn. drc, lvs, lef, abutment
       and original pass on all five row cells (``signoff run signoff/ixora.toml --only
       drc,lvs,lef,abutment,original``), and the pytest case passes. The slice part is a later step and
       stands in signoff/pending.
   * - DR3
     - At sf_cold the weak 0 through the lvt pass pMOS stays above the trip point of the restorer, so Y is far
       from VDD after a 6 ns step. The plan had called this a sizing task.
     - high
     - The trip table is corrected per corner, and the swing assist of R2-1 replaces any ``step_ns``. The GDI
       bench states the swing and both restore times of every GDI cell per corner in ``[[spec]]`` rows.
     - The GDI bench (bench ``gdi`` in signoff/ixora.toml), which prints the weak 0 at 1 and 6 ns, the
       strong 1, the restorer's VIL and both restore times at all six corners. The signoff logic check of
       gdif1 (and later gdif2 and gdimuxi) at every corner.
     - Covered for gdif1. Before the assist the restorer bench gave, at schematic level, a weak 0 of 0.624 V
       at 6 ns against a trip point of 0.595 V and 141 ns to 0.9 VDD at sf_cold, and the extracted cell took
       184.6 ns (spec check of ``signoff run``). With the assist the weak 0 on the extracted cell is still
       0.640 V at 6 ns at sf_cold, as the plan expects, but Y needs only 0.533 ns, and the logic check passes
       at all six corners without ``step_ns`` (``signoff run signoff/ixora.toml``). gdif2 and gdimuxi stand
       in signoff/pending until they are drawn.
   * - DR4
     - The GDI slice at ss with the default signoff vector step of 6 ns leaves 358 of 512 vectors away from a
       rail. The worst case settles in 53 ns through four weak-0 carry stages. The static-carry fallback
       keeps GDI multiplexers for X and Sum.
     - high
     - The ``step_ns`` of the slice comes from the worst case measured on the extracted slice at ss, with margin.
       A ``[[spec]]`` row holds the all-propagate settle time. The fallback is a whole static bit (a22oi for
       X and Sum, o22ai for the carry) tiled as its own slice. Corners that do not fit CI are pending with
       the reason.
     - ``signoff run --only logic`` on the slice with and without ``step_ns``, and the all-propagate bench
       at ss and sf_cold.
     - The slice is a later step and is not built. The item stands in signoff/pending.
   * - DR5
     - The dropped-rule fault removes poly.2. The series gates of the dp10 nand2 are then placed at zero
       distance and merge. The kit deck reports a gap below the rule but not shapes that touch, so drc
       passes and only lvs sees the short.
     - medium
     - Every constraint edge between two distinct columns has a floor of one grid step (0.005 um). A missing
       spacing row then leaves a gap that drc reports.
     - A case in tests/cases with a two-gate stack and no poly.2 that must come out 0.005 um apart, and the
       fault run failing drc on the dp10 nand2.
     - Fixed. The Compact stage (ixora/layout/compact.py) keeps one grid step between any two shapes that a
       rule separates, even where the rule is missing. tests/test_compact.py draws the two-gate stack of
       tests/cases/sticks with and without poly.2 (0.21 and 0.005 um). The fault is caught on the dp10 a21oi
       (R4-2), not on the nand2.
   * - DR6
     - The pin-shift fault moves a dp10 pin by half a track (0.17 um). The pin still overlaps a strap on its
       nominal track, so lvs of the slice stays clean. A tiler that refuses the pin stops the build, which
       signoff counts as a crash, not a catch.
     - medium
     - The fault is a command fault that redraws only the dp10 cells and runs the pin-track test, whose
       message names the pin and its offset. The tiler refuses off-track pins in its own test case.
     - The fault run, clean and patched, and a tiler case with a pin 0.17 um off its track that must be
       refused.
     - Fixed for the dp10 cells. The ``[[fault]]`` tests/faults/pin_off_track.patch moves pin A of the dp10
       nand2 0.17 um off track 5 in the Draw stage, ``make slice`` builds, and the pin-track test
       (ixora/layout/pin_tracks.py) fails naming the pin and its offset. The tiler's own refusal of an
       off-track pin comes with the slice.
   * - DR7
     - The GDI pMOS of gdif2 is a pull-up from VPWR to the unrestored node, but the plan made every GDI pass pMOS
       lvt, against the hvt pull-up rule and with no gain.
     - medium
     - lvt is used only where a device passes a signal. A pMOS with a terminal on VPWR is pfet_01v8_hvt.
     - tests/test_pull_up.py over cells/\*.spice, and the signoff lvs, which compares device kinds.
     - Covered now. The pytest file passes on the five row cells, and lvs passes on them.
   * - DR8
     - The dp10 minimum pin (0.14 x 0.26 um) is under the area of m1.6 and cannot enclose the mcon (m1.4,
       m1.5). Two pads of legal size on adjacent tracks at the same x break m1.2.
     - medium
     - A pin is 0.23 um across its track and at least 0.37 um along it. Pins on adjacent tracks keep 0.14 um
       of metal apart in x. m1.4, m1.5 and m1.6 are rows of the rule table.
     - The signoff drc on every dp10 cell, and a pin-track case with a pin too tall for its track that must
       fail.
     - Partly fixed. The Draw stage sizes every dp10 pin from m1.4, m1.5 and m1.6 (0.23 by 0.37 um), and
       Compact keeps m1.2 between pins, so pins on adjacent tracks never share an x; signoff's drc passes on
       the dp10 cells and the test array. The pin-track test refuses a pin too tall for its track
       (tests/cases/pin_tracks/too_tall.lef and two_tracks.lef).
   * - DR9
     - The plan's hand count of pin access for sky130_fd_sc_hd__nand2_1 gave Y 5, but the stated definition
       gives 6, so a correct tool would fail the cross-check.
     - medium
     - The definition is stated exactly (merged li1 shape, mcon centred on the track, any x), with the count
       A 1, B 1, Y 6.
     - The pin-access unit test on the LEF of the kit nand2_1, kept as a fixture.
     - Fixed. ixora/layout/pin_access.py counts from a LEF and from a GDS, tests/test_pin_access.py holds the kit's
       nand2_1 LEF as a fixture (A 1, B 1, Y 6), and the two counts agree on every own cell.
   * - DR10
     - Loading the combined models of the PDK takes 9 to 11 s per ngspice process. One process per cell, corner
       and arc adds 9 to 17 minutes of loading that the characterisation budget left out.
     - medium
     - One process per cell and corner loops over every arc, side state and point (about 20 loads). The
       budget line is replaced by a timed 2-core run.
     - ``make lib`` timed under ``taskset -c 0,1``, printing the count of ngspice starts.
     - Fixed. ``make lib`` starts 10 ngspice processes for the five row cells at tt and ss and took 76.8 s on
       2 cores in the clean-clone CI run that the CI time budget names.
   * - R2-1
     - The GDI pass stage cannot restore at the locked sf_cold corner, and no step of the plan changes the
       circuit.
     - high
     - The swing assist, a change to the architecture with its own review (DR11 to DR13): a pfet_01v8_hvt from
       VPWR to Y with its gate on B, on whenever B is low, which covers every state in which N holds only a
       weak 0. It drives Y to the restorer's own level and never touches N. Restorer sizing had been tried
       first and moved the trip point by at most 0.010 V.
     - The signoff logic check of gdif1 at all six corners with the default logic step, and the GDI bench's
       binding rows gdif1_restore_fall and gdif1_restore_rise on the extracted cell at every corner.
     - Fixed in gdif1. ``signoff run signoff/ixora.toml`` passes logic for gdif1 at all six corners with no
       ``step_ns``, and the extracted cell restores after B falls in 0.533 ns at sf_cold, against 184.6 ns
       without the assist. The study candidates (the 4-transistor stage, the transmission-gate variant and a
       static nand2b-like reference) are compared at every corner in the GDI datasheet of ixora__gdif1_1.
       gdif2 and gdimuxi carry the same assist when drawn and stand in signoff/pending.
   * - R2-2
     - The sense of the carry-in of the slice is not stated, so a settle-time bench can drive the fast edge
       instead of the slow one.
     - medium
     - Name the carry ports of the array by sense (``cin``, the true carry into bit 0, and ``cout``, the true
       carry out of bit 3), and define the settle row on the true carry falling from 1 to 0.
     - The all-propagate settle bench on the slice.
     - The slice is not built yet. The item stands in signoff/pending.
   * - R2-3
     - The dp10 configuration has no abutment check, so half of the dp10 cells are never placed beside
       another cell, because the slice uses only some of them.
     - medium
     - A tiled test array with ``row = false`` that places every dp10 cell beside, and across each shared
       rail from, every other cell.
     - The signoff drc on that array.
     - Fixed. ``make slice`` tiles ixora_dp10__test_array from a plan that puts every slice cell beside
       every other in both flips and under and over every other across both rails in every flip (168 cells in
       18 bits, R4-19);
       its schematic comes from the same plan, and signoff's drc and lvs pass on it. tests/test_tile.py
       counts the pairs of the plan.
   * - DR11
     - The assist adds a poly column to gdif1, so the cell needs more than the locked goal of 5 sites
       (6.256 um2, the kit's nand2b_1).
     - high
     - None that keeps the assist. The goal stands, the layout aims at it, and the miss stands in
       signoff/pending with the measured width.
     - signoff's goals check on ixora__gdif1_1.area_um2.
     - gdif1 is drawn in 6 sites (7.5072 um2). The Draw stage needs at least 2.735 um for it (the stick
       description drawn with ``sites = 5``), over the 2.300 um of 5 sites. The B input reaches the p-row-only
       assist gate through a gate contact under the assist's drain, and N reaches its restorer gate over the
       assist's VPWR column, so no second metal is used. The goals row stands in signoff/pending.
   * - DR12
     - gdif1's B-rising delay depends on how long the cell sat with A = 0 and B = 0, because N's starting
       level does, so a characteriser with another lead-in disagrees with signoff's arcs check.
     - medium
     - Every arc of the characteriser starts from the DC operating point of its initial input state. A test
       measures the spread against a short lead-in, and the datasheet states it.
     - The study runner's B-arc bench at tt and ss (lead-in of 2 ns against the DC point), and later a
       characteriser test with two lead-ins.
     - Fixed. Every arc of ``make lib`` starts from the DC point. Since gdif1's tables are taken behind
       ixora__inv_1, signoff's arcs check fails on gdif1's timing items (tool rows in signoff/pending). The
       characteriser's test (tests/test_characterize_figures.py) runs the B-rising arc at tt at the third
       slew and load of the table, with B behind ixora__inv_1, and printed 136.1 ps from the DC point against
       109.2 ps after a 2 ns lead-in (19.8 %, on 2026-12-21 at commit baf009a). The study (ixora__gdif1_1 GDI
       datasheet, section B-arc delay and the level of N) gives 12.6 % at tt and 15.6 % at ss on its own
       bench (the GDI study on 2026-12-20 at commit 754fd69).
   * - DR13
     - After a weak-0 edge the weak 0 on N holds the restorer nMOS partly on against the assist, so the cell
       draws far more than its DC leakage for a microsecond or more, which a Liberty leakage value hides.
     - medium
     - The DC value is quoted only as the settled figure. The GDI bench reports the supply current 10 ns,
       100 ns and 1 us after the weak-0 edge and the tail energy, per corner.
     - The GDI bench's stretch rows gdif1_supply_10ns, gdif1_supply_100ns, gdif1_supply_1us and
       gdif1_tail_energy on the extracted cell at all six corners, printed by signoff's spec check.
     - Measured. On the extracted cell at sf_cold the cell draws 1182 nA 10 ns after the edge, 187 nA at
       100 ns and 34.3 nA at 1 us, and 228 fJ from 1 ns to 2 us after it (signoff's spec check on 2026-12-20
       at commit 754fd69). At the other five corners the tail is at most 20.2 nA at 10 ns and 2.62 fJ. The stretch rows
       miss at sf_cold and gate nothing, and the weak 0 there stays 0.110 V above the restorer's VIL.
   * - R3-1
     - Leakage at ngspice's default gmin of 1e-12 S is set by gmin, not by the devices: the inverter's
       state with A low gave 3.445 pW at that gmin and 0.208 pW at 1e-15 S (signoff's arcs check prints both),
       so a Liberty leakage figure would be up to 17 times the devices' own.
     - medium
     - ``[spice] options = "gmin=1e-15"`` in signoff/ixora.toml. The characteriser reads the same options, so
       its runs and signoff's checks simulate alike.
     - signoff's arcs check, which compares three leakage states of every cell at tt and ss at the configured
       gmin.
     - Fixed. The arcs check's leakage items pass for every cell, and so does the spec check with the same
       option.
   * - R3-2
     - Internal energy that subtracts the supply current of the window's last time point as leakage picks up
       the solver's step noise there (up to 2.3 uA on a 116 fF load at ss), so one a21oi table value read
       109.6 fJ against 8.7 fJ in signoff's arcs check.
     - high
     - The static current after the edge is taken from the operating point of the arc's final inputs, and
       energy and input charge are integrated from the start of the measured edge.
     - signoff's arcs check on one grid point per table and run, and the energy cross-check in
       tests/test_characterize_figures.py (inverter rise plus fall energy against C V^2 of the load and the
       cell's own capacitance, ratio 1.11, bound 0.71 to 1.41).
     - Fixed. The arcs check passed in the CI run and in six more draws of grid points (``--seed`` 1 to 6).
   * - R3-3
     - ngspice starts two OpenMP threads per process whatever OMP_NUM_THREADS says. Two characterisation runs
       on 2 cores then spin against each other: the inverter's run took 886 s instead of 8 s.
     - high
     - Every run folder's .spiceinit is the kit's spinit with ``set num_threads=1`` (ixora/models/ngspice.py), for
       the characteriser, the GDI bench and the test decks alike.
     - ``make lib`` in the timed 2-core CI run of the CI time budget.
     - Fixed. ``make lib`` took 76.8 s on 2 cores.
   * - R3-4
     - gdif1's lvt pass pMOS leaks with its gate and source at VDD and its drain on the grounded N: with A = 1
       and B = 1 the cell draws 4.48 nW at tt, about 3000 times the 1.5 pW mean of the static row cells, and
       its mean over states is 1.12 nW.
     - medium
     - None in this step. A standard-Vt or longer pass device lowers it but raises the weak 0 on N, which
       the assist and the restore rows bound. The figure is stated in the Liberty and in the description of
       the views.
     - The leakage states of the tt Liberty, held by signoff's arcs check.
     - Open. Measured by ``make lib``; at ss (-40 C) the mean is 0.27 pW.
   * - R3-5
     - With every kit logic cell dont_use, ABC's merged library held only the row cells (it kept the kit's
       cells only while a kit inverter stayed usable), and its mapper stopped with no buffer in it ("ABC
       failed with status B"), so no block could be synthesised onto the row cells.
     - high
     - A row buffer, ixora__buf_1 (two inverters, 4 sites), drawn, characterised and signed off like the
       other row cells.
     - ``make block``, whose synthesis now maps onto the row cells alone, and signoff's checks on
       ixora__buf_1.
     - Fixed. The buffer needs 4 sites against the kit's 3, and that goal stands in signoff/pending.
   * - R3-6
     - The Draw stage wrote GDS with a 5 nm database unit. The flow took that unit for the merged block GDS
       while placing in 1 nm, so the block came out five times too large and failed DRC and LVS everywhere.
     - high
     - The Draw stage writes GDS in the kit's 1 nm unit.
     - signoff's routed check on the block.
     - Fixed.
   * - R3-7
     - gdif1's lvt pass device keeps hvtp away from the first 1.495 um of the cell's n-well edge. Two gdif1
       facing each other across a shared n-well, offset by 3 or 4 sites, leave an hvtp neck of 0.345 um or a
       gap of 0.115 um (hvtp.1 or hvtp.2), which the block's first routing hit. No gap width avoids every
       offset, and shapes that meet only at a corner fail too.
     - high
     - gdif1's LEF declares ``SYMMETRY Y`` (the stick key ``symmetry``), so it is placed only in N rows and
       never faces another gdif1 across an n-well. Every other cell keeps ``X Y R90``.
     - signoff's routed check on the block, where all nine gdif1 sit in N rows, and a test that every cell
       with an lvt device declares ``SYMMETRY Y``.
     - Fixed for placement by a flow that honours LEF symmetry, as OpenROAD's detailed placer does. The
       abutment check places cells above one another only at the same x.
   * - R3-8
     - The flow's buffer removal deletes the block's structural ixora__buf_1, and a dont_touch mark that
       keeps it also keeps global_connect from tying its supply pins, which LVS then finds open.
     - medium
     - The mark is set before the floorplan, lifted for the power grid step and set again after it.
     - signoff's routed check (LVS) and the netlist test, which needs every row cell in the final netlist.
     - Fixed.
   * - R3-9
     - A comparison that reads the own cells from the Liberty tables and the kit cells from the kit's Liberty
       mixes two methods and two netlists, so the ratios would hold the methods' difference.
     - medium
     - ``make report`` extracts both sides with ``signoff extract`` and simulates both with the
       characteriser's deck at the one report point (0.1 ns into four ixora__inv_1 inputs).
     - tests/test_report.py: the report's inverter delay against signoff's arcs figure at signoff's grid point,
       and against a hand RC estimate; the transistor count against signoff's lvs device count.
     - Fixed. The static cells come out within 1 % to 2 % of the kit's cells of the same sizes at tt and ss.
   * - R3-10
     - gdif1's B charges N, so tables with an ideal source on B ran up to 37 % fast behind ixora__inv_1.
     - high
     - B is held and switched through ixora__inv_1, ramped to the index slew.
     - Bench row gdif1_a_fall_driven; tests/test_report.py.
     - Fixed.
   * - R3-11
     - Every own input reached one met1 track, and ixora__a21oi_1 fell short of the kit's a21oi_1 (A1 1
       against 3, B1 1 against 2), so a router had less room to reach the row cells than the kit's.
     - medium
     - A gate contact lists the ``tracks`` its li1 column runs over. Every input now reaches two or three
       tracks at the same widths. To make room, five source contacts have fewer licons (nand2's two VPWR
       contacts and nor2's left VPWR contact 3 to 2, nor2's right VGND contact and a21oi's d3 VGND contact 2
       to 1), as the kit's a21oi_1 and buf_1 have; the extraction is C-only, so their resistance is not
       simulated.
     - tests/test_draw.py, which holds every own input to at least its kit pin's count, and the pin-access
       table of ``make report``.
     - Fixed. The routed block and every signoff check pass on the redrawn cells.
   * - R3-12
     - gdif1's driven B points stepped at 1/500 of a window holding the driver's ramp, so B falling's
       slowest-slew transition ran up to 6 % slow.
     - low
     - The step leaves out the driver's ramp beyond a source ramp.
     - tests/test_characterize_convergence.py
     - Fixed.
   * - R4-1
     - The locked slice goals (every central cell no wider than its kit cell in whole 0.34 um columns) lie below
       any layout. a21oi has four contacted columns and three gates, 1.78 um, so 2.04 um on the quantum
       against 1.70, and gdif1's p row is two islands, at least 2.51 um, so 2.72 um against 2.04.
     - high
     - The goals are the compaction lower bounds rounded up to whole columns: 1.36 um for inv, nand2 and nor2,
       2.04 um for a21oi and 2.72 um for gdif1, at the 3.40 um bit pitch.
     - signoff's goals check on signoff/ixora_dp10.toml, and the width and compaction bound that ``make slice``
       prints for each cell.
     - Met for the four static cells on their LEF size (inv 1.02 um, nand2 and nor2 1.36 um, a21oi 2.04 um,
       ``make slice`` on 2026-12-20 at commit ff2801d), checked by tests/test_retarget.py. signoff's own
       figure for a block is the bounding box of all layers (R4-7), so its goals rows stand open as tool
       rows. gdif1 is 3.06 um against 2.72 um (same run), a miss in signoff/pending.
   * - R4-2
     - With poly.2 removed, nand2's A and B gates stay 0.27 um apart, because the p-row Y contact between them
       is held by licon.11a, so a fault naming drc on the dp10 nand2 would be missed.
     - medium
     - The dropped-spacing-row fault names drc on the dp10 a21oi. The two-gate case of DR5 stays in
       tests/cases.
     - The ``[[fault]]`` of signoff/ixora_dp10.toml (tests/faults/drop_poly_space.patch, built by
       ``make slice``), which must fail drc on ixora_dp10__a21oi_1 at poly.2.
     - Fixed. On dp10 the a21oi's gates are held apart by its pins, not by poly.2, but its A1 and A2 gate
       contacts are held by poly.2 with the four-pin plan of templates/dp10.toml (inputs on tracks 2 to 4),
       and the fault run of ``signoff run signoff/ixora_dp10.toml`` on 2026-12-20 fails drc at poly.2 on
       it. Of the four-pin plans that keep a21oi at 2.04 um, the plan with its inputs on tracks 5 to 3
       leaves no shape held by poly.2, so with it the fault could not show.
   * - R4-3
     - On hd exactly one 0.17 um poly contact fits between the diffusion bands, so the flip-flop's gate
       contacts at more than one level cannot be drawn.
     - high
     - The flip-flop's additions to the stick format hold per-island offsets from the band edge and nsdm or
       psdm cut-outs; Read refuses both.
     - tests/test_draw_features.py with the stick cases in tests/cases/sticks (feature_offset,
       feature_high_contact, feature_nsdm_cutout, feature_split_gate and the trial master latch), and
       signoff's drc, lvs and abutment on ixora__dfxtp_1 once it is drawn.
     - Built in the Draw stage. A second contact level lies 0.54 um above the first (licon.8a on both and
       poly.2 between them, so the two halves of a split gate can each be contacted in one column); a
       contact there needs a psdm cut-out (licon.9) and any pMOS island it crosses raised clear of it. The
       trial master latch, drawn with these features, passed signoff's drc and lvs in a configuration of its
       own on 2026-12-20, which is not part of CI. The flip-flop's own checks stand in signoff/pending
       (plan:cell:ixora__dfxtp_1).
   * - R4-4
     - The round trip covers every row cell, and Read refuses straps, split gates and contact levels, so the
       flip-flop fails the test once it lands.
     - medium
     - The round trip covers the row cells that the slice uses; a case holds that Read refuses the flip-flop
       and names the feature.
     - tests/test_read.py, the round trip over inv, buf, nand2, nor2, a21oi and gdif1, and
       tests/test_draw_features.py, which draws a case of each of a split gate, a strap, a second contact
       level, an offset island and a cut-out and holds Read to refuse it, naming the feature.
     - Fixed. Read looks for the five features first and names the first that it meets.
   * - R4-5
     - The retargeter's second step put the buffer on dp10 before the flip-flop, against the order of the
       specification.
     - medium
     - The buffer's slice cell moves to the step of the remaining cells.
     - The order of the issues.
     - ``make slice`` retargets inv, nand2, nor2 and a21oi only. The buffer's slice cell stands in
       signoff/pending.
   * - R4-6
     - The dp10 width quantum (0.34 um) is under the least mcon pitch (0.36 um), so no lattice of rail mcons is
       the same for every placement. A nand2 under an inv one column over, sharing VPWR, puts two rail mcons
       0.17 um apart (one column of 0.34 um less one 0.17 um mcon), under ct.2. Each cell alone passes drc.
     - high
     - A slice cell draws its li1 and met1 rails but no mcon between them, and labels both, so signoff takes
       them as pieces of one port that the level above joins (``joined``). The tiler draws the rail mcons on
       every other vertical track of the whole slice. The tap licons sit on the vertical tracks, so the
       licons of any two cells side by side keep licon.2.
     - signoff's drc and lvs on the dp10 test array; tests/test_tile.py holds the tiler's rail mcons to ct.2
       and each slice cell to no rail mcon of its own.
     - Fixed. A slice cell alone no longer joins its rails: only a tiled slice does.
   * - R4-7
     - signoff measures a cell with ``row = false`` by the bounding box of every drawn layer. The dp10
       template centres rails, tap strips, implants and nwell on the bit boundaries, so the figure takes in
       what the cell shares with its neighbours: 5.467 um2 for a 1.02 um inverter whose area is 3.468 um2
       (``signoff run signoff/ixora_dp10.toml`` on 2026-12-20 at commit ff2801d).
     - medium
     - None in the design: the shared halves are what the plan's template asks for. The goal rows stand in
       signoff/pending as tool rows, and a test of the LEF size against the locked goals stands in.
     - tests/test_retarget.py, ``test_slice_cells_meet_the_locked_area_on_their_lef_size``.
     - Open as a tool item in signoff/pending.
   * - R4-8
     - Read recovers only what the Draw stage draws, and some sticks draw the same: on hd a ``short`` p
       contact can equal a ``full`` one, which differs again on dp10, and a stick's symmetry is in no GDS.
     - medium
     - Read writes the first option that redraws the GDS exactly. The retargeter gives every slice cell the
       symmetry X Y, which the mirrored bits need.
     - tests/test_read.py's round trip on hd; signoff's drc and lvs on the dp10 cells.
     - Known limit. No slice cell of this step has such a contact, and a cell drawn by hand is refused (in
       signoff/pending).
   * - R4-9
     - On dp10 the hvtp band of a cell with an lvt device was cut through to the rail, as on hd, so two such
       cells across VPWR left narrow hvtp between their gaps: the test array failed hvtp.1 at (42.125, 17.0)
       in ``signoff run signoff/ixora_dp10.toml --only drc,lvs,lef`` on 2026-12-20.
     - high
     - Where the band above the lvtn's keep-out is at least hvtp.1 high, it stays whole across the cell, so
       the hvtp of two mirrored bits meets with no gap. On dp10 the p band now starts at 1.785 um (R4-11),
       which leaves 0.405 um; the hd row keeps its cut through and gdif1's SYMMETRY Y.
     - signoff's drc on the dp10 test array, which puts gdif1 across VPWR from every cell.
     - Fixed.
   * - R4-10
     - signoff's logic check builds its model of a cell from every input, and on the test array's 415 inputs (326 since R4-19)
       it held over 4 GB after 5 minutes with no result, even with two configured vectors
       (``signoff run signoff/ixora_dp10.toml --only logic`` on 2026-12-20, stopped by a 300 s time-out).
     - medium
     - The array's ``[[cell]]`` names a bench and its reason in place of the logic check: the tiler writes a
       deck that drives every input of the extracted array low and then high, and the spec row
       array_outputs holds every output within 10 % of VDD of its cell's level at all six corners. Each
       cell's own logic is checked in full on its own.
     - The spec row array_outputs of signoff/ixora_dp10.toml; tests/test_tile.py checks each cell's level
       at both input levels.
     - Stands in for the logic check of the array only.
   * - R4-11
     - The slice template typed every well, implant and hvtp edge, so trial dp11 and dp12 templates needed
       five numbers changed and six edges worked out from the Draw stage's code.
     - high
     - The template loader computes every slice edge from the height, the pad track and the rule table, and
       templates/dp10.toml keeps only the stated numbers. Where the rules leave a choice, the p band starts
       at the lowest li1 of the p row and the gate contact lies as high as the rules allow, so every dp10
       shape from the p band down lies 25 nm lower than with the typed edges (nwell and hvtp bottom 1.605,
       psdm bottom 1.645, nsdm top 1.30 um, nwell overhang 0.18 um); widths and pin tracks are unchanged.
     - tests/test_retarget.py (the dp10 edges against a derivation from the rules, dp11 and dp12 templates
       made by changing name, height and pin tracks retargeting all five cells); signoff's checks on the
       dp10 cells.
     - Fixed. The dp10 views were made again from the moved cells.
   * - R4-12
     - dp10 with the nwell and hvtp bottoms at 1.50 um drew inv, which then failed diff/tap.9 four times,
       because no code read difftap.9.
     - high
     - A slice template no longer types edges (one that does is refused), and the n band keeps difftap.9
       from the nwell in the loader and in the Draw stage.
     - The wells_typed template case and the dp10 derivation test in tests/test_retarget.py.
     - Fixed.
   * - R4-13
     - At 9 tracks with edges tuned by hand, gdif1's hvtp band above its lvt cut was 0.245 um, under
       hvtp.1, and was cut through with no message; two gdif1 mirrored across VPWR then failed hvtp.2.
     - high
     - A slice cell whose hvtp band above the lvtn keep-out would be under hvtp.1 is refused. With computed
       edges a 9-track pitch refuses gdif1 earlier, on band fit (a 0.92 um p band for its 1.0 um pMOS).
     - tests/test_retarget.py (the 9-track case, and an lvt width drawn at 0.675 um and refused at 0.68 um
       on dp10).
     - Fixed, by refusal.
   * - R4-14
     - A height of 3.60 um, not a whole number of 0.34 um tracks, was accepted, and every bit above bit 0
       had its tracks 0.06 um off the lattice.
     - medium
     - The loader refuses it and names the nearest whole heights (3.40 and 3.74 um).
     - The height_off_tracks template case, and 3.405 um refused.
     - Fixed.
   * - R4-15
     - A pin track under a rail was accepted by the loader, and ``--pins Y=10`` then failed with "no li1
       column reaches track 10".
     - medium
     - The loader refuses a pin or pad track outside the bit or within m1.2 of a rail, naming the allowed
       range (tracks 1 to 8 on dp10), and a pad track that leaves a band under difftap.2.
     - The pin_under_rail, pin_outside_bit, pad_under_rail, pad_outside_bit, pad_too_low and pad_too_high
       template cases.
     - Fixed.
   * - R4-16
     - An 8-track pitch was refused with the row cell's GDS path and no band width.
     - medium
     - The refusal names the slice cell, each device that does not fit (model, gate, slot), its W and the
       band's height and edges.
     - tests/test_retarget.py (dp8 refuses the inverter by name; 1.26 um drawn and 1.265 um refused on
       dp10).
     - Fixed.
   * - R4-17
     - With the p band 15 nm lower than dp10's, a21oi was refused with "no licon fits in slot d2, row p,
       contact top", which names the slot and not the cause.
     - low
     - The message gives each end of the contact's window with the rule or edge that sets it.
     - tests/test_retarget.py (the lower p band names li.3 from the p_mid wire and licon.5c).
     - Fixed.
   * - R4-18
     - The tiler's array was named ixora_dp10__test_array, and the retargeter's and the tiler's ``--out``
       defaulted to build/dp10, whatever the template.
     - low
     - Both follow the template's name: ixora_NAME__test_array, build/NAME and build/NAME/array.
     - tests/test_retarget.py and tests/test_tile.py on a dp11 template.
     - Fixed.
   * - R4-19
     - Across each shared rail the test array placed every pair of cells in R0 only, so two gdif1 mirrored
       across VPWR, which failed hvtp.2 in a trial at 9 tracks, were never placed.
     - high
     - The plan places every ordered pair of cells across VGND and across VPWR with the cell below and the
       cell above each in R0 and in MY, as well as side by side in both flips: 168 cells in 18 bits
       (``make slice`` on 2026-12-21 at commit 8ece701).
     - tests/test_tile.py (all 200 pairs across the rails and 100 side by side; the old all-R0 plan and a
       plan with one flip changed are refused); signoff's drc and lvs on ixora_dp10__test_array.
     - Fixed.
   * - R4-20
     - A slice cell's tap strip that runs from one side edge to the other, where its nsdm or psdm also
       ends, has an enclosure of 0 um at a cell alone and at every bit end of a slice, where nsd.5b and
       psd.5b ask 0.125 um. signoff's drc passes it; the kit's KLayout decks have no nsd.5 or psd.5 rule.
     - high
     - Each strip ends 0.135 um inside both side edges: nsd.5b and psd.5b, and half of difftap.3, so that
       the strips of two cells side by side stand 0.27 um apart. The implant still runs to the side edges.
       The licons keep their vertical tracks, and ``make slice`` and ``make slice-lib`` on 2026-12-24 at
       commit c85216d gave LEF, Liberty and Verilog views equal to the committed ones.
     - The implant check (``python -m ixora.layout.implants``) in tests/test_implants.py on every row cell,
       slice cell and the test array; the fault tests/faults/tap_to_side_edge.patch in
       signoff/ixora_dp10.toml; signoff's drc and lvs on the slice cells and the test array.
     - Fixed.
   * - R6-1
     - A met1 strap is 0.23 um across its track (the L1M1 via pad) and m1.2 asks 0.14 um, so straps on
       adjacent tracks cannot overlap in x. The flip-flop's first description, with straps on tracks 1 to 4,
       was refused by the Compact stage ("met1 of clkn crosses met1 of m").
     - medium
     - At most three straps stand side by side, on tracks that are not adjacent: clkn on 3, clkp on 5, and m,
       s and sb end to end on 1.
     - The Compact stage's crossing refusal; signoff's drc on ixora__dfxtp_1.
     - Fixed in the flip-flop's description.
   * - R6-2
     - The stick format asked every gate contact's track list to hold the pad track 3, which a second-level
       contact does not touch, so a p half could reach the strap on track 5 only by a column down over the
       first level, where it blocks the contact of the n half in the same column. With the poly.2 fault
       planted, a rule that named the tracks covered by the contact's own li1 also refused the flip-flop,
       because the second level then moves down onto track 4.
     - medium
     - Only a first-level contact must list the pad track. A second-level contact's column joins it from
       whichever tracks it names.
     - tests/test_draw.py (tracks_miss_pad_track); ``make cells`` on the flip-flop.
     - Fixed.
   * - R6-3
     - With clkn on track 3 and clkp on track 5, the master feedback and the slave transmission gate (n half
       clkp, p half clkn) each need two gate-contact columns 0.34 um apart, and every node joins its n and p
       contacts by an li1 column, so about 17 li1 columns at 0.34 um stand across the cell. The flip-flop is
       20 sites wide against the kit's 16, with a bound of 9.130 um from the Compact stage.
     - medium
     - None designed. The miss stands in signoff/pending with the measured width and the bound.
     - signoff's goals check on ixora__dfxtp_1.area_um2.
     - Open.
   * - R6-4
     - A pMOS island raised clear of the second contact level is at most 0.565 um wide on hd, so the
       schematic's 0.64 um pMOS of the CLK, input, master and slave inverters would each have needed an island
       of their own, about one site each.
     - low
     - Those pMOS are 0.42 um wide on the raised island, and the clkn inverter has the output inverter's
       widths so that both share one island. The flip-flop bench was run again on the resized schematic at all
       six corners.
     - Bench ``dff`` of signoff/ixora.toml on the extracted cell at six corners; ``make dff-bench``.
     - Fixed. Race-through stays under 1.6 mV at every corner (``make dff-bench`` on 2026-12-21 at commit
       0688b6d).
   * - R6-5
     - Constraint trials stepped at 1/250 of a window holding the lead-in, so slow-clock setup and hold missed
       the converged value by up to 10.9 ps.
     - high
     - Trials also cap their step at 10 ps.
     - tests/test_characterize_convergence.py
     - Fixed.
