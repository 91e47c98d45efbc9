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
| `power.md`, `reference.md` | the comparisons with the kit, written by `tests/run` |

The folder is built beside its target and renamed into place when the run ends. A cell that fails is left out of the library and named in the report, and the command then exits with status 2.

Each cell carries NLDM delay and slew, internal power per arc and rail, hidden power on input pins whose toggle leaves the output still (split by state), leakage per input state and pin capacitance. Each rail's energy is half of that rail's charge times VDD over the window, less its leakage over the same window, less C_load VDD^2 on the edge where that rail moves the load, as the shipped tables book it. The window opens when the input leaves its rail and closes once the integrated energy moves less than 0.005 fJ over one input slew, or at the last 90 % crossing plus 20 slews.

Each cell's function, pins, area and index grids are read from the shipped Liberty in `$FLOW_HOME/platforms/asap7/lib/NLDM`, and the function is confirmed by a DC truth table from the solver before any arc is measured. Inputs are driven by the header's normalized driver waveform (PreDriver20.5). A grid interval whose centre the table misses by more than 2.5 % or 1 ps (0.05 fJ for energy) gains a midpoint, for at most two rounds. A missed BUFx2 or NAND2x1 is replaced by the first passing stand-in from the kit (NAND2xp5, NAND2x1p5, NAND2x2, then BUFx3, BUFx4), because Yosys's ABC cannot map without a buffer and a two-input NAND.

## Testing

On a fresh machine, as root:

```
tools/install && tests/run
```

`tests/run` runs the unit tests, builds the L TT corner of the eight cells in `tests/cases/cells.txt`, runs the tests that read the built library, compares its power with the kit, maps a four-bit adder onto it with Yosys, runs `signoff run signoff/refin.toml` whole, writes the kit comparison of delays and slews by arc class, prints `signoff/pending`, and prints the time of each stage. CI (`.ci/run`) runs the same two commands.

Two gates of our own fail the run when missed: the median error of internal power against the kit's tables (at most 40 %), and of leakage (at most 80 %, because ngspice on the kit's own netlist and card reads 21 to 44 % below the kit's leakage). Signoff holds the kit median of delays and slews to 10 %, the bound for netlists with parasitics.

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

The cell set is MAJx2, AOI21x1, XOR2x2, OA22x1, AO21x1 and INVx8, with BUFx2 and NAND2x1 for mapping. The kit's 7.5-track library has no OA22x1, so OA22x2 stands in for it. So far the eight cells are characterised in flavour L at TT.
