# transitions out of order
cell = "re12_inv_1"
inputs = ["A"]
max_capacitance = 0.18
transitions = [0.01, 0.0230506, 0.0531329, 0.122474, 0.650743, 0.282311, 1.5]
loads = 5

[outputs]
Y = "!A"

[[arc]]
from = "A"
to = "Y"
sense = "negative_unate"
