# the function makes A to Y negative unate
cell = "re12_inv_1"
inputs = ["A"]
max_capacitance = 0.18
transitions = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
loads = 5

[outputs]
Y = "!A"

[[arc]]
from = "A"
to = "Y"
sense = "positive_unate"
