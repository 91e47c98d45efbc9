# Results

The figures come from four runs of commit 1ca5960 on this machine (an 8-core 2.0 GHz Xeon), made side by side with each pinned to its own cores by `taskset`:

- **CI**: `.ci/run` on a clean clone with an empty HOME, on cores 0 and 1. It passed in 2,845 s.
- **Release**: `tests/release` on cores 2 to 5 (four workers), after the build.
- **Bench**: `tests/bench` pinned to core 7, and the same script of commit f42ba81, the last one before the solver changes, pinned to core 6.
- **Probes before**: `refin corner` of commit f42ba81 on the eight cells at L TT, on cores 2 to 5.

The reports of each run (`check/report.md`, `reference.md`, `power.md` and `weigh/report.md` of each corner) hold the full tables. This note keeps the headline figures.

## Corners built in CI

L TT and the user's corner (phig_n 4.310 V, lg 18 nm) hold the 24 cells of `tests/cases/paper_cells.txt`. The other four hold the eight cells of `tests/cases/cells.txt`. No cell was left out of any corner.

| corner | cells | kit median of delay and slew (bound 10 %) | largest class median | internal power against the kit (bound 40 %) | leakage against the kit (bound 80 %) |
|---|--:|--:|---|--:|--:|
| L_tt | 24 | 2.76 % | cell_fall unate, 4.74 % | 3.99 % | 32.92 % |
| L_tt_phign4p31_lg18 | 24 | not compared | | not compared | not compared |
| R_tt | 8 | 3.98 % | cell_fall unate, 5.51 % | 1.84 % | 28.52 % |
| SL_tt | 8 | 2.13 % | cell_fall unate, 3.85 % | 9.68 % | 32.29 % |
| L_ff | 8 | 1.68 % | cell_fall unate, 3.46 % | 4.65 % | 36.46 % |
| L_ss | 8 | 4.29 % | cell_fall unate, 6.53 % | 10.97 % | 24.99 % |

The user's corner is not compared with the kit, because phig_n at 4.31 V and an 18 nm gate move every delay off the kit's TT tables by design. Signoff ended SIGNOFF PASS on all four configurations. On the two 24-cell corners its arcs check passed 1,851 of 1,851 items, and all four planted faults were caught. The lock was not compared in this run: the clone sat in `/tmp`, which has no shared folder beside it.

Among the 24 cells at L TT, the furthest from the kit in internal power is INVx1 (median 7.12 %). Hidden power has no bound against the kit. At L TT the median absolute difference is 0.0009 fJ and the worst is 0.187 fJ (NAND3x1 A with B high and C low, VDD rise_power at 320 ps). On the other corners the worst is between 0.024 and 0.064 fJ, always NAND2x1 B with A low.

## Against ngspice

`refin check` replayed its fixed sample (seed 1) of every CI corner. The table gives the worst error of each class as a share of its bound, so 1 would sit on the bound.

| class | bound | L_tt | L_tt_phign4p31_lg18 | R_tt | SL_tt | L_ff | L_ss |
|---|---|--:|--:|--:|--:|--:|--:|
| delay at grid points | 2 % or 1 ps | 0.212 | 0.201 | 0.202 | 0.286 | 0.150 | 0.169 |
| slew at grid points | 2 % or 1 ps | 0.429 | 0.569 | 0.427 | 0.349 | 0.271 | 0.260 |
| energy at grid points, VDD | 3 % or 0.05 fJ | 0.719 | 0.839 | 0.296 | 0.259 | 0.544 | 0.257 |
| energy at grid points, VSS | 3 % or 0.05 fJ | 0.587 | 0.356 | 0.178 | 0.269 | 0.603 | 0.227 |
| delay off the grid | 5 % or 2 ps | 0.348 | 0.342 | 0.334 | 0.122 | 0.273 | 0.216 |
| slew off the grid | 5 % or 2 ps | 0.204 | 0.215 | 0.141 | 0.092 | 0.157 | 0.116 |
| energy off the grid, VDD | 5 % or 0.1 fJ | 0.403 | 0.242 | 0.168 | 0.287 | 0.228 | 0.179 |
| energy off the grid, VSS | 5 % or 0.1 fJ | 0.281 | 0.271 | 0.175 | 0.268 | 0.246 | 0.170 |
| hidden energy as booked | 3 % or 0.01 fJ, same sign | 0.351 | 0.334 | 0.218 | 0.184 | 0.272 | 0.144 |
| INVx8 delay shift from the kit's corner | 20 % or 0.02 ps | | 0.010 | | | | |

## Every flavour and process

The release run built the eight cells in all nine flavour and process corners and in the user's corner. It ran `refin check` and the power comparison on each, then `signoff run` with one configuration per flavour. All three configurations ended SIGNOFF PASS. The worst check errors are given as shares of their bounds, as above.

| corner | kit median of delay and slew | largest class median | internal power against the kit | leakage against the kit | worst at grid points | worst off the grid | hidden energy |
|---|--:|---|--:|--:|---|---|--:|
| L_tt | 2.75 % | cell_fall unate, 4.66 % | 4.08 % | 32.95 % | 0.348 (energy, VSS) | 0.241 (energy, VSS) | 0.183 |
| L_ff | 1.68 % | cell_fall unate, 3.46 % | 4.65 % | 36.46 % | 0.603 (energy, VSS) | 0.273 (delay) | 0.272 |
| L_ss | 4.29 % | cell_fall unate, 6.53 % | 10.97 % | 24.99 % | 0.260 (slew) | 0.216 (delay) | 0.144 |
| R_tt | 3.98 % | cell_fall unate, 5.51 % | 1.84 % | 28.52 % | 0.427 (slew) | 0.334 (delay) | 0.218 |
| R_ff | 2.40 % | cell_fall unate, 4.13 % | 2.19 % | 23.46 % | 0.415 (energy, VSS) | 0.337 (delay) | 0.303 |
| R_ss | 5.92 % | cell_fall unate, 8.05 % | 3.31 % | 24.09 % | 0.264 (slew) | 0.286 (delay) | 0.177 |
| SL_tt | 2.13 % | cell_fall unate, 3.85 % | 9.68 % | 32.29 % | 0.349 (slew) | 0.287 (energy, VDD) | 0.184 |
| SL_ff | 1.64 % | cell_fall unate, 2.90 % | 8.12 % | 36.67 % | 0.535 (energy, VSS) | 0.405 (energy, VDD) | 0.260 |
| SL_ss | 3.23 % | cell_fall unate, 5.47 % | 24.50 % | 24.67 % | 0.651 (energy, VSS) | 0.216 (energy, VDD) | 0.219 |
| L_tt_phign4p31_lg18 | not compared | | not compared | not compared | 0.322 (energy, VSS) | 0.271 (energy, VSS) | 0.175 |

The R FF comparison sums both rails and both edges for the cells that the kit books on VDD alone. It leaves out 10 kit groups without `when` that stand beside `when` groups of the same arc and rail (design review K1). No hidden state was refused in any corner. In R SS the state B with A low of NAND2x1 is kept and written: its toggle bumps the output by 10.7 % of VDD at the worst slew, short of the output threshold, and the output returns to its rail. The corners that CI also builds gave the same figures in both runs.

## Solver speed

`tests/bench` ran 14 arc points in `refin arc` and in single-thread ngspice, each from the check's decks of its own commit and both pinned to one core. It ran three rounds alternating and kept the least CPU time of each. Every figure of both runs lies within the grid bound of ngspice at a 0.1 ps step (56 of 56 in each run).

| point | refin before (s) | refin after (s) | ngspice before (s) | ngspice after (s) | refin steps before, after | refin Newton iterations before, after |
|---|--:|--:|--:|--:|--:|--:|
| INVx8 A rise, slew 5 ps, load 5.76 fF | 0.160 | 0.028 | 0.125 | 0.140 | 228, 114 | 980, 243 |
| INVx8 A fall, slew 320 ps, load 368.64 fF | 0.132 | 0.036 | 1.189 | 1.368 | 212, 117 | 1079, 375 |
| INVx8 A rise, slew 80 ps, load 46.08 fF | 0.116 | 0.036 | 0.195 | 0.295 | 221, 109 | 960, 240 |
| NAND2x1 A fall, B=1, slew 10 ps, load 0.72 fF | 0.072 | 0.028 | 0.085 | 0.097 | 244, 113 | 1188, 378 |
| NAND2x1 B rise, A=1, slew 160 ps, load 46.08 fF | 0.060 | 0.016 | 0.296 | 0.444 | 190, 112 | 874, 240 |
| AOI21x1 A1 rise, A2=1, B=0, slew 20 ps, load 0.36 fF | 0.108 | 0.048 | 0.102 | 0.129 | 230, 104 | 1211, 375 |
| AOI21x1 A2 rise, A1=1, B=0, slew 40 ps, load 23.04 fF | 0.104 | 0.048 | 0.257 | 0.420 | 271, 115 | 1055, 411 |
| AOI21x1 B fall, A1=0, A2=0, slew 320 ps, load 23.04 fF | 0.076 | 0.020 | 0.550 | 0.576 | 175, 107 | 865, 262 |
| XOR2x2 A rise, B=0, slew 20 ps, load 5.76 fF | 0.188 | 0.072 | 0.156 | 0.160 | 269, 127 | 1702, 680 |
| XOR2x2 B fall, A=1, slew 5 ps, load 92.16 fF | 0.520 | 0.064 | 2.649 | 1.835 | 1065, 147 | 3629, 369 |
| XOR2x2 A fall, B=1, slew 320 ps, load 1.44 fF | 0.108 | 0.046 | 0.730 | 0.949 | 196, 125 | 1053, 332 |
| MAJx2 A rise, B=1, C=0, slew 5 ps, load 1.44 fF | 0.192 | 0.056 | 0.234 | 0.213 | 292, 134 | 1557, 447 |
| MAJx2 B rise, A=0, C=1, slew 160 ps, load 1.44 fF | 0.112 | 0.072 | 0.342 | 0.398 | 194, 120 | 1114, 418 |
| MAJx2 C fall, A=0, B=1, slew 320 ps, load 92.16 fF | 0.140 | 0.032 | 1.163 | 0.871 | 186, 116 | 975, 292 |
| **total** | 2.087 | 0.602 | 8.075 | 7.893 | 3973, 1660 | 18242, 5062 |

ngspice over refin went from 3.87 before to 13.12 after, against the target of 2.5. The ngspice decks of the two commits differ, since the later one stops on the step grid of the last input corner (design review N1). That is why the ngspice columns differ as well.

In the corner runs, one transient now costs 0.036 s of one core on the release run's L TT (6,832 transients in 62.2 s on four workers). In CI's 24-cell L TT it costs 0.030 s (15,217 transients in 226.7 s on two workers).

Grid probes now run only in the intervals whose first-pass curvature can put the centre off by more than a quarter of the bound. On the eight cells at L TT:

| cell | transients before | transients after | probes before | probes after | worst probe error before (%) | worst probe error after (%) |
|---|--:|--:|--:|--:|--:|--:|
| INVx8 | 432 | 345 | 232 | 145 | 1.59 | 2.47 |
| BUFx2 | 172 | 138 | 72 | 38 | 1.53 | 1.57 |
| NAND2x1 | 900 | 654 | 464 | 254 | 1.59 | 1.62 |
| MAJx2 | 1110 | 892 | 432 | 214 | 1.47 | 1.58 |
| AOI21x1 | 2112 | 1629 | 1080 | 597 | 1.58 | 1.56 |
| XOR2x2 | 684 | 530 | 288 | 134 | 1.59 | 1.54 |
| OA22x2 | 2328 | 1885 | 864 | 421 | 1.64 | 1.65 |
| AO21x1 | 954 | 759 | 360 | 165 | 1.37 | 1.36 |
| **all** | 8692 | 6832 | 3792 | 1968 | | |

No probe was left missing its bound in either run. The check's off-grid sample and signoff's items between grid points are the same as before.

## mac4 on the paper's cells

`refin weigh --design tests/cases/mac4.v --lambda 10 --paths 10` ran in CI on both 24-cell corners. The L TT corner is its own reference and the reference for the user's corner. Yosys and ABC mapped mac4 into 81 instances of 12 cell types. The set-up uses an input slew of 20 ps and an output load of 11.52 fF, the third slew and fourth load of BUFx2's grid, with an input activity of 0.1 and duty 0.5. Power is taken at the reference's critical path delay.

| figure | L_tt | L_tt_phign4p31_lg18 |
|---|--:|--:|
| critical path delay (ps) | 320.888 | 304.982 |
| power at 320.888 ps (uW) | 140.4074 | 138.9378 |
| power at its own critical path delay (uW), reported only | 140.4074 | 146.1778 |
| Delay(C) | 1 | 0.951948 |
| Power(C) | 1 | 0.989550 |
| y | 1 | 0.970749 |

The critical path is the same 12 stages in both corners, from b[0] through AND2x2, six exclusive-or stages (four XNOR2x2 and two XOR2x2), OR3x1, AO21x1, NAND2x1 and AO21x1 to XNOR2x2 at y[7]. The per-cell contributions on L TT and the normalised figures of the user's corner are:

| cell | instances | w_c delay | w_c power | norm delay | norm power |
|---|--:|--:|--:|--:|--:|
| AND2x2 | 10 | 0.1293 | 0.0227 | 0.9550 | 0.9818 |
| AND3x1 | 2 | 0.0086 | 0.0078 | 0.9513 | 0.9819 |
| AO21x1 | 2 | 0.0399 | 0.0164 | 0.9468 | 0.9792 |
| AOI21x1 | 1 | 0.0068 | 0.0035 | 0.9457 | 0.9764 |
| INVx1 | 3 | 0.0280 | 0.0034 | 0.9526 | 0.9796 |
| MAJx2 | 11 | 0.1212 | 0.0776 | 0.9497 | 0.9866 |
| NAND2x1 | 10 | 0.1308 | 0.0282 | 0.9547 | 0.9806 |
| NOR2x1 | 1 | 0.0070 | 0.0068 | 0.9476 | 0.9804 |
| OR2x2 | 5 | 0.0520 | 0.0180 | 0.9479 | 0.9818 |
| OR3x1 | 2 | 0.0302 | 0.0024 | 0.9500 | 0.9837 |
| XNOR2x2 | 22 | 0.2992 | 0.4463 | 0.9519 | 0.9887 |
| XOR2x2 | 12 | 0.1469 | 0.3669 | 0.9524 | 0.9938 |

The Orthrus paper shows per-cell contributions only in a figure (section III-C, "Cell Contribution Analysis") whose values its text does not give, so no row has a figure of the paper beside it. Its nearest quantity comes from section IV-B, "Result Analysis": full and half adders carry 53.1 % of the delay and 65.2 % of the power of its MAC arrays. ABC leaves no adder cell in mac4. The majority and exclusive-or cells that the carry and sum bits map onto carry 56.7 % of w_c delay here and 89.1 % of w_c power (89.2 % in the user's corner). The paper's figure comes from a placed and routed 8x8 systolic array, and ours from one unplaced MAC, so the two are compared only.

The ten worst paths of each corner were replayed in ngspice. All are 12 stages long, and all read slower in OpenSTA than in ngspice by 4.95 to 5.28 % on L TT and 5.00 to 5.32 % on the user's corner, against the bound of 10 %. On every path, the replayed state read the same as the design's arrival with default arcs. The steady 5 % on the slow side is of the kind that design review rows P1 and P2 describe: a lumped pin capacitance, and NLDM slews standing for real edges, over 12 stages. We have not split it between the two on these paths.

## CI time

Two cores, `taskset -c 0,1`, an empty HOME, commit 1ca5960:

| stage | seconds |
|---|--:|
| installation and build | 315 |
| unit tests | 92 |
| corner L_tt (24 cells), check, library tests, power, mapping | 227, 373, 115, 7, 0 |
| corner L_tt_phign4p31_lg18 (24 cells), check | 211, 349 |
| weigh L_tt, weigh L_tt_phign4p31_lg18 | 41, 44 |
| corner R_tt, check, power | 103, 108, 2 |
| corner SL_tt, check, power | 83, 104, 2 |
| corner L_ff, check, power | 94, 99, 3 |
| corner L_ss, check, power | 108, 118, 2 |
| refused hidden states listed | 1 |
| signoff refin, refin_R, refin_SL, refin_processes | 141, 28, 26, 51 |
| **whole `.ci/run`** | 2,845 |

The release run's stages took 48 to 65 s for a corner and 53 to 82 s for a check on four workers, and 46 to 61 s for each signoff configuration.
