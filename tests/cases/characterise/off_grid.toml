# 0.1 ns is not one of the kit's seven transition points
cell = "re12_inv_1"
inputs = ["A"]
max_capacitance = 0.18
transitions = [0.01, 0.0531329, 0.1, 0.282311, 1.5]

[outputs]
Y = "!A"

[[arc]]
from = "A"
to = "Y"
sense = "negative_unate"
