# inv_1 into ebufn_2 with two inv_1 and 5 fF of wire on Z
name = "ebufn_wired"

[[instance]]
name = "u1"
cell = "inv_1"
pins = { A = "din", Y = "n1" }

[[instance]]
name = "u2"
cell = "ebufn_2"
pins = { A = "n1", TE_B = "0", Z = "n2" }

[[instance]]
name = "u3"
cell = "inv_1"
pins = { A = "n2", Y = "dout" }

[[instance]]
name = "u5"
cell = "inv_1"
pins = { A = "n2", Y = "n5" }

[[instance]]
name = "u4"
cell = "inv_1"
pins = { A = "dout", Y = "n4" }

[wire]
n2 = 0.005
