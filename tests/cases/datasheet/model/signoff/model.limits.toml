# the corners of the datasheet generator's model tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 125
