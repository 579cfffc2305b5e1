# The input-rate pair on the CML template (issue 28): extracted figures

Made at commit a575f42 by `python -m psg.verify.cml_pair --jobs 2` in 532 s. Cells drawn on params/template_cml.yaml from params/cml_pair.yaml; Magic RC extraction; ngspice, one thread per run (psg/verify/cml_pair.py). The rows of params/targets.yaml read the same measurement from `make test` (tests/test_cml_pair.py).

## Sign-off

| cell | size (µm) | kit DRC | kit LVS | QA bias / pairs |
|---|---|---|---|---|
| psg_sel_latch_cml | 18.24 × 7.56 (137.894 µm²) | 0 | match | clean / clean |
| psg_fs_div2_cml | 15.36 × 7.56 (116.122 µm²) | 0 | match | clean / clean |
| psg_cml_abut (abutment array) | | 0 | | |
| psg_cml_today (abutment array) | | 0 | | |
| psg_cml_kit (abutment array) | | 0 | | |

## Speed (every grid point from 0.5 GHz up passes; the last step bisected to 0.125 GHz)

| corner | L low / high (V) | selective latch supply (µA, K high) | ÷2 toggle fmax (GHz) | ÷2 supply at fmax (µA) | kit sg13g2_dfrbp_1 toggle fmax, same bench (GHz) | pair fmax, tracking / swallowing (GHz) | least |L − LB| in the holds (V) | pair supply at fmax (µA) | Accept: toggle / pair (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.308 / 1.200 | 891 | **11.25** | 1173.9 | 2.375 | **9.875 / 8.25** | 0.306 | 1968.6 | 9.5 / 5.0 |
| ss | 0.408 / 1.080 | 618 | **8.0** | 823.2 | 1.375 | **7.5 / 5.5** | 0.302 | 1401.3 | 6.0 / 3.0 |
| ff | 0.287 / 1.320 | 1120 | **13.375** | 1663.4 | 3.75 | **10.0 / 10.0** | 0.339 | 2640.2 | 8.0 / 5.0 |

SEL's phase: the pair's series above put SEL's rise 0.35 of a K period after a K rise. At each corner's Accept frequency, the phases at which the pair swallows right (the window the 8/9's select path must hit):

| corner | f (GHz) | passing phases | window |
|---|---|---|---|
| tt | 5 | 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55 | [0.2, 0.55] |
| ss | 3 | 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5 | [0.2, 0.5] |
| ff | 5 | 0.1, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6 | [0.2, 0.6] |

Verdicts against params/cml_pair.yaml:

- toggle_tt: 11.25 against 9.5: pass
- toggle_ss: 8.0 against 6.0: pass
- toggle_ff: 13.375 against 8.0: pass
- pair_tt: 8.25 against 5.0: pass
- pair_ss: 5.5 against 3.0: pass
- pair_ff: 10.0 against 5.0: pass
- vs_dff_tt: 4.737 against 3.0: pass
- net_caps: 10.61 against 12.0 (psg_fs_div2_cml:Q): pass

## Capacitance per net (tt; budget 12 fF wire + coupling)

Wire: Magic's C to VDD/VSS; coupling: to other signal nets; junction: the drain/source junctions on the net (PSP cjd/cjs at the cell's static state), stated beside, not in the budget.

| cell | net | wire fF | coupling fF | wire + coupling fF | junction fF | largest coupling (fF) |
|---|---|---|---|---|---|---|
| psg_sel_latch_cml | L | 1.53 | 5.84 | **7.37** | 2.98 | nh 1.7, nt 1.48 |
| psg_sel_latch_cml | LB | 1.51 | 5.77 | **7.28** | 3.08 | nh 1.6, nt 1.52 |
| psg_sel_latch_cml | nt | 1.32 | 4.51 | **5.83** | 4.59 | LB 1.52, L 1.48 |
| psg_sel_latch_cml | nh | 1.61 | 3.67 | **5.27** | 4.51 | L 1.7, LB 1.6 |
| psg_sel_latch_cml | SEL | 0.6 | 1.44 | **2.04** | 0.0 | LB 0.81, nt 0.24 |
| psg_sel_latch_cml | SELB | 0.6 | 1.44 | **2.04** | 0.0 | L 0.81, nt 0.4 |
| psg_sel_latch_cml | K | 0.61 | 1.1 | **1.71** | 0.0 | L 0.52, nt 0.32 |
| psg_sel_latch_cml | KB | 0.61 | 1.1 | **1.71** | 0.0 | LB 0.52, nt 0.32 |
| psg_fs_div2_cml | Q | 1.59 | 9.03 | **10.61** | 2.62 | SLAVE.nt 2.1, QB 1.95 |
| psg_fs_div2_cml | QB | 1.65 | 8.44 | **10.08** | 2.62 | SLAVE.nt 2.12, Q 1.95 |
| psg_fs_div2_cml | MB | 1.67 | 7.58 | **9.25** | 2.62 | MASTER.nh 2.05, M 1.73 |
| psg_fs_div2_cml | M | 1.66 | 7.57 | **9.23** | 2.62 | MASTER.nh 1.99, MB 1.73 |
| psg_fs_div2_cml | CKB | 1.28 | 7.45 | **8.73** | 0.0 | CK 2.51, MASTER.nt 1.22 |
| psg_fs_div2_cml | CK | 1.43 | 6.88 | **8.31** | 0.0 | CKB 2.51, MASTER.nt 1.32 |
| psg_fs_div2_cml | MASTER.nt | 1.05 | 5.94 | **6.99** | 4.01 | M 1.36, CK 1.32 |
| psg_fs_div2_cml | SLAVE.nt | 1.07 | 5.36 | **6.43** | 3.62 | QB 2.12, Q 2.1 |
| psg_fs_div2_cml | SLAVE.nh | 1.09 | 5.06 | **6.16** | 4.01 | Q 1.36, QB 1.36 |
| psg_fs_div2_cml | MASTER.nh | 1.44 | 4.69 | **6.13** | 3.62 | MB 2.05, M 1.99 |

## Headroom (tt, static state; conducting devices; vds − vdss < 0: triode)

| cell | device | d / g / s | ids (µA) | vds (V) | vds − vdss (V) |
|---|---|---|---|---|---|
| psg_sel_latch_cml | X0 (+2) | LB / K / nt | 957.6 | 0.167 | -0.274 |
| psg_sel_latch_cml | X5 (+2) | nt / SELB / VSS | 957.3 | 0.12 | -0.387 |
| psg_fs_div2_cml | X6 (+1) | VSS / CK / SLAVE.nh | 664.8 | 0.126 | -0.381 |
| psg_fs_div2_cml | X14 (+1) | VSS / CK / MASTER.nt | 664.8 | 0.126 | -0.381 |
| psg_fs_div2_cml | X17 (+1) | MASTER.nt / Q / M | 339.2 | 0.741 | 0.48 |
| psg_fs_div2_cml | X19 (+1) | QB / Q / SLAVE.nh | 339.2 | 0.741 | 0.48 |
| psg_fs_div2_cml | X0 (+1) | MB / QB / MASTER.nt | 326.2 | 0.747 | 0.49 |
| psg_fs_div2_cml | X9 (+1) | Q / QB / SLAVE.nh | 326.2 | 0.747 | 0.49 |
