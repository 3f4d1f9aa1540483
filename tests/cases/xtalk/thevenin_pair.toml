# Thevenin drivers of the coupled-delay comparison with the ngspice ladder.
# Written for the test, unequal on the two lines, of the size of a nand3_1
# victim and a buf_8 aggressor; they are not fitted values.

[intermediate.victim]
resistance_ohm = 3000.0
start_ps       = 12.0
duration_ps    = 70.0

[intermediate.aggressor]
resistance_ohm = 320.0
start_ps       = -8.0
duration_ps    = 36.0
