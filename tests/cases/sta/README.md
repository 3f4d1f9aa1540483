# OpenSTA cases

point.v and stubs.sp are copies of the probe design of the victim path (nand3_1 victim, buf_8 aggressor, inv_1 receivers), taken by `cp`. victim_fall.txt and victim_rise.txt are the logs of sta/victim_path.tcl run by coxtalk.sta.victim_path on that design with a falling and a rising edge at victim_in, kept as .txt because .log files are ignored. The tests read them as canned OpenSTA output.
