# CI time budget

CI runs `.ci/run`, which installs the Python packages and then runs `make check`. Each stage prints its own wall time. The table gives the times of one run on 2 cores of this machine kind (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, 2026-12-20, after the swing-assisted gdif1 and its GDI bench landed), beside the plan's budget for the same stage.

| Stage | Measured (2 cores) | Plan's budget |
|---|---|---|
| setup (`make setup`) | 8.0 s | 1 minute |
| drawing the row cells (`make cells`) | 0.3 s | under 1 minute, with retargeting |
| pytest (117 cases) | 78.1 s | 2 minutes |
| `signoff run signoff/ixora.toml` | 52.1 s | 20 minutes for both configurations with their faults |
| whole run | 139 s | 60 minutes |

The pytest stage includes ngspice runs of the GDI bench at tt, its hand-estimate and second-simulation cross-checks, and the study's leakage and B-arc cross-checks at tt. The signoff stage includes the spec check, which simulates the GDI bench on the extracted gdif1 at six corners, each with a 2.1 us transient at a 10 ps step. The GDI study itself (`python3 benches/gdi_study.py --extract`) is not part of CI. Characterisation, the routed block, the retargeter and the slice are not built yet, so their budget lines still stand as the plan gives them.
