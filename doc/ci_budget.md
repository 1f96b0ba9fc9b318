# CI time budget

CI runs `.ci/run`, which installs the Python packages into build/venv and then runs `make check`: the row cells, their Liberty, the routed block, the slice cells and their Liberty, `signoff run` on both configurations and the tests. Each stage prints its own wall time. The table gives the times of one run on 2 cores of this machine kind (`taskset -c 0,1 bash .ci/run` on a clean clone of commit 4e03559 with an empty HOME, 2026-12-20), beside the plan's budget for the same stage. Other jobs shared the machine during that run (load average about 4), and `make lib`, whose work is unchanged since the run before at commit a93241b, took 73.7 s against 62.8 s then.

| Stage | Measured (2 cores) | Plan's budget |
|---|---|---|
| setup (`make setup`: build/venv, gdstk and pytest) | 11.3 s | 1 minute |
| drawing the row cells (`make cells`) | 0.4 s | under 1 minute, with retargeting |
| characterisation of the row cells (`make lib`: extraction, 12 ngspice starts, Liberty and Verilog) | 73.7 s | replaced by this timed run |
| routed block (`make block`: OpenROAD-flow-scripts, netlist check, OpenSTA) | 62.0 s | under 7 minutes |
| retargeting the slice cells (`make slice`: five cells) | 0.8 s | under 1 minute, with drawing |
| characterisation of the slice cells (`make slice-lib`: extraction, 10 ngspice starts, Liberty and Verilog) | 69.0 s | (the characterisation line) |
| `signoff run signoff/ixora.toml` | 68.9 s | 20 minutes for both configurations with their faults |
| `signoff run signoff/ixora_dp10.toml`, with its fault | 57.9 s | (the line above) |
| pytest (398 cases, 3 listed misses) | 134.9 s | 2 minutes |
| whole run | 486 s | 60 minutes |

`make lib` starts one ngspice process per cell and corner (12 in all), two at a time on 2 cores, and `make slice-lib` does the same for the five slice cells (10 in all). Loading the kit's combined models takes about 7 s of each process, and a21oi, with 490 table points at each corner, is the longest at about 25 s. Every ngspice run is limited to one thread through `set num_threads=1` in its .spiceinit, because ngspice otherwise starts two OpenMP threads whatever OMP_NUM_THREADS says, and two such runs on 2 cores spun against each other for about 15 minutes a cell before the limit was added.

The dp10 sign-off stage includes the liberty and arcs checks of the slice Liberty, the GDI bench on the extracted slice gdif1 at six corners, and its fault: signoff copies the project, applies the patch that removes poly.2 from the rule table, runs `make slice` in the copy and runs drc there. In a clone with no shared lock folder beside it, the lock check of both configurations reads N/A.

The pytest stage runs after sign-off, because the report's cross-checks read sign-off's report. It includes the characteriser's tests (three single-point ngspice runs for the cross-checks and the gdif1 lead-in spread, two for the point that never crosses, and one extraction of the slice inverter), the block's netlist tests, the pin-access tests, Read's round trip of the six row cells, the retargeter's tests (which draw and retarget the five slice cells), the report's cross-checks (two single-point ngspice runs and one driven gdif1 run), the GDI bench at tt with its cross-checks, and the study's leakage and B-arc cross-checks at tt. The GDI study itself (`benches/gdi_study.py --extract`) is not part of CI. The pytest stage is 15 s over the plan's 2 minutes (7 s at commit a93241b), and the whole run stays well within its 60 minutes.
