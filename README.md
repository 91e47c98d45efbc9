# refin

refin rebuilds ASAP7 standard-cell library corners from BSIM-CMG parameters. It simulates the kit's extracted cell netlists (with their RC parasitics) in its own transient solver, evaluates the transistors through the kit's compiled `bsimcmg.osdi` (OSDI 0.4), and writes Liberty that OpenSTA and Yosys read.

The solver is modified nodal analysis with Newton iteration, backward Euler on the first step and after every source breakpoint, trapezoidal integration elsewhere, step control from the truncation error of the node charges, and KLU for the sparse solves. Every limit is a count (100 Newton iterations a step, 200,000 steps a transient, 10 rejected steps in a row).

## Running a corner

On a fresh machine, as root, one command installs the Debian packages, builds refin and characterises the first cells at the L TT corner:

```
tools/install && build/refin corner --flavour L --process tt --cells tests/cases/first_cells.txt -o build/lib/L_tt
```

A cell list holds one kit cell name a line without its flavour suffix (`INVx8`). The corner folder holds:

| file | contents |
|---|---|
| `refin_asap7_L_tt.lib` | the library: the shipped header, then every cell that passed |
| `netlists/<cell>.sp` | the corner netlist, the one file that refin and signoff both simulate |
| `corner.json` | flavour, process, kit files, run figures per cell, and the cells left out with their reasons |
| `report.md` | a short table of transients, grid and probe results per cell |

The folder is built beside its target and renamed into place when the run ends. A cell that fails is left out of the library and named in the report, and the command then exits with status 2.

Each cell's function, pins, area and index grids are read from the shipped Liberty in `$FLOW_HOME/platforms/asap7/lib/NLDM`, and the function is confirmed by a DC truth table from the solver before any arc is measured. Inputs are driven by the header's normalized driver waveform (PreDriver20.5). A grid interval whose centre the table misses by more than 2.5 % or 1 ps gains a midpoint, for at most two rounds.

## Testing

On a fresh machine, as root:

```
tools/install && tests/run
```

`tests/run` runs the unit tests, builds the L TT corner, maps a four-bit adder onto it with Yosys, runs `signoff run signoff/refin.toml` whole, prints `signoff/pending`, and prints the time of each stage. CI (`.ci/run`) runs the same two commands.

## Tools

refin needs these tools on the machine, and the tests call each of them:

| tool | use |
|---|---|
| ngspice 45 | second simulation in the unit tests |
| yosys | mapping check |
| sta (OpenSTA) | reading the written Liberty in the unit tests |
| signoff | the project's sign-off |

`signoff` reads and simulates what refin has built: OpenSTA and Yosys read each library, the logic and arcs checks compare it with fresh ngspice runs on and between grid points, and the reference check compares its delays and slews with the kit's shipped tables. Only a last line of SIGNOFF PASS is signed off. What is not built yet stands in `signoff/pending`.

The kit paths come from `PDK_ROOT` and `FLOW_HOME`. Kit files are read where they lie and never copied into this repository.

## Cell set

The cell set is MAJx2, AOI21x1, XOR2x2, OA22x1, AO21x1 and INVx8, with BUFx2 and NAND2x1 for mapping. The kit's 7.5-track library has no OA22x1, so OA22x2 stands in for it. So far INVx8, BUFx2 and NAND2x1 in flavour L at TT are characterised.
