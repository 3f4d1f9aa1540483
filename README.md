# coxtalk

coxtalk gives cells of the sky130_fd_sc_hd library a crosstalk datasheet. Each cell is re-extracted from the kit layout with Magic (capacitance only) and its combinational arcs are characterised in ngspice into NLDM Liberty on the kit's index grids. Edge midpoints and cell centres are simulated too, and points are added where bilinear interpolation misses by more than 2.5% or 1 ps, for at most four passes and 25 points per axis. The crosstalk models, the transistor-level reference and the views are not built yet, and signoff/pending lists every part that is missing.

## 1. Set-up

The two commands below do all set-up on a fresh machine with the tools of the sky130 flow (ngspice, Magic, OpenSTA, Yosys and the sky130A kit in $PDK_ROOT).

| command | what it does |
|---|---|
| `make` | builds the Python environment, extracts nand3_1 and buf_8, and characterises them at tt_025C_1v80 into build/lib/ |
| `make test` | builds the Python environment and runs the tests |

The project needs `signoff`, the sign-off command of this machine, run as `make signoff`. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## 2. Results at tt_025C_1v80

The committed library lib/tt_025C_1v80/ was made by `make` on 8 workers on 2026-12-22, and its report.txt holds the run's own lines. The table below gives that run and the signoff run that followed it.

| figure | value |
|---|---|
| ngspice runs | 65 (4042 points) |
| wall time | 290.5 s on 8 workers |
| time inside ngspice | 1928.0 s, 83% of worker time |
| longest run | 73.3 s (buf_8 A to X rise, first pass) |
| nand3_1 | written after 2 passes |
| buf_8 | written after 3 passes, grids 10x12 (fall) and 13x18 (rise) |
| signoff arcs | 36 of 36 passed |
| kit median error (extracted) | 8.99%, limit 10% |

The CI run on a clean clone of commit f8fe5b1, with an empty HOME, rebuilt both cells to the same files (313.5 s wall on 8 workers, 84% of worker time in ngspice), and its signoff run gave the same kit median and SIGNOFF OPEN.

## 3. Continuous integration

.ci/run builds the environment, runs `make test`, re-extracts and re-characterises nand3_1 and buf_8 afresh into build/lib/, and runs `signoff run signoff/coxtalk.toml` whole. [[rebuilt]] holds the committed libraries equal to that rebuild. CI fails when signoff fails or when the counted budget is over 45 minutes on 2 cores.

The budget is counted as runs times the measured seconds per run divided by the workers, with serial stages counted whole and signoff counted at its CPU time. The count of the CI run above is given below.

| stage | runs | s/run | workers | minutes |
|---|---|---|---|---|
| setup | 1 | 19.88 | 1 | 0.3 |
| tests | 1 | 18.59 | 1 | 0.3 |
| extract | 2 | 1.88 | 2 | 0.0 |
| characterise | 65 | 32.34 | 2 | 17.5 |
| lib-setup | 1 | 4.98 | 1 | 0.1 |
| signoff | 1 | 3.98 | 1 | 0.1 |
| total | | | 2 | 18.3 |

Both cells of step 1 fit, so the CI sample is nand3_1 and buf_8.
