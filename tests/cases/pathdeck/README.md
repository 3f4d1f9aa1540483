# Path deck cases

nand3_1_victim_rise.sp is the deck that write_path_spice wrote through sta/victim_path.tcl for the 200 um point of `python -m coxtalk.reference_check` (nand3_1 A falling, Y rising), copied unchanged by `cp build/runs/reference/intermediate/sta_rise/victim_1.sp tests/cases/pathdeck/nand3_1_victim_rise.sp`. Its model include names the run folder of that run, and the deck editing replaces it.
