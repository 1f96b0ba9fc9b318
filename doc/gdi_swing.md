# ixora__gdif1_1 GDI datasheet

ixora__gdif1_1 computes Y = !(!A & B) with five transistors in six sites of the sky130_fd_sc_hd row. A GDI stage forms N = !A & B on an unrestored node, a restoring inverter drives Y = !N, and a swing assist pulls Y up while B is low.

| Device | Model | W / L (um) | Connection |
|---|---|---|---|
| XMP | sky130_fd_pr__pfet_01v8_lvt | 0.65 / 0.35 | pass pMOS from B to N, gate A |
| XMN | sky130_fd_pr__nfet_01v8 | 0.65 / 0.15 | N to VGND, gate A |
| XRP | sky130_fd_pr__pfet_01v8_hvt | 1.0 / 0.15 | restorer pull-up, VPWR to Y, gate N |
| XRN | sky130_fd_pr__nfet_01v8 | 0.65 / 0.15 | restorer pull-down, Y to VGND, gate N |
| XAP | sky130_fd_pr__pfet_01v8_hvt | 1.0 / 0.15 | swing assist, VPWR to Y, gate B |

## Ports

| Port | Direction | Use |
|---|---|---|
| A | input | gate of the pass pMOS and of the GDI nMOS |
| B | input | source of the pass pMOS and gate of the swing assist |
| Y | output | Y = !(!A & B) |
| VPWR, VGND | supply | power and ground rails (met1) |
| VPB, VNB | bulk | n-well and p-substrate, tied to the rails by the row's tap cells |

B is a pass input. Its driver supplies the charge that N takes through the pass pMOS, and it carries part of the cell's leakage (see Leakage through B).

## Function

| A | B | N | Y | What drives Y |
|---|---|---|---|---|
| 0 | 0 | weak 0 | 1 | the swing assist at once, the restorer pull-up once N lies below its trip point |
| 0 | 1 | strong 1 | 0 | the restorer pull-down |
| 1 | 0 | 0 | 1 | the restorer pull-up and the swing assist |
| 1 | 1 | 0 | 1 | the restorer pull-up |

With A low the pass pMOS connects B to N. A high B reaches N as a full 1. A low B pulls N down only to about one pMOS threshold above ground, the weak 0, which then decays slowly through subthreshold conduction. At sf, -40 C, 1.60 V this weak 0 stays above the restorer's VIL, so the restorer alone would need well over 100 ns to drive Y high. The swing assist has its gate on B, so it turns on with the same edge that produces the weak 0 and drives Y high within a fraction of a nanosecond. While B is high the assist is off and the cell behaves as a plain GDI stage with a restorer.

## Testbenches

Three decks measure the cell. Each includes `../cells/ixora__gdif1_1.spice`, so any folder that holds a netlist under the cell's name can replace the schematic.

| Deck | Stimulus | Figures |
|---|---|---|
| benches/gdi_bench.sp | A = 0. B falls at 2 ns with a 0.1 ns ramp, stays low for 2.1 us and rises. Y carries 4 fF. | restore times, swing on N, Y 1 ns after each edge, VPWR current and tail energy after the weak-0 edge, the restorer's VIL |
| benches/gdi_leakage.sp | one instance for each state of A and B, each with its own supply and input sources, DC operating point | settled leakage per state |
| benches/gdi_b_arc.sp | A = 0, 4 fF on Y. B rises once 2 ns after a falling edge and once from the DC operating point with B = 0. | B-rising delay (B at 50 % to Y falling at 50 %) for both starts |

The GDI bench deck is the one that signoff runs as the bench gdi on the extracted cell. The study runs it unchanged for every netlist that has a node N. The static reference has no N, so for it the runner drops the lines that measure or print the figures of N and runs the rest of the deck as it is. Signoff's spec check runs the deck with gmin = 1e-15 S (the [spice] options of signoff/ixora.toml), while the study keeps ngspice's default of 1e-12 S, so signoff's supply currents after the edge read lower by up to 9 % (at 1 us, where they are near 50 pA) and its other figures lie within 2 % of the study's extracted column.

| Figure | Definition |
|---|---|
| Restore time, B falling | B's falling 50 % point to Y at 0.9 VDD |
| Restore time, B rising | B's rising 50 % point to Y at 0.1 VDD, after 2.1 us at B = 0 |
| Highest 0 on N | v(N) 1 ns and 6 ns after B's falling 50 % point |
| Lowest 1 on N | v(N) 1 ns after B's rising 50 % point |
| Supply current | current drawn from VPWR 10 ns, 100 ns and 1 us after B's falling 50 % point |
| Tail energy | energy drawn from VPWR from 1 ns to 2 us after B's falling 50 % point, so the charge of Y's own edge is left out |
| Settled leakage | current drawn from VPWR plus the current drawn from every input held at VDD, at the DC operating point |

The leakage counts the inputs held at VDD because a GDI stage draws part of its leakage through B. An input at 0 V delivers no power and is not counted.

The study runner `benches/gdi_study.py` runs all three decks through the GDI bench's corner runner at the six corners below, counts the transistors of each netlist and reads each area from a LEF. Every simulation is a separate `ngspice -b` run with one thread, in its own folder under build/work/study/runs. Run it from the repository root with `PDK_ROOT` set, after `make cells` has made build/venv and drawn the cells:

```
build/venv/bin/python benches/gdi_study.py --extract --out build/work/study/tables.md
```

| Option | Use |
|---|---|
| `--extract` | extract the library cell with `signoff extract signoff/ixora.toml ixora__gdif1_1 ixora__inv_1` into the extracted folder under the work folder and add the extracted cell as a column |
| `--candidate NAME` | run only this netlist (library, extracted, gdif1_plain, gdif1_tg, nand2b_ref), can be repeated |
| `--corner NAME` | run only this corner, can be repeated |
| `-j N` | run N simulations at once (default is the number of CPUs) |
| `--work DIR` | place the run folders under DIR (default build/work/study) |
| `--out FILE` | write the tables as markdown to FILE |

The runner exits non-zero if a netlist or LEF is missing or garbled, if any ngspice run fails or prints an error, if a measure fails, or if a figure is missing or does not parse. `--extract` refuses to run while build/hd/lef/ixora__gdif1_1.lef is missing or older than the schematic.

| Corner | Model | Temperature | VDD |
|---|---|---|---|
| tt | tt | 25 C | 1.80 V |
| ss | ss | -40 C | 1.60 V |
| ss_hot | ss | 100 C | 1.60 V |
| sf_cold | sf | -40 C | 1.60 V |
| fs_cold | fs | -40 C | 1.60 V |
| ff | ff | -40 C | 1.95 V |

## Results

The library cell was simulated on its schematic (cells/ixora__gdif1_1.spice) and on the netlist that `signoff extract` wrote from the drawn layout, which holds Magic's wiring capacitance. The three candidates were simulated on their schematics only. They are described under Candidates.

### Restore time

**B falling to Y at 90 % (ns)**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | ixora__gdif1_1 (schematic) | ixora__gdif1_1 (extracted) | gdif1_plain | gdif1_tg | nand2b_ref |
|---|---|---|---|---|---|
| tt | 0.133 | 0.172 | 0.504 | 0.132 | 0.127 |
| ss | 0.213 | 0.280 | 19.620 | 0.213 | 0.209 |
| ss_hot | 0.172 | 0.225 | 0.863 | 0.184 | 0.167 |
| sf_cold | 0.378 | 0.534 | 147.894 | 0.206 | 0.218 |
| fs_cold | 0.129 | 0.155 | 0.668 | 0.152 | 0.139 |
| ff | 0.114 | 0.146 | 0.317 | 0.111 | 0.113 |

**B rising to Y at 10 % (ns)**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | ixora__gdif1_1 (schematic) | ixora__gdif1_1 (extracted) | gdif1_plain | gdif1_tg | nand2b_ref |
|---|---|---|---|---|---|
| tt | 0.104 | 0.133 | 0.103 | 0.091 | 0.088 |
| ss | 0.124 | 0.161 | 0.121 | 0.119 | 0.112 |
| ss_hot | 0.150 | 0.197 | 0.146 | 0.132 | 0.138 |
| sf_cold | 0.107 | 0.133 | 0.104 | 0.094 | 0.084 |
| fs_cold | 0.114 | 0.146 | 0.112 | 0.106 | 0.110 |
| ff | 0.079 | 0.096 | 0.078 | 0.064 | 0.062 |

The extracted cell restores Y within 0.534 ns of B falling at every corner, against 147.9 ns for the same stage without the assist at sf_cold.

### Swing on N

**Highest 0 on N, 1 ns after B falls (V)**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | ixora__gdif1_1 (schematic) | ixora__gdif1_1 (extracted) | gdif1_plain | gdif1_tg | nand2b_ref |
|---|---|---|---|---|---|
| tt | 0.486 | 0.521 | 0.512 | 0.000 | no N |
| ss | 0.653 | 0.686 | 0.648 | 0.000 | no N |
| ss_hot | 0.474 | 0.516 | 0.534 | 0.000 | no N |
| sf_cold | 0.705 | 0.738 | 0.694 | 0.000 | no N |
| fs_cold | 0.397 | 0.430 | 0.437 | 0.000 | no N |
| ff | 0.480 | 0.508 | 0.491 | 0.000 | no N |

**Highest 0 on N, 6 ns after B falls (V)**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | ixora__gdif1_1 (schematic) | ixora__gdif1_1 (extracted) | gdif1_plain | gdif1_tg | nand2b_ref |
|---|---|---|---|---|---|
| tt | 0.384 | 0.407 | 0.386 | 0.000 | no N |
| ss | 0.569 | 0.591 | 0.592 | 0.000 | no N |
| ss_hot | 0.359 | 0.385 | 0.364 | 0.000 | no N |
| sf_cold | 0.620 | 0.640 | 0.623 | 0.000 | no N |
| fs_cold | 0.306 | 0.327 | 0.309 | 0.000 | no N |
| ff | 0.392 | 0.411 | 0.393 | 0.000 | no N |

**Lowest 1 on N, 1 ns after B rises (V)**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | ixora__gdif1_1 (schematic) | ixora__gdif1_1 (extracted) | gdif1_plain | gdif1_tg | nand2b_ref |
|---|---|---|---|---|---|
| tt | 1.800 | 1.800 | 1.800 | 1.800 | no N |
| ss | 1.600 | 1.600 | 1.600 | 1.600 | no N |
| ss_hot | 1.600 | 1.600 | 1.600 | 1.600 | no N |
| sf_cold | 1.600 | 1.600 | 1.600 | 1.600 | no N |
| fs_cold | 1.600 | 1.600 | 1.600 | 1.600 | no N |
| ff | 1.950 | 1.950 | 1.950 | 1.950 | no N |

**Restorer VIL less the 0 on N at 6 ns (V)**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | ixora__gdif1_1 (schematic) | ixora__gdif1_1 (extracted) | gdif1_plain | gdif1_tg | nand2b_ref |
|---|---|---|---|---|---|
| tt | 0.312 | 0.289 | 0.310 | 0.696 | no N |
| ss | 0.045 | 0.022 | 0.021 | 0.614 | no N |
| ss_hot | 0.295 | 0.269 | 0.291 | 0.654 | no N |
| sf_cold | -0.089 | -0.110 | -0.092 | 0.531 | no N |
| fs_cold | 0.408 | 0.386 | 0.405 | 0.714 | no N |
| ff | 0.314 | 0.295 | 0.313 | 0.706 | no N |

The assist changes the swing on N only slightly, by 0.060 V at most 1 ns after the edge and 0.023 V at most after 6 ns. It makes Y independent of that swing while B is low. At sf_cold the weak 0 stays above the restorer's VIL (a negative margin above), which is why the plain stage restores so slowly there.

nand2b_ref has no unrestored node, so no swing on N is stated for it. Every node of a static gate is driven to a rail. As its swing, the next table gives the level of Y 1 ns after B falls for every netlist. In the same run Y was 0.000 V (to 1 mV) 1 ns after B rose, for every netlist at every corner.

**Y 1 ns after B falls (V)**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | ixora__gdif1_1 (schematic) | ixora__gdif1_1 (extracted) | gdif1_plain | gdif1_tg | nand2b_ref |
|---|---|---|---|---|---|
| tt | 1.800 | 1.800 | 1.798 | 1.800 | 1.800 |
| ss | 1.599 | 1.598 | -0.001 | 1.600 | 1.600 |
| ss_hot | 1.599 | 1.599 | 1.558 | 1.600 | 1.600 |
| sf_cold | 1.563 | 1.538 | 0.001 | 1.600 | 1.600 |
| fs_cold | 1.600 | 1.600 | 1.598 | 1.600 | 1.600 |
| ff | 1.950 | 1.950 | 1.950 | 1.950 | 1.950 |

### Current tail after the weak-0 edge

After B falls with A = 0, the weak 0 on N holds the restorer nMOS partly on while the assist and the restorer pull-up hold Y high. The supply current therefore decays over microseconds instead of nanoseconds (finding DR13 of Design review of the architecture, section Review of the swing assist). The tail is large only at sf_cold, where the nMOS is slow and the weak 0 is highest.

**Supply current 10 ns after B falls**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | ixora__gdif1_1 (schematic) | ixora__gdif1_1 (extracted) | gdif1_plain | gdif1_tg | nand2b_ref |
|---|---|---|---|---|---|
| tt | 7.89 nA | 11.4 nA | 8.15 nA | 12.1 pA | 1.08 nA |
| ss | 11.7 nA | 20.2 nA | 374 nA | -16.8 pA | 1.01 nA |
| ss_hot | 10.5 nA | 15.7 nA | 11.2 nA | -70 pA | 1.46 nA |
| sf_cold | 770 nA | 1.18 uA | 304 nA | 1.81 pA | 826 pA |
| fs_cold | 6.19 nA | 8.38 nA | 6.48 nA | -104 pA | 1.06 nA |
| ff | 6.54 nA | 8.97 nA | 6.65 nA | 10.8 pA | 908 pA |

**Supply current 100 ns after B falls**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | ixora__gdif1_1 (schematic) | ixora__gdif1_1 (extracted) | gdif1_plain | gdif1_tg | nand2b_ref |
|---|---|---|---|---|---|
| tt | 664 pA | 919 pA | 666 pA | 7.1 pA | 104 pA |
| ss | 1.06 nA | 1.65 nA | 1.29 nA | 5.74 pA | 92.9 pA |
| ss_hot | 1.07 nA | 1.52 nA | 1.07 nA | -3.13 pA | 139 pA |
| sf_cold | 127 nA | 187 nA | 251 nA | 6.39 pA | 77 pA |
| fs_cold | 463 pA | 627 pA | 465 pA | -10.3 pA | 99.2 pA |
| ff | 492 pA | 667 pA | 493 pA | 7.84 pA | 80.2 pA |

**Supply current 1 us after B falls**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | ixora__gdif1_1 (schematic) | ixora__gdif1_1 (extracted) | gdif1_plain | gdif1_tg | nand2b_ref |
|---|---|---|---|---|---|
| tt | 78.5 pA | 105 pA | 78.5 pA | 7.38 pA | 15 pA |
| ss | 139 pA | 204 pA | 141 pA | 6.44 pA | 12.9 pA |
| ss_hot | 152 pA | 214 pA | 152 pA | 9.35 pA | 21.2 pA |
| sf_cold | 24 nA | 34.4 nA | 27.9 nA | 6.45 pA | 11.7 pA |
| fs_cold | 41 pA | 53 pA | 41 pA | 6.44 pA | 13.5 pA |
| ff | 48 pA | 62 pA | 48 pA | 7.84 pA | 13.1 pA |

**Tail energy from 1 ns to 2 us after B falls**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | ixora__gdif1_1 (schematic) | ixora__gdif1_1 (extracted) | gdif1_plain | gdif1_tg | nand2b_ref |
|---|---|---|---|---|---|
| tt | 1.12 fJ | 1.62 fJ | 1.23 fJ | 0.0268 fJ | 0.166 fJ |
| ss | 1.57 fJ | 2.64 fJ | 12.8 fJ | 0.0185 fJ | 0.135 fJ |
| ss_hot | 1.52 fJ | 2.27 fJ | 2.08 fJ | 0.0158 fJ | 0.2 fJ |
| sf_cold | 155 fJ | 229 fJ | 185 fJ | 0.0209 fJ | 0.113 fJ |
| fs_cold | 0.686 fJ | 0.941 fJ | 0.802 fJ | 0.00174 fJ | 0.14 fJ |
| ff | 0.905 fJ | 1.25 fJ | 0.943 fJ | 0.0318 fJ | 0.144 fJ |

The transient resolves the supply current to about 0.1 nA. The gdif1_tg column reads values down to -104 pA, which are numerical noise around a current of a few pA, so read every current under 0.1 nA in these tables as "below 0.1 nA".

At sf_cold 1 us after the edge the extracted cell still draws 34.4 nA, against its settled 1.43 nA with A = 0 and B = 0 in the leakage tables below. If B stays low for many microseconds, budget the settled figure. If B toggles every few microseconds, budget the tail energy of each falling edge of B.

### Settled leakage

**Settled leakage of ixora__gdif1_1 (schematic)**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | A=0 B=0 | A=0 B=1 | A=1 B=0 | A=1 B=1 |
|---|---|---|---|---|
| tt | 7.95 pA | 8.55 pA | 5.54 pA | 2.5 nA |
| ss | 9.94 pA | 5.32 pA | 4.83 pA | 3.32 pA |
| ss_hot | 12.8 pA | 9.01 pA | 7.65 pA | 6.82 nA |
| sf_cold | 1.43 nA | 5.52 pA | 4.83 pA | 3.23 pA |
| fs_cold | 4.76 pA | 5.52 pA | 4.83 pA | 6.86 nA |
| ff | 6.29 pA | 15.6 pA | 5.88 pA | 982 pA |

**Settled leakage of ixora__gdif1_1 (extracted)**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | A=0 B=0 | A=0 B=1 | A=1 B=0 | A=1 B=1 |
|---|---|---|---|---|
| tt | 7.92 pA | 8.52 pA | 5.51 pA | 2.5 nA |
| ss | 9.91 pA | 5.29 pA | 4.8 pA | 3.3 pA |
| ss_hot | 11.9 pA | 14.5 pA | 9.4 pA | 6.82 nA |
| sf_cold | 1.43 nA | 5.49 pA | 4.8 pA | 3.21 pA |
| fs_cold | 4.73 pA | 5.49 pA | 4.8 pA | 6.86 nA |
| ff | 6.26 pA | 15.5 pA | 5.85 pA | 982 pA |

**Settled leakage of gdif1_plain**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | A=0 B=0 | A=0 B=1 | A=1 B=0 | A=1 B=1 |
|---|---|---|---|---|
| tt | 7.95 pA | 5.24 pA | 5.54 pA | 2.5 nA |
| ss | 9.94 pA | 3.47 pA | 4.83 pA | 3.32 pA |
| ss_hot | 12.8 pA | 6.72 pA | 7.65 pA | 6.82 nA |
| sf_cold | 1.43 nA | 3.57 pA | 4.83 pA | 3.23 pA |
| fs_cold | 4.76 pA | 3.57 pA | 4.83 pA | 6.86 nA |
| ff | 6.29 pA | 8.77 pA | 5.88 pA | 982 pA |

**Settled leakage of gdif1_tg**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | A=0 B=0 | A=0 B=1 | A=1 B=0 | A=1 B=1 |
|---|---|---|---|---|
| tt | 7.38 pA | 10.7 pA | 9.6 pA | 2.5 nA |
| ss | 6.44 pA | 8.3 pA | 7.03 pA | 7.13 pA |
| ss_hot | 9.35 pA | 11.6 pA | 9.92 pA | 6.82 nA |
| sf_cold | 6.45 pA | 8.4 pA | 6.96 pA | 6.97 pA |
| fs_cold | 6.44 pA | 8.4 pA | 6.96 pA | 6.86 nA |
| ff | 7.84 pA | 14.6 pA | 12.6 pA | 991 pA |

**Settled leakage of nand2b_ref**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Corner | A=0 B=0 | A=0 B=1 | A=1 B=0 | A=1 B=1 |
|---|---|---|---|---|
| tt | 6.65 pA | 8.55 pA | 5.18 pA | 5.24 pA |
| ss | 5.39 pA | 5.32 pA | 3.47 pA | 3.47 pA |
| ss_hot | 10.7 pA | 9.01 pA | 4.39 pA | 6.72 pA |
| sf_cold | 5.62 pA | 5.52 pA | 3.57 pA | 3.57 pA |
| fs_cold | 5.34 pA | 5.52 pA | 3.57 pA | 3.57 pA |
| ff | 6.94 pA | 15.6 pA | 8.77 pA | 8.77 pA |

#### Leakage through B

With A = 1 and B = 1 the lvt pass pMOS is off with the full supply across it, from B to N, which the GDI nMOS holds at ground. Its subthreshold current is the 2.5 nA at tt and the 6.8 nA at ss_hot and fs_cold in the tables, about 500 to 2,000 times the static reference in the same state. More than 99 % of it is drawn from the driver of B, not from VPWR (the deck prints the two parts as supply_11 and input_11), so a power figure that counts only the rails misses it. The transmission-gate candidate has the same pass pMOS and leaks the same. A test compares the tt figure of this state with the sum of the currents of the off pass pMOS and the off restorer nMOS, simulated alone at the same bias, and requires agreement within 2 %.

With A = 0 and B = 0 at sf_cold, N does not settle at ground, and its DC level holds the restorer nMOS partly on. This gives the 1.43 nA of that state, which the plain stage shows as well.

### B-arc delay and the level of N

The delay from B rising to Y falling with A = 0 depends on where N starts, and that depends on how long the cell sat with A = 0 and B = 0 (finding DR12 of Design review of the architecture, section Review of the swing assist). The table gives the delay once 2 ns after a falling edge of B and once from the DC operating point with B = 0, at tt and ss, for the library cell. The spread is the larger delay over the smaller, less one, in percent.

**B rising to Y falling with A = 0, 50 % to 50 %**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Netlist | Corner | After a 2 ns lead-in (ps) | From the DC point (ps) | Spread (%) |
|---|---|---|---|---|
| ixora__gdif1_1 (schematic) | tt | 78.8 | 85.3 | 8.3 |
| ixora__gdif1_1 (schematic) | ss | 92.5 | 101.2 | 9.4 |
| ixora__gdif1_1 (extracted) | tt | 96.1 | 108.2 | 12.6 |
| ixora__gdif1_1 (extracted) | ss | 114.2 | 132.1 | 15.6 |

The cell is slower after a long time at B = 0, because N then starts lower and must rise further. The finding quotes 66.3 against 74.1 ps (12 %) at tt and 82.4 against 93.6 ps (14 %) at ss. This study does not repeat the conditions of those runs, so its delays differ, but the spreads of the extracted cell are close to them. Characterise the B arc from the DC point, which is the slower start. A test compares the DC-point delay at tt with the 50 % crossings read from the waveform of a second simulation of the cell alone, within 2 %.

### Transistors and area

The runner counts M and X device lines in each netlist, with folded fingers (the same model, gate, bulk and pair of diffusions) counted once and the transistors of an instanced cell added in.

**Transistors**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Netlist | Transistors |
|---|---|
| ixora__gdif1_1 (schematic) | 5 |
| ixora__gdif1_1 (extracted) | 5 |
| gdif1_plain | 4 |
| gdif1_tg | 7 |
| nand2b_ref | 6 |
| sky130_fd_sc_hd__nand2b_1 | 6 |

The library cell's area is the SIZE of build/hd/lef/ixora__gdif1_1.lef. The plain stage was drawn by `build/venv/bin/python -m ixora.layout.draw benches/candidates/gdif1_plain/ixora__gdif1_1.stick.toml --template templates/hd.toml --rules rules/sky130.tsv --out build/work/study/draw`, which the runner calls. The kit's sky130_fd_sc_hd__nand2b_1 is read from the kit's LEF for comparison.

**Area**

Made on 2026-12-20 at commit 754fd69 on 3 cores by `build/venv/bin/python benches/gdi_study.py --extract -j 3 --out build/work/study/tables.md`.

| Layout | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| ixora__gdif1_1 (library) | 2.760 | 2.720 | 7.507 |
| gdif1_plain | 2.300 | 2.720 | 6.256 |
| gdif1_tg | not drawn | not drawn | not drawn |
| nand2b_ref | not drawn | not drawn | not drawn |
| sky130_fd_sc_hd__nand2b_1 | 2.300 | 2.720 | 6.256 |

## Candidates

Each candidate in benches/candidates defines the subcircuit ixora__gdif1_1 with the cell's port order, so that passing its folder as `--netlists` to the GDI bench's runner swaps it in.

| Candidate | Circuit | Transistors |
|---|---|---|
| gdif1_plain | the cell before the assist: the GDI stage and the restorer | 4 |
| gdif1_tg | a pass nMOS (nfet_01v8, 0.42 um) beside the pass pMOS, driven by an inverter on A, so that B reaches N through a transmission gate | 7 |
| nand2b_ref | a static reference: an inverter on A and a 2-input NAND of !A and B | 6 |

gdif1_plain is the schematic and stick description of the cell as they stood before the assist. The stick description adds only `internal = ["N"]`, which the present Draw stage requires, and it draws the same polygons as before. nand2b_ref uses the library's sizes (nfet_01v8 0.65 um and pfet_01v8_hvt 1.0 um at L 0.15 um) for all six devices, the A inverter included, as ixora__inv_1 and ixora__nand2_1 have them. The kit's nand2b_1 uses 0.42 um for its A inverter, so nand2b_ref is not a copy of the kit cell.

## Why the cell carries the swing assist

Without the assist the GDI stage misses its purpose at the slow nMOS corners. gdif1_plain takes 19.6 ns at ss and 147.9 ns at sf_cold to restore Y after B falls, because the weak 0 on N sits near or above the restorer's VIL. Y is still at ground 1 ns after the edge at both corners.

The assist restores Y within 0.378 ns on the schematic and 0.534 ns on the extracted netlist at every corner, close to the 0.206 ns of the transmission-gate stage and the 0.218 ns of the static reference at sf_cold. It adds one transistor, so the cell keeps five against six for the static reference and the kit's nand2b_1 and seven for gdif1_tg.

The assist has two costs:

- Area. The cell grew from 5 to 6 sites, from 6.256 to 7.507 um2 (20 %), and is now larger than the kit's nand2b_1 (6.256 um2).
- The current tail. At sf_cold the assist pulls Y up against the restorer nMOS that the weak 0 holds partly on, so 10 ns after the edge the schematic draws 770 nA against 304 nA for the plain stage (1.18 uA extracted). The plain stage's crowbar lasts longer while Y creeps up, so over 2 us the assisted cell uses less energy on the schematic (155 fJ against 185 fJ). At the other five corners the tail stays under 2.7 fJ extracted. gdif1_tg and nand2b_ref have no tail (0.2 fJ at most), because their N or inner node swings to the rail.

The assist does not remove the weak 0 on N, its tail current or the leakage through B. Only a full-swing stage (gdif1_tg, or a static gate) removes the first two, at seven or six transistors. The assist was chosen because it meets the restore time at every corner at the lowest transistor count of the candidates.

## What was not run

- gdif1_tg and nand2b_ref have no layout, so they have no area and no extracted figures. gdif1_plain was drawn for its area but not extracted, so all its figures are on the schematic.
- The kit's sky130_fd_sc_hd__nand2b_1 was not simulated. Only its LEF area and its transistor count enter the tables.
- The B-arc spread was measured only for the library cell, only at tt and ss, and only for B rising with A = 0. The A arcs and the arcs with A = 1 were not measured.
- B was driven only by an ideal 0.1 ns ramp, not by a cell, and Y carried only 4 fF.
- No mismatch or Monte Carlo run was made, and no corner beyond the six above.
- The extracted netlist holds wiring capacitance only, not wiring resistance.
- Leakage is the DC operating point. How long the cell takes to reach it is seen only through the supply current at 1 us and the tail energy over 2 us.
