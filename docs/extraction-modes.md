# Extraction modes

## 1. Design

Every cell is simulated by ngspice with the kit's combined models from one of three netlists. Two are extracted flat from the kit layout with Magic, and the third is the kit's own schematic subcircuit with no parasitics. The mode is chosen with `python -m coxtalk.cli extract --mode c|rc|plain`.

| mode | source | netlists |
|---|---|---|
| C only | Magic, `extract no resistance`, ext2spice with cthresh 0 and extresist off | build/extracted/ |
| R and C | Magic, `extract do resistance`, `extresist tolerance 10`, ext2spice with extresist on, cthresh 0 and rthresh 0 | build/extracted_rc/ |
| plain | the cell's `.subckt` copied from the kit's sky130_fd_sc_hd.spice | build/plain/ |

Every mode is characterised by the same flow at tt_025C_1v80, with the same decks, kit grids, side states and refinement, and each library is compared with the kit's tables by signoff's reference check. The Liberty view stays on the capacitance-only netlists, whose kit median meets the 10% limit that signoff holds extracted netlists to. The R and C and plain figures are reported here, nothing in CI runs them, and only the capacitance-only libraries are committed. The plain libraries show the device-model offset apart from the extraction effect.

## 2. Runs

`make study STUDY_CELLS="buf_8 nand3_1 a221oi_1 mux2i_1 ebufn_2 inv_1 nand2_1"` was run on 2026-12-23 on a clean clone of commit 321df30, held by taskset to 6 of the 8 cores. STUDY_CELLS leaves out the two flip-flops, whose constraint searches would take most of the time. The run took 97 minutes of wall time, of which the two characterisations below took 95.

| mode | characterisation | kit comparison |
|---|---|---|
| C only | the committed library lib/tt_025C_1v80/ (nine cells), whose runs are in its report.txt | `signoff run signoff/coxtalk.toml --only reference` |
| R and C | `python -m coxtalk.cli characterise ... --mode rc --out build/lib_rc/tt_025C_1v80 --runs build/runs_rc`, 213 ngspice runs, 26,364 points, 3,335.9 s wall on 6 workers, 19,296.4 s inside ngspice | `signoff run signoff/coxtalk.toml --only reference -D libroot=build/lib_rc -D extraction=extracted_rc` |
| plain | `python -m coxtalk.cli characterise ... --mode plain --out build/lib_plain/tt_025C_1v80 --runs build/runs_plain`, 221 ngspice runs, 31,864 points, 2,366.7 s wall on 6 workers, 13,582.9 s inside ngspice | `signoff run signoff/coxtalk.toml --only reference -D libroot=build/lib_plain -D extraction=plain` |

The recipe of that commit stopped at the first kit comparison, because signoff reads the netlist of every cell of its configuration and the recipe had extracted only the cells of STUDY_CELLS. The three extractions of all nine cells and the rest of the recipe were then run as separate commands in the same folder, with the fix that reads signoff's plain figure (below), and the Makefile now extracts every cell. In the R and C run ebufn_2 was left out, because its three_state_disable fall table still missed interpolation by 5.11 ps against a 1 ps limit after 4 passes on a 16 by 25 grid. The R and C comparison of the other six cells gave 18.165% over 6,486 entries, the figure of the study of 2026-12-22 on the same six cells.

The tables of section 3 were printed by `python -m coxtalk.study` from signoff's models/reference.tt_025C_1v80.csv of each comparison, as `make study` does. The error of an entry is the own value less the kit's, over the kit's. The median is taken over the size of each error, and the signed median keeps the sign. The median over all entries of each mode equals the one that signoff reported (the study stops otherwise). signoff recognised the kit's schematic netlists and named their figure kit_median_error_tt_025C_1v80_plain_pct, which it judged against its 25% limit for plain netlists, while the other two are the extracted figure.

## 3. Kit median error

The median error of each cell over every entry of its delay and transition tables is given below, with the count of entries compared. The ebufn_2 rows and the medians over all cells were made while the tables of ebufn_2 took the load index as the external load on Z, before the index counted the Z capacitance (*coxtalk design review*, row P32).

| cell | C only median % (entries) | R and C median % (entries) | plain median % (entries) |
|---|---|---|---|
| a221oi_1 | 5.09 (1764) | 21.45 (1712) | 11.39 (2050) |
| buf_8 | 7.90 (708) | 6.96 (708) | 15.72 (834) |
| dfxtp_1 | 5.06 (196) | not built | not built |
| ebufn_2 | 11.10 (468) | not built | 6.65 (516) |
| inv_1 | 5.75 (732) | 11.31 (684) | 10.50 (872) |
| mux2i_1 | 5.39 (1054) | 15.05 (972) | 7.30 (1128) |
| nand2_1 | 8.59 (1032) | 19.22 (1054) | 6.88 (1354) |
| nand3_1 | 9.17 (1488) | 21.06 (1356) | 7.60 (1608) |
| sdfxtp_1 | 4.56 (196) | not built | not built |
| all | 6.91 (7638) | 18.16 (6486) | 9.37 (8362) |

The same medians by arc class are given below.

| arc class | C only median % (entries) | R and C median % (entries) | plain median % (entries) |
|---|---|---|---|
| cell_fall | 4.45 (2144) | 13.66 (1861) | 11.40 (2470) |
| cell_rise | 10.01 (1675) | 22.77 (1382) | 9.55 (1711) |
| fall_transition | 5.84 (2144) | 17.27 (1861) | 7.88 (2470) |
| rise_transition | 10.43 (1675) | 23.77 (1382) | 10.33 (1711) |

The table below splits each cell by arc class. The signed median stands in parentheses before the count, positive where the own table is slower than the kit's.

| cell | arc class | C only median % (entries) | R and C median % (entries) | plain median % (entries) |
|---|---|---|---|---|
| a221oi_1 | cell_fall | 2.93 (+2.79, 637) | 16.33 (+16.33, 611) | 16.56 (-16.56, 780) |
| a221oi_1 | cell_rise | 9.56 (+9.56, 245) | 27.84 (+27.84, 245) | 8.80 (-8.80, 245) |
| a221oi_1 | fall_transition | 4.72 (+4.60, 637) | 19.06 (+19.06, 611) | 9.38 (-9.38, 780) |
| a221oi_1 | rise_transition | 9.88 (+9.88, 245) | 32.70 (+32.70, 245) | 13.78 (-13.78, 245) |
| buf_8 | cell_fall | 2.98 (-2.98, 120) | 4.39 (+4.39, 120) | 11.25 (-11.25, 132) |
| buf_8 | cell_rise | 9.27 (-1.03, 234) | 7.89 (+7.89, 234) | 15.84 (-15.84, 285) |
| buf_8 | fall_transition | 6.81 (-6.79, 120) | 9.00 (+9.00, 120) | 17.63 (-17.63, 132) |
| buf_8 | rise_transition | 10.42 (-10.42, 234) | 8.04 (+8.04, 234) | 16.18 (-16.18, 285) |
| dfxtp_1 | cell_fall | 3.75 (+3.75, 49) | not built | not built |
| dfxtp_1 | cell_rise | 3.10 (+1.78, 49) | not built | not built |
| dfxtp_1 | fall_transition | 4.23 (-1.62, 49) | not built | not built |
| dfxtp_1 | rise_transition | 14.59 (+14.59, 49) | not built | not built |
| ebufn_2 | cell_fall | 14.19 (+14.19, 98) | not built | 7.34 (-7.34, 98) |
| ebufn_2 | cell_rise | 5.98 (+5.05, 136) | not built | 6.44 (-4.94, 160) |
| ebufn_2 | fall_transition | 16.48 (+16.48, 98) | not built | 4.96 (-1.30, 98) |
| ebufn_2 | rise_transition | 14.87 (+14.87, 136) | not built | 9.46 (+9.46, 160) |
| inv_1 | cell_fall | 3.85 (-3.85, 234) | 4.58 (+2.65, 221) | 14.35 (-14.35, 304) |
| inv_1 | cell_rise | 25.58 (+25.58, 132) | 34.44 (+34.44, 121) | 19.23 (+19.23, 132) |
| inv_1 | fall_transition | 3.77 (+1.26, 234) | 7.96 (+7.96, 221) | 6.69 (-6.69, 304) |
| inv_1 | rise_transition | 17.06 (+17.06, 132) | 31.08 (+31.08, 121) | 11.77 (+6.09, 132) |
| mux2i_1 | cell_fall | 3.79 (-3.39, 335) | 11.29 (+11.29, 309) | 11.07 (-11.07, 335) |
| mux2i_1 | cell_rise | 5.90 (+5.90, 192) | 13.09 (+13.09, 177) | 4.55 (-3.82, 229) |
| mux2i_1 | fall_transition | 6.38 (+1.41, 335) | 20.67 (+20.67, 309) | 8.31 (-6.41, 335) |
| mux2i_1 | rise_transition | 9.65 (+9.65, 192) | 22.89 (+22.89, 177) | 4.38 (+2.34, 229) |
| nand2_1 | cell_fall | 5.19 (+4.97, 263) | 12.69 (+12.69, 263) | 7.94 (-7.94, 413) |
| nand2_1 | cell_rise | 17.45 (+17.45, 253) | 26.20 (+26.20, 264) | 10.22 (+9.91, 264) |
| nand2_1 | fall_transition | 6.63 (+6.63, 263) | 14.72 (+14.72, 263) | 4.67 (-2.27, 413) |
| nand2_1 | rise_transition | 15.24 (+15.24, 253) | 27.84 (+27.84, 264) | 9.33 (+3.11, 264) |
| nand3_1 | cell_fall | 8.71 (+8.71, 359) | 20.52 (+20.52, 337) | 7.69 (-5.61, 408) |
| nand3_1 | cell_rise | 10.46 (+10.46, 385) | 20.11 (+20.11, 341) | 6.37 (+0.89, 396) |
| nand3_1 | fall_transition | 10.06 (+10.06, 359) | 21.72 (+21.72, 337) | 7.69 (-2.96, 408) |
| nand3_1 | rise_transition | 7.28 (+7.28, 385) | 21.81 (+21.81, 341) | 9.05 (-3.46, 396) |
| sdfxtp_1 | cell_fall | 3.43 (+3.43, 49) | not built | not built |
| sdfxtp_1 | cell_rise | 2.65 (+1.16, 49) | not built | not built |
| sdfxtp_1 | fall_transition | 3.67 (-2.58, 49) | not built | not built |
| sdfxtp_1 | rise_transition | 14.30 (+14.30, 49) | not built | not built |

## 4. Reading

The capacitance-only median is 6.91% over nine cells, the R and C median 18.16% over six and the plain median 9.37% over seven. The R and C netlists are slower than the kit's tables in every cell and arc class, while the plain netlists are faster in most. Over the seven cells of the plain run, the extraction adds 11 to 14 points to the signed median of every table (*Kit error histograms at tt_025C_1v80*, section 2), so the kit's tables sit between the plain and the capacitance-only view of the layout.

The rise arcs of the small cells are slower than the kit's in every mode, and the cause lies in the device models and not in the extraction. Over the seven cells, cell_rise stands 7.5 points above cell_fall in signed median with the capacitance-only netlists and 8.6 points with the plain ones, which carry no parasitics at all. inv_1 at 10 ps and 0.1813 pF gives a rise delay of 1.351 ns from the plain netlist and 1.358 ns from the capacitance-only one, against 1.038 ns in the kit's table, while its fall delay there is 0.592 ns and 0.595 ns against the kit's 0.617 ns (4.0% and 3.5% under). These figures are from the reference CSV files of the runs of section 2. The pull-up of these cells is the high-threshold PMOS (sky130_fd_pr__pfet_01v8_hvt in the kit's netlists), and why its model on this machine gives slower rise arcs than the kit's tables was not investigated further.
