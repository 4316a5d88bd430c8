# The locked corners and one more at a point that no file of the package names.
include = "signoff/adc10.toml"

[[corner]]
name = "warm"
process = "fs"
vdd = 1.75
temp = 50
res = "high"
cap = "high"
