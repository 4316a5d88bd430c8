include = "signoff/adc10.toml"

[[corner]]
name = "tt"
process = "ff"
vdd = 1.89
temp = 0
