# coxtalk

coxtalk gives cells of the sky130_fd_sc_hd library a crosstalk datasheet. Each cell is re-extracted from the kit layout with Magic (capacitance only) and characterised in ngspice into NLDM Liberty on the kit's index grids, with every sensitizing side state simulated and the slowest one kept at each table entry. Edge midpoints and cell centres are simulated too, and points are added where bilinear interpolation misses by more than 2.5% or 1 ps, for at most four passes and 25 points per axis. The tt library holds buf_8, nand3_1, a221oi_1, mux2i_1, ebufn_2, sdfxtp_1, inv_1, nand2_1 and dfxtp_1, and Yosys maps a small combinational design and a four-bit counter with it alone. Its files share one library name, so OpenSTA and Yosys read them merged into one library (merge_written in coxtalk/liberty.py). Read as separate files, OpenSTA warns that the library already exists and Yosys's abc fails to map. tests/test_library.py requires buf_8, nand3_1, a221oi_1, mux2i_1, ebufn_2 and sdfxtp_1 in the tt library, and OpenSTA and Yosys to read it merged with no message. The per-um parameters of the coupled wire pair (R, Cg, Cc, L and M) are built for the three corners from the kit's technology files and Magic runs. The even and odd mode ABCD model of the pair, its time response with linear drivers, the skew search and the second paper's closed-form bound are built and checked against a converged ngspice ladder, and the second paper's 2π, 4π and 8π ladders are built in the same engine and checked against the same ladders in ngspice. Current-source stage models of the pair's cells, a current table and three charge tables each, are built from the extracted netlists and played back in ngspice against the cells, and the engine steps the line as a four-port with the stage models at all four ports, drivers at the near ends and receivers at the far ends, held to that playback. The transistor-level reference runs the victim path that OpenSTA writes with write_path_spice, with the coupled line and the aggressor put in, at one point per length, with the same engine beside it. The views are not built yet, and signoff/pending lists every part that is missing.

Arcs are measured as follows.

| arc | measurement |
|---|---|
| combinational | the measured edge starts from the DC operating point with the side inputs held. An edge that closely follows the opposite edge is not characterised, and between grid points it can miss the table by more than 5% (mux2i_1 S to Y rise transition) |
| three_state_enable | the output is held at the opposite rail through 1 mS while the driver is off, and the pull is released before the enable edge |
| three_state_disable | the output is pulled through 100 ohm to the rail it is released toward, and the delay runs from the input threshold until the driver's offset from that rail has fallen to 10%; the transition is a scalar, the slowest 80 to 20% fall of the offset |
| output capacitance | charge over swing of a ramp on the output with the driver off (TE_B high) |
| load index of a three-state output | the net's total capacitance, which counts the output pin itself, as a timer looks the table up. Each entry is simulated with the index less the pin's measured capacitance on the output, and the index is the kit's external loads plus that capacitance (ebufn_2's Z: 4.503 fF, first index point 5.003 fF) |
| rising_edge | a first clock edge stores the opposite state, and the measured edge follows |
| setup_rising, hold_rising | bisection on the data-to-clock offset at the least load, with every probe sorted into pass or fail (wrong Q, no Q crossing, or clock-to-Q over 10% above the relaxed value). The opposite state is stored by a clock pulse 1 ns high with 20 ps edges, and the measured edge comes at least 0.5 ns after the clock falls (later where the data edge needs 0.5 ns after the fall). A shorter low phase before the measured edge needs more hold than the tables give (sdfxtp_1 SCD and SCE at the fastest slews) |
| min_pulse_width | the same bisection on the clock pulse, starting from the ramp's full swing time |

signoff does not simulate three_state_disable entries, so one disable point is compared with an independent ngspice deck (tests/test_three_state.py) and the item stands in signoff/pending as a tool row. signoff's arcs deck puts a table's index itself on the output as its load, while the index of a three-state output counts the output pin, as OpenSTA's total_output_net_capacitance does. It would therefore time ebufn_2's A to Z and three_state_enable tables 4.503 fF heavier than OpenSTA reads them. The cell's own bench stands in for signoff's logic and arcs checks of ebufn_2: a [[cell]] entry in signoff/coxtalk.toml names the bench ebufn_2 and that reason, and signoff runs `python -m coxtalk.three_state_bench` on the netlist and header that it gives ($SIGNOFF_NETLIST, $SIGNOFF_HEADER). The bench prints the figures of four binding [[spec]] rows at tt_025C_1v80. ebufn_2_function counts the vectors of A, TE_B and a 1 Mohm pull on Z whose Z settles more than 10% of the supply from its level, where Z follows A with TE_B low and follows the pull with TE_B high; it must be 0. ebufn_2_a_to_z_tables and ebufn_2_enable_tables give the worst error of the A to Z and three_state_enable delay and slew tables against ngspice, as a share of 5% or 2 ps, whichever is larger, at every grid point and every point midway between grid points in both axes; each must be at most 1. The deck is timed's (decks/table_entry.sp), with the index less the Z capacitance on Z and an enabled Z started at the far rail by an initial condition, and each run goes on three times the table's delay and slew past the input ramp. ebufn_2_z_capacitance gives Z's charge over swing with the driver off, from the small-signal capacitance at 37 levels of Z with A low and with A high, over the library's Z capacitance, within the factor of 1.35 of signoff's arcs check. The rows name only tt_025C_1v80, because the ss and ff libraries are not built. No check compares the capacitance of A and TE_B with ngspice while the bench stands in, and that stands in signoff/pending (liberty:ebufn_2_input_capacitance). In the whole signoff run of the CI run of commit 465a6e6 the four rows passed: no vector missed, the A to Z tables came to 0.45 of the allowance over 456 entries and the enable tables to 0.43 over 486, both worst at cell_rise at 0.4665 ns and 5.192 fF, a point between grid points (191.18 against 195.62 ps, and 182.81 against 186.86 ps), and Z's capacitance with the driver off came to 0.988 (A low) and 1.115 (A high) of the library's 4.503 fF. signoff reported ebufn_2's arcs as not compared, with the bench standing in, and judged the 177 arcs items of the other eight cells. tests/test_timed.py runs the same four tables at a grid point, a point between grid points and a light load, and times two paths through ebufn_2 (tests/cases/timed/) in OpenSTA and in ngspice, within 10%. A cell whose arc stands in signoff/pending by name, in a row liberty:arc:CELL/CORNER/RELATED-OUTPUT/TIMING_TYPE, has that arc left out of the library by the characterisation, and every table of the cell is written into held/ beside the library; no arc stands there now.

## 1. Set-up

The two commands below do all set-up on a fresh machine with the tools of the sky130 flow (ngspice, Magic, OpenSTA, Yosys and the sky130A kit in $PDK_ROOT).

| command | what it does |
|---|---|
| `make` | builds the Python environment, extracts the nine cells of the tt library, characterises them at tt_025C_1v80 into build/lib/ (about 55 minutes on 8 cores), and writes the wire tables of the three corners into build/wires/ |
| `make test` | builds the Python environment and runs the tests |

`make wires` writes the wire tables alone (build/wires/CORNER.toml, 69 Magic runs in about 6 s on 8 cores), and `make wires-doc` rewrites *Wire parameters of the coupled pair* (docs/wires.md) from a fresh tt run. `make abcd-check` writes the wire tables and then rewrites *The ABCD model against the ngspice ladder* (docs/abcd-check.md), 51 ngspice runs in about a minute on 2 workers (WORKERS sets the count), with the victim's far-end transfer against frequency for each length in build/abcd/. `make ladders` writes the wire tables and then rewrites *The 2π, 4π and 8π ladders* (docs/ladders.md), 162 ngspice runs in about a minute on 2 workers. `make drivers` writes the holders of the nine cells at tt into build/drivers/tt_025C_1v80/ (55 s on 2 workers in the run of 2026-12-23), and `make drivers-check` builds the stages of buf_8, nand3_1 and inv_1, takes their holders as stage slices and rewrites *Cell drivers against the cells* (docs/drivers.md), 48 ngspice runs and the engine's runs in about 12 minutes on 2 workers.

The Python packages are numpy, scipy, liberty-parser, matplotlib and pytest. scipy sums the inverse Laplace transform by FFT, and its matrix exponential checks the ABCD four-port in the tests. spicelib is not used to read the kit's model files, because its SpiceEditor (1.6.4) refuses a file without `.end` and does not resolve their quoted relative includes, so coxtalk/wires.py reads their `.param` and `.model` lines itself and evaluates the parameter expressions with Python's own parser.

The project needs `signoff`, the sign-off command of this machine, run as `make signoff`. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason. signoff does not fail a corner of the specification that has no lib while its configuration has [[spec]] rows, even rows that name other corners, so the ss and ff corners, which are not built, stand in signoff/pending as tool rows (tool:signoff:corner_present:CORNER), tests/test_pending.py requires such a row for each corner with no library under lib/, and signoff's last line does not show them. No release is cut while signoff/pending holds a row. `make study` repeats the study of extraction modes, *Extraction modes*, with R and C and plain libraries of the cells in STUDY_CELLS (all nine by default) under build/study/. Its run of the seven cells other than the flip-flops took 97 minutes on 6 cores. `make histograms`, run after `make signoff`, draws the kit comparison of each arc class from signoff's files into build/histograms/, as *Kit error histograms at tt_025C_1v80* gives it for the committed library, and adds the plain libraries of the study by table where build/study/ holds them.

## 2. Results at tt_025C_1v80

The committed library lib/tt_025C_1v80/ was made by four runs of the characterisation, and its report.txt holds the lines of each. On 2026-12-22 the first run made nand3_1 and buf_8 on 8 workers, the second made a221oi_1, mux2i_1, inv_1 and nand2_1 on 7 workers (`python -m coxtalk.cli characterise a221oi_1 mux2i_1 inv_1 nand2_1 --workers 7`), and the third made ebufn_2, sdfxtp_1 and dfxtp_1 on 8 workers (`python -m coxtalk.cli characterise ebufn_2 sdfxtp_1 dfxtp_1 --out build/lib_new/tt_025C_1v80 --runs build/runs_new`). On 2026-12-25 the fourth made ebufn_2 again, with the load index of Z counting the Z capacitance, on 2 workers (`python -m coxtalk.cli characterise ebufn_2 --workers 2 --out build/lib_ebufn2/tt_025C_1v80 --runs build/runs_ebufn2`). Its file replaced the third run's file. The table below gives the four runs.

| figure | nand3_1, buf_8 | a221oi_1, mux2i_1, inv_1, nand2_1 | ebufn_2, sdfxtp_1, dfxtp_1 | ebufn_2 again |
|---|---|---|---|---|
| ngspice runs | 65 (4042 points) | 171 (20826 points) | 154 (6074 points and probes) | 20 (1632 points) |
| wall time | 290.5 s on 8 workers | 1081.2 s on 7 workers | 1622.5 s on 8 workers | 294.1 s on 2 workers |
| time inside ngspice | 1928.0 s, 83% of worker time | 7239.7 s, 96% of worker time | 12156.3 s, 94% of worker time | 567.2 s, 96% of worker time |
| longest run | 73.3 s (buf_8 A to X rise, first pass) | 126.9 s (a221oi_1 A2 to Y fall, first pass) | 235.5 s (sdfxtp_1 D hold, fall, first clock transition) | 67.0 s (ebufn_2 TE_B to Z three_state_enable, A high, fall, first pass) |
| passes | nand3_1 2, buf_8 3 | a221oi_1 2, mux2i_1 2, inv_1 3, nand2_1 2 | ebufn_2 2, sdfxtp_1 1, dfxtp_1 1 | ebufn_2 2 |

Of the third run's time inside ngspice, sdfxtp_1 took 9693.7 s, dfxtp_1 1826.4 s and ebufn_2 636.3 s. The setup, hold and pulse width searches take most of it, at about 15 probes a grid point.

The whole signoff run of the CI run of commit 465a6e6, on the nine cells of the committed library with the CI sample rebuilt into build/lib/, passed 177 of 177 arcs items, those of the eight cells other than ebufn_2, passed the four spec rows of ebufn_2's bench (above), and ended with SIGNOFF PASS, which does not cover the ss and ff corners (section 1). The kit median error (extracted) was 7.13% over 7642 entries against a limit of 10%, with ebufn_2 furthest at 13.4%, and the median of the 156 constraint entries was 10.93%, a figure that is reported and not gated. The error of each arc class is given in *Kit error histograms at tt_025C_1v80*. signoff's reference file holds no three_state_disable rows, so the disable tables of ebufn_2 are compared with the kit only in *coxtalk design review*, row P3. Six of the combinational cells characterised from R and C netlists gave a kit median of 18.2%, so the library stays on the capacitance-only netlists, and seven cells from the kit's schematic netlists, with no parasitics, gave 9.4%. The rise arcs are slower than the kit's against the fall arcs in both the extracted and the plain libraries, which places that offset in the device models (*Extraction modes*, sections 3 and 4).

Two timed paths through ebufn_2 are timed by OpenSTA on the committed library, merged into one, and run in ngspice on the extracted cells with a straight input ramp (`python -m coxtalk.timed tests/cases/timed/ebufn_light.toml tests/cases/timed/ebufn_wired.toml`). In ebufn_light the input drives inv_1, which drives A of ebufn_2 with TE_B tied low, and Z drives one inv_1, whose output ends the path and drives one more inv_1. ebufn_wired adds a second inv_1 and 5 fF of wire on Z. The run of 2026-12-25 07:00 UTC gave the figures below, against the 10% limit of a timed path.

| path | input edge | input transition (ns) | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|---|---|
| ebufn_light | fall | 0.05 | 201.00 | 199.90 | +0.6% |
| ebufn_light | fall | 0.5 | 359.87 | 350.57 | +2.7% |
| ebufn_light | rise | 0.05 | 212.56 | 209.17 | +1.6% |
| ebufn_light | rise | 0.5 | 269.32 | 257.85 | +4.4% |
| ebufn_wired | fall | 0.05 | 277.35 | 275.22 | +0.8% |
| ebufn_wired | fall | 0.5 | 435.47 | 425.31 | +2.4% |
| ebufn_wired | rise | 0.05 | 253.40 | 251.33 | +0.8% |
| ebufn_wired | rise | 0.5 | 310.12 | 299.97 | +3.4% |

## 3. Wire parameters

The victim and aggressor are two equal wires of minimum width on met1 (20 um), met3 (200 um) and met5 (4000 um). Resistance per um comes from the kit's generic metal resistor models, ground and coupling capacitance per um from Magic runs of the pair at 100, 200 and 400 um, and the inductances from the capacitance matrix as L = mu0 eps0 epsr C^-1. The tt figures at 1, 2 and 4 times the minimum spacing, and the run that made them, are in *Wire parameters of the coupled pair*. The LEF's RPERSQ over the drawn width is 26.7% under the model's met1 resistance, past the 10% agreement asked of it, because the model narrows the 0.14 um wire by 0.039 um. The model's value is used, and the miss stands in signoff/pending.

## 4. ABCD model

The coupled pair is decoupled into its even mode (L + M, Cg) and its odd mode (L - M, Cg + 2 Cc), each with the ABCD matrix of a uniform RLC line (coxtalk/modal.py). Drivers and receivers are applied on the conductors as a 2 by 2 system at each frequency, and waveforms come from a damped Fourier series of 4096 terms (coxtalk/laplace.py). Glitch peak and width, the coupled delay to the last 50% crossing with its crossing count, the skew search of the least and greatest delay and the pick over the cases are in coxtalk/figures.py, and the closed-form bound in coxtalk/bound.py. The second simulation is an RLC ladder with K elements and coupling capacitors between facing nodes, 64 sections at 20 and 200 um and 128 at 4000 um, in the deck decks/coupled_ladder.sp. One netlist writer in coxtalk/reference.py draws every ngspice line of the project, this ladder and the 2π, 4π and 8π ladders of section 5.

*The ABCD model against the ngspice ladder* gives the comparison, from the run of its section 2, at tt with 150 ohm drivers and a 50 ps ramp, at each length's minimum spacing. Every figure of the model lies within a fifth of its budget of the ladder's, the largest difference being 0.93 mV on the 467 mV peak at 4000 um. The convergence check runs a second ladder with twice the sections, half the maximum step and reltol, abstol and chgtol divided by ten, which searches its own skews, and it moved no figure by more than 21.5% of that fifth (0.645 mV on the 4000 um peak). The tolerances are in the check because doubling the sections alone passed a 4000 um ladder that stood 1.1 mV from its converged peak (*coxtalk design review*, rows R20 and P10). The skew search takes at most 16 refining steps where section 6.3 of the plan allows 12, because the 4000 um window needed 13 (*coxtalk design review*, row P8). signoff's faults check plants B and C of the mode matrix exchanged (tests/faults/transposed_abcd_term.patch) and M negated at 4000 um (tests/faults/mutual_inductance_sign.patch), and each fails the model-against-ladder test of tests/test_abcd_check.py at its length. A third fault ties the coupling capacitors of the netlist writer to ground (tests/faults/coupling_cap_to_ground.patch) and fails the same test at 200 um.

## 5. Ladders

The ladders of *Circuit Model for Interconnect Crosstalk Noise Estimation in High Speed Integrated Circuits* (coxtalk/ladder.py) cut each line at the coupling location into n/2 equal π sections before it and n/2 after it, with the coupling capacitance of the coupled length between the facing nodes there and M between the series branches of each section. The engine cascades the section matrices, and every figure of section 4 comes out of the same code. *The 2π, 4π and 8π ladders* gives, from the run of its section 2, at tt with 150 ohm drivers and a 50 ps ramp:

- Each ladder in the engine against the same ladder in ngspice, at each length's minimum spacing: every figure agreed within 0.5 mV and 0.5 ps (architecture section 5.2), the largest differences being 0.019 mV (4π at 4000 um) and 0.060 ps (8π at 4000 um). The tests hold this gate.
- Each ladder against the ABCD model at 1, 2 and 4 times the minimum spacing, reported and not gated: at 4000 um the peaks differ by up to 11.1 mV (2π at twice the minimum) and the widths and delays by up to 5.3 ps. The ladders do not approach the ABCD model as n grows at 200 um, because the coupling stays lumped at one node (*coxtalk design review*, row P11).
- The linear-driver case of section 8.4, two met1 wires of 1000 um over 9 spacings from 0.14 to 0.84 um: the far-end glitch peak of the 8π engine and of the converged ngspice ladder falls at every step and is convex for both. The 8π ladder lies 7.1% to 11.6% under the ngspice ladder, a mean of 9.63% beside the 6% that the paper claims for its Table 1, which is printed and not gated. The normalised shape falls more slowly than the paper's (0.58 of the least spacing's peak at 6 times the minimum against 0.33 and 0.34 in the paper's two columns), and the paper's %Error column does not follow from its own peak columns (*coxtalk design review*, row P12).

spicelib is not used to edit the ladder decks, because the project writes them whole from one template and one netlist writer.

## 6. Drivers

A quiet victim is held by its holder (coxtalk/drivers.py, decks/holder_dc.sp): the current of its output against the output voltage, from -0.5 V to 0.5 V past the supply in 5 mV steps, with the inputs held in the weakest state for that level, and the output node capacitance, the mean small-signal capacitance from the rail to half the supply. The weakest state is found by comparing the holding current at half the supply over every input state that gives the level, and ebufn_2 is held only while enabled. A flip-flop's bit is written by a short clocked transient, and the sweep starts from it with .nodeset, once with the clock low and once high, the weaker kept. Every sweep point is an operating point of its own, because a dc sweep of dfxtp_1 in ngspice 45 lost the stored bit at its second point (*coxtalk design review*, row P14). A table whose zero-current voltage lies more than 10 mV from its rail stops the run. The run of `python -m coxtalk.drivers` on 2026-12-23 wrote the 18 holders of the nine cells in 55 s on 2 workers. nand3_1 holding high sources 109.23 uA at half the supply with A low against 327.68 uA with all inputs low, and the slopes of its tables at the rails lie within 0.3% of an ngspice AC analysis of the same netlist (tests/test_drivers.py).

A switching line and the receivers are the stage models of section 8, and the engine that joins them to the line is given in section 9. The Thevenin drivers of step 5a (ramps behind a resistance fitted to each arc's NLDM runs), the one-port holder convolution and their ngspice check on the ladder were removed once the engine took the stages. Their figures of the run of 2026-12-23 22:48 UTC stay quoted beside the engine in *Cell drivers against the cells*, section 3, from docs/first-look-2026-12-23.tsv, whose header gives the command that cut it from the earlier page.

## 7. Transistor-level reference

Each reference point is a small design of the victim driver, the victim net and its inv_1 receiver, and the buf_8 aggressor, its net and its inv_1 receiver, with each receiver output loaded by the A pin capacitance of inv_1. coxtalk/reference.py writes its Verilog netlist and coxtalk/spef.py its SPEF, each net a chain of 20 RC segments with coupling capacitors between facing nodes. spef.py is the project's one SPEF writer. sta/victim_path.tcl reads the committed Liberty of the corner, merged into one library because OpenSTA warns when several files name the same library, with the netlist and the SPEF. It runs report_checks and report_dcalc and writes the victim path deck with write_path_spice against a stub subcircuit file in the kit's port order. coxtalk/sta.py fails a run whose output is empty or holds a warning, an error or a line it cannot parse.

coxtalk/pathdeck.py edits that deck. The victim net's parasitic block is replaced whole by the coupled line of the netlist writer (64, 64 and 128 sections), the aggressor driver, its source, its conductor and its receiver are added, the extracted netlists replace the stubs, and each net without parasitics is joined by 1 ohm in place of 0.1 mohm. The edited deck is read back before it runs. spicelib is not used here either, because SpiceEditor (1.6.4) refuses the deck that write_path_spice writes: it takes only upper-case element names (v1 and xstage1 are refused) and its node pattern has no colon, which every inner SPEF node holds (victim:1).

`make reference` builds the stages of buf_8, nand3_1 and inv_1, takes the holders of buf_8 and nand3_1 as stage slices, and then `python -m coxtalk.reference_check` rewrites *Transistor-level reference* (docs/reference.md), or with `--page build/runs/reference/check.pickle` writes the page again from the last run without running anything. Every run goes through coxtalk/runs.py, one ngspice process in pipe mode for each job, and the skews of one victim edge and aggressor direction run in one process with alterparam and reset. The reference decks run at reltol 1e-5, abstol 1e-13, vntol 1e-8 and chgtol 1e-16, because the ladder's tighter abstol and chgtol stopped runs of two extracted cells with a timestep too small (*coxtalk design review*, row P17).

The run of 2026-12-24 22:32 UTC on 2 workers (377 ngspice runs, 1158.2 s inside ngspice, 659 s of wall time) put nand3_1 at 20 and 200 um and buf_8 at 4000 um, each at minimum spacing beside a buf_8 aggressor with 0.0531 ns input transitions. The quiet path of every point lies within 10% of OpenSTA's arrival, from -0.9% (200 um, rising) to -8.7% (4000 um, falling), and at 4000 um the wire delay of report_checks lies within 3.7% of ngspice's. Every figure moved by less than a fifth of its budget on the converged deck. One search ended without an extremum: at 200 um the glitch on nand3_1 held high (919.8 mV) passes half the supply, so an opposite aggressor after a rising victim pulls it back across 50% at any skew, and that case stands in signoff/pending. These are the drivers' own spacing and grid transitions, so the models' figures beside the reference are a first look that gates nothing. The models are the engine with stage models on the ABCD line and the three ladders (section 9), and 12 of the 160 figures that both sides give take more than half their budget: the 20 um least same-direction falling delay (68% with every model), the 200 um least same-direction rising delay (101% to 102% with the ladders, 14.66 ps against 16.70 ps, and 614% with the ABCD model, whose search stopped at 28.97 ps; the cause is not traced, and the search of step 5a4 is the first suspect, row R27) and the 4000 um least opposite-direction falling delay (119% to 146%), where the reference's least lies at its window's high end at the quiet delay with the aggressor held low (311.94 ps) and the models' at 289.2 to 293.4 ps. The run of 2026-12-24 04:42 UTC, with the holders and Thevenin drivers of step 5a, put 26 of the 40 figures of the ABCD model over half their budget. A model's full evaluation took 1.8 to 15.7 s of processor time, 1.3% to 2.6% of the reference's seconds inside ngspice at the same point (*Transistor-level reference*, section 8).

## 8. Stage models

Every cell on the coupled pair becomes a current-source model of its stages (coxtalk/stages.py, decks/stage_tables.sp), in the form of Liberty's ccsn_first_stage and ccsn_last_stage. A stage holds the DC current into its output node against its input and output voltage and three charge tables over the same voltages: the Miller charge between input and output, the output node's charge to the rails and the input node's charge to the rails. Both axes run from -VDD to 2 VDD, in 0.05 V steps from 0.025 V below ground to 0.025 V above the supply, with half the supply a point of its own, and in 0.15 V steps outside (63 points an axis at tt). Each rail lies midway between two points, because ngspice's table2d changes its slope at a point and an input held exactly on one failed its operating point (*coxtalk design review*, row P21). One ngspice run a stage sweeps the currents with every terminal held by a source, so the sweep has no state to lose (tests/test_stages.py holds nand3_1's sweep to fresh operating points at six grid points within 0.1%), and takes the small-signal currents at 1 MHz at every grid point with the input and then the output driven. The input and output node charges are the least-squares integrals of those slopes over the grid, and the Miller charge the integral of the mean of the two transcapacitances. A cell whose output stage is gated by one internal node, buf_8 at a_27_47#, is split by its channel-connected groups into a first and a last stage, and each stage gets its own supply sources in the run, so that the node's capacitance divides between them. `make stages` writes build/stages/CORNER/CELL.toml for buf_8, nand3_1 and inv_1, the cells of the pair that the first look uses, in about a minute on 2 workers.

A quiet victim is its stage with the input held in the weakest state of step 5a. `python -m coxtalk.drivers CELLS --stages build/stages` takes each holder's table from the stage's slice once the slice agrees within 0.1% with the cell's own operating point at half the supply, and the holder's sweep is not run. For the first look's cells the slices lie within 0.051% of the holders' own sweeps (*Stage models against the cells*, section 4).

coxtalk/playback.py plays the stages back in ngspice on the converged ladder (decks/stage_ladder.sp), each current table an XSPICE table2d source and each charge a table2d voltage in fC across a 1 fF capacitor whose current is copied onto the stage's nodes, because ddt() in a B source beside the table models aborted every run. The median slope of each charge table between the rails is taken out into a plain capacitor, because buf_8's internal node, held by table charges alone, stopped every run (row P23). A deck with stage models finds its operating point by a transient with the sources held (row P22), and every variant runs at the reference's tolerances (row P24). The receivers are inv_1 with the A pin capacitance of inv_1 on the output, as a cell and as its stage. `make playback` writes the holders, the stages with the outer steps halved and then *Stage models against the cells* (docs/stages.md), which sets the cells beside every model, the aggressor model alone, the victim model alone and the receivers alone at the three levels. Its run of 2026-12-24 06:43 UTC (168 ngspice runs, 4014.4 s inside ngspice on 7 workers) put every figure within its limit. Only two figures take more than half their budget, both the 20 um falling quiet delay (51% with every model, 52% with the victim model alone), and the 200 um glitch with the victim held high lies 2.44 mV under the cells' 920.01 mV with every model, against the 14.96 mV of the plan's probe with capacitance tables. Halving the outer steps moved no figure by more than 45% of a fifth of its budget. A run with every cell a model took 0.6 to 2.4 times as long as a run of the cells, and a run with one model among cells up to 6.3 times, because ngspice lowers trtol to 1 beside XSPICE devices.

scipy's sparse solver integrates the charges, and the stage and playback decks are written whole from templates, so spicelib is not used there.

## 9. Engine with stage models

coxtalk/engine.py joins the stage models to the line (architecture section 5.4). The line, by the ABCD model or a ladder, is a four-port whose ports are the near and far ends of both conductors. Its open-port impedance kernels are taken once a point by the inverse transform, on a grid 16 times finer than the step and sampled at the step (*coxtalk design review*, row P26), and the response is stepped on a fixed grid with the trapezoidal rule and the port currents linear between steps; the history of each block of 512 steps reaches later steps by one FFT convolution. The driver stages sit at the near ends (buf_8 with its first and last stage at its internal node), and an inv_1 receiver stage at each far end with the A pin capacitance of inv_1 on its output. Each step solves every port and node voltage by Newton iteration on the bilinear current and charge tables, at most 20 iterations, and the error after names the point, the run and the time. A voltage that leaves a table stops the run with an error, never a clamp. A glitch is one run with the victim held in its weakest state and the aggressor switching, a coupled delay one run with both switching, and the runs of one batch step together.

coxtalk/point.py evaluates a point: the glitches, the quiet delays with the aggressor held low and high, and the least and greatest delay of each victim edge and aggressor direction, each searched over its own skew window with the probes of the four searches batched round by round (coxtalk/figures.py). A search that ends without an extremum keeps its message under its own row while the other figures stand (row P27). The driver check and the models beside the transistor-level reference call it. The checks of the ABCD model and the ladders still evaluate their points with linear drivers by the Laplace engine's superposition (coxtalk/xtalk.py), so the project has two point evaluations (row P29, pending row model:point_evaluation). No check module imports another (tests/test_layering.py).

`python -m coxtalk.driver_check` rewrites *Cell drivers against the cells* (docs/drivers.md). At one point per length it sets the engine beside the extracted cells on the converged ladder, as a first look that gates nothing, with the holder and Thevenin figures of the run of 2026-12-23 22:48 UTC quoted beside it, and beside the playback of the same stage tables, its second simulation, which fails the run past a fifth of a budget (3 mV, 1% or 0.4 ps), as does the same run with the transform's terms doubled and the step halved. It gives the least and greatest voltage of the victim's near end and the receiver inputs at both ends of every skew window, and the seconds of a point's full evaluation on one core beside the reference's seconds inside ngspice. Its run of 2026-12-25 13:38 UTC (48 ngspice runs, 589.9 s inside ngspice on 2 workers) put every engine figure within 10% of a fifth of its budget from the playback, and the doubled run within 6%. Against the cells the only figure over half its budget is the 20 um falling quiet delay (51%), as it is for the playback itself (*Stage models against the cells*), where the holders and Thevenin drivers of the run of 2026-12-23 put 14 of 24 glitch and coupled-delay figures over half, up to 6.6 times. At 200 um the victim's near end reaches -0.790 V and 2.489 V at the ends of the skew windows, inside the tables' -1.8 to 3.6 V. A point's full evaluation took 3.3, 12.6 and 26.8 s on one core at 20, 200 and 4000 um, 2.4%, 3.6% and 4.0% of the reference's seconds inside ngspice in the run of 2026-12-24 22:32 UTC, after the step was cut from 0.5 to 2 ps and the Newton tolerance from 1e-9 to 1e-6 V. The page's runs of 2026-12-24 23:07 UTC and 2026-12-25 08:45 UTC, with the same engine, took 2.2, 7.0 and 15.9 s and 3.3, 10.8 and 22.6 s, and the cause of the differences is not traced. The same figures run again before the cuts moved by at most 58% of a fifth of their budget (row P30), the 200 um least same-direction falling delay (3.00 against 3.23 ps). In the run of 23:07 UTC the search of that figure ended at -28.19 ps instead, at a jump of the crossing count, where the figure before the cuts is taken at the edge of the cut run's side of the jump (row P31). The search does not find the same extremum of that figure in every run (row R27, step 5a4). The share is still over the 1% of architecture section 5.4, and the compiled step loop is step 5a5 (pending row model:engine_share).

numpy vectorises the step loop over the runs of a batch, and scipy takes the FFTs of the kernels and the history. The step loop is not compiled yet (step 5a5).

## 10. Continuous integration

.ci/run builds the environment, runs `make test`, writes the wire tables of the three corners, re-extracts every cell of the library, re-characterises the CI sample afresh into build/lib/ on 2 workers, plays the stage models back (`make playback-ci`), runs `signoff run signoff/coxtalk.toml` whole, and draws the histograms of the kit comparison with `make histograms`. `make playback-ci` builds the stages of buf_8, nand3_1 and inv_1, takes their holders as stage slices (which fails on a slice more than 0.1% from the operating point at half the supply), and plays back the 200 um glitch with nand3_1 held high and a falling buf_8 aggressor, every stage model that signoff/pending does not leave out (rows model:stage:CELL/ARC/USE) against the cells. It fails when the peak misses by more than 15 mV or the width by more than 5% or 2 ps, the larger. It then runs `python -m coxtalk.driver_check --ci`, which holds the engine with stage models to the ngspice playback of the same tables at one point per length, within a fifth of each budget, at the window centres of the engine's own runs, with the terms doubled and the step halved too, and fails when a victim near end or receiver input leaves its table at either end of a skew window. Its run of 2026-12-24 22:29 UTC on 2 workers (24 ngspice runs, 200.7 s inside ngspice, 124.4 s wall) put every engine figure within 10% of a fifth of its budget from the playback. The sample is fixed by name in the Makefile (SAMPLE) as nand3_1, ebufn_2 and inv_1, and [[rebuilt]] holds each of their committed files equal to the rebuild. CI fails when signoff fails or when the counted budget is over 45 minutes on 2 cores.

The sample leaves out a221oi_1, whose 21 side states took about 5,200 s inside ngspice (43 minutes on 2 cores), buf_8, whose long windows at 5 pF took most of the first run, the two flip-flops, whose constraint searches took 9693.7 s (sdfxtp_1) and 1826.4 s (dfxtp_1) inside ngspice, and mux2i_1. It keeps nand3_1, the three-state arcs of ebufn_2 and inv_1, which needs three refinement passes. The committed files of the cells left out, mux2i_1 among them, are still judged by signoff's arcs and reference checks, and their code by the tests (the non-unate select arc of mux2i_1 by tests/test_arcs.py, the clocked code by its own tests).

The budget is counted as runs times the measured seconds per run divided by the workers (*coxtalk architecture*, sections 9.4 and 11). Serial stages (set-up, tests and the library set-up) are counted whole. signoff runs its checks in parallel, so its CPU time, read from its time file by `python -m coxtalk.budget record-time`, is counted over the same 2 workers as the other stages and never below its measured wall time. The tests run the check of the ABCD model against the ngspice ladder, each ladder against the same ladder in ngspice and the linear-driver case on 2 workers, and signoff's faults check runs the model-against-ladder test again for three planted faults, twice at 200 um and once at 4000 um, and the engine against the playback of the same stage tables at 200 um (`python -m coxtalk.driver_check --ci --levels intermediate`) for the fourth, whose patch inverts the aggressor drive's edge in the engine's coupled runs and fails all four direction rows (row P28). The sample is characterised on the 2 workers that it is counted on (SAMPLE_WORKERS=2 in .ci/run), because eight runs at once take longer each.

mux2i_1 left the sample and signoff moved to the 2-worker count after a clean clone of commit cf28b31, run while other work loaded the machine, counted 44.7 minutes, 0.3 under the limit (tests 4.1, characterisation 30.9 and signoff 7.4 minutes counted serially), before steps 4 to 5b add their tests and step 5c its benches and faults, which the plan puts at about 20 minutes on 2 cores (*Design review of the architecture*, finding R15). In the run of commit 06b0228, mux2i_1 took 1622.9 of the sample's 3447.3 s inside ngspice, about 13.5 minutes on 2 cores. If the measured count of step 5c is over 45 minutes, nand3_1 leaves the sample too (about 7 minutes on 2 cores in that run); inv_1 and ebufn_2 stay, for the refinement passes and the three-state arcs.

The count of the CI run on a clean clone of commit 465a6e6, with an empty HOME and 8 cores, is given below. That run passed 1349 tests with one listed miss (the met1 LEF resistance, an expected failure), rebuilt the three files of the sample byte for byte equal to the committed ones, passed 177 of 177 arcs items, the four spec rows of ebufn_2's bench and all four faults, played the 200 um glitch back within 16% of the peak limit and 0% of the width limit, held the engine within 10% of a fifth of each budget of the playback, and ended with SIGNOFF PASS after about 32 minutes of wall time. signoff took 808.9 s of CPU in 225.0 s of wall time, counted as 6.7 minutes on 2 cores, against 4.3 minutes in the run of fa2e795, with ebufn_2's bench (68 s of wall time beside the logic check) added. The stage playback (`make playback-ci`: the stages of three cells, 110.8 s inside ngspice, their holders as slices, the two playback runs, 16.7 s inside ngspice, and `driver_check --ci`, 24 runs, 430.1 s inside ngspice and 264.4 s of wall time) took 392.0 s of wall time, counted whole as 6.5 minutes. The tests took 7.6 minutes against 5.8 in the run of fa2e795.

| stage | runs | s/run | workers | minutes |
|---|---|---|---|---|
| setup | 1 | 39.23 | 1 | 0.7 |
| tests | 1 | 457.64 | 1 | 7.6 |
| wires | 69 | 0.56 | 2 | 0.3 |
| extract | 9 | 2.80 | 2 | 0.2 |
| characterise | 46 | 33.21 | 2 | 12.7 |
| lib-setup | 1 | 6.03 | 1 | 0.1 |
| playback | 1 | 391.99 | 1 | 6.5 |
| signoff | 1 | 808.86 | 2 | 6.7 |
| total | | | 2 | 34.9 |

In the run of 465a6e6 the characterisation of the sample spent 657.0 s inside ngspice on nand3_1, 649.5 s on ebufn_2 and 221.0 s on inv_1, 1527.5 s in all, with 788.7 s of wall time, and in the run of fa2e795 462.9, 536.2 and 155.3 s, 1154.4 s in all, with 588.1 s of wall time. In the run of cae9bc4 it spent 342.1 s inside ngspice on nand3_1, 338.2 s on ebufn_2 and 113.9 s on inv_1, 794.3 s in all, with 408.3 s of wall time. In the run of ced0a16 it spent 496.9 s inside ngspice on nand3_1, 509.8 s on ebufn_2 and 148.4 s on inv_1, 1155.2 s in all, with 596.8 s of wall time, against 1218.3 s (511.8, 547.9 and 158.6 s) and 626.5 s of wall time in the run of 6d93790 and 1160.5 s (490.6, 517.0 and 152.9 s) and 592.4 s in the run of 8caa23f. In the run of commit e56d0db, whose count was 12.0 minutes (tests 2.2, characterisation 6.9 and signoff 2.0 minutes), the sample spent 346.4 s on nand3_1, 369.9 s on ebufn_2 and 116.3 s on inv_1, 832.5 s in all.

The same three cells took 1115.3 s inside ngspice in the run of commit 581b392 (474.2, 500.6 and 140.4 s) and 1824.4 s in the run of commit 06b0228 (788.8, 802.3 and 233.3 s), 2.2 times as long, and the tests took 143.8 to 183.0 s in the runs of step 3 against 131.1 s in the run of e56d0db with the ladder tests added, so the count moves with the load on the machine. At the seconds of the run of 06b0228, the characterisation would count 15.2 minutes and the whole run about 23 minutes, and at those of the loaded run of cf28b31, with its 7.4 minutes of signoff CPU counted over 2 workers and mux2i_1's share of the characterisation (47% in the run of 06b0228) taken out, about 26.5 minutes. With the 3.9 minutes of tests that step 5a added in the run of 8caa23f, the 0.6 minutes that step 5b1 added in the run of 6d93790 and the 1.4 minutes of stage playback that step 5a2 added in the run of ced0a16, the slowest of these comes to about 32.4 minutes, which leaves about 12.6 minutes for the benches of step 5c against the 20 minutes that the plan gives them, so nand3_1 is likely to leave the sample in step 5c (*coxtalk architecture*, section 11).
