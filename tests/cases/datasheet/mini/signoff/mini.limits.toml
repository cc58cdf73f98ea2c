# a small limits file of the datasheet generator's tests
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
