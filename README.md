# coxtalk

coxtalk gives cells of the sky130_fd_sc_hd library a crosstalk datasheet. Each cell is re-extracted from the kit layout with Magic (capacitance only), and its combinational arcs are characterised in ngspice into NLDM Liberty on the kit's index grids, with midpoints and cell centres checked and added where bilinear interpolation misses by more than 2.5% or 1 ps. The crosstalk models, the transistor-level reference and the views are not built yet, and signoff/pending lists every part that is missing.

## 1. Set-up

The two commands below work on a fresh machine with the tools of the sky130 flow.

| command | what it does |
|---|---|
| `make` | builds the environment, extracts nand3_1 and buf_8 and characterises them at tt_025C_1v80 into build/lib/ |
| `make test` | builds the environment and runs the tests |

The project needs `signoff`, the sign-off command of this machine, run as `make signoff`. Only a last line of SIGNOFF PASS is signed off.

## 2. Results

The table below gives the run of `make` that made lib/tt_025C_1v80/ (its report.txt holds the run's own lines).

| figure | value |
|---|---|
| ngspice runs | 25 (3692 points) |
| wall time | 468 s on 8 workers |
| time inside ngspice | 1170 s, 31% of worker time |
| nand3_1 | written, 2 refinement passes |
| buf_8 | left out, A to X rise delay 6.18 ps off against a 5.63 ps limit after 3 passes |

The kit median and the signoff figures have not been measured yet.
