# Results

Every figure here comes from one CI run, `tests/run` on a clean clone of commit 713ec40, run with an empty HOME on two cores of this machine (an 8-core 2.0 GHz Xeon, with the run pinned to two of them by `taskset`), unless a line names another run. The reports that the run printed (`check/report.md`, `reference.md` and `power.md` of each corner) hold the full tables; this note keeps the headline figures.

## Corners built

| corner | cells | kit median of delay and slew (bound 10 %) | internal power against the kit (bound 40 %) | leakage against the kit (bound 80 %) |
|---|---|---|---|---|
| L_tt | 8 | 2.72 % | 4.07 % | 32.95 % |
| L_tt_phign4p31_lg18 | 8 | `unlike_kit`: phig_n at 4.31 V and an 18 nm gate move every delay off the kit's TT tables | not compared, for the same reason | not compared |
| R_tt | 4 | 3.73 % | 2.40 % | 27.09 % |
| SL_tt | 4 | 2.10 % | 10.99 % | 33.64 % |
| L_ff | 2 | 1.73 % | 7.30 % | 38.68 % |
| L_ss | 2 | 3.64 % | 15.77 % | 39.87 % |

Signoff ended SIGNOFF PASS on all four configurations, with its arcs check passing every delay, slew, energy, leakage and capacitance item (861 items on the two L TT corners) and all four planted faults caught. The worst arc class of the kit comparison is cell_fall: 4.72 % on unate default groups at L TT, 7.92 % on when-state groups at R TT and 8.35 % at SL TT. Hidden power against the kit has a median absolute difference of 0.0015 fJ at L TT (worst 0.051 fJ, NAND2x1 B with A low), between 0.0019 and 0.0036 fJ on the other corners.

## Against ngspice

`refin check` replayed its fixed sample (seed 1) of every corner. The table gives the worst error of each class as a share of its bound, so 1 would sit on the bound.

| class | bound | L_tt | L_tt_phign4p31_lg18 | R_tt | SL_tt | L_ff | L_ss |
|---|---|---|---|---|---|---|---|
| delay at grid points | 2 % or 1 ps | 0.118 | 0.047 | 0.020 | 0.042 | 0.015 | 0.005 |
| slew at grid points | 2 % or 1 ps | 0.298 | 0.476 | 0.310 | 0.206 | 0.118 | 0.047 |
| energy at grid points, worse rail | 3 % or 0.05 fJ | 0.010 | 0.014 | 0.027 | 0.054 | 0.013 | 0.012 |
| delay off the grid | 5 % or 2 ps | 0.196 | 0.191 | 0.242 | 0.133 | 0.149 | 0.196 |
| slew off the grid | 5 % or 2 ps | 0.141 | 0.140 | 0.118 | 0.079 | 0.102 | 0.087 |
| energy off the grid, worse rail | 5 % or 0.1 fJ | 0.132 | 0.143 | 0.043 | 0.268 | 0.260 | 0.174 |
| hidden energy as booked | 3 % or 0.01 fJ, same sign | 0.037 | 0.037 | 0.036 | 0.036 | 0.034 | 0.001 |
| INVx8 delay shift from the kit's corner | 20 % or 0.02 ps | | 0.025 | | | | |

Leakage in the sampled states agreed with ngspice within 0.1 % at L TT; it is reported as a figure, with no bound of its own.

## Solver speed

One INVx8 transient at 80 ps and 46.08 fF, from the unit test that compares refin with ngspice on that point, run three times pinned to one free core while the CI run used two others:

| input edge | refin | single-thread ngspice | ngspice over refin |
|---|---|---|---|
| rising | 0.096 s | 0.107 s | 1.12 |
| falling | 0.109 s | 0.126 s | 1.16 |

refin's run goes on until the energy window closes, while this ngspice deck stops at its last crossing. In the corner runs a transient cost 0.14 s of one core on average (L_tt: 8,692 transients in 625 s on two workers). That misses the plan's target of 0.1 s on average and 2.5 times single-thread ngspice, which stands in `signoff/pending`.

## CI time

| stage | seconds |
|---|---|
| unit tests | 32 |
| corner L_tt, check | 625, 51 |
| corner L_tt_phign4p31_lg18, check | 584, 34 |
| corner R_tt, check | 224, 22 |
| corner SL_tt, check | 240, 43 |
| corners L_ff and L_ss, checks | 130, 30 |
| signoff, four configurations | 1,109 |
| whole `.ci/run`, with installation and build | 3,253 |

Signoff's 1,109 s include 1,014 s for the four planted faults, whose builds then missed the compiler cache because the fault folder sat one level deeper than `build/`. The fault builds now sit beside `build/`, where a rebuild of the unit tests from the copied cache took 4.5 s in a separate run.
