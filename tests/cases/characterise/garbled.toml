cell = "re12_inv_1"
inputs = ["A"
