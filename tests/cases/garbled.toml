[product]
name = "adc10"
kit = "sky130A"
[converter
bits = 10
