# a select pair that must differ: S and S_N switch together, so no single input has an arc
cell = "re12_sel"
inputs = ["S", "S_N"]
legal = "S^S_N"
