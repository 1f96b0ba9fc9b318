# CI time budget

CI runs `.ci/run`, which installs the Python packages into build/venv and then runs `make check`: the row cells, their Liberty, the routed block, the slice cells with the dp10 test array, their Liberty, `signoff run` on both configurations and the tests. Each stage prints its own wall time. The table gives the times of one run on 2 cores of this machine kind (`taskset -c 0,1 bash .ci/run` on a clean clone of commit 3622ac8 with an empty HOME, begun 2026-12-21 at 13:36 UTC), beside the plan's budget for the same stage.

| Stage | Measured (2 cores) | Plan's budget |
|---|---|---|
| setup (`make setup`: build/venv, gdstk and pytest) | 14.9 s | 1 minute |
| drawing the row cells (`make cells`) | 1.4 s | under 1 minute, with retargeting |
| characterisation of the row cells and the flip-flop (`make lib`: extraction, 14 ngspice starts, Liberty and Verilog) | 548.4 s | replaced by this timed run |
| routed block (`make block`: OpenROAD-flow-scripts, netlist check, OpenSTA) | 92.0 s | under 7 minutes |
| retargeting the slice cells and tiling the test array (`make slice`: five cells, 168 placed) | 11.8 s | under 1 minute, with drawing |
| characterisation of the slice cells (`make slice-lib`: extraction, 10 ngspice starts, Liberty and Verilog) | 120.8 s | (the characterisation line) |
| `signoff run signoff/ixora.toml` | 141.6 s | 20 minutes for both configurations with their faults |
| `signoff run signoff/ixora_dp10.toml`, with the test array and two faults | 203.1 s | (the line above) |
| pytest (807 cases, 3 listed misses) | 588.0 s | 2 minutes |
| whole run | 1733 s | 60 minutes |

`make lib` starts one ngspice process per cell and corner (14 in all), two at a time on 2 cores, the flip-flop's two first because they are the longest, and `make slice-lib` does the same for the five slice cells (10 in all). Loading the kit's combined models takes about 7 s of each process, and a21oi, with 490 table points at each corner, is the longest combinational run at about 25 s. The flip-flop's run at each corner holds its 7 x 7 clock-to-Q grid, 36 bisected setup and hold points, four pulse widths, its power and its leakage states, about 800 transients, and took 217.4 s at tt and 544.3 s at ss in this run. Its setup, hold and pulse trials cap their step at 10 ps, so at ss, whose slow clock slews give long windows, each trial takes many steps: the same run took 70.6 s at ss before that cap (commit cee5f14). gdif1's runs (about 40 s each) include a first run that finds the ramp behind the inverter on B for each table slew, in both libraries. The same set took about 21 minutes of CPU in 18 processes when the method was first tried on the kit's flip-flop. Every ngspice run is limited to one thread through `set num_threads=1` in its .spiceinit, because ngspice otherwise starts two OpenMP threads whatever OMP_NUM_THREADS says, and two such runs on 2 cores spun against each other for about 15 minutes a cell before the limit was added.

The dp10 sign-off stage includes the drc, lvs and extraction of the test array, the liberty and arcs checks of the slice Liberty, the GDI bench on the extracted slice gdif1 and the test array's bench at six corners, and its faults: for each, signoff copies the project, applies the patch (poly.2 removed from the rule table, one pin drawn half a track off, or the tap strips drawn to the side edges), runs `make slice` in the copy and runs drc, the pin-track test or the implant check there. The table's run had the first two faults only. The logic, arcs and spec checks share 172 to 174 s of the table's line, as they run side by side, and the arcs check stays open on gdif1's timing items, which signoff/pending holds. Most of `make slice`'s 11.8 s is the tiler's search for the smallest plan that places every pair in every flip across both rails (about 3.5 s of 4.2 s at commit bbb48cf). In a clone with no shared lock folder beside it, the lock check of both configurations reads N/A.

The pytest stage runs after sign-off, because the report's cross-checks read sign-off's report. It includes the characteriser's tests (three single-point ngspice runs for the cross-checks and the gdif1 lead-in spread, two for the point that never crosses, and one extraction of the slice inverter), the block's netlist tests, the pin-access tests, Read's round trip of the six row cells, the retargeter's, pin-track and tiler tests (each of which draws and retargets the five slice cells, and the tiler's also tiles the test array), the report's cross-checks (two single-point ngspice runs, one driven gdif1 run and the slice inverter against its Liberty), the GDI bench at tt with its cross-checks, and the study's leakage and B-arc cross-checks at tt. The GDI study itself (`benches/gdi_study.py --extract`) is not part of CI. The pytest stage now also runs the flip-flop bench at tt (about 18 s) and the Draw stage's flip-flop features. It took 136.7 s at commit 6fdefda (495 cases) and 199.2 s at commit b3ace95 (555 cases), over the plan's 2 minutes. The pytest stage now also runs the flip-flop characteriser's tests (41 to 60 s on 2 cores) and the report's flip-flop timing cross-check; it took 186.4 s at commit 8f8b511 (701 cases) and 171.0 s at commit bbb48cf (765 cases). It now also runs the flip-flop's constraint convergence test (two bisections at the trial step and two ten times finer, about 135 s), one gdif1 characterisation at tt with B behind the inverter and the gdi_driven bench's cases, and took 588.0 s in this run (807 cases), well over the plan's 2 minutes. The whole run, 1733 s, stays within its 60 minutes. Since that run, the convergence module also runs one of gdif1's driven points at the characteriser's step and ten times finer, an extraction and two single-point runs that took 44 s in all on 2026-12-21 at commit 065bbaf. The implant check's tests, which draw every row cell, retarget the five slice cells and tile the test array once more, took 18.5 s on 2 cores (`taskset -c 0,1`, tests/test_implants.py alone, on 2026-12-24 at commit 0988446).
