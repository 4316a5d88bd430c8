[product]
name = "adc10"
kit = "sky130A"
corners = "signoff/adc10-pvt.toml"
[converter
bits = 10
