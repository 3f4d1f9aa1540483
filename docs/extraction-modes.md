# Extraction modes

## 1. Design

Every cell is extracted flat from the kit layout with Magic in one of two modes, and each mode gives a netlist that ngspice simulates with the kit's combined models. The mode is chosen with `python -m coxtalk.cli extract --mode c|rc`.

| mode | Magic settings | netlists |
|---|---|---|
| C only | `extract no resistance`, ext2spice with cthresh 0 and extresist off | build/extracted/ |
| R and C | `extract do resistance`, `extresist tolerance 10`, ext2spice with extresist on, cthresh 0 and rthresh 0 | build/extracted_rc/ |

Both modes were characterised by the same flow at tt_025C_1v80, with the same decks, kit grids, side states and refinement, and each library was compared with the kit's tables by signoff's reference check. The Liberty view stays on the capacitance-only netlists, whose kit median meets the 10% limit. The R and C figures are reported here and are not gated, and only the capacitance-only libraries are committed.

## 2. Runs

The figures below come from the runs in the next table, all made on 2026-12-22 on this machine.

| mode | characterisation | kit comparison |
|---|---|---|
| C only | the committed library lib/tt_025C_1v80/, two runs whose lines are in its report.txt | `signoff run signoff/coxtalk.toml --only reference` on the library of commit 24ed7d8 |
| R and C | `python -m coxtalk.cli characterise buf_8 nand3_1 a221oi_1 mux2i_1 inv_1 nand2_1 --mode rc --out build/lib_rc/tt_025C_1v80 --runs build/runs_rc --workers 4`, 188 ngspice runs, 23,654 points, 2,965 s wall, every cell written | `signoff run signoff/coxtalk.toml --only reference -D libroot=build/lib_rc -D extraction=extracted_rc` |

The tables of section 3 were printed by `python -m coxtalk.study` from signoff's models/reference.tt_025C_1v80.csv of each comparison, as `make study` does. The error of an entry is the own value less the kit's, over the kit's. The median is taken over the size of each error, and the signed median keeps the sign. The median over all entries of each mode equals the one that signoff reported (the study stops otherwise).

## 3. Kit median error

The median error of each cell over every entry of its delay and transition tables is given below, with the count of entries compared. signoff's limit for extracted netlists is 10%.

| cell | C only median % (entries) | R and C median % (entries) |
|---|---|---|
| a221oi_1 | 5.09 (1764) | 21.45 (1712) |
| buf_8 | 7.90 (708) | 6.96 (708) |
| inv_1 | 5.75 (732) | 11.31 (684) |
| mux2i_1 | 5.39 (1054) | 15.05 (972) |
| nand2_1 | 8.59 (1032) | 19.22 (1054) |
| nand3_1 | 9.17 (1488) | 21.06 (1356) |
| all | 6.94 (6778) | 18.16 (6486) |

The same medians by arc class are given below.

| arc class | C only median % (entries) | R and C median % (entries) |
|---|---|---|
| cell_fall | 4.30 (1948) | 13.66 (1861) |
| cell_rise | 10.84 (1441) | 22.77 (1382) |
| fall_transition | 5.94 (1948) | 17.27 (1861) |
| rise_transition | 10.11 (1441) | 23.77 (1382) |

The table below splits each cell by arc class. The signed median stands in parentheses before the count, positive where the own table is slower than the kit's.

| cell | arc class | C only median % (entries) | R and C median % (entries) |
|---|---|---|---|
| a221oi_1 | cell_fall | 2.93 (+2.79, 637) | 16.33 (+16.33, 611) |
| a221oi_1 | cell_rise | 9.56 (+9.56, 245) | 27.84 (+27.84, 245) |
| a221oi_1 | fall_transition | 4.72 (+4.60, 637) | 19.06 (+19.06, 611) |
| a221oi_1 | rise_transition | 9.88 (+9.88, 245) | 32.70 (+32.70, 245) |
| buf_8 | cell_fall | 2.98 (-2.98, 120) | 4.39 (+4.39, 120) |
| buf_8 | cell_rise | 9.27 (-1.03, 234) | 7.89 (+7.89, 234) |
| buf_8 | fall_transition | 6.81 (-6.79, 120) | 9.00 (+9.00, 120) |
| buf_8 | rise_transition | 10.42 (-10.42, 234) | 8.04 (+8.04, 234) |
| inv_1 | cell_fall | 3.85 (-3.85, 234) | 4.58 (+2.65, 221) |
| inv_1 | cell_rise | 25.58 (+25.58, 132) | 34.44 (+34.44, 121) |
| inv_1 | fall_transition | 3.77 (+1.26, 234) | 7.96 (+7.96, 221) |
| inv_1 | rise_transition | 17.06 (+17.06, 132) | 31.08 (+31.08, 121) |
| mux2i_1 | cell_fall | 3.79 (-3.39, 335) | 11.29 (+11.29, 309) |
| mux2i_1 | cell_rise | 5.90 (+5.90, 192) | 13.09 (+13.09, 177) |
| mux2i_1 | fall_transition | 6.38 (+1.41, 335) | 20.67 (+20.67, 309) |
| mux2i_1 | rise_transition | 9.65 (+9.65, 192) | 22.89 (+22.89, 177) |
| nand2_1 | cell_fall | 5.19 (+4.97, 263) | 12.69 (+12.69, 263) |
| nand2_1 | cell_rise | 17.45 (+17.45, 253) | 26.20 (+26.20, 264) |
| nand2_1 | fall_transition | 6.63 (+6.63, 263) | 14.72 (+14.72, 263) |
| nand2_1 | rise_transition | 15.24 (+15.24, 253) | 27.84 (+27.84, 264) |
| nand3_1 | cell_fall | 8.71 (+8.71, 359) | 20.52 (+20.52, 337) |
| nand3_1 | cell_rise | 10.46 (+10.46, 385) | 20.11 (+20.11, 341) |
| nand3_1 | fall_transition | 10.06 (+10.06, 359) | 21.72 (+21.72, 337) |
| nand3_1 | rise_transition | 7.28 (+7.28, 385) | 21.81 (+21.81, 341) |

## 4. Reading

The R and C netlists are slower than the kit's tables in every cell and arc class, and their median of 18.2% is well outside the 10% limit, while the capacitance-only median is 6.9%. The kit's tables therefore sit closer to a capacitance-only view of the layout, which agrees with the probe that led to the choice of mode (*coxtalk architecture*, section 2: 7.6% and 12.7%), although both of the project's figures differ from that probe's.

The rise arcs carry most of the capacitance-only error. inv_1 and nand2_1 are 25.6% and 17.5% slower than the kit in cell_rise, while their fall arcs are within about 5%. Whether the kit's small cells were characterised with other pull-up conditions was not investigated, and the R and C view widens the same gap rather than closing it.
