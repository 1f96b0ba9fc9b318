# GDI swing and restore time of ixora__gdif1_1

ixora__gdif1_1 forms N = !A & B on an unrestored node and drives Y = !N through a restoring inverter. When A is low, the pass pMOS (pfet_01v8_lvt, W 0.65 um, L 0.35 um) connects B to N. A high B reaches N as a strong 1. A low B only pulls N down to about one pMOS threshold above ground, which is the weak 0. The restorer (pfet_01v8_hvt 1.0 um over nfet_01v8 0.65 um, L 0.15 um) drives Y high only when that weak 0 lies below its trip point, and it restores quickly only when the weak 0 is near or below its VIL.

## Testbench

The deck `benches/gdi_restore.sp` contains three circuits that share one supply:

- a gdif1 instance whose B is driven by an ideal 0.1 ns ramp,
- a second gdif1 instance whose B is driven by an ixora__inv_1 with a 0.1 ns ramp on its input,
- the two restorer devices alone, swept in DC from 0 V to VDD.

Both gdif1 instances have A tied low and a 2 fF load on Y. B starts high, falls at 2 ns, stays low until 210 ns and then rises again. The deck prints each figure as a `name = number` line. Figures of the inverter-driven instance carry the suffix `_inv`.

| Figure | Meaning |
|---|---|
| vil, vih | Restorer input levels where dVout/dVin = -1 |
| trip | Restorer switching threshold (Vin = Vout) |
| weak0_1ns, weak0_6ns | v(N) 1 ns and 6 ns after the 50% point of B's falling edge |
| y_6ns | v(Y) 6 ns after the 50% point of B's falling edge |
| strong1_1ns | v(N) 1 ns after the 50% point of B's rising edge |
| t_restore | Time from the 50% point of B's falling edge until Y reaches 0.9 VDD |

The restore window is 200 ns. When Y does not reach 0.9 VDD within it, the deck prints `t_restore = 1e9` and the tables show "not reached".

The deck loads no models and sets no temperature. The driver adds `.lib`, `.temp` and the corner's `.param vdd` for every run. The DC sweep takes the restorer sizes from the deck parameters (`wrp`, `wrn`). You must change them whenever the cell's XRP or XRN width changes.

## Running the testbench

Run the driver from the repository root with `PDK_ROOT` set:

```
python3 benches/gdi_restore.py --out gdi_restore.md
```

Every corner runs as a separate `ngspice -b` process in a separate run folder, with `OMP_NUM_THREADS=1` and a copy of the PDK's spinit as `.spiceinit`. The driver prints one line per corner as it finishes, then the tables. It exits non-zero if any ngspice run fails, if any figure is missing or does not parse, or if the printed VDD differs from the corner's. The run folders are placed in a new temporary folder, which is removed after a clean run and kept after a failure so that you can read each `ngspice.log`.

| Option | Use |
|---|---|
| `--out FILE` | Write the tables as markdown to FILE |
| `--corner NAME` | Run only this corner (can be repeated) |
| `-j N` | Run N corners at once (default is the number of CPUs) |
| `--work DIR` | Place the run folders under DIR and keep them |
| `--keep` | Keep the temporary run folders after a clean run |
| `--deck FILE` | Run another copy of the deck, for example one with changed sizes |
| `--pdk-root DIR` | PDK root holding sky130A (default is `$PDK_ROOT`) |
| `--netlists DIR` | Take the cell netlists found in DIR in place of those in cells/ |

| Corner | Model | Temperature | VDD |
|---|---|---|---|
| tt | tt | 25 C | 1.80 V |
| ss | ss | -40 C | 1.60 V |
| ss_hot | ss | 100 C | 1.60 V |
| sf_cold | sf | -40 C | 1.60 V |
| fs_cold | fs | -40 C | 1.60 V |
| ff | ff | -40 C | 1.95 V |

## Results

The tables below were made on 2026-12-20 by `python3 benches/gdi_restore.py --out gdi_restore.md` with ngspice 45 and the combined sky130A models. All six corners passed. Only the schematic netlist was simulated. No extracted netlist, mismatch or Monte Carlo run was made, and only A = 0 was exercised.

Restorer DC transfer:

| Corner | vil (V) | vih (V) | trip (V) |
|---|---|---|---|
| tt | 0.696 | 0.876 | 0.797 |
| ss | 0.614 | 0.716 | 0.668 |
| ss_hot | 0.654 | 0.798 | 0.733 |
| sf_cold | 0.531 | 0.648 | 0.595 |
| fs_cold | 0.714 | 0.832 | 0.770 |
| ff | 0.706 | 0.949 | 0.841 |

B driven by a 0.1 ns ramp:

| Corner | weak0_1ns (V) | weak0_6ns (V) | strong1_1ns (V) | y_6ns (V) | t_restore (ns) |
|---|---|---|---|---|---|
| tt | 0.501 | 0.385 | 1.800 | 1.800 | 0.38 |
| ss | 0.649 | 0.601 | 1.600 | 0.619 | 14.30 |
| ss_hot | 0.511 | 0.362 | 1.600 | 1.600 | 0.64 |
| sf_cold | 0.694 | 0.624 | 1.600 | 0.065 | 141.18 |
| fs_cold | 0.419 | 0.307 | 1.600 | 1.600 | 0.49 |
| ff | 0.486 | 0.393 | 1.950 | 1.950 | 0.24 |

B driven by ixora__inv_1:

| Corner | weak0_1ns (V) | weak0_6ns (V) | strong1_1ns (V) | y_6ns (V) | t_restore (ns) |
|---|---|---|---|---|---|
| tt | 0.501 | 0.385 | 1.800 | 1.800 | 0.38 |
| ss | 0.649 | 0.601 | 1.600 | 0.618 | 14.31 |
| ss_hot | 0.513 | 0.362 | 1.600 | 1.600 | 0.65 |
| sf_cold | 0.695 | 0.624 | 1.600 | 0.065 | 141.19 |
| fs_cold | 0.419 | 0.307 | 1.600 | 1.600 | 0.50 |
| ff | 0.486 | 0.393 | 1.950 | 1.950 | 0.24 |

The inverter driver changes no figure by more than 0.002 V or 0.02 ns. The ramp results therefore stand for both drivers.

## Comparison with the plan

The plan (ixora-shift architecture, section GDI cells) gives schematic-level levels for the same restorer sizing. Each cell below shows the plan's value first and the measured ramp-driven value second.

| Quantity | tt | ss | sf_cold | fs_cold |
|---|---|---|---|---|
| Weak 0 at 1 ns (V) | 0.47 / 0.501 | 0.62 / 0.649 | 0.67 / 0.694 | 0.40 / 0.419 |
| Weak 0 at 6 ns (V) | | | 0.61 / 0.624 | |
| Restorer trip point (V) | 0.80 / 0.797 | 0.67 / 0.668 | 0.59 / 0.595 | 0.77 / 0.770 |
| Y 6 ns after the weak-0 edge (V) | 1.80 / 1.800 | 0.78 to 1.0 / 0.619 | 0.17 / 0.065 | 1.60 / 1.600 |

At tt the trip point and the restored output agree with the plan, and the weak 0 at 1 ns is 0.03 V higher. The weak 0 is 0.02 to 0.03 V higher than the plan's figure at every corner, and the trip points agree within 0.01 V. At ss the output 6 ns after the edge (0.62 V) is below the plan's range, and Y needs 14.3 ns to reach 0.9 VDD.

## Restore at sf_cold

gdif1 does not restore within 6 ns at sf_cold. The weak 0 on N is still 0.624 V after 6 ns, above the restorer's trip point of 0.595 V, so Y is only 0.065 V where 1.60 V is due. Y reaches 0.9 VDD 141 ns after the edge, as subthreshold leakage through the pass pMOS slowly lowers N. This is longer than the 40 to 75 ns that the plan states. Both drivers of B give the same result.

## Extracted netlists

`make bench` extracts ixora__gdif1_1 and ixora__inv_1 with `signoff extract` and runs the same testbench on the netlists in build/extracted (`python3 benches/gdi_restore.py --netlists build/extracted`). The run on 2026-12-20 gave these ramp-driven figures:

| Corner | weak0_1ns (V) | weak0_6ns (V) | y_6ns (V) | t_restore (ns) |
|---|---|---|---|---|
| tt | 0.533 | 0.403 | 1.800 | 0.49 |
| ss | 0.671 | 0.605 | 0.407 | 18.94 |
| ss_hot | 0.555 | 0.383 | 1.600 | 0.86 |
| sf_cold | 0.715 | 0.635 | 0.029 | 184.26 |
| fs_cold | 0.454 | 0.325 | 1.600 | 0.65 |
| ff | 0.509 | 0.407 | 1.950 | 0.30 |

The extracted cell is slower than the schematic at every corner, because the wiring adds capacitance to N. The logic step of gdif1 in signoff/ixora.toml (`step_ns = 40`) is about twice the extracted ss restore time of 18.9 ns.

## In sign-off

signoff/ixora.toml lists the deck as the bench gdi_restore, so `signoff run` simulates it on the extracted gdif1 at all six corners. Its binding row gdif1_restore holds t_restore to the 40 ns logic step of gdif1. Two stretch rows print the highest 0 (weak0_6ns, against the restorer's lowest VIL of 0.53 V) and the lowest 1 (strong1_1ns, against 1.44 V) and gate nothing. The run on 2026-12-20 met the binding row at every corner but sf_cold, where it measured 184.6 ns. That item stands in signoff/pending.

## A full-swing candidate

The netlist in benches/candidates/gdif1_tg adds a pass nMOS (nfet_01v8, 0.42 um) beside the lvt pass pMOS and an inverter that drives it from A, so B reaches N through a transmission gate. It is a study netlist, not a library cell. `python3 benches/gdi_restore.py --netlists benches/candidates/gdif1_tg` at schematic level gave a weak 0 of 0.000 V at 1 ns and a restore time of 0.14 ns at sf_cold, and no corner took longer than 0.15 ns. The stage has 7 transistors, one more than the kit's static sky130_fd_sc_hd__nand2b_1, so it gives up the transistor count that is the reason for a GDI cell. No layout of it was drawn.
