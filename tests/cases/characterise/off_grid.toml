# 0.1 ns is neither one of the kit's seven transition points nor a midpoint of two of them
cell = "re12_inv_1"
inputs = ["A"]
max_capacitance = 0.18
transitions = [0.01, 0.0230506, 0.0531329, 0.1, 0.122474, 0.282311, 0.650743, 1.5]
loads = 5

[outputs]
Y = "!A"

[[arc]]
from = "A"
to = "Y"
sense = "negative_unate"
