# Case: a wire table with a negative mutual inductance
corner = "tt_025C_1v80"
kit = "sky130hd"
temperature_c = 25.0
res = "typical"
cap = "typical"
magic_style = "ngspice()"
lengths_um = [100.0, 200.0, 400.0]

[[level]]
name = "local"
length_um = 20.0
layer = "met1"
width_um = 0.14
min_spacing_um = 0.14
grid_um = 0.005
height_um = 1.3761
epsr = 4.00667557
r_ohm_per_um = 1.21796131
r_lef_ohm_per_um = 0.892857143

[[level.spacing]]
multiple = 1.0
requested_um = 0.14
spacing_um = 0.14
cg_af_per_um = 46.0402
cc_af_per_um = 112.82
l_ph_per_um = 0.566190642
m_ph_per_um = -0.402099634
cg_move_pct = 0.000543003723
cc_move_pct = 0.000443183833
