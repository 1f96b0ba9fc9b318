# CI time budget

CI runs `.ci/run`, which installs the Python packages and then runs `make check`. Each stage prints its own wall time. The table gives the times of one run on 2 cores of this machine kind (`taskset -c 0,1 bash .ci/run` on a clean clone of commit 24b8867 with an empty HOME, 2026-12-20), beside the plan's budget for the same stage.

| Stage | Measured (2 cores) | Plan's budget |
|---|---|---|
| setup (`make setup`) | 7.0 s | 1 minute |
| drawing the row cells (`make cells`) | 0.4 s | under 1 minute, with retargeting |
| characterisation (`make lib`: extraction, 12 ngspice starts, Liberty and Verilog) | 68.2 s | replaced by this timed run |
| routed block (`make block`: OpenROAD-flow-scripts, netlist check, OpenSTA) | 58.3 s | under 7 minutes |
| pytest (303 cases) | 153.9 s | 2 minutes |
| `signoff run signoff/ixora.toml` | 67.4 s | 20 minutes for both configurations with their faults |
| whole run | 356 s | 60 minutes |

`make lib` starts one ngspice process per cell and corner (12 in all), two at a time on 2 cores. Loading the kit's combined models takes about 7 s of each process, and a21oi, with 490 table points at each corner, is the longest at about 25 s. Every ngspice run is limited to one thread through `set num_threads=1` in its .spiceinit, because ngspice otherwise starts two OpenMP threads whatever OMP_NUM_THREADS says, and two such runs on 2 cores spun against each other for about 15 minutes a cell before the limit was added.

The flow's own stage times, printed by its `elapsed` target, add up to 22 s, of which detailed routing takes 4 s. The other 36 s of the block stage are not broken down by that table. The same cells and flow settings routed on 8 cores (commit 222f717) gave the same netlist and, apart from its header lines, the same DEF as this 2-core run.

The pytest stage is 34 s over the plan's 2 minutes, and the whole run stays well within its 60 minutes. It runs after sign-off, because the report's cross-checks read sign-off's report. It includes the characteriser's tests (three single-point ngspice runs for the cross-checks and the gdif1 lead-in spread, two for the point that never crosses), the block's netlist tests, the pin-access tests, the report's cross-checks (two single-point ngspice runs and one driven gdif1 run), the GDI bench at tt with its cross-checks, and the study's leakage and B-arc cross-checks at tt. The signoff stage includes the routed check (DRC and LVS of the block), the arcs check, which simulates one grid point of every table and the pin capacitance, leakage and energy of every cell at tt and ss, and the spec check, which simulates the GDI bench on the extracted gdif1 at six corners. The GDI study itself (`python3 benches/gdi_study.py --extract`) is not part of CI. The retargeter and the slice are not built yet, so their budget lines still stand as the plan gives them.
