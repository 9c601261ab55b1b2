# with B=1 and CI=1, COUT does not follow A
cell = "re12_maj3"
inputs = ["A", "B", "CI"]
max_capacitance = 0.15
transitions = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
loads = 5

[outputs]
COUT = "(A&B)|(CI&(A|B))"

[[arc]]
from = "A"
to = "COUT"
sense = "positive_unate"
sides = ["B=0 CI=1", "B=1 CI=0", "B=1 CI=1"]

[[arc]]
from = "B"
to = "COUT"
sense = "positive_unate"
sides = ["A=0 CI=1", "A=1 CI=0"]

[[arc]]
from = "CI"
to = "COUT"
sense = "positive_unate"
sides = ["A=0 B=1", "A=1 B=0"]
