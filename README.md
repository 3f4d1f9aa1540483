# coxtalk

coxtalk gives cells of the sky130_fd_sc_hd library a crosstalk datasheet. Each cell is re-extracted from the kit layout with Magic (capacitance only) and its combinational arcs are characterised in ngspice into NLDM Liberty on the kit's index grids, with every sensitizing side state simulated and the slowest one kept at each table entry. Edge midpoints and cell centres are simulated too, and points are added where bilinear interpolation misses by more than 2.5% or 1 ps, for at most four passes and 25 points per axis. The tt library holds buf_8, nand3_1, a221oi_1, mux2i_1, inv_1 and nand2_1, and Yosys maps a small design with it alone. The crosstalk models, the transistor-level reference and the views are not built yet, and signoff/pending lists every part that is missing.

## 1. Set-up

The two commands below do all set-up on a fresh machine with the tools of the sky130 flow (ngspice, Magic, OpenSTA, Yosys and the sky130A kit in $PDK_ROOT).

| command | what it does |
|---|---|
| `make` | builds the Python environment, extracts the six cells of the tt library, and characterises them at tt_025C_1v80 into build/lib/ (about 25 minutes on 8 cores) |
| `make test` | builds the Python environment and runs the tests |

The project needs `signoff`, the sign-off command of this machine, run as `make signoff`. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason. `make study` repeats the study of extraction modes, *Extraction modes*.

## 2. Results at tt_025C_1v80

The committed library lib/tt_025C_1v80/ was made by two runs of the characterisation on 2026-12-22, and its report.txt holds the lines of both. The first run made nand3_1 and buf_8 on 8 workers, and the second made a221oi_1, mux2i_1, inv_1 and nand2_1 on 7 workers (`python -m coxtalk.cli characterise a221oi_1 mux2i_1 inv_1 nand2_1 --workers 7`). The table below gives both runs and the signoff run of commit 24ed7d8 on the whole library.

| figure | nand3_1, buf_8 | a221oi_1, mux2i_1, inv_1, nand2_1 |
|---|---|---|
| ngspice runs | 65 (4042 points) | 171 (20826 points) |
| wall time | 290.5 s on 8 workers | 1081.2 s on 7 workers |
| time inside ngspice | 1928.0 s, 83% of worker time | 7239.7 s, 96% of worker time |
| longest run | 73.3 s (buf_8 A to X rise, first pass) | 126.9 s (a221oi_1 A2 to Y fall, first pass) |
| passes | nand3_1 2, buf_8 3 | a221oi_1 2, mux2i_1 2, inv_1 3, nand2_1 2 |

signoff passed 135 of 135 arcs items on the six cells, and the kit median error (extracted) was 6.94% against a limit of 10%. The liberty check is open only on ebufn_2, sdfxtp_1 and the ss and ff corners, which are not built yet. The same six cells characterised from R and C netlists gave a kit median of 18.2%, so the library stays on the capacitance-only netlists (*Extraction modes*, section 3).

## 3. Continuous integration

.ci/run builds the environment, runs `make test`, re-extracts every cell of the library, re-characterises the CI sample afresh into build/lib/, and runs `signoff run signoff/coxtalk.toml` whole. The sample is fixed by name in the Makefile (SAMPLE) as nand3_1, mux2i_1 and inv_1, and [[rebuilt]] holds each of their committed files equal to the rebuild. CI fails when signoff fails or when the counted budget is over 45 minutes on 2 cores.

The sample leaves out a221oi_1, whose 21 side states took about 5,200 s inside ngspice (43 minutes on 2 cores), and buf_8, whose long windows at 5 pF took most of the first run. It keeps nand3_1, the non-unate select arc of mux2i_1 and inv_1, which needs three refinement passes.

The budget is counted as runs times the measured seconds per run divided by the workers, with serial stages counted whole and signoff counted at its CPU time. The count of the CI run on a clean clone of commit 4950115, with an empty HOME and 8 cores, is given below. That run passed 210 tests, rebuilt the three files of the sample byte for byte equal to the committed ones, and ended with SIGNOFF OPEN.

| stage | runs | s/run | workers | minutes |
|---|---|---|---|---|
| setup | 1 | 25.95 | 1 | 0.4 |
| tests | 1 | 30.78 | 1 | 0.5 |
| extract | 6 | 3.08 | 2 | 0.2 |
| characterise | 86 | 27.97 | 2 | 20.0 |
| lib-setup | 1 | 7.49 | 1 | 0.1 |
| signoff | 1 | 14.17 | 1 | 0.2 |
| total | | | 2 | 21.5 |

The characterisation of the sample spent 670.8 s inside ngspice on nand3_1, 1443.0 s on mux2i_1 and 291.3 s on inv_1. The same sample on 4 cores (CI run of commit 24ed7d8) spent 1979.1 s inside ngspice against 2405.1 s here and counted 17.6 minutes. Each ngspice run took longer on average with 8 workers than with 4.
