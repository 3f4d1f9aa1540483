# Case: a wire table whose level is a number, not a table
corner = "tt_025C_1v80"
kit = "sky130hd"
temperature_c = 25.0
res = "typical"
cap = "typical"
magic_style = "ngspice()"
lengths_um = [100.0, 200.0, 400.0]
level = 3
