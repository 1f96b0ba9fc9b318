# CI time budget

CI runs `.ci/run`, which installs the Python packages and then runs `make check`. Each stage prints its own wall time. The table gives the times of one run on 2 cores of this machine kind (`taskset -c 0,1 bash .ci/run` on a clean clone of commit 53c6658 with an empty HOME, 2026-12-20), beside the plan's budget for the same stage.

| Stage | Measured (2 cores) | Plan's budget |
|---|---|---|
| setup (`make setup`) | 8.6 s | 1 minute |
| drawing the row cells (`make cells`) | 0.4 s | under 1 minute, with retargeting |
| characterisation (`make lib`: extraction, 10 ngspice starts, Liberty and Verilog) | 76.8 s | replaced by this timed run |
| pytest (211 cases) | 131.0 s | 2 minutes |
| `signoff run signoff/ixora.toml` | 65.7 s | 20 minutes for both configurations with their faults |
| whole run | 282 s | 60 minutes |

`make lib` starts one ngspice process per cell and corner (10 in all), two at a time on 2 cores. Loading the kit's combined models takes about 7 s of each process, and a21oi, with 490 table points at each corner, is the longest at about 25 s. Every ngspice run is limited to one thread through `set num_threads=1` in its .spiceinit, because ngspice otherwise starts two OpenMP threads whatever OMP_NUM_THREADS says, and two such runs on 2 cores spun against each other for about 15 minutes a cell before the limit was added.

The pytest stage is 11 s over the plan's 2 minutes, and the whole run stays well within its 60 minutes. It includes the characteriser's tests (three single-point ngspice runs for the cross-checks and the gdif1 lead-in spread, two for the point that never crosses), the GDI bench at tt with its cross-checks, and the study's leakage and B-arc cross-checks at tt. The signoff stage includes the arcs check, which simulates one grid point of every table and the pin capacitance, leakage and energy of every cell at tt and ss, and the spec check, which simulates the GDI bench on the extracted gdif1 at six corners. The GDI study itself (`python3 benches/gdi_study.py --extract`) is not part of CI. The routed block, the retargeter and the slice are not built yet, so their budget lines still stand as the plan gives them.
