# CI time budget

CI runs `.ci/run`, which installs the Python packages and then runs `make check`. Each stage prints its own wall time. The table gives the times of one run on 2 cores of this machine kind (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, 2026-12-20), beside the plan's budget for the same stage.

| Stage | Measured (2 cores) | Plan's budget |
|---|---|---|
| setup (`make setup`) | 5.6 s | 1 minute |
| drawing the row cells (`make cells`) | 0.2 s | under 1 minute, with retargeting |
| pytest | 14.1 s | 2 minutes |
| `signoff run signoff/ixora.toml` | 20.5 s | 20 minutes for both configurations with their faults |
| whole run | 41 s | 60 minutes |

The pytest stage includes one ngspice run of the GDI restorer bench at tt and two small cross-check decks. The signoff stage includes the spec check, which simulates the restorer bench on the extracted gdif1 at six corners. Characterisation, the routed block, the retargeter and the slice are not built yet, so their budget lines still stand as the plan gives them.
