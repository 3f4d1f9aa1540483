# inv_1 into ebufn_2 with one inv_1 on Z, timed to the next inv_1's input
name = "ebufn_light"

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
name = "u4"
cell = "inv_1"
pins = { A = "dout", Y = "n4" }
