# Kit function strings with the sensitizing side states expected for each
# related pin, as [when, sense] pairs in binary order over the sorted side pins.

[buf_8]
function = "(A)"
inputs   = ["A"]

[buf_8.arcs.A]
timing_sense = "positive_unate"
states       = [["", "positive_unate"]]

[nand3_1]
function = "(!A) | (!B) | (!C)"
inputs   = ["A", "B", "C"]

[nand3_1.arcs.A]
timing_sense = "negative_unate"
states       = [["B&C", "negative_unate"]]

[nand3_1.arcs.B]
timing_sense = "negative_unate"
states       = [["A&C", "negative_unate"]]

[nand3_1.arcs.C]
timing_sense = "negative_unate"
states       = [["A&B", "negative_unate"]]

# Y = !(A1&A2 | B1&B2 | C1)
[a221oi_1]
function = "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"
inputs   = ["A1", "A2", "B1", "B2", "C1"]

[a221oi_1.arcs.A1]
timing_sense = "negative_unate"
states       = [
    ["A2&!B1&!B2&!C1", "negative_unate"],
    ["A2&!B1&B2&!C1",  "negative_unate"],
    ["A2&B1&!B2&!C1",  "negative_unate"],
]

[a221oi_1.arcs.A2]
timing_sense = "negative_unate"
states       = [
    ["A1&!B1&!B2&!C1", "negative_unate"],
    ["A1&!B1&B2&!C1",  "negative_unate"],
    ["A1&B1&!B2&!C1",  "negative_unate"],
]

[a221oi_1.arcs.B1]
timing_sense = "negative_unate"
states       = [
    ["!A1&!A2&B2&!C1", "negative_unate"],
    ["!A1&A2&B2&!C1",  "negative_unate"],
    ["A1&!A2&B2&!C1",  "negative_unate"],
]

[a221oi_1.arcs.B2]
timing_sense = "negative_unate"
states       = [
    ["!A1&!A2&B1&!C1", "negative_unate"],
    ["!A1&A2&B1&!C1",  "negative_unate"],
    ["A1&!A2&B1&!C1",  "negative_unate"],
]

[a221oi_1.arcs.C1]
timing_sense = "negative_unate"
states       = [
    ["!A1&!A2&!B1&!B2", "negative_unate"],
    ["!A1&!A2&!B1&B2",  "negative_unate"],
    ["!A1&!A2&B1&!B2",  "negative_unate"],
    ["!A1&A2&!B1&!B2",  "negative_unate"],
    ["!A1&A2&!B1&B2",   "negative_unate"],
    ["!A1&A2&B1&!B2",   "negative_unate"],
    ["A1&!A2&!B1&!B2",  "negative_unate"],
    ["A1&!A2&!B1&B2",   "negative_unate"],
    ["A1&!A2&B1&!B2",   "negative_unate"],
]

# Y = S ? !A1 : !A0
[mux2i_1]
function = "(!A0&!S) | (!A1&S)"
inputs   = ["A0", "A1", "S"]

[mux2i_1.arcs.A0]
timing_sense = "negative_unate"
states       = [["!A1&!S", "negative_unate"], ["A1&!S", "negative_unate"]]

[mux2i_1.arcs.A1]
timing_sense = "negative_unate"
states       = [["!A0&S", "negative_unate"], ["A0&S", "negative_unate"]]

[mux2i_1.arcs.S]
timing_sense = "non_unate"
states       = [["!A0&A1", "negative_unate"], ["A0&!A1", "positive_unate"]]

# TE_B drives three_state, not the function, so it gives no arc here.
[ebufn_2]
function = "(A)"
inputs   = ["A", "TE_B"]

[ebufn_2.arcs.A]
timing_sense = "positive_unate"
states       = [["", "positive_unate"]]
